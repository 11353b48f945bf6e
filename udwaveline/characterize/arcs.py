# ----------------------------------------------------------------------------
# arcs.py  timing arcs derived from Liberty functions
# ----------------------------------------------------------------------------
import itertools
import re
from dataclasses import dataclass, field

_TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[!&|^()'*+]|\S)")


class FunctionError(ValueError):
    pass


def evaluate(function, values):
    """Evaluate a Liberty function (!, ', &, *, |, +, ^, parentheses) on a
    dict of 0/1 input values."""
    tokens = [token for token in _TOKEN.findall(function) if token.strip()]
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        token = peek()
        position += 1
        return token

    def primary():
        token = take()
        if token == "!":
            return 1 - primary()
        if token == "(":
            value = expression()
            if take() != ")":
                raise FunctionError(f"unbalanced parentheses in {function!r}")
            return postfix(value)
        if token is None or not re.match(r"[A-Za-z_]", token):
            raise FunctionError(f"unexpected {token!r} in {function!r}")
        if token not in values:
            raise FunctionError(f"{function!r} names {token}, which has no value")
        return postfix(int(bool(values[token])))

    def postfix(value):
        while peek() == "'":
            take()
            value = 1 - value
        return value

    def term():
        value = primary()
        while peek() in ("&", "*"):
            take()
            value &= primary()
        return value

    def xor_term():
        value = term()
        while peek() == "^":
            take()
            value ^= term()
        return value

    def expression():
        value = xor_term()
        while peek() in ("|", "+"):
            take()
            value |= xor_term()
        return value

    result = expression()
    if position != len(tokens):
        raise FunctionError(f"trailing {tokens[position]!r} in {function!r}")
    return result


@dataclass
class ArcSpec:
    related_pin:  str
    pin:          str
    timing_sense: str
    timing_type:  str = "combinational"
    states:       list = field(default_factory=list)   # side-input dicts
    senses:       list = field(default_factory=list)   # per state: "positive" or "negative"
    input_edges:  tuple = (True, False)                # related-pin edges simulated, rising first

    @property
    def key(self):
        name = f"{self.related_pin}->{self.pin}"
        return name if self.timing_type == "combinational" else f"{name}:{self.timing_type}"


def derive_arcs(inputs, outputs, three_state=None):
    """Combinational arcs from each input to each output, with the side
    states under which the input controls the output."""
    three_state = three_state or {}
    arcs = []
    for pin, function in outputs.items():
        enable = three_state.get(pin)
        for related in inputs:
            if enable is not None and related in _names(enable):
                continue
            others = [name for name in inputs if name != related]
            states, senses = [], []
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                if enable is not None and evaluate(enable, side | {related: 0}):
                    continue
                low = evaluate(function, side | {related: 0})
                high = evaluate(function, side | {related: 1})
                if low != high:
                    states.append(side)
                    senses.append("positive" if high else "negative")
            if not states:
                continue
            kinds = set(senses)
            sense = "non_unate" if len(kinds) > 1 else f"{kinds.pop()}_unate"
            arcs.append(ArcSpec(related, pin, sense, states=states, senses=senses))
    return arcs


def enable_arcs(inputs, outputs, three_state):
    """three_state_enable arcs: the enabling edge of each pin of the
    three_state expression, with the output moving to the function's value
    in each state of the other inputs."""
    arcs = []
    for pin, enable in (three_state or {}).items():
        function = outputs[pin]
        for related in sorted(_names(enable)):
            others = [name for name in inputs if name != related]
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                if evaluate(enable, side | {related: 0}) == evaluate(enable, side | {related: 1}):
                    continue
                enabling_rise = not evaluate(enable, side | {related: 1})
                break
            else:
                raise FunctionError(f"{related} never switches the three_state {enable!r} of {pin}")
            states, senses = [], []
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                if evaluate(enable, side | {related: int(enabling_rise)}):
                    continue
                output_rise = bool(evaluate(function, side | {related: int(enabling_rise)}))
                states.append(side)
                senses.append("positive" if output_rise == enabling_rise else "negative")
            arcs.append(ArcSpec(related, pin, "positive_unate" if enabling_rise else "negative_unate",
                                timing_type="three_state_enable", states=states, senses=senses,
                                input_edges=(enabling_rise,)))
    return arcs


def _names(expression):
    return set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", expression))


def slowest_state(delays):
    """Index of the slowest side state, from one delay per state."""
    if not delays:
        raise ValueError("no side state to choose from")
    best = 0
    for index, delay in enumerate(delays):
        if delay is None:
            raise ValueError(f"side state {index} has no delay")
        if delay > delays[best]:
            best = index
    return best


def disable_arcs(inputs, outputs, three_state):
    """three_state_disable arcs: the disabling edge of each pin of the
    three_state expression, from each driven output level. The rise table
    holds the output leaving a low level and the fall table a high one."""
    arcs = []
    for enable in enable_arcs(inputs, outputs, three_state):
        disabling_rise = not enable.input_edges[0]
        states, senses = [], []
        for state, sense in zip(enable.states, enable.senses):
            driven_high = (sense == "positive") == enable.input_edges[0]
            output_rise = not driven_high
            states.append(state)
            senses.append("positive" if output_rise == disabling_rise else "negative")
        arcs.append(ArcSpec(enable.related_pin, enable.pin,
                            "positive_unate" if disabling_rise else "negative_unate",
                            timing_type="three_state_disable", states=states, senses=senses,
                            input_edges=(disabling_rise,)))
    return arcs


def all_arcs(inputs, outputs, three_state=None):
    """Every characterised arc of a cell: data arcs, then enable and
    disable arcs of its three-state outputs."""
    return derive_arcs(inputs, outputs, three_state) + enable_arcs(inputs, outputs, three_state) + \
        disable_arcs(inputs, outputs, three_state)

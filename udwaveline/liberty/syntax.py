# ----------------------------------------------------------------------------
# syntax.py  Liberty tokenizer and group parser
# ----------------------------------------------------------------------------
import re
from dataclasses import dataclass, field
from pathlib import Path

from udwaveline.kit.paths import KitError

TOKEN = re.compile(r"""
    (?: \s+ | \\\r?\n | /\*.*?\*/ )*
    (?: (?P<string> "(?:[^"\\]|\\.)*" )
      | (?P<word>   (?:[^\s(){}:;,"\\/]|/(?!\*))+ )
      | (?P<mark>   [(){}:;,] )
      | (?P<end>    \Z )
      | (?P<bad>    . ) )
""", re.S | re.X)

SKIP = re.compile(r'[^{}"/]+|"(?:[^"\\]|\\.)*"|/\*.*?\*/|.', re.S)

LEADING_COMMENT = re.compile(r"\s*/\*(.*?)\*/", re.S)


class LibertyError(KitError):
    pass


@dataclass
class Attribute:
    name:    str
    value:   object        # str, or list of str for a complex attribute
    text:    str           # value exactly as written
    line:    int
    complex: bool = False


@dataclass
class Group:
    kind:       str
    args:       list
    line:       int
    attributes: list = field(default_factory=list)
    groups:     list = field(default_factory=list)

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def get(self, name):
        for attribute in self.attributes:
            if attribute.name == name:
                return attribute
        return None

    def value(self, name, default=None):
        attribute = self.get(name)
        return default if attribute is None else attribute.value

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, name=None):
        for group in self.groups:
            if group.kind == kind and (name is None or group.name == name):
                return group
        return None


def numbers(text):
    # index and values strings hold comma or space separated numbers
    return [float(item) for item in re.split(r"[,\s]+", text.strip()) if item]


# ----------------------------------------------------------------------------
# parser
# ----------------------------------------------------------------------------
class _Parser:
    def __init__(self, text, source, skip):
        self.text   = text
        self.source = source
        self.skip   = skip
        self.pos    = 0
        self.ahead  = None
        self.marker = (0, 1)

    def line(self, pos):
        # count forward from the last position asked for, to stay linear
        last, number = self.marker
        if pos < last:
            last, number = 0, 1
        number += self.text.count("\n", last, pos)
        self.marker = (pos, number)
        return number

    def fail(self, message, pos):
        raise LibertyError(f"{self.source}:{self.line(pos)}: {message}")

    def peek(self):
        if self.ahead is None:
            match = TOKEN.match(self.text, self.pos)
            kind  = match.lastgroup
            start = match.start(kind)
            if kind == "bad":
                self.fail(f"unexpected character {match.group(kind)!r}", start)
            self.ahead = (kind, match.group(kind), start, match.end())
        return self.ahead

    def take(self):
        token = self.peek()
        self.pos   = token[3]
        self.ahead = None
        return token

    def expect(self, mark):
        kind, text, start, _ = self.take()
        if text != mark or kind != "mark":
            self.fail(f"expected {mark!r}, found {text or 'end of file'!r}", start)

    def skip_group(self, start):
        # jump over the body by brace count, which is far faster than tokens
        depth = 1
        for match in SKIP.finditer(self.text, self.pos):
            piece = match.group()
            if piece == "{":
                depth += 1
            elif piece == "}":
                depth -= 1
                if depth == 0:
                    self.pos   = match.end()
                    self.ahead = None
                    return
        self.fail("group is not closed", start)

    def statements(self, parent, closing):
        while True:
            kind, text, start, _ = self.peek()
            if kind == "end":
                if closing:
                    self.fail(f"group {parent.kind} is not closed", start)
                return
            if kind == "mark" and text == "}" and closing:
                self.take()
                return
            if kind == "mark" and text == ";":
                self.take()
                continue
            if kind != "word":
                self.fail(f"expected a name, found {text!r}", start)
            self.take()
            self.statement(parent, text, start)

    def statement(self, parent, name, start):
        kind, text, _, _ = self.peek()
        if kind == "mark" and text == ":":
            self.take()
            self.simple(parent, name, start)
        elif kind == "mark" and text == "(":
            self.take()
            self.complex(parent, name, start)
        else:
            self.fail(f"expected ':' or '(' after {name}", start)

    def simple(self, parent, name, start):
        parts, first, last = [], None, None
        while True:
            kind, text, begin, end = self.peek()
            if kind == "mark" and text in ";}":
                break
            if kind not in ("word", "string"):
                self.fail(f"attribute {name} has no value before {text or 'end of file'!r}", begin)
            self.take()
            parts.append(text[1:-1] if kind == "string" else text)
            first = begin if first is None else first
            last  = end
        if not parts:
            self.fail(f"attribute {name} has no value", start)
        if self.peek()[1] == ";":
            self.take()
        parent.attributes.append(Attribute(name, " ".join(parts), self.text[first:last],
                                           self.line(start)))

    def complex(self, parent, name, start):
        args, first = [], self.pos
        while True:
            kind, text, begin, end = self.take()
            if kind == "mark" and text == ")":
                inner = self.text[first:begin].strip()
                break
            if kind == "mark" and text == ",":
                continue
            if kind not in ("word", "string"):
                self.fail(f"unexpected {text or 'end of file'!r} in {name} (...)", begin)
            args.append(text[1:-1] if kind == "string" else text)

        kind, text, _, _ = self.peek()
        if kind == "mark" and text == "{":
            self.take()
            group = Group(name, args, self.line(start))
            if self.skip is not None and self.skip(group):
                self.skip_group(start)
            else:
                self.statements(group, closing=True)
            parent.groups.append(group)
            return
        if kind == "mark" and text == ";":
            self.take()
        parent.attributes.append(Attribute(name, args, inner, self.line(start), complex=True))


def parse(text, source="<text>", skip=None):
    """Top-level groups of a Liberty text; skip(group) drops a group's body."""
    top = Group("", [], 0)
    _Parser(text, source, skip).statements(top, closing=False)
    return top.groups


def read_text(path):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise LibertyError(f"Liberty file not found: {path}") from None
    except OSError as error:
        raise LibertyError(f"cannot read Liberty file {path}: {error.strerror}") from None


def load_library(path, skip=None):
    text   = read_text(path)
    groups = parse(text, str(path), skip)
    libraries = [group for group in groups if group.kind == "library"]
    if len(libraries) != 1:
        raise LibertyError(f"{path}: expected one library group, found {len(libraries)}")
    return text, libraries[0]


def leading_comment(text):
    match = LEADING_COMMENT.match(text)
    return match.group(1) if match else None

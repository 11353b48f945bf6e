# ----------------------------------------------------------------------------
# resistance.py  capacitance repair of Magic extresist netlists
# ----------------------------------------------------------------------------
import math
import shlex

from udwaveline.extract.netlist import Element, NetlistError, Subckt, resistor_nets


def _records(path, keyword):
    records = []
    for line in path.read_text().splitlines():
        if line.startswith(keyword + " "):
            records.append(shlex.split(line))
    return records


def substrate_node(ext_path):
    records = _records(ext_path, "substrate")
    if len(records) != 1:
        raise NetlistError(f"expected one substrate record in {ext_path}, found {len(records)}")
    return records[0][1]


def rnode_weights(res_ext_path):
    weights = {}
    for record in _records(res_ext_path, "rnode"):
        if len(record) < 4:
            raise NetlistError(f"unparsed rnode record in {res_ext_path}: {' '.join(record)}")
        weights[record[1]] = weights.get(record[1], 0.0) + float(record[3])
    if not weights:
        raise NetlistError(f"no rnode records in {res_ext_path}")

    # Magic can write a slightly negative subnode capacitance, so it is
    # clipped to zero before it is used as a weight.
    return {node: max(weight, 0.0) for node, weight in weights.items()}


def killed_nodes(res_ext_path):
    return {record[1] for record in _records(res_ext_path, "killnode")}


def _nodes(subckt):
    nodes = set(subckt.ports)
    for element in subckt.elements:
        nodes.update(element.nodes)
    return nodes


def repair(rc, lumped, substrate, weights, killed):
    """Return the RC netlist carrying the capacitors of the lumped extraction.

    extresist adds each net's coupling capacitance once more to ground on its
    subnodes, while ext2spice keeps the coupling capacitors and the original
    substrate capacitance, so Magic's RC netlist counts coupling three times.
    A net that extresist replaces entirely ("killnode") also loses its
    coupling capacitors.  Here every coupling capacitor is kept between the
    main nets and each net's substrate capacitance is spread over its
    subnodes by the rnode values.
    """
    main_nets = _nodes(lumped) - {substrate}
    rc_nodes = _nodes(rc)
    missing = sorted(main_nets - rc_nodes - killed)
    if missing:
        raise NetlistError(f"{rc.name}: nets {' '.join(missing)} are absent from the RC netlist")
    net_of = resistor_nets(rc, (main_nets - killed) | {substrate})

    # killed nets, named by their heaviest subnode
    anchor = {}
    group = {}
    for net in killed & main_nets:
        prefix = net.rstrip("#!") + "."
        members = sorted(node for node in rc_nodes if node.startswith(prefix))
        groups = {net_of.get(node, node) for node in members}
        if len(groups) != 1:
            raise NetlistError(f"{rc.name}: subnodes of {net} form {len(groups)} groups")
        anchor[net] = max(members, key=lambda node: weights.get(node, 0.0))
        group[net] = groups.pop()

    # coupling kept, substrate part summed per net
    capacitors = []
    ground = {}
    for capacitor in lumped.capacitors():
        first, second = capacitor.nodes
        if second == substrate and first != substrate:
            ground[first] = ground.get(first, 0.0) + capacitor.value
        elif first == substrate and second != substrate:
            ground[second] = ground.get(second, 0.0) + capacitor.value
        else:
            nodes = [anchor.get(first, first), anchor.get(second, second)]
            capacitors.append(Element(f"C{len(capacitors)}", nodes, value=capacitor.value))

    # subnode shares per net
    shares = {}
    for node, weight in weights.items():
        if weight > 0 and node in rc_nodes:
            shares.setdefault(net_of.get(node, node), {})[node] = weight

    for net, value in ground.items():
        split = shares.get(group.get(net, net))
        if not split:
            capacitors.append(Element(f"C{len(capacitors)}", [anchor.get(net, net), substrate], value=value))
            continue
        total = math.fsum(split.values())
        for node, weight in split.items():
            capacitors.append(Element(f"C{len(capacitors)}", [node, substrate], value=value * weight / total))

    kept = [element for element in rc.elements if element.kind != "C"]
    repaired = Subckt(rc.name, list(rc.ports), kept + capacitors)
    lumped_total = sum(capacitor.value for capacitor in lumped.capacitors())
    repaired_total = sum(capacitor.value for capacitor in capacitors)
    if abs(repaired_total - lumped_total) > 1e-6 * max(lumped_total, 1e-18):
        raise NetlistError(f"{rc.name}: repaired capacitance {repaired_total:g} F differs from {lumped_total:g} F")
    floating = sorted({node for capacitor in capacitors for node in capacitor.nodes} - rc_nodes)
    if floating:
        raise NetlistError(f"{rc.name}: capacitors on unknown nodes {' '.join(floating)}")
    return repaired

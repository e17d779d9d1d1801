import re
import sys
from pathlib import Path

from thorn_timer import description
from thorn_timer.layout import blocks, rows
from thorn_timer.layout import primitives as p

LEAVES = 16
LEVELS = 4
TARGET = Path(__file__).parent / "cells" / "wta_tree.toml"
HEADER = ("# Written by `python -m thorn_timer.wta_tree` from thorn_timer/wta_tree.py; edit that, not this file.\n"
          "# Levels 1 to 3 are footed dynamic ORs with an inverter, and the root has no OR. The grants of levels 1\n"
          "# and 3 are active high and those of level 2 and the root active low, so valid and addr are formed by one\n"
          "# inverting gate per level with alternating polarity: nor2 and inv at level 1, oai22 and nor2 at level 2,\n"
          "# aoi22 and nand2 at level 3, and oai22 and nor2 at the root. The root is a precharged sense-amplifier\n"
          "# arbiter, and valid's own oai22 is weaker than the address gates so that valid comes last.\n\n")
# Node cell of each level below the root, by the polarity of its grants
NODE_CELLS = {1: "or_node_high", 2: "or_node", 3: "or_node_high"}
ROOT_CELL = "or_root"


def active_high(level):
    """True where the grants of a level rise when their side wins."""
    return level % 2 == 1


def grant_nets(level, node):
    """The two grant nets of a node, a side first."""
    prefixes = ("ga", "gb") if active_high(level) else ("gan", "gbn")
    return tuple(f"{prefix}{level}_{node}" for prefix in prefixes)


def grant(level, leaf):
    """The net of the grant toward leaf at level (1 to 4)."""
    node, side = leaf >> level, (leaf >> (level - 1)) & 1
    return grant_nets(level, node)[side]


def grants():
    """[(net, True where it idles low)] of every node's two grants, level by level."""
    return [(net, active_high(level)) for level in range(1, LEVELS + 1) for node in range(LEAVES >> level)
            for net in grant_nets(level, node)]


def _table(kind, name, cell, nets, left_open=()):
    joined = ", ".join(f'{port} = "{net}"' for port, net in nets.items())
    lines = [f"[[{kind}]]", f'name = "{name}"', f'cell = "{cell}"', f"nets = {{ {joined} }}"]
    if left_open:
        lines.append("open = [" + ", ".join(f'"{port}"' for port in left_open) + "]")
    return "\n".join(lines) + "\n"


def group(level, node):
    """Instances that sit in one row beside an or_node: its AND-OR gates. The root's group is placed apart, in
    the middle column."""
    return [name.upper() for name in results(level, node)]


def node_row(level, node):
    """(half, row) of a node below the root: its half of the tree, and its place in the in-order sequence of that
    half counted down from the top row."""
    half, index = divmod(node, LEAVES >> (level + 1))
    return half, 2 * LEVELS - 2 - ((2 * index + 1) * (1 << (level - 1)) - 1)


def floorplan():
    """{instance: (row, order, mirror, column, shift in nm)}: the two halves of the tree in mirrored outer columns,
    each node's row in the in-order sequence of its half, so every node lies one row from its children at level 2,
    two at level 3, and the roots of the halves meet the root in the middle row of the middle column."""
    rows_of = {(level, node): node_row(level, node) for level in range(1, LEVELS) for node in range(LEAVES >> level)}
    placed = {}
    for (level, node), (half, row) in rows_of.items():
        names = group(level, node)
        order = names + [f"N{level}_{node}"] if half == 0 else [f"N{level}_{node}"] + names[::-1]
        for index, name in enumerate(order):
            placed[name] = (row, index + 100 * half, "y" if half else "", 2 * half, 0)

    # The root is shifted to centre its a and b pins between the two halves, so both level-3 wires are equally
    # long.
    node = rows.draw(description.load(Path(__file__).parent / "cells" / "or_root.toml"))
    shift = p.snap(node.width / 2 - (node.tracks["a"][0] + node.tracks["b"][2]) / 2)
    root_rows = {4: ["VALID", "ADDR0"], 3: ["N4_0"], 2: ["ADDR1", "ADDR2", "ADDR3"]}
    for row, names in root_rows.items():
        for index, name in enumerate(names):
            placed[name] = (row, 50 + index, "", 1, shift if name == "N4_0" else 0)
    return placed


def _gate(cell, output, **inputs):
    return _table("instance", output.upper(), cell, {**inputs, "y": output, "vdd": "vdd", "vss": "vss"})


def results(level, node):
    """The nets that a node's AND-OR gates give the level above: v, high once a leaf below the node holds every
    grant up to it, and a_k for each address bit k decided at or below the node. Each is active high at an even
    level and active low (n...) at an odd one, and at the root v is valid and a_k is addr<k>."""
    if level == LEVELS:
        return ["valid"] + [f"addr{bit}" for bit in range(LEVELS)]
    prefix = "" if level % 2 == 0 else "n"
    return [f"{prefix}v{level}_{node}"] + [f"{prefix}a{bit}_{level}_{node}" for bit in range(level)]


def _and_or(level, node):
    """The gates of one node. v = ga v(left) + gb v(right), a_k = ga a_k(left) + gb a_k(right) for the bits
    below, and a_k = gb v(right) for the bit that the node decides, each as one inverting gate on the node's
    grants and its children's results, whose polarity alternates from level to level."""
    ga, gb = grant_nets(level, node)
    made = results(level, node)
    if level == 1:
        return [_gate("nor2_falling", made[0], a=ga, b=gb), _gate("inv", made[1], a=gb)]
    left, right = results(level - 1, 2 * node), results(level - 1, 2 * node + 1)
    pair = "aoi22" if active_high(level) else "oai22"
    single = "nand2" if active_high(level) else "nor2"

    # The later input takes the transistor next to the output node (a1 and b1, a of nand2, b of nor2). That is
    # the grant below the root. At the root the results of level 3 come after the root's grant on the drawn tree.
    late_results = level == LEVELS
    gates = []
    for index in range(level):
        inputs = (left[index], ga, right[index], gb) if late_results else (ga, left[index], gb, right[index])
        cell = "oai22_valid" if made[index] == "valid" else pair
        gates.append(_gate(cell, made[index], **dict(zip(("a1", "a2", "b1", "b2"), inputs))))
    inner, outer = (right[0], gb) if late_results else (gb, right[0])
    a, b = (inner, outer) if single == "nand2" else (outer, inner)
    gates.append(_gate(single, made[level], a=a, b=b))
    return gates


def text():
    ports = ([(f"hit{i}", "input") for i in range(LEAVES)] + [("preb", "input"), ("eval", "input"), ("strobe", "input")]
             + [(f"addr{k}", "output") for k in range(LEVELS)] + [("valid", "output"), ("vdd", "power"),
                                                                   ("vss", "ground")])
    parts = ['[cell]\nname = "wta_tree"\n'] + [f'[[port]]\nname = "{name}"\ndirection = "{direction}"\n'
                                               for name, direction in ports]

    # OR-TREE
    parts.append("# OR-TREE\n")
    for level in range(1, LEVELS):
        for node in range(LEAVES >> level):
            a, b = ((f"hit{2 * node}", f"hit{2 * node + 1}") if level == 1
                    else (f"y{level - 1}_{2 * node}", f"y{level - 1}_{2 * node + 1}"))
            ports_of_grants = ("ga", "gb") if active_high(level) else ("gan", "gbn")
            nets = {"a": a, "b": b, "preb": "preb", "eval": "eval", "strobe": "strobe", "y": f"y{level}_{node}",
                    **dict(zip(ports_of_grants, grant_nets(level, node))), "vdd": "vdd", "vss": "vss"}
            parts.append(_table("instance", f"N{level}_{node}", NODE_CELLS[level], nets, ("x",)))
    root = dict(zip(("gan", "gbn"), grant_nets(LEVELS, 0)))
    parts.append(_table("instance", "N4_0", ROOT_CELL, {"a": "y3_0", "b": "y3_1", "preb": "preb", "strobe": "strobe", **root,
                                                          "vdd": "vdd", "vss": "vss"}))

    # VALID AND ADDRESS
    parts.append("# VALID AND ADDRESS\n")
    for level in range(1, LEVELS + 1):
        for node in range(LEAVES >> level):
            parts += _and_or(level, node)
    body = "\n".join(parts)

    # PLACEMENT
    # Leaves of the upper rows come out on the top edge, the others on the bottom edge.
    plan = floorplan()

    def placed(match):
        row, order, mirror, column, shift = plan[match.group(1)]
        lines = [f"row = {row}", f"order = {order}", f"column = {column}"]
        if mirror:
            lines.append(f'mirror = "{mirror}"')
        if shift:
            lines.append(f"shift = {shift / 1000:.3f}")
        return match.group(0) + "\n".join(lines) + "\n"

    body = re.sub(r'\[\[instance\]\]\nname = "([A-Z0-9_]+)"\n(?:.*\n)*?nets = .*\n(?:open = .*\n)?', placed, body)
    upper = [leaf for leaf in range(LEAVES) if node_row(1, leaf // 2)[1] > LEVELS - 1]
    top = [f"hit{leaf}" for leaf in upper] + ["valid"] + [f"addr{k}" for k in range(LEVELS)]
    bottom = [name for name, _ in ports if name not in top]
    listed = lambda names: "[" + ", ".join(f'"{name}"' for name in names) + "]"
    body += f'\n[layout]\ncolumns = ["right", "center", "left"]\ntop = {listed(top)}\nbottom = {listed(bottom)}\n'
    return HEADER + body


def positions():
    """{instance: place along the comparator row in leaf pitches} in the floorplan of the plan's rule 8: each
    node at the centre of its leaves with the gates of its group."""
    placed = {}
    for level in range(1, LEVELS + 1):
        for node in range(LEAVES >> level):
            centre = (node + 0.5) * (1 << level)
            placed[f"N{level}_{node}"] = centre
            for name in group(level, node):
                placed[name] = centre
    return placed


def routes(cell, pitch):
    """{net: route length in um} of the nets between the tree's instances and of the hit inputs, each the span
    of the places it touches. The phases, the supplies and the outputs, which the bench loads, carry none."""
    placed = positions()
    unplaced = [instance.name for instance in cell.cell_instances if instance.name not in placed]
    if unplaced:
        raise ValueError(f"{cell.name}: no place in the floorplan for {', '.join(unplaced)}")
    skipped = {port.name for port in cell.ports if not port.name.startswith("hit")}
    spans = {f"hit{leaf}": [leaf + 0.5] for leaf in range(LEAVES)}
    for instance in cell.cell_instances:
        for net in instance.nets.values():
            if net not in skipped:
                spans.setdefault(net, []).append(placed[instance.name])
    return {net: (max(places) - min(places)) * pitch for net, places in spans.items() if max(places) > min(places)}


def leaf_routes(cell):
    """{level-1 node: [(y net, its driving pin, its receiving pin), ...]} up to the root."""
    nodes = [i for i in cell.cell_instances if i.cell.name.startswith("or_")]
    takers = {i.nets[port]: f"{i.name}.{port}" for i in nodes for port in ("a", "b")}
    outputs = {i.nets["y"] for i in nodes if "y" in i.nets}
    nets = {i.name: i.nets for i in nodes}
    routes = {}
    for instance in nodes:
        if instance.nets["a"] in outputs:
            continue
        name, route = instance.name, []
        while nets[name].get("y") in takers:
            net = nets[name]["y"]
            route.append((net, f"{name}.y", takers[net]))
            name = takers[net].split(".")[0]
        routes[instance.name] = route
    return routes


def leaf_paths(block, cell):
    """{level-1 node: wire length in nm from its y pin to the root}."""
    return {node: sum(blocks.wire_length(block, *hop) for hop in route) for node, route in leaf_routes(cell).items()}


def extremes(lengths):
    """The nodes of the longest and the shortest leaf-to-root wire."""
    if not lengths:
        raise ValueError("no leaf-to-root wire was measured")
    return max(lengths, key=lengths.get), min(lengths, key=lengths.get)


def main(argv=None):
    TARGET.write_text(text())
    print(f"wrote {TARGET}")
    cell = description.load(TARGET)
    lengths = leaf_paths(blocks.draw(cell), cell)
    longest, shortest = extremes(lengths)
    print(f"leaf-to-root wire: longest {lengths[longest] / 1000:.1f} um from {longest}, "
          f"shortest {lengths[shortest] / 1000:.1f} um from {shortest}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

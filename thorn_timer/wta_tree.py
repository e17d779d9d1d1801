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
          "# Levels 1 to 3 are footed dynamic ORs with an inverter, and the root has no OR. Every grant is active\n"
          "# low. win(i) is the AND of the grants toward leaf i at the four levels, and addr and valid are the binary\n"
          "# encoding and the OR of win, built as a tree of OR-AND-invert gates beside the OR-tree, so the root's\n"
          "# grants reach valid, addr and win through one gate.\n\n")


def grant(level, leaf):
    """The net of the grant toward leaf at level (1 to 4)."""
    node, side = leaf >> level, (leaf >> (level - 1)) & 1
    return f"{'gbn' if side else 'gan'}{level}_{node}"


def _table(kind, name, cell, nets, left_open=()):
    joined = ", ".join(f'{port} = "{net}"' for port, net in nets.items())
    lines = [f"[[{kind}]]", f'name = "{name}"', f'cell = "{cell}"', f"nets = {{ {joined} }}"]
    if left_open:
        lines.append("open = [" + ", ".join(f'"{port}"' for port in left_open) + "]")
    return "\n".join(lines) + "\n"


def group(level, node):
    """Instances that sit in one row beside an or_node: its AND-OR gates and, at level 1, the winner gates of
    its two leaves. The root's group is placed apart, in the middle column."""
    if level == 1:
        names = [f"V1_{node}", f"NV1_{node}"]
        for leaf in (2 * node, 2 * node + 1):
            names += [f"P123_{leaf}", f"N123_{leaf}", f"WIN{leaf}"]
        return names
    names = [f"V{level}_{node}", f"NV{level}_{node}"]
    names += [name for bit in range(level) for name in (f"A{bit}_{level}_{node}", f"NA{bit}_{level}_{node}")]
    return names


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


def _grants(level, node):
    return {"gan": f"gan{level}_{node}", "gbn": f"gbn{level}_{node}", "vdd": "vdd", "vss": "vss"}


def _or_and(output, late_a, early_a, late_b, early_b, inverse=True):
    """The AND-OR of two active-low grants and the inverted forms from below, with its inverse n<output> for the
    level above unless inverse is False. The late inputs sit next to the output node."""
    gates = [_gate("oai22", output, a1=late_a, a2=early_a, b1=late_b, b2=early_b)]
    return gates + [_gate("inv", f"n{output}", a=output)] if inverse else gates


def text():
    ports = ([(f"hit{i}", "input") for i in range(LEAVES)] + [("preb", "input"), ("eval", "input"), ("strobe", "input")]
             + [(f"win{i}", "output") for i in range(LEAVES)] + [(f"addr{k}", "output") for k in range(LEVELS)]
             + [("valid", "output"), ("vdd", "power"), ("vss", "ground")])
    parts = ['[cell]\nname = "wta_tree"\n'] + [f'[[port]]\nname = "{name}"\ndirection = "{direction}"\n'
                                               for name, direction in ports]

    # OR-TREE
    parts.append("# OR-TREE\n")
    for level in range(1, LEVELS):
        for node in range(LEAVES >> level):
            a, b = ((f"hit{2 * node}", f"hit{2 * node + 1}") if level == 1
                    else (f"y{level - 1}_{2 * node}", f"y{level - 1}_{2 * node + 1}"))
            nets = {"a": a, "b": b, "preb": "preb", "eval": "eval", "strobe": "strobe", "y": f"y{level}_{node}",
                    **_grants(level, node)}
            parts.append(_table("instance", f"N{level}_{node}", "or_node", nets, ("x",)))
    parts.append(_table("instance", "N4_0", "or_root", {"a": "y3_0", "b": "y3_1", "strobe": "strobe", **_grants(4, 0)}))

    # VALID AND ADDRESS
    # v<level>_<node> is high once a leaf below the node holds every grant up to that level, and
    # a<bit>_<level>_<node> once that leaf has the bit set in its index. Each is the OR-AND-invert of the
    # node's active-low grants and the inverted forms from below, and is inverted again for the level above.
    parts.append("# VALID AND ADDRESS\n")
    for node in range(LEAVES >> 1):
        parts += [_gate("nand2", f"v1_{node}", a=f"gan1_{node}", b=f"gbn1_{node}"), _gate("inv", f"nv1_{node}", a=f"v1_{node}")]
    for level in range(2, LEVELS + 1):
        for node in range(LEAVES >> level):
            root = level == LEVELS
            ga, gb = f"gan{level}_{node}", f"gbn{level}_{node}"
            left, right = 2 * node, 2 * node + 1
            below = level - 1
            parts += _or_and("valid" if root else f"v{level}_{node}", ga, f"nv{below}_{left}", gb,
                             f"nv{below}_{right}", not root)
            for bit in range(level - 1):
                low, high = ((f"gbn1_{left}", f"gbn1_{right}") if below == 1
                             else (f"na{bit}_{below}_{left}", f"na{bit}_{below}_{right}"))
                parts += _or_and(f"addr{bit}" if root else f"a{bit}_{level}_{node}", ga, low, gb, high, not root)
            top = f"addr{level - 1}" if root else f"a{level - 1}_{level}_{node}"
            parts.append(_gate("nor2", top, a=gb, b=f"nv{below}_{right}"))
            if not root:
                parts.append(_gate("inv", f"na{level - 1}_{level}_{node}", a=top))

    # WINNER
    parts.append("# WINNER\n")
    for leaf in range(LEAVES):
        parts.append(_gate("nor3", f"p123_{leaf}", a=grant(3, leaf), b=grant(2, leaf), c=grant(1, leaf)))
        parts.append(_gate("inv", f"n123_{leaf}", a=f"p123_{leaf}"))
        parts.append(_gate("nor2", f"win{leaf}", a=grant(4, leaf), b=f"n123_{leaf}"))
    body = "\n".join(parts)

    # PLACEMENT
    # Leaves of the upper rows and their winners come out on the top edge, the others on the bottom edge.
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
    top = [f"hit{leaf}" for leaf in upper] + [f"win{leaf}" for leaf in upper] + ["valid"] + [f"addr{k}" for k in range(LEVELS)]
    bottom = [name for name, _ in ports if name not in top]
    listed = lambda names: "[" + ", ".join(f'"{name}"' for name in names) + "]"
    body += f'\n[layout]\ncolumns = ["right", "center", "left"]\ntop = {listed(top)}\nbottom = {listed(bottom)}\n'
    return HEADER + body


def positions():
    """{instance: place along the comparator row in leaf pitches} in the floorplan of the plan's rule 8: each
    node at the centre of its leaves with the gates of its group, and the winner gates under their leaf."""
    placed = {}
    for level in range(1, LEVELS + 1):
        for node in range(LEAVES >> level):
            centre = (node + 0.5) * (1 << level)
            placed[f"N{level}_{node}"] = centre
            if level < LEVELS:
                for name in group(level, node):
                    placed[name] = centre
    for leaf in range(LEAVES):
        for name in (f"P123_{leaf}", f"N123_{leaf}", f"WIN{leaf}"):
            placed[name] = leaf + 0.5
    for name in ["VALID"] + [f"ADDR{bit}" for bit in range(LEVELS)]:
        placed[name] = LEAVES / 2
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

import re
import sys
from pathlib import Path

from thorn_timer import description
from thorn_timer.layout import blocks, rows

LEAVES = 16
LEVELS = 4
TARGET = Path(__file__).parent / "cells" / "wta_tree.toml"
HEADER = ("# Written by `python -m thorn_timer.wta_tree` from thorn_timer/wta_tree.py; edit that, not this file.\n"
          "# win(i) is the AND of the grants toward leaf i at the four levels, and addr and valid are the binary\n"
          "# encoding and the OR of win. addr and valid are built as a tree of AND-OR gates beside the OR-tree,\n"
          "# so the root's grant, which comes last, passes through two gates on its way to them.\n\n")


def grant(level, leaf):
    """The net of the grant toward leaf at level (1 to 4)."""
    node, side = leaf >> level, (leaf >> (level - 1)) & 1
    return f"{'gb' if side else 'ga'}{level}_{node}"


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
        names = [f"NV1_{node}", f"V1_{node}"]
        for leaf in (2 * node, 2 * node + 1):
            names += [f"N12_{leaf}", f"WIN{leaf}"]
        return names
    names = [f"NV{level}_{node}", f"V{level}_{node}"]
    names += [name for bit in range(level) for name in (f"NA{bit}_{level}_{node}", f"A{bit}_{level}_{node}")]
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

    # The root's a and b pins sit in the left part of or_node, so the root is shifted to centre them between the
    # two halves and make both level-3 wires equally long.
    node = rows.draw(description.load(Path(__file__).parent / "cells" / "or_node.toml"))
    shift = node.width // 2 - (node.tracks["a"][0] + node.tracks["b"][2]) // 2
    root_rows = {4: ["NVALID", "VALID", "NADDR0", "ADDR0", "N34_0", "N34_1"], 3: ["N4_0"],
                 2: ["NADDR1", "ADDR1", "NADDR2", "ADDR2", "NADDR3", "ADDR3", "N34_2", "N34_3"]}
    for row, names in root_rows.items():
        for index, name in enumerate(names):
            placed[name] = (row, 50 + index, "", 1, shift if name == "N4_0" else 0)
    return placed


def _gate(cell, output, **inputs):
    return _table("instance", output.upper(), cell, {**inputs, "y": output, "vdd": "vdd", "vss": "vss"})


def _and_or(output, late_a, early_a, late_b, early_b):
    """output = late_a and early_a or late_b and early_b; the late inputs sit next to the output node."""
    return [_gate("aoi22", f"n{output}", a1=late_a, a2=early_a, b1=late_b, b2=early_b), _gate("inv", output, a=f"n{output}")]


def _and(output, late, early):
    return [_gate("nand2_fast", f"n{output}", a=late, b=early), _gate("inv", output, a=f"n{output}")]


def text():
    ports = ([(f"hit{i}", "input") for i in range(LEAVES)] + [("preb", "input"), ("eval", "input"), ("strobe", "input")]
             + [(f"win{i}", "output") for i in range(LEAVES)] + [(f"addr{k}", "output") for k in range(LEVELS)]
             + [("valid", "output"), ("vdd", "power"), ("vss", "ground")])
    parts = ['[cell]\nname = "wta_tree"\n'] + [f'[[port]]\nname = "{name}"\ndirection = "{direction}"\n'
                                               for name, direction in ports]

    # OR-TREE
    parts.append("# OR-TREE\n")
    for level in range(1, LEVELS + 1):
        for node in range(LEAVES >> level):
            a, b = ((f"hit{2 * node}", f"hit{2 * node + 1}") if level == 1
                    else (f"y{level - 1}_{2 * node}", f"y{level - 1}_{2 * node + 1}"))
            root = level == LEVELS
            nets = {"a": a, "b": b, "preb": "preb", "eval": "eval", "strobe": "strobe"}
            if not root:
                nets["y"] = f"y{level}_{node}"
            nets.update({"ga": f"ga{level}_{node}", "gb": f"gb{level}_{node}", "vdd": "vdd", "vss": "vss"})
            parts.append(_table("instance", f"N{level}_{node}", "or_node", nets, ("y",) if root else ()))

    # VALID AND ADDRESS
    # v<level>_<node> is high once a leaf below the node holds every grant up to that level, and
    # a<bit>_<level>_<node> once that leaf has the bit set in its index.
    parts.append("# VALID AND ADDRESS\n")
    for node in range(LEAVES >> 1):
        parts += [_gate("nor2", f"nv1_{node}", a=f"ga1_{node}", b=f"gb1_{node}"), _gate("inv", f"v1_{node}", a=f"nv1_{node}")]
    for level in range(2, LEVELS + 1):
        for node in range(LEAVES >> level):
            root = level == LEVELS
            ga, gb = f"ga{level}_{node}", f"gb{level}_{node}"
            left, right = 2 * node, 2 * node + 1
            below = level - 1
            parts += _and_or("valid" if root else f"v{level}_{node}", ga, f"v{below}_{left}", gb, f"v{below}_{right}")
            for bit in range(level - 1):
                low, high = ((f"gb1_{left}", f"gb1_{right}") if below == 1
                             else (f"a{bit}_{below}_{left}", f"a{bit}_{below}_{right}"))
                parts += _and_or(f"addr{bit}" if root else f"a{bit}_{level}_{node}", ga, low, gb, high)
            parts += _and(f"addr{level - 1}" if root else f"a{level - 1}_{level}_{node}", gb, f"v{below}_{right}")

    # WINNER
    parts.append("# WINNER\n")
    for quarter in range(LEAVES // 4):
        leaf = 4 * quarter
        parts.append(_gate("nand2", f"n34_{quarter}", a=grant(4, leaf), b=grant(3, leaf)))
    for leaf in range(LEAVES):
        parts.append(_gate("nand2", f"n12_{leaf}", a=grant(2, leaf), b=grant(1, leaf)))
        parts.append(_gate("nor2", f"win{leaf}", a=f"n12_{leaf}", b=f"n34_{leaf // 4}"))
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


def leaf_routes(cell):
    """{level-1 node: [(y net, its driving pin, its receiving pin), ...]} up to the root."""
    nodes = [i for i in cell.cell_instances if i.cell.name == "or_node"]
    takers = {i.nets[port]: f"{i.name}.{port}" for i in nodes for port in ("a", "b")}
    outputs = {i.nets["y"] for i in nodes if "y" not in i.open}
    nets = {i.name: i.nets for i in nodes}
    routes = {}
    for instance in nodes:
        if instance.nets["a"] in outputs:
            continue
        name, route = instance.name, []
        while nets[name]["y"] in takers:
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

import sys
from pathlib import Path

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
    return HEADER + "\n".join(parts)


def main(argv=None):
    TARGET.write_text(text())
    print(f"wrote {TARGET}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import sys
from concurrent.futures import ThreadPoolExecutor

from path import OUT, run

CORNER = sys.argv[1] if len(sys.argv) > 1 else "ss_1v0_m40"

# STAGES
# (label, net) in the order a search passes them, for leaf 15 and leaf 0 alone
PATHS = {
    15: [("hit", "hit15"), ("level 1 OR, y rises", "xtree.y1_7"), ("level 2 OR, y rises", "xtree.y2_3"),
         ("level 3 OR, y rises", "xtree.y3_1"), ("root latch node o2 falls", "xtree.xn4_0.o2"),
         ("root filter g2 rises", "xtree.xn4_0.g2"), ("root grant gbn4_0 falls", "xtree.gbn4_0"),
         ("valid rises", "valid")],
    0: [("hit", "hit0"), ("level 1 OR, y rises", "xtree.y1_0"), ("level 2 OR, y rises", "xtree.y2_0"),
        ("level 3 OR, y rises", "xtree.y3_0"), ("root latch node o1 falls", "xtree.xn4_0.o1"),
        ("root filter g1 rises", "xtree.xn4_0.g1"), ("root grant gan4_0 falls", "xtree.gan4_0"),
        ("valid rises", "valid")],
}
# The AND-OR chain beside the path, from the level-1 grant up to the root's gates
SIDE = {15: ["xtree.gb1_7", "xtree.nv1_7", "xtree.gbn2_3", "xtree.v2_3", "xtree.gb3_1", "xtree.nv3_1",
             "addr0", "addr1", "addr2", "addr3"],
        0: ["xtree.ga1_0", "xtree.nv1_0", "xtree.gan2_0", "xtree.v2_0", "xtree.ga3_0", "xtree.nv3_0"]}


def one(leaf):
    probes = [net for _, net in PATHS[leaf]] + SIDE[leaf]
    return leaf, run(CORNER, [leaf], [], 0, probes, OUT / f"split_{CORNER}_leaf{leaf}")


with ThreadPoolExecutor(2) as pool:
    results = dict(pool.map(one, PATHS))
for leaf, found in results.items():
    print(f"\nleaf {leaf} alone at {CORNER}, ps after the source edge")
    print("| stage | crossing | stage delay |\n|---|---|---|")
    before = None
    for label, net in PATHS[leaf]:
        at = found[net]
        step = "" if before is None or at is None else f"{at - before:.0f}"
        print(f"| {label} ({net}) | {'none' if at is None else f'{at:.0f}'} | {step} |")
        before = at if at is not None else before
    hit = found[PATHS[leaf][0][1]]
    print("| hit to valid | | " + ("none" if found["valid"] is None else f"{found['valid'] - hit:.0f}") + " |")
    print("\nbeside the path: " + ", ".join(f"{net} {'none' if found[net] is None else f'{found[net]:.0f}'}"
                                            for net in SIDE[leaf]))

# HEAD START
# One early leaf against the other half 100 ps later, at the root's inputs
halves = {"s4a": ([0], list(range(8, 16)), "xtree.y3_0", "xtree.y3_1"),
          "s4b": ([15], list(range(0, 8)), "xtree.y3_1", "xtree.y3_0")}


def head(item):
    name, (early, late, first, second) = item
    found = run(CORNER, early, late, 100, [first, second], OUT / f"head_{CORNER}_{name}")
    if found[first] is None or found[second] is None:
        return name, None
    return name, found[second] - found[first]


with ThreadPoolExecutor(2) as pool:
    leads = dict(pool.map(head, halves.items()))
print("\nhead start at the root's inputs, 100 ps arrival difference: "
      + ", ".join(f"{name} {'none' if lead is None else f'{lead:.0f} ps'}" for name, lead in leads.items()))

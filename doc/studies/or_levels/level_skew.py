import sys

import tree

CORNER = "ss_1v0_m40"
FOOT = 1.74
LEVELS = {
    "alternating": ["hit15", "xtree.x1_7", "xtree.y2_3", "xtree.n3_1_x", "xtree.y3_1"],
    "dynamic": ["hit15", "xtree.n1_7_x", "xtree.y1_7", "xtree.n2_3_x", "xtree.y2_3", "xtree.n3_1_x", "xtree.y3_1"],
}
CASES = {"leaf 15 alone": [15], "leaves 8 to 15": list(range(8, 16))}


def main():
    jobs, keys = [], []
    for form, probes in LEVELS.items():
        for case, early in CASES.items():
            folder = tree.OUTPUT / "level_skew" / f"{form}_{early[0]}_{len(early)}"
            jobs.append((folder, form, tree.foot_sizes(FOOT), CORNER, early, [], probes, 4e-9))
            keys.append((form, case))
    found = dict(zip(keys, tree.many(jobs)))
    for form, probes in LEVELS.items():
        print(f"\n{form}, foot {FOOT} um, {CORNER}\n")
        print("| node | " + " | ".join(f"{case} (ps)" for case in CASES) + " | lead of the eight (ps) |")
        print("|---|" + "---|" * (len(CASES) + 1))
        for probe in probes:
            alone, eight = (found[(form, case)][probe] for case in CASES)
            print(f"| {probe.removeprefix('xtree.')} | {alone:.0f} | {eight:.0f} | {alone - eight:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import csv
import sys

import measure
import tree

FEET = (0.84, 1.26, 1.74, 2.5, 3.5, 5.0, 8.0)
CORNERS = {"ss_1v0_m40": 4.5e-9, "ff_1v4_m40": 2.5e-9}
CASES = {**measure.ALONE, **measure.PATTERNS}
WINNER = {"s4a": "xtree.gan4_0", "s4b": "xtree.gbn4_0"}
PROBES = ["hit0", "hit15", "xtree.y3_0", "xtree.y3_1", "xtree.gan4_0", "xtree.gbn4_0"]
TABLE = tree.OUTPUT / "foot_sweep.csv"


def jobs():
    texts = tree.cells()
    for form in tree.FORMS:
        for foot in FEET:
            for corner, stop in CORNERS.items():
                for case, (early, late, _, _) in CASES.items():
                    folder = tree.OUTPUT / "foot_sweep" / f"{form}_{foot:g}_{corner}_{case}"
                    yield (form, foot, corner, case), (folder, form, tree.foot_sizes(foot, texts), corner, early, late,
                                                      PROBES, stop)


def rows():
    keys, work = zip(*jobs())
    found = dict(zip(keys, tree.many(work)))
    for form in tree.FORMS:
        for foot in FEET:
            for corner in CORNERS:
                take = lambda case: found[(form, foot, corner, case)]
                heads = {case: measure.head_start(take(case), case) for case in measure.PATTERNS}
                right = all(take(case)[WINNER[case] + ":end"] < 0.5 for case in measure.PATTERNS)
                yield {"form": form, "foot_um": foot, "corner": corner,
                       "or_leaf15_ps": measure.delay(take("leaf15"), "hit15", "xtree.y3_1"),
                       "or_leaf0_ps": measure.delay(take("leaf0"), "hit0", "xtree.y3_0"),
                       "head_s4a_ps": heads["s4a"], "head_s4b_ps": heads["s4b"],
                       "head_least_ps": measure.least(heads.values()), "root_right": right}


def shown(value):
    return "none" if value is None else f"{value:.0f}"


def main():
    found = list(rows())
    TABLE.parent.mkdir(parents=True, exist_ok=True)
    with TABLE.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, list(found[0]))
        writer.writeheader()
        writer.writerows(found)
    for corner in CORNERS:
        print(f"\n{corner}\n")
        print("| form | foot (um) | OR levels, leaf 15 (ps) | OR levels, leaf 0 (ps) | s4a (ps) | s4b (ps) | head start (ps) | root grants the early side |")
        print("|---|---|---|---|---|---|---|---|")
        for row in found:
            if row["corner"] == corner:
                print(f"| {row['form']} | {row['foot_um']:g} | {shown(row['or_leaf15_ps'])} | {shown(row['or_leaf0_ps'])} | "
                      f"{shown(row['head_s4a_ps'])} | {shown(row['head_s4b_ps'])} | {shown(row['head_least_ps'])} | "
                      f"{'yes' if row['root_right'] else 'no'} |")
    print(f"\nwrote {TABLE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

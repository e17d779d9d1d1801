import argparse
import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parents[2]), str(HERE)]

from thorn_timer.engine import corners  # noqa: E402

import bench  # noqa: E402
import judge  # noqa: E402

BUDGET_PS = 850  # root input to valid at ss_1v0_m40 and a 40 ps lead
BUDGET_CORNER = "ss_1v0_m40"


def number(value, digits=0):
    if value is None:
        return "none"
    return f"{value:.{digits}f}"


def races(cases):
    return {name: figures for name, figures in cases.items() if name != "tie"}


def faults(cases):
    found = sorted({fault.split(":")[0] for figures in cases.values() for fault in figures["faults"]})
    return found


def verdict(corner, cases):
    bad = faults(cases)
    path = judge.worst([cases.get(f"{order}40", {}).get("path_ps") for order in "ab"])
    if corner == BUDGET_CORNER and (path is None or path > BUDGET_PS):
        bad.append("over 0.85 ns")
    return "pass" if not bad else "fail: " + ", ".join(bad)


def tie(cases):
    figures = cases.get("tie")
    if not figures or "end" not in figures:
        return "not run"
    state = "balanced" if figures["balanced_at_strobe"] else f"decided {figures['before_strobe']}"
    return f"{state}, ends {figures['end'] or 'with no grant'}"


def path_table(results, corner, forms):
    leads = [f"{order}{lead:g}" for lead in bench.LEADS_PS for order in "ab"]
    head = ["form", *(f"{name[0]} first {name[1:]} ps" for name in leads)]
    lines = ["| " + " | ".join(head) + " |", "|" + " --- |" * len(head)]
    for form in forms:
        cases = results.get(form, {}).get(corner)
        if cases:
            lines.append("| " + " | ".join([form, *(number(cases.get(name, {}).get("path_ps")) for name in leads)]) + " |")
    return lines


def judge_table(results, corner, forms):
    head = ["form", "least setup (ps)", "hit to valid at 40 ps (ps)", "worst loser (vdd)", "both asserted",
            "read after strobe", "tie with strobe", "verdict"]
    lines = ["| " + " | ".join(head) + " |", "|" + " --- |" * len(head)]
    for form in forms:
        cases = results.get(form, {}).get(corner)
        if not cases:
            continue
        decided = races(cases)
        setup = judge.worst([figures.get("setup_ps") for figures in decided.values()], greatest=False)
        hit = judge.worst([cases.get(f"{order}40", {}).get("hit_ps") for order in "ab"])
        loser = judge.worst([figures.get("loser") for figures in cases.values()])
        both = "yes" if any(figures.get("both") for figures in cases.values()) else "no"
        moved = sorted({f"{name} {trace}" for name, figures in decided.items() for trace in figures.get("read_moved", [])})
        read = "held" if not moved else "moved: " + ", ".join(moved)
        lines.append("| " + " | ".join([form, number(setup, 1), number(hit), number(loser, 3), both, read, tie(cases),
                                         verdict(corner, cases)]) + " |")
    return lines


def tables(results, forms):
    out = []
    for corner in corners.locked():
        if not any(corner.name in results.get(form, {}) for form in forms):
            continue
        out += [f"#### {corner.name}", "", *path_table(results, corner.name, forms), "",
                *judge_table(results, corner.name, forms), ""]
    return out


def devices(cell):
    lines = ["| device | type | w (um) | l (um) | d | g | s |", "| --- | --- | --- | --- | --- | --- | --- |"]
    for i in cell.instances:
        kind = "pMOS" if "pfet" in i.device.model else "nMOS"
        lines.append(f"| {i.name} | {kind} | {i.device.w:g} | {i.device.l:g} | {i.nets['d']} | {i.nets['g']} | {i.nets['s']} |")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("tag", nargs="?", default="compare")
    parser.add_argument("--forms", nargs="*", default=list(bench.FORMS))
    parser.add_argument("--devices", nargs="*", help="forms whose cells to list, at the sizes of --sizes")
    parser.add_argument("--sizes", default=str(HERE / "sizes.toml"))
    options = parser.parse_args()
    if options.devices:
        sizes = bench.load_sizes(options.sizes)
        for form in options.devices:
            for part, cell in bench.Design(form, sizes.get(form, {})).cells().items():
                print(f"#### {form} {part} ({cell.name})\n")
                print("\n".join(devices(cell)) + "\n")
        return
    results = json.loads((bench.OUT / "results" / f"{options.tag}.json").read_text())
    print("\n".join(tables(results, options.forms)))


if __name__ == "__main__":
    main()

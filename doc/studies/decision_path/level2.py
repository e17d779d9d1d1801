import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path[:0] = [str(ROOT), str(HERE)]

from thorn_timer import description, ngspice, standin  # noqa: E402
from thorn_timer.engine import corners  # noqa: E402

import bench  # noqa: E402
import judge  # noqa: E402

LEADS_PS = (100, 40, 10, 1, 0)
STOP = bench.START + 6e-9
Y1_ROUTE = 18.75  # um, level-2 inputs
GRANT2_ROUTE = 28.12
OUTPUT_LOAD = "5f"
NODES = {"or_node": ROOT / "thorn_timer" / "cells" / "or_node.toml", "sense": HERE / "sense.toml"}


def deck(node, case, corner, sizes=None):
    cell = description.load(NODES[node], sizes)
    oai = description.load(bench.CELLS / "oai22.toml")
    nor = description.load(bench.CELLS / "nor2.toml")
    arrival_a, arrival_b = case.arrivals()
    lines = [f"{node} at level 2, {case.name}, {corner.name}", standin.spice(cell), standin.spice(oai),
             standin.spice(nor), bench.DRIVER, "* SUPPLY AND PHASES", "vdd vdd 0 {vdd}",
             "vpreb preb 0 pwl(0 0 0.2n 0 0.25n {vdd})", "veval eval 0 pwl(0 0 0.3n 0 0.35n {vdd})",
             "vstrobe strobe 0 0", bench._edge("side", bench.SETTLE, rising=False), "", "* INPUTS"]
    for side, arrival in (("a", arrival_a), ("b", arrival_b)):
        lines += [bench._edge(f"s{side}", arrival), f"xd{side} s{side} {side} vdd 0 hit_driver",
                  f"c{side} {side} 0 {standin.route_capacitance(Y1_ROUTE):.4g}f"]
    lines += ["", "* NODE", bench.instance("node", cell, {"x": "x", "y": "y", "vss": "0"}),
              f"cgan gan 0 {standin.route_capacitance(GRANT2_ROUTE):.4g}f",
              f"cgbn gbn 0 {standin.route_capacitance(GRANT2_ROUTE):.4g}f", "",
              "* LEVEL-2 GATES",
              "* v2 and the bit-0 result take both grants, the bit that the node decides takes gbn",
              bench.instance("v", oai, {"a1": "gan", "a2": "side", "b1": "gbn", "b2": "side", "y": "v", "vss": "0"}),
              bench.instance("a0", oai, {"a1": "gan", "a2": "side", "b1": "gbn", "b2": "side", "y": "a0", "vss": "0"}),
              bench.instance("a1", nor, {"a": "side", "b": "gbn", "y": "a1", "vss": "0"})]
    lines += [f"c{net} {net} 0 {OUTPUT_LOAD}" for net in ("v", "a0", "a1")]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option reltol=1e-4",
              f"tran 1p {STOP:g} 0 5p", "wrdata level2.dat a b gan gbn v", ".endc", ".end"]
    return ngspice.bench("\n".join(lines) + "\n", corner)


def measure(path, case, vdd):
    time, waves = judge.load(path, ["a", "b", "gan", "gbn", "v"])
    grant = {"a": judge.trace(waves, "gan"), "b": judge.trace(waves, "gbn")}
    settled = time >= bench.SETTLE + bench.EDGE
    first = judge.first_input(time, judge.trace(waves, "a"), judge.trace(waves, "b"), vdd)
    both = bool(np.any(judge.asserted(grant["a"][settled], vdd, vdd) & judge.asserted(grant["b"][settled], vdd, vdd)))
    figures = {"both": both, "end": judge.final(grant["a"], grant["b"], vdd, True)}
    if case.lead:
        loser = "b" if case.winner == "a" else "a"
        figures["loser"] = judge.loser(grant[loser][settled], vdd, True)[0]
        at = judge.crossing(time, grant[case.winner], vdd / 2, falling=True)
        figures["grant_ps"] = None if at is None or first is None else (at - first) * 1e12
    else:
        figures["loser"] = min(judge.loser(grant[side][settled], vdd, True)[0] for side in "ab")
        ends = [judge.crossing(time, grant[side], vdd / 2, falling=True) for side in "ab"]
        ends = [t for t in ends if t is not None]
        figures["grant_ps"] = None if not ends or first is None else (min(ends) - first) * 1e12
    return figures


def run(node, case, corner):
    folder = bench.OUT / "runs" / "level2" / node / corner.name / case.name
    try:
        ngspice.execute(deck(node, case, corner), folder, bench.MINUTES, stem="level2")
        return node, corner.name, case.name, measure(folder / "level2.dat", case, corner.vdd)
    except (ngspice.SimulationError, judge.DataError) as error:
        return node, corner.name, case.name, {"faults": [f"run failed: {error}"]}


def table(results, node):
    names = [f"{order}{lead:g}" for lead in LEADS_PS[:-1] for order in "ab"] + ["tie"]
    head = ["corner", *(f"{name[0]} first {name[1:]} ps" for name in names[:-1]), "0 ps", "worst loser (vdd)",
            "both asserted"]
    lines = ["| " + " | ".join(head) + " |", "|" + " --- |" * len(head)]
    for corner, cases in results[node].items():
        cells = []
        for name in names:
            figures = cases.get(name, {})
            value = figures.get("grant_ps")
            text = "none" if value is None else f"{value:.0f}"
            if name == "tie" and value is not None:
                text += f" ({figures.get('end')})"
            cells.append(text)
        loser = max(figures.get("loser", 1.0) for figures in cases.values())
        both = "yes" if any(figures.get("both", True) for figures in cases.values()) else "no"
        lines.append("| " + " | ".join([corner, *cells, f"{loser:.3f}", both]) + " |")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("nodes", nargs="*", default=list(NODES))
    parser.add_argument("--corner", action="append")
    parser.add_argument("--report", action="store_true", help="print the tables of the last run")
    options = parser.parse_args()
    target = bench.OUT / "results" / "level2.json"
    if options.report:
        results = json.loads(target.read_text())
        for node in options.nodes:
            print(f"#### {node}\n\n" + "\n".join(table(results, node)) + "\n")
        return
    chosen = [c for c in corners.locked() if not options.corner or c.name in options.corner]
    cases = [bench.Case(f"{order}{lead:g}", lead, order, False) for lead in LEADS_PS[:-1] for order in "ab"]
    cases.append(bench.Case("tie", 0, "a", False))
    jobs = [(node, case, corner) for corner in chosen for node in options.nodes for case in cases]
    results = {}
    with ThreadPoolExecutor(bench.PARALLEL) as pool:
        for node, corner, name, figures in pool.map(lambda job: run(*job), jobs):
            results.setdefault(node, {}).setdefault(corner, {})[name] = figures
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(results, indent=1))
    print(f"wrote {target}")


if __name__ == "__main__":
    main()

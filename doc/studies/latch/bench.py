import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path[:0] = [str(ROOT), str(HERE)]

from thorn_timer import description, ngspice, standin  # noqa: E402
from thorn_timer.engine import corners  # noqa: E402

import judge  # noqa: E402

CANDIDATES = ("nand", "sense", "strong")
OUT = ROOT / "build" / "studies" / "latch"
LEADS_PS = (100, 30, 10, 1)
TAU_LEADS_PS = (0.1, 0.01, 0.001)
START = 1e-9
EDGE = 50e-12
RESET = 4e-9
STROBE = START + 2.1e-9
STROBE_WIDTH = 2e-9
STOP = 30e-9
INPUT_ROUTE = "6f"
GRANT_LOAD = "35f"
PARALLEL = 3
MINUTES = 30

DRIVER = "* HIT DRIVER\n" + (ROOT / "benches" / "hit_driver.sp").read_text()


@dataclass(frozen=True)
class Case:
    name: str
    lead: float = None  # ps, or None for no input at all
    winner: str = "a"
    strobe: bool = False
    reset: bool = False
    expect: str = "race"  # race, tie, strobe_a, strobe_b, idle

    def arrivals(self):
        if self.lead is None:
            return None, None
        late = START + self.lead * 1e-12
        return (START, late) if self.winner == "a" else (late, START)


def full_plan():
    races = [Case(f"{order}{lead:g}", lead, order) for lead in LEADS_PS for order in "ab"]
    return races + [
        Case("tie", 0, "a", expect="tie"),
        *(Case(f"a{lead:g}", lead, "a") for lead in TAU_LEADS_PS),
        Case("reset", 100, "a", reset=True),
        Case("tie_strobe", 0, "a", strobe=True, expect="strobe_a"),
        Case("idle_strobe", None, strobe=True, expect="idle"),
        Case("decided_strobe", 100, "b", strobe=True, expect="strobe_b"),
    ]


def netlist(name, sizes=None, rename=None):
    """The stand-in subcircuit of a candidate, under another cell name if rename is given."""
    cell = description.load(HERE / f"{name}.toml", sizes)
    text = standin.spice(cell)
    if rename:
        text = text.replace(f".subckt {cell.name} ", f".subckt {rename} ").replace(f".ends {cell.name}", f".ends {rename}")
    return rename or cell.name, text


def _source(node, arrival, fall):
    if arrival is None:
        return f"v{node} {node} 0 0"
    points = f"0 0 {arrival:.6e} 0 {arrival + EDGE:.6e} {{vdd}}"
    if fall:
        points += f" {RESET:.6e} {{vdd}} {RESET + EDGE:.6e} 0"
    return f"v{node} {node} 0 pwl({points})"


def probes(plan):
    names = []
    for index, _ in enumerate(plan):
        names += [f"a{index}", f"b{index}", f"gan{index}", f"gbn{index}", f"x{index}.o1", f"x{index}.o2"]
    return names


def deck(title, corner, subcircuits, plan, stop=STOP):
    """One transient holding each (cell, case) of plan as its own instance with its own drivers."""
    lines = [title, *subcircuits, DRIVER,
             "* SUPPLY AND PHASES", "vdd vdd 0 {vdd}",
             "vpreb preb 0 pwl(0 0 0.2n 0 0.25n {vdd})",
             f"vpreb_reset preb_reset 0 pwl(0 0 0.2n 0 0.25n {{vdd}} {RESET:.6e} {{vdd}} {RESET + EDGE:.6e} 0)",
             "veval eval 0 pwl(0 0 0.3n 0 0.35n {vdd})",
             "vstrobe_off strobe_off 0 0",
             f"vstrobe_on strobe_on 0 pulse(0 {{vdd}} {STROBE:.6e} {EDGE:.6e} {EDGE:.6e} {STROBE_WIDTH:.6e} 1)",
             "", "* CASES"]
    for index, (cell, case) in enumerate(plan):
        arrival_a, arrival_b = case.arrivals()
        preb = "preb_reset" if case.reset else "preb"
        strobe = "strobe_on" if case.strobe else "strobe_off"
        lines += [f"* {case.name}",
                  _source(f"sa{index}", arrival_a, case.reset), _source(f"sb{index}", arrival_b, case.reset),
                  f"xda{index} sa{index} a{index} vdd 0 hit_driver", f"xdb{index} sb{index} b{index} vdd 0 hit_driver",
                  f"cra{index} a{index} 0 {INPUT_ROUTE}", f"crb{index} b{index} 0 {INPUT_ROUTE}",
                  f"x{index} a{index} b{index} {preb} eval {strobe} gan{index} gbn{index} vdd 0 {cell}",
                  f"cla{index} gan{index} 0 {GRANT_LOAD}", f"clb{index} gbn{index} 0 {GRANT_LOAD}"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option reltol=1e-4",
              f"tran 1p {stop:g} 0 5p", f"wrdata latch.dat {' '.join(probes(plan))}", ".endc", ".end"]
    return ngspice.bench("\n".join(lines) + "\n", corner)


def simulate(text, folder):
    ngspice.execute(text, folder, MINUTES, stem="latch")
    return folder / "latch.dat"


def measure(path, plan, vdd):
    """{case name: figures} from the data of one run."""
    time, waves = judge.load(path, probes(plan))
    found = {}
    for index, (_, case) in enumerate(plan):
        a, b = waves[f"a{index}"], waves[f"b{index}"]
        gan, gbn = waves[f"gan{index}"], waves[f"gbn{index}"]
        latch_a, latch_b = waves[f"x{index}.o1"], waves[f"x{index}.o2"]
        race = time < (RESET if case.reset else STROBE if case.strobe else np.inf)
        figures = {"both": judge.both_asserted(gan, gbn, vdd), "earlier": judge.earlier(time, gan, gbn, vdd),
                   "final": judge.final(gan, gbn, vdd), "none": judge.none_asserted(gan, gbn, vdd)}
        if case.expect in ("race", "strobe_b"):
            verdict = judge.judge(time[race], a[race], b[race], gan[race], gbn[race], vdd, case.winner)
            figures.update(delay_ps=None if verdict["delay"] is None else verdict["delay"] * 1e12,
                           loser=verdict["loser"], faults=verdict["faults"])
        else:
            figures.update(loser=min(judge.excursion(gan, vdd), judge.excursion(gbn, vdd)), faults=[])
            if case.expect == "tie" and figures["earlier"] is not None:
                first = judge.crossing(time, a, vdd / 2)
                granted = min(t for t in (judge.crossing(time, g, vdd / 2, falling=True) for g in (gan, gbn))
                              if t is not None)
                figures["delay_ps"] = (granted - first) * 1e12
        if case.reset:
            node = latch_a if case.winner == "a" else latch_b
            # a precharged node floats in evaluation and may sit above vdd, so idle is the supply it resets to
            back = judge.crossing(time, node, 0.9 * vdd, after=RESET)
            figures["reset_ps"] = None if back is None else (back - RESET) * 1e12
        if figures["both"]:
            figures["faults"] = sorted(set(figures["faults"]) | {"both asserted"})
        if case.expect == "strobe_a" and figures["final"] != "a":
            figures["faults"].append("tie not given to a")
        if case.expect == "strobe_b" and figures["final"] != "b":
            figures["faults"].append("strobe flipped a decided node")
        if case.expect == "idle" and not figures["none"]:
            figures["faults"].append("grant without input")
        found[case.name] = figures
    tau = [found.get(f"a{lead:g}", {}).get("delay_ps") for lead in (0.01, 0.001)]
    if None not in tau:
        found["tau_ps"] = (tau[1] - tau[0]) / np.log(10)
    return found


def run_one(name, corner):
    folder = OUT / "runs" / name / corner.name
    plan = [(netlist(name)[0], case) for case in full_plan()]
    text = deck(f"{name} latch, {corner.name}", corner, [netlist(name)[1]], plan)
    found = measure(simulate(text, folder), plan, corner.vdd)
    target = OUT / "results" / f"{name}_{corner.name}.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(found, indent=1))
    return name, corner.name


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("candidates", nargs="*", default=CANDIDATES)
    parser.add_argument("--corner", action="append", help="a locked corner; every one if not given")
    options = parser.parse_args()
    chosen = [corner for corner in corners.locked() if not options.corner or corner.name in options.corner]
    jobs = [(name, corner) for corner in chosen for name in options.candidates]
    with ThreadPoolExecutor(PARALLEL) as pool:
        for name, corner in pool.map(lambda job: run_one(*job), jobs):
            print(f"{name} {corner}: {OUT / 'results' / f'{name}_{corner}.json'}", flush=True)


if __name__ == "__main__":
    main()

import argparse
import json
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path[:0] = [str(ROOT), str(HERE)]

from thorn_timer import description, ngspice, standin  # noqa: E402
from thorn_timer.engine import corners  # noqa: E402

import judge  # noqa: E402

OUT = ROOT / "build" / "helpers" / "study"
CELLS = ROOT / "thorn_timer" / "cells"
LEADS_PS = (100, 40, 10, 1)
START = 1e-9
EDGE = 50e-12
SETTLE = 0.5e-9  # the side inputs of the root gates reach their state here
STROBE = START + 5e-9
READ = 2.5e-9
STOP = STROBE + READ + 0.3e-9
SHORT_STOP = START + 2.5e-9
OUTPUT_LOAD = "10f"
PARALLEL = 3
MINUTES = 20

# ROUTES
# met2 lengths in um of the tree's nets, from thorn_timer.wta_tree.routes at LEAF_PITCH, commit 0558b35
Y2_ROUTE = 37.5  # level-3 inputs
Y3_ROUTE = 75.0  # root inputs
GRANT3_ROUTE = 65.62
GRANT4_ROUTE = 140.62
GRANT3_GATES = "10f"  # level-3 grants, a rough load of the gates they drive

DRIVER = "* HIT DRIVER\n" + (ROOT / "benches" / "hit_driver.sp").read_text()


@dataclass(frozen=True)
class Form:
    cell: str  # description file in this folder
    input: str = "y"  # the level-3 output that the root takes
    active_low: bool = True  # grants
    gates: tuple = ("oai22_valid", "oai22_addr", "nor2_addr")  # valid, addr0 to addr2, addr3


HIGH_GATES = ("aoi22_inv", "aoi22_inv", "nand2_inv")
FORMS = {
    "f1": Form("f1.toml"),
    "f2": Form("f2.toml", active_low=False, gates=HIGH_GATES),
    "f3": Form("f3.toml", input="x"),
    "f4": Form("sense.toml"),
    "f4_wide": Form("sense.toml"),  # f4 with the root's widths bounded to 8 um
}


@dataclass(frozen=True)
class Case:
    name: str
    lead: float  # ps
    winner: str = "a"
    strobe: bool = True

    def arrivals(self):
        late = START + self.lead * 1e-12
        return (START, late) if self.winner == "a" else (late, START)


def plan(leads=LEADS_PS, strobe=True):
    cases = [Case(f"{order}{lead:g}", lead, order, strobe) for lead in leads for order in "ab"]
    if strobe:
        cases.append(Case("tie", 0, "a", True))
    return cases


@dataclass
class Design:
    """A form and the size overrides of its root cell and its gates, {part: {device: {"w": .., "l": ..}}}."""
    form: str
    sizes: dict = field(default_factory=dict)

    def files(self):
        form = FORMS[self.form]
        valid, addr, addr3 = form.gates
        return {"root": HERE / form.cell, "valid": HERE / f"{valid}.toml", "addr": HERE / f"{addr}.toml",
                "addr3": HERE / f"{addr3}.toml"}

    def cells(self):
        """{part: Cell} at the design's sizes."""
        found = {}
        for part, path in self.files().items():
            found[part] = description.load(path, self.sizes.get(part) or None)
        return found


def subcircuit(cell, rename=None):
    text = standin.spice(cell)
    if rename:
        text = text.replace(f".subckt {cell.name} ", f".subckt {rename} ").replace(f".ends {cell.name}", f".ends {rename}")
    return text


def instance(name, cell, nets, cell_name=None):
    return f"x{name} {' '.join(nets.get(port.name, port.name) for port in cell.ports)} {cell_name or cell.name}"


def _edge(node, at, rising=True):
    low, high = ("0", "{vdd}") if rising else ("{vdd}", "0")
    return f"v{node} {node} 0 pwl(0 {low} {at:.6e} {low} {at + EDGE:.6e} {high})"


def probes():
    return ["hl", "hr", "ra", "rb", "ga", "gb", "valid", "addr0", "addr1", "addr2", "addr3"]


def deck(design, case, corner, stop=STOP):
    form = FORMS[design.form]
    cells = design.cells()
    node = description.load(CELLS / "or_node.toml")
    names = {part: cell.name for part, cell in cells.items()}
    # valid and the address bits of f2 share a cell, so valid's copy is renamed to let its sizes differ
    if names["valid"] == names["addr"]:
        names["valid"] = f"{names['valid']}_v"
    texts = [subcircuit(node)] + [subcircuit(cells[part], names[part] if names[part] != cells[part].name else None)
                                  for part in ("root", "valid", "addr", "addr3")]
    arrival_a, arrival_b = case.arrivals()
    side_rising = not form.active_low
    lines = [f"{design.form} decision path, {case.name}, {corner.name}", *texts, DRIVER,
             "* SUPPLY AND PHASES", "vdd vdd 0 {vdd}",
             "vpreb preb 0 pwl(0 0 0.2n 0 0.25n {vdd})",
             "veval eval 0 pwl(0 0 0.3n 0 0.35n {vdd})"]
    if case.strobe:
        lines.append(f"vstrobe strobe 0 pwl(0 0 {STROBE:.6e} 0 {STROBE + EDGE:.6e} {{vdd}} "
                     f"{STROBE + READ:.6e} {{vdd}} {STROBE + READ + EDGE:.6e} 0)")
    else:
        lines.append("vstrobe strobe 0 0")
    lines += ["", "* SIDE INPUTS OF THE ROOT GATES",
              "* The inverted (active-low forms) or true results of both halves, settled before the race",
              _edge("side", SETTLE, side_rising), "", "* LEVEL 3"]
    for side, arrival in (("l", arrival_a), ("r", arrival_b)):
        lines += [_edge(f"s{side}", arrival), f"xd{side} s{side} h{side} vdd 0 hit_driver",
                  f"ch{side} h{side} 0 {standin.route_capacitance(Y2_ROUTE):.4g}f",
                  instance(f"n{side}", node, {"a": f"h{side}", "b": "0", "x": f"x{side}", "y": f"y{side}",
                                              "gan": f"gan{side}", "gbn": f"gbn{side}", "vss": "0"}),
                  f"cgan{side} gan{side} 0 {standin.route_capacitance(GRANT3_ROUTE):.4g}f",
                  f"cgbn{side} gbn{side} 0 {standin.route_capacitance(GRANT3_ROUTE):.4g}f",
                  f"cgan{side}_gates gan{side} 0 {GRANT3_GATES}", f"cgbn{side}_gates gbn{side} 0 {GRANT3_GATES}",
                  f"vr{side} {form.input}{side} r{'a' if side == 'l' else 'b'} 0",
                  f"cr{side} {form.input}{side} 0 {standin.route_capacitance(Y3_ROUTE):.4g}f"]
    grants = {"gan": "ga", "gbn": "gb", "ga": "ga", "gb": "gb"}
    lines += ["", "* ROOT",
              instance("root", cells["root"], {"a": "ra", "b": "rb", **grants, "vss": "0"}),
              f"cga ga 0 {standin.route_capacitance(GRANT4_ROUTE):.4g}f",
              f"cgb gb 0 {standin.route_capacitance(GRANT4_ROUTE):.4g}f", "", "* ROOT GATES"]
    four = {"a1": "ga", "a2": "side", "b1": "gb", "b2": "side", "vss": "0"}
    lines.append(instance("valid", cells["valid"], {**four, "y": "valid"}, names["valid"]))
    lines += [instance(f"addr{bit}", cells["addr"], {**four, "y": f"addr{bit}"}, names["addr"]) for bit in range(3)]
    lines.append(instance("addr3", cells["addr3"], {"a": "gb", "b": "side", "y": "addr3", "vss": "0"}))
    lines += [f"c{net} {net} 0 {OUTPUT_LOAD}" for net in ("valid", "addr0", "addr1", "addr2", "addr3")]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option reltol=1e-4",
              f"tran 1p {stop:g} 0 5p", f"wrdata path.dat {' '.join(probes())}", ".endc", ".end"]
    return ngspice.bench("\n".join(lines) + "\n", corner)


def measure(path, design, case, vdd):
    form = FORMS[design.form]
    time, waves = judge.load(path, probes())
    low = form.active_low
    idle = judge.idle_level(vdd, low)
    on = vdd - idle
    grant = {"a": judge.trace(waves, "ga"), "b": judge.trace(waves, "gb")}
    bits = {f"addr{bit}": judge.trace(waves, f"addr{bit}") for bit in range(4)}
    valid = judge.trace(waves, "valid")
    falling = form.input == "x"
    first = judge.first_input(time, judge.trace(waves, "ra"), judge.trace(waves, "rb"), vdd, falling)
    hit = judge.first_input(time, judge.trace(waves, "hl"), judge.trace(waves, "hr"), vdd)
    late = [judge.crossing(time, judge.trace(waves, name), vdd / 2, falling) for name in ("ra", "rb")]
    settled = time >= SETTLE + EDGE
    both = bool(np.any(judge.asserted(grant["a"][settled], vdd, idle) & judge.asserted(grant["b"][settled], vdd, idle)))
    strobe_at = STROBE if case.strobe else np.inf
    figures = {"both": both, "faults": []}
    if both:
        figures["faults"].append("both asserted")
    rise = judge.crossing(time, valid, vdd / 2)
    if None not in late:
        figures["root_lead_ps"] = abs(late[0] - late[1]) * 1e12
    if case.lead:
        loser = "b" if case.winner == "a" else "a"
        figures["loser"], past = judge.loser(grant[loser][settled], vdd, low)
        if past:
            figures["faults"].append("loser past limit")
        high = {"addr0", "addr1", "addr2"} | ({"addr3"} if case.winner == "b" else set())
        margin, faults = judge.setup(time, valid, bits, high, vdd)
        figures["faults"] += faults
        figures["setup_ps"] = None if margin is None else margin * 1e12
        figures["path_ps"] = None if rise is None or first is None else (rise - first) * 1e12
        figures["hit_ps"] = None if rise is None or hit is None else (rise - hit) * 1e12
        if rise is not None and rise > strobe_at:
            figures["faults"].append("valid after strobe")
        if case.strobe:
            levels = {"valid": vdd, **{name: vdd if name in high else 0.0 for name in bits},
                      ("ga" if case.winner == "a" else "gb"): on}
            moved = judge.held(time, waves, levels, vdd, STROBE, STROBE + READ)
            figures["read_moved"] = moved
            if moved:
                figures["faults"].append("moved in read: " + " ".join(moved))
    else:
        figures["loser"] = min(judge.excursion(grant[side][settled], vdd, idle) for side in "ab")
        figures["balanced_at_strobe"] = not any(judge.granted(time, grant[side], vdd, low, strobe_at) for side in "ab")
        before = [side for side in "ab" if judge.granted(time, grant[side], vdd, low, strobe_at)]
        figures["before_strobe"] = before[0] if len(before) == 1 else None
        figures["end"] = judge.final(grant["a"], grant["b"], vdd, low)
        figures["path_ps"] = None if rise is None or first is None else (rise - first) * 1e12
        if figures["balanced_at_strobe"] and figures["end"] != "a":
            figures["faults"].append("tie not given to a")
        if not figures["balanced_at_strobe"] and figures["end"] != figures["before_strobe"]:
            figures["faults"].append("strobe flipped a decided node")
    return figures


def run_case(design, case, corner, tag, stop=STOP):
    folder = OUT / "runs" / tag / design.form / corner.name / case.name
    text = deck(design, case, corner, stop)
    ngspice.execute(text, folder, MINUTES, stem="path")
    return measure(folder / "path.dat", design, case, corner.vdd)


def run_all(designs, chosen_corners, cases, tag, stop=STOP, parallel=PARALLEL):
    """{form: {corner: {case: figures}}}"""
    jobs = [(design, case, corner) for corner in chosen_corners for design in designs for case in cases]

    def one(job):
        design, case, corner = job
        try:
            return design.form, corner.name, case.name, run_case(design, case, corner, tag, stop)
        except (ngspice.SimulationError, judge.DataError) as error:
            return design.form, corner.name, case.name, {"faults": [f"run failed: {error}"]}

    found = {}
    with ThreadPoolExecutor(parallel) as pool:
        for form, corner, name, figures in pool.map(one, jobs):
            found.setdefault(form, {}).setdefault(corner, {})[name] = figures
    return found


def load_sizes(path):
    """{form: {part: {device: {"w": ..}}}} from a toml or json file; empty without one."""
    if not path:
        return {}
    path = Path(path)
    return tomllib.loads(path.read_text()) if path.suffix == ".toml" else json.loads(path.read_text())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("forms", nargs="*", default=list(FORMS))
    parser.add_argument("--corner", action="append", help="a locked corner; every one if not given")
    parser.add_argument("--sizes", default=str(HERE / "sizes.toml"),
                        help="toml or json file of {form: {part: {device: {w, l}}}} overrides")
    parser.add_argument("--tag", default="compare", help="name of the results file and run folder")
    options = parser.parse_args()
    chosen = [corner for corner in corners.locked() if not options.corner or corner.name in options.corner]
    sizes = load_sizes(options.sizes)
    designs = [Design(form, sizes.get(form, {})) for form in options.forms]
    found = run_all(designs, chosen, plan(), options.tag)
    target = OUT / "results" / f"{options.tag}.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    old = json.loads(target.read_text()) if target.is_file() else {}
    for form, by_corner in found.items():
        old.setdefault(form, {}).update(by_corner)
    target.write_text(json.dumps(old, indent=1))
    print(f"wrote {target}")


if __name__ == "__main__":
    main()

import argparse
import concurrent.futures
import json
import os
import statistics
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

MAIN = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(MAIN))

from thorn_timer import ngspice  # noqa: E402
from thorn_timer.engine import batch  # noqa: E402
from thorn_timer.ngspice import Corner  # noqa: E402

HERE = Path(__file__).resolve().parent
BENCH = (HERE / "bench.sp").read_text()
LEAKAGE = (HERE / "leakage.sp").read_text()
DEVICES = HERE / "switches.sp"
CORNERS = (Corner("ss_1v0_m40", "ss", 1.0, -40, "high", "high"),
           Corner("ff_1v4_125", "ff", 1.4, 125, "low", "low"))
PMOS_GATE = {"ss_1v0_m40": -0.3, "ff_1v4_125": -0.8}  # S_az1 gate during auto-zero, boosted
CPU_SET = "5,6,7"
PARALLEL = 3
SAMPLES = 40

NMOS_WIDTHS = (1, 2, 4)
PMOS_WIDTHS = (1, 2)
DRIVES = ("plain", "boosted")
SPAN = (0.1, 0.3, 0.5, 0.7, 0.9)
TRIP = (0.2, 0.3, 0.4, 0.5, 0.6)
NMOS_INJECTION = (0.1, 0.5, 0.9)
PMOS_INJECTION = (0.2, 0.4, 0.6)
NMOS_MID = 0.5
PMOS_MID = 0.4

PROBE = 0.5e-3  # half the voltage across a switch for its on-resistance
LEAK_HIGH = 0.9
N1_LEVELS = (-0.3, 0.4)  # n1 below vss before the crossing, and at a trip point
PMOS_OFF_LIFT = (0.0, 0.2, 0.4)  # S_az1 gate above vdd when off
LEAK_NODE = 400e-15
LEAK_TIME = 200e-9
REFERENCE_CHARGE = 10e-15  # what icharge puts on the reference C1 of the bench


@dataclass(frozen=True)
class Switch:
    kind: str   # n for S_in and S_ramp, p for S_az1
    width: float
    drive: str

    @property
    def name(self):
        return f"{self.kind}{self.width:g}{self.drive[0]}"

    @property
    def label(self):
        return "S_in, S_ramp" if self.kind == "n" else "S_az1"

    def on_gate(self, level, corner):
        if self.kind == "n":
            return corner.vdd + (level if self.drive == "boosted" else 0)
        return PMOS_GATE[corner.name] if self.drive == "boosted" else 0.0

    def off_gate(self, corner):
        return 0.0 if self.kind == "n" else corner.vdd


NMOS = tuple(Switch("n", width, drive) for width in NMOS_WIDTHS for drive in DRIVES)
PMOS = tuple(Switch("p", width, drive) for width in PMOS_WIDTHS for drive in DRIVES)


def millivolts(level):
    return f"{round(level * 1000):d}"


def instance(name, switch, a, b, gate):
    body = f"{gate} vdd pswitch" if switch.kind == "p" else f"{gate} nswitch"
    return f"xs_{name} {a} {b} {body} w={switch.width:g}"


# CELLS

def resistance(switch, level, corner, suffix=""):
    name = f"r{switch.name}_{millivolts(level)}{suffix}"
    lines = [f"vhi_{name} a_{name} 0 {level + PROBE:.6g}",
             f"vlo_{name} b_{name} 0 {level - PROBE:.6g}",
             f"vg_{name} g_{name} 0 {switch.on_gate(level, corner):.6g}",
             instance(name, switch, f"a_{name}", f"b_{name}", f"g_{name}")]
    return name, lines, [f"meas tran i_{name} find i(vlo_{name}) at=10n",
                         f"meas tran j_{name} find i(vhi_{name}) at=10n"]


def injection(switch, level, corner, suffix=""):
    name = f"q{switch.name}_{millivolts(level)}{suffix}"
    on, off = switch.on_gate(level, corner), switch.off_gate(corner)
    lines = [f"vs_{name} s_{name} 0 {level:g}",
             f"bg_{name} g_{name} 0 v={on:.6g}+({off - on:.6g})*v(open)",
             instance(name, switch, f"s_{name}", f"p_{name}", f"g_{name}"),
             f"vq_{name} p_{name} c_{name} 0",
             f"xc_{name} c_{name} plate"]
    if switch.kind == "p":
        lines.append(f"cw_{name} c_{name} 0 20f")  # n1 wiring and stage 1 gate beside C1
    measures = [f"meas tran {name} integ i(vq_{name}) from=19n to=60n",
                f"meas tran v0_{name} find v(c_{name}) at=19n",
                f"meas tran v1_{name} find v(c_{name}) at=60n"]
    return name, lines, measures


def leakage_name(switch, lift=0.0, n1=0.0):
    name = f"l{switch.kind}{switch.width:g}_{millivolts(lift)}"
    return name if switch.kind == "n" else f"{name}_{millivolts(n1)}".replace("-", "m")


def leakage(switch, corner, lift=0.0, n1=0.0):
    name = leakage_name(switch, lift, n1)
    if switch.kind == "n":
        lines = [f"vh_{name} h_{name} 0 {LEAK_HIGH:g}",
                 f"vl_{name} l_{name} 0 0",
                 instance(name, switch, f"h_{name}", f"l_{name}", "0")]
        measures = [f"let ih_{name} = i(vh_{name})", f"print ih_{name}",
                    f"let il_{name} = i(vl_{name})", f"print il_{name}"]
    else:
        lines = [f"vn_{name} n_{name} 0 {n1:g}",
                 f"vg_{name} g_{name} 0 {corner.vdd + lift:.6g}",
                 instance(name, switch, "vdd", f"n_{name}", f"g_{name}")]
        measures = [f"let in_{name} = i(vn_{name})", f"print in_{name}"]
    return name, lines, measures


# DECKS

def deck(corner, cells, mismatch, seed, template=BENCH):
    settings = [".param MC_MM_SWITCH=1"] if mismatch else []
    lines = [line for _, cell, _ in cells for line in cell]
    measures = [line for _, _, cell in cells for line in cell]
    text = (template.replace("@settings", "\n".join(settings))
            .replace("@cells", "\n".join(lines))
            .replace("@measures", "\n".join(measures)))
    return batch.seeded(ngspice.bench(text, corner, includes=[DEVICES]), seed)


def nominal_cells(corner):
    cells = [resistance(switch, level, corner) for switch in NMOS for level in SPAN]
    cells += [resistance(switch, level, corner) for switch in PMOS for level in TRIP]
    cells += [injection(switch, level, corner) for switch in NMOS for level in NMOS_INJECTION]
    cells += [injection(switch, level, corner) for switch in PMOS for level in PMOS_INJECTION]
    return cells


def mismatch_cells(switches, level, corner, samples):
    cells = []
    for sample in range(samples):
        suffix = f"_s{sample}"
        for switch in switches:
            cells.append(resistance(switch, level, corner, suffix))
            cells.append(injection(switch, level, corner, suffix))
    return cells


def jobs(samples, seed):
    for corner in CORNERS:
        yield corner, "nominal", deck(corner, nominal_cells(corner), False, seed)
        off = [leakage(switch, corner) for switch in NMOS if switch.drive == "plain"]
        off += [leakage(switch, corner, lift, n1) for switch in PMOS if switch.drive == "plain"
                for lift in PMOS_OFF_LIFT for n1 in N1_LEVELS]
        yield corner, "leakage", deck(corner, off, False, seed, LEAKAGE)
        yield corner, "mismatch_nmos", deck(corner, mismatch_cells(NMOS, NMOS_MID, corner, samples), True, seed)
        yield corner, "mismatch_pmos", deck(corner, mismatch_cells(PMOS, PMOS_MID, corner, samples), True, seed)


# RUNNING

def simulate(text, folder, minutes=15):
    """One pinned, single-threaded ngspice run in its own folder; the figures it printed."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text(ngspice.SPICEINIT)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["taskset", "-c", CPU_SET, "ngspice", "-b", "deck.sp"], cwd=folder,
                          capture_output=True, text=True, timeout=minutes * 60, env=environment)
    output = done.stdout + done.stderr
    (folder / "deck.log").write_text(output)
    if done.returncode != 0:
        raise ngspice.SimulationError(f"ngspice exited with {done.returncode}; see {folder / 'deck.log'}")
    return ngspice.figures(output)


def run_all(out, samples, seed):
    listed = list(jobs(samples, seed))
    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        futures = {(corner.name, kind): pool.submit(simulate, text, out / f"{corner.name}_{kind}")
                   for corner, kind, text in listed}
        return {key: future.result() for key, future in futures.items()}


# FIGURES

def on_resistance(figures, name):
    """Taken from the mean of the currents at both ends, so that the leakage of the two junctions cancels."""
    return 2 * PROBE / ((figures[f"i_{name}"] - figures[f"j_{name}"]) / 2)


def injected(figures, name):
    return figures[name], figures[f"v1_{name}"] - figures[f"v0_{name}"]


def capacitance(figures):
    return REFERENCE_CHARGE / figures["c1_v"]


def significant(value, digits=3):
    return f"{value:.{digits}g}"


def picoamps(current):
    return "below 1e-6" if abs(current) < 1e-18 else significant(current * 1e12)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def report(results, samples, seed):
    parts = []

    rows = []
    for corner in CORNERS:
        figures = results[(corner.name, "nominal")]
        rows.append([corner.name, f"{capacitance(figures) * 1e15:.1f}", f"{PMOS_GATE[corner.name]:g}"])
    parts.append("C1 (cap_mim_m3_1, 14 um x 14 um) and the boosted S_az1 gate\n\n"
                 + table(["corner", "C1 (fF)", "S_az1 boosted gate (V)"], rows))

    for switches, levels, title in ((NMOS, SPAN, "S_in and S_ramp on-resistance (kohm), vin"),
                                    (PMOS, TRIP, "S_az1 on-resistance (kohm), trip point")):
        rows = []
        for corner in CORNERS:
            figures = results[(corner.name, "nominal")]
            for switch in switches:
                rows.append([corner.name, f"{switch.width:g}", switch.drive]
                            + [significant(on_resistance(figures, f"r{switch.name}_{millivolts(level)}") / 1e3)
                               for level in levels])
        parts.append(f"{title}\n\n" + table(["corner", "W (um)", "gate"] + [f"{level:g} V" for level in levels], rows))

    for switches, levels, title in ((NMOS, NMOS_INJECTION, "S_in and S_ramp injection onto C1, 10 ns gate fall"),
                                    (PMOS, PMOS_INJECTION, "S_az1 injection onto n1 (C1 + 20 fF), 10 ns gate rise")):
        rows = []
        for corner in CORNERS:
            figures = results[(corner.name, "nominal")]
            for switch in switches:
                row = [corner.name, f"{switch.width:g}", switch.drive]
                for level in levels:
                    charge, step = injected(figures, f"q{switch.name}_{millivolts(level)}")
                    row += [f"{charge * 1e15:.2f}", f"{step * 1e3:.2f}"]
                rows.append(row)
        header = ["corner", "W (um)", "gate"]
        for level in levels:
            header += [f"{level:g} V (fC)", f"{level:g} V (mV)"]
        parts.append(f"{title}\n\n" + table(header, rows))

    for switches, level, kind, title in (
            (NMOS, NMOS_MID, "mismatch_nmos", f"S_in and S_ramp at vin {NMOS_MID:g} V"),
            (PMOS, PMOS_MID, "mismatch_pmos", f"S_az1 at {PMOS_MID:g} V")):
        rows = []
        for corner in CORNERS:
            figures = results[(corner.name, kind)]
            plate = capacitance(results[(corner.name, "nominal")])
            for switch in switches:
                tag = f"{switch.name}_{millivolts(level)}"
                resistances = [on_resistance(figures, f"r{tag}_s{sample}") for sample in range(samples)]
                charges, steps = zip(*(injected(figures, f"q{tag}_s{sample}") for sample in range(samples)))
                mean_r, sigma_r = statistics.mean(resistances), statistics.stdev(resistances)
                row = [corner.name, f"{switch.width:g}", switch.drive,
                       f"{statistics.mean(charges) * 1e15:.2f}", f"{statistics.stdev(charges) * 1e15:.3f}",
                       f"{statistics.stdev(steps) * 1e3:.3f}",
                       significant(mean_r / 1e3), f"{100 * sigma_r / mean_r:.1f}"]
                if switch.kind == "n":
                    row += [significant(mean_r * plate * 1e12), significant(sigma_r * plate * 1e12)]
                rows.append(row)
        header = ["corner", "W (um)", "gate", "charge mean (fC)", "charge sigma (fC)", "step sigma (mV)",
                  "R_on mean (kohm)", "R_on sigma (%)"]
        if switches[0].kind == "n":
            header += ["R_on C1 (ps)", "R_on C1 sigma (ps)"]
        parts.append(f"{title}, {samples} mismatch samples, seed {seed}\n\n" + table(header, rows))

    rows = []
    for corner in CORNERS:
        figures = results[(corner.name, "leakage")]
        for switch in NMOS:
            if switch.drive == "plain":
                name = leakage_name(switch)
                into_low, out_of_high = figures[f"il_{name}"], -figures[f"ih_{name}"]
                worst = max(abs(into_low), abs(out_of_high))
                rows.append([corner.name, f"{switch.width:g}", picoamps(into_low), picoamps(out_of_high),
                             significant(worst * LEAK_TIME / LEAK_NODE * 1e3)])
    parts.append(f"S_in and S_ramp off, gate at 0 V, {LEAK_HIGH:g} V on one side and 0 V on the other\n\n"
                 + table(["corner", "W (um)", "into the 0 V side (pA)", f"out of the {LEAK_HIGH:g} V side (pA)",
                          "drift of 400 fF in 200 ns (mV)"], rows))

    rows = []
    for corner in CORNERS:
        figures = results[(corner.name, "leakage")]
        for switch in PMOS:
            if switch.drive != "plain":
                continue
            for n1 in N1_LEVELS:
                row = [corner.name, f"{switch.width:g}", f"{n1:g}"]
                for lift in PMOS_OFF_LIFT:
                    into_n1 = figures[f"in_{leakage_name(switch, lift, n1)}"]
                    row += [picoamps(into_n1), significant(abs(into_n1) * LEAK_TIME / LEAK_NODE * 1e3)]
                rows.append(row)
    header = ["corner", "W (um)", "n1 (V)"]
    for lift in PMOS_OFF_LIFT:
        gate = "vdd" if lift == 0 else f"vdd + {lift:g}"
        header += [f"gate {gate} (pA)", "drift (mV)"]
    parts.append("S_az1 off, output and n-well at vdd, current into n1 and its drift on 400 fF in 200 ns\n\n"
                 + table(header, rows))
    return "\n\n".join(parts) + "\n"


def main():
    parser = argparse.ArgumentParser(description="On-resistance, injection and leakage of the vtc switches")
    parser.add_argument("--out", type=Path, default=MAIN / "build" / "studies" / "vtc_switches")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--seed", type=int, default=batch.SEED)
    parser.add_argument("--report-only", action="store_true", help="tabulate figures.json of an earlier run")
    arguments = parser.parse_args()

    saved = arguments.out / "figures.json"
    if arguments.report_only:
        stored = json.loads(saved.read_text())
        results = {tuple(key.split("/")): value for key, value in stored["figures"].items()}
        samples, seed = stored["samples"], stored["seed"]
    else:
        results = run_all(arguments.out, arguments.samples, arguments.seed)
        samples, seed = arguments.samples, arguments.seed
        saved.write_text(json.dumps({"samples": samples, "seed": seed,
                                     "figures": {"/".join(key): value for key, value in results.items()}}))
    text = report(results, samples, seed)
    (arguments.out / "tables.md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())

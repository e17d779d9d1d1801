import argparse
import concurrent.futures
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy

MAIN = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(MAIN))

from thorn_timer import ngspice  # noqa: E402
from thorn_timer.engine import corners  # noqa: E402

BENCH = MAIN / "benches" / "vtc.sp"
NETLIST = MAIN / "build" / "extracted" / "vtc.spice"
CPU_SET = "6,7"
PARALLEL = 2
MINUTES = 30

PERIOD = 320e-9
NS = 1e-9
SEARCHES = {0.1: 1, 0.5: 6, 0.9: 3}  # each after a search at the same input
INPUTS = (0.1, 0.1, 0.9, 0.9, 0.1, 0.5, 0.5)
BENCH_FIGURES = ("cross_mv_010", "cross_mv_050", "cross_mv_090", "delay_ps_010", "delay_ps_050", "delay_ps_090",
                 "az_up_mv", "az_down_mv", "n1_min_v", "lost_fc", "early")

# PHASE TIMES
# In ns from the start of a search, as in the bench
SAMPLE_EDGE = 1.0
SAMPLE_ON = (21.0, 103.0)
RAMP_EDGE = 104.0
RAMP_ON = (107.0, 302.0)  # the bus falls back from 302 ns while S_ramp is still on
KICK_EDGE = 8.0
KICK_TIMES = (20.0, 50.0, 99.0)
DROOP_TIMES = (110.0, 261.0, 300.0)  # the bus reaches its top at 260.2 ns
SETTLE_AFTER = 20.0
SETTLE_PART = 0.05
KICK_BAND = 0.02  # V around the 50 ns level

PORTS = ("vin", "rampb", "vbp", "az1", "azk1", "az2", "azk2", "smp", "rmp", "rst", "clr", "hit", "vdd", "vss")
SWITCHES = {"S_in": "xbin_g", "S_ramp": "xbramp_g", "S_az1": "g1", "S_az2": "g2"}
ROLES = ("MPD", "MPE", "MC", "MXU")


# NETLIST

def devices(netlist):
    """(name, drain, gate, source, bulk) of every MOSFET of the extracted cell."""
    found = []
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[0].upper().startswith("X") and ("nfet" in words[5] or "pfet" in words[5]):
            found.append(tuple(words[:5]))
    if not found:
        raise SystemExit(f"{netlist}: no MOSFET found")
    return found


def probe(net):
    return f"v({net})" if net in PORTS else f"v(xdut.{net})"


def probed_nets(netlist):
    nets = {net for device in devices(netlist) for net in device[1:]}
    nets |= {"vin", "rampb", "smp", "rmp", "azk1", "azk2", "xbin_b", "xbramp_b"}
    return sorted(net for net in nets if net != "vss")


def role(words):
    """The schematic name of a device of the extracted netlist that a what-if may change, or None."""
    drain, gate, source, model = words[1], words[2], words[3], words[5]
    ends = {drain, source}
    if "nfet" in model and gate in ("k1", "k2"):
        return "MPE"
    if "nfet" in model and gate in ("az1", "az2") and ends & {"g1", "g2"}:
        return "MPD"
    if "pfet" in model and gate in ("xbin_g", "xbramp_g") and "vdd" in ends:
        return "MC"
    if "pfet" in model and gate in ("xbin_g", "xbramp_g") and ends & {"xbin_xg", "xbramp_xg"}:
        return "MXU"
    return None


def what_if(netlist, sizes, standard, out):
    """The netlist with devices resized (W/L) or made standard-threshold, junctions left as drawn."""
    lines = []
    for line in netlist.read_text().splitlines():
        words = line.split()
        name = role(words) if len(words) > 5 else None
        if name in sizes:
            width, length = sizes[name]
            line = re.sub(r"\bw=\S+", f"w={width:g}", re.sub(r"\bl=\S+", f"l={length:g}", line))
        if name in standard:
            line = line.replace("_01v8_lvt", "_01v8")
        lines.append(line)
    copy = out / "vtc_what_if.spice"
    copy.write_text("\n".join(lines) + "\n")
    return copy


# DECK

def kicked(body, kick):
    """The bench with azk1 and azk2 rising at kick ns instead of 8 ns, falling as before."""
    for name, fall in (("azk1", 99.2), ("azk2", 101.2)):
        pattern = re.compile(rf"^(v{name} {name} 0 pulse\(0 {{vdd}} )8n 0.2n 0.2n \S+ 320n\)$", re.M)
        body, count = pattern.subn(rf"\g<1>{kick:g}n 0.2n 0.2n {fall - kick - 0.2:g}n 320n)", body)
        if count != 1:
            raise SystemExit(f"{BENCH}: no pulse of {name} rising at 8 ns")
    return body


def deck(corner, netlist, nets, kick):
    text = BENCH.read_text()
    saving = ["set wr_singlescale", "set wr_vecnames", f"wrdata waves.txt {' '.join(probe(net) for net in nets)}"]
    if text.count(".endc") != 1:
        raise SystemExit(f"{BENCH}: expected one .endc")
    text = text.replace(".endc", "\n".join(saving) + "\n.endc")
    if kick != KICK_EDGE:
        text = kicked(text, kick)
    return ngspice.bench(text, corner, (netlist,))


def simulate(text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text(ngspice.SPICEINIT)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["taskset", "-c", CPU_SET, "ngspice", "-b", "deck.sp"], cwd=folder,
                          capture_output=True, text=True, timeout=MINUTES * 60, env=environment)
    output = done.stdout + done.stderr
    (folder / "deck.log").write_text(output)
    if done.returncode != 0:
        raise ngspice.SimulationError(f"ngspice exited with {done.returncode}; see {folder / 'deck.log'}")
    try:
        return ngspice.figures(output, BENCH_FIGURES)
    except ngspice.SimulationError as error:
        if not (folder / "waves.txt").is_file():
            raise
        return {"bench_error": str(error)}


# WAVEFORMS

class Waves:
    def __init__(self, path, nets):
        data = numpy.loadtxt(path, skiprows=1)
        if data.shape[1] != len(nets) + 1:
            raise SystemExit(f"{path}: {data.shape[1]} columns for {len(nets)} nets")
        self.time = data[:, 0]
        self.columns = {net: data[:, index + 1] for index, net in enumerate(nets)}
        self.columns["vss"] = numpy.zeros_like(self.time)

    def __getitem__(self, net):
        return self.columns[net]

    def at(self, wave, time):
        return float(numpy.interp(time, self.time, wave))

    def span(self, wave, start, stop):
        inside = (self.time > start) & (self.time < stop)
        return numpy.concatenate(([self.at(wave, start)], wave[inside], [self.at(wave, stop)]))

    def settle(self, wave, edge, later, band):
        """Time from edge until wave stays within band of its value at edge + later."""
        final = self.at(wave, edge + later)
        inside = numpy.nonzero((self.time >= edge) & (self.time <= edge + later))[0]
        outside = inside[numpy.abs(wave[inside] - final) > band]
        if outside.size == 0:
            return 0.0
        last = outside[-1]
        if last + 1 >= len(self.time):
            return later
        a, b = abs(wave[last] - final) - band, abs(wave[last + 1] - final) - band
        crossing = self.time[last] + (self.time[last + 1] - self.time[last]) * a / (a - b)
        return crossing - edge


def gate_stress(waves, device):
    """Greatest |gate - drain or source| and |gate - bulk| from the second search on."""
    _, drain, gate, source, bulk = device
    later = waves.time >= PERIOD
    ends = numpy.maximum(numpy.abs(waves[gate] - waves[drain]), numpy.abs(waves[gate] - waves[source]))
    return float(ends[later].max()), float(numpy.abs(waves[gate] - waves[bulk])[later].max())


def measure(waves, corner, netlist, kick):
    figures = {"vdd": corner.vdd}
    source = {"S_in": "vin", "S_ramp": "rampb"}

    # boosted gate-source over the on phase
    for level, search in SEARCHES.items():
        start = search * PERIOD
        for switch, (begin, end) in (("S_in", SAMPLE_ON), ("S_ramp", RAMP_ON)):
            overdrive = waves[SWITCHES[switch]] - waves[source[switch]]
            values = waves.span(overdrive, start + begin * NS, start + end * NS)
            figures[f"{switch}_vgs_min_{level:g}"] = float(values.min())
            figures[f"{switch}_vgs_max_{level:g}"] = float(values.max())

    # gate stress of every device
    stress = {}
    for device in devices(netlist):
        stress[device[0]] = (device[2], *gate_stress(waves, device))
    for switch, gate in SWITCHES.items():
        own = [value for value in stress.values() if value[0] == gate]
        figures[f"{switch}_oxide_ends"] = max(value[1] for value in own)
        figures[f"{switch}_oxide_bulk"] = max(value[2] for value in own)
    worst = max(stress, key=lambda name: max(stress[name][1:]))
    _, drain, gate, source, bulk = next(device for device in devices(netlist) if device[0] == worst)
    later = waves.time >= PERIOD
    terminal = max((drain, source, bulk), key=lambda net: numpy.abs(waves[gate] - waves[net])[later].max())
    figures["worst_device"] = f"{worst}, {gate} to {terminal}"
    figures["worst_device_v"] = max(stress[worst][1:])

    # bootstrap settling
    for search in range(len(INPUTS)):
        start = search * PERIOD
        gate = waves["xbin_g"]
        final = waves.at(gate - waves["vin"], start + (SAMPLE_EDGE + SETTLE_AFTER) * NS)
        figures[f"S_in_settle_{search}"] = waves.settle(
            gate - waves["vin"], start + SAMPLE_EDGE * NS, SETTLE_AFTER * NS, SETTLE_PART * abs(final)) / NS
        for name, wave in (("S_ramp_settle", waves["xbramp_g"] - waves["rampb"]),
                           ("S_ramp_gate_settle", waves["xbramp_g"])):
            final = waves.at(wave, start + (RAMP_EDGE + SETTLE_AFTER) * NS)
            figures[f"{name}_{search}"] = waves.settle(
                wave, start + RAMP_EDGE * NS, SETTLE_AFTER * NS, SETTLE_PART * abs(final)) / NS

    # negative gate drive
    for gate in ("g1", "g2"):
        for search in range(len(INPUTS)):
            start = search * PERIOD
            for time in KICK_TIMES:
                figures[f"{gate}_{time:g}_{search}"] = waves.at(waves[gate], start + time * NS)
            pulldown = waves[f"k{gate[1]}"] - numpy.minimum(waves[f"xcore_d{gate[1]}"], 0.0)
            figures[f"{gate}_pulldown_{search}"] = waves.at(pulldown, start + KICK_TIMES[1] * NS)
            figures[f"{gate}_before_{search}"] = waves.at(waves[gate], start + kick * NS)
            figures[f"{gate}_settle_{search}"] = waves.settle(
                waves[gate], start + kick * NS, (KICK_TIMES[1] - kick) * NS, KICK_BAND) / NS
            figures[f"{gate}_min_{search}"] = float(waves.span(waves[gate], start, start + PERIOD).min())

    # droop of the S_ramp gate over the ramp
    for search in range(len(INPUTS)):
        start = search * PERIOD
        overdrive = waves["xbramp_g"] - waves["rampb"]
        for time in DROOP_TIMES:
            figures[f"S_ramp_vgs_{time:g}_{search}"] = waves.at(overdrive, start + time * NS)

    # boot capacitors charged before each search, and the hits
    for search in range(len(INPUTS)):
        start = search * PERIOD
        figures[f"tin_{search}"] = waves.at(waves["tin"], start + SAMPLE_EDGE * NS)
        figures[f"tramp_{search}"] = waves.at(waves["tramp"], start + RAMP_EDGE * NS)
        hit = waves.span(waves["hit"], start + RAMP_ON[0] * NS, start + RAMP_ON[1] * NS)
        figures[f"hit_{search}"] = float(hit.max())

    # middle of S_az1 and node 1 over the ramp of the 0.9 V search
    start = SEARCHES[0.9] * PERIOD
    middle = waves.span(waves["xcore_mid"], start + RAMP_ON[0] * NS, start + RAMP_ON[1] * NS)
    figures["mid_ramp_max"] = float(numpy.abs(middle).max())
    return figures


# RUNNING

def run_corner(corner, netlist, nets, out, rerun, kick):
    folder = out / corner.name
    if rerun:
        figures = simulate(deck(corner, netlist, nets, kick), folder)
        (folder / "bench.json").write_text(json.dumps(figures, indent=1))
    figures = json.loads((folder / "bench.json").read_text())
    figures.update(measure(Waves(folder / "waves.txt", nets), corner, netlist, kick))
    return figures


# TABLES

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def report(results, kick):
    names = list(results)
    searches = range(len(INPUTS))
    out = []

    rows = []
    for name in names:
        figures = results[name]
        for level in SEARCHES:
            rows.append([name, f"{figures['vdd']:g}", f"{level:g}"]
                        + [f"{figures[f'{switch}_vgs_{end}_{level:g}']:.3f}"
                           for switch in ("S_in", "S_ramp") for end in ("min", "max")])
    out.append("Boosted gate-source voltage (V), S_in from 21 ns to 103 ns, S_ramp from 107 ns to 302 ns:\n")
    out.append(table(["corner", "vdd (V)", "vin (V)", "S_in least", "S_in greatest", "S_ramp least",
                      "S_ramp greatest"], rows))

    rows = []
    for name in names:
        figures = results[name]
        rows.append([name, f"{figures['vdd']:g}"]
                    + [f"{figures[f'{switch}_oxide_{kind}']:.3f}" for switch in SWITCHES for kind in ("ends", "bulk")]
                    + [figures["worst_device"], f"{figures['worst_device_v']:.3f}"])
    out.append("\nGreatest gate to terminal voltage in searches 1 to 6 (V), to drain or source and to bulk:\n")
    out.append(table(["corner", "vdd (V)", "S_in d/s", "S_in bulk", "S_ramp d/s", "S_ramp bulk", "S_az1 d/s",
                      "S_az1 well", "S_az2 d/s", "S_az2 well", "worst device of the cell", "its greatest"], rows))

    rows = []
    for name in names:
        figures = results[name]
        rows.append([name]
                    + [f"{figures[f'S_in_settle_{SEARCHES[level]}']:.2f}" for level in SEARCHES]
                    + [f"{max(figures[f'S_in_settle_{search}'] for search in searches):.2f}",
                       f"{max(figures[f'S_ramp_settle_{search}'] for search in searches):.2f}",
                       f"{max(figures[f'S_ramp_gate_settle_{search}'] for search in searches):.2f}"])
    out.append("\nBootstrap settling (ns) from the phase edge to within 5% of the level 20 ns later:\n")
    out.append(table(["corner", "S_in 0.1 V", "S_in 0.5 V", "S_in 0.9 V", "S_in, worst of 7",
                      "S_ramp gate - bus, worst of 7", "S_ramp gate alone, worst of 7"], rows))

    rows = []
    for name in names:
        figures = results[name]
        for gate in ("g1", "g2"):
            search = SEARCHES[0.5]
            spread = max(abs(figures[f"{gate}_{time:g}_{a}"] - figures[f"{gate}_{time:g}_{b}"])
                         for time in KICK_TIMES for a in searches for b in searches)
            rows.append([name, gate, f"{figures[f'{gate}_before_{search}']:.3f}"]
                        + [f"{figures[f'{gate}_{time:g}_{search}']:.3f}" for time in KICK_TIMES]
                        + [f"{figures[f'{gate}_pulldown_{search}']:.3f}", f"{spread * 1e3:.1f}",
                           f"{max(figures[f'{gate}_settle_{s}'] for s in searches):.2f}",
                           f"{min(figures[f'{gate}_min_{s}'] for s in searches):.3f}"])
    out.append(f"\nS_az1 (g1) and S_az2 (g2) gates around the kick at {kick:g} ns, levels of the 0.5 V search (V), "
               "spread of the levels over the seven searches, settling from the kick to within 20 mV of the 50 ns "
               "level and the lowest level, worst of the seven:\n")
    out.append(table(["corner", "gate", "at the kick", "20 ns", "50 ns", "99 ns", "MPE gate-source at 50 ns",
                      "spread (mV)", "settling (ns)", "lowest"], rows))

    rows = []
    for name in names:
        figures = results[name]
        early, top, late = (figures[f"S_ramp_vgs_{time:g}_{SEARCHES[0.5]}"] for time in DROOP_TIMES)
        droops = [figures[f"S_ramp_vgs_110_{s}"] - figures[f"S_ramp_vgs_300_{s}"] for s in searches]
        rows.append([name, f"{early:.3f}", f"{top:.3f}", f"{late:.3f}", f"{(early - late) * 1e3:.1f}",
                     f"{(top - late) * 1e3:.1f}", f"{max(droops) * 1e3:.1f}"])
    out.append("\nS_ramp gate minus bus over the ramp (V), 0.5 V search, and its droop:\n")
    out.append(table(["corner", "110 ns", "261 ns", "300 ns", "droop 110 to 300 ns (mV)",
                      "of which 261 to 300 ns (mV)", "droop 110 to 300 ns, worst of 7 (mV)"], rows))

    rows = []
    for name in names:
        figures = results[name]
        bench = [f"{figures[key]:.3f}" if key in figures else "failed"
                 for key in ("lost_fc", "n1_min_v", "az_up_mv", "az_down_mv")]
        rows.append([name] + bench + [f"{figures['mid_ramp_max'] * 1e3:.2f}"])
    out.append("\nNode 1 in the 0.9 V search and the auto-zero: the bench's lost_fc, n1_min_v, az_up_mv and "
               "az_down_mv, and the largest |mid| of S_az1 from 107 ns to 302 ns:\n")
    out.append(table(["corner", "lost_fc (fC)", "n1_min_v (V)", "az_up_mv", "az_down_mv", "mid (mV)"], rows))

    rows = []
    for name in names:
        figures = results[name]
        low = [f"{search}" for search in searches if figures[f"tramp_{search}"] < 0.9 * figures["vdd"]]
        missed = [f"{search}" for search in searches if figures[f"hit_{search}"] < 0.5 * figures["vdd"]]
        rows.append([name, f"{min(figures[f'tin_{search}'] for search in searches):.3f}",
                     f"{min(figures[f'tramp_{search}'] for search in searches):.3f}",
                     ", ".join(low) or "none", ", ".join(missed) or "none"])
    out.append("\nBoot capacitor top plates at the phase edge (V), least of the seven searches, the searches "
               "(0 to 6) in which tramp is below 0.9 vdd at 104 ns, and those without a hit:\n")
    out.append(table(["corner", "tin at 1 ns", "tramp at 104 ns", "tramp low", "no hit"], rows))

    failed = [f"{name}: {results[name]['bench_error']}" for name in names if "bench_error" in results[name]]
    if failed:
        out.append("\nBench measures that failed:\n\n" + "\n".join(f"- {line}" for line in failed))
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--out", default="build/runs/switches_cell")
    parser.add_argument("--only", nargs="*", help="corner names")
    parser.add_argument("--report-only", action="store_true", help="measure the saved waveforms again")
    parser.add_argument("--size", action="append", default=[], metavar="ROLE=W/L",
                        help="what-if: resize MPD, MPE (both S_az gates) or MC, MXU (both bootstraps)")
    parser.add_argument("--svt", action="append", default=[], metavar="ROLE", choices=ROLES,
                        help="what-if: make these devices standard-threshold")
    parser.add_argument("--kick", type=float, default=KICK_EDGE, help="what-if: rise of azk1 and azk2 (ns)")
    arguments = parser.parse_args(argv)
    netlist = Path(arguments.netlist).resolve()
    if not netlist.is_file():
        raise SystemExit(f"{netlist}: no extracted netlist")
    sizes = {}
    for entry in arguments.size:
        name, _, size = entry.partition("=")
        if name not in ROLES or size.count("/") != 1:
            raise SystemExit(f"--size {entry}: expected one of {', '.join(ROLES)}=W/L")
        sizes[name] = tuple(float(value) for value in size.split("/"))

    # Copy the netlist before the first run, because the build can rewrite it while the corners are running
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    if not arguments.report_only:
        shutil.copyfile(netlist, out / "vtc.spice")
    netlist = out / "vtc.spice"
    print(f"netlist sha256 {hashlib.sha256(netlist.read_bytes()).hexdigest()[:16]}")
    if sizes or arguments.svt:
        netlist = what_if(netlist, sizes, arguments.svt, out)
    nets = probed_nets(netlist)
    chosen = [corner for corner in corners.locked() if not arguments.only or corner.name in arguments.only]

    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        futures = {corner.name: pool.submit(run_corner, corner, netlist, nets, out, not arguments.report_only,
                                            arguments.kick)
                   for corner in chosen}
        results = {name: future.result() for name, future in futures.items()}

    (out / "figures.json").write_text(json.dumps(results, indent=1))
    text = report(results, arguments.kick)
    (out / "tables.md").write_text(text)
    print(text)


if __name__ == "__main__":
    main()

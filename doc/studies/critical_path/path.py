import importlib.util
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from thorn_timer import ngspice  # noqa: E402
from thorn_timer.engine import corners  # noqa: E402

# The crossing measure of the OR levels study
measure = importlib.util.module_from_spec(importlib.util.spec_from_file_location(
    "or_levels_measure", ROOT / "doc" / "studies" / "or_levels" / "measure.py"))
measure.__spec__.loader.exec_module(measure)

NETLIST = ROOT / "build" / "standin" / "wta_tree.spice"
HIT_DRIVER = (ROOT / "benches" / "hit_driver.sp").read_text().strip()
OUT = ROOT / "build" / "studies" / "critical_path"
START_NS = 0.5
STOP_NS = 6.0


def deck(early, late, lead_ps, probes):
    """One search of the stand-in tree: the early leaves rise at START_NS, the late ones lead_ps later, each
    through the bench's hit driver."""
    lines = ["critical path of the stand-in tree", ".param edge=80p", "vdd vdd 0 {vdd}",
             "vpreb preb 0 pwl(0 0 0.1n 0 {0.1n+edge} {vdd})", "veval eval 0 pwl(0 0 0.2n 0 {0.2n+edge} {vdd})",
             "vstrobe strobe 0 0", HIT_DRIVER]
    for leaf in range(16):
        if leaf in early or leaf in late:
            at = START_NS + (lead_ps / 1000 if leaf in late else 0)
            lines.append(f"vin{leaf} in{leaf} 0 pulse(0 {{vdd}} {at:g}n {{edge}} {{edge}} 20n 40n)")
        else:
            lines.append(f"vin{leaf} in{leaf} 0 0")
        lines.append(f"xd{leaf} in{leaf} hit{leaf} vdd 0 hit_driver")
    outputs = [f"addr{bit}" for bit in range(4)] + ["valid"]
    lines.append(f"xtree {' '.join(f'hit{leaf}' for leaf in range(16))} preb eval strobe {' '.join(outputs)} "
                 "vdd 0 wta_tree")
    lines += [f"c{net} {net} 0 10f" for net in outputs]
    lines += [".control", "set num_threads=1", f"tran 2p {STOP_NS:g}n 0 2p",
              "wrdata crossings.dat " + " ".join(f"v({probe})" for probe in probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossings(path, probes, vdd):
    """{probe: ps after the early source edge of its first crossing of vdd/2 either way}, None where none."""
    data = numpy.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 2 * len(probes):
        raise ValueError(f"{path}: {data.shape[1]} columns for {len(probes)} probes")
    time = data[:, 0]
    found = {}
    for index, probe in enumerate(probes):
        at = measure.crossing(time, data[:, 2 * index + 1], vdd / 2, after=START_NS * 1e-9)
        found[probe] = None if at is None else at * 1e12 - START_NS * 1000
    return found


def run(corner_name, early, late, lead_ps, probes, folder, netlist=NETLIST):
    corner = corners.by_name(corners.grid(), corner_name)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "crossings.dat").unlink(missing_ok=True)
    printed = ngspice.execute(ngspice.bench(deck(early, late, lead_ps, probes), corner, [Path(netlist).resolve()]),
                              folder, minutes=30)
    ngspice.check(printed)
    return crossings(folder / "crossings.dat", probes, corner.vdd)

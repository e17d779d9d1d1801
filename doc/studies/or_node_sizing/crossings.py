"""or_node's behaviour bench at the supply and temperature crossings of the locked corners, outside CI."""

import concurrent.futures
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from thorn_timer import description, ngspice  # noqa: E402

CROSSINGS = [("ff", 1.0, 125), ("ff", 1.0, -40), ("ss", 1.4, 125), ("ss", 1.4, -40), ("sf", 1.0, 125), ("fs", 1.0, 125),
             ("sf", 1.4, -40), ("fs", 1.4, -40), ("ss", 1.0, -40), ("ss", 1.0, 125), ("ff", 1.4, 125), ("ff", 1.4, -40),
             ("sf", 1.0, -40), ("fs", 1.0, -40)]
CASES = ("a", "b", "both", "held", "alead", "blead", "bfirst", "none")


def judge(vdd, f):
    high, low = (lambda name: f[name] > 0.9 * vdd), (lambda name: f[name] < 0.1 * vdd)
    return {
        "y": all(high(f"end_y_{case}") for case in ("a", "b", "both")) and low("end_y_none"),
        "earlier wins": all(high(f"end_{w}_{case}") and low(f"end_{l}_{case}") for case, w, l in
                            (("a", "ga", "gb"), ("b", "gb", "ga"), ("alead", "ga", "gb"), ("blead", "gb", "ga"))),
        "exclusive": all(low(f"overlap_{case}") for case in CASES),
        "held tie to a": low("before_ga_held") and high("end_ga_held") and low("end_gb_held"),
        "b kept": high("end_gb_bfirst") and low("end_ga_bfirst") and low("peak_ga_bfirst"),
        "idle kept": low("end_ga_none") and low("end_gb_none") and low("peak_ga_none") and low("peak_gb_none"),
    }


def one(corner, subcircuit, folder):
    deck = ngspice.bench((ROOT / "benches" / "or_node.sp").read_text(), corner, [subcircuit])
    figures = ngspice.run(deck, folder / corner.name)
    missed = [name for name, held in judge(corner.vdd, figures).items() if not held]
    return (f"| {corner.process}, {corner.temp:g} C, {corner.vdd:.1f} V | {figures['a_to_y'] * 1e12:.0f} ps "
            f"| {figures['a_to_ga'] * 1e12:.0f} ps | {figures['foot_skew_ps']:+.1f} ps | {figures['strobe_droop_mv']:.0f} mV "
            f"| {'pass' if not missed else 'FAIL: ' + ', '.join(missed)} |")


def main():
    folder = Path(tempfile.mkdtemp())
    subcircuit = description.write_spice(ROOT / "thorn_timer" / "cells" / "or_node.toml", folder)
    corners = [ngspice.Corner(f"{p}_{v}_{t}", p, v, t) for p, v, t in CROSSINGS]
    print("| corner | a to y | a to ga | foot skew | strobe droop | cases |\n|---|---|---|---|---|---|")
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        for line in pool.map(lambda corner: one(corner, subcircuit, folder), corners):
            print(line)


if __name__ == "__main__":
    main()

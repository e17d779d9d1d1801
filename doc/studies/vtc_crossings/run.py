import argparse
import concurrent.futures
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from thorn_timer import ngspice  # noqa: E402
from thorn_timer.ngspice import Corner  # noqa: E402

BENCH = ROOT / "benches" / "vtc.sp"
FIGURES = ("cross_mv_010", "cross_mv_050", "cross_mv_090", "delay_ps_050", "az_up_mv", "az_down_mv", "n1_min_v",
           "lost_fc", "early")
# The own rows of signoff/wta16.toml: (least, greatest)
LIMITS = {"az_up_mv": (None, 0.8), "az_down_mv": (None, 0.8), "early": (None, 0), "cross_mv_010": (0, None),
          "cross_mv_050": (0, None), "cross_mv_090": (0, None)}

# CROSSINGS
# Supply against process (slow at 1.4 V, fast at 1.0 V), each cold and hot, and the capacitor corners against
# the transistor corner they are locked to
CROSSINGS = (
    Corner("ss_1v4_m40", "ss", 1.4, -40, "high", "high"),
    Corner("ss_1v4_125", "ss", 1.4, 125, "high", "high"),
    Corner("ff_1v0_m40", "ff", 1.0, -40, "low", "low"),
    Corner("ff_1v0_125", "ff", 1.0, 125, "low", "low"),
    Corner("ss_1v0_m40_caplow", "ss", 1.0, -40, "low", "low"),
    Corner("ss_1v0_125_caplow", "ss", 1.0, 125, "low", "low"),
    Corner("ff_1v4_m40_caphigh", "ff", 1.4, -40, "high", "high"),
    Corner("ff_1v4_125_caphigh", "ff", 1.4, 125, "high", "high"),
    Corner("ff_1v0_125_caphigh", "ff", 1.0, 125, "high", "high"),
    Corner("ss_1v4_125_caplow", "ss", 1.4, 125, "low", "low"),
)


def misses(figures):
    """The own rows that a run's figures miss. A figure that the run did not print is an error, not a pass."""
    missing = [name for name in LIMITS if name not in figures]
    if missing:
        raise KeyError(f"no figure for {', '.join(missing)}")
    return [name for name, (least, most) in LIMITS.items()
            if (least is not None and figures[name] < least) or (most is not None and figures[name] > most)]


def deck(corner, netlist):
    return ngspice.bench(BENCH.read_text(), corner, (netlist,))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default=str(ROOT / "build/extracted/vtc.spice"))
    parser.add_argument("--out", required=True)
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args(argv)
    netlist = Path(arguments.netlist).resolve()
    if not netlist.is_file():
        raise SystemExit(f"{netlist}: no extracted netlist; run signoff extract first")

    def run(corner):
        return corner, ngspice.run(deck(corner, netlist), Path(arguments.out) / corner.name, FIGURES)

    print("| crossing | " + " | ".join(FIGURES) + " | own rows |")
    print("| --- |" + " --- |" * (len(FIGURES) + 1))
    missed = 0
    with concurrent.futures.ThreadPoolExecutor(arguments.workers) as pool:
        for corner, figures in pool.map(run, CROSSINGS):
            missed_rows = misses(figures)
            missed += bool(missed_rows)
            print(f"| {corner.name} | " + " | ".join(f"{figures[name]:.4g}" for name in FIGURES) + " | "
                  + (", ".join(missed_rows) + " missed" if missed_rows else "met") + " |")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())

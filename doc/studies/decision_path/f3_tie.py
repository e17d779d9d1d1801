import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parents[2]), str(HERE)]

from thorn_timer import ngspice  # noqa: E402
from thorn_timer.engine import corners  # noqa: E402

import bench  # noqa: E402
import judge  # noqa: E402

NODES = ["xroot.q1", "xroot.q2"]
TIMES = (bench.STROBE - 0.1e-9, bench.STROBE + 0.5e-9, bench.STROBE + 1.5e-9, bench.STROBE + 2.5e-9)


def main():
    sizes = bench.load_sizes(HERE / "sizes.toml").get("f3", {})
    chosen = sys.argv[1:] or ["ss_1v0_m40", "tt"]
    for corner in (c for c in corners.locked() if c.name in chosen):
        text = bench.deck(bench.Design("f3", sizes), bench.Case("tie", 0, "a", True), corner)
        names = bench.probes() + NODES
        text = text.replace(f"wrdata path.dat {' '.join(bench.probes())}", f"wrdata path.dat {' '.join(names)}")
        folder = bench.OUT / "runs" / "f3_tie" / corner.name
        ngspice.execute(text, folder, bench.MINUTES, stem="path")
        time, waves = judge.load(folder / "path.dat", names)
        for at in TIMES:
            values = " ".join(f"{name} {np.interp(at, time, waves[name]):.3f} V" for name in (*NODES, "ga", "gb", "valid"))
            print(f"{corner.name} at {at * 1e9:.2f} ns: {values}")


if __name__ == "__main__":
    main()

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from thorn_timer import ngspice  # noqa: E402
from thorn_timer.engine import corners  # noqa: E402

HERE = Path(__file__).parent
FIGURES = ("t_y1", "t_ga1", "t_y3", "t_ga4", "v_valid")


def run(netlist, folder):
    corner = corners.by_name(corners.grid(), "tt")
    deck = ngspice.bench((HERE / "one_leaf.sp").read_text(), corner, [Path(netlist).resolve()])
    return ngspice.run(deck, Path(folder), FIGURES, minutes=10)


if __name__ == "__main__":
    figures = run(sys.argv[1], sys.argv[2])
    print(" ".join(f"{name}={figures[name] * (1e9 if name.startswith('t_') else 1):.3f}" for name in FIGURES))

import argparse
import sys
from pathlib import Path

MAIN = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(MAIN))

from thorn_timer import ngspice  # noqa: E402
from thorn_timer.engine import corners, vtc  # noqa: E402

ANCHOR = "let half = vdd / 2\n"
SEARCHES = (("010", 1, 0.1), ("090", 3, 0.9), ("050", 6, 0.5))

# The S_az1 gate is judged while stage 1 settles, from the end of the reset until its kick is undone at 99 ns. The boost of
# S_in is taken at the end of auto-zero, that of S_ramp where the bus passes the search's input.
PROBE = """meas tran g1_high_{tag} max v(xdut.g1) from={start}n to={end}n
meas tran g1_low_{tag} min v(xdut.g1) from={start}n to={end}n
meas tran in_gate_{tag} find v(xdut.xbin_g) at={sample}n
meas tran ramp_gate_{tag} find v(xdut.xbramp_g) at={crossing}n
"""


def probes():
    lines = []
    for tag, index, vin in SEARCHES:
        start = index * 320
        crossing = start + 107 + vin / 6.2e6 * 1e9
        lines.append(PROBE.format(tag=tag, start=start + 22.2, end=start + 99, sample=start + 99, crossing=crossing))
    return "".join(lines)


def main():
    parser = argparse.ArgumentParser(description="S_az1 gate level and switch boost of vtc in its bench")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--corner", default=vtc.COLD)
    arguments = parser.parse_args()
    folder = arguments.out.resolve()
    netlist = vtc.extract({}, folder / "hand")
    corner = corners.by_name(corners.locked(), arguments.corner)
    text = vtc.BENCH.read_text()
    if ANCHOR not in text:
        raise SystemExit(f"{vtc.BENCH} has no line {ANCHOR.strip()!r} to put the probes before")
    wanted = [f"{kind}_{tag}" for tag, _, _ in SEARCHES
              for kind in ("g1_high", "g1_low", "in_gate", "ramp_gate")]
    figures = ngspice.run(ngspice.bench(text.replace(ANCHOR, probes() + ANCHOR), corner, [netlist]), folder / "run",
                          wanted)
    print(f"| search input (V) | g1 while stage 1 settles (V) | S_in boost (of vdd) | S_ramp boost (of vdd) |\n"
          f"|---|---|---|---|")
    for tag, _, vin in SEARCHES:
        print(f"| {vin:g} | {figures[f'g1_low_{tag}']:.3f} to {figures[f'g1_high_{tag}']:.3f} | "
              f"{(figures[f'in_gate_{tag}'] - vin) / corner.vdd:.3f} | "
              f"{(figures[f'ramp_gate_{tag}'] - vin) / corner.vdd:.3f} |")


if __name__ == "__main__":
    main()

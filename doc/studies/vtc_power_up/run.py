import argparse
import concurrent.futures
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from thorn_timer import ngspice  # noqa: E402
from thorn_timer.engine import corners as grids  # noqa: E402

SLOPE = 6.2e6  # V/s
RAMP_UP = 1e-6  # supply from 0 V to vdd
CHARGE = 1e-6  # az and ramp_en low once the supply is valid, every switch open, so that the boot capacitors charge
HELD = 1e-6  # then az high before the first ramp
PERIOD = 320e-9

# PHASES OF ONE SEARCH
# (rise, fall) in ns from the start of the search, as in benches/vtc.sp
PHASES = {"rst": (10, 22), "smp": (1, 103.2), "az1": (1, 100.2), "az2": (1, 102.2), "azk1": (8, 99.2),
          "azk2": (8, 101.2), "rmp": (104, 310.2)}
CLEAR = (107, 300.2)  # clr falls at the first and rises at the second


def _pwl(points):
    return " ".join(f"{t * 1e9:.4f}n {v:g}" for t, v in points)


def _edges(rise, fall, first, edge=0.2e-9):
    """Unit levels of one phase over two searches. The first search's auto-zero starts CHARGE after the supply
    is valid and lasts HELD, and its reset pulse and kicks keep their places from its start."""
    points = [(0.0, 0.0)]
    for index, start in enumerate((first, first + PERIOD)):
        up, down = start + rise * 1e-9, start + fall * 1e-9
        if index == 0 and rise < 50:
            up = RAMP_UP + CHARGE + rise * 1e-9
            points += [(up, 0.0), (up + edge, 1.0)]
            if fall < 50:
                down = RAMP_UP + CHARGE + fall * 1e-9
        else:
            points += [(up, 0.0), (up + edge, 1.0)]
        points += [(down, 1.0), (down + edge, 0.0)]
    return points


def deck(corner, netlist, vin):
    first = RAMP_UP + CHARGE + HELD - 100e-9  # the first search's auto-zero lasts HELD
    lines = [f"vtc power-up: first search at vin = {vin:g} V", corner.header(), f'.include "{netlist}"',
             f"vsupply vdd 0 pwl(0 0 {RAMP_UP * 1e9:g}n {{vdd}})",
             "xref vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2", "iref vbp 0 2u"]
    for name, (rise, fall) in PHASES.items():
        lines.append(f"vu_{name} u_{name} 0 pwl({_pwl(_edges(rise, fall, first))})")
        lines.append(f"b{name} {name} 0 v=v(vdd)*v(u_{name})")
    clear = [(0.0, 1.0)]
    for start in (first, first + PERIOD):
        clear += [(start + CLEAR[0] * 1e-9, 1.0), (start + CLEAR[0] * 1e-9 + 0.2e-9, 0.0),
                  (start + CLEAR[1] * 1e-9, 0.0), (start + CLEAR[1] * 1e-9 + 0.2e-9, 1.0)]
    lines.append(f"vu_clr u_clr 0 pwl({_pwl(clear)})")
    lines.append("bclr clr 0 v=v(vdd)*v(u_clr)")
    ramp = []
    for start in (first, first + PERIOD):
        begin = start + 107e-9
        ramp += [(begin, 0.0), (begin + 0.95 / SLOPE, 0.95), (start + 302e-9, 0.95), (start + 304e-9, 0.0)]
    lines.append(f"vramp rampb 0 pwl(0 0 {_pwl(ramp)})")
    lines.append(f"vin vin 0 {vin:g}")
    lines.append("xdut vin rampb vbp az1 azk1 az2 azk2 smp rmp rst clr hit vdd 0 vtc")
    ideal = [start + 107e-9 + vin / SLOPE for start in (first, first + PERIOD)]
    lines += [".control", "set num_threads=1", f"tran 0.05n {(first + 2 * PERIOD) * 1e9:g}n",
              "let half = vdd / 2",
              f"meas tran first when v(hit)=half rise=1 from={first * 1e9:g}n to={(first + PERIOD) * 1e9:g}n",
              f"meas tran second when v(hit)=half rise=1 from={(first + PERIOD) * 1e9:g}n",
              f"meas tran early max v(hit) from={(RAMP_UP) * 1e9:g}n to={(first + 107e-9) * 1e9:g}n",
              f"let first_mv = (first - {ideal[0]:.6e}) * {SLOPE:g} * 1000",
              f"let second_mv = (second - {ideal[1]:.6e}) * {SLOPE:g} * 1000",
              "let shift_mv = abs(first_mv - second_mv)",
              'echo "first_mv = $&first_mv"', 'echo "second_mv = $&second_mv"', 'echo "shift_mv = $&shift_mv"',
              'echo "early_v = $&early"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default=str(ROOT / "build/extracted/vtc.spice"))
    parser.add_argument("--out", required=True)
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args(argv)
    netlist = Path(arguments.netlist).resolve()
    if not netlist.is_file():
        raise SystemExit(f"{netlist}: no extracted netlist; run signoff extract first")
    jobs = [(corner, vin) for corner in grids.locked() for vin in (0.1, 0.5, 0.9)]

    def run(job):
        corner, vin = job
        folder = Path(arguments.out) / f"{corner.name}_{vin:g}"
        return job, ngspice.run(deck(corner, netlist, vin), folder, ("first_mv", "second_mv", "shift_mv", "early_v"))

    print("| corner | vin (V) | first search (mV) | second search (mV) | shift (mV) | hit before the ramp (V) |")
    print("| --- | --- | --- | --- | --- | --- |")
    with concurrent.futures.ThreadPoolExecutor(arguments.workers) as pool:
        for (corner, vin), figures in pool.map(run, jobs):
            print(f"| {corner.name} | {vin:g} | {figures['first_mv']:.3f} | {figures['second_mv']:.3f} | "
                  f"{figures['shift_mv']:.3f} | {figures['early_v']:.3f} |")


if __name__ == "__main__":
    main()

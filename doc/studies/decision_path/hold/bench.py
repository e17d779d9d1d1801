import sys
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[3]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from thorn_timer import description, standin  # noqa: E402

OUT = ROOT / "build" / "helpers" / "hold"
CELLS = {"latch_sense_hold": HERE.parent / "sense.toml", "latch_sense": ROOT / "doc" / "studies" / "latch" / "sense.toml"}
LABELS = {"latch_sense_hold": "held", "latch_sense": "bare"}
DATA = "hold.dat"
EVAL = 0.35e-9
HOLD = 220e-9
EDGE = 50e-12
INPUT_ROUTE = "6f"
GRANT_LOAD = "35f"

DRIVER = "* HIT DRIVER\n" + (ROOT / "benches" / "hit_driver.sp").read_text()


@dataclass(frozen=True)
class Case:
    name: str
    arrival: float = None  # s, edge of a at the driver's input; b never rises


CASES = (Case("idle"), Case("early", 1e-9), Case("late", 200e-9))


def plan():
    return [(cell, case) for cell in CELLS for case in CASES]


def netlists(folder=OUT / "standin"):
    folder.mkdir(parents=True, exist_ok=True)
    for cell, path in CELLS.items():
        loaded = description.load(path)
        if loaded.name != cell:
            raise SystemExit(f"{path} holds {loaded.name}, not {cell}")
        (folder / f"{cell}.spice").write_text(standin.spice(loaded))


def probes():
    names = ["vdd"]
    for index, _ in enumerate(plan()):
        names += [f"a{index}", f"gan{index}", f"gbn{index}", f"x{index}.o1", f"x{index}.o2"]
    return names


def source(node, arrival):
    if arrival is None:
        return f"v{node} {node} 0 0"
    return f"v{node} {node} 0 pwl(0 0 {arrival:.6e} 0 {arrival + EDGE:.6e} {{vdd}})"


def deck():
    stop = EVAL + HOLD
    lines = ["hold of the sense arbiters through a 220 ns evaluation", DRIVER,
             "* SUPPLY AND PHASES", "vdd vdd 0 {vdd}",
             "vpreb preb 0 pwl(0 0 0.2n 0 0.25n {vdd})",
             "veval eval 0 pwl(0 0 0.3n 0 0.35n {vdd})",
             "vstrobe strobe 0 0", "", "* CASES"]
    for index, (cell, case) in enumerate(plan()):
        lines += [f"* {LABELS[cell]} {case.name}",
                  source(f"sa{index}", case.arrival), source(f"sb{index}", None),
                  f"xda{index} sa{index} a{index} vdd 0 hit_driver", f"xdb{index} sb{index} b{index} vdd 0 hit_driver",
                  f"cra{index} a{index} 0 {INPUT_ROUTE}", f"crb{index} b{index} 0 {INPUT_ROUTE}",
                  f"x{index} a{index} b{index} preb eval strobe gan{index} gbn{index} vdd 0 {cell}",
                  f"cla{index} gan{index} 0 {GRANT_LOAD}", f"clb{index} gbn{index} 0 {GRANT_LOAD}"]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option reltol=1e-4",
              f"tran 10p {stop:.6e} 0 50p", f"wrdata {DATA} {' '.join(probes())}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    netlists()
    (OUT / "hold.sp").write_text(deck())
    print(OUT / "hold.sp")


if __name__ == "__main__":
    main()

import argparse
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[4]
RUNS = ROOT / "build" / "helpers" / "hold" / "mc" / "spec" / "hold"
CELLS = {"held": "latch_sense_hold", "bare": "latch_sense"}
COLUMNS = (  # figure, heading, worst is the least
    ("idle_node", "lowest node, no input (vdd)", True),
    ("late_node", "lowest node before a at 200 ns (vdd)", True),
    ("idle_grant", "grant move, no input (vdd)", False),
    ("early_loser", "gbn move, a at 1 ns (vdd)", False),
    ("late_loser", "gbn move, a at 200 ns (vdd)", False),
    ("early_delay_ps", "a to gan at 1 ns (ps)", False),
    ("late_delay_ps", "a to gan at 200 ns (ps)", False),
)


def figures(log):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", log.read_text(), re.M)}


def runs(folder, corner):
    nominal = folder / corner / "post.log"
    samples = sorted(folder.glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    return (figures(nominal) if nominal.is_file() else None), [figures(path / "post.log") for path in samples]


def spread(values, least):
    if not values:
        return "not run"
    worst = min(values) if least else max(values)
    return f"{worst:g} ({min(values):g} to {max(values):g})"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=Path, default=RUNS, help="the spec/hold folder of a signoff sim run")
    parser.add_argument("corners", nargs="*", default=["ff_1v4_125", "ss_1v0_125"])
    options = parser.parse_args()
    for corner in options.corners:
        nominal, samples = runs(options.runs, corner)
        print(f"\n#### {corner}\n")
        print("| cell | run | faults | " + " | ".join(heading for _, heading, _ in COLUMNS) + " |")
        print("|---" * (3 + len(COLUMNS)) + "|")
        for label, cell in CELLS.items():
            if nominal is not None:
                row = [f"{nominal[f'{label}_{name}']:g}" if f"{label}_{name}" in nominal else "none"
                       for name, _, _ in COLUMNS]
                print(f"| {cell} | nominal | {nominal[f'{label}_faults']:g} | " + " | ".join(row) + " |")
            if samples:
                failed = sum(1 for found in samples if found[f"{label}_faults"] > 0)
                row = [spread([found[f"{label}_{name}"] for found in samples if f"{label}_{name}" in found], least)
                       for name, _, least in COLUMNS]
                print(f"| {cell} | {len(samples)} samples, worst (range) | {failed} samples | " + " | ".join(row) + " |")


if __name__ == "__main__":
    main()

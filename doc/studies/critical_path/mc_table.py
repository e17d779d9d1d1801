import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
RUNS = ROOT / "build" / "studies" / "critical_path" / "mc" / "spec" / "tree"
FIGURES = ("latency_ns", "head_start_ps", "resolution_ps")


def figures(log):
    text = log.read_text()
    found = {}
    for name in FIGURES:
        values = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", text, re.M)
        if len(values) != 1:
            raise ValueError(f"{log}: {len(values)} values of {name}")
        found[name] = float(values[0])
    return found


def main(corner="ss_1v0_m40"):
    samples = sorted(RUNS.glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not samples:
        raise SystemExit(f"no samples under {RUNS}")
    print("| sample | latency (ns) | head start (ps) | resolution (ps) |\n|---|---|---|---|")
    rows = [(int(path.name.rsplit("_", 1)[1]), figures(path / "run.log")) for path in samples]
    for sample, found in rows:
        print(f"| {sample} | {found['latency_ns']:.3f} | {found['head_start_ps']:.1f} | {found['resolution_ps']:g} |")
    worst = max(rows, key=lambda row: row[1]["latency_ns"])
    least = min(rows, key=lambda row: row[1]["head_start_ps"])
    print(f"\nworst latency {worst[1]['latency_ns']:.3f} ns in sample {worst[0]}, "
          f"least head start {least[1]['head_start_ps']:.1f} ps in sample {least[0]}")


if __name__ == "__main__":
    main(*sys.argv[1:])

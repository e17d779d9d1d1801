import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parents[2]), str(HERE)]

from thorn_timer.engine import corners  # noqa: E402

import bench  # noqa: E402

PAIRS = {"MLP": ("MLPA", "MLPB"), "MLP2": ("MLPA2", "MLPB2"), "MLN": ("MLNA", "MLNB"), "MLN2": ("MLNA2", "MLNB2"),
         "MFN": ("MFNA", "MFNB"), "MFP": ("MFPA", "MFPB")}
TRIALS = [
    {},
    {"MLP": 4, "MLP2": 4, "MLN2": 0.42},
    {"MLP": 4, "MLP2": 4, "MLN2": 1.5},
    {"MLP": 4, "MLP2": 4, "MLN2": 3},
    {"MLP": 1, "MLP2": 2, "MLN2": 0.42, "MFN": 1},
    {"MLP": 2, "MLP2": 4, "MLN2": 0.42, "MFN": 1},
    {"MLP": 4, "MLP2": 4, "MLN2": 0.42, "MFN": 1},
    {"MLP": 2, "MLP2": 4, "MLN2": 1, "MFN": 2},
    {"MLP": 4, "MLP2": 4, "MLN2": 2, "MFN": 2},
    {"MLP": 1, "MLP2": 4, "MLN2": 0.42, "MFN": 0.6},
    {"MLP": 4, "MLP2": 4, "MLN2": 3, "MFN": 2},
    {"MLP": 4, "MLP2": 4, "MLN2": 4, "MFN": 3},
    {"MLP": 4, "MLP2": 4, "MLN2": 2, "MFN": 3, "MFP": 0.42},
    {"MLP": 4, "MLP2": 4, "MLN": 1, "MLN2": 3, "MFN": 2},
    {"MLP": 3, "MLP2": 4, "MLN2": 3, "MFN": 2, "MFP": 0.42},
    {"MLP": 4, "MLP2": 3, "MLN2": 4, "MFN": 4, "MFP": 0.42},
]
STOP = bench.START + 6e-9


def sizes(trial):
    return {"root": {device: {"w": width} for pair, width in trial.items() for device in PAIRS[pair]}}


def one(index):
    corner = next(c for c in corners.locked() if c.name == "ss_1v0_m40")
    case = bench.Case("a40", 40, "a", strobe=False)
    return index, bench.run_case(bench.Design("f3", sizes(TRIALS[index])), case, corner, f"f3_trial{index}", STOP)


def main():
    print("| trial | sizes changed from f3.toml (um) | root input to valid (ps) | hit to valid (ps) |")
    print("| --- | --- | --- | --- |")
    with ThreadPoolExecutor(bench.PARALLEL) as pool:
        for index, figures in pool.map(one, range(len(TRIALS))):
            changed = ", ".join(f"{pair} {width:g}" for pair, width in TRIALS[index].items()) or "none"
            path, hit = figures.get("path_ps"), figures.get("hit_ps")
            print(f"| {index} | {changed} | {'none' if path is None else round(path)} | "
                  f"{'none' if hit is None else round(hit)} |")


if __name__ == "__main__":
    main()

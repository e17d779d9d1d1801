import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parents[2]), str(HERE)]

from thorn_timer import description  # noqa: E402
from thorn_timer.engine import corners  # noqa: E402

import bench  # noqa: E402

FACTORS = (0.6, 0.8, 1.25, 1.6)
LEAST = {"w": 0.42, "l": 0.15}
LEAST_PMOS_LENGTH = 0.35
MOST_WIDTH = 4.0  # um, bounds the input load and the area of the root cell
CASES = (bench.Case("a100", 100, "a"), bench.Case("a1", 1, "a"))
STOP = 10e-9
SHARED = {"MFP": ("MFPA", "MFPB"), "MFN": ("MFNA", "MFNB"), "MGP": ("MGPA", "MGPB"), "MGN": ("MGNA", "MGNB")}
GROUPS = {
    "nand": {"MLP": ("MLPA", "MLPB"), "MLP2": ("MLPA2", "MLPB2"), "MLN2": ("MLNA2", "MLNB2"),
             "MLN": ("MLNA", "MLNB"), **SHARED},
    "sense": {"MP": ("MPA", "MPB"), "MK": ("MKA", "MKB"), "MX": ("MXA", "MXB"), "MI": ("MIA", "MIB"), **SHARED},
    "strong": {"MR": ("MRA", "MRB"), "ML": ("MLA", "MLB"), "MX": ("MXA", "MXB"), "MI": ("MIA", "MIB"), **SHARED},
}
PMOS_GROUPS = {"MLP", "MLP2", "MP", "MK", "MR", "ML", "MFP", "MGP"}
KNOBS = {"nand": [("MLN2", "l")], "strong": [("ML", "l")]}


def drawn(name):
    cell = description.load(HERE / f"{name}.toml")
    return {instance.name: {"w": instance.device.w, "l": instance.device.l} for instance in cell.instances}


def expand(name, groups):
    sizes = {}
    for group, size in groups.items():
        for device in GROUPS[name][group]:
            sizes[device] = dict(size)
    return sizes


def start(name):
    sizes = drawn(name)
    return {group: dict(sizes[devices[0]]) for group, devices in GROUPS[name].items()}


def neighbours(name, groups, most_width):
    """Each single change of one width, or of a length where KNOBS allows it, by one of FACTORS."""
    knobs = [(group, "w") for group in GROUPS[name]] + KNOBS.get(name, [])
    found = []
    for group, key in knobs:
        least = LEAST_PMOS_LENGTH if key == "l" and group in PMOS_GROUPS else LEAST[key]
        for factor in FACTORS:
            value = max(least, round(groups[group][key] * factor, 2))
            if key == "w":
                value = min(most_width, value)
            label = f"{group}.{key}={value:g}"
            if value != groups[group][key] and label not in dict(found):
                changed = {g: dict(size) for g, size in groups.items()}
                changed[group][key] = value
                found.append((label, changed))
    return found


def measure_variants(name, corner, variants, folder):
    subcircuits, plan = [], []
    for index, (label, groups) in enumerate(variants):
        cell, text = bench.netlist(name, expand(name, groups), f"{name}_v{index}")
        subcircuits.append(text)
        plan += [(cell, bench.Case(f"{case.name}_v{index}", case.lead, case.winner)) for case in CASES]
    text = bench.deck(f"{name} sweep, {corner.name}", corner, subcircuits, plan, STOP)
    found = bench.measure(bench.simulate(text, folder), plan, corner.vdd)
    results = {}
    for index, (label, _) in enumerate(variants):
        rows = [found[f"{case.name}_v{index}"] for case in CASES]
        results[label] = (rows[0]["delay_ps"], rows[1]["delay_ps"], max(row["loser"] for row in rows))
    return results


def score(result):
    fast, _, loser = result
    return float("inf") if fast is None or loser >= 0.1 else fast


def descend(name, corner, rounds, most_width, log):
    groups = start(name)
    for step in range(rounds):
        variants = [("current", groups)] + neighbours(name, groups, most_width)
        results = measure_variants(name, corner, variants, bench.OUT / "sweep" / name / f"round{step}")
        for label, result in results.items():
            log.append({"candidate": name, "round": step, "change": label, "delay_100_ps": result[0],
                        "delay_1_ps": result[1], "loser": result[2]})
        base = score(results["current"])
        better = {label: score(result) for label, result in results.items() if score(result) < base - 2}
        if not better:
            break
        # take the best change of each group at once, then keep the set only if it beats the single best
        chosen = {}
        for label in sorted(better, key=better.get):
            group = label.split(".")[0]
            chosen.setdefault(group, label)
        combined = {g: dict(size) for g, size in groups.items()}
        for label in chosen.values():
            group, rest = label.split(".", 1)
            key, value = rest.split("=")
            combined[group][key] = float(value)
        best_single = min(better, key=better.get)
        single = dict(variants)[best_single]
        trial = measure_variants(name, corner, [("combined", combined), ("single", single)],
                                 bench.OUT / "sweep" / name / f"round{step}_pick")
        log.append({"candidate": name, "round": step, "change": "combined " + " ".join(chosen.values()),
                    "delay_100_ps": trial["combined"][0], "delay_1_ps": trial["combined"][1],
                    "loser": trial["combined"][2]})
        groups = combined if score(trial["combined"]) <= score(trial["single"]) else single
    return groups


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("candidates", nargs="*", default=bench.CANDIDATES)
    parser.add_argument("--rounds", type=int, default=4)
    parser.add_argument("--corner", default="ss_1v0_m40")
    parser.add_argument("--most-width", type=float, default=MOST_WIDTH)
    options = parser.parse_args()
    corner = next(corner for corner in corners.locked() if corner.name == options.corner)

    def one(name):
        log = []
        groups = descend(name, corner, options.rounds, options.most_width, log)
        return name, groups, log

    with ThreadPoolExecutor(bench.PARALLEL) as pool:
        for name, groups, log in pool.map(one, options.candidates):
            target = bench.OUT / "sweep" / f"{name}.json"
            target.write_text(json.dumps({"sizes": groups, "log": log}, indent=1))
            final = [row for row in log if row["change"] == "current"][-1]
            print(f"{name}: {json.dumps(groups)}")
            print(f"  last round base {final['delay_100_ps']:.0f} ps at 100 ps, loser {final['loser']:.3f}; {target}")


if __name__ == "__main__":
    main()

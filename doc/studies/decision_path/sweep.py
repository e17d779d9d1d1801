import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parents[2]), str(HERE)]

from thorn_timer import ngspice  # noqa: E402
from thorn_timer.engine import corners  # noqa: E402

import bench  # noqa: E402
import judge  # noqa: E402

FACTORS = (0.6, 0.8, 1.25, 1.6)
LEAST_WIDTH = 0.42
MOST_WIDTH = {"root": 4.0, "gates": 6.0}  # um; the library oai22 carries 5.6 um pMOS
SCORE_CORNER = "ss_1v0_m40"
SETUP_CORNERS = ("ff_1v4_m40", "ff_1v4_125")
LEAD_PS = 40
SETUP_WEIGHT = 10  # ps of path that one ps of missing setup costs in the score
STOP = bench.START + 3e-9

# GROUPS
# group: (part, devices sized together)
OAI_GROUPS = {"PG": ("MPA1", "MPB1"), "PS": ("MPA2", "MPB2"), "N": ("MNA1", "MNA2", "MNB1", "MNB2")}
AOI_GROUPS = {"NG": ("MNA1", "MNB1"), "NS": ("MNA2", "MNB2"), "IP": ("MIP",)}
ROOT_GROUPS = {
    "f1": {"MLP": ("MLPA", "MLPB"), "MLP2": ("MLPA2", "MLPB2"), "MLN2": ("MLNA2", "MLNB2"), "MLN": ("MLNA", "MLNB"),
           "MFP": ("MFPA", "MFPB"), "MFN": ("MFNA", "MFNB"), "MGP": ("MGAP", "MGBP"), "MGN": ("MGAN", "MGBN")},
    "f2": {"MLP": ("MLPA", "MLPB"), "MLP2": ("MLPA2", "MLPB2"), "MLN2": ("MLNA2", "MLNB2"), "MLN": ("MLNA", "MLNB"),
           "MFP": ("MFPA", "MFPB"), "MFN": ("MFNA", "MFNB")},
    "f3": {"MLP": ("MLPA", "MLPB"), "MLP2": ("MLPA2", "MLPB2"), "MLN2": ("MLNA2", "MLNB2"), "MLN": ("MLNA", "MLNB"),
           "MFP": ("MFPA", "MFPB"), "MFN": ("MFNA", "MFNB")},
    "f4_wide": {"MP": ("MPA", "MPB"), "MK": ("MKA", "MKB"), "MX": ("MXA", "MXB"), "MI": ("MIA", "MIB"),
                "MFP": ("MFPA", "MFPB"), "MFN": ("MFNA", "MFNB"), "MGP": ("MGPA", "MGPB"), "MGN": ("MGNA", "MGNB")},
    "f4": {"MP": ("MPA", "MPB"), "MK": ("MKA", "MKB"), "MX": ("MXA", "MXB"), "MI": ("MIA", "MIB"),
           "MFP": ("MFPA", "MFPB"), "MFN": ("MFNA", "MFNB"), "MGP": ("MGPA", "MGPB"), "MGN": ("MGNA", "MGNB")},
}


def groups_of(form, with_gates=True):
    """{name: (part, devices)} of the knobs of a form."""
    found = {name: ("root", devices) for name, devices in ROOT_GROUPS[form].items()}
    if not with_gates:
        return found
    if bench.FORMS[form].active_low:
        for part, prefix in (("valid", "V"), ("addr", "A")):
            found.update({f"{prefix}{name}": (part, devices) for name, devices in OAI_GROUPS.items()})
        found.update({"NPG": ("addr3", ("MPA",)), "NPS": ("addr3", ("MPB",)), "NN": ("addr3", ("MNA", "MNB"))})
    else:
        for part, prefix in (("valid", "V"), ("addr", "A")):
            found.update({f"{prefix}{name}": (part, devices) for name, devices in AOI_GROUPS.items()})
        found.update({"DNG": ("addr3", ("MNA",)), "DNS": ("addr3", ("MNB",)), "DIP": ("addr3", ("MIP",))})
    return found


def drawn(design):
    """{part: {device: {"w", "l"}}} of a design, every device of every part."""
    return {part: {i.name: {"w": i.device.w, "l": i.device.l} for i in cell.instances}
            for part, cell in design.cells().items()}


def fingers(design):
    return {part: dict(cell.fingers) for part, cell in design.cells().items()}


def snap(width, count):
    """A width that splits into count fingers on the 5 nm grid."""
    step = 0.005 * count
    return round(round(width / step) * step, 3)


def neighbours(design, knobs, sizes):
    found = []
    counts = fingers(design)
    for group, (part, devices) in knobs.items():
        now = sizes[part][devices[0]]["w"]
        most = MOST_WIDTH["root" if part == "root" else "gates"]
        for factor in FACTORS:
            value = max(LEAST_WIDTH, min(now * factor, max(most, now)))
            value = snap(value, max(counts[part].get(device, 1) for device in devices))
            label = f"{group}={value:g}"
            if abs(value - now) > 1e-6 and label not in dict(found):
                changed = {p: {d: dict(s) for d, s in devs.items()} for p, devs in sizes.items()}
                for device in devices:
                    changed[part][device]["w"] = value
                found.append((label, changed))
    return found


def evaluate(form, variants, folder, parallel=bench.PARALLEL, setup_corners=SETUP_CORNERS):
    """{label: figures} with the path at the score corner and the least setup at the setup corners."""
    chosen = {corner.name: corner for corner in corners.locked()}
    cases = [bench.Case(f"{order}{LEAD_PS}", LEAD_PS, order, strobe=False) for order in "ab"]
    jobs = [(label, sizes, case, chosen[name]) for label, sizes in variants for case in cases
            for name in (SCORE_CORNER, *setup_corners)]

    def one(job):
        label, sizes, case, corner = job
        design = bench.Design(form, sizes)
        where = folder / label.replace("=", "_") / corner.name / case.name
        try:
            ngspice.execute(bench.deck(design, case, corner, STOP), where, bench.MINUTES, stem="path")
            return label, corner.name, bench.measure(where / "path.dat", design, case, corner.vdd)
        except (ngspice.SimulationError, judge.DataError) as error:
            return label, corner.name, {"faults": [f"run failed: {error}"]}

    rows = {}
    with ThreadPoolExecutor(parallel) as pool:
        for label, corner, figures in pool.map(one, jobs):
            rows.setdefault(label, []).append((corner, figures))
    return {label: summary(found) for label, found in rows.items()}


def summary(found):
    paths = [f.get("path_ps") for corner, f in found if corner == SCORE_CORNER]
    setups = [f.get("setup_ps") for _, f in found]
    hard = [fault for _, f in found for fault in f["faults"]
            if not (fault == "setup short" or fault.endswith("after valid"))]
    path = None if None in paths else max(paths)
    setup = None if None in setups else min(setups)
    if path is None or setup is None or hard:
        score = float("inf")
    else:
        score = path + SETUP_WEIGHT * max(0.0, judge.SETUP_PS - setup)
    return {"path_ps": path, "setup_ps": setup, "faults": sorted(set(hard)), "score": score}


def descend(form, rounds, log, with_gates=True, start=None, tag="sweep"):
    design = bench.Design(form, start or {})
    sizes = drawn(design)
    for part, devices in (start or {}).items():
        for device, size in devices.items():
            sizes[part][device].update(size)
    knobs = groups_of(form, with_gates)
    for step in range(rounds):
        variants = [("current", sizes)] + neighbours(design, knobs, sizes)
        results = evaluate(form, variants, bench.OUT / tag / form / f"round{step}")
        for label, result in results.items():
            log.append({"form": form, "round": step, "change": label, **result})
            print(f"{form} round {step} {label}: {result}", flush=True)
        base = results["current"]["score"]
        better = {label: result["score"] for label, result in results.items() if result["score"] < base - 2}
        if not better:
            break
        # take the best change of each group at once, then keep the set only if it beats the single best
        picked = {}
        for label in sorted(better, key=better.get):
            picked.setdefault(label.split("=")[0], label)
        variants = dict(variants)
        combined = {p: {d: dict(s) for d, s in devs.items()} for p, devs in sizes.items()}
        for label in picked.values():
            group, value = label.split("=")
            part, devices = knobs[group]
            for device in devices:
                combined[part][device]["w"] = float(value)
        best = min(better, key=better.get)
        trial = evaluate(form, [("combined", combined)], bench.OUT / tag / form / f"round{step}_pick")["combined"]
        log.append({"form": form, "round": step, "change": "combined " + " ".join(picked.values()), **trial})
        print(f"{form} round {step} combined {' '.join(picked.values())}: {trial}", flush=True)
        sizes = combined if trial["score"] <= better[best] else variants[best]
    return sizes


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("forms", nargs="+")
    parser.add_argument("--rounds", type=int, default=4)
    parser.add_argument("--root-only", action="store_true", help="keep the gates at their drawn sizes")
    parser.add_argument("--start", help="json file of {form: {part: {device: {w, l}}}} to start from")
    parser.add_argument("--tag", default="sweep")
    parser.add_argument("--most-width", type=float, default=MOST_WIDTH["root"], help="um, bound of the root's widths")
    options = parser.parse_args()
    MOST_WIDTH["root"] = options.most_width
    start = bench.load_sizes(options.start)
    log, chosen = [], {}
    for form in options.forms:
        chosen[form] = descend(form, options.rounds, log, not options.root_only, start.get(form), options.tag)
    target = bench.OUT / "results"
    target.mkdir(parents=True, exist_ok=True)
    (target / f"{options.tag}_log.json").write_text(json.dumps(log, indent=1))
    (target / f"{options.tag}_sizes.json").write_text(json.dumps(chosen, indent=1))
    print(f"wrote {target / f'{options.tag}_sizes.json'}")


if __name__ == "__main__":
    main()

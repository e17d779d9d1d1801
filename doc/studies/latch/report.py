import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parents[2]), str(HERE)]

from thorn_timer import description  # noqa: E402
from thorn_timer.engine import corners  # noqa: E402

from bench import CANDIDATES, LEADS_PS, OUT  # noqa: E402


def ps(value):
    return "none" if value is None else f"{value:.0f}"


def load(name, corner):
    path = OUT / "results" / f"{name}_{corner}.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: run bench.py first")
    return json.loads(path.read_text())


def outcome(figures):
    return figures["final"] or "none"


def faults(found):
    listed = sorted({f"{case} {fault}" for case, figures in found.items() if isinstance(figures, dict)
                     for fault in figures["faults"]})
    return ", ".join(listed) or "none"


def delays(corner):
    heads = [f"{order} first {lead} ps" for lead in LEADS_PS for order in "ab"]
    lines = [f"| candidate | {' | '.join(heads)} | 0 ps |", "|---" * (len(heads) + 2) + "|"]
    for name in CANDIDATES:
        found = load(name, corner)
        row = [ps(found[f"{order}{lead}"]["delay_ps"]) for lead in LEADS_PS for order in "ab"]
        tie = found["tie"]
        row.append(f"{ps(tie.get('delay_ps'))} ({outcome(tie)})")
        lines.append(f"| {name} | {' | '.join(row)} |")
    return lines


def checks(corner):
    lines = ["| candidate | worst loser (vdd) | both asserted | tie with strobe | strobe, no input | strobe after b won "
             "| reset (ps) | tau (ps) | faults |", "|---" * 9 + "|"]
    for name in CANDIDATES:
        found = load(name, corner)
        races = [figures for figures in found.values() if isinstance(figures, dict) and "delay_ps" in figures
                 and figures is not found["tie"]]
        worst = max(figures["loser"] for figures in races)
        both = any(figures["both"] for figures in found.values() if isinstance(figures, dict))
        tau = found.get("tau_ps")
        lines.append(f"| {name} | {worst:.4f} | {'yes' if both else 'no'} | {outcome(found['tie_strobe'])} "
                     f"| {outcome(found['idle_strobe'])} | {outcome(found['decided_strobe'])} "
                     f"| {ps(found['reset']['reset_ps'])} | {ps(tau)} | {faults(found)} |")
    return lines


def full(corner):
    lines = [f"| case | {' | '.join(f'{name} delay (ps) | {name} loser (vdd) | {name} end' for name in CANDIDATES)} |",
             "|---" * (1 + 3 * len(CANDIDATES)) + "|"]
    found = {name: load(name, corner) for name in CANDIDATES}
    for case in found[CANDIDATES[0]]:
        if not isinstance(found[CANDIDATES[0]][case], dict):
            continue
        cells = []
        for name in CANDIDATES:
            figures = found[name][case]
            both = " both" if figures["both"] else ""
            cells += [ps(figures.get("delay_ps")), f"{figures['loser']:.4f}", f"{outcome(figures)}{both}"]
        lines.append(f"| {case} | {' | '.join(cells)} |")
    return lines


def devices(name):
    cell = description.load(HERE / f"{name}.toml")
    lines = ["| device | type | w (um) | l (um) | d | g | s |", "|---|---|---|---|---|---|---|"]
    for instance in cell.instances:
        kind = "nMOS" if instance.device.polarity == "n" else "pMOS"
        nets = instance.nets
        lines.append(f"| {instance.name} | {kind} | {instance.device.w:g} | {instance.device.l:g} | {nets['d']} "
                     f"| {nets['g']} | {nets['s']} |")
    return lines


def main():
    if sys.argv[1:] == ["--devices"]:
        for name in CANDIDATES:
            print("\n".join([f"### {name}", "", *devices(name), ""]))
        return
    if sys.argv[1:2] == ["--full"]:
        print("\n".join(full(sys.argv[2])))
        return
    for corner in corners.locked():
        try:
            text = [f"### {corner.name}", "", *delays(corner.name), "", *checks(corner.name), ""]
        except FileNotFoundError as error:
            text = [f"### {corner.name}", "", f"not run ({error})", ""]
        print("\n".join(text))


if __name__ == "__main__":
    main()

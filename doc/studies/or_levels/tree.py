import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

MAIN = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(MAIN))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from thorn_timer import description, ngspice, standin, wta_tree
from thorn_timer.engine import corners

import measure

OUTPUT = MAIN / "build" / "studies" / "or_levels"
CELLS = OUTPUT / "cells"
CELLS_COMMIT = "aeac2d0"  # the cells the study swept, before the tree took its result
FORMS = ("alternating", "dynamic")
PARALLEL = 3
LEAD = 100e-12
EDGE = 0.5e-9

HIT_DRIVER = (MAIN / "benches" / "hit_driver.sp").read_text().strip()


def cells():
    """The cell texts of the study: thorn_timer/cells as the study found them, at commit CELLS_COMMIT."""
    if not CELLS.is_dir():
        CELLS.mkdir(parents=True)
        listed = subprocess.run(["git", "ls-tree", "--name-only", f"{CELLS_COMMIT}:thorn_timer/cells"], cwd=MAIN,
                                check=True, capture_output=True, text=True).stdout.split()
        for name in listed:
            text = subprocess.run(["git", "show", f"{CELLS_COMMIT}:thorn_timer/cells/{name}"], cwd=MAIN,
                                  check=True, capture_output=True, text=True).stdout
            (CELLS / name).write_text(text)
    return {path.stem: path.read_text() for path in CELLS.glob("*.toml")}


def drawn(texts, cell, device):
    entries = tomllib.loads(texts[cell])["device"]
    return next(entry["w"] for entry in entries if entry["name"] == device)


def _instance(block):
    nets_line = next(line for line in block.splitlines() if line.startswith("nets = "))
    nets = tomllib.loads(nets_line)["nets"]
    return nets_line, nets


def _inline(nets):
    return "nets = { " + ", ".join(f'{port} = "{net}"' for port, net in nets.items()) + " }"


def dynamic(text):
    """wta_tree with an or_node at level 2 that takes y1 of its children, and every level-1 x left open."""
    def change(match):
        block = match.group(0)
        name = re.search(r'name = "(\w+)"', block).group(1)
        if name.startswith("N1_"):
            nets_line, nets = _instance(block)
            del nets["x"]
            return block.replace(nets_line, _inline(nets) + '\nopen = ["x"]')
        if name.startswith("N2_"):
            nets_line, nets = _instance(block)
            changed = {"a": nets["a"], "b": nets["b"], "preb": "preb", "eval": "eval", "strobe": "strobe",
                       **{port: nets[port] for port in ("y", "gan", "gbn", "vdd", "vss")}}
            block = block.replace('cell = "or_nand"', 'cell = "or_node"')
            return block.replace(nets_line, _inline(changed) + '\nopen = ["x"]')
        return block
    return re.sub(r"\[\[instance\]\]\n(?:(?!\[\[).*\n)*", change, text)


def build(form, sizes=None):
    """The Cell of wta_tree in one form, with {cell: {device: width}} over the drawn widths."""
    texts = cells()
    sizes = sizes or {}
    top = texts["wta_tree"] if form == "alternating" else dynamic(texts["wta_tree"])

    def library(name):
        widths = {device: {"w": round(w, 2)} for device, w in sizes.get(name, {}).items()}
        return description.parse(texts[name], str(CELLS / f"{name}.toml"), widths, library)

    return description.parse(top, str(CELLS / "wta_tree.toml"), None, library)


def foot_sizes(foot, texts=None):
    """Sizes that set or_node's foot and scale or_nand's head by the same factor."""
    texts = texts or cells()
    scale = foot / drawn(texts, "or_node", "MFOOT")
    return {"or_node": {"MFOOT": foot}, "or_nand": {"MNH": scale * drawn(texts, "or_nand", "MNH")}}


def deck(cell, early, late, probes, stop):
    outputs = [port.name for port in cell.ports if port.direction == "output"]
    inputs = [port.name for port in cell.ports if port.direction == "input"]
    lines = ["or_levels path", ".param edge=80p", "vdd vdd 0 {vdd}",
             "vpreb preb 0 pwl(0 0 0.1n 0 {0.1n+edge} {vdd})",
             "veval eval 0 pwl(0 0 0.2n 0 {0.2n+edge} {vdd})",
             "vstrobe strobe 0 0", HIT_DRIVER]
    for leaf in range(16):
        if leaf in early:
            source = f"pulse(0 {{vdd}} {EDGE:.4g} {{edge}} {{edge}} 20n 40n)"
        elif leaf in late:
            source = f"pulse(0 {{vdd}} {EDGE + LEAD:.4g} {{edge}} {{edge}} 20n 40n)"
        else:
            source = "0"
        lines += [f"vin{leaf} in{leaf} 0 {source}", f"xd{leaf} in{leaf} hit{leaf} vdd 0 hit_driver"]
    lines.append(f"xtree {' '.join(inputs)} {' '.join(outputs)} vdd 0 wta_tree")
    lines += [f"c{name} {name} 0 10f" for name in outputs]
    lines += [".control", "set num_threads=1", f"tran 2p {stop:.4g} 0 5p",
              "wrdata out.dat " + " ".join(f"v({probe})" for probe in probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, form, sizes, corner_name, early, late, probes, stop=6e-9):
    """{probe: first half-supply crossing in ps after the early edge, or None} of one transient."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cell = build(form, sizes)
    netlist = folder / "tree.spice"
    netlist.write_text(standin.spice(cell, wta_tree.routes(cell, standin.LEAF_PITCH)))
    corner = corners.by_name(corners.grid(), corner_name)
    text = ngspice.bench(deck(cell, early, late, probes, stop), corner, [netlist])
    ngspice.execute(text, folder, minutes=20)
    data = np.loadtxt(folder / "out.dat", skiprows=1, ndmin=2)
    time = data[:, 0]
    found = {}
    for index, probe in enumerate(probes):
        wave = data[:, 2 * index + 1]
        at = measure.crossing(time, wave, corner.vdd / 2, EDGE - 50e-12)
        found[probe] = None if at is None else (at - EDGE) * 1e12
        found[probe + ":end"] = float(wave[-1] / corner.vdd)
    return found


def many(jobs):
    """Run [(folder, form, sizes, corner, early, late, probes, stop), ...], three at a time, in order."""
    with ThreadPoolExecutor(PARALLEL) as pool:
        return list(pool.map(lambda job: run(*job), jobs))

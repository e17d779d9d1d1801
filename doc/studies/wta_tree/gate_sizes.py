import re
import shutil
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from thorn_timer import description, ngspice  # noqa: E402
from thorn_timer.engine import corners  # noqa: E402

HERE = Path(__file__).parent
# (aoi22 nMOS width, inverter pMOS width) in um
SIZES = ((0.84, 1.68), (0.84, 3.36), (1.26, 3.36), (1.26, 2.52), (1.68, 5.04), (2.52, 5.04))
FIGURES = ("level1_ps", "level2_ps", "level3_ps", "root_grant_ps", "and_or_ps", "inverter_ps", "leaf_to_valid_ps")


def set_width(path, device, width):
    text = path.read_text()
    block = re.search(rf'name = "{device}"\n(?:(?!\[\[).*\n)*', text)
    body = re.sub(r"^w = .*$", f"w = {width}", block.group(0), count=1, flags=re.M)
    path.write_text(text[:block.start()] + body + text[block.end():])


def run(sizes):
    and_or, inverter = sizes
    folder = Path(tempfile.mkdtemp(prefix="gate_sizes_"))
    cells = folder / "cells"
    shutil.copytree(ROOT / "thorn_timer" / "cells", cells)
    for device in ("MNA1", "MNA2", "MNB1", "MNB2"):
        set_width(cells / "aoi22.toml", device, and_or)
    set_width(cells / "inv.toml", "MP", inverter)
    netlist = description.write_spice(cells / "wta_tree.toml", folder)
    corner = corners.by_name(corners.grid(), "ss_1v0_m40")
    deck = ngspice.bench((HERE / "one_leaf.sp").read_text(), corner, [netlist])
    return sizes, ngspice.run(deck, folder / "run", FIGURES)


if __name__ == "__main__":
    with ThreadPoolExecutor(int(sys.argv[1]) if len(sys.argv) > 1 else 2) as pool:
        results = list(pool.map(run, SIZES))
    lines = ["| aoi22 nMOS | inv pMOS | level 1 | level 2 | level 3 | root grant | aoi22 | inverter | leaf 0 to valid |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for (and_or, inverter), figures in results:
        lines.append(f"| {and_or} | {inverter} | " + " | ".join(f"{figures[name]:.0f}" for name in FIGURES) + " |")
    table = "\n".join(lines) + "\n"
    (HERE / "gate_sizes.md").write_text("Written by `.venv/bin/python doc/studies/wta_tree/gate_sizes.py 6`, at ss, -40 C, "
                                        "1.0 V (res and cap high); widths in um, delays in ps.\n\n" + table)
    print(table)

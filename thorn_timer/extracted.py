import re
import subprocess
from pathlib import Path

CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
SUFFIX = {"": 1e15, "f": 1.0, "a": 1e-3, "p": 1e3}


class ExtractionError(ValueError):
    pass


def _farads(text, where):
    found = re.fullmatch(r"([-+0-9.eE]+)([fap]?)F?", text)
    if not found:
        raise ExtractionError(f"{where}: {text!r} is not a capacitance")
    return float(found.group(1)) * SUFFIX[found.group(2)]


def wiring(path, nets=()):
    """{net: fF} of all the capacitance an extracted netlist gives each net, to ground and to other nets. Every
    net of nets must be among them."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path}: no extracted netlist")
    total = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith("C"):
            continue
        found = CAPACITOR.match(line)
        if not found:
            raise ExtractionError(f"{path}:{number}: cannot read {line!r}")
        value = _farads(found.group(3), f"{path}:{number}")
        for net in found.group(1, 2):
            total[net] = total.get(net, 0.0) + value
    if not total:
        raise ExtractionError(f"{path}: no capacitors")
    missing = [net for net in nets if net not in total]
    if missing:
        raise ExtractionError(f"{path}: no capacitance on {', '.join(missing)}")
    return total


CONFIG = """kind = "analog"
kit = "sky130"

[library]
cells = ["{cell}"]
layout = "{folder}/{cell}.gds"
schematic = "{folder}/{cell}.spice"
"""


def draw_and_extract(cell, folder):
    """(drawing, extracted netlist path) of a cell drawn in strips into folder and extracted there with
    `signoff extract`."""
    from thorn_timer import description, views
    from thorn_timer.layout import rows

    folder = Path(folder)
    drawn = rows.draw(cell)
    views.write_gds(cell.name, drawn.shapes, folder / f"{cell.name}.gds")
    (folder / f"{cell.name}.spice").write_text(description.spice(cell))
    (folder / "one.toml").write_text(CONFIG.format(cell=cell.name, folder=folder))
    run = subprocess.run(["signoff", "extract", str(folder / "one.toml"), cell.name], cwd=folder,
                         capture_output=True, text=True, timeout=300)
    if run.returncode:
        raise ExtractionError(f"signoff extract of {cell.name} failed: {run.stdout}{run.stderr}")
    return drawn, folder / "build" / "extracted" / f"{cell.name}.spice"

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


def capacitors(path):
    """[(net, net, fF)] of every capacitor of an extracted netlist; a missing file, an unreadable capacitor line or
    a netlist without capacitors raises."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path}: no extracted netlist")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith("C"):
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise ExtractionError(f"{path}:{number}: cannot read {line!r}")
        found.append((match.group(1), match.group(2), _farads(match.group(3), f"{path}:{number}")))
    if not found:
        raise ExtractionError(f"{path}: no capacitors")
    return found


def wiring(path, nets=()):
    """{net: fF} of all the capacitance an extracted netlist gives each net, to ground and to other nets. Every
    net of nets must be among them."""
    total = {}
    for one, other, value in capacitors(path):
        for net in (one, other):
            total[net] = total.get(net, 0.0) + value
    missing = [net for net in nets if net not in total]
    if missing:
        raise ExtractionError(f"{Path(path)}: no capacitance on {', '.join(missing)}")
    return total


CONFIG = """kind = "analog"
kit = "sky130"

[library]
cells = ["{cell}"]
layout = "{folder}/{cell}.gds"
schematic = "{folder}/{cell}.spice"
"""


def netlist_path(name, folder):
    """Where `signoff extract` run in folder writes the netlist of the cell name."""
    return Path(folder).resolve() / "build" / "extracted" / f"{name}.spice"


def extract(name, folder):
    """The netlist that `signoff extract` writes for the cell name, whose GDS and schematic are in folder."""
    folder = Path(folder).resolve()
    (folder / "one.toml").write_text(CONFIG.format(cell=name, folder=folder))
    try:
        run = subprocess.run(["signoff", "extract", str(folder / "one.toml"), name], cwd=folder,
                             capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise ExtractionError("signoff is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ExtractionError(f"signoff extract of {name} ran past 10 minutes") from None
    if run.returncode:
        raise ExtractionError(f"signoff extract of {name} failed: {run.stdout}{run.stderr}")
    return netlist_path(name, folder)


def draw_and_extract(cell, folder):
    """(drawing, extracted netlist path) of a cell drawn in strips into folder and extracted there with
    `signoff extract`."""
    from thorn_timer import description, views
    from thorn_timer.layout import rows

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    drawn = rows.draw(cell)
    views.write_gds(cell.name, drawn.shapes, folder / f"{cell.name}.gds")
    (folder / f"{cell.name}.spice").write_text(description.spice(cell))
    return drawn, extract(cell.name, folder)

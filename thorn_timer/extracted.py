import re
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

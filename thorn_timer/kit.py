import functools
import os
import re
from dataclasses import dataclass
from pathlib import Path

SUPPORTED = ("sky130A",)
MODEL_FILES = {
    "fet": "libs.tech/combined/continuous/models_fet.spice",
    "capacitor": "libs.tech/combined/continuous/models_capacitors.spice",
    "drc": "libs.tech/klayout/drc/sky130A_mr.drc",
    "lib": "libs.tech/combined/sky130.lib.spice",
    "tlef": "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef",
}


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Bin:
    l_min: float
    l_max: float
    w_min: float
    w_max: float

    def holds(self, w, l, slack=1e-6):
        return (self.l_min - slack <= l <= self.l_max + slack
                and self.w_min - slack <= w <= self.w_max + slack)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit's models cannot be found")
    return Path(root)


def kit_path(kit, part):
    if kit not in SUPPORTED:
        raise KitError(f"unknown kit {kit!r}: thorn-timer knows {', '.join(SUPPORTED)}")
    path = pdk_root() / kit / MODEL_FILES[part]
    if not path.is_file():
        raise KitError(f"the kit {kit} has no {part} file at {path}")
    return path


def _number(text, key):
    found = re.search(rf"(?<![\w.]){key}\s*=\s*([-+0-9.eE]+)", text)
    if not found:
        raise KitError(f"model block without {key}")
    return float(found.group(1)) * 1e6


@functools.lru_cache(maxsize=None)
def model_bins(kit, model):
    """The (L, W) bins in um of one MOSFET subcircuit, read from the kit's model file."""
    text = kit_path(kit, "fet").read_text()
    start = re.search(rf"^\.subckt\s+{re.escape(model)}\s", text, re.M)
    if not start:
        raise KitError(f"the kit {kit} has no model {model}")
    end = text.find(f".ends {model}", start.end())
    if end < 0:
        raise KitError(f"the model {model} in {kit} has no .ends")
    blocks = re.split(r"(?m)^\.model\s+", text[start.end():end])[1:]
    if not blocks:
        raise KitError(f"the model {model} in {kit} has no binned .model cards")
    return tuple(Bin(_number(b, "lmin"), _number(b, "lmax"), _number(b, "wmin"), _number(b, "wmax")) for b in blocks)


@functools.lru_cache(maxsize=None)
def drc_value(kit, rule):
    """A width or spacing in um, read from the rule's line in the kit's KLayout deck."""
    text = kit_path(kit, "drc").read_text()
    found = re.search(rf'\.(?:width|space)\(([0-9.]+)[^\n]*output\("{re.escape(rule)}"', text)
    if not found:
        raise KitError(f"rule {rule} is not in the kit's KLayout deck")
    return float(found.group(1))


@functools.lru_cache(maxsize=None)
def wire_capacitance(kit, layer, width):
    """Capacitance of a wire to substrate in fF per um of length, from the area and edge capacitance of the
    layer in the kit's technology LEF."""
    text = kit_path(kit, "tlef").read_text()
    found = re.search(rf"^LAYER {re.escape(layer)}\s*$(.*?)^END {re.escape(layer)}\s*$", text, re.M | re.S)
    if not found:
        raise KitError(f"the technology LEF of {kit} has no layer {layer}")
    area = re.search(r"CAPACITANCE CPERSQDIST\s+([-+0-9.eE]+)", found.group(1))
    edge = re.search(r"EDGECAPACITANCE\s+([-+0-9.eE]+)", found.group(1))
    if not area or not edge:
        raise KitError(f"the layer {layer} in the technology LEF of {kit} gives no area or edge capacitance")
    return 1000 * (float(area.group(1)) * width + 2 * float(edge.group(1)))


PASSIVE_CORNERS = ("nom", "low", "high")


def section_with_passives(kit, process, res, cap):
    """The text of the kit's library section for a process, with resistor and capacitor corners put in.

    The process sections of the combined library load nominal passives, and the sections with other passives
    load typical transistors, so the section is copied with its parameter files swapped and its paths made whole."""
    for name, value in (("resistor", res), ("capacitor", cap)):
        if value not in PASSIVE_CORNERS:
            raise KitError(f"unknown {name} corner {value!r}: thorn-timer knows {', '.join(PASSIVE_CORNERS)}")
    if "nom" in (res, cap) and res != cap:
        # The kit's discrete resistor and capacitor files come only as typical pairs or as low and high pairs.
        raise KitError(f"resistors {res} with capacitors {cap}: the kit has no such pair, so both must be nominal or neither")
    library = kit_path(kit, "lib")
    body = section(kit, process)
    legacy = {"nom": "typical", "low": "low", "high": "high"}
    swaps = {"parameters_res_nom": f"parameters_res_{res}", "parameters_cap_nom": f"parameters_cap_{cap}",
             "res_typical__cap_typical": f"res_{legacy[res]}__cap_{legacy[cap]}"}
    for old, new in swaps.items():
        if old not in body:
            raise KitError(f"the section {process!r} of {library} does not load {old}, so its passives cannot be swapped")
        body = body.replace(old, new)
    body = re.sub(r'^(\.include\s+)"?([^"\s]+)"?', lambda m: f'{m.group(1)}"{library.parent / m.group(2)}"', body, flags=re.M)
    for path in re.findall(r'^\.include\s+"([^"]+)"', body, re.M):
        if not Path(path).is_file():
            raise KitError(f"the section {process!r} with resistors {res} and capacitors {cap} needs {path}, which the kit lacks")
    return body.strip() + "\n"


@functools.lru_cache(maxsize=None)
def section(kit, process):
    """The text of one section of the kit's model library."""
    library = kit_path(kit, "lib")
    found = re.search(rf"^\.lib\s+{re.escape(process)}\s*$(.*?)^\.endl\s+{re.escape(process)}\s*$",
                      library.read_text(), re.M | re.S)
    if not found:
        raise KitError(f"the kit {kit} has no library section {process!r}")
    return found.group(1)

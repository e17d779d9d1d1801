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

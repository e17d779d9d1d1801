import itertools
import math
import tomllib
from pathlib import Path

from thorn_timer.ngspice import Corner

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "wta16.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class CornerError(ValueError):
    pass


def _passive(entry, key, where):
    value = entry.get(key, "nom")
    if value not in ("nom", "low", "high"):
        raise CornerError(f"{where}: {key} = {value!r} is not low, high or nominal")
    return value


def locked(path=LIMITS):
    """The corners of the locked limits file, in its order."""
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"{path}: no limits file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: not valid TOML: {error}") from None
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise CornerError(f"{path}: no [[corner]] entries")
    corners = []
    for index, entry in enumerate(entries):
        where = f"{path}: corner {index + 1}"
        if not isinstance(entry, dict):
            raise CornerError(f"{where}: not a table")
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise CornerError(f"{where}: missing {', '.join(missing)}")
        if not isinstance(entry["name"], str) or not entry["name"]:
            raise CornerError(f"{where}: name must be a word")
        if entry["process"] not in PROCESSES:
            raise CornerError(f"{where}: process {entry['process']!r} is not one of {', '.join(PROCESSES)}")
        for key in ("vdd", "temp"):
            if isinstance(entry[key], bool) or not isinstance(entry[key], (int, float)) or not math.isfinite(entry[key]):
                raise CornerError(f"{where}: {key} must be a finite number")
        res, cap = _passive(entry, "res", where), _passive(entry, "cap", where)
        if "nom" in (res, cap) and res != cap:
            raise CornerError(f"{where}: res and cap must be both nominal or both low or high")
        corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]), res, cap))
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise CornerError(f"{path}: a corner name is used twice")
    return tuple(corners)


def name(process, vdd, temp):
    volts = f"{vdd:.1f}" if float(f"{vdd:.1f}") == vdd else f"{vdd:g}"
    return f"{process}_{volts}_{temp:g}".replace(".", "v").replace("-", "m")


def grid(path=LIMITS, processes=None):
    """Every process of the locked corners at every supply and every temperature they use.

    A process keeps the resistor and capacitor corners that the locked corners give it, and nominal ones where
    none does."""
    corners = locked(path)
    passives = {}
    for corner in corners:
        if passives.setdefault(corner.process, (corner.res, corner.cap)) != (corner.res, corner.cap):
            raise CornerError(f"the locked corners give the process {corner.process} two sets of passive corners")
    chosen = list(dict.fromkeys(corner.process for corner in corners)) if processes is None else list(processes)
    if not chosen:
        raise CornerError("a grid needs at least one process")
    unknown = [process for process in chosen if process not in passives]
    if unknown:
        raise CornerError(f"no locked corner uses the process {', '.join(unknown)}")
    supplies = sorted({corner.vdd for corner in corners})
    temps = sorted({corner.temp for corner in corners})
    result = tuple(Corner(name(process, vdd, temp), process, vdd, temp, *passives[process])
                   for process, vdd, temp in itertools.product(chosen, supplies, temps))
    if len({corner.name for corner in result}) != len(result):
        raise CornerError("two corners of the grid would share a name")
    return result


def by_name(corners, wanted):
    """A corner of a grid by its name; a locked corner's own name, such as tt, finds its place in the grid."""
    for corner in corners:
        if corner.name == wanted:
            return corner
    for corner in locked():
        if corner.name == wanted:
            return by_name(corners, name(corner.process, corner.vdd, corner.temp))
    raise CornerError(f"no corner named {wanted!r}")

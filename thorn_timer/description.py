import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from thorn_timer import devices

DIRECTIONS = ("input", "output", "inout", "power", "ground")
NET = re.compile(r"[a-z][a-z0-9_]*")
TERMINALS = {"mos": ("d", "g", "s", "b"), "cap": ("top", "bottom")}


class DescriptionError(ValueError):
    pass


@dataclass(frozen=True)
class Port:
    name: str
    direction: str


@dataclass(frozen=True)
class Instance:
    name: str
    device: object
    nets: dict

    @property
    def kind(self):
        return "cap" if isinstance(self.device, devices.MimCap) else "mos"


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    instances: tuple
    nmos_row: tuple
    pmos_row: tuple
    source: str

    @property
    def nets(self):
        return sorted({net for instance in self.instances for net in instance.nets.values()})

    def port(self, name):
        return next(port for port in self.ports if port.name == name)

    @property
    def supplies(self):
        return {port.direction: port.name for port in self.ports if port.direction in ("power", "ground")}


def _fail(source, where, problem):
    raise DescriptionError(f"{source}: {where}: {problem}")


def _keys(source, where, table, required, optional=()):
    if not isinstance(table, dict):
        _fail(source, where, "must be a table")
    missing = [key for key in required if key not in table]
    if missing:
        _fail(source, where, f"missing {', '.join(missing)}")
    unknown = sorted(set(table) - set(required) - set(optional))
    if unknown:
        _fail(source, where, f"unknown key {', '.join(unknown)}")


def _net(source, where, value):
    if not isinstance(value, str) or not NET.fullmatch(value):
        _fail(source, where, f"net name {value!r} must be lower case letters, digits and _")
    return value


def _size(source, where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        _fail(source, where, f"size {value!r} must be a number in um")
    return float(value)


def parse(text, source="<description>", sizes=None):
    """A Cell from the text of a description. sizes, {device: {"w": .., "l": ..}}, overrides the drawn sizes."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DescriptionError(f"{source}: not valid TOML: {error}") from None
    _keys(source, "top level", data, ("cell", "port", "device", "layout"))
    _keys(source, "[cell]", data["cell"], ("name",), ("kit",))
    name = _net(source, "[cell] name", data["cell"]["name"])
    kit = data["cell"].get("kit", "sky130A")

    if not isinstance(data["port"], list) or not data["port"]:
        _fail(source, "[[port]]", "needs at least one port")
    ports = []
    for index, entry in enumerate(data["port"]):
        where = f"port {index + 1}"
        _keys(source, where, entry, ("name", "direction"))
        port = Port(_net(source, where, entry["name"]), entry["direction"])
        if port.direction not in DIRECTIONS:
            _fail(source, where, f"direction {port.direction!r} is not one of {', '.join(DIRECTIONS)}")
        if port.name in {p.name for p in ports}:
            _fail(source, where, f"port {port.name} is listed twice")
        ports.append(port)
    directions = [port.direction for port in ports]
    if directions.count("power") != 1 or directions.count("ground") != 1:
        _fail(source, "[[port]]", "needs exactly one power and one ground port")

    if not isinstance(data["device"], list) or not data["device"]:
        _fail(source, "[[device]]", "needs at least one device")
    sizes = sizes or {}
    instances = []
    for index, entry in enumerate(data["device"]):
        where = f"device {entry.get('name', index + 1) if isinstance(entry, dict) else index + 1}"
        if not isinstance(entry, dict) or "model" not in entry:
            _fail(source, where, "missing model")
        kind = "cap" if entry["model"] == devices.MimCap.model else "mos"
        _keys(source, where, entry, ("name", "model", "w", "l", *TERMINALS[kind]))
        if not isinstance(entry["name"], str) or not re.fullmatch(r"[A-Z][A-Z0-9_]*", entry["name"]):
            _fail(source, where, "device names are upper case letters, digits and _")
        if entry["name"] in {i.name for i in instances}:
            _fail(source, where, "device is listed twice")
        size = sizes.get(entry["name"], {})
        try:
            device = devices.make(entry["model"], _size(source, where, size.get("w", entry["w"])),
                                  _size(source, where, size.get("l", entry["l"])), kit)
        except ValueError as error:
            _fail(source, where, str(error))
        nets = {terminal: _net(source, f"{where} {terminal}", entry[terminal]) for terminal in TERMINALS[kind]}
        instances.append(Instance(entry["name"], device, nets))

    used = {net for instance in instances for net in instance.nets.values()}
    for port in ports:
        if port.name not in used:
            _fail(source, f"port {port.name}", "no device connects to it")
    supplies = {p.direction: p.name for p in ports if p.direction in ("power", "ground")}
    for instance in instances:
        if instance.kind != "mos":
            continue
        bulk = supplies["ground"] if instance.device.polarity == "n" else supplies["power"]
        if instance.nets["b"] != bulk:
            _fail(source, f"device {instance.name}", f"bulk must be {bulk}, the {'substrate' if bulk == supplies['ground'] else 'n-well'} tie")
    for net in used - {port.name for port in ports}:
        count = sum(list(instance.nets.values()).count(net) for instance in instances)
        if count < 2:
            _fail(source, f"net {net}", "reaches only one terminal")

    _keys(source, "[layout]", data["layout"], ("nmos", "pmos"))
    rows = {}
    for row, polarity in (("nmos", "n"), ("pmos", "p")):
        order = data["layout"][row]
        if not isinstance(order, list) or not all(isinstance(item, str) for item in order):
            _fail(source, f"[layout] {row}", "must be a list of device names")
        wanted = [i.name for i in instances if i.kind == "mos" and i.device.polarity == polarity]
        if sorted(order) != sorted(wanted):
            missing, extra = sorted(set(wanted) - set(order)), sorted(set(order) - set(wanted))
            _fail(source, f"[layout] {row}", f"must list each {polarity}MOS device once"
                  + (f"; missing {', '.join(missing)}" if missing else "") + (f"; not {polarity}MOS {', '.join(extra)}" if extra else "")
                  + ("; a device is listed twice" if len(order) != len(set(order)) else ""))
        rows[row] = tuple(order)
    return Cell(name, tuple(ports), tuple(instances), rows["nmos"], rows["pmos"], source)


def load(path, sizes=None):
    path = Path(path)
    if not path.is_file():
        raise DescriptionError(f"{path}: no such cell description")
    return parse(path.read_text(), str(path), sizes)


def spice(cell):
    """The schematic: one subcircuit with the kit's devices, written from the description alone."""
    lines = [f".subckt {cell.name} {' '.join(port.name for port in cell.ports)}"]
    for instance in cell.instances:
        nets = instance.nets
        if instance.kind == "mos":
            lines.append(instance.device.spice(instance.name, nets["d"], nets["g"], nets["s"], nets["b"]))
        else:
            lines.append(instance.device.spice(instance.name, nets["top"], nets["bottom"]))
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"

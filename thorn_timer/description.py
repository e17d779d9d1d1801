import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from thorn_timer import devices
from thorn_timer.layout import strips as drawn_strips

DIRECTIONS = ("input", "output", "inout", "power", "ground")
NET = re.compile(r"[a-z][a-z0-9_]*")
TERMINALS = {"mos": ("d", "g", "s", "b"), "cap": ("top", "bottom")}
MIRRORS = ("", "x", "y", "xy")
EDGES = ("top", "bottom")
ALIGNMENTS = ("left", "center", "right")
LEAST_ROW_GAP = 1.3  # um, keeps n-wells of rows that face each other apart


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
class CellInstance:
    name: str
    cell: object
    nets: dict
    open: tuple = ()
    row: int = None
    order: int = None
    mirror: str = ""
    column: int = 0
    shift: int = 0  # nm
    well: bool = False  # the power port holds an n-well on a net of its own

    def spice(self):
        return f"X{self.name} {' '.join(self.nets[port.name] for port in self.cell.ports)} {self.cell.name}"


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    instances: tuple
    nmos_row: tuple
    pmos_row: tuple
    source: str
    cell_instances: tuple = ()
    edges: dict = field(default_factory=dict)  # port: the block edge that carries its pin
    row_gap: int = 1300  # nm between the rows of a block
    columns: tuple = ("left",)  # alignment of the cells of each column of a block within it
    nmos_strips: tuple = ()  # diffusion strips, each a tuple of device names
    pmos_strips: tuple = ()
    fingers: dict = field(default_factory=dict)  # device: number of gates it is drawn with
    mim: bool = False  # one cap_mim_m3_1 drawn alone, its plates on two met2 pins

    @property
    def nets(self):
        connected = list(self.instances) + list(self.cell_instances)
        return sorted({net for instance in connected for net in instance.nets.values()})

    @property
    def drawable(self):
        """True for a cell with a layout: two rows of devices, a MIM capacitor, or placed cell instances."""
        return bool(self.nmos_row) or bool(self.edges) or self.mim

    def port(self, name):
        return next(port for port in self.ports if port.name == name)

    @property
    def supplies(self):
        return {port.direction: port.name for port in self.ports if port.direction in ("power", "ground")}

    @property
    def wells(self):
        """Nets of the cell that only hold the n-well of one instance."""
        return {instance.nets[instance.cell.supplies["power"]] for instance in self.cell_instances if instance.well}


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


def parse(text, source="<description>", sizes=None, library=None):
    """A Cell from the text of a description. sizes, {device: {"w": .., "l": ..}}, overrides the drawn sizes.

    library(name) returns the Cell of another description, for a cell that instantiates cells."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DescriptionError(f"{source}: not valid TOML: {error}") from None
    _keys(source, "top level", data, ("cell", "port"), ("device", "instance", "layout"))
    if "device" not in data and "instance" not in data:
        _fail(source, "top level", "needs devices or cell instances")
    if "instance" not in data and "layout" not in data:
        _fail(source, "top level", "missing layout")
    if "instance" in data and "device" in data and "layout" in data:
        _fail(source, "[layout]", "a drawn cell has either devices or cell instances, not both")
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

    if not isinstance(data.get("device", []), list) or ("device" in data and not data["device"]):
        _fail(source, "[[device]]", "needs at least one device")
    sizes = sizes or {}
    instances = []
    for index, entry in enumerate(data.get("device", [])):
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

    mim = "layout" in data and "instance" not in data and any(i.kind == "cap" for i in instances)
    if mim:
        _mim_cell(source, data["layout"], ports, instances)
        return Cell(name, tuple(ports), tuple(instances), (), (), source, mim=True)
    directions = [port.direction for port in ports]
    if directions.count("power") != 1 or directions.count("ground") != 1:
        _fail(source, "[[port]]", "needs exactly one power and one ground port")

    supplies = {p.direction: p.name for p in ports if p.direction in ("power", "ground")}
    cell_instances = _cell_instances(source, data.get("instance", []), library, supplies,
                                     {instance.name for instance in instances}, "layout" in data)

    used = {net for instance in instances + cell_instances for net in instance.nets.values()}
    for port in ports:
        if port.name not in used:
            _fail(source, f"port {port.name}", "no device connects to it")
    for instance in instances:
        if instance.kind != "mos":
            continue
        bulk = supplies["ground"] if instance.device.polarity == "n" else supplies["power"]
        if instance.nets["b"] != bulk:
            _fail(source, f"device {instance.name}", f"bulk must be {bulk}, the {'substrate' if bulk == supplies['ground'] else 'n-well'} tie")
    left_open = {instance.nets[port] for instance in cell_instances for port in instance.open}
    wells = {instance.nets[instance.cell.supplies["power"]]: instance.name for instance in cell_instances if instance.well}
    for net, owner in sorted(wells.items()):
        if net in {port.name for port in ports}:
            _fail(source, f"instance {owner}", f"well net {net} is a port of {name}, and a well net stays inside the block")
    for net in sorted(used - {port.name for port in ports}):
        count = sum(list(instance.nets.values()).count(net) for instance in instances + cell_instances)
        if net in left_open and count > 1:
            _fail(source, f"net {net}", "is the net of an open port and must not be used elsewhere")
        if net in wells and count > 1:
            _fail(source, f"net {net}", f"is the well net of {wells[net]} and must reach no other terminal")
        if net not in left_open and net not in wells and count < 2:
            _fail(source, f"net {net}", "reaches only one terminal")

    if "layout" not in data:
        return Cell(name, tuple(ports), tuple(instances), (), (), source, tuple(cell_instances))
    if cell_instances:
        edges, row_gap, columns = _block_layout(source, data["layout"], ports, cell_instances)
        return Cell(name, tuple(ports), tuple(instances), (), (), source, tuple(cell_instances), edges, row_gap,
                    columns)
    _keys(source, "[layout]", data["layout"], ("nmos", "pmos"), ("fingers",))
    strips = {}
    for row, polarity in (("nmos", "n"), ("pmos", "p")):
        entries = data["layout"][row]
        if not isinstance(entries, list) or not all(
                isinstance(item, str) or isinstance(item, list) and item and all(isinstance(n, str) for n in item)
                for item in entries):
            _fail(source, f"[layout] {row}", "must be a list of strips, each a device name or a list of them")
        strips[row] = tuple((item,) if isinstance(item, str) else tuple(item) for item in entries)
        order = [name for strip in strips[row] for name in strip]
        wanted = [i.name for i in instances if i.kind == "mos" and i.device.polarity == polarity]
        if sorted(order) != sorted(wanted):
            missing, extra = sorted(set(wanted) - set(order)), sorted(set(order) - set(wanted))
            _fail(source, f"[layout] {row}", f"must list each {polarity}MOS device once"
                  + (f"; missing {', '.join(missing)}" if missing else "") + (f"; not {polarity}MOS {', '.join(extra)}" if extra else "")
                  + ("; a device is listed twice" if len(order) != len(set(order)) else ""))
    fingers = data["layout"].get("fingers", {})
    if not isinstance(fingers, dict):
        _fail(source, "[layout] fingers", "must be a table of device = number of fingers")
    for device, count in fingers.items():
        if device not in {i.name for i in instances if i.kind == "mos"}:
            _fail(source, "[layout] fingers", f"no MOSFET {device}")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            _fail(source, "[layout] fingers", f"{device} needs a whole number of fingers from 1")
    rows = {row: tuple(name for strip in found for name in strip) for row, found in strips.items()}
    return Cell(name, tuple(ports), tuple(instances), rows["nmos"], rows["pmos"], source,
                nmos_strips=strips["nmos"], pmos_strips=strips["pmos"], fingers=dict(fingers))


def _mim_cell(source, table, ports, instances):
    """A cell of one MIM capacitor: its two plates are its only ports, both inout, and it has no supplies."""
    if len(instances) != 1 or instances[0].kind != "cap":
        mosfets = [i.name for i in instances if i.kind == "mos"]
        _fail(source, "[[device]]", "a MIM cell holds exactly one cap_mim_m3_1 and no MOSFET"
              + (f"; MOSFET {', '.join(mosfets)} must go in a strip cell" if mosfets else ""))
    _keys(source, "[layout]", table, ())
    capacitor = instances[0]
    if capacitor.nets["top"] == capacitor.nets["bottom"]:
        _fail(source, f"device {capacitor.name}", "top and bottom are one net")
    supplies = [port.name for port in ports if port.direction in ("power", "ground")]
    if supplies:
        _fail(source, f"port {supplies[0]}", "a MIM cell has no supply ports; its ports are the two plates")
    plates = sorted(capacitor.nets.values())
    if sorted(port.name for port in ports) != plates:
        _fail(source, "[[port]]", f"a MIM cell's ports are exactly its plates {' and '.join(plates)}")
    for port in ports:
        if port.direction != "inout":
            _fail(source, f"port {port.name}", f"a plate of a MIM cell is inout, not {port.direction}")


def _block_layout(source, table, ports, cell_instances):
    _keys(source, "[layout]", table, ("top", "bottom"), ("row_gap", "columns"))
    edges = {}
    for edge in EDGES:
        names = table[edge]
        if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
            _fail(source, f"[layout] {edge}", "must be a list of port names")
        for name in names:
            if name not in {port.name for port in ports}:
                _fail(source, f"[layout] {edge}", f"{name} is not a port")
            if name in edges:
                _fail(source, f"[layout] {edge}", f"port {name} is on more than one edge")
            edges[name] = edge
    missing = [port.name for port in ports if port.name not in edges]
    if missing:
        _fail(source, "[layout]", f"port {', '.join(missing)} has no edge (top or bottom)")
    row_gap = _size(source, "[layout] row_gap", table.get("row_gap", LEAST_ROW_GAP))
    if row_gap < LEAST_ROW_GAP:
        _fail(source, "[layout] row_gap", f"must be at least {LEAST_ROW_GAP} um")
    columns = table.get("columns", ["left"])
    if not isinstance(columns, list) or not columns or any(column not in ALIGNMENTS for column in columns):
        _fail(source, "[layout] columns", f"must list the alignment of each column, one of {', '.join(ALIGNMENTS)}")
    taken = {}
    for instance in cell_instances:
        if instance.column >= len(columns):
            _fail(source, f"instance {instance.name}", f"column {instance.column} is not among the {len(columns)} "
                  "columns of [layout]")
        key = (instance.row, instance.order)
        if key in taken:
            _fail(source, f"instance {instance.name}", f"row {instance.row} order {instance.order} is taken by {taken[key]}")
        taken[key] = instance.name
    return edges, _nm(source, "[layout] row_gap", row_gap), tuple(columns)


def _nm(source, where, microns):
    value = round(microns * 1000)
    if value % 5:
        _fail(source, where, f"{microns} um is off the 5 nm grid")
    return value


def _placement(source, where, entry, drawn):
    keys = ("row", "order", "mirror", "column", "shift")
    given = [key for key in keys if key in entry]
    if not drawn:
        if given:
            _fail(source, where, f"{', '.join(given)} place an instance, but the cell has no [layout]")
        return {}
    for key in ("row", "order", "column"):
        value = entry.get(key, 0 if key == "column" else None)
        if value is None:
            _fail(source, where, f"missing {key}, which a cell with a [layout] needs for every instance")
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            _fail(source, where, f"{key} must be a whole number from 0")
    mirror = entry.get("mirror", "")
    if mirror not in MIRRORS:
        _fail(source, where, f"mirror {mirror!r} is not one of {', '.join(repr(m) for m in MIRRORS)}")
    shift = _nm(source, f"{where} shift", _size(source, f"{where} shift", entry.get("shift", 0)))
    return {"row": entry["row"], "order": entry["order"], "mirror": mirror, "column": entry.get("column", 0),
            "shift": shift}


def _cell_instances(source, entries, library, supplies, device_names, drawn=False):
    if not isinstance(entries, list):
        _fail(source, "[[instance]]", "must be an array of tables")
    placed = []
    for index, entry in enumerate(entries):
        where = f"instance {entry.get('name', index + 1) if isinstance(entry, dict) else index + 1}"
        _keys(source, where, entry, ("name", "cell", "nets"), ("open", "row", "order", "mirror", "column", "shift", "well"))
        if not isinstance(entry["name"], str) or not re.fullmatch(r"[A-Z][A-Z0-9_]*", entry["name"]):
            _fail(source, where, "instance names are upper case letters, digits and _")
        if entry["name"] in device_names or entry["name"] in {i.name for i in placed}:
            _fail(source, where, "the name is taken by another device or instance")
        if library is None:
            _fail(source, where, f"no library to find cell {entry['cell']!r} in")
        try:
            child = library(entry["cell"])
        except DescriptionError as error:
            _fail(source, where, f"cell {entry['cell']!r}: {error}")
        if not isinstance(entry["nets"], dict):
            _fail(source, where, "nets must be a table of port = net")
        left_open = entry.get("open", [])
        if not isinstance(left_open, list) or not all(isinstance(port, str) for port in left_open):
            _fail(source, where, "open must be a list of port names")
        names = [port.name for port in child.ports]
        unknown = sorted((set(entry["nets"]) | set(left_open)) - set(names))
        if unknown:
            _fail(source, where, f"{child.name} has no port {', '.join(unknown)}")
        both = sorted(set(entry["nets"]) & set(left_open))
        if both:
            _fail(source, where, f"port {', '.join(both)} is both connected and open")
        missing = [port for port in names if port not in entry["nets"] and port not in left_open]
        if missing:
            _fail(source, where, f"port {', '.join(missing)} of {child.name} is left unconnected")
        for port in left_open:
            if child.port(port).direction != "output":
                _fail(source, where, f"port {port} of {child.name} is an {child.port(port).direction}, which must not be left open")
        nets = {port: _net(source, f"{where} {port}", entry["nets"][port]) for port in names if port in entry["nets"]}
        nets.update({port: f"{entry['name'].lower()}_{port}" for port in left_open})
        well = entry.get("well", False)
        if not isinstance(well, bool):
            _fail(source, where, "well must be true or false")
        if well and "power" not in child.supplies:
            _fail(source, where, f"well = true, but {child.name} has no power port to hold an n-well")
        if well and nets[child.supplies["power"]] == supplies["power"]:
            _fail(source, where, f"well = true puts {child.name}'s power port {child.supplies['power']} on a net of "
                  f"its own, not on {supplies['power']}, the block's power")
        for direction, net in child.supplies.items():
            if direction == "power" and well:
                continue
            if nets[net] != supplies[direction]:
                hint = " (or on a well net of its own, with well = true)" if direction == "power" else ""
                _fail(source, where, f"{child.name}'s {direction} port {net} must be on {supplies[direction]}{hint}")
        placed.append(CellInstance(entry["name"], child, nets, tuple(left_open), well=well,
                                   **_placement(source, where, entry, drawn)))
    return placed


def load(path, sizes=None, _within=()):
    """The Cell of a description file; cells it instantiates are read from the same folder."""
    path = Path(path)
    if not path.is_file():
        raise DescriptionError(f"{path}: no such cell description")
    if path.stem in _within:
        raise DescriptionError(f"{path}: instantiates itself through {' > '.join(_within)}")

    def library(name):
        if not isinstance(name, str) or not NET.fullmatch(name):
            raise DescriptionError(f"{name!r} is not a cell name")
        return load(path.parent / f"{name}.toml", None, (*_within, path.stem))

    return parse(path.read_text(), str(path), sizes, library)


def junctions(cell):
    """{device: text} with the ad, as, pd and ps of each MOSFET's drawn diffusion, and nf where it has fingers,
    for a cell drawn in strips; empty for any other cell."""
    if not cell.nmos_strips:
        return {}
    found = {}
    for name, (ad, as_, pd, ps) in drawn_strips.junctions(cell).items():
        fingers = cell.fingers.get(name, 1)
        found[name] = f" ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g}" + (f" nf={fingers}" if fingers > 1 else "")
    return found


def subcircuit(cell, suffixes=None, extra=()):
    """The cell's own subcircuit. Each drawn MOSFET carries its junctions unless suffixes gives {device: text} to
    follow its line instead, and extra gives lines to close the subcircuit with, as the stand-in adds them."""
    suffixes = junctions(cell) if suffixes is None else suffixes
    lines = [f".subckt {cell.name} {' '.join(port.name for port in cell.ports)}"]
    for instance in cell.instances:
        nets = instance.nets
        if instance.kind == "mos":
            line = instance.device.spice(instance.name, nets["d"], nets["g"], nets["s"], nets["b"])
        else:
            line = instance.device.spice(instance.name, nets["top"], nets["bottom"])
        lines.append(line + suffixes.get(instance.name, ""))
    lines += [instance.spice() for instance in cell.cell_instances]
    lines += list(extra)
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"


def children(cell):
    """Every cell that cell instantiates, at any depth, each once and ahead of the cells that use it."""
    found = {}
    for instance in cell.cell_instances:
        for child in (*children(instance.cell), instance.cell):
            found.setdefault(child.name, child)
    return list(found.values())


def spice(cell, alone=False):
    """The schematic, written from the description: the cell's subcircuit, after those of the cells it uses
    unless alone is set."""
    cells = [cell] if alone else [*children(cell), cell]
    return "".join(subcircuit(each) for each in cells)


def write_spice(path, folder):
    """Write the schematic of the description at path into folder as CELL.spice, and return that file."""
    cell = load(path)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{cell.name}.spice"
    target.write_text(spice(cell))
    return target

import re
from dataclasses import dataclass
from pathlib import Path

import numpy

CONDUCTANCES = ("gm", "gds", "gmbs", "gbd", "gbs")
TERMINALS = ("g", "d", "s", "b")
INTRINSIC = tuple(f"c{row}{column}" for row in TERMINALS for column in TERMINALS)
EXTRINSIC = ("cgso", "cgdo", "cgbo", "capbd", "capbs")
PARAMETERS = CONDUCTANCES + ("vds",) + INTRINSIC + EXTRINSIC
REAL_TOLERANCE = 1e-6   # largest |imag| / |lambda| still taken as a real eigenvalue

MOSFET = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)((?:\s+\w+=\S+)*)\s*$", re.I)
SETTING = re.compile(r"(\w+)=(\S+)")
CAPACITOR = re.compile(r"^(c\S+)\s+(\S+)\s+(\S+)\s+([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpa]?)f?\s*$", re.I)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "a": 1e-18}


class SolverError(RuntimeError):
    pass


# RAW FILES

class Vectors(dict):
    """{vector name: array} of one plot; names are lower case, and a name the plot lacks raises SolverError."""

    def __init__(self, source, plot, items):
        super().__init__(items)
        self.source = source
        self.plot = plot

    def __getitem__(self, name):
        name = name.lower()
        # ngspice writes a device parameter that is a voltage or a current as v(@...) or i(@...)
        candidates = [name] + ([f"v({name})", f"i({name})"] if name.startswith("@") else [])
        found = [candidate for candidate in candidates if candidate in self]
        if not found:
            raise SolverError(f"{self.source}: the plot '{self.plot}' has no vector {name}")
        if len(found) > 1:
            raise SolverError(f"{self.source}: the plot '{self.plot}' holds {' and '.join(found)}")
        return super().__getitem__(found[0])

    def scalar(self, name):
        values = self[name]
        if values.shape != (1,):
            raise SolverError(f"{self.source}: {name} has {values.size} points, not the one of an operating point")
        return values[0]


def _number(token, complex_values, source):
    try:
        if complex_values:
            real, imaginary = token.split(",")
            return complex(float(real), float(imaginary))
        return float(token)
    except ValueError:
        raise SolverError(f"{source}: {token!r} is not a number") from None


def _plot(text, source):
    head, found, values = text.partition("\nValues:\n")
    if not found:
        if "\nBinary:" in text:
            raise SolverError(f"{source}: binary raw file; the deck must set filetype=ascii before write")
        raise SolverError(f"{source}: no Values section, the file is truncated or not an ngspice raw file")
    head, found, variables = head.partition("\nVariables:\n")
    if not found:
        raise SolverError(f"{source}: no Variables section")
    header = {}
    for line in head.splitlines():
        key, colon, value = line.partition(":")
        if colon:
            header[key.strip().lower()] = value.strip()
    try:
        count, points = int(header["no. variables"]), int(header["no. points"])
        plot, flags = header["plotname"], header["flags"].split()
    except (KeyError, ValueError):
        raise SolverError(f"{source}: the header lacks Plotname, Flags or the variable and point counts") from None
    names = []
    for index, line in enumerate(variables.splitlines()):
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise SolverError(f"{source}: variable line {index} reads {line!r}")
        names.append(fields[1].lower())
    if len(names) != count:
        raise SolverError(f"{source}: {len(names)} variables listed, the header says {count}")

    tokens = values.split()
    if len(tokens) != points * (count + 1):
        raise SolverError(f"{source}: {len(tokens)} values where {points} points of {count} variables need "
                          f"{points * (count + 1)}, the file is truncated")
    complex_values = "complex" in flags
    table = numpy.empty((points, count), dtype=complex if complex_values else float)
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise SolverError(f"{source}: point {point} is numbered {row[0]!r}")
        table[point] = [_number(token, complex_values, source) for token in row[1:]]
    return Vectors(source, plot, {name: table[:, index] for index, name in enumerate(names)})


def read_raw(path):
    """The one plot of an ngspice ASCII raw file as {vector name: array}."""
    path = Path(path)
    if not path.is_file():
        raise SolverError(f"{path}: no raw file")
    text = path.read_text(errors="replace")
    if not text.startswith("Title:"):
        raise SolverError(f"{path}: not an ngspice raw file")
    pieces = re.split(r"\n(?=Title:)", text.rstrip("\n") + "\n")
    if len(pieces) != 1:
        raise SolverError(f"{path}: {len(pieces)} plots, the reader takes a file of one")
    return _plot(pieces[0], str(path))


# SUBCIRCUITS

@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    settings: dict

    def element(self, instance):
        """ngspice's name of the MOSFET inside the kit's subcircuit, in this instance."""
        return f"m.{instance}.{self.name}.m{self.model}".lower()

    def parameter(self, instance, name):
        return f"@{self.element(instance)}[{name}]"


@dataclass(frozen=True)
class Capacitor:
    name: str
    one: str
    other: str
    farads: float


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    devices: tuple
    capacitors: tuple = ()

    @property
    def internal_nodes(self):
        nodes = {}
        for device in self.devices:
            for node in (device.drain, device.gate, device.source, device.bulk):
                if node not in self.ports:
                    nodes.setdefault(node, len(nodes))
        for capacitor in self.capacitors:
            for node in (capacitor.one, capacitor.other):
                if node not in self.ports:
                    nodes.setdefault(node, len(nodes))
        return tuple(nodes)


def parse_subcircuit(text, name, source="<text>"):
    """The MOSFETs and capacitors of one subcircuit; any other line inside it raises."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)

    ports, devices, capacitors, inside = None, [], [], False
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name.lower():
            ports, inside = tuple(words[2:]), True
        elif not inside:
            continue
        elif words[0] == ".ends":
            return Subcircuit(name.lower(), ports, tuple(devices), tuple(capacitors))
        elif words[0].startswith("c"):
            found = CAPACITOR.match(line)
            if not found:
                raise SolverError(f"{source}: unparsed capacitor in {name}: {line}")
            one, other = found.group(2).lower(), found.group(3).lower()
            capacitors.append(Capacitor(found.group(1).lower(), one, other,
                                        float(found.group(4)) * SCALE[found.group(5).lower()]))
        else:
            found = MOSFET.match(line.lower())
            if not found:
                raise SolverError(f"{source}: unparsed line in {name}: {line}")
            settings = {}
            for key, value in SETTING.findall(found.group(7)):
                try:
                    settings[key] = float(value)
                except ValueError:
                    raise SolverError(f"{source}: {key}={value} of {found.group(1)} is not a plain number") from None
            if "w" not in settings or "l" not in settings:
                raise SolverError(f"{source}: {found.group(1)} has no w or l")
            devices.append(Device(*found.group(1, 2, 3, 4, 5, 6), settings))
    if ports is None:
        raise SolverError(f"{source}: no subcircuit {name}")
    raise SolverError(f"{source}: subcircuit {name} has no .ends")


def read_subcircuit(path, name):
    path = Path(path)
    if not path.is_file():
        raise SolverError(f"{path}: no netlist")
    return parse_subcircuit(path.read_text(), name, str(path))


def save_lines(subcircuit, instance, parameters=PARAMETERS):
    """.save lines for the node voltages and for every device parameter the solver reads."""
    lines = [".save all"]
    lines += [f".save {device.parameter(instance, name)}" for device in subcircuit.devices for name in parameters]
    return "\n".join(lines) + "\n"


# LATCH REGENERATION
# ngspice reports the BSIM4 intrinsic capacitances as cxy = dQx/dVy, so off-diagonal entries are mostly negative
# and every row and column sums to zero. They are given in the frame of the device's mode, with the electrical
# drain (the terminal at the higher voltage for an nfet) as d, the same as gm, gds and gmbs. The overlaps cgso,
# cgdo, cgbo and the junctions capbd, capbs, gbd, gbs are positive two-terminal values that stay with the
# physical terminals. AC runs at 1 MHz on one nfet_01v8_lvt and one pfet_01v8_lvt at tt, each forward and
# reversed, matched these stamps to 0.03 % with nrd = nrs = 0. With the kit's default nrd and nrs they differ by
# up to 4 % in strong inversion, because the drain and source resistances are not reported and are left out.

def _add(matrix, index, row, column, value):
    if row in index and column in index:
        matrix[index[row], index[column]] += value


def _branch(matrix, index, one, other, value):
    _add(matrix, index, one, one, value)
    _add(matrix, index, other, other, value)
    _add(matrix, index, one, other, -value)
    _add(matrix, index, other, one, -value)


def nodal_matrices(subcircuit, instance, vectors):
    """G and C of the instance's internal nodes at its operating point, ports and supplies taken as AC ground."""
    nodes = subcircuit.internal_nodes
    index = {node: position for position, node in enumerate(nodes)}
    conductance = numpy.zeros((len(nodes), len(nodes)))
    capacitance = numpy.zeros((len(nodes), len(nodes)))
    for device in subcircuit.devices:
        value = {name: vectors.scalar(device.parameter(instance, name)) for name in PARAMETERS}
        physical = {"g": device.gate, "d": device.drain, "s": device.source, "b": device.bulk}
        electrical = dict(physical)
        if value["vds"] < 0:
            electrical["d"], electrical["s"] = physical["s"], physical["d"]

        # channel
        drain, source = electrical["d"], electrical["s"]
        for column, slope in (("g", value["gm"]), ("d", value["gds"]), ("b", value["gmbs"])):
            _add(conductance, index, drain, electrical[column], slope)
            _add(conductance, index, source, electrical[column], -slope)
        total = value["gm"] + value["gds"] + value["gmbs"]
        _add(conductance, index, drain, source, -total)
        _add(conductance, index, source, source, total)
        for row in TERMINALS:
            for column in TERMINALS:
                _add(capacitance, index, electrical[row], electrical[column], value[f"c{row}{column}"])

        # overlaps and junctions
        _branch(conductance, index, physical["b"], physical["d"], value["gbd"])
        _branch(conductance, index, physical["b"], physical["s"], value["gbs"])
        _branch(capacitance, index, physical["g"], physical["s"], value["cgso"])
        _branch(capacitance, index, physical["g"], physical["d"], value["cgdo"])
        _branch(capacitance, index, physical["g"], physical["b"], value["cgbo"])
        _branch(capacitance, index, physical["b"], physical["d"], value["capbd"])
        _branch(capacitance, index, physical["b"], physical["s"], value["capbs"])
    for capacitor in subcircuit.capacitors:
        _branch(capacitance, index, capacitor.one, capacitor.other, capacitor.farads)
    return nodes, conductance, capacitance


def regenerative_rate(matrix):
    """The greatest positive real eigenvalue of the state matrix, the growth rate of the regenerative mode."""
    eigenvalues = numpy.linalg.eigvals(numpy.asarray(matrix, dtype=float))
    real = [value.real for value in eigenvalues
            if abs(value.imag) <= REAL_TOLERANCE * abs(value) and value.real > 0]
    if not real:
        raise SolverError(f"no positive real eigenvalue among {numpy.sort_complex(eigenvalues)}")
    return max(real)


def latch_tau_s(subcircuit, instance, vectors):
    """1/lambda of the regenerative eigenvalue of -C^-1 G."""
    _, conductance, capacitance = nodal_matrices(subcircuit, instance, vectors)
    if numpy.linalg.cond(capacitance) > 1e12:
        raise SolverError("the capacitance matrix is singular, a node carries no capacitance")
    return 1 / regenerative_rate(-numpy.linalg.solve(capacitance, conductance))


# TRIP POINT

def trip_point_v(gate_v, drain_a, transconductance_s, bias_a):
    """Gate voltage at which the drain current equals the bias, from a cubic Hermite interpolation of ln(id).

    The slope at each point is gm/id, the derivative of ln(id) along the sweep."""
    gate_v, drain_a, transconductance_s = (numpy.asarray(values, dtype=float).ravel()
                                          for values in (gate_v, drain_a, transconductance_s))
    if not gate_v.size == drain_a.size == transconductance_s.size or gate_v.size < 2:
        raise SolverError("a trip point needs at least two points of gate voltage, id and gm, of equal count")
    if not (numpy.all(numpy.isfinite(gate_v)) and numpy.all(numpy.isfinite(drain_a))
            and numpy.all(numpy.isfinite(transconductance_s)) and numpy.isfinite(bias_a)):
        raise SolverError("a trip point needs finite gate voltages, currents, gm and bias")
    if bias_a <= 0 or numpy.any(numpy.diff(gate_v) <= 0):
        raise SolverError("the bias must be positive and the gate voltage rising")
    above = drain_a >= bias_a
    crossings = numpy.flatnonzero(~above[:-1] & above[1:])
    if crossings.size != 1 or numpy.any(above[:crossings[0] + 1]) or not numpy.all(above[crossings[0] + 1:]):
        raise SolverError(f"the sweep from {gate_v[0]:g} V to {gate_v[-1]:g} V does not cross {bias_a:g} A once")
    first = crossings[0]
    pair = slice(first, first + 2)
    if numpy.any(drain_a[pair] <= 0) or numpy.any(transconductance_s[pair] <= 0):
        raise SolverError(f"id or gm is not positive beside {gate_v[first]:g} V")

    step = gate_v[first + 1] - gate_v[first]
    low, high = numpy.log(drain_a[pair])
    low_slope, high_slope = step * transconductance_s[pair] / drain_a[pair]
    cubic = [2 * low + low_slope - 2 * high + high_slope,
             -3 * low - 2 * low_slope + 3 * high - high_slope,
             low_slope,
             low - numpy.log(bias_a)]
    roots = [root.real for root in numpy.roots(cubic)
             if abs(root.imag) < 1e-9 and -1e-9 <= root.real <= 1 + 1e-9]
    if not roots or max(roots) - min(roots) > 1e-6:
        raise SolverError(f"the interpolation beside {gate_v[first]:g} V gives the roots {roots}")
    return gate_v[first] + step * min(max(roots[0], 0.0), 1.0)

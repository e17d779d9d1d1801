from thorn_timer import description, kit
from thorn_timer.layout import primitives as p

# DENSE STYLE
# A drain or source is the least contacted extent at the end of a strip, half of a contacted diffusion
# shared with a neighbour on the same net, or half of an uncontacted one between two gates in series.
OUTER = (p.LICON_GATE_SPACE + p.LICON + p.LICON_DIFF_ENCLOSURE) / 1000  # um from gate to diffusion end
SHARED = (2 * p.LICON_GATE_SPACE + p.LICON) / 1000  # um between two gates, contacted
SERIES = 0.21  # um between two gates, uncontacted (poly.2)
CELL_WIRING = 3.0  # fF
ROUTE_LAYER = "met2"
ROUTE_WIDTH = p.METAL_WIDTH / 1000
LEAF_PITCH = 300 / 16  # um, one comparator of a 300 um row


def _terminal_count(cell):
    """How many device terminals, gates included, and ports touch each net."""
    count = {}
    for instance in cell.instances:
        for terminal, net in instance.nets.items():
            if terminal != "b":
                count[net] = count.get(net, 0) + 1
    for port in cell.ports:
        count[port.name] = count.get(port.name, 0) + 1
    return count


def diffusions(cell):
    """{device: {"d": kind, "s": kind}} with kind "outer", "shared" or "series", for the devices of each row in
    their [layout] order. A device shares a diffusion with its neighbour when both touch the same net there, and
    is flipped to do so where it can."""
    found = {}
    count = _terminal_count(cell)
    devices = {instance.name: instance for instance in cell.instances}
    for row in (cell.nmos_row, cell.pmos_row):
        left_net = None
        for index, name in enumerate(row):
            nets = devices[name].nets
            ends = {"d": nets["d"], "s": nets["s"]}
            following = devices[row[index + 1]].nets if index + 1 < len(row) else None
            after = {following["d"], following["s"]} if following else set()
            if left_net is not None and left_net in ends.values():
                left = "d" if ends["d"] == left_net else "s"
            elif ends["d"] in after and ends["s"] not in after:
                left = "s"
            else:
                left = "d"
            right = "s" if left == "d" else "d"
            kinds = {left: "outer", right: "outer"}
            if left_net is not None and ends[left] == left_net:
                kinds[left] = found[row[index - 1]]["shared_right"]
            if ends[right] in after:
                # Two terminals and nothing else on the net need no contact between the gates
                kinds[right] = "series" if count[ends[right]] == 2 else "shared"
                left_net = ends[right]
            else:
                left_net = None
            found[name] = {**kinds, "shared_right": kinds[right]}
    return {name: {"d": kinds["d"], "s": kinds["s"]} for name, kinds in found.items()}


def junction(width, kind):
    """(area in um2, perimeter in um) of one drain or source, the gate edge included in the perimeter as the
    models' permod = 1 takes it."""
    if kind == "outer":
        return width * OUTER, 2 * (width + OUTER)
    length = {"shared": SHARED, "series": SERIES}[kind]
    return width * length / 2, width + length


def junctions(cell):
    """{device: (ad, as, pd, ps)} in um2 and um."""
    kinds = diffusions(cell)
    found = {}
    for instance in cell.instances:
        if instance.kind != "mos":
            continue
        drain = junction(instance.device.w, kinds[instance.name]["d"])
        source = junction(instance.device.w, kinds[instance.name]["s"])
        found[instance.name] = (drain[0], source[0], drain[1], source[1])
    return found


def wired_nets(cell):
    """Nets inside a cell of devices that carry wiring: every net but the supplies, the inputs, whose wire is
    counted at the cell that drives them, and a node between two gates in series, which has no wire."""
    kinds = diffusions(cell)
    series = set()
    for instance in cell.instances:
        for terminal in ("d", "s"):
            if kinds.get(instance.name, {}).get(terminal) == "series":
                series.add(instance.nets[terminal])
    inputs = {port.name for port in cell.ports if port.direction in ("input", "power", "ground")}
    return [net for net in cell.nets if net not in inputs and net not in series]


def route_capacitance(length):
    """fF of a met2 route of length um."""
    return length * kit.wire_capacitance("sky130A", ROUTE_LAYER, ROUTE_WIDTH)


def _subcircuit(cell, routes):
    ground = cell.supplies["ground"]
    suffixes = {name: f" ad={ad:.4g} as={as_:.4g} pd={pd:.4g} ps={ps:.4g}"
                for name, (ad, as_, pd, ps) in junctions(cell).items()} if cell.instances else {}
    extra = [f"cw_{net} {net} {ground} {CELL_WIRING:g}f" for net in wired_nets(cell)] if cell.instances else []
    extra += [f"cr_{net} {net} {ground} {route_capacitance(length):.4g}f" for net, length in routes.items()]
    return description.subcircuit(cell, suffixes, extra)


def spice(cell, routes=None):
    """The stand-in schematic of cell and the cells it uses. routes gives {net: length in um} of the cell's own
    nets between its instances."""
    routes = routes or {}
    unknown = sorted(set(routes) - set(cell.nets))
    if unknown:
        raise description.DescriptionError(f"{cell.name} has no net {', '.join(unknown)} to carry a route")
    header = ["* Stand-in parasitics: dense-style junctions, cell wiring and floorplan routes, written by",
              "* thorn_timer/standin.py"]
    body = [_subcircuit(each, {}) for each in description.children(cell)] + [_subcircuit(cell, routes)]
    return "\n".join(header) + "\n" + "".join(body)


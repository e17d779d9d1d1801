from thorn_timer import description, kit
from thorn_timer.layout import primitives as p
from thorn_timer.layout import strips

CELL_WIRING = 3.0  # fF
ROUTE_LAYER = "met2"
ROUTE_WIDTH = p.METAL_WIDTH / 1000
LEAF_PITCH = 300 / 16  # um, one comparator of a 300 um row


def wired_nets(cell):
    """Nets inside a cell of devices that carry wiring: every net but the supplies, the inputs, whose wire is
    counted at the cell that drives them, and a node between two gates in series with no contact, which has
    no wire."""
    contacted = {}
    for row in ("n", "p"):
        for strip in strips.strips(cell, row):
            for item in strip.items:
                if isinstance(item, strips.Diffusion):
                    contacted[item.net] = contacted.get(item.net, False) or item.contacted
    inputs = {port.name for port in cell.ports if port.direction in ("input", "power", "ground")}
    return [net for net in cell.nets if net not in inputs and contacted.get(net, True)]


def route_capacitance(length):
    """fF of a met2 route of length um."""
    return length * kit.wire_capacitance("sky130A", ROUTE_LAYER, ROUTE_WIDTH)


def _subcircuit(cell, routes):
    suffixes = description.junctions(cell)
    if cell.mim:
        return description.subcircuit(cell, suffixes)
    ground = cell.supplies["ground"]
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
    header = ["* Stand-in parasitics: drawn junctions, cell wiring and floorplan routes, written by",
              "* thorn_timer/standin.py"]
    body = [_subcircuit(each, {}) for each in description.children(cell)] + [_subcircuit(cell, routes)]
    return "\n".join(header) + "\n" + "".join(body)


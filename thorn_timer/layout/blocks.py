from dataclasses import dataclass, field

from thorn_timer.layout import mim
from thorn_timer.layout import primitives as p
from thorn_timer.layout import rows

# Child cells leave met3 and met4 free, so routes run over them.
COLUMN_PITCH = 680  # met3 columns
TRACK_PITCH = 680  # met4 tracks
TRUNK_HALF = 150
SPACE = {"met1": 140, "met2": 140, "met3": 300, "met4": 300,
         "via": p.VIA_SPACE, "via2": p.VIA2_SPACE, "via3": p.VIA3_SPACE}
LEAST_LENGTH = 900  # a lone 300 nm wide piece of met3 or met4 holds the least area of 0.24 um2
CELL_GAP = 1100  # n-wells of neighbouring cells stay 1.27 um apart
MARGIN = 2000
PIN_LENGTH = 800
VIA2_MET2 = (p.VIA2 + 2 * p.VIA2_ENCLOSURE[1], p.VIA2 + 2 * p.VIA2_ENCLOSURE[0])  # long side along the pin
VIA2_MET3 = p.VIA2 + 2 * p.MET3_VIA2_ENCLOSURE
VIA3_MET3 = (p.VIA3 + 2 * p.VIA3_ENCLOSURE[0], p.VIA3 + 2 * p.VIA3_ENCLOSURE[1])  # long side along the branch
VIA3_MET4 = p.VIA3 + 2 * p.MET4_VIA3_ENCLOSURE
BRANCH_HALF = VIA2_MET3 // 2  # as wide as the via2 pad, so no notch opens between two vias of one branch
REACH = 190  # a branch or spine runs this far past its outermost via
SIDE_REACH = VIA2_MET2[0] // 2  # a via2 stays this far inside the ends of a met2 pin
RAIL_REACH = 250
WIDE = 3000  # a side from which m3.3cd and m4.5ab ask for the wider spacing
WIDE_SPACE = 400


class RouteError(ValueError):
    pass


@dataclass
class Placed:
    name: str
    cell: object
    drawn: object
    x: int
    y: int
    mirror: str
    row: int

    @property
    def box(self):
        return (self.x, self.y, self.x + self.drawn.width, self.y + self.drawn.height)

    def place(self, box):
        """A box of the child's drawing in the block's coordinates."""
        x0, y0, x1, y1 = box
        if "y" in self.mirror:
            x0, x1 = self.drawn.width - x1, self.drawn.width - x0
        if "x" in self.mirror:
            y0, y1 = self.drawn.height - y1, self.drawn.height - y0
        return (x0 + self.x, y0 + self.y, x1 + self.x, y1 + self.y)


@dataclass
class Terminal:
    net: str
    owner: str  # instance.port, or the block's port at an edge
    layer: str  # met1 rail, met2 pin, or "edge"
    low: int  # columns from low to high may reach it
    high: int
    y: int
    row: object  # the instance's row, or "top" and "bottom" for an edge
    access: int = None  # the column held for it
    avoid: frozenset = frozenset()  # columns held for the other pins of its cell


@dataclass
class Block:
    shapes: p.Shapes
    width: int
    height: int
    placed: list
    pins: dict  # port: (layer, box)
    wires: list = field(default_factory=list)  # (layer, box, net) of everything routed
    rails: dict = field(default_factory=dict)  # empty, since a block carries its supplies on edge pins
    tracks: dict = field(default_factory=dict)
    trunks: dict = field(default_factory=dict)  # net: [(y, x0, x1)]
    branches: dict = field(default_factory=dict)  # net: {owner: (x, y_pin, y_track)}


def draw_child(cell, cache):
    if not cell.drawable:
        raise RouteError(f"cell {cell.name} has no [layout], so no block can place it")
    if cell.name not in cache:
        if cell.cell_instances:
            cache[cell.name] = draw(cell, cache)
        elif cell.mim:
            cache[cell.name] = mim.draw(cell)
        else:
            cache[cell.name] = rows.draw(cell)
    return cache[cell.name]


def keep_out(layer, box, capm):
    """The box that a child's met3 or met4 shape keeps routes out of. A MIM's bottom plate keeps every met3
    that does not touch it 1.2 um away (capm.2b_a), and a shape 3 um wide keeps 0.4 um."""
    grow = 0
    if layer == "met3" and any(_overlap(box, plate) for plate in capm):
        grow = mim.PLATE_SPACE - SPACE[layer]
    elif min(box[2] - box[0], box[3] - box[1]) >= WIDE:
        grow = WIDE_SPACE - SPACE[layer]
    return (box[0] - grow, box[1] - grow, box[2] + grow, box[3] + grow)


def _overlap(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


# PLACEMENT
def place(cell, cache):
    """Rows stacked upward, each as tall as its tallest cell. In a row the cells of each column are packed in
    order and aligned within the column, which is as wide as its widest row and any shift needs."""
    drawn = {i.name: draw_child(i.cell, cache) for i in cell.cell_instances}
    groups = {}
    for instance in sorted(cell.cell_instances, key=lambda i: i.order):
        groups.setdefault((instance.row, instance.column), []).append(instance)

    def span(members):
        return sum(drawn[i.name].width for i in members) + CELL_GAP * (len(members) - 1)

    def needed(members, alignment):
        grow = max(abs(i.shift) for i in members)
        return span(members) + grow * (2 if alignment == "center" else 1)

    widths = [max((needed(members, alignment) for (_, c), members in groups.items() if c == column), default=0)
              for column, alignment in enumerate(cell.columns)]
    starts = [MARGIN]
    for width in widths[:-1]:
        starts.append(starts[-1] + width + CELL_GAP)

    placed, y = [], MARGIN
    for row in sorted({i.row for i in cell.cell_instances}):
        for column, alignment in enumerate(cell.columns):
            members = groups.get((row, column), [])
            free = widths[column] - span(members)
            x = starts[column] + {"left": 0, "center": free // 2, "right": free}[alignment]
            if alignment == "left":
                x += max([-i.shift for i in members if i.shift < 0], default=0)
            if alignment == "right":
                x -= max([i.shift for i in members if i.shift > 0], default=0)
            x = p.snap(x)
            for instance in members:
                placed.append(Placed(instance.name, instance, drawn[instance.name], x + instance.shift, y,
                                     instance.mirror, row))
                x += drawn[instance.name].width + CELL_GAP
        y += max(drawn[i.name].height for i in cell.cell_instances if i.row == row) + cell.row_gap
    return placed


def _child_pins(placed):
    """(layer, box, net) of every port pin of every child, in the block's coordinates."""
    found = []
    for item in placed:
        nets = item.cell.nets
        for port in item.cell.cell.ports:
            if port.name in item.cell.open:
                continue
            if port.name in item.drawn.rails:
                found.append(("met1", item.place(item.drawn.rails[port.name]), nets[port.name], item, port.name))
            elif isinstance(item.drawn, Block) and port.name in item.drawn.pins:
                layer, box = item.drawn.pins[port.name]
                found.append((layer, item.place(box), nets[port.name], item, port.name))
            elif port.name in item.drawn.tracks:
                found.append(("met2", item.place(item.drawn.tracks[port.name]), nets[port.name], item, port.name))
            else:
                raise RouteError(f"net {nets[port.name]}: port {port.name} of {item.name} has no pin to route to")
    return found


# SHORTS
def shorts(wires):
    """The first pair of shapes of different nets on one layer that touch or lie closer than its spacing, or None.

    wires holds (layer, box, net, owner). A net of None is metal of a child that no routed net owns, and two
    shapes of one child are never compared, since the child's own checks cover them."""
    by_layer = {}
    for layer, box, net, owner in wires:
        by_layer.setdefault(layer, []).append((box, net, owner))
    for layer, items in sorted(by_layer.items()):
        if layer not in SPACE:
            raise RouteError(f"no spacing rule for {layer}, so its shapes cannot be checked for shorts")
        space = SPACE[layer]
        items.sort(key=lambda item: item[0][0])
        active = []
        for box, net, owner in items:
            active = [other for other in active if other[0][2] + space > box[0]]
            for other, other_net, other_owner in active:
                if owner == other_owner and owner != "route":
                    continue
                if net is not None and net == other_net:
                    continue
                if other[1] < box[3] + space and box[1] < other[3] + space:
                    return layer, box, net, other, other_net
            active.append((box, net, owner))
    return None


def _refuse_shorts(wires, where):
    found = shorts(wires)
    if found:
        layer, box, net, other, other_net = found
        names = " and ".join(f"net {n}" if n is not None else "a child's own metal" for n in sorted(
            (net, other_net), key=lambda n: (n is None, n or "")))
        raise RouteError(f"{names} would short on {layer} near ({box[0] / 1000:g}, {box[1] / 1000:g}) um {where}")


# ROUTING GRID
class Grid:
    def __init__(self, width, height):
        self.width, self.height = width, height
        self.columns = [MARGIN // 2 + i * COLUMN_PITCH for i in range((width - MARGIN) // COLUMN_PITCH + 1)]
        self.tracks = [MARGIN // 2 + j * TRACK_PITCH for j in range((height - MARGIN) // TRACK_PITCH + 1)]
        self.used = {"met3": {}, "met4": {}}  # layer: {column or track position: [(low, high, net)]}

    def free(self, layer, position, low, high, net):
        space = SPACE[layer]
        return all(other == net or high + space <= a or b + space <= low
                   for a, b, other in self.used[layer].get(position, ()))

    def take(self, layer, position, low, high, net):
        self.used[layer].setdefault(position, []).append((low, high, net))

    def block(self, layer, box):
        """Mark what a child draws on met3 or met4 as taken by no net."""
        if layer == "met3":
            for x in self.columns:
                if x + VIA2_MET3 // 2 + SPACE["met3"] > box[0] and box[2] + SPACE["met3"] > x - VIA2_MET3 // 2:
                    self.take("met3", x, box[1], box[3], None)
        else:
            for y in self.tracks:
                if y + VIA3_MET4 // 2 + SPACE["met4"] > box[1] and box[3] + SPACE["met4"] > y - VIA3_MET4 // 2:
                    self.take("met4", y, box[0], box[2], None)


def _span(low, high, reach):
    low, high = low - reach, high + reach
    if high - low < LEAST_LENGTH:
        grow = p.snap((LEAST_LENGTH - (high - low)) / 2) + p.GRID
        low, high = low - grow, high + grow
    return low, high


def _branch(terminal, y_track, grid):
    """The met3 interval of a branch from a terminal to a trunk at y_track."""
    if terminal.layer == "edge":
        return (0, y_track + REACH) if terminal.row == "bottom" else (y_track - REACH, grid.height)
    return _span(min(terminal.y, y_track), max(terminal.y, y_track), REACH)


def _columns_for(terminal, grid, prefer):
    found = [x for x in grid.columns if terminal.low <= x <= terminal.high]
    return sorted(found, key=lambda x: (x != terminal.access, x in terminal.avoid, abs(x - prefer), x))


def _try_cluster(net, terminals, y_track, grid, spine=None):
    """Columns for each terminal and the trunk on y_track, or None if something is taken."""
    centre = sum((t.low + t.high) // 2 for t in terminals if t.layer != "edge") // max(
        1, sum(t.layer != "edge" for t in terminals))
    if spine is not None:
        centre = spine
    chosen = []
    for terminal in terminals:
        low, high = _branch(terminal, y_track, grid)
        for x in _columns_for(terminal, grid, centre):
            if grid.free("met3", x, low, high, net):
                chosen.append((terminal, x, low, high))
                break
        else:
            return None
    xs = [x for _, x, _, _ in chosen] + ([spine] if spine is not None else [])
    trunk = _span(min(xs), max(xs), VIA3_MET4 // 2)
    if not grid.free("met4", y_track, *trunk, net):
        return None
    return chosen, trunk


def _tracks_by_cost(terminals, grid):
    ys = [t.y for t in terminals if t.layer != "edge"]
    middle = sorted(ys)[len(ys) // 2] if ys else grid.height // 2
    return sorted(grid.tracks, key=lambda y: (sum(abs(t.y - y) for t in terminals if t.layer != "edge"),
                                              abs(y - middle), y))


def _route_cluster(net, terminals, grid, spine=None):
    for y_track in _tracks_by_cost(terminals, grid):
        found = _try_cluster(net, terminals, y_track, grid, spine)
        if found:
            return y_track, found
    return None


def _commit(net, y_track, found, grid, block):
    chosen, trunk = found
    for terminal, x, low, high in chosen:
        grid.take("met3", x, low, high, net)
        block.branches.setdefault(net, {})[terminal.owner] = (x, terminal.y, y_track)
    grid.take("met4", y_track, *trunk, net)
    block.trunks.setdefault(net, []).append((y_track, *trunk))
    return y_track, chosen, trunk


def route_net(net, terminals, grid, block):
    rows_reached = sorted({t.row for t in terminals if t.layer != "edge"})
    if len(rows_reached) <= 2:
        found = _route_cluster(net, terminals, grid)
        if found is not None:
            return [_commit(net, *found, grid, block)]
        if len(rows_reached) < 2:
            raise RouteError(f"net {net}: no free track and columns reach its {len(terminals)} pins")

    clusters = []
    for row in rows_reached:
        members = [t for t in terminals if t.row == row]
        if row == rows_reached[0]:
            members += [t for t in terminals if t.row == "bottom"]
        if row == rows_reached[-1]:
            members += [t for t in terminals if t.row == "top"]
        clusters.append(members)
    everything = [t for t in terminals if t.layer != "edge"]
    middle = sum((t.low + t.high) // 2 for t in everything) // len(everything)
    for spine in sorted(grid.columns, key=lambda x: (abs(x - middle), x)):
        routed = []
        for members in clusters:
            found = _route_cluster(net, members, grid, spine)
            if found is None:
                break
            routed.append(found)
        else:
            ys = [y for y, _ in routed]
            low, high = _span(min(ys), max(ys), REACH)
            if grid.free("met3", spine, low, high, net):
                committed = [_commit(net, y, found, grid, block) for y, found in routed]
                grid.take("met3", spine, low, high, net)
                block.branches[net][f"spine of {net}"] = (spine, min(ys), max(ys))
                return committed
    raise RouteError(f"net {net}: no single trunk reaches its {len(terminals)} pins, and no spine column joins "
                     f"trunks in its {len(clusters)} rows")


def _draw_net(net, committed, block):
    wires = block.wires
    for y_track, chosen, (trunk_low, trunk_high) in committed:
        wires.append(("met4", (trunk_low, y_track - TRUNK_HALF, trunk_high, y_track + TRUNK_HALF), net))
        for terminal, x, low, high in chosen:
            if terminal.layer == "edge":
                pin = (x - BRANCH_HALF, 0, x + BRANCH_HALF, PIN_LENGTH) if terminal.row == "bottom" else (
                    x - BRANCH_HALF, block.height - PIN_LENGTH, x + BRANCH_HALF, block.height)
                block.pins[net] = ("met3", pin)
                wires.append(("met3", pin, net))
                low, high = (PIN_LENGTH, high) if terminal.row == "bottom" else (low, block.height - PIN_LENGTH)
            wires.append(("met3", (x - BRANCH_HALF, low, x + BRANCH_HALF, high), net))
            wires.append(("via3", p.centred_box(x, y_track, p.VIA3, p.VIA3), net))
            wires.append(("met3", p.centred_box(x, y_track, *VIA3_MET3), net))
            wires.append(("met4", p.centred_box(x, y_track, VIA3_MET4, VIA3_MET4), net))
            if terminal.layer == "edge":
                continue
            wires.append(("via2", p.centred_box(x, terminal.y, p.VIA2, p.VIA2), net))
            wires.append(("met2", p.centred_box(x, terminal.y, *VIA2_MET2), net))
            wires.append(("met3", p.centred_box(x, terminal.y, VIA2_MET3, VIA2_MET3), net))
            if terminal.layer == "met1":
                wires.append(("via", p.centred_box(x, terminal.y, p.VIA, p.VIA), net))
    spine = block.branches[net].get(f"spine of {net}")
    if spine:
        x, low, high = spine
        for y in {y for y, _, _ in block.trunks[net]}:
            wires.append(("via3", p.centred_box(x, y, p.VIA3, p.VIA3), net))
            wires.append(("met3", p.centred_box(x, y, *VIA3_MET3), net))
            wires.append(("met4", p.centred_box(x, y, VIA3_MET4, VIA3_MET4), net))
        low, high = _span(low, high, REACH)
        wires.append(("met3", (x - BRANCH_HALF, low, x + BRANCH_HALF, high), net))


# DRAWING
def draw(cell, cache=None):
    """Place a cell's instances, route its nets, and return the Block with its shapes and pins."""
    cache = {} if cache is None else cache
    placed = place(cell, cache)
    width = max(item.box[2] for item in placed) + MARGIN
    height = max(item.box[3] for item in placed) + MARGIN
    block = Block(p.Shapes(), width, height, placed, {})
    grid = Grid(width, height)

    # PINS AND OBSTRUCTIONS
    pins = _child_pins(placed)
    obstructions, kept = [], []
    for item in placed:
        own = {box for layer, box, _, owner, _ in pins if owner is item}
        capm = [item.place(box) for box in item.drawn.shapes.rects.get("capm", [])]
        for layer in ("met2", "met3", "met4"):
            for box in item.drawn.shapes.rects.get(layer, []):
                placed_box = item.place(box)
                if placed_box not in own:
                    obstructions.append((layer, placed_box, None, item.name))
                    if layer in ("met3", "met4"):
                        grown = keep_out(layer, placed_box, capm)
                        grid.block(layer, grown)
                        if grown != placed_box:
                            kept.append((layer, grown, None, "keep-out"))
    _refuse_shorts([(layer, box, net, item.name) for layer, box, net, item, _ in pins], "where the placed cells meet")
    for row in {item.row for item in placed}:
        members = sorted((item for item in placed if item.row == row), key=lambda item: item.x)
        for left, right in zip(members, members[1:]):
            if right.x < left.box[2] + CELL_GAP:
                raise RouteError(f"{right.name} starts {(right.x - left.box[2]) / 1000:g} um from {left.name} in row "
                                 f"{row}, closer than the {CELL_GAP / 1000:g} um gap between cells")

    # TERMINALS
    terminals = {}
    for layer, box, net, item, port in pins:
        owner = f"{item.name}.{port}"
        y = (box[1] + box[3]) // 2
        if layer == "met1":
            terminal = Terminal(net, owner, layer, box[0] + RAIL_REACH, box[2] - RAIL_REACH, y, item.row)
        elif layer == "met2":
            terminal = Terminal(net, owner, layer, box[0] + SIDE_REACH, box[2] - SIDE_REACH, y, item.row)
        else:
            raise RouteError(f"net {net}: the pin of {owner} is on {layer}, which the router does not land on yet")
        terminals.setdefault(net, []).append(terminal)
    for port in cell.ports:
        edge = cell.edges[port.name]
        terminals.setdefault(port.name, []).append(Terminal(port.name, port.name, "edge", MARGIN, width - MARGIN,
                                                            0 if edge == "bottom" else height, edge))
    # A well net only holds the n-well of one child, so it is left unrouted.
    for net in cell.wells:
        terminals.pop(net, None)
    for net, found in terminals.items():
        if len(found) < 2:
            raise RouteError(f"net {net}: only {found[0].owner} reaches it")

    # PIN ACCESS
    # Each met2 pin of a child gets a column of its own among those that reach it, the narrowest pins first,
    # and holds it against other nets. Two pins of one cell 440 nm apart can never share a column.
    by_owner = {}
    for found in terminals.values():
        for terminal in found:
            if terminal.layer == "met2":
                by_owner.setdefault(terminal.owner.split(".")[0], []).append(terminal)
    for members in by_owner.values():
        taken = set()
        for terminal in sorted(members, key=lambda t: (t.high - t.low, t.owner)):
            options = _columns_for(terminal, grid, (terminal.low + terminal.high) // 2)
            if not options:
                raise RouteError(f"net {terminal.net}: the pin of {terminal.owner} reaches no met3 column")
            free = [x for x in options if x not in taken] or options
            terminal.access = free[0]
            taken.add(free[0])
            grid.take("met3", free[0], terminal.y - VIA2_MET3 // 2, terminal.y + VIA2_MET3 // 2, terminal.net)
    held = {owner: frozenset(t.access for t in members) for owner, members in by_owner.items()}
    for found in terminals.values():
        for terminal in found:
            if terminal.layer != "edge":
                terminal.avoid = held.get(terminal.owner.split(".")[0], frozenset()) - {terminal.access}

    # ROUTES
    supplies = set(cell.supplies.values())
    order = sorted(terminals, key=lambda net: (net not in supplies, -len({t.row for t in terminals[net]}),
                                               -len(terminals[net]), net))
    drawn_nets = {}
    for net in order:
        drawn_nets[net] = route_net(net, terminals[net], grid, block)
    for net in order:
        _draw_net(net, drawn_nets[net], block)

    # PORT PINS
    for port in cell.ports:
        layer, box = block.pins[port.name]
        block.shapes.pin(layer, port.name, box)

    # NET NAMES
    # Every net between the children is named on its own metal, so the extracted netlist keeps the names that
    # benches probe inside the block, such as the root's inputs.
    ports = {port.name for port in cell.ports}
    for net in order:
        if net in ports or net in supplies:
            continue
        layer, box = next((layer, box) for wanted in ("met4", "met3") for layer, box, owner in block.wires
                          if owner == net and layer == wanted)
        block.shapes.names.append((layer, net, (box[0] + box[2]) // 2, (box[1] + box[3]) // 2))

    routed = [(layer, box, net, "route") for layer, box, net in block.wires]
    _refuse_shorts(routed + obstructions + [(layer, box, net, item.name) for layer, box, net, item, _ in pins],
                   "after routing")
    _refuse_shorts(routed + kept, "after routing, against the wider spacing of a plate or a wide shape")
    for layer, box, _ in block.wires:
        block.shapes.add(layer, *box)
    block.shapes.add("boundary", 0, 0, width, height)
    return block


def wire_length(block, net, source, sink):
    """Length in nm along a net from one pin to another: both branches and the trunk between their columns."""
    branches = block.branches[net]
    (x0, y0, t0), (x1, y1, t1) = branches[source], branches[sink]
    if t0 != t1:
        spine = branches[f"spine of {net}"]
        return abs(y0 - t0) + abs(x0 - spine[0]) + abs(t0 - t1) + abs(spine[0] - x1) + abs(y1 - t1)
    return abs(y0 - t0) + abs(x0 - x1) + abs(y1 - t1)

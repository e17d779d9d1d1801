from dataclasses import dataclass

from thorn_timer.layout import primitives as p

# DIFFUSION LENGTHS (nm, along the strip)
OUTER = p.LICON_GATE_SPACE + p.LICON + p.LICON_DIFF_ENCLOSURE  # gate edge to the end of the strip
INNER = 2 * p.LICON_GATE_SPACE + p.LICON  # between two gates of one width
POLY_DIFF_SPACE = 75  # a narrow gate's end cap to the wider diffusion beside it
DIFF_BEYOND_GATE = 250  # poly.7
# Between gates of unequal width the diffusion steps down. The step keeps the narrow gate's end cap clear of the
# wide part, and the contacts sit beside the wider gate where the whole width is drawn.
STEPPED = POLY_DIFF_SPACE + p.LICON_DIFF_END + p.LICON + p.LICON_GATE_SPACE
STRIP_SPACE = 270  # diff to diff


class StripError(ValueError):
    pass


@dataclass(frozen=True)
class Gate:
    device: str
    finger: int
    net: str
    w: int  # nm of this finger
    l: int


@dataclass(frozen=True)
class Diffusion:
    net: str
    length: int  # nm along the strip
    contacted: bool
    devices: tuple  # (device, terminal) of the gates on either side


@dataclass(frozen=True)
class Strip:
    items: tuple  # Diffusion, Gate, Diffusion, ... Gate, Diffusion

    @property
    def gates(self):
        return [item for item in self.items if isinstance(item, Gate)]

    @property
    def length(self):
        return sum(item.l if isinstance(item, Gate) else item.length for item in self.items)


def _sides(instance, count, flipped):
    """The nets along a device of count fingers, left to right. An even count has its drain inside."""
    first, second = ("d", "s") if flipped else ("s", "d")
    if count % 2 == 0:
        first, second = "s", "d"
    nets = [instance.nets[first if index % 2 == 0 else second] for index in range(count + 1)]
    terminals = [first if index % 2 == 0 else second for index in range(count + 1)]
    return nets, terminals


def _orientations(instance, count):
    found = [_sides(instance, count, False)]
    if count % 2:
        found.append(_sides(instance, count, True))
    return found


def _path(names, instances, fingers, in_order):
    """Orientations that join every device of names end to end, each once, or None. in_order keeps the order of
    names; otherwise any order is tried (an Euler path over the strip's shared nodes)."""
    def walk(left, right):
        if not left:
            return []
        for name in left[:1] if in_order else left:
            for nets, terminals in _orientations(instances[name], fingers.get(name, 1)):
                if right is not None and nets[0] != right:
                    continue
                rest = walk([other for other in left if other != name], nets[-1])
                if rest is not None:
                    return [(name, nets, terminals)] + rest
        return None
    return walk(list(names), None)


def order(names, instances, fingers):
    """The devices of one strip with their nets left to right: the order given where it joins end to end, else
    the first path over the strip's shared nodes."""
    for name in names:
        if name not in instances:
            raise StripError(f"strip {', '.join(names)}: no device {name}")
    if len(set(names)) != len(names):
        raise StripError(f"strip {', '.join(names)}: a device is listed twice")
    found = _path(names, instances, fingers, True) or _path(names, instances, fingers, False)
    if found is None:
        raise StripError(f"devices {', '.join(names)} cannot stand in one strip: no order shares a diffusion "
                         "between each pair of neighbours")
    return found


def connections(cell):
    """How many device terminals, gates included, and ports touch each net."""
    count = {}
    for instance in cell.instances:
        for terminal, net in instance.nets.items():
            if terminal != "b":
                count[net] = count.get(net, 0) + 1
    for port in cell.ports:
        count[port.name] = count.get(port.name, 0) + 1
    return count


def build(cell, names):
    """The Strip of the devices in names, in the order of order()."""
    instances = {instance.name: instance for instance in cell.instances}
    fingers = cell.fingers
    count = connections(cell)
    pieces = order(names, instances, fingers)
    gates, nets, owners = [], [], []
    for index, (name, along, terminals) in enumerate(pieces):
        instance = instances[name]
        many = fingers.get(name, 1)
        width = p.nm(instance.device.w) // many
        if width * many != p.nm(instance.device.w) or width % p.GRID:
            raise StripError(f"{name}: {instance.device.w} um does not split into {many} fingers on the "
                             f"{p.GRID} nm grid")
        if width < p.LICON + 2 * p.LICON_DIFF_END:
            raise StripError(f"{name}: a finger of {width} nm cannot hold a contact")
        gates += [Gate(name, finger, instance.nets["g"], width, p.nm(instance.device.l)) for finger in range(many)]
        if index:
            owners[-1].append((name, terminals[0]))
        else:
            nets.append(along[0])
            owners.append([(name, terminals[0])])
        for net, terminal in zip(along[1:], terminals[1:]):
            nets.append(net)
            owners.append([(name, terminal)])
    items = []
    for index, net in enumerate(nets):
        left = gates[index - 1] if index > 0 else None
        right = gates[index] if index < len(gates) else None
        outer = left is None or right is None
        if outer:
            length = OUTER
        elif left.w == right.w:
            length = INNER
        else:
            length = STEPPED
        devices = tuple(owners[index])
        # A node reached by exactly the two gates beside it needs no contact
        alone = not outer and count.get(net, 0) == len(devices) and len({d for d, _ in devices}) == 2 \
            and net not in {port.name for port in cell.ports}
        items.append(Diffusion(net, length, not alone, devices))
        if right is not None:
            items.append(right)
    return Strip(tuple(items))


def strips(cell, row):
    """The Strips of a cell's "n" or "p" row."""
    return [build(cell, names) for names in (cell.nmos_strips if row == "n" else cell.pmos_strips)]


# DIFFUSION OUTLINE
def outline(strip, index):
    """Rectangles (x0, x1, w) of the diffusion at items[index], x from its start along the strip and w from the
    edge at which the strip's gates are aligned. Between gates of unequal width the wide part keeps the narrow
    gate's end cap POLY_DIFF_SPACE away."""
    item = strip.items[index]
    left = strip.items[index - 1] if index > 0 else None
    right = strip.items[index + 1] if index + 1 < len(strip.items) else None
    widths = [gate.w for gate in (left, right) if gate is not None]
    wide, narrow = max(widths), min(widths)
    if left is None or right is None or wide == narrow:
        return [(0, item.length, wide)]
    if right.w > left.w:
        return [(0, item.length, narrow), (POLY_DIFF_SPACE, item.length, wide)]
    return [(0, item.length, narrow), (0, item.length - POLY_DIFF_SPACE, wide)]


# JUNCTIONS
def _region(strip, index):
    """(area in nm2, perimeter in nm) of the diffusion at items[index], whole, from the rectangles it is drawn
    with. Each rectangle starts at the aligned edge, so the union is the widest one and what the others add
    beyond it along the strip, and its perimeter is that of the bounding box."""
    pieces = outline(strip, index)
    widest = max(pieces, key=lambda piece: piece[2])
    area = (widest[1] - widest[0]) * widest[2]
    for x0, x1, w in pieces:
        if w < widest[2]:
            area += ((x1 - x0) - (widest[1] - widest[0])) * w
    length = strip.items[index].length
    return area, 2 * (widest[2] + length)


def junctions(cell):
    """{device: (ad, as, pd, ps)} in um2 and um, from the drawn strips. A diffusion between two devices is split
    evenly between them, and one between two fingers of a device is counted once for it."""
    totals = {instance.name: {"d": [0, 0], "s": [0, 0]} for instance in cell.instances if instance.kind == "mos"}
    for row in ("n", "p"):
        for strip in strips(cell, row):
            for index, item in enumerate(strip.items):
                if not isinstance(item, Diffusion):
                    continue
                area, perimeter = _region(strip, index)
                share = {}
                for device, terminal in item.devices:
                    share[(device, terminal)] = share.get((device, terminal), 0) + 1
                parts = len(item.devices)
                for (device, terminal), times in share.items():
                    totals[device][terminal][0] += area * times / parts
                    totals[device][terminal][1] += perimeter * times / parts
    return {name: (t["d"][0] / 1e6, t["s"][0] / 1e6, t["d"][1] / 1e3, t["s"][1] / 1e3) for name, t in totals.items()}

from dataclasses import dataclass, field

from thorn_timer.layout import primitives as p
from thorn_timer.layout import strips as s

# The cell is a p-tap and vss rail, the nMOS strips with their tops aligned, a channel of li1 tracks, the pMOS
# strips with their bottoms aligned, and an n-tap and vdd rail. Gates reach their track in poly and take a poly
# contact on it. A diffusion reaches its track in li1 where nothing else lies between, and on met1 elsewhere.
TAP_BOTTOM = 200
CONTACT_END = 60  # licon.5c, met at the ends of a column since a step may leave 0.04 um at its side
TAP_HEIGHT = 410
EDGE = 400  # cell edge to the first diffusion
TRACK_PITCH = 340
TRACK_HALF = p.LICON // 2
FIRST_TRACK = 295  # n diffusion to the nearest track's centre, for li1 and poly contact spacing
LAST_TRACK = 320  # p diffusion to the nearest track's centre, with a poly contact 0.11 um from psdm
LEAST_TRACKS = 2  # keeps the lvtn of the two rows 0.38 um apart
PAD_X = p.LICON // 2 + p.POLY_LICON_ENCLOSURE[0]  # poly around a gate contact
PAD_Y = p.LICON // 2 + p.POLY_LICON_ENCLOSURE[1]
TRACK_END = p.LICON // 2 + p.LI_END  # li1 beyond the outermost contact of a track
RISER_HALF = p.MCON // 2 + p.MET1_MCON_ENCLOSURE[0]  # met1 from a diffusion to its track
RISER_END = p.MCON // 2 + p.MET1_MCON_ENCLOSURE[1]
VIA_PAD = 320  # met1 and met2 around a pin's via, over its mcon
PIN_LENGTH = 1800  # holds a via2 on two or more met3 columns of a block above, at a 680 nm pitch
SHORT_PIN = 1100  # the least that still reaches one met3 column
GROWN_PIN = 2500  # a pin grows toward this length where its neighbours leave room
PIN_WIDTH = p.VIA + 2 * p.VIA_ENCLOSURE[0]
PIN_GAP = 300  # between pins on neighbouring tracks, with room for the block's via2 pads
SPACE = {"poly": 210, "li": 170, "met1": 140, "mcon": 190, "met2": 140}
FAR = 10 ** 9
MOST_TRACKS = 60
SHIFT_STEP = 40
SHIFTS = 25
WIDENING = 200  # nm added at a time to a cell too narrow for its pins
MOST_WIDENING = 4000
PIN_MARGIN = 300


class RouteError(ValueError):
    pass


class PinError(RouteError):
    pass


@dataclass
class Drawn:
    shapes: p.Shapes
    width: int
    height: int
    tracks: dict = field(default_factory=dict)  # port: its met2 pin
    rails: dict = field(default_factory=dict)  # supply: its met1 rail
    channel: dict = field(default_factory=dict)  # net: track index


@dataclass
class Terminal:
    net: str
    row: str  # "n" below the channel, "p" above it
    x: int
    kind: str  # "gate" or "column"
    half: int  # half the poly width of a gate
    licons: tuple = ()  # y of a column's contacts, relative to its diffusion edge nearest the channel
    supply: bool = False  # a column that also reaches the rail


# STRIPS IN A ROW
def place_row(cell, row, start):
    """The terminals of a row's strips laid left to right from x = start, and their drawing, as
    (terminals, diffusions, gates): diffusion rectangles (x0, x1, w from the channel edge) and gates
    (x0, x1, w, net)."""
    terminals, diffusions, gates = [], [], []
    supply = cell.supplies["ground" if row == "n" else "power"]
    other = cell.supplies["power" if row == "n" else "ground"]
    x = start
    for strip in s.strips(cell, row):
        items = strip.items
        for index, item in enumerate(items):
            if isinstance(item, s.Gate):
                gates.append((x, x + item.l, item.w, item.net, item.device))
                terminals.append(Terminal(item.net, row, x + item.l // 2, "gate", item.l // 2))
                diffusions.append((x, x + item.l, item.w))
                x += item.l
                continue
            left = items[index - 1] if index > 0 else None
            right = items[index + 1] if index + 1 < len(items) else None
            x0, x1 = x, x + item.length
            pieces = s.outline(strip, index)
            wide = max(w for _, _, w in pieces)
            if left is None:
                column = x0 + p.LICON_DIFF_ENCLOSURE + p.LICON // 2
            elif right is None:
                column = x1 - p.LICON_DIFF_ENCLOSURE - p.LICON // 2
            elif left.w == right.w:
                column = (x0 + x1) // 2
            elif right.w > left.w:
                column = x1 - p.LICON_GATE_SPACE - p.LICON // 2
            else:
                column = x0 + p.LICON_GATE_SPACE + p.LICON // 2
            diffusions += [(x0 + a, x0 + b, w) for a, b, w in pieces]
            if item.net == other:
                raise RouteError(f"{', '.join(d for d, _ in item.devices)}: a {row}MOS diffusion on {other} "
                                 "cannot reach its rail")
            if item.contacted:
                licons = tuple(p.cut_centres(CONTACT_END, wide - CONTACT_END, p.LICON, p.LICON_SPACE))
                terminals.append(Terminal(item.net, row, column, "column", 0, licons, item.net == supply))
            x = x1
        x += s.STRIP_SPACE
    return terminals, diffusions, gates, x - s.STRIP_SPACE


# CHANNEL SHAPES
def _track_y(index):
    return FIRST_TRACK + index * TRACK_PITCH


def _shapes(net, terminals, track, riser=True):
    """Shapes of a net on a track, {layer: [(x0, y0, x1, y1)]}, y from the nMOS edge of the channel. Verticals
    run on toward their row without end, so a track can be chosen before the channel's height is known."""
    y = _track_y(track)
    xs = [t.x for t in terminals]
    if not xs:
        return {}
    found = {"li": [(min(xs) - TRACK_END, y - TRACK_HALF, max(xs) + TRACK_END, y + TRACK_HALF)], "poly": [], "met1": []}
    for t in terminals:
        if t.kind == "gate":
            low, high = (-FAR, y + PAD_Y) if t.row == "n" else (y - PAD_Y, FAR)
            found["poly"].append((t.x - t.half, low, t.x + t.half, high))
            found["poly"].append((t.x - max(t.half, PAD_X), y - PAD_Y, t.x + max(t.half, PAD_X), y + PAD_Y))
        elif riser:
            low, high = (-FAR, y + RISER_END) if t.row == "n" else (y - RISER_END, FAR)
            found["met1"].append((t.x - RISER_HALF, low, t.x + RISER_HALF, high))
    return found


def _near(a, b, space):
    return a[0] - space < b[2] and b[0] - space < a[2] and a[1] - space < b[3] and b[1] - space < a[3]


def _clash(one, other):
    return any(_near(a, b, SPACE[layer]) for layer in one for a in one[layer] for b in other.get(layer, ()))


def _below(nets, terminals):
    """{net: nets that must take a higher track}: an nMOS vertical of one net beside a pMOS vertical of another."""
    above = {net: set() for net in nets}
    for net in nets:
        low = _shapes(net, [t for t in terminals[net] if t.row == "n"], 0)
        for other in nets:
            if _real(other) == _real(net):
                continue
            high = _shapes(other, [t for t in terminals[other] if t.row == "p"], 0)
            for layer in ("poly", "met1"):
                if any(a[0] - SPACE[layer] < b[2] and b[0] - SPACE[layer] < a[2]
                       for a in low.get(layer, ()) for b in high.get(layer, ())):
                    above[net].add(other)
    return above


def _real(key):
    return key.split("/")[0]


def _split(key, terminals):
    """Route a net's pMOS terminals on a track of their own, joined to the rest by a met1 jumper at one of its
    columns, or where no other column stands near."""
    found = terminals.pop(key)
    low = [t for t in found if t.row == "n"]
    high = [t for t in found if t.row == "p"]
    middle = p.snap((min(t.x for t in found) + max(t.x for t in found)) / 2)
    others = [t.x for k, ts in terminals.items() if _real(k) != _real(key) for t in ts if t.kind != "gate"]
    space = 2 * RISER_HALF + SPACE["met1"]
    own = [t.x for t in found if t.kind == "column"]
    places = sorted(set(own) | set(range(middle - 4000, middle + 4000, 10)), key=lambda x: (x not in own, abs(x - middle)))
    free = [x for x in places if all(abs(x - other) >= space for other in others)]
    if not free:
        raise RouteError(f"net {_real(key)}: no place for a jumper between its two tracks")
    x = free[0]
    terminals[key] = low + [Terminal(_real(key), "p", x, "jumper", 0)]
    terminals[f"{_real(key)}/p"] = high + [Terminal(_real(key), "n", x, "jumper", 0)]
    return f"{_real(key)}/p"


def assign(terminals):
    """{key: track index}: nets in order of the vertical constraints, each on the lowest track where its
    shapes keep their spacing to those already placed. A net caught in a cycle of constraints is split in two,
    its pMOS terminals on a track above its nMOS terminals. terminals is changed to match."""
    for _ in range(len(terminals) + 1):
        try:
            return _assign(terminals)
        except _Cycle as cycle:
            split = [key for key in cycle.keys if "/" not in key
                     and {t.row for t in terminals[key] if t.kind != "jumper"} == {"n", "p"}]
            if not split:
                raise RouteError(f"nets {', '.join(cycle.keys)} each need a track above another's, in a cycle") from None
            key = max(split, key=lambda k: (cycle.weight[k], k))
            _split(key, terminals)
    raise RouteError("splitting nets did not end the cycles of track constraints")


class _Cycle(Exception):
    def __init__(self, keys, weight):
        super().__init__(keys)
        self.keys, self.weight = keys, weight


def _assign(terminals):
    nets = sorted(terminals)
    above = _below(nets, terminals)
    for key in nets:
        if "/" in key:
            above[_real(key)].add(key)
    waiting = {net: sum(net in above[other] for other in nets) for net in nets}
    left = {net: min(t.x for t in terminals[net]) for net in nets}
    tracks, placed, least = {}, {}, {net: 0 for net in nets}
    while len(tracks) < len(nets):
        ready = [net for net in nets if net not in tracks and waiting[net] == 0]
        if not ready:
            stuck = sorted(net for net in nets if net not in tracks)
            weight = {net: len(above[net] & set(stuck)) + sum(net in above[o] for o in stuck) for net in stuck}
            raise _Cycle(stuck, weight)
        net = min(ready, key=lambda n: (left[n], n))
        for track in range(least[net], MOST_TRACKS):
            shapes = _shapes(net, terminals[net], track)
            if not any(_clash(shapes, other) for key, other in placed.items() if _real(key) != _real(net)):
                break
        else:
            raise RouteError(f"net {net}: no track up to {MOST_TRACKS} keeps its spacing")
        tracks[net], placed[net] = track, shapes
        for other in above[net]:
            waiting[other] -= 1
            least[other] = max(least[other], track + 1)
    return tracks


# DRAWING
def draw(cell, shift=None):
    """Draw a cell in strips. shift moves the pMOS row right by that many nm; without it the shift that needs the
    fewest tracks is taken."""
    if not cell.nmos_strips or not cell.pmos_strips:
        raise RouteError(f"{cell.name} needs at least one nMOS and one pMOS device for its two rows")
    instances = {i.name: i for i in cell.instances}
    for row in (cell.nmos_row, cell.pmos_row):
        if len({instances[name].device.thick for name in row}) > 1 or any(instances[n].device.native for n in row):
            raise RouteError(f"{cell.name} mixes oxides or holds a native device in one row, which shares one lvtn")
    shifts = range(0, SHIFTS * SHIFT_STEP, SHIFT_STEP) if shift is None else (shift,)
    tried = []
    for each in shifts:
        for extra in range(0, MOST_WIDENING, WIDENING):
            try:
                tried.append(_layout(cell, each, extra))
                break
            except PinError as error:
                last = error
            except RouteError as error:
                last = error
                break
    if not tried:
        raise last
    return min(tried, key=lambda d: (d.width * d.height, d.height))


def _layout(cell, shift, extra):
    ground, power = cell.supplies["ground"], cell.supplies["power"]
    shapes = p.Shapes()
    n_terminals, n_diffusions, n_gates, n_end = place_row(cell, "n", EDGE)
    p_terminals, p_diffusions, p_gates, p_end = place_row(cell, "p", EDGE + shift)
    width = max(n_end, p_end, SHORT_PIN + 2 * PIN_MARGIN) + EDGE + extra
    n_height = max(w for _, _, w in n_diffusions)
    p_height = max(w for _, _, w in p_diffusions)

    # NETS IN THE CHANNEL
    # A gate on a supply reaches it through the nearest column of that supply in the gate's row.
    terminals = {}
    everything = n_terminals + p_terminals
    for t in everything:
        if t.kind == "gate" or not t.supply:
            terminals.setdefault(t.net, []).append(t)
    for net in (ground, power):
        if net in terminals:
            gates = [t for t in terminals[net] if t.kind == "gate"]
            columns = [t for t in everything if t.supply and t.net == net]
            if not columns:
                raise RouteError(f"a gate on {net} finds no diffusion on {net} to reach it")
            for gate in gates:
                nearest = min(columns, key=lambda c: (c.row != gate.row, abs(c.x - gate.x)))
                if nearest not in terminals[net]:
                    terminals[net].append(nearest)
    ports = [port.name for port in cell.ports if port.direction not in ("power", "ground")]
    for port in ports:
        if port not in terminals:
            raise RouteError(f"port {port} reaches no gate or contacted diffusion")
    tracks = assign(terminals)
    count = max(LEAST_TRACKS, max(tracks.values()) + 1)

    # HEIGHTS
    n_bottom = TAP_BOTTOM + TAP_HEIGHT + p.DIFF_TAP_SPACE
    n_top = n_bottom + n_height
    p_bottom = n_top + _track_y(count - 1) + LAST_TRACK
    p_top = p_bottom + p_height
    ntap = p_top + p.DIFF_TAP_SPACE
    height = ntap + TAP_HEIGHT + TAP_BOTTOM

    def y_of(track):
        return n_top + _track_y(track)

    # TAPS, WELL AND IMPLANTS
    _, vss_rail, _ = p.tap_strip(shapes, "p", 300, width - 300, TAP_BOTTOM, TAP_HEIGHT)
    _, vdd_rail, _ = p.tap_strip(shapes, "n", 300, width - 300, ntap, TAP_HEIGHT)
    shapes.add("nwell", 120, p_bottom - p.NWELL_ENCLOSURE, width - 120, ntap + TAP_HEIGHT + p.NWELL_ENCLOSURE)
    for row, found, low, high in (("n", n_diffusions, n_top - n_height, n_top), ("p", p_diffusions, p_bottom, p_top)):
        box = (min(d[0] for d in found), low, max(d[1] for d in found), high)
        shapes.around("nsdm" if row == "n" else "psdm", box, p.IMPLANT_ENCLOSURE)
        if not any(i.device.thick for i in cell.instances if i.kind == "mos"):
            shapes.around("lvtn", box, p.LVTN_ENCLOSURE)

    # DIFFUSION AND GATES
    for x0, x1, w in n_diffusions:
        shapes.add("diff", x0, n_top - w, x1, n_top)
    for x0, x1, w in p_diffusions:
        shapes.add("diff", x0, p_bottom, x1, p_bottom + w)
    pads, contacts = {}, {}
    for row, gates in (("n", n_gates), ("p", p_gates)):
        for x0, x1, w, net, _ in gates:
            y = y_of(tracks[f"{net}/p" if row == "p" and f"{net}/p" in tracks else net])
            centre = (x0 + x1) // 2
            if row == "n":
                shapes.add("poly", x0, n_top - w - p.POLY_ENDCAP, x1, y + PAD_Y)
            else:
                shapes.add("poly", x0, y - PAD_Y, x1, p_bottom + w + p.POLY_ENDCAP)
            licon = p.centred_box(centre, y, p.LICON, p.LICON)
            shapes.around("poly", licon, *p.POLY_LICON_ENCLOSURE)
            # A gate beside a contact of its own net on the track shares that contact through the poly bridge below
            if all(abs(other - centre) >= p.LICON + p.LICON_SPACE for other in contacts.get((net, y), ())):
                shapes.add("licon", *licon)
                contacts.setdefault((net, y), []).append(centre)
            pads.setdefault((net, y), []).append((min(x0, licon[0] - PAD_X + p.LICON // 2), max(x1, licon[2] + PAD_X - p.LICON // 2)))
    # Poly contacts of one net side by side on a track are joined, since a gap under the spacing rule would fail
    for (net, y), found in pads.items():
        found.sort()
        for (a0, a1), (b0, b1) in zip(found, found[1:]):
            if 0 < b0 - a1 < SPACE["poly"]:
                shapes.add("poly", a1, y - PAD_Y, b0, y + PAD_Y)
    if tracks:
        reach = p.LICON // 2 + p.NPC_ENCLOSURE
        shapes.add("npc", 120, y_of(0) - reach, width - 120, y_of(count - 1) + reach)

    # TRACKS
    li_shapes = {}
    for net, found in terminals.items():
        xs = [t.x for t in found]
        y = y_of(tracks[net])
        li_shapes[net] = [shapes.add("li", min(xs) - TRACK_END, y - TRACK_HALF, max(xs) + TRACK_END, y + TRACK_HALF)]

    # COLUMNS
    risers, mcons = {}, []
    for t in everything:
        if t.kind != "column":
            continue
        base = n_top if t.row == "n" else p_bottom
        sign = -1 if t.row == "n" else 1
        ys = [base + sign * offset for offset in t.licons]
        for y in ys:
            shapes.add("licon", *p.centred_box(t.x, y, p.LICON, p.LICON))
        near, far = ys[0], ys[-1]
        li_low, li_high = sorted((near - sign * (p.LICON // 2 + p.LI_END), far + sign * (p.LICON // 2 + p.LI_END)))
        if t.supply:
            rail = vss_rail if t.row == "n" else vdd_rail
            if t.row == "n":
                li_low = rail[1]
            else:
                li_high = rail[3]
        shapes.add("li", t.x - p.LICON // 2, li_low, t.x + p.LICON // 2, li_high)
    for key, found in terminals.items():
        for t in found:
            if t.kind != "column":
                continue
            y = y_of(tracks[key])
            base = n_top if t.row == "n" else p_bottom
            near = base + (-1 if t.row == "n" else 1) * t.licons[0]
            stub = (t.x - p.LICON // 2, min(near, y), t.x + p.LICON // 2, max(near, y))
            if all(not _near(stub, box, SPACE["li"]) for other, boxes in li_shapes.items() if _real(other) != t.net
                   for box in boxes):
                li_shapes[key].append(shapes.add("li", *stub))
                continue
            _riser(shapes, risers, mcons, t.net, t.x, near, y)
    for key, found in terminals.items():
        if "/" in key:
            x = next(t.x for t in found if t.kind == "jumper")
            low, high = sorted((y_of(tracks[_real(key)]), y_of(tracks[key])))
            # Neighbouring tracks are too close for an mcon on each, and nothing lies between them in li1
            if high - low < p.MCON + SPACE["mcon"]:
                li_shapes[key].append(shapes.add("li", x - p.LICON // 2, low, x + p.LICON // 2, high))
            else:
                _riser(shapes, risers, mcons, _real(key), x, low, high)
    _join_landings(shapes, risers, tracks, y_of)

    # PINS
    pins = _pins(ports, terminals, tracks, y_of, risers, mcons, li_shapes, width, shapes)

    # NET NAMES
    for net, boxes in li_shapes.items():
        if "/" not in net and net not in ports and net not in (ground, power):
            box = boxes[0]
            shapes.names.append(("li", net, (box[0] + box[2]) // 2, (box[1] + box[3]) // 2))

    for port in cell.ports:
        if port.name == ground:
            shapes.pin("met1", port.name, vss_rail)
        elif port.name == power:
            shapes.pin("met1", port.name, vdd_rail)
        else:
            shapes.pin("met2", port.name, pins[port.name])
    shapes.add("boundary", 0, 0, width, height)
    return Drawn(shapes, width, height, pins, {ground: vss_rail, power: vdd_rail}, tracks)


def _riser(shapes, risers, mcons, net, x, start, end):
    """met1 from one mcon to another. Where an mcon of the net already lies closer than the mcon spacing, the
    riser lands on it with a met1 bar instead of a cut of its own."""
    low, high = sorted((start, end))
    risers.setdefault(net, []).append(shapes.add("met1", x - RISER_HALF, low - RISER_END, x + RISER_HALF, high + RISER_END))
    for centre in (start, end):
        cut = p.centred_box(x, centre, p.MCON, p.MCON)
        close = [box for other, box in mcons if _near(cut, box, SPACE["mcon"])]
        if not close:
            mcons.append((net, shapes.add("mcon", *cut)))
            continue
        if any(other != net for other, box in mcons if box in close):
            raise RouteError(f"net {net}: its mcon at ({x / 1000:g}, {centre / 1000:g}) um lies too close to another net's")
        box = close[0]
        bar = (min(box[0], cut[0]) - p.MET1_MCON_ENCLOSURE[0], centre - RISER_END,
               max(box[2], cut[2]) + p.MET1_MCON_ENCLOSURE[0], centre + RISER_END)
        risers[net].append(shapes.add("met1", *bar))


def _join_landings(shapes, risers, tracks, y_of):
    """Fill a gap under the met1 spacing between two risers of one net."""
    for net, boxes in risers.items():
        boxes.sort()
        for a, b in zip(boxes, boxes[1:]):
            gap = b[0] - a[2]
            low, high = max(a[1], b[1]), min(a[3], b[3])
            if 0 < gap < SPACE["met1"] and high > low:
                shapes.add("met1", a[2], low, b[0], high)


def _pins(ports, terminals, tracks, y_of, risers, mcons, li_shapes, width, shapes):
    """A met2 pin for each port over a via and an mcon on its track, where the met1 pad keeps its spacing. The
    track's li1 is drawn on to the via where it lies beyond the net's terminals."""
    placed, windows = {}, []
    met1 = [(net, box) for net, boxes in risers.items() for box in boxes]
    for port in sorted(ports, key=lambda name: (max(t.x for t in terminals[name]) - min(t.x for t in terminals[name]), name)):
        xs = [t.x for t in terminals[port]]
        y = y_of(tracks[port])
        low, high = min(xs), max(xs)
        reach = range(PIN_MARGIN + VIA_PAD // 2, width - PIN_MARGIN - VIA_PAD // 2, 50)
        candidates = sorted(set(xs) | set(reach), key=lambda x: (max(low - x, x - high, 0), abs(x - (low + high) // 2)))
        best = None
        for length in (PIN_LENGTH, SHORT_PIN):
            for x in candidates:
                pad = p.centred_box(x, y, VIA_PAD, VIA_PAD)
                if any(_near(pad, box, SPACE["met1"]) and (net != port or not _touch(pad, box)) for net, box in met1):
                    continue
                cut = p.centred_box(x, y, p.MCON, p.MCON)
                if any(_near(cut, box, SPACE["mcon"]) and box != cut for _, box in mcons):
                    continue
                track = (min(low, x) - TRACK_END, y - TRACK_HALF, max(high, x) + TRACK_END, y + TRACK_HALF)
                if any(_near(track, box, SPACE["li"]) for net, boxes in li_shapes.items() if _real(net) != port for box in boxes):
                    continue
                x0 = min(max(x - length // 2, PIN_MARGIN), width - PIN_MARGIN - length)
                window = (max(x0, PIN_MARGIN), y - PIN_WIDTH // 2, min(x0 + length, width - PIN_MARGIN), y + PIN_WIDTH // 2)
                if window[0] > x - VIA_PAD // 2 or window[2] < x + VIA_PAD // 2:
                    continue
                if any(_near(window, other, PIN_GAP) for other in windows):
                    continue
                overlap = sum(max(0, min(window[2], o[2]) - max(window[0], o[0])) for o in windows)
                if best is None or overlap < best[0]:
                    best = (overlap, x, window, pad, cut, track)
                if overlap == 0:
                    break
            if best is not None:
                break
        if best is None:
            raise PinError(f"port {port}: no place on its track holds a pin clear of the other nets")
        _, x, window, pad, cut, track = best
        if not low <= x <= high:
            li_shapes[port].append(shapes.add("li", *track))
        if all(box != cut for _, box in mcons):
            mcons.append((port, shapes.add("mcon", *cut)))
        met1.append((port, shapes.add("met1", *pad)))
        shapes.add("via", *p.centred_box(x, y, p.VIA, p.VIA))
        placed[port] = window
        windows.append(window)

    # Each pin then grows along its track as far as the pins beside it allow, so a block above finds more met3
    # columns that reach it.
    for port in sorted(placed):
        window = placed[port]
        others = [w for name, w in placed.items() if name != port and _near(window, (0, w[1], width, w[3]), PIN_GAP)]
        left = max([w[2] + PIN_GAP for w in others if w[2] <= window[0]] + [PIN_MARGIN])
        right = min([w[0] - PIN_GAP for w in others if w[0] >= window[2]] + [width - PIN_MARGIN])
        spare = p.GRID * (max(0, GROWN_PIN - (window[2] - window[0])) // (2 * p.GRID))
        left, right = min(window[0], max(left, window[0] - spare)), max(window[2], min(right, window[2] + spare))
        placed[port] = (left, window[1], right, window[3])
    for port, window in placed.items():
        shapes.add("met2", *window)
    return placed


def _touch(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]

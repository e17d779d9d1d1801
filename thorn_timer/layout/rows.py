from dataclasses import dataclass, field

from thorn_timer.layout import primitives as p

# nMOS terminals sit on even multiples of COLUMN and pMOS terminals on odd ones, so the met1 columns of the
# two rows never meet in the channel.
COLUMN = 400
TRACK_PITCH = 440
TRACK_WIDTH = p.METAL_WIDTH
TRACK_END = 215  # past the outermost via: half the via and its end enclosure, with room
TRACK_GAP = 200
PIN_LENGTH = 1800  # holds a via2 on two or more met3 columns of a block above, at a 680 nm pitch
TAP_HEIGHT = 410
EDGE = 700  # first nMOS column from the cell's left edge
CONTACT_TO_DIFF = 250  # poly licon to diffusion
CONTACT_TO_TRACK = 445  # gate contact centre to the nearest track centre
VIA_REACH = p.VIA // 2 + p.VIA_ENCLOSURE[1]
MCON_REACH = p.MCON // 2 + p.MET1_MCON_ENCLOSURE[1]


class RouteError(ValueError):
    pass


@dataclass
class Terminal:
    device: str
    name: str
    net: str
    x: int
    row: str
    gate: bool
    y: int = 0


@dataclass
class Drawn:
    shapes: p.Shapes
    width: int
    height: int
    tracks: dict = field(default_factory=dict)  # net: (x0, y0, x1, y1) of its met2
    rails: dict = field(default_factory=dict)  # net: met1 rail box


def gate_pitch(l):
    """Centre distance from a diffusion column to its gate: a whole even number of columns."""
    pitch = 2 * COLUMN
    while pitch - p.LICON // 2 - l / 2 < p.LICON_GATE_SPACE + 45:
        pitch += 2 * COLUMN
    return pitch


def diffusion_extent_um(l_um):
    """Diffusion drawn beyond the gate on each side of a single-finger device of length l_um."""
    l = p.nm(l_um)
    return (gate_pitch(l) - l / 2 + p.LICON // 2 + p.LICON_DIFF_ENCLOSURE) / 1000


def _place_row(cell, order, first_column):
    """Left-to-right positions of a row's devices: {device: (x of its source column, gate pitch)}."""
    placed, x = {}, EDGE + first_column * COLUMN
    for name in order:
        instance = next(i for i in cell.instances if i.name == name)
        pitch = gate_pitch(p.nm(instance.device.l))
        placed[name] = (x, pitch)
        x += 2 * pitch + 2 * COLUMN
    return placed


def _assign_tracks(spans):
    """Left-edge assignment of {net: (x0, x1)} to tracks, fewest first. Returns {net: track index}."""
    tracks, ends = {}, []
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for index, end in enumerate(ends):
            if x0 >= end + TRACK_GAP:
                tracks[net], ends[index] = index, x1
                break
        else:
            tracks[net] = len(ends)
            ends.append(x1)
    return tracks


def draw(cell):
    shapes = p.Shapes()
    ground, power = cell.supplies["ground"], cell.supplies["power"]
    instances = {i.name: i for i in cell.instances}
    if not cell.nmos_row or not cell.pmos_row:
        raise RouteError(f"{cell.name} needs at least one nMOS and one pMOS device for its two rows")
    for order in (cell.nmos_row, cell.pmos_row):
        if len({instances[name].device.thick for name in order}) > 1:
            raise RouteError(f"{cell.name} mixes thick and thin oxide in one row, which shares one lvt marker")
    rows = {"n": _place_row(cell, cell.nmos_row, 0), "p": _place_row(cell, cell.pmos_row, 1)}
    width = max(x + 2 * pitch for row in rows.values() for x, pitch in row.values()) + EDGE

    # TERMINALS
    terminals = []
    for row, placed in rows.items():
        for name, (x, pitch) in placed.items():
            nets = instances[name].nets
            for terminal, offset in (("s", 0), ("g", pitch), ("d", 2 * pitch)):
                terminals.append(Terminal(name, terminal, nets[terminal], x + offset, row, terminal == "g"))
    for t in terminals:
        if (t.row, t.net) in (("n", power), ("p", ground)):
            raise RouteError(f"{t.device}.{t.name} is on {t.net}, which its row cannot reach without a track")

    # TRACKS
    spans = {}
    for t in terminals:
        if t.net not in (power, ground):
            low, high = spans.get(t.net, (t.x, t.x))
            spans[t.net] = (min(low, t.x), max(high, t.x))
    ports = {port.name for port in cell.ports}
    for net, (low, high) in spans.items():
        low, high = low - TRACK_END, high + TRACK_END
        if net in ports and high - low < PIN_LENGTH:
            grow = p.snap((PIN_LENGTH - (high - low)) / 2)
            low, high = low - grow, high + grow
        spans[net] = (low, high)
    index = _assign_tracks(spans)
    count = max(index.values()) + 1 if index else 0

    # HEIGHTS
    n_widths = [p.nm(instances[name].device.w) for name in cell.nmos_row]
    p_widths = [p.nm(instances[name].device.w) for name in cell.pmos_row]
    tap_bottom = 200
    y_n = tap_bottom + TAP_HEIGHT + p.DIFF_TAP_SPACE
    gate_n = y_n + max(n_widths) + CONTACT_TO_DIFF + p.LICON // 2
    track_y = [gate_n + CONTACT_TO_TRACK + i * TRACK_PITCH for i in range(count)]
    gate_p = (track_y[-1] if track_y else gate_n) + CONTACT_TO_TRACK
    y_p = gate_p + p.LICON // 2 + CONTACT_TO_DIFF
    ntap_bottom = y_p + max(p_widths) + p.DIFF_TAP_SPACE
    height = ntap_bottom + TAP_HEIGHT + tap_bottom

    # TAPS AND RAILS
    _, vss_rail, _ = p.tap_strip(shapes, "p", 300, width - 300, tap_bottom, TAP_HEIGHT)
    _, vdd_rail, _ = p.tap_strip(shapes, "n", 300, width - 300, ntap_bottom, TAP_HEIGHT)
    shapes.add("nwell", 120, y_p - p.NWELL_ENCLOSURE, width - 120, ntap_bottom + TAP_HEIGHT + p.NWELL_ENCLOSURE)

    # DEVICES
    drawn = {}
    for row, placed in rows.items():
        base = y_n if row == "n" else y_p
        gate_y = gate_n if row == "n" else gate_p
        for name, (x, pitch) in placed.items():
            device = instances[name].device
            drawn[name] = p.mosfet(shapes, row, p.nm(device.w), p.nm(device.l), x, base, pitch,
                                   thick=device.thick, native=device.native, lvt=False, implant=False)
            gate_x = drawn[name].gates[0]
            l = p.nm(device.l)
            if row == "n":
                shapes.add("poly", p.snap(gate_x - l / 2), base + p.nm(device.w), p.snap(gate_x - l / 2) + l, gate_y)
            else:
                shapes.add("poly", p.snap(gate_x - l / 2), gate_y, p.snap(gate_x - l / 2) + l, base)
            p.poly_contact(shapes, gate_x, gate_y)
        diffusions = [drawn[name].diffusion for name in placed]
        box = (min(d[0] for d in diffusions), base, max(d[2] for d in diffusions), base + max(n_widths if row == "n" else p_widths))
        shapes.around("nsdm" if row == "n" else "psdm", box, p.IMPLANT_ENCLOSURE)
        if any(not instances[name].device.thick for name in placed):
            shapes.around("lvtn", box, p.LVTN_ENCLOSURE)

    # STUBS
    tracks, rails = {}, {ground: vss_rail, power: vdd_rail}
    half = p.METAL_WIDTH // 2
    for t in terminals:
        transistor = drawn[t.device]
        centres = transistor.licon_centres
        if t.gate:
            end = gate_n if t.row == "n" else gate_p
        else:
            toward_rail = t.net in (power, ground)
            end = centres[0] if (t.row == "n") == toward_rail else centres[-1]
            p.mcon_stack(shapes, t.x, end)
        if t.net in (power, ground):
            rail = rails[t.net]
            far = (rail[1] + rail[3]) // 2
            shapes.add("met1", t.x - half, far, t.x + half, end + (MCON_REACH if t.row == "n" else -MCON_REACH))
            continue
        y = track_y[index[t.net]]
        reach = VIA_REACH if y > end else -VIA_REACH
        shapes.add("met1", t.x - half, end - (MCON_REACH if y > end else -MCON_REACH), t.x + half, y + reach)
        shapes.add("via", *p.centred_box(t.x, y, p.VIA, p.VIA))
    for net, (low, high) in spans.items():
        y = track_y[index[net]]
        tracks[net] = shapes.add("met2", low, y - TRACK_WIDTH // 2, high, y + TRACK_WIDTH // 2)

    # PINS
    for port in cell.ports:
        if port.name in rails:
            shapes.pin("met1", port.name, rails[port.name])
        elif port.name in tracks:
            shapes.pin("met2", port.name, tracks[port.name])
        else:
            raise RouteError(f"port {port.name} has no rail or track to carry its pin")
    shapes.add("boundary", 0, 0, width, height)
    return Drawn(shapes, width, height, tracks, rails)

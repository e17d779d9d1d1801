"""Drawn primitives of sky130 in integer nanometres on the 5 nm grid."""

from dataclasses import dataclass, field

from thorn_timer.layout.layers import LAYERS, PIN_LAYERS

GRID = 5

# RULES (nm)
LICON = 170
LICON_SPACE = 170
LICON_DIFF_ENCLOSURE = 60  # along the channel; 40 on the other sides
LICON_DIFF_END = 40
LICON_GATE_SPACE = 55
LICON_POLY_SPACE_TO_DIFF = 190
POLY_LICON_ENCLOSURE = (50, 80)
NPC_ENCLOSURE = 100
POLY_ENDCAP = 130
LI_END = 80
MCON = 170
MCON_SPACE = 190
MET1_MCON_ENCLOSURE = (30, 60)
VIA = 150
VIA_SPACE = 170
VIA_ENCLOSURE = (55, 85)
VIA2 = 200
VIA2_SPACE = 200
VIA2_ENCLOSURE = (40, 85)
MET3_VIA2_ENCLOSURE = 65
VIA3 = 200
VIA3_SPACE = 200
VIA3_ENCLOSURE = (60, 90)
MET4_VIA3_ENCLOSURE = 65
IMPLANT_ENCLOSURE = 125
DIFF_TAP_SPACE = 270
NWELL_ENCLOSURE = 180
LVTN_ENCLOSURE = 180
HVI_ENCLOSURE = 180
NATIVE_ENCLOSURE = 250
CAPM_ENCLOSURE = 140  # met3 around capm, capm around via3
METAL_WIDTH = 260


class DrawError(ValueError):
    pass


def nm(microns):
    value = round(microns * 1000)
    if value % GRID:
        raise DrawError(f"{microns} um is off the {GRID} nm grid")
    return value


def snap(value):
    return GRID * round(value / GRID)


@dataclass
class Shapes:
    rects: dict = field(default_factory=dict)
    labels: list = field(default_factory=list)
    names: list = field(default_factory=list)  # text that names a net, not a pin

    def add(self, layer, x0, y0, x1, y1):
        if layer not in LAYERS and layer not in {f"{name}.pin" for name in PIN_LAYERS}:
            raise DrawError(f"unknown layer {layer}")
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise DrawError(f"empty {layer} rectangle at ({x0}, {y0})")
        for value in (x0, y0, x1, y1):
            if value % GRID:
                raise DrawError(f"{layer} rectangle ({x0}, {y0}, {x1}, {y1}) is off the {GRID} nm grid")
        self.rects.setdefault(layer, []).append((x0, y0, x1, y1))
        return (x0, y0, x1, y1)

    def around(self, layer, box, grow_x, grow_y=None):
        grow_y = grow_x if grow_y is None else grow_y
        return self.add(layer, box[0] - grow_x, box[1] - grow_y, box[2] + grow_x, box[3] + grow_y)

    def pin(self, layer, text, box):
        self.add(f"{layer}.pin", *box)
        self.labels.append((layer, text, (box[0] + box[2]) // 2, (box[1] + box[3]) // 2))

    def merge(self, other, dx=0, dy=0):
        for layer, boxes in other.rects.items():
            for x0, y0, x1, y1 in boxes:
                self.add(layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy)
        for layer, text, x, y in other.labels:
            self.labels.append((layer, text, x + dx, y + dy))
        for layer, text, x, y in other.names:
            self.names.append((layer, text, x + dx, y + dy))

    def bbox(self, layers=None):
        boxes = [box for layer, found in self.rects.items() if layers is None or layer in layers for box in found]
        if not boxes:
            raise DrawError("nothing drawn")
        return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def centred_box(x, y, width, height):
    return (snap(x - width / 2), snap(y - height / 2), snap(x - width / 2) + width, snap(y - height / 2) + height)


def cut_centres(low, high, size, space):
    """Centres of as many cuts of one size as fit between low and high, centred in that span."""
    count = max(1, (high - low + space) // (size + space))
    start = snap((low + high) / 2 - (count * size + (count - 1) * space) / 2)
    return [start + index * (size + space) + size // 2 for index in range(count)]


def cut_row(shapes, layer, x0, x1, y, size, space):
    """Cuts along x between x0 and x1 at centre height y. Returns their centres."""
    centres = cut_centres(x0, x1, size, space)
    for x in centres:
        shapes.add(layer, x - size // 2, y - size // 2, x - size // 2 + size, y - size // 2 + size)
    return centres


def cut_column(shapes, layer, x, y0, y1, size, space):
    """Cuts along y between y0 and y1 at centre x. Returns their centres."""
    centres = cut_centres(y0, y1, size, space)
    for y in centres:
        shapes.add(layer, x - size // 2, y - size // 2, x - size // 2 + size, y - size // 2 + size)
    return centres


def mcon_stack(shapes, x, y):
    """mcon with a met1 landing large enough to stand alone, centred at (x, y)."""
    shapes.add("mcon", *centred_box(x, y, MCON, MCON))
    side = MCON + 2 * MET1_MCON_ENCLOSURE[1]
    shapes.add("met1", *centred_box(x, y, side, side))


# cut, its size, the enclosure below it (side, end), the enclosure above it, for each metal and the one over it
VIAS = {
    "li": ("mcon", MCON, (0, 0), MET1_MCON_ENCLOSURE),
    "met1": ("via", VIA, VIA_ENCLOSURE, VIA_ENCLOSURE),
    "met2": ("via2", VIA2, VIA2_ENCLOSURE, (MET3_VIA2_ENCLOSURE, MET3_VIA2_ENCLOSURE)),
    "met3": ("via3", VIA3, VIA3_ENCLOSURE, (MET4_VIA3_ENCLOSURE, MET4_VIA3_ENCLOSURE)),
}
LEAST_AREA = {"li": 56100, "met1": 83000, "met2": 67600, "met3": 240000, "met4": 240000}  # nm2
ORDER = ("li", "met1", "met2", "met3", "met4")


def landing(shapes, layer, x, y, side, end):
    """A pad on one metal around a cut at (x, y): its enclosures, grown to a square that meets the least area."""
    width, height = side, end
    while width * height < LEAST_AREA[layer]:
        width, height = width + 2 * GRID, height + 2 * GRID
    shapes.add(layer, *centred_box(x, y, width, height))


def via_stack(shapes, x, y, bottom="met1", top="met2"):
    """Cuts from one metal up to another, centred at (x, y), with a landing on each metal."""
    if bottom not in ORDER or top not in ORDER or ORDER.index(top) <= ORDER.index(bottom):
        raise DrawError(f"no via stack from {bottom} to {top}")
    for lower in ORDER[ORDER.index(bottom):ORDER.index(top)]:
        upper = ORDER[ORDER.index(lower) + 1]
        cut, size, below, above = VIAS[lower]
        shapes.add(cut, *centred_box(x, y, size, size))
        landing(shapes, lower, x, y, size + 2 * below[0], size + 2 * below[1])
        landing(shapes, upper, x, y, size + 2 * above[0], size + 2 * above[1])


def poly_contact(shapes, x, y):
    """A licon on a poly pad with its npc, li1 pad, mcon and met1 landing, centred at (x, y)."""
    licon = shapes.add("licon", *centred_box(x, y, LICON, LICON))
    shapes.around("poly", licon, *POLY_LICON_ENCLOSURE)
    shapes.around("npc", licon, NPC_ENCLOSURE)
    shapes.around("li", licon, LI_END)
    mcon_stack(shapes, x, y)


@dataclass
class Transistor:
    """Where a drawn MOSFET's terminals are: the x of each diffusion column and gate, and the diffusion's extent."""

    columns: list
    gates: list
    diffusion: tuple
    licon_centres: list


def mosfet(shapes, polarity, w, l, x, y, pitch, fingers=1, thick=False, native=False, lvt=True, implant=True, well=False):
    """A MOSFET with vertical gates and its diffusion from y to y + w.

    The first source or drain column is centred at x, and columns and gates alternate every pitch nm.
    Implants, the lvt marker and, for thick-oxide and native devices, their markers are drawn around it unless
    implant or lvt is False, for a row that draws them once over all its devices. A pMOS gets its own n-well
    only with well=True, since a row shares one.
    """
    if polarity not in ("n", "p"):
        raise DrawError(f"polarity must be n or p, not {polarity!r}")
    if pitch - LICON // 2 - l / 2 < LICON_GATE_SPACE:
        raise DrawError(f"a pitch of {pitch} nm leaves no room between a contact and a {l} nm gate")
    if w < LICON + 2 * LICON_DIFF_END:
        raise DrawError(f"a width of {w} nm cannot hold a contact")
    columns = [x + 2 * pitch * index for index in range(fingers + 1)]
    gates = [x + pitch + 2 * pitch * index for index in range(fingers)]
    left, right = columns[0] - LICON // 2 - LICON_DIFF_ENCLOSURE, columns[-1] + LICON // 2 + LICON_DIFF_ENCLOSURE
    diffusion = shapes.add("diff", left, y, right, y + w)
    if implant:
        shapes.around("nsdm" if polarity == "n" else "psdm", diffusion, IMPLANT_ENCLOSURE)
    centres = []
    for column in columns:
        centres = cut_column(shapes, "licon", column, y + LICON_DIFF_END, y + w - LICON_DIFF_END, LICON, LICON_SPACE)
        shapes.add("li", column - LICON // 2, centres[0] - LICON // 2 - LI_END, column + LICON // 2,
                   max(centres[-1] + LICON // 2 + LI_END, centres[0] - LICON // 2 - LI_END + 420))
    for gate in gates:
        shapes.add("poly", snap(gate - l / 2), y - POLY_ENDCAP, snap(gate - l / 2) + l, y + w + POLY_ENDCAP)
    if (lvt and not thick) or native:
        shapes.around("lvtn", diffusion, LVTN_ENCLOSURE)
    if thick:
        shapes.around("hvi", diffusion, HVI_ENCLOSURE)
    if native:
        shapes.around("native", diffusion, NATIVE_ENCLOSURE)
    if well and polarity == "p":
        shapes.around("nwell", diffusion, NWELL_ENCLOSURE)
    return Transistor(columns, gates, diffusion, centres)


def tap_strip(shapes, kind, x0, x1, y0, height=410, pitch=480):
    """A strip of p+ (kind "p", substrate) or n+ (kind "n", n-well) tap with licons, li1, mcons and a met1 rail."""
    tap = shapes.add("tap", x0, y0, x1, y0 + height)
    shapes.around("psdm" if kind == "p" else "nsdm", tap, IMPLANT_ENCLOSURE)
    middle = y0 + height // 2
    count = len(cut_row(shapes, "licon", x0 + 120, x1 - 120, middle, LICON, pitch - LICON))
    cut_row(shapes, "mcon", x0 + 120, x1 - 120, middle, MCON, pitch - MCON)
    shapes.add("li", x0, middle - LICON // 2 - LI_END, x1, middle + LICON // 2 + LI_END)
    rail = shapes.add("met1", x0, middle - 235, x1, middle + 235)
    return tap, rail, count


def tap_ring(shapes, kind, box, width=410):
    """A closed ring of tap around box (x0, y0, x1, y1), joined on li1 and met1."""
    x0, y0, x1, y1 = box
    sides = [(x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
             (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1)]
    for left, bottom, right, top in sides:
        tap = shapes.add("tap", left, bottom, right, top)
        shapes.add("li", left, bottom, right, top)
        shapes.add("met1", left, bottom, right, top)
        if right - left > top - bottom:
            middle = (bottom + top) // 2
            cut_row(shapes, "licon", left + 120, right - 120, middle, LICON, 310)
            cut_row(shapes, "mcon", left + 120, right - 120, middle, MCON, 310)
        else:
            middle = (left + right) // 2
            cut_column(shapes, "licon", middle, bottom + 120, top - 120, LICON, 310)
            cut_column(shapes, "mcon", middle, bottom + 120, top - 120, MCON, 310)
    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    implant = "psdm" if kind == "p" else "nsdm"
    for left, bottom, right, top in sides:
        shapes.add(implant, left - IMPLANT_ENCLOSURE, bottom - IMPLANT_ENCLOSURE, right + IMPLANT_ENCLOSURE, top + IMPLANT_ENCLOSURE)
    if kind == "n":
        shapes.around("nwell", outer, NWELL_ENCLOSURE)
    return outer


def mim_capacitor(shapes, w, l, x, y):
    """cap_mim_m3_1 of w by l nm with its lower left corner at (x, y): met3 bottom plate, capm, via3 and met4 top plate."""
    capm = shapes.add("capm", x, y, x + w, y + l)
    bottom = shapes.around("met3", capm, CAPM_ENCLOSURE)
    inner = (x + CAPM_ENCLOSURE, y + CAPM_ENCLOSURE, x + w - CAPM_ENCLOSURE, y + l - CAPM_ENCLOSURE)
    for centre in cut_centres(inner[1], inner[3], VIA3, VIA3_SPACE):
        cut_row(shapes, "via3", inner[0], inner[2], centre, VIA3, VIA3_SPACE)
    top = shapes.add("met4", x, y, x + w, y + l)
    return top, bottom


def label_metal(shapes, layer, text, box):
    if layer not in PIN_LAYERS:
        raise DrawError(f"pins are drawn on {', '.join(PIN_LAYERS)}, not {layer}")
    shapes.pin(layer, text, box)

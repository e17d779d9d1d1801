from thorn_timer.layout import primitives as p
from thorn_timer.layout import rows

# The cell is the capacitor's plates with both terminals brought down to met2 pins along its bottom edge: the
# bottom plate's pin on the left, the top plate's on the right.
EDGE = 200  # cell edge to the plate's met3
PIN_Y = 470  # centre of both pins, with the top plate's via stack inside the cell
PLATE_SPACE = 1200  # capm.2b_a, bottom plate to any met3 that does not touch it
BRANCH_OVERHANG = 450  # a block's shortest met3 branch runs this far past its via2
CAPM_VIA2_SPACE = 100  # capm.8
LEAD = 490  # met4 from the top plate down to its via stack, as wide as the stack's met4 landing
PLATE_GAP = PLATE_SPACE + BRANCH_OVERHANG  # pin centre to the bottom plate


def draw(cell):
    """Draw a MIM cell: the capacitor above, and a met2 pin for each plate below it."""
    capacitor = cell.instances[0]
    w, l = p.nm(capacitor.device.w), p.nm(capacitor.device.l)
    plate_width = w + 2 * p.CAPM_ENCLOSURE
    pins_width = 2 * rows.PIN_LENGTH + rows.PIN_GAP + 2 * rows.PIN_MARGIN
    width = max(plate_width + 2 * EDGE, pins_width)
    plate_left = p.snap((width - plate_width) / 2)
    plate_bottom = PIN_Y + PLATE_GAP
    capm_x, capm_y = plate_left + p.CAPM_ENCLOSURE, plate_bottom + p.CAPM_ENCLOSURE
    height = capm_y + l + p.CAPM_ENCLOSURE + EDGE

    shapes = p.Shapes()
    p.mim_capacitor(shapes, w, l, capm_x, capm_y)

    # PINS
    middle = p.snap(width / 2)
    half = rows.PIN_WIDTH // 2
    bottom_pin = (rows.PIN_MARGIN, PIN_Y - half, middle - rows.PIN_GAP // 2, PIN_Y + half)
    top_pin = (middle + rows.PIN_GAP // 2, PIN_Y - half, width - rows.PIN_MARGIN, PIN_Y + half)

    # BOTTOM PLATE
    # A met3 tab hangs from the plate to a via2 on the pin, since a via2 under the plate would lie within 0.1 um
    # of capm.
    pad = p.VIA2 // 2 + p.MET3_VIA2_ENCLOSURE
    x = max(plate_left, bottom_pin[0]) + p.VIA2 // 2 + p.VIA2_ENCLOSURE[1]
    shapes.add("met3", x - pad, PIN_Y - pad, x + pad, plate_bottom)
    shapes.add("via2", *p.centred_box(x, PIN_Y, p.VIA2, p.VIA2))
    shapes.add("met2", *p.centred_box(x, PIN_Y, p.VIA2 + 2 * p.VIA2_ENCLOSURE[1], p.VIA2 + 2 * p.VIA2_ENCLOSURE[0]))

    # TOP PLATE
    # met4 leads from the plate to a via stack on the pin, whose met3 keeps the plate spacing.
    x = min(plate_left + plate_width - p.CAPM_ENCLOSURE - LEAD // 2, top_pin[2] - p.VIA2 // 2 - p.VIA2_ENCLOSURE[1])
    p.via_stack(shapes, x, PIN_Y, "met2", "met4")
    shapes.add("met4", x - LEAD // 2, PIN_Y - LEAD // 2, x + LEAD // 2, capm_y + LEAD)

    pins = {capacitor.nets["bottom"]: bottom_pin, capacitor.nets["top"]: top_pin}
    for port in cell.ports:
        shapes.add("met2", *pins[port.name])
        shapes.pin("met2", port.name, pins[port.name])
    shapes.add("boundary", 0, 0, width, height)
    return rows.Drawn(shapes, width, height, pins)

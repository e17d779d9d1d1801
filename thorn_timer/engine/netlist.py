from thorn_timer import description


def with_diffusion(cell):
    """The cell's subcircuit with each MOSFET's drawn junctions, as the schematic carries them."""
    return description.spice(cell)


def without_diffusion(cell):
    """The cell's subcircuit with no junctions, for a study of what they cost."""
    return "".join(description.subcircuit(each, {}) for each in [*description.children(cell), cell])

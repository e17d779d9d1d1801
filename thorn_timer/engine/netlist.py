import re

from thorn_timer import description
from thorn_timer.layout import rows

SIZE = re.compile(r" w=(\S+) l=(\S+)$")


def with_diffusion(cell):
    """The cell's subcircuit with each MOSFET's source and drain diffusion as the two-row layout draws it."""
    lines = []
    for line in description.spice(cell).splitlines():
        found = SIZE.search(line)
        if line.startswith("X") and found and "cap_mim" not in line:
            w, l = float(found.group(1)), float(found.group(2))
            extent = rows.diffusion_extent_um(l)
            area, perimeter = w * extent, 2 * (w + extent)
            line += f" ad={area:.4f} as={area:.4f} pd={perimeter:.4f} ps={perimeter:.4f}"
        lines.append(line)
    return "\n".join(lines) + "\n"

import re
import sys
from pathlib import Path

EXTENSION = 0.29  # um, contacted diffusion beyond the gate on each side
ROOT = Path(__file__).resolve().parents[3]


def add_diffusion(line):
    match = re.search(r"w=(\S+) l=(\S+)", line)
    if not line.startswith("X") or not match:
        return line
    width = float(match.group(1))
    area = width * EXTENSION
    perimeter = 2 * (width + EXTENSION)
    return "%s ad=%.4f as=%.4f pd=%.3f ps=%.3f" % (line, area, area, perimeter, perimeter)


if len(sys.argv) < 2:
    raise SystemExit("usage: with_diffusion.py FOLDER [SUBCKT]")
target = Path(sys.argv[1]) / "or_node_diffusion.sp"
source = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "build" / "spice" / "or_node.spice"
lines = source.read_text().splitlines()
target.write_text("\n".join(add_diffusion(line) for line in lines) + "\n")
print(target)

import argparse
import sys
from pathlib import Path

from thorn_timer import description, views
from thorn_timer.layout import rows

CELLS = Path(__file__).parent / "cells"


def build(names, out):
    for name in names:
        cell = description.load(CELLS / f"{name}.toml")
        drawn = rows.draw(cell)
        for folder in ("spice", "gds", "lef"):
            (out / folder).mkdir(parents=True, exist_ok=True)
        (out / "spice" / f"{name}.spice").write_text(description.spice(cell))
        views.write_gds(name, drawn.shapes, out / "gds" / f"{name}.gds")
        (out / "lef" / f"{name}.lef").write_text(views.lef(cell, drawn))
        print(f"{name}: {drawn.width / 1000:.3f} um x {drawn.height / 1000:.3f} um")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="thorn-timer")
    commands = parser.add_subparsers(dest="command", required=True)
    builder = commands.add_parser("build", help="write the SPICE, GDS and LEF of cells")
    builder.add_argument("cells", nargs="*", help="cell names (default: every description)")
    builder.add_argument("--out", type=Path, default=Path("build"))
    arguments = parser.parse_args(argv)
    try:
        build(arguments.cells or sorted(path.stem for path in CELLS.glob("*.toml")), arguments.out)
    except ValueError as error:
        print(f"thorn-timer: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

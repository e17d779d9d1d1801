import argparse
import sys
import tempfile
from pathlib import Path

from thorn_timer import description, standin, views, wta_tree
from thorn_timer.engine import corners as grids
from thorn_timer.layout import blocks, mim, rows

CELLS = Path(__file__).parent / "cells"


def build(names, out):
    for name in names:
        cell = description.load(CELLS / f"{name}.toml")
        for folder in ("spice", "standin", "gds", "lef"):
            (out / folder).mkdir(parents=True, exist_ok=True)
        (out / "spice" / f"{name}.spice").write_text(description.spice(cell))
        routes = wta_tree.routes(cell, standin.LEAF_PITCH) if name == "wta_tree" else {}
        (out / "standin" / f"{name}.spice").write_text(standin.spice(cell, routes))
        if not cell.drawable:
            print(f"{name}: schematic only, {len(cell.cell_instances)} cell instances and {len(cell.instances)} devices")
            continue
        if cell.cell_instances:
            block = blocks.draw(cell)
            views.write_block_gds(name, block, out / "gds" / f"{name}.gds")
            (out / "lef" / f"{name}.lef").write_text(views.block_lef(cell, block))
            print(f"{name}: {block.width / 1000:.3f} um x {block.height / 1000:.3f} um, {len(block.placed)} cell instances")
            continue
        drawn = mim.draw(cell) if cell.mim else rows.draw(cell)
        views.write_gds(name, drawn.shapes, out / "gds" / f"{name}.gds")
        (out / "lef" / f"{name}.lef").write_text(views.lef(cell, drawn))
        print(f"{name}: {drawn.width / 1000:.3f} um x {drawn.height / 1000:.3f} um")


def choose(text):
    """A grid of corners: 'grid' for every process, supply and temperature of the lock, or corner names."""
    grid = grids.grid()
    if text == "grid":
        return grid
    if text == "locked":
        return grids.locked()
    return tuple(grids.by_name(grid, name) for name in text.split(","))


def size_vtc(arguments, argv=None):
    from thorn_timer.engine import sizes, vtc

    chosen = choose(arguments.corners or "locked")
    folder = Path(arguments.folder or tempfile.mkdtemp(prefix="thorn-size-")).resolve()
    candidates = vtc.points()
    print(f"sizing vtc over {len(chosen)} corners, {len(candidates)} drawn points, {arguments.workers} workers, "
          f"seed {arguments.seed}, runs in {folder}")
    outcome = vtc.size(chosen, folder, arguments.workers, arguments.seed, candidates)
    chosen_text = "no point passes" if outcome.chosen is None else (
        f"MP1 W = {outcome.chosen.point.mp1_w_um:g} um ({outcome.chosen.current_a * 1e6:.1f} uA), "
        f"C2 {outcome.chosen.point.c2_side_um:g} x {outcome.chosen.point.c2_side_um:g} um")
    text = "\n\n".join([
        f"First sizing from the equations, with the figures of the point deck and the hand design's wiring:\n"
        f"{vtc.first_table(outcome.first, outcome.cold, outcome.hot, outcome.hand)}",
        f"Point deck at each corner, and the stage 1 current that the settling equation asks there with the first "
        f"sizing's C1 and C2:\n{vtc.corner_table(outcome.figures, outcome.first, outcome.wiring)}",
        f"Drawn points over {len(chosen)} corners, {outcome.runs} ngspice runs in {outcome.seconds / 60:.1f} minutes "
        f"(az_error within {vtc.AZ_LIMIT_MV:g} mV and early 0 to pass):\n{vtc.points_table(outcome.judged, outcome.chosen)}",
        f"Chosen: {chosen_text}"])
    print(text)
    if arguments.report:
        command = " ".join(["thorn-timer", *(argv if argv is not None else sys.argv[1:])])
        Path(arguments.report).write_text(f"Written by `{command}`, which printed the same.\n\n{text}\n")
    if outcome.chosen is None:
        print("thorn-timer: no drawn point of vtc passes, so nothing is written", file=sys.stderr)
        return 1
    if arguments.write:
        for cell, chosen_sizes in outcome.chosen.point.sizes().items():
            path = CELLS / f"{cell}.toml"
            sizes.write(path, chosen_sizes)
            print(f"wrote the sizes into {path}")
    return 0


def size(arguments, argv=None):
    from thorn_timer.engine import or_node, report, sizes

    if arguments.cell == "vtc":
        return size_vtc(arguments, argv)
    if arguments.cell != "or_node":
        raise ValueError(f"no sizing problem is written for {arguments.cell}; thorn-timer sizes or_node and vtc")
    grid = choose(arguments.corners or "grid")
    full = grids.grid()
    folder = Path(arguments.folder or tempfile.mkdtemp(prefix="thorn-size-")).resolve()
    print(f"sizing or_node in the tree over {len(grid)} corners, at most {arguments.evaluations} evaluations a round, "
          f"{arguments.workers} workers, seed {arguments.seed}, runs in {folder}")
    outcome = or_node.size(grid, folder / "search", arguments.workers, arguments.evaluations, arguments.rounds,
                           arguments.seed)
    results = outcome.results
    if [c.name for c in grid] != [c.name for c in full]:
        drawn = or_node.draw(outcome.sizes, folder / "grid")
        results = or_node.evaluate(outcome.sizes, full, folder / "grid" / "runs", drawn, arguments.workers,
                                   seed=arguments.seed)
    names = [corner.name for corner in full]
    path, constraint = or_node.judge(results, names)
    text = "\n\n".join([
        f"Chosen sizes, from {outcome.evaluations} evaluations ({outcome.runs} ngspice runs) over {len(grid)} corners "
        f"in {outcome.seconds / 60:.1f} minutes, with the active corners {', '.join(outcome.active)}:",
        report.sizes_table(outcome.sizes),
        f"Wiring of each round in fF, from the cells drawn at the round's sizes and extracted alone:\n"
        f"{report.wiring_table(outcome.rounds)}",
        f"Over the full grid of {len(full)} corners, each on the drawing of its sizes:\n{report.summary(path, constraint)}",
        report.corner_table(results, names)])
    print(text)
    if arguments.report:
        command = " ".join(["thorn-timer", *(argv if argv is not None else sys.argv[1:])])
        Path(arguments.report).write_text(f"Written by `{command}`, which printed the same.\n\n{text}\n")
    if arguments.write:
        for cell, chosen in outcome.sizes.items():
            sizes.write(or_node.DESCRIPTIONS[cell], chosen)
            print(f"wrote the sizes into {or_node.DESCRIPTIONS[cell]}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="thorn-timer")
    commands = parser.add_subparsers(dest="command", required=True)
    builder = commands.add_parser("build", help="write the SPICE, GDS and LEF of cells")
    builder.add_argument("cells", nargs="*", help="cell names (default: every description)")
    builder.add_argument("--out", type=Path, default=Path("build"))
    sizer = commands.add_parser("size", help="size a cell for the worst corner and write its sizes into its description")
    sizer.add_argument("cell")
    sizer.add_argument("--corners", help="'grid' (default for or_node), 'locked' (default for vtc) or corner names "
                                          "joined by commas")
    sizer.add_argument("--evaluations", type=int, default=40, help="most optimiser evaluations in one round")
    sizer.add_argument("--rounds", type=int, default=6, help="most rounds, each drawing the tree and evaluating the whole grid")
    sizer.add_argument("--workers", type=int, default=2, help="ngspice runs at once, one thread each")
    sizer.add_argument("--seed", type=int, default=1)
    sizer.add_argument("--folder", "--out", dest="folder", type=Path,
                       help="where the runs go (default: a new temporary folder)")
    sizer.add_argument("--report", type=Path, help="also write the printed tables to this file")
    sizer.add_argument("--no-write", dest="write", action="store_false", help="leave the description as it is")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "size":
            return size(arguments, argv)
        build(arguments.cells or sorted(path.stem for path in CELLS.glob("*.toml")), arguments.out)
    except ValueError as error:
        print(f"thorn-timer: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

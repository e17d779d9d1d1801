import shutil
from dataclasses import dataclass
from pathlib import Path

from thorn_timer import description, extracted, views
from thorn_timer.engine import sizes as sizes_file
from thorn_timer.layout import blocks

CELLS = Path(__file__).resolve().parents[1] / "cells"
MOVE_LIMIT = 0.05        # a round whose wiring moves by no more than this on every net is the last
LEAST_MOVE_F = 0.05      # fF; a net with less wiring than this is judged against this


class ParasiticsError(ValueError):
    pass


class UndrawableError(ParasiticsError):
    """The block router found no way to draw the tree at these sizes."""


@dataclass(frozen=True)
class Parasitics:
    wiring: dict     # {cell: {net: fF}} of every net of each cell, from the cell's own extraction
    ground: dict     # {net of the tree: fF} to the supplies and to nets inside the cells
    coupling: dict   # {(net, net): fF} between two of the tree's nets, each pair once in sorted order

    def tree_wiring(self):
        """{net of the tree: fF} in all, to ground and to the other nets."""
        total = dict(self.ground)
        for pair, value in self.coupling.items():
            for net in pair:
                total[net] = total.get(net, 0.0) + value
        return total

    def flat(self):
        """{"cell.net" or "tree.net": fF}, the figures that a round compares with the round before."""
        found = {f"{cell}.{net}": value for cell, nets in self.wiring.items() for net, value in nets.items()}
        found.update({f"tree.{net}": value for net, value in self.tree_wiring().items()})
        return found


def signal_nets(cell):
    """Every net of a cell but its supplies."""
    supplies = {port.name for port in cell.ports if port.direction in ("power", "ground")}
    return [net for net in cell.nets if net not in supplies]


def inner_nets(cell):
    """The nets of a cell that are not its ports, whose wiring the cell's own extraction gives the decks."""
    ports = {port.name for port in cell.ports}
    return [net for net in cell.nets if net not in ports]


def cell_wiring(path, nets):
    """{net: fF} of the wanted nets in an extracted netlist; a missing or unreadable netlist, or a wanted net that
    it gives no capacitance, raises."""
    try:
        found = extracted.wiring(path, nets)
    except extracted.ExtractionError as error:
        raise ParasiticsError(str(error)) from None
    return {net: found[net] for net in nets}


def tree_nets(tree, path):
    """(ground, coupling) of the tree's signal nets from its extraction. A capacitor between two of them is kept as
    coupling, and any other capacitor on one of them, to a supply or to a net inside a cell, counts to ground. A
    signal net that the extraction gives no capacitance raises.

    The coupling stays a capacitor between its nets, because the two hits of a late node and the outputs of
    sibling nodes rise together and do not load each other."""
    try:
        found = extracted.capacitors(path)
    except extracted.ExtractionError as error:
        raise ParasiticsError(str(error)) from None
    signals = set(signal_nets(tree))
    ground, coupling = {}, {}
    for one, other, value in found:
        if one in signals and other in signals and one != other:
            pair = tuple(sorted((one, other)))
            coupling[pair] = coupling.get(pair, 0.0) + value
            continue
        for net in {one, other} & signals:
            ground[net] = ground.get(net, 0.0) + value
    touched = set(ground) | {net for pair in coupling for net in pair}
    missing = [net for net in signal_nets(tree) if net not in touched]
    if missing:
        raise ParasiticsError(f"{path}: no capacitance on {', '.join(missing)}")
    return ground, coupling


def moves(previous, current):
    """{figure: fraction} by which each figure of current moved from previous. Both must name the same figures.
    A figure under LEAST_MOVE_F fF is judged against LEAST_MOVE_F, so a net with almost no wiring does not
    keep the rounds going over a few aF."""
    if set(previous) != set(current):
        missing = sorted(set(previous) ^ set(current))
        raise ParasiticsError(f"the rounds name different nets: {', '.join(missing)}")
    if not current:
        raise ParasiticsError("no wiring to compare")
    return {name: abs(current[name] - previous[name]) / max(abs(previous[name]), LEAST_MOVE_F) for name in current}


def settled(previous, current, limit=MOVE_LIMIT):
    """True when no figure moved by more than limit from the round before."""
    return max(moves(previous, current).values()) <= limit


def copy_cells(folder, sizes=None):
    """Copies of every description in folder, with sizes, {cell: {device: {dimension: um}}}, written into them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in CELLS.glob("*.toml"):
        shutil.copy(path, folder / path.name)
    for cell, chosen in (sizes or {}).items():
        sizes_file.write(folder / f"{cell}.toml", chosen)
    return folder


def read(tree, folder):
    """Parasitics of the tree from the extractions that draw left in folder: each cell's in a folder of its own
    name, the tree's in the folder of the tree's name."""
    folder = Path(folder)
    wiring = {cell.name: cell_wiring(extracted.netlist_path(cell.name, folder / cell.name), signal_nets(cell))
              for cell in description.children(tree)}
    ground, coupling = tree_nets(tree, extracted.netlist_path(tree.name, folder / tree.name))
    return Parasitics(wiring, ground, coupling)


def draw(tree_path, folder):
    """Parasitics of the tree described at tree_path (its cells read beside it): each cell drawn and extracted
    alone, then the tree drawn and extracted whole."""
    folder = Path(folder).resolve()
    tree = description.load(tree_path)
    place = folder / tree.name
    place.mkdir(parents=True, exist_ok=True)
    try:
        for cell in description.children(tree):
            extracted.draw_and_extract(cell, folder / cell.name)
        try:
            block = blocks.draw(tree)
        except blocks.RouteError as error:
            raise UndrawableError(f"{tree.name} cannot be drawn at these sizes: {error}") from None
        views.write_block_gds(tree.name, block, place / f"{tree.name}.gds")
        (place / f"{tree.name}.spice").write_text(description.spice(tree))
        extracted.extract(tree.name, place)
    except extracted.ExtractionError as error:
        raise ParasiticsError(str(error)) from None
    return read(tree, folder)


def netlist(tree, parasitics):
    """The tree's schematic with its drawn junctions, the extracted wiring of the nets inside each cell, and the
    tree's own nets as the tree's extraction gives them, to ground and to each other."""
    body = []
    for cell in description.children(tree):
        if cell.name not in parasitics.wiring:
            raise ParasiticsError(f"no wiring of {cell.name}")
        ground = cell.supplies["ground"]
        extra = [f"cw_{net} {net} {ground} {parasitics.wiring[cell.name][net]:.4g}f" for net in inner_nets(cell)
                 if parasitics.wiring[cell.name].get(net, 0) > 0]
        body.append(description.subcircuit(cell, None, extra))
    ground = tree.supplies["ground"]
    extra = [f"cg_{net} {net} {ground} {value:.4g}f" for net, value in parasitics.ground.items() if value > 0]
    extra += [f"cc_{one}_{other} {one} {other} {value:.4g}f" for (one, other), value in parasitics.coupling.items()
              if value > 0]
    body.append(description.subcircuit(tree, None, extra))
    return ("* The tree's schematic with drawn junctions, the extracted wiring inside each cell and the extracted\n"
            "* capacitance of the tree's own nets, written by thorn_timer/engine/parasitics.py\n" + "".join(body))

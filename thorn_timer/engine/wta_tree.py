from dataclasses import dataclass
from pathlib import Path

from thorn_timer import description, ngspice
from thorn_timer.engine import equations, or_node

CELLS = Path(__file__).resolve().parents[1] / "cells"
DECK = Path(__file__).parent / "decks" / "gate_currents.sp"
GATE_F_PER_UM2 = 8.4e-15     # thin oxide, toxe 4.1 nm
OVERLAP_F_PER_UM = 0.25e-15  # each side of a gate
DRAIN_F_PER_UM = 1.0e-15     # a drain of the two-row layout, area and sidewall, per um of width
OUTPUT_LOAD_F = 10e-15       # pin and wire on each output, as the tree bench loads it


@dataclass(frozen=True)
class Prediction:
    path_ns: float       # three OR levels and the root's grant, from the engine's or_node deck
    grant_load_ns: float
    and_or_ns: float

    @property
    def latency_ns(self):
        return self.path_ns + self.grant_load_ns + self.and_or_ns


def gate_f(device):
    """Input capacitance of one device's gate."""
    return device.w * device.l * GATE_F_PER_UM2 + 2 * device.w * OVERLAP_F_PER_UM


def drain_f(device):
    return device.w * DRAIN_F_PER_UM


def _devices(cell):
    return {instance.name: instance.device for instance in description.load(CELLS / f"{cell}.toml").instances}


def root_grant_load_f(path=CELLS / "wta_tree.toml", net="gan4_0"):
    """What the root's gan drives in wta_tree, less the 5 fF that the engine's or_node deck puts on it."""
    tree = description.load(path)
    gates = []
    for instance in tree.cell_instances:
        for port, name in instance.nets.items():
            if name == net:
                gates += [d.device for d in instance.cell.instances if d.nets.get("g") == port]
    if not gates:
        raise ValueError(f"{path}: no gate is driven by the net {net}")
    return sum(gate_f(device) for device in gates) - 5e-15


def currents(corner, folder):
    """Saturation currents of the devices that carry the root's grant to valid, at a corner."""
    oai, root = _devices("oai22"), _devices("or_root")
    text = DECK.read_text().format(p1_w=oai["MPA1"].w, p1_l=oai["MPA1"].l, p2_w=oai["MPA2"].w, p2_l=oai["MPA2"].l,
                                   g_w=root["MGNA"].w, g_l=root["MGNA"].l)
    return ngspice.run(ngspice.bench(text, corner), folder, ("i_stack", "i_grant"))


def predict(corner, folder):
    """Latency of the tree for one early input: the engine's or_node path, then the root's falling grant
    through the pull-up of the OR-AND-invert gate that drives valid."""
    folder = Path(folder)
    path = or_node.evaluate(None, [corner], folder / "or_node", workers=1)[corner.name]["tree_path_ns"]
    drawn = currents(corner, folder / "gates")
    oai = _devices("oai22")
    swing = corner.vdd / 2
    grant = equations.rc_stage_delay_s(root_grant_load_f(), swing, drawn["i_grant"])
    output = OUTPUT_LOAD_F + sum(drain_f(oai[name]) for name in ("MPA1", "MPB1", "MNA1", "MNA2"))
    and_or = equations.rc_stage_delay_s(output, swing, drawn["i_stack"])
    return Prediction(path, grant * 1e9, and_or * 1e9)

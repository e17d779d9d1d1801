import itertools

import pytest

from thorn_timer import description, ngspice
from thorn_timer.engine import corners
from conftest import ROOT

CELLS = ROOT / "thorn_timer" / "cells"
FUNCTIONS = {
    "inv": lambda a: not a,
    "nor2": lambda a, b: not (a or b),
    "nor2_falling": lambda a, b: not (a or b),
    "nand2": lambda a, b: not (a and b),
    "oai22": lambda a1, a2, b1, b2: not ((a1 or a2) and (b1 or b2)),
    "oai22_valid": lambda a1, a2, b1, b2: not ((a1 or a2) and (b1 or b2)),
    "aoi22": lambda a1, a2, b1, b2: not (a1 and a2 or b1 and b2),
}
ROWS = [(gate, levels) for gate, function in FUNCTIONS.items()
        for levels in itertools.product((0, 1), repeat=function.__code__.co_argcount)]
GRANT_CASES = ("a", "b", "alead", "blead", "none")


def _tt():
    return corners.by_name(corners.grid(), "tt")


def _row_name(gate, levels):
    return f"{gate}_{''.join(map(str, levels))}"


# TRUTH TABLES
def truth_deck():
    lines = ["gate truth tables: one instance for each input row, held at its levels", "vdd vdd 0 {vdd}"]
    for gate, levels in ROWS:
        inputs = " ".join("vdd" if level else "0" for level in levels)
        lines.append(f"x{_row_name(gate, levels)} {inputs} y_{_row_name(gate, levels)} vdd 0 {gate}")
    lines += [".control", "set num_threads=1", "op"]
    for gate, levels in ROWS:
        name = _row_name(gate, levels)
        lines += [f"let level = v(y_{name})", f'echo "{name} = $&level"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def truth(tmp_path_factory, pdk_root):
    folder = tmp_path_factory.mktemp("gates")
    netlists = [description.write_spice(CELLS / f"{gate}.toml", folder) for gate in FUNCTIONS]
    corner = _tt()
    deck = ngspice.bench(truth_deck(), corner, netlists)
    return ngspice.run(deck, folder / "run", [_row_name(gate, levels) for gate, levels in ROWS]), corner.vdd


@pytest.mark.parametrize("gate, levels", ROWS, ids=[_row_name(gate, levels) for gate, levels in ROWS])
def test_every_input_row_gives_the_gate_function(truth, gate, levels):
    figures, vdd = truth
    level = figures[_row_name(gate, levels)]
    if FUNCTIONS[gate](*levels):
        assert level > 0.9 * vdd
    else:
        assert level < 0.1 * vdd


def test_the_gates_keep_their_port_order(pdk_root):
    # The decks above and the tree instantiate the gates by position
    for gate, function in FUNCTIONS.items():
        ports = [port.name for port in description.load(CELLS / f"{gate}.toml").ports]
        assert ports[-3:] == ["y", "vdd", "vss"] and len(ports) == function.__code__.co_argcount + 3


# OR_NODE_HIGH GRANTS
GRANT_DECK = """or_node_high grants: one node per case through one precharge and evaluate phase
.param edge=50p load=10f
vdd vdd 0 {vdd}
vpreb preb 0 pwl(0 0 10n 0 {10n+edge} {vdd})
veval eval 0 pwl(0 0 12n 0 {12n+edge} {vdd})
vearly early 0 pwl(0 0 15n 0 {15n+edge} {vdd})
vlate late 0 pwl(0 0 15.2n 0 {15.2n+edge} {vdd})

* CASES
xa     early 0     preb eval 0 x_a     y_a     ga_a     gb_a     vdd 0 or_node_high
xb     0     early preb eval 0 x_b     y_b     ga_b     gb_b     vdd 0 or_node_high
xalead early late  preb eval 0 x_alead y_alead ga_alead gb_alead vdd 0 or_node_high
xblead late  early preb eval 0 x_blead y_blead ga_blead gb_blead vdd 0 or_node_high
xnone  0     0     preb eval 0 x_none  y_none  ga_none  gb_none  vdd 0 or_node_high

* LOADS
* The AND-OR gates and their route on each grant, one parent input on y
cga_a ga_a 0 {load}
cgb_a gb_a 0 {load}
cy_a y_a 0 5f
cga_b ga_b 0 {load}
cgb_b gb_b 0 {load}
cy_b y_b 0 5f
cga_alead ga_alead 0 {load}
cgb_alead gb_alead 0 {load}
cy_alead y_alead 0 5f
cga_blead ga_blead 0 {load}
cgb_blead gb_blead 0 {load}
cy_blead y_blead 0 5f
cga_none ga_none 0 {load}
cgb_none gb_none 0 {load}
cy_none y_none 0 5f

.control
set num_threads=1
tran 2p 20n 0 5p
* A measure named after a node would hide that node from the measures after it, hence the prefixes.
foreach case a b alead blead none
  meas tran start_ga_$case find v(ga_$case) at=14.9n
  meas tran start_gb_$case find v(gb_$case) at=14.9n
  meas tran end_ga_$case find v(ga_$case) at=19.9n
  meas tran end_gb_$case find v(gb_$case) at=19.9n
  meas tran peak_ga_$case max v(ga_$case) from=0.1n to=20n
  meas tran peak_gb_$case max v(gb_$case) from=0.1n to=20n
end
.endc
.end
"""


@pytest.fixture(scope="module")
def grants(tmp_path_factory, pdk_root):
    folder = tmp_path_factory.mktemp("or_node_high")
    netlist = description.write_spice(CELLS / "or_node_high.toml", folder)
    corner = _tt()
    deck = ngspice.bench(GRANT_DECK, corner, [netlist])
    wanted = [f"{kind}_{grant}_{case}" for case in GRANT_CASES for grant in ("ga", "gb")
              for kind in ("start", "end", "peak")]
    return ngspice.run(deck, folder / "run", wanted), corner.vdd


@pytest.mark.parametrize("case", GRANT_CASES)
def test_the_grants_are_idle_before_the_inputs(grants, case):
    figures, vdd = grants
    assert figures[f"start_ga_{case}"] < 0.1 * vdd and figures[f"start_gb_{case}"] < 0.1 * vdd


@pytest.mark.parametrize("case, winner, loser", [("a", "ga", "gb"), ("b", "gb", "ga"), ("alead", "ga", "gb"),
                                                  ("blead", "gb", "ga")])
def test_the_earlier_input_raises_its_grant_and_the_loser_stays_idle(grants, case, winner, loser):
    figures, vdd = grants
    assert figures[f"end_{winner}_{case}"] > 0.9 * vdd
    assert figures[f"peak_{loser}_{case}"] < 0.1 * vdd


def test_no_input_leaves_both_grants_idle(grants):
    figures, vdd = grants
    assert figures["peak_ga_none"] < 0.1 * vdd and figures["peak_gb_none"] < 0.1 * vdd

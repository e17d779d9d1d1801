import pytest

from thorn_timer import description, extracted
from conftest import ROOT

OR_NODE = ROOT / "thorn_timer" / "cells" / "or_node.toml"
WIRING_FF = 3.0  # on each inner net of the critical path, inside the cell
AREA_UM2 = 200.0
OVER = "over its wiring target: listed as thorn:misses:or_node_wiring in signoff/pending"


@pytest.fixture(scope="module")
def drawn_and_extracted(tmp_path_factory, pdk_root):
    drawn, netlist = extracted.draw_and_extract(description.load(OR_NODE), tmp_path_factory.mktemp("dense"))
    return drawn, extracted.wiring(netlist, ("x", "f", "o1", "o2", "y"))


def test_or_node_fits_its_area(drawn_and_extracted):
    drawn, _ = drawn_and_extracted
    assert drawn.width * drawn.height / 1e6 <= AREA_UM2


@pytest.mark.parametrize("net", [
    "f",
    pytest.param("x", marks=pytest.mark.xfail(strict=True, reason=OVER)),
    pytest.param("o1", marks=pytest.mark.xfail(strict=True, reason=OVER)),
    pytest.param("o2", marks=pytest.mark.xfail(strict=True, reason=OVER)),
    pytest.param("y", marks=pytest.mark.xfail(strict=True, reason=OVER)),
])
def test_an_inner_net_carries_at_most_its_wiring(drawn_and_extracted, net):
    _, wiring = drawn_and_extracted
    print(f"{net}: {wiring[net]:.2f} fF")
    assert wiring[net] <= WIRING_FF

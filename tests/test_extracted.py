import pytest

from thorn_timer import extracted
from conftest import CASES

CASE = CASES / "extracted" / "two_nets.spice"


def test_each_net_sums_its_capacitors_to_ground_and_to_other_nets():
    found = extracted.wiring(CASE, ("a", "y"))
    # y: 0.25 fF to a and 1.5 fF to vss; a: 0.25 fF to y and 0.4 fF to vss
    assert found["y"] == pytest.approx(1.75)
    assert found["a"] == pytest.approx(0.65)


def test_a_net_that_the_extraction_lacks_fails():
    with pytest.raises(extracted.ExtractionError, match="no capacitance on x"):
        extracted.wiring(CASE, ("a", "x"))


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(extracted.ExtractionError, match="no extracted netlist"):
        extracted.wiring(tmp_path / "absent.spice")


def test_a_garbled_capacitor_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(CASE.read_text().replace("C1 y vss 1.5e-15", "C1 y vss one"))
    with pytest.raises(extracted.ExtractionError, match="not a capacitance"):
        extracted.wiring(path)
    path.write_text(CASE.read_text().replace("C1 y vss 1.5e-15", "C1 y"))
    with pytest.raises(extracted.ExtractionError, match="cannot read"):
        extracted.wiring(path)


def test_a_netlist_without_capacitors_fails(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text("\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("C")))
    with pytest.raises(extracted.ExtractionError, match="no capacitors"):
        extracted.wiring(path)

import concurrent.futures
import re
from pathlib import Path

import pytest

from thorn_timer import kit as kits
from thorn_timer import ngspice
from thorn_timer.kit import KitError
from thorn_timer.ngspice import Corner

CAP = """* mim capacitance at 1 MHz
MODELS
v1 top 0 dc 0 ac 1
X1 top 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.control
set num_threads=1
ac lin 1 1meg 1meg
let cap_ff = -imag(i(v1)) / (2 * pi * 1meg) * 1e15
echo "cap_ff = $&cap_ff"
.endc
.end
"""


@pytest.fixture(scope="module")
def capacitance(pdk_root, tmp_path_factory):
    """cap_ff of a 10 um x 10 um MiM capacitor under each set of model lines, the four runs at once."""
    library = kits.kit_path("sky130A", "lib")
    models = {
        "hh": f'.lib "{library}" hh\n',
        "nominal": Corner("x", "ss", 1.0, 27).models(),
        "high": Corner("x", "ss", 1.0, 27, "high", "high").models(),
        "low": Corner("x", "ss", 1.0, 27, "low", "low").models(),
    }
    folder = tmp_path_factory.mktemp("passives")

    def measure(name):
        deck = CAP.replace("MODELS\n", models[name])
        return ngspice.run(deck, folder / name, wanted=("cap_ff",))["cap_ff"]

    with concurrent.futures.ThreadPoolExecutor(len(models)) as pool:
        return dict(zip(models, pool.map(measure, models)))


def test_the_nominal_capacitance_matches_the_hand_value(capacitance):
    # 2 fF/um2 x (10 um + 0.15 um)^2 = 206.0 fF
    assert capacitance["nominal"] == pytest.approx(206.0, rel=1e-3)


def test_high_capacitors_match_the_kit_hh_section(capacitance):
    assert capacitance["high"] == pytest.approx(capacitance["hh"], rel=1e-3)
    assert capacitance["high"] > 1.05 * capacitance["nominal"]


def test_low_capacitors_are_under_nominal(capacitance):
    assert capacitance["low"] < capacitance["nominal"]


def test_the_section_keeps_the_process_and_swaps_the_passives(pdk_root):
    section = Corner("x", "ss", 1.0, 27, "low", "high").models()
    assert "parameters_fet_ss.spice" in section
    assert "parameters_res_low.spice" in section and "parameters_cap_high.spice" in section
    assert "_nom.spice" not in section and "typical" not in section


@pytest.mark.parametrize("res, cap, words", [("typical", "nom", "unknown resistor corner 'typical'"),
                                             ("nom", "hh", "unknown capacitor corner 'hh'")])
def test_an_unknown_passive_corner_raises(pdk_root, res, cap, words):
    with pytest.raises(KitError, match=words):
        Corner("x", "ss", 1.0, 27, res, cap).models()


def test_an_unknown_process_or_kit_raises(pdk_root):
    with pytest.raises(KitError, match="no library section 'xx'"):
        Corner("x", "xx", 1.0, 27, "high", "high").models()
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        Corner("x", "ss", 1.0, 27).models("nokit")


def test_an_unknown_process_with_nominal_passives_raises(pdk_root):
    with pytest.raises(KitError):
        Corner("x", "xx", 1.0, 27).models()


@pytest.mark.parametrize("res, cap", [("nom", "high"), ("low", "nom")])
def test_a_mixed_passive_corner_that_the_kit_lacks_is_refused(pdk_root, res, cap):
    with pytest.raises(KitError, match="no such pair"):
        kits.section_with_passives("sky130A", "ss", res, cap)


@pytest.mark.parametrize("res, cap", [("high", "low"), ("low", "high")])
def test_a_crossed_passive_corner_includes_only_kit_files(pdk_root, res, cap):
    section = kits.section_with_passives("sky130A", "ss", res, cap)
    included = re.findall(r'^\.include\s+"([^"]+)"', section, re.M)
    assert included and all(Path(path).is_file() for path in included)

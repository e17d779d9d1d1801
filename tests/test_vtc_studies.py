import importlib.util

import pytest

from conftest import ROOT


def _load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "doc" / "studies" / name / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


crossings = _load("vtc_crossings")
power_up = _load("vtc_power_up")

GOOD = {"az_up_mv": 0.1, "az_down_mv": 0.1, "early": 0, "cross_mv_010": 60.0, "cross_mv_050": 60.0,
        "cross_mv_090": 60.0}


def test_a_run_within_every_row_misses_none():
    assert crossings.misses(GOOD) == []


@pytest.mark.parametrize("name, value", [
    ("az_up_mv", 0.8001), ("az_down_mv", 0.8001), ("early", 1), ("cross_mv_010", -0.001), ("cross_mv_050", -0.001),
    ("cross_mv_090", -897.3)])
def test_a_figure_just_past_its_row_is_a_miss(name, value):
    assert crossings.misses(dict(GOOD, **{name: value})) == [name]


@pytest.mark.parametrize("name, value", [("az_up_mv", 0.8), ("cross_mv_090", 0.0)])
def test_a_figure_on_its_limit_is_met(name, value):
    assert crossings.misses(dict(GOOD, **{name: value})) == []


def test_two_misses_are_both_named_whichever_comes_first():
    assert crossings.misses(dict(GOOD, az_up_mv=2.0, cross_mv_010=-5.0)) == ["az_up_mv", "cross_mv_010"]
    assert crossings.misses(dict(GOOD, az_down_mv=2.0, az_up_mv=0.0)) == ["az_down_mv"]


def test_a_missing_figure_is_an_error():
    figures = dict(GOOD)
    del figures["early"]
    with pytest.raises(KeyError):
        crossings.misses(figures)


# POWER-UP SEQUENCE
# Every switch stays open for CHARGE once the supply is valid, then az is held for HELD

def _level(points, time):
    return [level for moment, level in points if moment <= time][-1]


def test_the_switches_stay_open_while_the_boot_capacitors_charge():
    first = power_up.RAMP_UP + power_up.CHARGE + power_up.HELD - 100e-9
    for name in ("smp", "az1", "az2", "azk1", "azk2", "rst", "rmp"):
        points = power_up._edges(*power_up.PHASES[name], first)
        for time in (0.5e-6, power_up.RAMP_UP + 0.5 * power_up.CHARGE):
            assert _level(points, time) == 0, name


def test_the_first_auto_zero_lasts_the_hold_and_the_second_search_is_regular():
    first = power_up.RAMP_UP + power_up.CHARGE + power_up.HELD - 100e-9
    start = power_up.RAMP_UP + power_up.CHARGE
    smp = power_up._edges(*power_up.PHASES["smp"], first)
    assert _level(smp, start + 2e-9) == 1
    assert _level(smp, first + 103e-9) == 1
    assert _level(smp, first + 104e-9) == 0
    assert _level(smp, first + power_up.PERIOD + 50e-9) == 1
    rst = power_up._edges(*power_up.PHASES["rst"], first)
    assert _level(rst, start + 15e-9) == 1
    assert _level(rst, start + 30e-9) == 0
    assert _level(rst, first + power_up.PERIOD + 15e-9) == 1

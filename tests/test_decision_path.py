import importlib.util
from pathlib import Path

import numpy as np
import pytest

# Loaded under its own name, since the latch study has a judge module of the same name
SOURCE = Path(__file__).resolve().parent.parent / "doc" / "studies" / "decision_path" / "judge.py"
SPEC = importlib.util.spec_from_file_location("decision_path_judge", SOURCE)
judge = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(judge)

VDD = 1.0
TIME = np.linspace(0, 4e-9, 4001)
HIGH = {"addr0", "addr1", "addr2"}


def ramp(start, low=0.0, high=VDD, width=50e-12):
    return np.interp(TIME, [start, start + width], [low, high])


def bits(last=2e-9, addr3=None):
    found = {"addr0": ramp(1.9e-9), "addr1": ramp(1.95e-9), "addr2": ramp(last)}
    found["addr3"] = np.zeros_like(TIME) if addr3 is None else addr3
    return found


# ADDRESS SETUP

def test_setup_of_31_ps_passes():
    margin, faults = judge.setup(TIME, ramp(2.031e-9), bits(), HIGH, VDD)
    assert margin == pytest.approx(31e-12, abs=0.5e-12)
    assert faults == []


def test_setup_of_29_ps_fails():
    margin, faults = judge.setup(TIME, ramp(2.029e-9), bits(), HIGH, VDD)
    assert margin == pytest.approx(29e-12, abs=0.5e-12)
    assert faults == ["setup short"]


def test_bit_that_never_rises_fails():
    found = bits()
    found["addr1"] = np.zeros_like(TIME)
    _, faults = judge.setup(TIME, ramp(2.1e-9), found, HIGH, VDD)
    assert "addr1 never rises" in faults


def test_valid_before_a_bit_fails():
    margin, faults = judge.setup(TIME, ramp(1.98e-9), bits(), HIGH, VDD)
    assert margin < 0
    assert "addr2 after valid" in faults


def test_bit_that_must_stay_low_and_rises_fails():
    _, faults = judge.setup(TIME, ramp(2.1e-9), bits(addr3=ramp(1.5e-9)), HIGH, VDD)
    assert "addr3 rises" in faults


def test_valid_that_never_rises_fails():
    margin, faults = judge.setup(TIME, np.zeros_like(TIME), bits(), HIGH, VDD)
    assert margin is None
    assert faults == ["valid never rises"]


# LOSING GRANT

@pytest.mark.parametrize("active_low", [True, False])
def test_loser_at_009_vdd_passes(active_low):
    idle = VDD if active_low else 0.0
    moved = ramp(1.5e-9, idle, idle + (-0.09 if active_low else 0.09) * VDD)
    excursion, past = judge.loser(moved, VDD, active_low)
    assert excursion == pytest.approx(0.09)
    assert not past


@pytest.mark.parametrize("active_low", [True, False])
def test_loser_at_011_vdd_fails(active_low):
    idle = VDD if active_low else 0.0
    moved = ramp(1.5e-9, idle, idle + (-0.11 if active_low else 0.11) * VDD)
    excursion, past = judge.loser(moved, VDD, active_low)
    assert excursion == pytest.approx(0.11)
    assert past


# WORST OF BOTH ORDERS

@pytest.mark.parametrize("order", [(900.0, 950.0), (950.0, 900.0)])
def test_greatest_path_is_picked_in_either_order(order):
    assert judge.worst(order) == 950.0


@pytest.mark.parametrize("order", [(31.0, 45.0), (45.0, 31.0)])
def test_least_setup_is_picked_in_either_order(order):
    assert judge.worst(order, greatest=False) == 31.0


def test_missing_figure_is_skipped_and_none_when_all_are():
    assert judge.worst([None, 12.0]) == 12.0
    assert judge.worst([None, None]) is None


# MISSING TRACE

def test_missing_trace_fails():
    with pytest.raises(judge.DataError):
        judge.trace({"ga": ramp(1e-9)}, "gb")


def test_data_file_without_a_probe_fails(tmp_path):
    path = tmp_path / "path.dat"
    rows = "\n".join(f"{t:.6e} {v:.6e}" for t, v in zip(TIME[:5], ramp(1e-9)[:5]))
    path.write_text("time ga\n" + rows + "\n")
    with pytest.raises(judge.DataError):
        judge.load(path, ["ga", "gb"])


def test_read_window_flags_a_drooping_grant():
    droop = np.where((TIME > 3e-9) & (TIME < 3.2e-9), 0.15, 0.0)
    waves = {"ga": droop, "valid": np.full_like(TIME, VDD)}
    assert judge.held(TIME, waves, {"ga": 0.0, "valid": VDD}, VDD, 2.5e-9, 3.5e-9) == ["ga"]
    assert judge.held(TIME, waves, {"ga": 0.0, "valid": VDD}, VDD, 3.3e-9, 3.9e-9) == []

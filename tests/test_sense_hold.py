import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc" / "studies" / "decision_path" / "hold"))

import hold_judge  # noqa: E402

VDD = 1.4
START, STOP = 0.35e-9, 220.35e-9
ARRIVAL = 1e-9
TIME = np.linspace(0, STOP, 2201)


def level(value):
    return np.full_like(TIME, value)


def droop(to):
    """A node that sags from vdd to a level by the end of the window."""
    return np.interp(TIME, [0, STOP], [VDD, to])


def fall(start, to=0.0, width=50e-12):
    return np.interp(TIME, [start, start + width], [VDD, to])


def idle_waves(**changes):
    waves = {"o1": level(VDD), "o2": level(VDD), "gan": level(VDD), "gbn": level(VDD)}
    waves.update(changes)
    return waves


def one_waves(**changes):
    waves = {"o1": fall(1.2e-9), "o2": level(VDD), "gan": fall(1.5e-9), "gbn": level(VDD)}
    waves.update(changes)
    return waves


# LATCH NODE FLOOR

def test_node_just_above_floor_passes():
    found = hold_judge.judge_idle(TIME, idle_waves(o1=droop(0.901 * VDD)), VDD, START, STOP)
    assert found["faults"] == []
    assert found["node"] == pytest.approx(0.901)


def test_node_just_below_floor_fails():
    found = hold_judge.judge_idle(TIME, idle_waves(o2=droop(0.899 * VDD)), VDD, START, STOP)
    assert found["faults"] == ["latch node sank"]


def test_node_sinking_before_late_input_fails():
    sunk = np.interp(TIME, [0, 150e-9, 200.2e-9, 200.3e-9], [VDD, 0.899 * VDD, 0.899 * VDD, 0])
    waves = one_waves(o1=sunk, gan=fall(200.5e-9))
    found = hold_judge.judge_one(TIME, waves, VDD, START, STOP, 200e-9)
    assert "latch node sank" in found["faults"]


# IDLE GRANTS

def test_idle_grant_at_009_vdd_passes():
    found = hold_judge.judge_idle(TIME, idle_waves(gan=fall(100e-9, 0.91 * VDD)), VDD, START, STOP)
    assert found["faults"] == []
    assert found["grant"] == pytest.approx(0.09)


def test_idle_grant_at_011_vdd_fails():
    found = hold_judge.judge_idle(TIME, idle_waves(gbn=fall(100e-9, 0.89 * VDD)), VDD, START, STOP)
    assert found["faults"] == ["grant without input"]


# ONE INPUT

def test_one_input_granted_passes():
    found = hold_judge.judge_one(TIME, one_waves(), VDD, START, STOP, ARRIVAL)
    assert found["faults"] == []


def test_loser_at_009_vdd_passes():
    found = hold_judge.judge_one(TIME, one_waves(gbn=fall(1.4e-9, 0.91 * VDD)), VDD, START, STOP, ARRIVAL)
    assert found["faults"] == []
    assert found["loser"] == pytest.approx(0.09)


def test_loser_at_011_vdd_fails():
    found = hold_judge.judge_one(TIME, one_waves(gbn=fall(1.4e-9, 0.89 * VDD)), VDD, START, STOP, ARRIVAL)
    assert found["faults"] == ["loser past limit"]


def test_no_grant_fails():
    found = hold_judge.judge_one(TIME, one_waves(gan=level(VDD)), VDD, START, STOP, ARRIVAL)
    assert "no grant" in found["faults"]


def test_grant_before_input_fails():
    found = hold_judge.judge_one(TIME, one_waves(gan=fall(100e-9)), VDD, START, STOP, 200e-9)
    assert "grant before input" in found["faults"]


# MISSING DATA

@pytest.mark.parametrize("name", hold_judge.TRACES)
def test_missing_trace_fails_idle(name):
    waves = idle_waves()
    del waves[name]
    assert hold_judge.judge_idle(TIME, waves, VDD, START, STOP)["faults"] == [f"missing trace {name}"]


def test_empty_trace_fails_one():
    found = hold_judge.judge_one(TIME, one_waves(gbn=np.array([])), VDD, START, STOP, ARRIVAL)
    assert found["faults"] == ["missing trace gbn"]


def test_short_run_fails():
    cut = TIME < 100e-9
    waves = {name: values[cut] for name, values in idle_waves().items()}
    assert hold_judge.judge_idle(TIME[cut], waves, VDD, START, STOP)["faults"] == ["run ends before the window does"]


def test_instance_leaves_out_absent_probe():
    waves = {"x2.o1": level(VDD), "x2.o2": level(VDD), "gan2": level(VDD)}
    traces = hold_judge.instance(waves, 2)
    assert hold_judge.missing(traces) == ["gbn"]


def test_missing_data_file_raises(tmp_path):
    with pytest.raises(hold_judge.DataError):
        hold_judge.load(tmp_path / "hold.dat")


def test_data_file_is_read(tmp_path):
    path = tmp_path / "hold.dat"
    path.write_text("time vdd gan0\n0 1.4 1.4\n1e-9 1.4 1.3\n2e-9 1.4 0.1\n")
    time, waves = hold_judge.load(path)
    assert list(waves) == ["vdd", "gan0"]
    assert time[-1] == pytest.approx(2e-9)


def test_delay_from_input_to_grant():
    rise = np.interp(TIME, [1.0e-9, 1.1e-9], [0, VDD])
    found = hold_judge.judge_one(TIME, one_waves(a=rise, gan=fall(1.4e-9, width=100e-12)), VDD, START, STOP, ARRIVAL)
    assert found["delay"] == pytest.approx(0.4e-9, abs=2e-12)

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc" / "studies" / "latch"))

import judge  # noqa: E402

VDD = 1.0
TIME = np.linspace(0, 4e-9, 401)


def ramp(start, low=0.0, high=VDD, width=50e-12):
    return np.interp(TIME, [start, start + width], [low, high])


def fall(start, to=0.0):
    return ramp(start, VDD, to)


IDLE = np.full_like(TIME, VDD)
INPUT_A = ramp(1e-9)
INPUT_B = ramp(1.1e-9)


# LOSER EXCURSION

def test_loser_at_009_vdd_passes():
    verdict = judge.judge(TIME, INPUT_A, INPUT_B, fall(1.5e-9), fall(1.4e-9, 0.91 * VDD), VDD, "a")
    assert verdict["faults"] == []
    assert verdict["loser"] == pytest.approx(0.09)


def test_loser_at_011_vdd_fails():
    verdict = judge.judge(TIME, INPUT_A, INPUT_B, fall(1.5e-9), fall(1.4e-9, 0.89 * VDD), VDD, "a")
    assert "loser past limit" in verdict["faults"]


# BOTH AND NONE

def test_both_grants_asserted_fails():
    grant_a, grant_b = fall(1.5e-9), fall(1.6e-9)
    assert judge.both_asserted(grant_a, grant_b, VDD)
    assert "both asserted" in judge.judge(TIME, INPUT_A, INPUT_B, grant_a, grant_b, VDD, "a")["faults"]


def test_no_grant_fails():
    verdict = judge.judge(TIME, INPUT_A, INPUT_B, IDLE, IDLE, VDD, "a")
    assert verdict["delay"] is None
    assert "no grant" in verdict["faults"]
    assert judge.none_asserted(IDLE, IDLE, VDD)
    assert judge.final(IDLE, IDLE, VDD) is None


# EARLIER OF TWO

@pytest.mark.parametrize("first", ["a", "b"])
def test_earlier_of_two_grants(first):
    early, late = fall(1.5e-9), fall(2.5e-9)
    grant_a, grant_b = (early, late) if first == "a" else (late, early)
    assert judge.earlier(TIME, grant_a, grant_b, VDD) == first


def test_delay_runs_from_first_input_to_grant():
    verdict = judge.judge(TIME, INPUT_A, INPUT_B, fall(1.5e-9), IDLE, VDD, "a")
    assert verdict["delay"] == pytest.approx(0.5e-9, abs=1e-12)
    faults = judge.judge(TIME, INPUT_A, INPUT_B, IDLE, fall(1.5e-9), VDD, "a")["faults"]
    assert {"no grant", "wrong winner"} <= set(faults)


# DATA FILES

def write(path, rows, header="time v(a0) v(b0)"):
    path.write_text(header + "\n" + "\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")
    return path


def test_data_file_reads(tmp_path):
    path = write(tmp_path / "run.dat", [(0, 0, 0), (1e-12, 0.5, 0.1), (2e-12, 1, 0.2)])
    time, waves = judge.load(path, ["v(a0)", "v(b0)"])
    assert list(time) == [0, 1e-12, 2e-12]
    assert list(waves["v(b0)"]) == [0, 0.1, 0.2]


def test_missing_data_file_raises(tmp_path):
    with pytest.raises(judge.DataError):
        judge.load(tmp_path / "absent.dat", ["v(a0)"])


@pytest.mark.parametrize("rows, header", [
    ([(0, 0, 0), (1e-12, "nan", 0), (2e-12, 1, 0)], "time v(a0) v(b0)"),
    ([(0, 0, 0), (1e-12, "x", 0), (2e-12, 1, 0)], "time v(a0) v(b0)"),
    ([(0, 0, 0), (1e-12, 0), (2e-12, 1, 0)], "time v(a0) v(b0)"),
    ([(0, 0, 0), (1e-12, 0, 0), (2e-12, 1, 0)], "time v(a0) v(c0)"),
    ([(0, 0, 0), (2e-12, 0, 0), (1e-12, 1, 0)], "time v(a0) v(b0)"),
])
def test_garbled_data_file_raises(tmp_path, rows, header):
    with pytest.raises(judge.DataError):
        judge.load(write(tmp_path / "run.dat", rows, header), ["v(a0)", "v(b0)"])

import importlib.util

import numpy
import pytest

from conftest import ROOT


def _module(folder, name):
    spec = importlib.util.spec_from_file_location(f"{folder}_{name}", ROOT / "doc" / "studies" / folder / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


levels = _module("or_levels", "measure")
path = _module("critical_path", "path")
table = _module("critical_path", "mc_table")


# OR LEVELS
def test_a_crossing_is_interpolated_either_way():
    time = [0.0, 1.0, 2.0, 3.0]
    assert levels.crossing(time, [0.0, 0.2, 0.8, 1.0], 0.5) == pytest.approx(1.5)
    assert levels.crossing(time, [1.0, 1.0, 0.0, 0.0], 0.25) == pytest.approx(1.75)
    assert levels.crossing(time, [0.0, 0.1, 0.2, 0.3], 0.5) is None


@pytest.mark.parametrize("early, late, lead", [(1.00, 1.05, 0.05), (1.05, 1.00, -0.05)])
def test_the_head_start_is_the_late_input_less_the_early_one(early, late, lead):
    assert levels.head_start({"xtree.y3_0": early, "xtree.y3_1": late}, "s4a") == pytest.approx(lead)
    assert levels.head_start({"xtree.y3_1": early, "xtree.y3_0": late}, "s4b") == pytest.approx(lead)


@pytest.mark.parametrize("values", [(41, 39), (39, 41)])
def test_the_least_head_start_in_either_order(values):
    assert levels.least(values) == 39


def test_a_missing_head_start_gives_no_least():
    assert levels.least([41, None]) is None
    assert levels.head_start({"xtree.y3_0": 1.0}, "s4a") is None


# CRITICAL PATH
def _data(path, columns):
    numpy.savetxt(path, numpy.column_stack(columns), header="time v", comments="")


def test_crossings_of_the_path_deck(tmp_path):
    time = numpy.linspace(0, 2e-9, 201)
    rising = numpy.clip((time - 1.0e-9) / 0.2e-9, 0, 1)
    _data(tmp_path / "c.dat", [time, rising, time, 1 - rising, time, 0 * time])
    found = path.crossings(tmp_path / "c.dat", ["up", "down", "flat"], 1.0)
    assert found["up"] == pytest.approx(1100 - 500, abs=0.5)
    assert found["down"] == pytest.approx(1100 - 500, abs=0.5)
    assert found["flat"] is None


def test_a_garbled_or_missing_crossing_file_fails(tmp_path):
    time = numpy.linspace(0, 1e-9, 11)
    _data(tmp_path / "c.dat", [time, time])
    with pytest.raises(ValueError, match="columns"):
        path.crossings(tmp_path / "c.dat", ["one", "two"], 1.0)
    with pytest.raises(OSError):
        path.crossings(tmp_path / "none.dat", ["one"], 1.0)


# MONTE CARLO TABLE
def _sample(runs, number, latency, head):
    folder = runs / f"ss_1v0_m40_sample_{number}"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(f"latency_ns = {latency}\nhead_start_ps = {head}\nresolution_ps = 10000\n")


@pytest.mark.parametrize("first, second", [((2.7, 30), (2.9, 20)), ((2.9, 20), (2.7, 30))])
def test_the_table_picks_the_worst_sample_in_either_order(tmp_path, capsys, monkeypatch, first, second):
    monkeypatch.setattr(table, "RUNS", tmp_path)
    _sample(tmp_path, 1, *first)
    _sample(tmp_path, 2, *second)
    table.main()
    worst = 1 if first[0] > second[0] else 2
    assert f"worst latency 2.900 ns in sample {worst}, least head start 20.0 ps in sample {worst}" in capsys.readouterr().out


def test_a_log_without_its_figure_fails(tmp_path):
    (tmp_path / "run.log").write_text("latency_ns = 2.7\nresolution_ps = 10000\n")
    with pytest.raises(ValueError, match="head_start_ps"):
        table.figures(tmp_path / "run.log")
    (tmp_path / "run.log").write_text("latency_ns = 2.7\nlatency_ns = 2.8\nhead_start_ps = 1\nresolution_ps = 1\n")
    with pytest.raises(ValueError, match="2 values of latency_ns"):
        table.figures(tmp_path / "run.log")


# DENSE CELLS
dense = _module("dense_cells", "table")
CASES = ROOT / "tests" / "cases" / "dense"


def test_the_junction_estimate_against_a_hand_calculation():
    # nMOS drain: 0.5 um2 x 1.2095 + (3 - 1) um x 0.0323 + 1 um x 0.17953 = 0.8489 fF
    # pMOS source: 0.8 um2 x 0.76536 + (5.6 - 2) um x 0.0916 + 2 um x 0.23916 = 1.4204 fF
    area, perimeter, capacitance = dense.junctions(CASES / "two_devices.spice")["x"]
    assert area == pytest.approx(1.3)
    assert perimeter == pytest.approx(8.6)
    assert capacitance == pytest.approx(2.2692, abs=0.001)


def test_a_device_without_junction_sizes_fails():
    with pytest.raises(ValueError, match="no junction sizes"):
        dense.junctions(CASES / "no_sizes.spice")


def test_a_missing_netlist_fails():
    with pytest.raises(OSError):
        dense.junctions(CASES / "absent.spice")

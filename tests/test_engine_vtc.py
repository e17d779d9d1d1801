import dataclasses
import shutil
from types import SimpleNamespace

import pytest

from thorn_timer import __main__ as command
from thorn_timer import description, ngspice
from thorn_timer.engine import batch, corners, equations, vtc
from thorn_timer.engine.vtc import Judged, Point, VtcError, Worst
from conftest import CASES

VTC_CASES = CASES / "vtc"

HOT = vtc.CornerFigures("ff_1v4_125", 1.4, 125.0, 0.47, 16.0, 15e3, 1300.0, 0.93e-15, 7.5e-15, 4.3e-15, 2.2e-15,
                        vtc.Mim(1.78e-15, 0.055))
COLD = vtc.CornerFigures("ss_1v0_m40", 1.0, -40.0, 0.6, 25.0, 10e3, 5000.0, 0.8e-15, 7.5e-15, 4.6e-15, 2.3e-15,
                         vtc.Mim(2.23e-15, 0.245))
WIRING = vtc.Wiring(n1_f=26e-15, o1_f=16e-15, n2_f=13.8e-15, boosted_f=12e-15)
DRAWN = {("vtc_core", "MP1"): SimpleNamespace(w=2.0, l=2.0), ("vtc_boot", "MCB"): SimpleNamespace(w=5.0, l=3.0)}


# FIRST SIZING

def test_the_first_sizing_by_hand():
    first = vtc.first_sizing(COLD, HOT, WIRING, DRAWN)
    # kT/C of a pair at 125 C: 395.79 fF; sqrt(395.79 / 1.78) - 0.055 = 14.8565 um, up to 14.86 um
    assert first.c1_least_f == pytest.approx(395.79e-15, rel=1e-4)
    assert first.c1_side_um == 14.86
    # n2 carries 2.2 + 13.8 = 16 fF besides C2: 16 x 0.85 / 0.15 = 90.667 fF, sqrt(90.667 / 1.78) - 0.055 = 7.082 um
    assert first.c2_f == pytest.approx(90.667e-15, rel=1e-4)
    assert first.c2_side_um == 7.09
    # cold: C1 = 2.23 x 15.105^2 = 508.80 fF, C2 = 2.23 x 7.335^2 = 119.98 fF; behind S_az1 508.80 + 26 + 4.6 =
    # 539.40 fF, the loop 539.40 + 119.98 + 16 = 675.38 fF
    assert first.behind_switch_f == pytest.approx(539.40e-15, rel=1e-4)
    assert first.loop_f == pytest.approx(675.38e-15, rel=1e-4)
    # step 0.4 V, I/gm = 40 mV, ln(400) = 5.9915; 10 kohm x 539.40 fF x 5.9915 = 32.318 ns of R_on C, and
    # 675.38 fF x (360 + 40 x 5.9915) mV = 405.00 fC in the 45.682 ns left: 8.8655 uA, 1 uA per um of MP1
    assert first.step_v == pytest.approx(0.4)
    assert first.settle_s == pytest.approx(78e-9)
    assert first.bias_a == pytest.approx(8.8655e-6, rel=1e-4)
    assert first.mp1_w_um == 8.87
    # 5 kohm um x 508.80 fF / 0.4 ns = 6.36 um; 6.36 x 0.8 + 12 = 17.088 fF, times 0.9 / 0.1 = 153.79 fF,
    # / 7.5 fF/um2 / 3 um = 6.835 um
    assert first.switch_w_um == 6.36
    assert first.gate_f == pytest.approx(17.088e-15, rel=1e-6)
    assert first.boot_f == pytest.approx(153.79e-15, rel=1e-4)
    assert (first.mcb_w_um, first.mcb_l_um) == (6.84, 3.0)


def test_a_switch_too_slow_for_the_auto_zero_phase_is_refused():
    # 20 kohm x 539.40 fF x 5.9915 = 64.6 ns leaves room, 25 kohm gives 80.8 ns, more than the 78 ns
    assert vtc.first_sizing(dataclasses.replace(COLD, az1_ohm=20e3), HOT, WIRING, DRAWN).bias_a > 0
    with pytest.raises(equations.EquationError, match="no current"):
        vtc.first_sizing(dataclasses.replace(COLD, az1_ohm=25e3), HOT, WIRING, DRAWN)


def test_the_corner_table_says_where_no_current_settles():
    first = vtc.first_sizing(COLD, HOT, WIRING, DRAWN)
    slow = dataclasses.replace(COLD, corner="sf_1v0_m40", az1_ohm=25e3)
    table = vtc.corner_table({"ss_1v0_m40": COLD, "sf_1v0_m40": slow}, first, WIRING).splitlines()
    assert table[2].endswith("| 8.87 |")
    assert "| none, no current settles within 78 ns: the switch alone takes 80.79 ns |" in table[3]


def test_a_stage_load_that_does_not_mirror_the_reference_is_refused():
    assert vtc.reference_a_per_um(2.0) == pytest.approx(1e-6)
    drawn = dict(DRAWN)
    drawn["vtc_core", "MP1"] = SimpleNamespace(w=2.0, l=1.0)
    with pytest.raises(VtcError, match="does not mirror"):
        vtc.first_sizing(COLD, HOT, WIRING, drawn)


def test_the_hand_design_run_the_other_way():
    drawn = dict(DRAWN)
    drawn.update({("vtc_c1", "C1"): SimpleNamespace(w=14.0, l=14.0), ("vtc_c2", "C1"): SimpleNamespace(w=7.0, l=7.0),
                  ("vtc_boot", "MS"): SimpleNamespace(w=4.0, l=0.15)})
    checks = dict(zip(("noise", "settle", "lag", "boost", "k2"), vtc.hand_checks(COLD, HOT, WIRING, drawn).values()))
    # C1 = 1.78 x 14.055^2 = 351.62 fF at the hot corner: sqrt(9.8947e-20 / 351.62 fF) = 0.5305 mV
    assert checks["noise"] == (pytest.approx(0.5305, rel=1e-3), "mV")
    # 5 kohm um / 4 um x 2.23 x 14.245^2 fF = 1.25 kohm x 452.51 fF = 0.5656 ns
    assert checks["lag"] == (pytest.approx(0.5656, rel=1e-3), "ns")
    # 112.5 fF of MCB against 4 x 0.8 + 12 = 15.2 fF
    assert checks["boost"] == (pytest.approx(112.5 / 127.7, rel=1e-6), "of vdd")
    # C2 = 1.78 x 7.055^2 = 88.596 fF against 16 fF
    assert checks["k2"] == (pytest.approx(88.596 / 104.596, rel=1e-4), "")
    assert checks["settle"][0] > 78


# MIM FROM TWO SIDES

def test_the_mim_fit_gives_back_the_kit_terms():
    # nominal: 2 fF/um2 x 10.15^2 = 206.045 fF and 2 x 20.15^2 = 812.045 fF
    mim = vtc.mim_fit(206.045e-15, 812.045e-15)
    assert mim.area_f_per_um2 == pytest.approx(2e-15, rel=1e-9)
    assert mim.edge_um == pytest.approx(0.15, rel=1e-6)
    assert mim.capacitance_f(14) == pytest.approx(400.445e-15, rel=1e-9)
    assert mim.side_um(400.445e-15) == pytest.approx(14, rel=1e-9)
    for small, large in ((812e-15, 206e-15), (206e-15, 206e-15), (0, 206e-15), (float("nan"), 206e-15)):
        with pytest.raises(VtcError):
            vtc.mim_fit(small, large)


def test_sizes_go_up_to_the_grid():
    assert vtc.up(6.35999) == 6.36
    assert vtc.up(6.36) == 6.36
    assert vtc.up(6.3601) == 6.37


# JUDGING A POINT

def bench_results(**changes):
    base = {"az_error_mv": 0.1, "delay_ps_050": 12000.0, "n1_min_v": -0.25, "early": 0.0}
    results = {"tt": dict(base), "ss_1v0_m40": dict(base)}
    for corner, figures in changes.items():
        results[corner].update(figures)
    return results


@pytest.mark.parametrize("first, second", [("tt", "ss_1v0_m40"), ("ss_1v0_m40", "tt")])
def test_the_worst_figures_of_a_point_whichever_corner_holds_them(first, second):
    results = bench_results(**{first: {"az_error_mv": 0.31, "delay_ps_050": 9000.0, "n1_min_v": -0.31},
                               second: {"az_error_mv": 0.12, "delay_ps_050": 13000.0, "n1_min_v": -0.2}})
    judged = vtc.judge(Point(2, 7), 2e-6, results, ["tt", "ss_1v0_m40"])
    assert judged.az_error == Worst(0.31, first)
    assert judged.delay == Worst(13000.0, second)
    assert judged.n1_min == Worst(-0.31, first)
    assert judged.early == 0 and judged.passes


@pytest.mark.parametrize("results, words", [
    (bench_results(tt={"az_error_mv": float("nan")}), "az_error_mv"),
    (bench_results(tt={"delay_ps_050": "12000"}), "delay_ps_050"),
    (bench_results(tt={"early": 0.5}), "not a count"),
    (bench_results(tt={"early": -1.0}), "not a count"),
    (bench_results(tt={"n1_min_v": None}), "n1_min_v"),
    ({"tt": bench_results()["tt"]}, "no bench results at ss_1v0_m40"),
])
def test_a_missing_or_garbled_figure_raises(results, words):
    with pytest.raises(VtcError, match=words):
        vtc.judge(Point(2, 7), 2e-6, results, ["tt", "ss_1v0_m40"])


def test_a_figure_left_out_of_a_corner_raises():
    results = bench_results()
    del results["ss_1v0_m40"]["delay_ps_050"]
    with pytest.raises(VtcError, match="ss_1v0_m40: the bench gave delay_ps_050 = None"):
        vtc.judge(Point(2, 7), 2e-6, results, ["tt", "ss_1v0_m40"])


# CHOICE

def entry(width, side, az, delay, early=0.0, error=""):
    if error:
        return Judged(Point(width, side), width * 1e-6, error=error)
    return Judged(Point(width, side), width * 1e-6, Worst(az, "tt"), Worst(delay, "tt"), Worst(-0.2, "tt"), early)


def both_orders(entries):
    return [list(entries), list(reversed(entries))]


def test_the_least_passing_current_wins():
    for entries in both_orders([entry(1.0, 5, 0.39, 15000), entry(1.5, 5, 0.1, 9000), entry(3.0, 7, 0.05, 7000)]):
        assert vtc.choose(entries).point == Point(1.0, 5)


def test_a_point_that_misses_the_auto_zero_error_is_never_chosen():
    for entries in both_orders([entry(1.0, 5, 0.401, 5000), entry(1.5, 7, 0.4, 9000)]):
        assert vtc.choose(entries).point == Point(1.5, 7)
    for entries in both_orders([entry(1.0, 5, 0.05, 5000, early=1.0), entry(1.0, 7, 0.0, 4000, error="no netlist"),
                                entry(2.0, 7, 0.3, 9000)]):
        assert vtc.choose(entries).point == Point(2.0, 7)


def test_the_least_delay_wins_at_the_least_current():
    for entries in both_orders([entry(1.5, 5, 0.1, 11000), entry(1.5, 7, 0.3, 10000), entry(2.0, 7, 0.1, 6000)]):
        assert vtc.choose(entries).point == Point(1.5, 7)


def test_a_tie_keeps_the_first_in_the_list():
    entries = [entry(1.5, 5, 0.1, 10000), entry(1.5, 7, 0.2, 10000)]
    assert vtc.choose(entries).point == Point(1.5, 5)
    assert vtc.choose(list(reversed(entries))).point == Point(1.5, 7)


def test_no_point_passes():
    assert vtc.choose([entry(1.0, 5, 0.5, 5000), entry(1.0, 7, 0.1, 5000, early=2.0), entry(2, 7, 0, 0, error="x")]) is None
    assert vtc.choose([]) is None


def test_the_points_of_the_search():
    found = vtc.points()
    assert [(p.mp1_w_um, p.c2_side_um) for p in found] == [(1.0, 5.0), (1.0, 7.0), (1.5, 5.0), (1.5, 7.0), (2.0, 5.0),
                                                          (2.0, 7.0), (3.0, 5.0), (3.0, 7.0)]
    assert found[2].name == "mp1_1v5_c2_5"
    assert found[2].sizes() == {"vtc_core": {"MP1": {"w": 1.5}}, "vtc_c2": {"C1": {"w": 5.0, "l": 5.0}}}


# WHAT THE DECKS PRINTED

def test_a_recorded_bench_run_is_read():
    output = (VTC_CASES / "bench_ss_1v0_m40.log").read_text()
    figures = batch.split(output, ("ss_1v0_m40",), vtc.BENCH_FIGURES)["ss_1v0_m40"]
    judged = vtc.judge(Point(2, 7), 2e-6, {"ss_1v0_m40": figures}, ["ss_1v0_m40"])
    assert judged.az_error == Worst(pytest.approx(0.08246), "ss_1v0_m40")
    assert judged.delay == Worst(pytest.approx(12375.0), "ss_1v0_m40")
    assert judged.early == 0 and judged.passes


@pytest.mark.parametrize("old, new", [("az_error_mv = 0.08246", ""), ("az_error_mv = 0.08246", "az_error_mv = 0.08x"),
                                      ("delay_ps_050 = 12375", "delay_ps_050 = nan")])
def test_a_bench_run_without_a_figure_raises(old, new):
    output = (VTC_CASES / "bench_ss_1v0_m40.log").read_text()
    assert old in output
    with pytest.raises(ngspice.SimulationError, match="no figure"):
        batch.split(output.replace(old, new), ("ss_1v0_m40",), vtc.BENCH_FIGURES)


def test_a_recorded_point_run_is_read():
    output = (VTC_CASES / "point_ss_1v0_m40.log").read_text()
    printed = batch.split(output, ("ss_1v0_m40",), vtc.POINT_FIGURES)["ss_1v0_m40"]
    corner = corners.by_name(corners.locked(), "ss_1v0_m40")
    drawn = {("vtc_boot", "MS"): SimpleNamespace(w=4.0, l=0.15), ("vtc_boot", "MCB"): SimpleNamespace(w=5.0, l=3.0)}
    figures = vtc.corner_figures(corner, printed, drawn)
    assert figures.gm_per_a == pytest.approx(printed["gm_s"] / printed["bias_a"])
    assert figures.switch_ohm_um == pytest.approx(printed["switch_ohm"] * 4)
    assert figures.boot_f_per_um2 == pytest.approx(printed["boot_f"] / 15)
    # the kit's high capacitor corner: 2.23 fF/um2 and 0.245 um
    assert figures.mim.area_f_per_um2 == pytest.approx(2.23e-15, rel=1e-5)
    assert figures.mim.edge_um == pytest.approx(0.245, rel=1e-4)
    for name, value in (("az1_ohm", -1.0), ("gm_s", 0.0), ("trip_v", float("inf")), ("boot_f", None)):
        with pytest.raises(VtcError, match=name):
            vtc.corner_figures(corner, dict(printed, **{name: value}), drawn)


def test_a_deck_is_marked_for_the_batch_runner():
    assert vtc.marked("t\n.control\nset num_threads=1\nop\n", "tt") == 't\n.control\nset num_threads=1\necho "@corner tt"\nop\n'
    with pytest.raises(VtcError):
        vtc.marked("t\n.control\nop\n", "tt")


def test_the_point_deck_at_the_cold_corner(tmp_path, pdk_root):
    # one short ngspice run
    corner = corners.by_name(corners.locked(), "ss_1v0_m40")
    figures = vtc.measure([corner], tmp_path)["ss_1v0_m40"]
    assert 0.5 < figures.trip_v < 0.7
    assert figures.mim.area_f_per_um2 == pytest.approx(2.23e-15, rel=1e-5)
    assert figures.mim.capacitance_f(14) == pytest.approx(452.5e-15, rel=1e-3)


# COMMAND

def outcome(chosen):
    figures = vtc.first_sizing(COLD, HOT, WIRING, DRAWN)
    judged = [entry(1.0, 5, 0.5, 9000), entry(1.5, 5, 0.2, 8000)]
    return vtc.Outcome({COLD.corner: COLD, HOT.corner: HOT}, COLD, HOT, WIRING, figures, {"k2 at ff_1v4_125": (0.85, "")}, judged,
                       judged[1] if chosen else None, 23, 60.0)


@pytest.fixture
def cells_copy(monkeypatch, tmp_path):
    folder = tmp_path / "cells"
    shutil.copytree(command.CELLS, folder)
    monkeypatch.setattr(command, "CELLS", folder)
    return folder


@pytest.mark.parametrize("write", [True, False])
def test_the_command_writes_the_chosen_point_unless_told_not_to(monkeypatch, cells_copy, tmp_path, capsys, write):
    monkeypatch.setattr(vtc, "size", lambda *arguments, **keywords: outcome(True))
    before = {path.name: path.read_text() for path in cells_copy.glob("*.toml")}
    argv = ["size", "vtc", "--workers", "2", "--out", str(tmp_path / "runs")] + ([] if write else ["--no-write"])
    assert command.main(argv) == 0
    printed = capsys.readouterr().out
    assert "| MP1 width | 8.87 um |" in printed
    assert "| ss_1v0_m40 | 0.600 | 25.0 | 10.0 | 5.00 | 2.230 | 0.245 | 8.87 |" in printed
    assert "| 1.5 (chosen) | 1.5 | 5 | 0.2000 |" in printed
    assert "Chosen: MP1 W = 1.5 um (1.5 uA), C2 5 x 5 um" in printed
    core = {i.name: i.device for i in description.load(cells_copy / "vtc_core.toml").instances}
    c2 = description.load(cells_copy / "vtc_c2.toml").instances[0].device
    changed = {path.name for path in cells_copy.glob("*.toml") if path.read_text() != before[path.name]}
    if write:
        assert (core["MP1"].w, core["MP1"].l, c2.w, c2.l) == (1.5, 2.0, 5.0, 5.0)
        assert changed == {"vtc_core.toml", "vtc_c2.toml"}
    else:
        assert changed == set()


def test_the_command_fails_when_no_point_passes(monkeypatch, cells_copy, tmp_path, capsys):
    monkeypatch.setattr(vtc, "size", lambda *arguments, **keywords: outcome(False))
    before = {path.name: path.read_text() for path in cells_copy.glob("*.toml")}
    assert command.main(["size", "vtc", "--out", str(tmp_path / "runs")]) == 1
    assert "no drawn point of vtc passes" in capsys.readouterr().err
    assert {path.name: path.read_text() for path in cells_copy.glob("*.toml")} == before

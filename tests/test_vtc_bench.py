import numpy

import pytest

from thorn_timer import ngspice
from thorn_timer.engine import corners
from conftest import ROOT

BENCH = ROOT / "benches" / "vtc.sp"
SCHEMATIC = ROOT / "build" / "spice" / "vtc.spice"
SLOPE = 6.2e6
PERIOD = 320e-9
C1 = 400.4e-15
INPUTS = (0.1, 0.1, 0.9, 0.9, 0.1, 0.5, 0.5)
PROBES = ("v(hit)", "v(xdut.n1)", "v(xdut.p)")


def _deck(corner, netlist, waves=None):
    text = BENCH.read_text()
    if waves:
        text = text.replace(".endc", f"wrdata {waves} {' '.join(PROBES)}\n.endc")
    return ngspice.bench(text, corner, (netlist,))


def _crossing(time, wave, level, start, stop, rising=True):
    """First time after start that wave crosses level in the given sense, by linear interpolation."""
    inside = (time >= start) & (time <= stop)
    index = numpy.nonzero(inside)[0]
    values = wave[index] - level
    for left, right in zip(index, index[1:]):
        a, b = wave[left] - level, wave[right] - level
        if (a < 0 <= b) if rising else (a > 0 >= b):
            return time[left] + (time[right] - time[left]) * (-a) / (b - a)
    raise AssertionError(f"no crossing of {level} between {start} and {stop}")


@pytest.fixture(scope="module")
def tt_run(tmp_path_factory, pdk_root):
    if not SCHEMATIC.is_file():
        pytest.fail(f"{SCHEMATIC} is missing; run make first")
    folder = tmp_path_factory.mktemp("vtc_bench")
    corner = next(c for c in corners.locked() if c.name == "tt")
    figures = ngspice.run(_deck(corner, SCHEMATIC, folder / "waves.txt"), folder)
    data = numpy.loadtxt(folder / "waves.txt")
    waves = {probe: data[:, 2 * index + 1] for index, probe in enumerate(PROBES)}
    return figures, data[:, 0], waves, corner.vdd


# SECOND MEASUREMENT
# The figures of the bench's control block, taken again in Python from the waveforms of the same run

def _hit(time, waves, vdd, search):
    start = search * PERIOD
    return _crossing(time, waves["v(hit)"], vdd / 2, start, start + 310e-9)


def _error_mv(time, waves, vdd, search):
    ideal = search * PERIOD + 107e-9 + INPUTS[search] / SLOPE
    return (_hit(time, waves, vdd, search) - ideal) * SLOPE * 1e3


def _node(time, waves, search):
    start = search * PERIOD
    held = numpy.interp(start + 102.8e-9, time, waves["v(xdut.n1)"])
    plate = numpy.interp(start + 102.8e-9, time, waves["v(xdut.p)"])
    cross = _crossing(time, waves["v(xdut.n1)"], held, start + 106e-9, start + 310e-9)
    inside = (time >= start + 104e-9) & (time <= cross)
    return cross, plate, numpy.interp(cross, time, waves["v(xdut.p)"]), waves["v(xdut.n1)"][inside].min()


def test_the_crossing_errors_match_a_second_measurement(tt_run):
    figures, time, waves, vdd = tt_run
    for name, search in (("cross_mv_010", 1), ("cross_mv_050", 6), ("cross_mv_090", 3)):
        assert figures[name] == pytest.approx(_error_mv(time, waves, vdd, search), abs=0.05)


def test_the_settling_shifts_match_a_second_measurement(tt_run):
    figures, time, waves, vdd = tt_run
    errors = [_error_mv(time, waves, vdd, search) for search in range(7)]
    assert figures["az_up_mv"] == pytest.approx(abs(errors[2] - errors[3]), abs=0.02)
    assert figures["az_down_mv"] == pytest.approx(abs(errors[4] - errors[1]), abs=0.02)


def test_the_delay_node_minimum_and_lost_charge_match_a_second_measurement(tt_run):
    figures, time, waves, vdd = tt_run
    for name, search in (("delay_ps_010", 1), ("delay_ps_050", 6), ("delay_ps_090", 3)):
        cross = _node(time, waves, search)[0]
        assert figures[name] == pytest.approx((_hit(time, waves, vdd, search) - cross) * 1e12, abs=5)
    cross, plate, plate_at_cross, low = _node(time, waves, 3)
    assert figures["n1_min_v"] == pytest.approx(low, abs=2e-3)
    assert figures["lost_fc"] == pytest.approx(C1 * (plate_at_cross - plate) * 1e15, abs=0.02)


def test_the_hand_figures_bound_the_bench(tt_run):
    figures, time, waves, vdd = tt_run
    # Node 1 starts its ramp k vin below its auto-zero level. Below its trip point MN1 is off, so node 1 keeps
    # only about 5 fF of junction and overlap besides C1, and k = C1 / (C1 + 5 fF).
    held = numpy.interp(3 * PERIOD + 102.8e-9, time, waves["v(xdut.n1)"])
    assert figures["n1_min_v"] == pytest.approx(held - 0.9 * C1 / (C1 + 5e-15), abs=0.02)
    # The delay is a few ns, so the crossing error is that delay times the slope, never half or twice it
    assert figures["cross_mv_050"] == pytest.approx(figures["delay_ps_050"] * 1e-12 * SLOPE * 1e3, rel=0.1)
    assert figures["early"] == 0


def test_a_bench_without_the_cell_fails(tmp_path, pdk_root):
    corner = next(c for c in corners.locked() if c.name == "tt")
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cells\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(_deck(corner, empty), tmp_path / "run", ("cross_mv_050",))


def test_a_garbled_figure_is_not_read():
    with pytest.raises(ngspice.SimulationError):
        ngspice.figures("cross_mv_050 = 1.2.3\naz_up_mv = x\n", ("cross_mv_050", "az_up_mv"))

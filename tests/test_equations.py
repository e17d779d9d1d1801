import math

import pytest

from thorn_timer.engine import equations
from thorn_timer.engine.equations import EquationError

VT27 = 8.617333262e-5 * 300.15   # k/q in V/K at 300.15 K, 25.865 mV


# THERMAL VOLTAGE AND EKV

def test_thermal_voltage_at_27_c():
    assert equations.thermal_voltage_v(27) == pytest.approx(0.025865, rel=1e-4)
    assert equations.thermal_voltage_v(27) == pytest.approx(VT27, rel=1e-6)


def test_specific_current():
    # 2 x 1.3 x 300 uA/V2 x (1 / 0.5) x 25.865 mV^2 = 1.0436 uA
    assert equations.specific_current_a(300e-6, 1, 0.5, 1.3, 27) == pytest.approx(1.0436e-6, rel=1e-3)


def test_trip_point_in_weak_inversion_is_the_log_law():
    # I/Is = 1e-6, so Vg - Vt = n Vt ln(I/Is) = 1.3 x 25.865 mV x -13.816 = -464.5 mV
    offset = equations.trip_point_v(1e-12, 0.4, 1.3, 1e-6, 27) - 0.4
    assert offset == pytest.approx(1.3 * VT27 * math.log(1e-6), rel=1e-3)
    assert offset == pytest.approx(-0.4645, rel=1e-3)


def test_trip_point_in_strong_inversion_is_the_square_law():
    # I/Is = 400, so Vg - Vt = 2 n Vt sqrt(I/Is) = 2 x 1.3 x 25.865 mV x 20 = 1.345 V
    offset = equations.trip_point_v(400e-6, 0.4, 1.3, 1e-6, 27) - 0.4
    assert offset == pytest.approx(2 * 1.3 * VT27 * 20, rel=1e-3)
    assert offset == pytest.approx(1.345, rel=1e-3)


@pytest.mark.parametrize("current", [1e-15, 1e-9, 1e-6, 1e-4, 1e-2])
def test_ekv_current_at_the_trip_point_is_the_bias(current):
    gate = equations.trip_point_v(current, 0.45, 1.4, 1e-6, -40)
    assert equations.ekv_current_a(gate, 0.45, 1.4, 1e-6, -40) == pytest.approx(current, rel=1e-9)


@pytest.mark.parametrize("current, specific, slope", [(0, 1e-6, 1.3), (-1e-9, 1e-6, 1.3), (1e-9, 0, 1.3), (1e-9, 1e-6, 0)])
def test_trip_point_refuses_a_zero_or_negative_input(current, specific, slope):
    with pytest.raises(EquationError):
        equations.trip_point_v(current, 0.4, slope, specific, 27)


def test_trip_point_takes_a_tiny_bias():
    assert math.isfinite(equations.trip_point_v(1e-30, 0.4, 1.3, 1e-6, 27))


# AUTO-ZERO SETTLING

def test_settling_tau():
    # 400 fF / 20 uS = 20 ns, plus 5 kohm x 400 fF = 2 ns
    assert equations.settling_tau_s(400e-15, 20e-6, 5e3) == pytest.approx(22e-9, rel=1e-9)
    assert equations.settling_tau_s(400e-15, 20e-6) == pytest.approx(20e-9, rel=1e-9)


@pytest.mark.parametrize("capacitance, gm, resistance", [(0, 20e-6, 0), (400e-15, 0, 0), (400e-15, 20e-6, -1e-9)])
def test_settling_tau_refuses(capacitance, gm, resistance):
    with pytest.raises(EquationError):
        equations.settling_tau_s(capacitance, gm, resistance)


def test_a_large_step_slews_then_settles():
    # I/gm = 50 mV is linear, so 750 mV slews at 1 uA into 400 fF (300 ns), then 22 ns x ln(50 mV / 0.1 mV)
    time = equations.autozero_settling_s(400e-15, 20e-6, 1e-6, 0.8, 5e3, 1e-4)
    assert time == pytest.approx(300e-9 + 22e-9 * math.log(500), rel=1e-6)
    assert time == pytest.approx(436.7e-9, rel=1e-3)
    assert equations.autozero_settling_s(400e-15, 20e-6, 1e-6, -0.8, 5e3, 1e-4) == pytest.approx(time, rel=1e-12)


def test_a_small_step_only_settles():
    # 20 mV is under I/gm, so 22 ns x ln(20 mV / 0.1 mV) = 116.6 ns
    time = equations.autozero_settling_s(400e-15, 20e-6, 1e-6, 0.02, 5e3, 1e-4)
    assert time == pytest.approx(22e-9 * math.log(200), rel=1e-6)
    assert time == pytest.approx(116.6e-9, rel=1e-3)


def test_a_step_within_the_error_needs_no_time():
    assert equations.autozero_settling_s(400e-15, 20e-6, 1e-6, 1e-4, 5e3, 1e-4) == 0.0
    assert equations.autozero_settling_s(400e-15, 20e-6, 1e-6, 1.001e-4, 5e3, 1e-4) > 0.0


@pytest.mark.parametrize("current, error", [(0, 1e-4), (1e-6, 0)])
def test_settling_refuses_a_zero_current_or_error(current, error):
    with pytest.raises(EquationError):
        equations.autozero_settling_s(400e-15, 20e-6, current, 0.8, 5e3, error)


@pytest.mark.parametrize("step", [0.8, 0.02])
def test_the_residual_inverts_the_settling_time(step):
    time = equations.autozero_settling_s(400e-15, 20e-6, 1e-6, step, 5e3, 1e-4)
    assert equations.autozero_residual_v(time, 400e-15, 20e-6, 1e-6, step, 5e3) == pytest.approx(1e-4, rel=1e-9)


def test_the_residual_inverts_the_settling_time_when_slewing_reaches_the_error():
    # I/gm = 0.5 nA / 20 uS = 25 uV, so slewing alone reaches 0.1 mV
    time = equations.autozero_settling_s(400e-15, 20e-6, 0.5e-9, 0.8, 0, 1e-4)
    assert equations.autozero_residual_v(time, 400e-15, 20e-6, 0.5e-9, 0.8) == pytest.approx(1e-4, rel=1e-6)


def test_the_residual_while_slewing():
    # 1 uA into 400 fF for 150 ns moves 375 mV of the 800 mV step
    assert equations.autozero_residual_v(150e-9, 400e-15, 20e-6, 1e-6, 0.8, 5e3) == pytest.approx(0.425, rel=1e-9)
    assert equations.autozero_residual_v(0, 400e-15, 20e-6, 1e-6, 0.8, 5e3) == pytest.approx(0.8, rel=1e-12)


@pytest.mark.parametrize("time, current", [(-1e-15, 1e-6), (1e-9, 0)])
def test_the_residual_refuses(time, current):
    with pytest.raises(EquationError):
        equations.autozero_residual_v(time, 400e-15, 20e-6, current, 0.8)


# LATCH

def test_latch_tau():
    # 4.233 fF / (2.44 uS + 1.87 uS - 0.206 uS) = 4.233 fF / 4.104 uS = 1.031 ns
    assert equations.latch_tau_s(4.233e-15, 2.44e-6, 1.87e-6, 0.206e-6) == pytest.approx(1.0314e-9, rel=1e-3)


def test_a_pair_below_its_output_conductance_does_not_regenerate():
    assert equations.latch_tau_s(1e-15, 1e-6, 1e-6, 1.99e-6) == pytest.approx(1e-15 / 0.01e-6, rel=1e-6)
    for conductance in (2e-6, 2.01e-6):
        with pytest.raises(EquationError, match="does not regenerate"):
            equations.latch_tau_s(1e-15, 1e-6, 1e-6, conductance)
    with pytest.raises(EquationError):
        equations.latch_tau_s(0, 1e-6, 1e-6)


def test_degenerated_gm():
    # 100 uS / (1 + (100 uS + 20 uS) / 1 mS) = 100 uS / 1.12 = 89.29 uS
    assert equations.degenerated_gm_s(100e-6, 1e-3, 20e-6) == pytest.approx(89.286e-6, rel=1e-4)
    assert equations.degenerated_gm_s(100e-6, 1e-12) > 0
    with pytest.raises(EquationError):
        equations.degenerated_gm_s(100e-6, 0)


# DYNAMIC OR FOOT

def test_foot_width_for_a_delay_ratio():
    # 2 um x 0.27 / (1 - 0.635) = 1.4795 um
    width = equations.foot_width_um(2, 1.27)
    assert width == pytest.approx(1.4795, rel=1e-4)
    assert equations.foot_delay_ratio(width, 2) == pytest.approx(1.27, rel=1e-9)


def test_foot_delay_ratio():
    # (1/1 + 1/2) / (1/1 + 1/4) = 1.5 / 1.25 = 1.2
    assert equations.foot_delay_ratio(1, 2) == pytest.approx(1.2, rel=1e-9)
    for width in (0, -1):
        with pytest.raises(EquationError):
            equations.foot_delay_ratio(width, 2)
        with pytest.raises(EquationError):
            equations.foot_delay_ratio(2, width)


@pytest.mark.parametrize("ratio", [1.0, 2.0, 0.5, 2.5])
def test_a_foot_cannot_give_a_ratio_outside_1_to_2(ratio):
    with pytest.raises(EquationError, match="between 1 and 2"):
        equations.foot_width_um(2, ratio)


def test_a_foot_ratio_just_inside_1_to_2_is_taken():
    assert equations.foot_width_um(2, 1.0001) == pytest.approx(2 * 0.0001 / 0.49995, rel=1e-6)
    assert equations.foot_width_um(2, 1.9999) == pytest.approx(2 * 0.9999 / 0.00005, rel=1e-6)
    with pytest.raises(EquationError):
        equations.foot_width_um(0, 1.27)


def test_delay_ratio_for_skew():
    # 100 ps with one input, 80 ps with two, so 100 / 80 = 1.25
    assert equations.delay_ratio_for_skew(20e-12, 100e-12) == pytest.approx(1.25, rel=1e-9)
    assert equations.delay_ratio_for_skew(99e-12, 100e-12) == pytest.approx(100, rel=1e-6)
    for skew, delay in ((100e-12, 100e-12), (-1e-15, 100e-12), (1e-12, 0)):
        with pytest.raises(EquationError):
            equations.delay_ratio_for_skew(skew, delay)


def test_rc_stage_delay():
    # 10 fF x 0.9 V / 10 uA = 0.9 ns
    assert equations.rc_stage_delay_s(10e-15, 0.9, 10e-6) == pytest.approx(0.9e-9, rel=1e-9)
    with pytest.raises(EquationError):
        equations.rc_stage_delay_s(10e-15, 0.9, 0)


# RAMP

def test_mirror_current_with_channel_length_modulation():
    # 10 uA x 2 x 1.01 x (1 + 0.1 x 1.0) / (1 + 0.1 x 0.5) = 20.2 uA x 1.1 / 1.05 = 21.162 uA
    assert equations.mirror_current_a(10e-6, 2, 0.1, 1.0, 0.5, 0.01) == pytest.approx(21.162e-6, rel=1e-4)
    assert equations.mirror_current_a(10e-6, 2) == pytest.approx(20e-6, rel=1e-12)
    for current, ratio in ((0, 2), (10e-6, 0)):
        with pytest.raises(EquationError):
            equations.mirror_current_a(current, ratio)


def test_ramp_current_over_supply():
    # output vds 1.4 V - 0.5 V = 0.9 V, so 10 uA x 1.09 / 1.06 = 10.283 uA
    assert equations.ramp_current_over_supply_a(10e-6, 1, 0.1, 1.4, 0.5, 0.6) == pytest.approx(10.283e-6, rel=1e-4)


def test_ramp_slope():
    # 10 uA into 2 pF is 5 V/us, 5 mV/ns
    assert equations.ramp_slope_v_per_s(10e-6, 2e-12) == pytest.approx(5e6, rel=1e-12)
    with pytest.raises(EquationError):
        equations.ramp_slope_v_per_s(10e-6, 0)


def test_spread():
    # (11.5 - 9) / 10 = 25 %
    assert equations.spread_pct([9, 10, 11.5], 10) == pytest.approx(25, rel=1e-12)
    assert equations.spread_pct(iter([9, 11.5]), -10) == pytest.approx(25, rel=1e-12)
    for values, nominal in (([], 10), ([9, 10], 0)):
        with pytest.raises(EquationError):
            equations.spread_pct(values, nominal)

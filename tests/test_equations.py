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



def test_settling_tau_with_part_of_the_capacitance_behind_the_switch():
    # 600 fF / 40 uS = 15 ns, plus 20 kohm x 480 fF = 9.6 ns
    assert equations.settling_tau_s(600e-15, 40e-6, 20e3, 480e-15) == pytest.approx(24.6e-9, rel=1e-9)
    assert equations.settling_tau_s(600e-15, 40e-6, 20e3, 600e-15) == pytest.approx(27e-9, rel=1e-9)
    for through in (601e-15, 0, -1e-15):
        with pytest.raises(EquationError):
            equations.settling_tau_s(600e-15, 40e-6, 20e3, through)


# LEAST STAGE CURRENT FOR AUTO-ZERO

VT_M40 = 8.617333262e-5 * 233.15   # 20.091 mV


def test_weak_inversion_gm_per_a():
    # 1 / (1.3 x 20.091 mV) = 38.287 /V
    assert equations.weak_inversion_gm_per_a(1.3, -40) == pytest.approx(1 / (1.3 * VT_M40), rel=1e-6)
    assert equations.weak_inversion_gm_per_a(1.3, -40) == pytest.approx(38.287, rel=1e-4)
    for slope, temp in ((0, -40), (-1.3, -40), (1.3, -273.15), (float("nan"), -40), ("1.3", -40)):
        with pytest.raises(EquationError):
            equations.weak_inversion_gm_per_a(slope, temp)


def test_least_bias_current():
    # n Vt = 26.119 mV, ln(26.119 mV / 0.1 mV) = 5.5653, 12 kohm x 400 fF x 5.5653 = 26.713 ns of R_on C.
    # 400 fF x (400 - 26.119 + 26.119 x 5.5653) mV = 207.70 fC in the 78 - 26.713 = 51.287 ns left: 4.0497 uA
    gm_per_a = equations.weak_inversion_gm_per_a(1.3, -40)
    current = equations.least_bias_current_a(400e-15, 78e-9, 0.4, gm_per_a, 12e3)
    assert current == pytest.approx(4.0497e-6, rel=1e-4)
    assert equations.least_bias_current_a(400e-15, 78e-9, -0.4, gm_per_a, 12e3) == pytest.approx(current, rel=1e-12)


@pytest.mark.parametrize("step, resistance, through, error", [
    (0.4, 12e3, None, 1e-4), (0.02, 12e3, None, 1e-4), (0.4, 0.0, None, 1e-4), (0.4, 20e3, 300e-15, 1e-4),
    (0.4, 12e3, None, 0.05)])
def test_the_least_current_settles_in_exactly_the_time(step, resistance, through, error):
    gm_per_a = equations.weak_inversion_gm_per_a(1.3, -40)
    current = equations.least_bias_current_a(400e-15, 78e-9, step, gm_per_a, resistance, error, through)
    time = equations.autozero_settling_s(400e-15, gm_per_a * current, current, step, resistance, error, through)
    assert time == pytest.approx(78e-9, rel=1e-9)


def test_no_current_beats_the_switch():
    # 26.713 ns of R_on C: just over it takes a large current, at it or under no current will do
    gm_per_a = equations.weak_inversion_gm_per_a(1.3, -40)
    floor = 12e3 * 400e-15 * math.log(1 / (gm_per_a * 1e-4))
    assert floor == pytest.approx(26.713e-9, rel=1e-4)
    assert equations.least_bias_current_a(400e-15, floor * 1.001, 0.4, gm_per_a, 12e3) > 1e-3
    for time in (floor, floor * 0.999):
        with pytest.raises(EquationError, match="no current"):
            equations.least_bias_current_a(400e-15, time, 0.4, gm_per_a, 12e3)


def test_a_step_within_the_error_needs_no_current():
    assert equations.least_bias_current_a(400e-15, 78e-9, 1e-4, 38.0, 12e3) == 0.0
    assert equations.least_bias_current_a(400e-15, 78e-9, 1.001e-4, 38.0, 12e3) > 0.0


@pytest.mark.parametrize("arguments", [
    (0, 78e-9, 0.4, 38.0, 12e3), (400e-15, 0, 0.4, 38.0, 12e3), (400e-15, 78e-9, 0.4, 0, 12e3),
    (400e-15, 78e-9, 0.4, 38.0, -1.0), (400e-15, 78e-9, float("nan"), 38.0, 12e3),
    (400e-15, 78e-9, "0.4", 38.0, 12e3), (400e-15, float("inf"), 0.4, 38.0, 12e3), (400e-15, 78e-9, 0.4, None, 12e3),
    (400e-15, 78e-9, 0.4, 38.0, 12e3, 0), (400e-15, 78e-9, 0.4, 38.0, 12e3, 1e-4, 401e-15),
    (400e-15, 78e-9, 0.4, True, 12e3)])
def test_the_least_current_refuses_garbled_input(arguments):
    with pytest.raises(EquationError):
        equations.least_bias_current_a(*arguments)


# SAMPLED NOISE

def test_capacitance_for_the_noise_of_a_pair():
    # kT at 398.15 K = 5.4971e-21 J, 2 x 9 x 5.4971e-21 / (0.5 mV)^2 = 395.79 fF
    assert equations.sampled_noise_capacitance_f(0.5e-3, 125) == pytest.approx(395.79e-15, rel=1e-4)
    # one sample alone at 1 sigma: 5.4971e-21 / (0.5 mV)^2 = 21.988 fF
    assert equations.sampled_noise_capacitance_f(0.5e-3, 125, 1, 1) == pytest.approx(21.988e-15, rel=1e-4)


def test_noise_just_either_side_of_the_line():
    # 400 fF gives sqrt(9.8947e-20 / 400 fF) = 0.4974 mV, 351.6 fF gives 0.5305 mV
    least = equations.sampled_noise_capacitance_f(0.5e-3, 125)
    assert equations.sampled_noise_v(least, 125) == pytest.approx(0.5e-3, rel=1e-12)
    assert equations.sampled_noise_v(least * 1.001, 125) < 0.5e-3 < equations.sampled_noise_v(least * 0.999, 125)
    assert equations.sampled_noise_v(400e-15, 125) == pytest.approx(0.4974e-3, rel=1e-3)
    assert equations.sampled_noise_v(351.6e-15, 125) == pytest.approx(0.5305e-3, rel=1e-3)


@pytest.mark.parametrize("noise, temp, sigmas, samples", [
    (0, 125, 3, 2), (-0.5e-3, 125, 3, 2), (float("nan"), 125, 3, 2), ("0.5m", 125, 3, 2), (0.5e-3, -273.15, 3, 2),
    (0.5e-3, None, 3, 2), (0.5e-3, 125, 0, 2), (0.5e-3, 125, 3, 0), (0.5e-3, 125, 3, 1.5), (0.5e-3, 125, 3, True)])
def test_the_noise_capacitance_refuses_garbled_input(noise, temp, sigmas, samples):
    with pytest.raises(EquationError):
        equations.sampled_noise_capacitance_f(noise, temp, sigmas, samples)


def test_mim_side():
    # low capacitor corner: (2 - 0.22) fF/um2 and (0.15 - 0.095) um, sqrt(395.79 / 1.78) - 0.055 = 14.856 um
    assert equations.mim_side_um(395.79e-15, 1.78e-15, 0.055) == pytest.approx(14.856, rel=1e-4)
    # nominal: 2 fF/um2 x (14 + 0.15)^2 = 400.45 fF
    assert equations.mim_side_um(400.445e-15, 2e-15, 0.15) == pytest.approx(14.0, rel=1e-6)
    edge = 1.78e-15 * 0.055 ** 2
    assert equations.mim_side_um(edge * 1.01, 1.78e-15, 0.055) > 0
    for arguments in ((edge, 1.78e-15, 0.055), (0, 1.78e-15, 0.055), (400e-15, 0, 0.15), (400e-15, 2e-15, "0.15")):
        with pytest.raises(EquationError):
            equations.mim_side_um(*arguments)


# SWITCHES, BOOTSTRAP AND COUPLING

def test_switch_width_for_a_lag():
    # 2.03 kohm um x 452.5 fF / 0.4 ns = 2.2964 um
    assert equations.switch_width_um(2.03e3, 452.5e-15, 0.4e-9) == pytest.approx(2.2964, rel=1e-4)
    assert equations.switch_width_um(2.03e3, 452.5e-15, 1e-15) == pytest.approx(918.6e3, rel=1e-4)
    for arguments in ((2.03e3, 452.5e-15, 0), (0, 452.5e-15, 0.4e-9), (2.03e3, -1e-15, 0.4e-9),
                      (float("inf"), 452.5e-15, 0.4e-9), (2.03e3, 452.5e-15, "0.4n")):
        with pytest.raises(EquationError):
            equations.switch_width_um(*arguments)


def test_boot_capacitance():
    # 10 fF x 0.8 / 0.2 = 40 fF; 0.999 of vdd takes 999 times the gate
    assert equations.boot_capacitance_f(10e-15, 0.8) == pytest.approx(40e-15, rel=1e-12)
    assert equations.boot_capacitance_f(10e-15, 0.999) == pytest.approx(9.99e-12, rel=1e-9)
    assert equations.boot_capacitance_f(10e-15, 0.001) == pytest.approx(10.01e-18, rel=1e-3)


@pytest.mark.parametrize("gate, fraction", [
    (10e-15, 1.0), (10e-15, 0.0), (10e-15, 1.2), (10e-15, -0.1), (10e-15, float("nan")), (0, 0.8), (-1e-15, 0.8),
    ("10f", 0.8), (10e-15, None)])
def test_boot_capacitance_refuses(gate, fraction):
    with pytest.raises(EquationError):
        equations.boot_capacitance_f(gate, fraction)


def test_coupling_capacitance():
    # 16 fF x 0.85 / 0.15 = 90.667 fF
    assert equations.coupling_capacitance_f(16e-15, 0.85) == pytest.approx(90.667e-15, rel=1e-4)
    assert equations.coupling_capacitance_f(16e-15, 0.9999) == pytest.approx(159.98e-12, rel=1e-4)
    for other, ratio in ((16e-15, 1.0), (16e-15, 0.0), (16e-15, 1.0001), (0, 0.85), (16e-15, float("inf")),
                         (16e-15, "0.85")):
        with pytest.raises(EquationError):
            equations.coupling_capacitance_f(other, ratio)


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

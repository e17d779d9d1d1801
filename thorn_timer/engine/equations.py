import math

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15


class EquationError(ValueError):
    pass


def thermal_voltage_v(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def _real(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise EquationError(f"{name} must be a finite number, not {value!r}")
    return value


def _positive(name, value):
    if _real(name, value) <= 0:
        raise EquationError(f"{name} must be positive, not {value!r}")
    return value


def _temperature(temp_c):
    if _real("temperature", temp_c) <= -KELVIN:
        raise EquationError(f"{temp_c} C is at or below absolute zero")
    return temp_c


def _fraction(name, value):
    """r / (1 - r) of a fraction strictly between 0 and 1."""
    if not 0 < _real(name, value) < 1:
        raise EquationError(f"{name} must lie between 0 and 1, not {value!r}")
    return value / (1 - value)


# CURRENT-BIASED INVERTER

def specific_current_a(mobility_cox_a_per_v2, width_um, length_um, slope_factor, temp_c):
    """EKV specific current 2 n uCox (W/L) Vt^2 of the input device."""
    return 2 * slope_factor * mobility_cox_a_per_v2 * (width_um / length_um) * thermal_voltage_v(temp_c) ** 2


def ekv_current_a(gate_v, threshold_v, slope_factor, specific_a, temp_c):
    """Drain current in saturation, valid from weak to strong inversion."""
    x = (gate_v - threshold_v) / (2 * slope_factor * thermal_voltage_v(temp_c))
    return specific_a * math.log1p(math.exp(x)) ** 2 if x < 40 else specific_a * x ** 2


def trip_point_v(bias_current_a, threshold_v, slope_factor, specific_a, temp_c):
    """Gate voltage at which the input device sinks exactly the bias current of its load."""
    if bias_current_a <= 0 or specific_a <= 0 or slope_factor <= 0:
        raise EquationError("bias current, specific current and slope factor must be positive")
    root = math.sqrt(bias_current_a / specific_a)
    # expm1 keeps the weak-inversion end exact, where the root is small; far above, ln(e^x - 1) is x
    inverted = math.log(math.expm1(root)) if root < 40 else root
    return threshold_v + 2 * slope_factor * thermal_voltage_v(temp_c) * inverted


# AUTO-ZERO SETTLING

def settling_tau_s(capacitance_f, gm_s, switch_resistance_ohm=0.0, switch_capacitance_f=None):
    """Time constant of the auto-zero loop, C/gm plus the R_on C of its switch.

    switch_capacitance_f is the part of C that charges through the switch, all of it unless given."""
    through = capacitance_f if switch_capacitance_f is None else switch_capacitance_f
    if gm_s <= 0 or capacitance_f <= 0 or switch_resistance_ohm < 0 or not 0 < through <= capacitance_f:
        raise EquationError("capacitance and gm must be positive, the switch resistance not negative, and the "
                            "capacitance behind the switch part of the whole")
    return capacitance_f / gm_s + switch_resistance_ohm * through


def autozero_settling_s(capacitance_f, gm_s, bias_current_a, step_v, switch_resistance_ohm=0.0, error_v=1e-4,
                        switch_capacitance_f=None):
    """Time for the loop to bring a step within error_v: slewing at the bias current, then linear settling.

    The stage leaves its linear range once gm times the error exceeds the bias current, so the part of the
    step above I/gm is slewed at I into C and only the rest settles exponentially."""
    if bias_current_a <= 0 or error_v <= 0:
        raise EquationError("bias current and error must be positive")
    tau = settling_tau_s(capacitance_f, gm_s, switch_resistance_ohm, switch_capacitance_f)
    step = abs(step_v)
    if step <= error_v:
        return 0.0
    linear_v = bias_current_a / gm_s
    slew_s = capacitance_f * max(0.0, step - max(linear_v, error_v)) / bias_current_a
    return slew_s + tau * math.log(max(1.0, min(step, linear_v) / error_v))


def autozero_residual_v(time_s, capacitance_f, gm_s, bias_current_a, step_v, switch_resistance_ohm=0.0):
    """Error left after time_s of auto-zero, the inverse of autozero_settling_s."""
    if bias_current_a <= 0 or time_s < 0:
        raise EquationError("bias current must be positive and time not negative")
    tau = settling_tau_s(capacitance_f, gm_s, switch_resistance_ohm)
    step = abs(step_v)
    linear_v = bias_current_a / gm_s
    slew_s = capacitance_f * max(0.0, step - linear_v) / bias_current_a
    if time_s <= slew_s:
        return step - bias_current_a * time_s / capacitance_f
    return min(step, linear_v) * math.exp(-(time_s - slew_s) / tau)


def weak_inversion_gm_per_a(slope_factor, temp_c):
    """gm/I of a device in weak inversion, 1/(n Vt)."""
    _positive("slope factor", slope_factor)
    return 1 / (slope_factor * thermal_voltage_v(_temperature(temp_c)))


def least_bias_current_a(capacitance_f, time_s, step_v, gm_per_a, switch_resistance_ohm=0.0, error_v=1e-4,
                         switch_capacitance_f=None):
    """Least stage current for which autozero_settling_s brings the step within error_v in time_s, with gm
    growing as gm_per_a times the current.

    With gm proportional to I the linear range I/gm is fixed, so the settling time is A/I + B: slewing and C/gm
    fall with the current, while B, the R_on C part of the linear settling, does not. A time of B or less
    cannot be met by any current."""
    for name, value in (("capacitance", capacitance_f), ("time", time_s), ("gm/I", gm_per_a), ("error", error_v)):
        _positive(name, value)
    _real("step", step_v)
    _real("switch resistance", switch_resistance_ohm)
    if switch_resistance_ohm < 0:
        raise EquationError("the switch resistance must not be negative")
    through = capacitance_f if switch_capacitance_f is None else _positive("switch capacitance", switch_capacitance_f)
    if through > capacitance_f:
        raise EquationError("the capacitance behind the switch must be part of the whole")
    step = abs(step_v)
    if step <= error_v:
        return 0.0
    linear_v = 1 / gm_per_a
    logs = math.log(max(1.0, min(step, linear_v) / error_v))
    floor_s = switch_resistance_ohm * through * logs
    if time_s <= floor_s:
        raise EquationError(f"no current settles within {time_s * 1e9:.4g} ns: the switch alone takes "
                            f"{floor_s * 1e9:.4g} ns")
    charge_c = capacitance_f * (max(0.0, step - max(linear_v, error_v)) + linear_v * logs)
    return charge_c / (time_s - floor_s)


# SAMPLED NOISE

def sampled_noise_capacitance_f(noise_v, temp_c, sigmas=3.0, samples=2):
    """Least capacitance whose kT/C noise, summed over samples sampled alike, stays within noise_v at sigmas.

    A pair of channels, one sample each, gives samples = 2: C >= 2 sigmas^2 kT / V^2."""
    _positive("noise", noise_v)
    _positive("sigmas", sigmas)
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 1:
        raise EquationError(f"samples must be a whole number of at least 1, not {samples!r}")
    return samples * sigmas ** 2 * BOLTZMANN * (_temperature(temp_c) + KELVIN) / noise_v ** 2


def sampled_noise_v(capacitance_f, temp_c, sigmas=3.0, samples=2):
    """The noise that sampled_noise_capacitance_f allows on a given capacitance."""
    _positive("capacitance", capacitance_f)
    return math.sqrt(sampled_noise_capacitance_f(1.0, temp_c, sigmas, samples) / capacitance_f)


# SWITCHES, BOOTSTRAP AND COUPLING

def switch_width_um(resistance_ohm_um, capacitance_f, lag_s):
    """Least width whose on-resistance, resistance_ohm_um divided by the width, charges C within a lag R_on C."""
    for name, value in (("resistance per um", resistance_ohm_um), ("capacitance", capacitance_f), ("lag", lag_s)):
        _positive(name, value)
    return resistance_ohm_um * capacitance_f / lag_s


def boot_capacitance_f(gate_capacitance_f, fraction):
    """Boot capacitor that lifts a gate by fraction of the voltage it holds, C_boot >= C_gate r / (1 - r)."""
    _positive("gate capacitance", gate_capacitance_f)
    return gate_capacitance_f * _fraction("boosted fraction", fraction)


def coupling_capacitance_f(other_capacitance_f, ratio):
    """Coupling capacitor that passes ratio of a step to a node with other_capacitance_f besides it."""
    _positive("other capacitance", other_capacitance_f)
    return other_capacitance_f * _fraction("coupling ratio", ratio)


def mim_side_um(capacitance_f, area_f_per_um2, edge_um=0.0):
    """Side of a square MIM capacitor of the kit's form C = Ca (s + dw)^2 with the given capacitance."""
    _positive("capacitance", capacitance_f)
    _positive("capacitance per area", area_f_per_um2)
    _real("edge", edge_um)
    side = math.sqrt(capacitance_f / area_f_per_um2) - edge_um
    if side <= 0:
        raise EquationError(f"{capacitance_f * 1e15:.4g} fF is less than the edge term alone gives")
    return side


# LATCH

def degenerated_gm_s(gm_s, source_conductance_s, gmbs_s=0.0):
    """Transconductance of a device whose source sees a finite conductance, as in a NAND stack."""
    if source_conductance_s <= 0:
        raise EquationError("source conductance must be positive")
    return gm_s / (1 + (gm_s + gmbs_s) / source_conductance_s)


def latch_tau_s(capacitance_f, gm_n_s, gm_p_s, output_conductance_s=0.0):
    """Regeneration constant of a cross-coupled pair at its metastable point.

    capacitance_f is the differential-mode capacitance of one latch node, and output_conductance_s the
    conductance that node sees to the rails, which works against the loop gain."""
    loop_s = gm_n_s + gm_p_s - output_conductance_s
    if capacitance_f <= 0:
        raise EquationError("capacitance must be positive")
    if loop_s <= 0:
        raise EquationError(f"the pair does not regenerate: gm {gm_n_s + gm_p_s:.3g} S against {output_conductance_s:.3g} S")
    return capacitance_f / loop_s


# DYNAMIC OR FOOT

def foot_delay_ratio(foot_width_um, input_width_um):
    """Ratio of the pull-down delay with one input high to that with two, devices taken as series conductances."""
    if foot_width_um <= 0 or input_width_um <= 0:
        raise EquationError("widths must be positive")
    return (1 / foot_width_um + 1 / input_width_um) / (1 / foot_width_um + 1 / (2 * input_width_um))


def foot_width_um(input_width_um, delay_ratio):
    """Foot width that gives the wanted delay ratio (one input against two); the inverse of foot_delay_ratio."""
    if input_width_um <= 0:
        raise EquationError("input width must be positive")
    if not 1 < delay_ratio < 2:
        raise EquationError(f"a foot can only give a delay ratio between 1 and 2, not {delay_ratio:g}")
    return input_width_um * (delay_ratio - 1) / (1 - delay_ratio / 2)


def delay_ratio_for_skew(skew_s, one_input_delay_s):
    """Delay ratio of the pull-down stage that leaves skew_s between one input and two."""
    if one_input_delay_s <= 0 or not 0 < skew_s < one_input_delay_s:
        raise EquationError("the skew must be positive and shorter than the stage delay")
    return 1 / (1 - skew_s / one_input_delay_s)


def rc_stage_delay_s(capacitance_f, swing_v, current_a):
    """Time for a current to move a node through a swing."""
    if current_a <= 0:
        raise EquationError("current must be positive")
    return capacitance_f * swing_v / current_a


# RAMP

def mirror_current_a(input_current_a, ratio, lambda_per_v=0.0, output_vds_v=0.0, input_vds_v=0.0, error=0.0):
    """Output of a current mirror with its ratio error and the channel-length modulation of both sides."""
    if input_current_a <= 0 or ratio <= 0:
        raise EquationError("input current and ratio must be positive")
    return input_current_a * ratio * (1 + error) * (1 + lambda_per_v * output_vds_v) / (1 + lambda_per_v * input_vds_v)


def ramp_slope_v_per_s(current_a, feedback_capacitance_f):
    """Slope of a Miller integrator fed with a constant current."""
    if feedback_capacitance_f <= 0:
        raise EquationError("feedback capacitance must be positive")
    return current_a / feedback_capacitance_f


def ramp_current_over_supply_a(reference_current_a, ratio, lambda_per_v, supply_v, summing_node_v, reference_vds_v,
                               error=0.0):
    """Ramp source current at one supply: the pMOS source sits between vdd and the summing node."""
    return mirror_current_a(reference_current_a, ratio, lambda_per_v, supply_v - summing_node_v, reference_vds_v, error)


def spread_pct(values, nominal):
    """Spread of a figure over corners, (greatest - least) / nominal, in percent."""
    values = list(values)
    if not values or nominal == 0:
        raise EquationError("a spread needs values and a non-zero nominal")
    return (max(values) - min(values)) / abs(nominal) * 100

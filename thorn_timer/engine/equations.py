import math

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15


class EquationError(ValueError):
    pass


def thermal_voltage_v(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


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

def settling_tau_s(capacitance_f, gm_s, switch_resistance_ohm=0.0):
    """Time constant of the auto-zero loop, C/gm plus the R_on C of its switch."""
    if gm_s <= 0 or capacitance_f <= 0 or switch_resistance_ohm < 0:
        raise EquationError("capacitance and gm must be positive, the switch resistance not negative")
    return capacitance_f / gm_s + switch_resistance_ohm * capacitance_f


def autozero_settling_s(capacitance_f, gm_s, bias_current_a, step_v, switch_resistance_ohm=0.0, error_v=1e-4):
    """Time for the loop to bring a step within error_v: slewing at the bias current, then linear settling.

    The stage leaves its linear range once gm times the error exceeds the bias current, so the part of the
    step above I/gm is slewed at I into C and only the rest settles exponentially."""
    if bias_current_a <= 0 or error_v <= 0:
        raise EquationError("bias current and error must be positive")
    tau = settling_tau_s(capacitance_f, gm_s, switch_resistance_ohm)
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

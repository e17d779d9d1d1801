import math
from dataclasses import dataclass

import numpy
from scipy import optimize

from thorn_timer.engine import equations

LOW_A = 1e-9
HIGH_A = 100e-6
LEAST_POINTS = 6
MID_SLOPE = 0.72   # d ln(id)/dVg at the threshold, as a fraction of its weak-inversion value


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class Fit:
    threshold_v: float
    slope_factor: float
    specific_a: float
    temp_c: float
    points: int
    rms_error: float     # of ln(id)
    worst_error: float   # of ln(id)

    def trip_point_v(self, bias_current_a):
        return equations.trip_point_v(bias_current_a, self.threshold_v, self.slope_factor, self.specific_a,
                                      self.temp_c)


def _start(gate_v, log_current, temp_c):
    """A first guess from the characteristic itself, so the fit starts the same way on every run."""
    slope = numpy.gradient(log_current, gate_v)
    steepest = int(numpy.argmax(slope))
    if slope[steepest] <= 0:
        raise FitError("id does not rise with the gate voltage")
    past = numpy.flatnonzero(slope[steepest:] <= MID_SLOPE * slope[steepest])
    middle = steepest + past[0] if past.size else len(gate_v) - 1
    slope_factor = 1 / (equations.thermal_voltage_v(temp_c) * slope[steepest])
    return [gate_v[middle], math.log(slope_factor), log_current[middle] - math.log(math.log(2) ** 2)]


def fit(gate_v, drain_a, temp_c, low_a=LOW_A, high_a=HIGH_A):
    """threshold_v, slope_factor and specific_a of the EKV saturation law, by least squares on ln(id).

    Only the points with id between low_a and high_a count."""
    gate_v = numpy.asarray(gate_v, dtype=float).ravel()
    drain_a = numpy.asarray(drain_a, dtype=float).ravel()
    if gate_v.size != drain_a.size:
        raise FitError(f"{gate_v.size} gate voltages against {drain_a.size} currents")
    order = numpy.argsort(gate_v)
    gate_v, drain_a = gate_v[order], drain_a[order]
    kept = (drain_a >= low_a) & (drain_a <= high_a)
    if numpy.count_nonzero(kept) < LEAST_POINTS:
        raise FitError(f"{numpy.count_nonzero(kept)} points between {low_a:g} A and {high_a:g} A, "
                       f"a fit needs {LEAST_POINTS}")
    gate_v, log_current = gate_v[kept], numpy.log(drain_a[kept])

    def residuals(parameters):
        threshold_v, slope_factor, specific_a = parameters[0], math.exp(parameters[1]), math.exp(parameters[2])
        model = [equations.ekv_current_a(gate, threshold_v, slope_factor, specific_a, temp_c) for gate in gate_v]
        # exp underflows to a zero current far below threshold
        return numpy.log(numpy.maximum(model, 1e-300)) - log_current

    # slope factor and specific current are fitted as logarithms, so they stay positive
    result = optimize.least_squares(residuals, _start(gate_v, log_current, temp_c), method="lm")
    if not result.success:
        raise FitError(f"the EKV fit did not converge: {result.message}")
    threshold_v, slope_factor, specific_a = result.x[0], math.exp(result.x[1]), math.exp(result.x[2])
    return Fit(threshold_v, slope_factor, specific_a, temp_c, gate_v.size,
               float(numpy.sqrt(numpy.mean(result.fun ** 2))), float(numpy.max(numpy.abs(result.fun))))

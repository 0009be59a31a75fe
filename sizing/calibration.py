"""Trim calibration from VOUT alone: a cubic fit of four samples of one read."""

import math
import numbers

import numpy

# Column timing
CLOCK_PERIOD = 50e-9
BIAS_CYCLE = 11
RESET_END_CYCLE = 30
CALIBRATION_CYCLES = (49, 96, 143, 190)
OUTPUT_CYCLE = 190


def cycle_time(cycle):
    return cycle * CLOCK_PERIOD


BIAS_TIME = cycle_time(BIAS_CYCLE)
RESET_END = cycle_time(RESET_END_CYCLE)
CALIBRATION_TIMES = tuple(cycle_time(cycle) for cycle in CALIBRATION_CYCLES)
OUTPUT_TIME = cycle_time(OUTPUT_CYCLE)


# Input checks

def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite: {value!r}")
    return value


def _four(values, name):
    if values is None or isinstance(values, (str, bytes)):
        raise ValueError(f"{name} must be a sequence of four numbers, got {values!r}")
    try:
        values = list(values)
    except TypeError:
        raise ValueError(f"{name} must be a sequence of four numbers, got {values!r}") from None
    if len(values) != 4:
        raise ValueError(f"{name} must hold exactly four values, got {len(values)}")
    return [_number(value, f"{name}[{index}]") for index, value in enumerate(values)]


# Fit and residual

def fit_cubic(times, values):
    """Coefficients (a, b, c, d) of a + b u + c u^2 + d u^3 through four points.

    The times must already be measured from the bias edge."""
    times = _four(times, "times")
    values = _four(values, "values")
    if len(set(times)) != 4:
        raise ValueError(f"times must be distinct, got {times}")

    # Solve in time scaled to [-1, 1] to keep the system well conditioned,
    # because in seconds its columns span some 15 decades.
    scale = max(abs(time) for time in times)
    matrix = numpy.vander(numpy.array(times) / scale, 4, increasing=True)
    # Refuse times the solve cannot tell apart. numpy's rank test calls the
    # matrix singular once its condition number passes 1 / (4 eps), about 1e15.
    if numpy.linalg.matrix_rank(matrix) < 4:
        raise ValueError("sample times are too close together to fit a cubic")
    scaled = numpy.linalg.solve(matrix, numpy.array(values))
    return tuple(float(coefficient) / scale**power for power, coefficient in enumerate(scaled))


def heating_residual(samples, sample_times=CALIBRATION_TIMES, bias_time=BIAS_TIME,
                     reset_end=RESET_END, sample_time=OUTPUT_TIME):
    """Square and cubic part of the fitted read, collected from the reset end to
    the output sample, in the units of the samples. Times are absolute, as are
    the defaults (the column's cycles at 20 MHz)."""
    samples = _four(samples, "samples")
    sample_times = _four(sample_times, "sample_times")
    bias_time = _number(bias_time, "bias_time")
    reset_end = _number(reset_end, "reset_end")
    sample_time = _number(sample_time, "sample_time")

    if reset_end <= bias_time:
        raise ValueError(f"reset end {reset_end:g} s is not after the bias edge {bias_time:g} s")
    early = [time for time in sample_times + [sample_time] if time < reset_end]
    if early:
        raise ValueError(f"sample at {early[0]:g} s is before the reset end {reset_end:g} s")

    _, _, square, cubic = fit_cubic([time - bias_time for time in sample_times], samples)
    start = reset_end - bias_time
    end = sample_time - bias_time
    return square * (end**2 - start**2) + cubic * (end**3 - start**3)

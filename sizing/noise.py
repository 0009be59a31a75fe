"""Output noise of an integrate-and-reset read from a current noise spectrum."""

import math

import numpy

BOLTZMANN = 1.380649e-23


def _interpolator(frequencies, densities):
    if len(frequencies) != len(densities) or len(frequencies) < 2:
        raise ValueError("a spectrum needs two or more points, as many densities as frequencies")
    frequencies = numpy.asarray(frequencies, dtype=float)
    densities = numpy.asarray(densities, dtype=float)

    # first bad point, in the order the points are read
    bad = ~(numpy.isfinite(frequencies) & numpy.isfinite(densities) & (frequencies > 0) & (densities > 0))
    falling = numpy.concatenate(([False], numpy.diff(frequencies) <= 0))
    if bad.any() or falling.any():
        index = int(numpy.argmax(bad | falling))
        if bad[index]:
            raise ValueError(f"spectrum point {index} is not a positive finite number")
        raise ValueError(f"spectrum frequencies do not rise at point {index}")
    logs = numpy.log(frequencies)
    levels = numpy.log(densities)

    # log-log straight lines, the end segments carried on past either end
    def density(frequency):
        point = numpy.log(frequency)
        index = numpy.clip(numpy.searchsorted(logs, point, side="right") - 1, 0, len(logs) - 2)
        share = (point - logs[index]) / (logs[index + 1] - logs[index])
        return numpy.exp(levels[index] + share * (levels[index + 1] - levels[index]))
    return density


def window_rms(frequencies, densities, window, capacitance):
    """RMS voltage on `capacitance` after integrating a current with the one-sided
    spectrum `densities` (A^2/Hz) for `window` seconds, from the first to the last
    frequency of the spectrum. Log-log interpolation between points."""
    if window <= 0 or capacitance <= 0:
        raise ValueError("window and capacitance must be positive")
    density = _interpolator(frequencies, densities)
    low, high = frequencies[0], frequencies[-1]

    # The window's sin^2 ripples every 1/window, so it is followed on a linear grid
    # up to 50/window and taken at its mean of 1/2 above.
    knee = min(max(0.1 / window, low), high)
    ripple_end = min(max(50 / window, knee), high)

    def weight(frequency):
        return (numpy.sin(numpy.pi * frequency * window) / (numpy.pi * frequency)) ** 2

    def log_part(start, stop, function, steps):
        if stop <= start:
            return 0.0
        grid = numpy.linspace(math.log(start), math.log(stop), steps + 1)
        frequency = numpy.exp(grid)
        return numpy.trapezoid(function(frequency) * frequency, grid)

    # below the ripple, through it, and above it
    total = log_part(low, knee, lambda f: density(f) * weight(f), 2000)
    if ripple_end > knee:
        grid = numpy.linspace(knee, ripple_end, max(int((ripple_end - knee) * window * 40), 1) + 1)
        total += numpy.trapezoid(density(grid) * weight(grid), grid)
    total += log_part(ripple_end, high, lambda f: density(f) / (2 * (math.pi * f) ** 2), 400)
    return math.sqrt(total) / capacitance


def ktc(temperature_kelvin, capacitance):
    return math.sqrt(BOLTZMANN * temperature_kelvin / capacitance)

"""Output noise of an integrate-and-reset read from a current noise spectrum."""

import bisect
import math

BOLTZMANN = 1.380649e-23


def _interpolator(frequencies, densities):
    if len(frequencies) != len(densities) or len(frequencies) < 2:
        raise ValueError("a spectrum needs two or more points, as many densities as frequencies")
    for index, (frequency, density) in enumerate(zip(frequencies, densities)):
        if not (math.isfinite(frequency) and math.isfinite(density)) or frequency <= 0 or density <= 0:
            raise ValueError(f"spectrum point {index} is not a positive finite number")
        if index and frequency <= frequencies[index - 1]:
            raise ValueError(f"spectrum frequencies do not rise at point {index}")
    logs = [math.log(frequency) for frequency in frequencies]
    levels = [math.log(density) for density in densities]

    def density(frequency):
        point = math.log(frequency)
        index = min(max(bisect.bisect_right(logs, point) - 1, 0), len(logs) - 2)
        share = (point - logs[index]) / (logs[index + 1] - logs[index])
        return math.exp(levels[index] + share * (levels[index + 1] - levels[index]))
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
    total = 0.0

    def weight(frequency):
        return (math.sin(math.pi * frequency * window) / (math.pi * frequency)) ** 2

    def log_part(start, stop, function, steps):
        if stop <= start:
            return 0.0
        a, b = math.log(start), math.log(stop)
        step = (b - a) / steps
        points = [function(math.exp(a + k * step)) * math.exp(a + k * step) for k in range(steps + 1)]
        return step * (sum(points) - (points[0] + points[-1]) / 2)

    total += log_part(low, knee, lambda f: density(f) * weight(f), 2000)
    if ripple_end > knee:
        steps = max(int((ripple_end - knee) * window * 40), 1)
        step = (ripple_end - knee) / steps
        points = [density(knee + k * step) * weight(knee + k * step) for k in range(steps + 1)]
        total += step * (sum(points) - (points[0] + points[-1]) / 2)
    total += log_part(ripple_end, high, lambda f: density(f) / (2 * (math.pi * f) ** 2), 400)
    return math.sqrt(total) / capacitance


def ktc(temperature_kelvin, capacitance):
    return math.sqrt(BOLTZMANN * temperature_kelvin / capacitance)

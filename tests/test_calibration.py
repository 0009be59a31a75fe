"""Cubic-fit trim calibration against closed forms and the design point."""

import math

import pytest

from sizing import calibration

MV = 1e-3
US = 1e-6
HEATING_SLOPE = 9.3e-3  # A/s, 9.3 nA/us
C_INT = 5e-12
VCM = 0.7

BIAS = calibration.BIAS_TIME
START = calibration.RESET_END - BIAS
END = calibration.OUTPUT_TIME - BIAS


def cubic(a, b, c, d):
    return lambda u: a + b * u + c * u**2 + d * u**3


def read(curve):
    return [curve(time - BIAS) for time in calibration.CALIBRATION_TIMES]


def window(square, cube):
    return square * (END**2 - START**2) + cube * (END**3 - START**3)


# Exact reads

def test_fit_returns_square_and_cubic_part():
    square, cube = 0.9 * MV / US**2, -0.02 * MV / US**3
    times = [time - BIAS for time in calibration.CALIBRATION_TIMES]
    assert calibration.fit_cubic(times, read(cubic(VCM, 2e3, square, cube))) == pytest.approx(
        (VCM, 2e3, square, cube), rel=1e-9)

    base = calibration.heating_residual(read(cubic(VCM, 2e3, square, cube)))
    assert base == pytest.approx(window(square, cube), rel=1e-9)

    # 160 mV of mismatch and a slope worth 100 mV over the integration
    shifted = calibration.heating_residual(read(cubic(VCM + 0.16, 2e3 + 0.1 / (8 * US), square, cube)))
    assert shifted == pytest.approx(base, rel=1e-9)


@pytest.mark.parametrize("square, cube, expected", [
    (1 * MV / US**2, 0.0, 79.2 * MV),
    (0.0, 1 * MV / US**3, 716.06 * MV),
], ids=["square", "cube"])
def test_single_term_against_hand_figure(square, cube, expected):
    # 8.95^2 - 0.95^2 = 79.2 and 8.95^3 - 0.95^3 = 716.06, in us
    assert calibration.heating_residual(read(cubic(VCM, 0.0, square, cube))) == pytest.approx(expected, rel=1e-9)


# The column's timing, written out

def at(cycle):
    return cycle * 50e-9


def test_default_times_are_the_column_cycles():
    # The samples are taken at cycles 49, 96, 143 and 190 and handed over in that
    # order, so a reordered or shifted table in the module gives a wrong residual.
    square, cube = 0.9 * MV / US**2, -0.02 * MV / US**3
    curve = cubic(VCM, 2e3, square, cube)
    samples = [curve(at(cycle) - at(11)) for cycle in (49, 96, 143, 190)]

    start, end = at(30) - at(11), at(190) - at(11)
    expected = square * (end**2 - start**2) + cube * (end**3 - start**3)
    assert calibration.heating_residual(samples) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("first, accepted", [
    (at(30), True),
    (math.nextafter(at(30), 0.0), False),
], ids=["at_reset_end", "just_before_reset_end"])
def test_first_sample_at_the_reset_end(first, accepted):
    # VOUT is free from the reset end on, so a sample taken exactly then is a
    # valid read and the fit's window starts at that same instant.
    square, cube = 1 * MV / US**2, 0.01 * MV / US**3
    curve = cubic(VCM, 0.0, square, cube)
    times = [first, at(96), at(143), at(190)]
    samples = [curve(time - at(11)) for time in times]

    if not accepted:
        with pytest.raises(ValueError, match="before the reset end"):
            calibration.heating_residual(samples, sample_times=times)
        return
    start, end = at(30) - at(11), at(190) - at(11)
    expected = square * (end**2 - start**2) + cube * (end**3 - start**3)
    assert calibration.heating_residual(samples, sample_times=times) == pytest.approx(expected, rel=1e-9)


# Step after the first sample

def test_step_after_first_sample():
    step = 0.39 * MV
    curve = cubic(VCM, 0.0, 0.093 * MV / US**2, 0.0)
    clean = read(curve)
    stepped = clean[:1] + [value + step for value in clean[1:]]
    error = calibration.heating_residual(stepped) - calibration.heating_residual(clean)

    # The step adds step * (1 - L1(u)) to the fit, with L1 the first sample's
    # Lagrange basis polynomial, so the error is -step times L1's own residual.
    first, *others = [time - BIAS for time in calibration.CALIBRATION_TIMES]
    denominator = math.prod(first - other for other in others)
    basis = window(-sum(others) / denominator, 1 / denominator)

    print(f"\n0.39 mV step after the first sample: residual error {error / MV:.3f} mV")
    assert error == pytest.approx(-step * basis, rel=1e-9)
    assert error == pytest.approx(-4.27 * MV, rel=0.01)
    assert abs(error) > 10 * step


# Design point

def test_slope_mismatch_against_hand_figure():
    mismatch = 0.1 * HEATING_SLOPE
    offset = 100e-9  # 0.8 % of 12.5 uA

    def curve(u):
        return VCM + (offset * (u - START) + mismatch * (u**2 - START**2) / 2) / C_INT

    residual = calibration.heating_residual(read(curve))
    assert residual == pytest.approx(mismatch * (END**2 - START**2) / (2 * C_INT), rel=1e-9)
    assert residual == pytest.approx(7.4 * MV, rel=0.01)


def test_triode_bend_fit_against_second_difference():
    # Ramp trimmed 10 % short of the heating, and M17's triode curve leaves its
    # current 10 % below a straight line at the output sample.
    ramp_slope = 0.9 * HEATING_SLOPE
    droop = 0.1 / END
    square = (HEATING_SLOPE - ramp_slope) / (2 * C_INT)
    cube = ramp_slope * droop / (3 * C_INT)
    curve = cubic(VCM, 0.0, square, cube)
    exact = window(square, cube)

    fitted = calibration.heating_residual(read(curve))

    start, middle, end = (calibration.cycle_time(cycle) - BIAS for cycle in (30, 110, 190))
    spacing = middle - start
    second_difference = (curve(end) - 2 * curve(middle) + curve(start)) / (2 * spacing**2)
    estimate = second_difference * (end**2 - start**2)

    print(f"\ntriode bend: exact {exact / MV:.3f} mV, four-sample fit {fitted / MV:.3f} mV, "
          f"second difference {estimate / MV:.3f} mV ({(estimate / exact - 1) * 100:+.1f} %)")
    assert fitted == pytest.approx(exact, rel=1e-9)
    assert abs(estimate - exact) > 0.1 * abs(exact)


# Refused input

GOOD = read(cubic(VCM, 0.0, 1 * MV / US**2, 0.0))
TIMES = list(calibration.CALIBRATION_TIMES)
CLOCK = calibration.CLOCK_PERIOD


@pytest.mark.parametrize("arguments, message", [
    ({"samples": GOOD[:3]}, "exactly four"),
    ({"samples": GOOD + [0.8]}, "exactly four"),
    ({"samples": [math.nan] + GOOD[1:]}, "not finite"),
    ({"samples": GOOD[:3] + [math.inf]}, "not finite"),
    ({"samples": GOOD[:2] + ["0.8"] + GOOD[3:]}, "not a number"),
    ({"samples": [None] + GOOD[1:]}, "not a number"),
    ({"samples": None}, "sequence of four"),
    ({"sample_times": TIMES[:1] * 2 + TIMES[2:]}, "distinct"),
    ({"reset_end": BIAS - CLOCK}, "not after the bias edge"),
    ({"sample_times": [calibration.RESET_END - CLOCK] + TIMES[1:]}, "before the reset end"),
    ({"sample_time": calibration.RESET_END - CLOCK}, "before the reset end"),
], ids=["three", "five", "nan", "inf", "string", "none", "no_list", "equal_times",
        "reset_before_bias", "sample_before_reset", "output_before_reset"])
def test_bad_input_is_refused(arguments, message):
    with pytest.raises(ValueError, match=message):
        calibration.heating_residual(**({"samples": GOOD} | arguments))


def test_fit_refuses_repeated_times():
    with pytest.raises(ValueError, match="distinct"):
        calibration.fit_cubic([1.0, 2.0, 2.0, 3.0], [0.0, 1.0, 2.0, 3.0])


def test_fit_refuses_times_one_ulp_apart():
    # distinct, so only the rank of the scaled system can refuse them
    times = [1.0, math.nextafter(1.0, 2.0), 2.0, 3.0]
    with pytest.raises(ValueError, match="too close together"):
        calibration.fit_cubic(times, [0.0, 0.0, 1.0, 2.0])
    spaced = [1.0, 1.0 + 1e-6, 2.0, 3.0]
    assert len(calibration.fit_cubic(spaced, [0.0, 0.0, 1.0, 2.0])) == 4

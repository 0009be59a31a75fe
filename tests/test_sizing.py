"""Column sizing: its inputs, its closed forms, its asserts and its runs of the kit."""

import json
import math
import re
from pathlib import Path

import pytest

from sizing import column, kit, params, ramp
from sizing.noise import ktc, window_rms
from sizing.params import SizingError

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "sizing" / "design.params"
# The kit figures of the committed design, from make sizing-update. make sizing runs
# every one of these decks live and fails when the stored file is off by more than
# 1e-9, so the tests below read them instead of running ngspice again.
STORED = ROOT / "tests" / "cases" / "sizing" / "kit_figures.json"
WINDOW = 8e-6


@pytest.fixture(scope="module")
def stored():
    return column.read_figures(STORED)


@pytest.fixture(scope="module")
def sized(stored):
    values = design()
    return values, stored, column.size(values, stored)


def design():
    return column.load_design(DESIGN)


def pixel():
    return column.pixel_of(design())


def edited(tmp_path, changes, source=DESIGN):
    """A copy of the design file with some lines replaced, dropped (None) or added."""
    lines, seen = [], set()
    for line in source.read_text().splitlines():
        name = line.split("#", 1)[0].split()[0] if line.split("#", 1)[0].split() else None
        if name in changes:
            seen.add(name)
            if changes[name] is not None:
                lines.append(f"{name} {changes[name]}")
            continue
        lines.append(line)
    lines += [f"{name} {value}" for name, value in changes.items() if name not in seen and value is not None]
    path = tmp_path / "design.params"
    path.write_text("\n".join(lines) + "\n")
    return path


def synthetic(values, density=1e-26, shift=6.0, sigma=0.5e-3, mim=(2.0e-13, 2.27e-13, 1.75e-13)):
    """Kit figures without ngspice: a flat spectrum, equal and opposite leg sensitivities."""
    bands = column.bands_of(values)
    points = column.operating_points(values, bands)

    def figure():
        return {"frequencies": [1.0, 1e8], "densities": [density, density], "gm_id": shift,
                "shift_in": -shift, "shift_out": shift, "fingers_in": 4, "fingers_out": 4}
    mim_corners = dict(zip(("nominal", "high", "low"), mim))
    return {"mim": mim_corners, "points": points,
            "mirrors": {mirror: [figure() for _ in points] for mirror in column.MIRRORS},
            "sigma": {mirror: sigma for mirror in column.MIRRORS},
            "ramp": synthetic_ramp(values, bands, mim_corners)}


def synthetic_ramp(values, bands, mim, swing=0.04, threshold=0.9, beta=1.7e-6):
    """Ramp figures without ngspice: square-law strings, and splitter shares that put
    the swing at `swing` and the nominal I0 at the centre code."""
    pixel = column.pixel_of(values)
    vsd = [round(k * 0.001, 6) for k in range(81)]
    vsg = [round(1.75 - k * 0.004, 6) for k in range(238)]

    def table(series):
        rows = []
        for gate in vsg:
            overdrive = max(gate - threshold, 0.0)
            rows.append([beta / series * (overdrive * min(v, overdrive) - min(v, overdrive) ** 2 / 2) for v in vsd])
        return rows
    temperatures = ramp.corner_temperatures(bands) + [values["design_temperature"]]
    series = {int(values[f"{band.name}_ramp_series"]) for band in bands}
    strings = {process: {(temperature, count): (vsd, vsg, table(count))
                         for temperature in temperatures for count in series} for process in ramp.PROCESSES}

    splitter = {}
    for band in bands:
        points = [band.low, band.high] + ([values["design_temperature"]]
                                          if band.low < values["design_temperature"] < band.high else [])
        for temperature in points:
            current = pixel.current(temperature, band.bias)
            conductance = pixel.heating_slope(temperature, band.bias) * ramp.ramp_time() / swing
            strings_ratio = values[f"{band.name}_replica_strings"] / values[f"{band.name}_ramp_strings"]
            splitter[(band.name, temperature)] = {
                "copy_gm_id": 10.0, "split1_gm_id": 25.0, "split2_gm_id": 30.0, "copy_share": 0.05,
                "rep_share": conductance * values["vrep"] * strings_ratio / current,
                "zero_share": swing * values["c0_units"] * mim["nominal"] / ramp.ramp_time() / current}
    run = {"delay": 5e-9, "i0": 1e-8, "nodes": {"copy drain": 1e-9, "coarse branch": 2e-9}}
    starts = {(band.name, "ss_low_edge"): [run, dict(run, delay=1e-8)] for band in bands}
    for corner, band_name, _ in ramp.START_CORNERS:
        starts[(band_name, corner)] = [run, dict(run, delay=1e-8)]
    pedestal = {"precharge_dummy": 20e-6, "precharge_bare": 800e-6, "autozero_dummy": 2e-6,
                "autozero_bare": 200e-6}
    return {"strings": strings, "vth": {process: {t: threshold for t in temperatures} for process in ramp.PROCESSES},
            "splitter": splitter, "starts": starts,
            "pedestals": {corner: dict(pedestal) for corner in ramp.CORNERS},
            "amplifier": 1e-15, "amplifier_temperature": 85}


def verdict(values, figures, name):
    result = column.size(values, figures)
    return column.worst(result["checks"], name)


# parameter files

def test_design_file_reads():
    values = design()
    assert values["bolometer_r0"] == 100e3
    assert values["mirror_n_device"] == "nfet_01v8_lvt"


@pytest.mark.parametrize("changes, words", [
    ({"vcm": None}, "missing parameter vcm"),
    ({"vcm": "0.7.1"}, "vcm is not a number"),
    ({"vcm": "abc"}, "vcm is not a number"),
    ({"vcm": "nan"}, "vcm is not a number"),
    ({"vcm": "inf"}, "vcm is not a number"),
    ({"vcm": "1e999"}, "vcm is not a number"),
    ({"vcm": ""}, "expected 'name value'"),
    ({"vcm": "0.7 0.8"}, "expected 'name value'"),
    ({"vcn": "0.7"}, "unknown parameter vcn"),
    ({"mirror_n_device": "nfet-01v8"}, "mirror_n_device is not a name"),
    ({"mirror_n_device": "pfet_01v8_lvt"}, "mirror n must be an nfet"),
    ({"mirror_n_nin": "1.5"}, "mirror_n_nin must be a whole number"),
    ({"mirror_p_ratio": "0"}, "mirror_p_ratio must be a whole number"),
    ({"c0_units": "0"}, "c0_units must be a whole number from 1"),
    ({"bolometer_r0": "-1"}, "bolometer_r0 must be positive"),
    ({"supply_bias": "-1e-9"}, "supply_bias must not be negative"),
])
def test_bad_design_file_is_refused(tmp_path, changes, words):
    with pytest.raises(SizingError, match=words):
        column.load_design(edited(tmp_path, changes))


def test_repeated_parameter_is_refused(tmp_path):
    path = tmp_path / "design.params"
    path.write_text(DESIGN.read_text() + "vcm 0.7\n")
    with pytest.raises(SizingError, match="vcm is given twice"):
        column.load_design(path)


def test_missing_design_file_is_refused(tmp_path):
    with pytest.raises(SizingError, match="cannot read"):
        column.load_design(tmp_path / "none.params")


@pytest.mark.parametrize("changes, words", [
    ({"cool_top": "-40"}, "band cool runs from -25"),
    ({"cold_top": "-40"}, "band cold runs from -40"),
    ({"hot_top": "80"}, "the last band ends at 80"),
    ({"room_bias": "0"}, "band room has a bias of 0"),
])
def test_bad_bands_are_refused(tmp_path, changes, words):
    values = column.load_design(edited(tmp_path, changes))
    with pytest.raises(SizingError, match=words):
        column.bands_of(values)


@pytest.mark.parametrize("text", ["1.2.3", "abc", "nan", "-inf", "0x10", "1e5e3"])
def test_params_reader_refuses_a_garbled_number(tmp_path, text):
    path = tmp_path / "x.params"
    path.write_text(f"value {text}\n")
    with pytest.raises(SizingError, match="value is not a number"):
        params.read(path, {"value": "number"})


def test_main_fails_on_a_garbled_design_file(tmp_path, capsys):
    path = edited(tmp_path, {"bolometer_b": "1.8e3e3"})
    assert column.main(["--design", str(path), "--out", str(tmp_path / "out")]) == 1
    assert "bolometer_b is not a number" in capsys.readouterr().err
    assert not (tmp_path / "out" / "column.params").exists()


def test_main_fails_on_a_missing_design_file(tmp_path, capsys):
    assert column.main(["--design", str(tmp_path / "none.params"), "--out", str(tmp_path / "out")]) == 1
    assert "cannot read" in capsys.readouterr().err


# closed forms against hand calculations

def test_resistance_at_the_corners():
    assert pixel().resistance(-40) == pytest.approx(561.3e3, rel=1e-3)
    assert pixel().resistance(85) == pytest.approx(37.83e3, rel=1e-3)
    assert pixel().resistance(27) == pytest.approx(100e3, rel=1e-9)
    assert pixel().tcr(-40) == pytest.approx(-1801.8 / 233.15 ** 2, rel=1e-4)


def test_responsivity_at_27_c_and_5_pf():
    # 0.02 * 12.5 uA / 0.239 uW/K * 8 us / 5 pF = 1.67 mV/nW
    assert pixel().responsivity(27, 1.25, WINDOW, 5e-12) * 1e-6 == pytest.approx(1.67, rel=3e-3)


def test_heating_slope_at_27_c():
    assert pixel().heating_slope(27, 1.25) == pytest.approx(9.3e-3, rel=3e-3)


def test_uncancelled_swing_against_the_linear_ramp():
    # 9.32 nA/us over 0.95 to 8.95 us from the bias edge into 5 pF: 73.8 mV by hand
    slope = pixel().heating_slope(27, 1.25)
    by_hand = slope / (2 * 5e-12) * ((8.95e-6) ** 2 - (0.95e-6) ** 2)
    assert by_hand == pytest.approx(73.8e-3, rel=2e-3)
    swing = pixel().uncancelled(27, 1.25, 0.55e-6, 1.5e-6, 9.5e-6, 5e-12)
    assert swing == pytest.approx(by_hand, rel=0.01)
    assert swing > by_hand


@pytest.mark.parametrize("celsius", [-40, 27, 85])
def test_uncancelled_swing_against_the_bolometer_model(tmp_path, celsius):
    # the sizing's own copy of the thermistor law against model/bolometer.sp in ngspice
    resistance = pixel().resistance(celsius)
    deck = ("uncancelled swing\n"
            f'.include "{ROOT / "model" / "bolometer.sp"}"\n'
            f".temp {celsius}\n"
            "Vbias bias 0 pwl(0 0 0.55u 0 0.551u 1.25)\n"
            "Vheated bias heated 0\nXheated heated 0 trevet_bolometer R0=100k\n"
            "Vfrozen bias frozen 0\nXfrozen frozen 0 trevet_bolometer R0=100k FREEZE=1\n"
            ".control\ntran 5n 9.6u\n"
            "let extra = i(vheated) - i(vfrozen)\n"
            "meas tran charge integ extra from=1.5u to=9.5u\n"
            "meas tran frozen find i(vfrozen) at=5u\n"
            "print charge\n"
            ".endc\n.end\n")
    log = kit.ngspice(tmp_path, "swing", deck)
    charge = kit.one_value(log, "charge", "swing")
    assert kit.one_value(log, "frozen", "swing") == pytest.approx(1.25 / resistance, rel=1e-4)
    swing = pixel().uncancelled(celsius, 1.25, 0.55e-6, 1.5e-6, 9.5e-6, 5e-12)
    assert swing == pytest.approx(charge / 5e-12, rel=5e-3)


def test_supply_estimate_at_27_c():
    values = design()
    figures = synthetic(values)
    result = column.size(values, figures)
    band = next(band for band in result["bands"] if band.low < 27 < band.high)
    # mirror C, the copy leg at 5 %, the keep-alive for 13 cycles of 200, and
    # 8 + 12 + 4 + 3 + 4 uA: (2 + 0.05 + 0.065) * 12.5 uA + 31 uA = 57.4 uA, at 27 C
    current = pixel().current(27, 1.25)
    estimate = (2 + 0.05 + 13 / 200) * current + 31e-6
    assert estimate == pytest.approx(57.44e-6, rel=1e-3)
    assert band.edges[0]["supply"] < estimate < band.edges[1]["supply"]


def test_ktc_by_hand():
    assert ktc(300.15, 1e-12) == pytest.approx(64.37e-6, rel=1e-3)


def test_white_noise_window():
    # a flat spectrum S integrated for T: S T / 2 over C squared
    density = 4e-24
    rms = window_rms([1.0, 1e3, 1e8], [density] * 3, WINDOW, 5e-12)
    assert rms == pytest.approx(math.sqrt(density * WINDOW / 2) / 5e-12, rel=2e-3)
    assert window_rms([1.0, 1e8], [density] * 2, WINDOW, 2.5e-12) == pytest.approx(2 * rms, rel=1e-9)


def test_window_stays_inside_the_spectrum():
    # a spectrum that starts above 0.1/T must not be extended below its first point
    density = 4e-24
    rms = window_rms([1e5, 1e8], [density, density], WINDOW, 5e-12)
    total, steps = 0.0, 200000
    for k in range(steps):
        f = 1e5 + (2e7 - 1e5) * (k + 0.5) / steps
        total += density * (math.sin(math.pi * f * WINDOW) / (math.pi * f)) ** 2 * (2e7 - 1e5) / steps
    total += density / (2 * math.pi ** 2) * (1 / 2e7 - 1 / 1e8)
    assert rms == pytest.approx(math.sqrt(total) / 5e-12, rel=5e-3)


def test_flicker_noise_window_against_a_finer_sum():
    constant = 1e-20
    frequencies = [10 ** (k / 20) for k in range(161)]
    rms = window_rms(frequencies, [constant / f for f in frequencies], WINDOW, 5e-12)
    # plain midpoint sum on a fine log grid up to 10 MHz and the mean window above
    total, steps = 0.0, 400000
    top = 1e7
    for k in range(steps):
        f = math.exp(math.log(top) * (k + 0.5) / steps)
        total += constant / f * (math.sin(math.pi * f * WINDOW) / (math.pi * f)) ** 2 * f * math.log(top) / steps
    total += constant / (2 * math.pi ** 2) * (1 / (2 * top ** 2) - 1 / (2 * 1e16))
    assert rms == pytest.approx(math.sqrt(total) / 5e-12, rel=5e-3)


@pytest.mark.parametrize("frequencies, densities", [
    ([1.0], [1e-24]),
    ([1.0, 1.0], [1e-24, 1e-24]),
    ([10.0, 1.0], [1e-24, 1e-24]),
    ([1.0, 10.0], [1e-24, -1e-24]),
    ([1.0, 10.0], [1e-24, float("nan")]),
    ([1.0, 10.0], [1e-24]),
])
def test_bad_spectrum_is_refused(frequencies, densities):
    with pytest.raises(ValueError):
        window_rms(frequencies, densities, WINDOW, 5e-12)


# the asserts, each just inside and just past its limit

@pytest.mark.parametrize("side, passes", [(-1e-6, True), (1e-6, False)])
def test_supply_limit(side, passes):
    values = design()
    figures = synthetic(values)
    check = verdict(values, figures, "supply")
    values["supply_bias"] += column.LIMITS["supply"] * (1 + side) - check.value
    assert verdict(values, figures, "supply").passed is passes


@pytest.mark.parametrize("side, passes", [(-1e-6, True), (1e-6, False)])
def test_noise_limit(side, passes):
    values = design()
    target = column.LIMITS["noise"] * (1 + side)
    density = 1e-26
    # the spectrum is flat, so the mirrors' power at each edge goes with its density:
    # scale it so that the edge with the least room sits on the target
    result = column.size(values, synthetic(values, density=density))
    scales = []
    for band in result["bands"]:
        for edge in band.edges:
            fixed = edge["noise_cint"] ** 2 + sum(value ** 2 for value in edge["noise_terms"].values())
            scales.append((target ** 2 - fixed) / (edge["noise"] ** 2 - fixed))
    density *= min(scales)
    check = verdict(values, synthetic(values, density=density), "noise")
    assert check.value == pytest.approx(target, rel=1e-9)
    assert check.passed is passes


@pytest.mark.parametrize("side, passes", [(-1e-6, False), (1e-6, True)])
def test_swing_limit(side, passes):
    values = design()
    figures = synthetic(values)
    check = verdict(values, figures, "swing")
    values["integrator_headroom"] = values["vdd_low"] - values["vcm"] - check.value * (1 + side)
    assert verdict(values, figures, "swing").passed is passes


@pytest.mark.parametrize("mirror", column.MIRRORS)
@pytest.mark.parametrize("side, passes", [(-1e-6, True), (1e-6, False)])
def test_mismatch_limit(mirror, side, passes):
    values = design()
    # 100 * sigma * shift * sqrt(1/4 + 1/4) at the limit
    sigma = column.LIMITS["mismatch"] * (1 + side) / (100 * 6.0 * math.sqrt(0.5))
    figures = synthetic(values, sigma=sigma)
    check = verdict(values, figures, f"mismatch {mirror}")
    assert check.value == pytest.approx(column.LIMITS["mismatch"], rel=1e-5)
    assert check.passed is passes


@pytest.mark.parametrize("side", [-1e-6, 1e-6])
def test_responsivity_limit_with_one_unit(side):
    values = design()
    band = column.bands_of(values)[0]
    per_farad = pixel().responsivity(band.low, band.bias, WINDOW, 1.0) * 1e-6
    high = per_farad / column.LIMITS["responsivity"] * (1 + side)
    figures = synthetic(values, mim=(0.9 * high, high, 0.8 * high))
    if side < 0:
        result = column.size(values, figures)
        assert result["bands"][0].units == 1
        assert column.worst(result["checks"][:4], "responsivity").passed
    else:
        with pytest.raises(SizingError, match="no C_int of whole MiM units"):
            column.size(values, figures)


@pytest.mark.parametrize("side, passes", [(-1e-6, True), (1e-6, False)])
def test_vdet_limit(side, passes):
    values = design()
    values["cold_bias"] = column.LIMITS["vdet"] * (1 + side) - values["vcm"]
    figures = synthetic(values)
    if passes:
        column.size(values, figures)
    else:
        with pytest.raises(SizingError, match="VDET"):
            column.size(values, figures)


def test_c_int_takes_the_largest_whole_unit_count():
    values = design()
    figures = synthetic(values)
    for band in column.size(values, figures)["bands"]:
        lowest = min(edge["responsivity"] for edge in band.edges)
        assert lowest >= column.LIMITS["responsivity"]
        assert lowest * band.units / (band.units + 1) < column.LIMITS["responsivity"]


def responsivity_by_hand(values, celsius, volts, capacitance):
    """mV/nW over the 8 us window, with the thermistor law written out."""
    kelvin = celsius + 273.15
    thermistor = values["bolometer_b"]
    resistance = values["bolometer_r0"] * math.exp(thermistor * (1 / kelvin - 1 / values["bolometer_t0"]))
    tcr = abs(thermistor) / kelvin ** 2
    return tcr * volts / resistance * WINDOW / (values["bolometer_conductance"] * capacitance) * 1e-6


@pytest.mark.parametrize("allowed, expected", [(7.5, 7), (7 * (1 + 1e-6), 7), (7 * (1 - 1e-6), 6)],
                         ids=["between_units", "just_above_7", "just_below_7"])
@pytest.mark.parametrize("sign", [1, -1], ids=["lower_edge_binds", "upper_edge_binds"])
def test_c_int_units_at_the_binding_edge(sign, allowed, expected):
    # A positive TCR (a metal film) turns the responsivity round in the band, so
    # the upper edge binds. The MiM high corner is set so that the binding edge
    # allows `allowed` units and the other edge more than 9.
    values = design()
    values["bolometer_b"] *= sign
    band = column.bands_of(values)[0]
    edges = [responsivity_by_hand(values, celsius, band.bias, 1.0) for celsius in (band.low, band.high)]
    binding = 0 if sign > 0 else 1
    assert edges[binding] < edges[1 - binding]
    assert edges[1 - binding] / edges[binding] > 1.3

    high = edges[binding] / (column.LIMITS["responsivity"] * allowed)
    figures = synthetic(values, mim=(high / 1.136, high, high / 1.3))
    checks = column.size_band(values, figures, band)

    assert band.units == expected
    for edge, per_farad in zip(band.edges, edges):
        assert edge["responsivity"] == pytest.approx(per_farad / (expected * high), rel=1e-9)
    responsivity = [check for check in checks if check.name == "responsivity"]
    assert len(responsivity) == 2 and all(check.passed for check in responsivity)
    assert edges[binding] / ((expected + 1) * high) < column.LIMITS["responsivity"]


# picking the worst

@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_smallest_margin_in_either_order(order):
    checks = [column.Check("noise", "a", 3.0e-3, 3.2e-3, "max"), column.Check("noise", "b", 3.1e-3, 3.2e-3, "max"),
              column.Check("swing", "c", 0.69, 0.7, "max")][::order]
    assert column.worst(checks, "noise").where == "b"
    checks = [column.Check("responsivity", "a", 1.3, 1.15, "min"),
              column.Check("responsivity", "b", 1.2, 1.15, "min")][::order]
    assert column.worst(checks, "responsivity").where == "b"


@pytest.mark.parametrize("sign", [1, -1])
def test_c_int_follows_the_weaker_edge(tmp_path, sign):
    # a positive TCR turns the responsivity round, so the upper edge is the weaker
    values = column.load_design(edited(tmp_path, {"bolometer_b": f"{sign * 1801.80045}"}))
    figures = synthetic(values)
    # the band part alone: the ramp sizing is for a negative TCR, where M17 adds current
    band = column.bands_of(values)[1]
    column.size_band(values, figures, band)
    weaker = 0 if sign > 0 else 1
    assert band.edges[weaker]["responsivity"] < band.edges[1 - weaker]["responsivity"]
    assert band.edges[weaker]["responsivity"] * band.units / (band.units + 1) < column.LIMITS["responsivity"]


def test_worst_of_nothing_fails():
    with pytest.raises(SizingError):
        column.worst([], "noise")


# the kit, through ngspice

def test_threshold_sigma_by_hand():
    # the kit's 5.456 mV um over the square root of one 5/20 finger
    assert kit.threshold_sigma("nfet_01v8_lvt", 5, 20) == pytest.approx(5.456e-3 / 10, rel=1e-9)
    assert kit.threshold_sigma("pfet_01v8_lvt", 12.5, 10) == pytest.approx(10.89e-3 / math.sqrt(125), rel=1e-9)
    # nfet_01v8 scales its term by the kit's geometry factors
    factor = (0.008 * 8 / 10 + 0.992) * (0.035 * 7 / 2.5 + 0.965) * (0.001 * 56 / 25 + 0.999)
    assert kit.threshold_sigma("nfet_01v8", 2.5, 10) == pytest.approx(3.356e-3 / 5 * factor, rel=1e-9)


def test_threshold_sigma_of_an_unknown_device_fails():
    with pytest.raises(SizingError, match="nokit"):
        kit.threshold_sigma("nokit", 5, 20)


# a 10 x 10 um unit: 2 fF/um2 on the drawn size grown by 0.15 um, and the kit's corner steps
MIM_BY_HAND = {"nominal": 2e-15 * 10.15 ** 2, "high": 2.23e-15 * 10.245 ** 2, "low": 1.78e-15 * 10.055 ** 2}


def test_mim_unit_by_hand(tmp_path, stored):
    assert (design()["mim_unit_w"], design()["mim_unit_l"]) == (10, 10)
    unit = kit.mim_unit(tmp_path, 10, 10)
    for corner, capacitance in MIM_BY_HAND.items():
        assert unit[corner] == pytest.approx(capacitance, rel=1e-4)
        assert stored["mim"][corner] == pytest.approx(unit[corner], rel=kit.RELATIVE)


def design_point():
    point = (design()["design_temperature"], pixel().current(27, 1.25))
    assert point[1] == pytest.approx(12.5e-6, rel=1e-9)
    return point


def test_mirror_run_against_a_second_reading(tmp_path, stored):
    values = design()
    current = 12.5e-6
    figure, = kit.mirror_points(tmp_path, column.mirror_parameters(values, "n"), values["mirror_n_cascode_step"],
                                [design_point()], values["vdd_nominal"], values["vcm"])
    assert column.point_figures(stored, design_point())["n"]["gm_id"] == pytest.approx(figure["gm_id"],
                                                                                      rel=kit.RELATIVE)
    # a 1:1 mirror's output moves as much for its output leg as against it for its input leg
    assert figure["shift_out"] == pytest.approx(-figure["shift_in"], rel=0.02)
    # an nfet's ratio moves by gm/Id for a threshold shift on its whole output leg
    assert abs(figure["shift_out"]) == pytest.approx(figure["gm_id"], rel=0.05)
    # the kit's white drain noise is close to 2 q I a device, and the flicker far above it at 1 Hz
    floor = figure["densities"][-1]
    assert floor == pytest.approx(2 * 2 * 1.602e-19 * current, rel=0.5)
    assert figure["densities"][0] > 100 * floor


def test_mirror_run_refuses_a_length_past_the_kit(tmp_path):
    values = design()
    parameters = dict(column.mirror_parameters(values, "n"), l="30")
    with pytest.raises(SizingError):
        kit.mirror_points(tmp_path, parameters, 0.18, [(27.0, 12.5e-6)], 1.8, 0.7)


def test_generator_length_bound_matches_the_kit(tmp_path):
    import subprocess
    bound = subprocess.run(["tclsh"], input=f"source {ROOT / 'layout' / 'trevet.tcl'}\nputs $trevet::length_max\n",
                           capture_output=True, text=True, check=True).stdout.strip()
    devices = ["nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"]
    # ngspice stops at the first device that no model takes, in the deck's order, so
    # one run holds all four at the bound and then the first of them past it
    lengths = [bound] * len(devices) + ["20.5"]
    lines = [f"X{index} d{index % len(devices)} g 0 0 sky130_fd_pr__{devices[index % len(devices)]} L={length} W=1"
             for index, length in enumerate(lengths)]
    deck = ("length bound\n" + "\n".join(kit.section_lines("tt") + lines) + "\n" +
            "".join(f"Vd{index} d{index} 0 0.9\n" for index in range(len(devices))) +
            "Vg g 0 0.9\n.control\nop\nprint i(vd0) i(vd1)\n.endc\n.end\n")
    with pytest.raises(SizingError, match="ngspice failed"):
        kit.ngspice(tmp_path, "bound", deck)
    log = (tmp_path / "bound.out").read_text()
    refused = re.findall(r"^\s*m\.(x\d+)\.\S+ .*\n\s*could not find a valid modelname", log, re.M)
    assert refused == [f"x{len(devices)}"], log


RECORD = ROOT / "doc" / "studies" / "cascode_mirror" / "mismatch_200_schematic.txt"


def test_pelgrom_against_the_monte_carlo_record(stored):
    values = design()
    text = RECORD.read_text()
    # the record must belong to the cells that the sizing gives now
    for mirror, cell in (("n", "trevet_mirror_n_col"), ("p", "trevet_mirror_p_col")):
        words = " ".join(f"{key} {value}" for key, value in column.mirror_parameters(values, mirror).items())
        assert f"# {cell} {words}" in text, f"{RECORD.name} is not a run of the present {cell}"
    steps = f"cg_step_n={values['mirror_n_cascode_step']:g} cg_step_p={values['mirror_p_cascode_step']:g}"
    assert steps in text, f"{RECORD.name} is not a run with the present CG steps"
    sigmas = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[1] == "sigma":
            sigmas[fields[0]] = float(fields[2])
    assert set(sigmas) == {"ratio_pct", "ratio_p_pct"}, text

    for mirror, figure_name in (("n", "ratio_pct"), ("p", "ratio_p_pct")):
        # 200 samples leave about 5 % of standard error on the sigma
        assert column.mirror_mismatch(stored, mirror, design_point()) == pytest.approx(sigmas[figure_name], rel=0.15)


@pytest.mark.parametrize("bench", ["cascode_mirror.sp", "cascode_mirror_mc.sp"])
def test_benches_bias_the_cascodes_as_the_sizing(bench):
    values = design()
    text = (ROOT / "bench" / bench).read_text()
    steps = f".param cg_step_n={values['mirror_n_cascode_step']:g} cg_step_p={values['mirror_p_cascode_step']:g}"
    assert steps in text


# noise at the hot band's upper edge, by hand

def charge_by_hand(frequencies, densities, window):
    """Mean square charge that a current of one-sided spectrum `densities` leaves on the
    integrator over `window`: Simpson's rule on S(f) |sin(pi f T) / (pi f)|^2 across the
    spectrum, S taken log-log between its points and the window's ripple followed to the top."""
    total = 0.0
    for index in range(len(frequencies) - 1):
        start, stop = frequencies[index], frequencies[index + 1]
        level, next_level = densities[index], densities[index + 1]
        power = math.log(next_level / level) / math.log(stop / start)
        steps = 2 * max(4, math.ceil((stop - start) * window * 20))
        width = (stop - start) / steps
        part = 0.0
        for k in range(steps + 1):
            frequency = start + k * width
            weight = 1 if k in (0, steps) else 4 if k % 2 else 2
            window_gain = (math.sin(math.pi * frequency * window) / (math.pi * frequency)) ** 2
            part += weight * level * (frequency / start) ** power * window_gain
        total += part * width / 3
    return total


def noise_by_hand(values, band, figures, units):
    """Noise terms at the band's upper edge in V rms, C_int and C0 at their low MiM corner."""
    kelvin = band.high + 273.15
    integration = (190 - 30) * 50e-9
    low = units * figures["mim"]["low"]
    mirrors = column.point_figures(figures, (band.high, pixel().current(band.high, band.bias)))
    terms = {}
    for mirror in column.MIRRORS:
        figure = mirrors[mirror]
        terms[mirror] = math.sqrt(charge_by_hand(figure["frequencies"], figure["densities"], integration)) / low

    terms["cint"] = math.sqrt(1.380649e-23 * kelvin / low)
    return terms


def total_by_hand(terms, ramp_terms):
    """Mirrors A and B are the same cell; the ramp's terms come in rms."""
    return math.sqrt(2 * terms["n"] ** 2 + terms["p"] ** 2 + terms["cint"] ** 2 + ramp_terms ** 2)


@pytest.fixture(scope="module")
def hot_band(stored):
    """The hot band through size_band, with the MiM unit by hand."""
    values = design()
    assert (values["mim_unit_w"], values["mim_unit_l"]) == (10, 10), "MIM_BY_HAND is for a 10 x 10 um unit"
    band = column.bands_of(values)[-1]
    figures = dict(stored, mim=dict(MIM_BY_HAND))
    column.size_band(values, figures, band)

    committed = params.parse((ROOT / "sizing" / "column.params").read_text(), "column.params")
    units = int(committed[f"band_{band.name}_cint_units"])
    return values, band, figures, units


# The two window integrals agree within 1e-4, so 0.1 % holds them. At this edge a
# doubled window raises the total by 84 %, C_int at its nominal MiM lowers it by
# 12.7 %, and mirror B left out lowers it by 26 %.
NOISE_TOLERANCE = 1e-3


def test_noise_at_the_hot_edge_by_hand(hot_band):
    values, band, figures, units = hot_band
    assert band.units == units
    edge = band.edges[1]
    assert edge["temperature"] == values["temperature_high"]
    terms = noise_by_hand(values, band, figures, units)

    for name in ("n", "p", "cint"):
        assert edge[f"noise_{name}"] == pytest.approx(terms[name], rel=NOISE_TOLERANCE), name

    swing = pixel().uncancelled(band.high, band.bias, 11 * 50e-9, 30 * 50e-9, 190 * 50e-9,
                                units * MIM_BY_HAND["low"])
    assert edge["swing"] == pytest.approx(swing, rel=1e-9)


def test_committed_noise_row_by_hand(hot_band):
    values, band, figures, units = hot_band
    terms = noise_by_hand(values, band, figures, units)
    name = f"{band.name} {band.high:g} C"
    rows = [[cell.strip() for cell in line.strip().strip("|").split("|")]
            for line in (ROOT / "doc" / "sizing.md").read_text().splitlines() if line.startswith(f"| {name} |")]
    # the figures table has ten columns with the TCR third, the mismatch table three
    rows = [cells for cells in rows if len(cells) == 10 and cells[2].startswith("-0.0")]
    assert len(rows) == 1, f"no single row for {name} in Column sizing, Figures at the band edges"
    cells = rows[0]

    # printed in mV to 3 decimals and the swing to 1, so 0.2 % covers the rounding of the smallest term
    terms["swing"] = pixel().uncancelled(band.high, band.bias, 11 * 50e-9, 30 * 50e-9, 190 * 50e-9,
                                         units * MIM_BY_HAND["low"])
    terms["total"] = total_by_hand(terms, float(cells[6]) * 1e-3)
    printed = {"n": 4, "p": 5, "total": 8, "swing": 9}
    for term, index in printed.items():
        assert float(cells[index]) * 1e-3 == pytest.approx(terms[term], rel=2e-3), term


def hot_edge(result):
    band = result["bands"][-1]
    assert (band.name, band.high, band.units) == ("hot", 85, 29)
    return band, band.edges[1]


def test_noise_total_at_the_hot_edge_by_hand(sized):
    values, figures, result = sized
    band, edge = hot_edge(result)
    terms = noise_by_hand(values, band, figures, band.units)
    ramp_terms = math.sqrt(sum(value ** 2 for value in edge["noise_terms"].values()))
    # mirrors A and B are two cells of one size whose noise adds in power, so mirror n counts twice
    by_hand = math.sqrt(2 * terms["n"] ** 2 + terms["p"] ** 2 + terms["cint"] ** 2 + ramp_terms ** 2)
    assert edge["noise"] == pytest.approx(by_hand, rel=NOISE_TOLERANCE)


def test_bolometer_noise_at_the_hot_edge_by_hand(sized):
    values, figures, result = sized
    band, edge = hot_edge(result)
    kelvin = 85 + 273.15
    resistance = 100e3 * math.exp(1801.80045 * (1 / kelvin - 1 / 300.15))
    assert resistance == pytest.approx(37.83e3, rel=1e-3)
    # 4kT/R of the pixel and of the reference, integrated over the 8 us window on C_int low
    low = 29 * figures["mim"]["low"]
    by_hand = math.sqrt(2 * 4 * 1.380649e-23 * kelvin / resistance * 8e-6 / 2) / low
    assert by_hand == pytest.approx(0.39e-3, rel=0.01)
    assert edge["noise_terms"]["bolometers"] == pytest.approx(by_hand, rel=1e-9)

    # and the total carries it
    others = (2 * edge["noise_n"] ** 2 + edge["noise_p"] ** 2 + edge["noise_cint"] ** 2 +
              sum(value ** 2 for name, value in edge["noise_terms"].items() if name != "bolometers"))
    assert edge["noise"] ** 2 - others == pytest.approx(by_hand ** 2, rel=1e-6)


# the stored kit figures

def test_stored_figures_name_their_command():
    first = STORED.read_text().splitlines()[0]
    assert first == '{"command": "make sizing-update",'
    makefile = (ROOT / "Makefile").read_text()
    assert "--figures $(BUILD)/sizing/kit_figures.json" in makefile
    assert "cp $(BUILD)/sizing/kit_figures.json tests/cases/sizing/kit_figures.json" in makefile


def test_stored_figures_give_the_committed_outputs(tmp_path):
    values = design()
    figures = column.read_figures(STORED)
    result = column.size(values, figures)
    assert column.report(values, result, figures) == (ROOT / "doc" / "sizing.md").read_text()
    params.write(tmp_path / "column.params", column.params_rows(values, result, figures),
                 ["generated by sizing/column.py from sizing/design.params; do not edit"])
    assert (tmp_path / "column.params").read_text() == (ROOT / "sizing" / "column.params").read_text()


def test_stored_figures_write_back_the_same():
    # every grid row that the sizing solves on is in the file, and no other but their neighbours
    figures = column.read_figures(STORED)
    record = column.figures_record(figures)
    result = column.size(design(), figures)
    assert column.figures_text(column.solved_rows(record, result["ramp_totals"]["gates"])) == STORED.read_text()


def test_figures_record_refuses_the_sizing_caches(stored, sized):
    # size() has cached window integrals into the mirror figures under tuple keys
    with pytest.raises(TypeError):
        column.figures_text(column.figures_record(stored))


def test_solved_rows_keep_the_solve():
    grid = square_law_grid(20e-6, 0.5)
    targets = [2e-7, 6e-7]
    record = {"strings": [{"process": "tt", "temperature": 27.0, "series": 1, "vsd": grid[0], "vsg": grid[1],
                           "current": grid[2]},
                          {"process": "ss", "temperature": 27.0, "series": 1, "vsd": grid[0], "vsg": grid[1],
                           "current": grid[2]}]}
    full = [ramp.string_bias(grid, target, 0.03) for target in targets]
    gates = {("tt", 27, 1): [vsg for vsg, _, _ in full]}
    kept, = column.solved_rows(record, gates)["strings"]
    assert kept["process"] == "tt"
    assert len(kept["vsg"]) == 8
    for target, (vsg, _, curve) in zip(targets, full):
        again = ramp.string_bias((kept["vsd"], kept["vsg"], kept["current"]), target, 0.03)
        assert again[0] == vsg
        assert list(again[2]) == list(curve)


def square_law_grid(beta, threshold):
    vsd = [round(k * 1e-3, 6) for k in range(81)]
    vsg = [round(1.75 - k * 0.004, 6) for k in range(238)]
    return vsd, vsg, [[beta * ((gate - threshold) * v - v * v / 2) if gate > threshold else 0.0 for v in vsd]
                      for gate in vsg]


def stored_record():
    return json.loads(STORED.read_text())


def test_stored_figures_against_themselves():
    assert kit.differences(stored_record(), stored_record()) == []


@pytest.mark.parametrize("step, same", [(0.99e-9, True), (1.01e-9, False), (-1.01e-9, False)],
                         ids=["inside", "past", "past_below"])
def test_a_figure_moved_by_its_tolerance(step, same):
    fresh = stored_record()
    fresh["mim"]["high"] *= 1 + step
    found = kit.differences(fresh, stored_record())
    assert (found == []) is same
    if not same:
        assert found == [f"/mim/high: {fresh['mim']['high']!r} against {stored_record()['mim']['high']!r}"]


@pytest.mark.parametrize("change", ["a_row_less", "a_key_less", "a_word", "a_number_for_a_word", "not_finite"])
def test_a_changed_shape_is_a_difference(change):
    fresh = stored_record()
    if change == "a_row_less":
        fresh["strings"][0]["current"].pop()
    elif change == "a_key_less":
        del fresh["pedestals"]["tt_nom"]
    elif change == "a_word":
        fresh["starts"][0]["corner"] = "ss_cold_high"
    elif change == "a_number_for_a_word":
        fresh["command"] = 1.0
    else:
        fresh["amplifier"]["density"] = float("nan")
    assert kit.differences(fresh, stored_record())


def test_kit_compare_command(tmp_path, capsys):
    fresh = stored_record()
    fresh["points"][0][1] *= 1 + 2e-9
    (tmp_path / "fresh.json").write_text(json.dumps(fresh))
    assert kit.main([str(tmp_path / "fresh.json"), str(STORED)]) == 1
    assert "kit figures differ at /points[0][1]" in capsys.readouterr().err
    (tmp_path / "same.json").write_text(json.dumps(stored_record()))
    assert kit.main([str(tmp_path / "same.json"), str(STORED)]) == 0


@pytest.mark.parametrize("text, words", [
    (None, "cannot read"),
    ('{"command": "make sizing-update", "mim": {', "not JSON"),
    ("[1, 2]", "no command field"),
    ('{"mim": {}}', "no command field"),
])
def test_kit_compare_fails_on_a_bad_file(tmp_path, capsys, text, words):
    path = tmp_path / "fresh.json"
    if text is not None:
        path.write_text(text)
    assert kit.main([str(path), str(STORED)]) == 1
    assert words in capsys.readouterr().err
    assert kit.main([str(STORED), str(path)]) == 1
    assert words in capsys.readouterr().err


@pytest.mark.parametrize("part", ["points", "mirrors", "strings", "splitter", "amplifier"])
def test_figures_without_a_part_are_refused(part):
    record = stored_record()
    del record[part]
    with pytest.raises(SizingError, match="not a figures file of the sizing"):
        column.figures_of(record, "figures")


def test_figures_without_a_mirror_run_are_refused():
    record = stored_record()
    record["mirrors"] = [item for item in record["mirrors"] if (item["mirror"], item["point"]) != ("p", 3)]
    with pytest.raises(SizingError, match="a mirror run is missing"):
        column.figures_of(record, "figures")


@pytest.mark.parametrize("temperatures, passes", [((85.0,), True), ((85.0, 27.0), False), ((), False)],
                         ids=["one", "two", "none"])
def test_analysis_temperature_of_a_log(temperatures, passes):
    log = "".join(f"Doing analysis at TEMP = {value:f} and TNOM = 27.000000\n" for value in temperatures * 2)
    if passes:
        assert kit.analysis_temperature(log, "log") == 85.0
    else:
        with pytest.raises(SizingError, match="expected one analysis temperature"):
            kit.analysis_temperature(log, "log")

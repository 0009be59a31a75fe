"""Bolometer model runs in ngspice, checked against the heat balance."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

MODEL = Path(__file__).resolve().parents[1] / "model" / "bolometer.sp"

R0 = 100e3
C = 4.19e-10
G = 2.39e-7
TCR = -0.02
T0 = 300.15
KELVIN = 273.15
B = -TCR * T0**2
VBIAS = 1.25
LIMIT = 0.5

VALUE = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)", re.I | re.M)


# ngspice harness

def ngspice(tmp_path, netlist, control):
    executable = shutil.which("ngspice")
    assert executable is not None, "ngspice is not on PATH"
    deck = tmp_path / "deck.cir"
    deck.write_text(
        "bolometer model test\n"
        f'.include "{MODEL}"\n'
        f"{netlist}\n"
        ".control\n"
        f"{control}\n"
        ".endc\n"
        ".end\n"
    )
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(
        [executable, "-b", deck.name],
        cwd=tmp_path,
        env=environment,
        capture_output=True,
        text=True,
    )
    return result.returncode, result.stdout + result.stderr


def run_clean(tmp_path, netlist, control, names):
    status, log = ngspice(tmp_path, netlist, control)
    assert status == 0, f"ngspice exited with {status}:\n{log}"
    assert "error" not in log.lower(), f"ngspice reported an error:\n{log}"
    values = {key.lower(): float(number) for key, number in VALUE.findall(log)}
    missing = [name for name in names if name not in values]
    assert not missing, f"no value for {missing} in:\n{log}"
    return values


def run_failing(tmp_path, netlist, control, message):
    status, log = ngspice(tmp_path, netlist, control)
    assert status != 0, f"ngspice exited with 0:\n{log}"
    assert message.lower() in log.lower(), f"no '{message}' in:\n{log}"
    return log


def close(measured, expected, tolerance):
    return abs(measured - expected) <= tolerance * abs(expected)


# closed forms

def resistance(celsius, rise=0.0, r0=R0, b=B):
    kelvin = celsius + KELVIN + rise
    return r0 * math.exp(b * (1 / kelvin - 1 / T0))


def tcr_at(celsius, b=B):
    return -b / (celsius + KELVIN) ** 2


def rise_at_ratio(target, celsius=27, b=B):
    """Rise above the substrate at which R has moved by the factor target."""
    substrate = celsius + KELVIN
    return -substrate**2 * math.log(target) / (b + substrate * math.log(target))


def current_slope(tcr, volts=VBIAS, r0=R0, c=C):
    return -tcr * volts**3 / (r0**2 * c)


def time_to_rise(rise, volts=VBIAS, celsius=27, r0=R0, c=C, g=G, b=B, steps=20000):
    """Time from T=0 to T=rise with the bias on, Simpson's rule on dt = C dT / (P - G T)."""
    def inverse_rate(temperature):
        return c / (volts**2 / resistance(celsius, temperature, r0, b) - g * temperature)

    width = rise / steps
    total = inverse_rate(0) + inverse_rate(rise)
    for index in range(1, steps):
        total += (4 if index % 2 else 2) * inverse_rate(index * width)
    return total * width / 3


def dc_rise(volts, r0=R0, g=G):
    """First root of V^2 / R(T) = G T from T=0 at 27 C, or None below the limit."""
    def surplus(rise):
        return volts**2 / resistance(27, rise, r0) - g * rise

    edge = rise_at_ratio(1 - LIMIT)
    step = edge / 10000
    lower = 0.0
    while surplus(lower + step) > 0:
        lower += step
        if lower + step > edge:
            return None

    upper = lower + step
    for _ in range(60):
        middle = (lower + upper) / 2
        if surplus(middle) > 0:
            lower = middle
        else:
            upper = middle
    return (lower + upper) / 2


# thermal response, bias off

@pytest.mark.parametrize("pir", [10e-9, 25e-9, -10e-9, 0.0])
def test_operating_point_at_ir_steady_state(tmp_path, pir):
    values = run_clean(
        tmp_path,
        f"Vbias p 0 0\nX1 p 0 trevet_bolometer R0={R0} PIR={pir}",
        "op\nlet rise = v(x1.t)\nprint rise",
        ["rise"],
    )
    assert abs(values["rise"] - pir / G) <= 1e-3 * abs(pir / G) + 1e-9


def test_start_without_operating_point(tmp_path):
    pir = 10e-9
    values = run_clean(
        tmp_path,
        f"Vbias p 0 0\nX1 p 0 trevet_bolometer R0={R0} PIR={pir}",
        "tran 10u 1m uic\n"
        "meas tran risemax max v(x1.t)\n"
        "meas tran risemin min v(x1.t)",
        ["risemax", "risemin"],
    )
    assert close(values["risemax"], pir / G, 1e-4)
    assert close(values["risemin"], pir / G, 1e-4)


@pytest.mark.parametrize("capacitance, conductance", [(C, G), (2 * C, G), (C, 2 * G)])
def test_ir_step_time_constant(tmp_path, capacitance, conductance):
    pir = 10e-9
    final = pir / conductance
    tau = capacitance / conductance
    values = run_clean(
        tmp_path,
        f"Vbias p 0 0\n"
        f"X1 p 0 trevet_bolometer R0={R0} C={capacitance} G={conductance} PIR={pir}\n"
        ".ic v(x1.t)=0",
        f"tran {tau / 200} {6 * tau}\n"
        f"meas tran t63 when v(x1.t)={final * (1 - math.exp(-1))}\n"
        f"meas tran early find v(x1.t) at={tau / 100}\n"
        f"meas tran late find v(x1.t) at={6 * tau}",
        ["t63", "early", "late"],
    )
    assert close(values["t63"], tau, 0.01)
    assert close(values["early"] / (tau / 100), pir / capacitance, 0.01)
    assert close(values["late"], final * (1 - math.exp(-6)), 0.005)


# self-heating, bias stepped on

# the current rises by about 9.3 nA/us at the design point and falls for a positive TCR
@pytest.mark.parametrize("b, nominal", [(B, 9.3e-3), (-B, -9.3e-3)])
def test_short_pulse_slopes(tmp_path, b, nominal):
    values = run_clean(
        tmp_path,
        f"Vbias p 0 pwl(0 0 10n {VBIAS})\nX1 p 0 trevet_bolometer R0={R0} B={b}",
        "tran 10n 6u\n"
        "let current = -i(vbias)\n"
        "meas tran rise1 find v(x1.t) at=1u\n"
        "meas tran rise5 find v(x1.t) at=5u\n"
        "meas tran current1 find current at=1u\n"
        "meas tran current5 find current at=5u",
        ["rise1", "rise5", "current1", "current5"],
    )
    temperature_slope = (values["rise5"] - values["rise1"]) / 4e-6
    assert close(temperature_slope, VBIAS**2 / (R0 * C), 0.01)

    slope = (values["current5"] - values["current1"]) / 4e-6
    assert close(slope, current_slope(tcr_at(27, b)), 0.02)
    assert close(slope, nominal, 0.02)


# frozen pixel and shorted reference

# a start away from PIR/G shows that the capacitor holds, not the loss
@pytest.mark.parametrize("pir, start", [(0.0, None), (10e-9, None), (0.0, 1.0), (10e-9, -0.5)])
def test_frozen_pixel_keeps_its_resistance(tmp_path, pir, start):
    netlist = f"Vbias p 0 {VBIAS}\nX1 p 0 trevet_bolometer R0={R0} PIR={pir} FREEZE=1"
    if start is None:
        start = pir / G
    else:
        netlist += f"\n.ic v(x1.t)={start}"
    values = run_clean(
        tmp_path,
        netlist,
        "tran 10n 10u\n"
        "let current = -i(vbias)\n"
        "meas tran highest max current\n"
        "meas tran lowest min current\n"
        "meas tran risemax max v(x1.t)\n"
        "meas tran risemin min v(x1.t)",
        ["highest", "lowest", "risemax", "risemin"],
    )
    expected = VBIAS / resistance(27, start)
    assert (values["highest"] - values["lowest"]) <= 2e-6 * expected
    assert close(values["highest"], expected, 1e-5)
    assert abs(values["risemax"] - start) <= 1e-6 * abs(start) + 1e-9
    assert abs(values["risemin"] - start) <= 1e-6 * abs(start) + 1e-9


@pytest.mark.parametrize("pir", [0.0, 10e-9])
def test_reference_does_not_heat(tmp_path, pir):
    values = run_clean(
        tmp_path,
        f"Vref r 0 pwl(0 0 10n {VBIAS})\nX1 r 0 trevet_bolometer_ref R0={R0} PIR={pir}\n"
        f"Vpix p 0 pwl(0 0 10n {VBIAS})\nX2 p 0 trevet_bolometer R0={R0}",
        "tran 10n 10u\n"
        "let reference = -i(vref)\n"
        "let pixel = -i(vpix)\n"
        "meas tran refstart find reference at=1u\n"
        "meas tran refend find reference at=10u\n"
        "meas tran pixstart find pixel at=1u\n"
        "meas tran pixend find pixel at=10u",
        ["refstart", "refend", "pixstart", "pixend"],
    )
    assert close(values["refstart"], VBIAS / R0, 1e-6)
    assert abs(values["refend"] - values["refstart"]) <= 2e-6 * VBIAS / R0
    assert close(values["pixend"] - values["pixstart"], current_slope(TCR) * 9e-6, 0.03)


@pytest.mark.parametrize("r0", [100e3, 382e3, 31e3])
def test_frozen_dc_current(tmp_path, r0):
    values = run_clean(
        tmp_path,
        f"Vbias p 0 {VBIAS}\nX1 p 0 trevet_bolometer R0={r0} FREEZE=1\n"
        f"Vref r 0 {VBIAS}\nX2 r 0 trevet_bolometer_ref R0={r0}",
        "op\nlet pixel = -i(vbias)\nlet reference = -i(vref)\nprint pixel reference",
        ["pixel", "reference"],
    )
    assert close(values["pixel"], VBIAS / r0, 1e-6)
    assert close(values["reference"], VBIAS / r0, 1e-6)


# substrate temperature

MODELS = ["trevet_bolometer", "trevet_bolometer_ref"]

CORNERS = [-40, 27, 85]


def frozen_at(model, celsius, where):
    """A frozen instance, with the temperature set by .temp or by set temp."""
    netlist = f"Vbias p 0 {VBIAS}\nX1 p 0 {model} R0={R0} FREEZE=1"
    if where == "netlist":
        return f"{netlist}\n.temp {celsius}", ""
    return netlist, f"set temp={celsius}\n"


@pytest.mark.parametrize("where", ["netlist", "control"])
@pytest.mark.parametrize("model", MODELS)
@pytest.mark.parametrize("celsius, rounded", [(-40, 561e3), (27, 100e3), (85, 37.8e3)])
def test_resistance_at_corner_temperature(tmp_path, where, model, celsius, rounded):
    netlist, control = frozen_at(model, celsius, where)
    values = run_clean(
        tmp_path,
        netlist,
        f"{control}op\nlet ohms = -{VBIAS}/i(vbias)\nprint ohms",
        ["ohms"],
    )
    assert close(values["ohms"], resistance(celsius), 1e-5)
    assert close(values["ohms"], rounded, 1e-3)


# numdgt keeps the 15 digits that a difference over 0.02 K needs
@pytest.mark.parametrize("model", MODELS)
@pytest.mark.parametrize("celsius", CORNERS)
def test_tcr_from_temperature_step(tmp_path, model, celsius):
    step = 0.01
    values = run_clean(
        tmp_path,
        f"Vbias p 0 {VBIAS}\nX1 p 0 {model} R0={R0} FREEZE=1",
        "set numdgt=15\n"
        f"set temp={celsius - step}\n"
        f"op\nlet cold = -{VBIAS}/i(vbias)\nprint cold\n"
        f"set temp={celsius + step}\n"
        f"op\nlet warm = -{VBIAS}/i(vbias)\nprint warm",
        ["cold", "warm"],
    )
    measured = math.log(values["warm"] / values["cold"]) / (2 * step)
    assert close(measured, tcr_at(celsius), 1e-3)


@pytest.mark.parametrize("celsius", CORNERS)
def test_tcr_from_thermal_node_step(tmp_path, celsius):
    step = 0.01
    values = run_clean(
        tmp_path,
        f"Vcold c 0 {VBIAS}\nX1 c 0 trevet_bolometer R0={R0} FREEZE=1\n"
        f"Vwarm w 0 {VBIAS}\nX2 w 0 trevet_bolometer R0={R0} FREEZE=1\n"
        f".ic v(x1.t)={-step} v(x2.t)={step}\n"
        f".temp {celsius}",
        "set numdgt=15\n"
        "tran 10n 1u\n"
        "let last = length(time) - 1\n"
        f"let cold = -{VBIAS}/i(vcold)[last]\n"
        f"let warm = -{VBIAS}/i(vwarm)[last]\n"
        "let coldrise = v(x1.t)[last]\n"
        "let warmrise = v(x2.t)[last]\n"
        "print cold warm coldrise warmrise",
        ["cold", "warm", "coldrise", "warmrise"],
    )
    assert close(values["coldrise"], -step, 1e-6)
    assert close(values["warmrise"], step, 1e-6)
    measured = math.log(values["warm"] / values["cold"]) / (values["warmrise"] - values["coldrise"])
    assert close(measured, tcr_at(celsius), 1e-3)


# electro-thermal DC point

def test_dc_point_at_low_bias(tmp_path):
    volts = 0.5
    values = run_clean(
        tmp_path,
        f"Vbias p 0 {volts}\nX1 p 0 trevet_bolometer R0={R0}",
        "op\nlet rise = v(x1.t)\nlet current = -i(vbias)\nprint rise current",
        ["rise", "current"],
    )
    rise = dc_rise(volts)
    assert rise is not None
    assert close(values["rise"], rise, 1e-3)
    assert close(values["current"], volts / resistance(27, rise), 1e-4)


def test_no_dc_point_with_full_bias(tmp_path):
    assert dc_rise(VBIAS) is None
    run_failing(
        tmp_path,
        f"Vbias p 0 {VBIAS}\nX1 p 0 trevet_bolometer R0={R0}",
        "op\nprint v(x1.t)",
        "out of range for sqrt",
    )


# resistance limit

# PIR / G sets the rise, which is negative where cooling reaches the bound
@pytest.mark.parametrize("celsius", CORNERS)
@pytest.mark.parametrize("b", [B, -B])
@pytest.mark.parametrize("bound", [1 - LIMIT, 1 + LIMIT])
def test_limit_at_operating_point(tmp_path, celsius, b, bound):
    edge = rise_at_ratio(bound, celsius, b)
    inside = 0.98 * edge
    outside = 1.02 * edge
    netlist = f"Vbias p 0 1m\n.temp {celsius}\nX1 p 0 trevet_bolometer R0={R0} B={b}"

    values = run_clean(
        tmp_path,
        f"{netlist} PIR={inside * G}",
        "op\nlet current = -i(vbias)\nprint current",
        ["current"],
    )
    assert close(values["current"], 1e-3 / resistance(celsius, inside, b=b), 1e-4)

    log = run_failing(
        tmp_path,
        f"{netlist} PIR={outside * G}",
        "op\nprint v(x1.t)",
        "out of range for sqrt",
    )
    assert "bcheck_resistance" in log.lower()

    # a limit on R / R0 would judge this pair differently away from 27 C
    if celsius != 27:
        verdicts = [abs(resistance(celsius, rise, b=b) / R0 - 1) <= LIMIT for rise in (inside, outside)]
        assert verdicts != [True, False]


# -40 C needs more than 1.25 V to reach the limit at all
@pytest.mark.parametrize("celsius, volts", [(27, VBIAS), (-40, 2.5), (85, VBIAS)])
def test_limit_in_transient(tmp_path, celsius, volts):
    edge = rise_at_ratio(1 - LIMIT, celsius)
    on_inside = time_to_rise(0.98 * edge, volts, celsius)
    values = run_clean(
        tmp_path,
        f"Vbias p 0 pwl(0 0 10n {volts} {on_inside} {volts} {on_inside + 10e-9} 0)\n"
        f".temp {celsius}\nX1 p 0 trevet_bolometer R0={R0}",
        "tran 100n 1m\nmeas tran peak max v(x1.t)",
        ["peak"],
    )
    assert close(values["peak"], 0.98 * edge, 0.005)

    on_outside = time_to_rise(1.02 * edge, volts, celsius)
    log = run_failing(
        tmp_path,
        f"Vbias p 0 pwl(0 0 10n {volts} {on_outside} {volts} {on_outside + 10e-9} 0)\n"
        f".temp {celsius}\nX1 p 0 trevet_bolometer R0={R0}",
        "tran 100n 1m",
        "out of range for sqrt",
    )
    assert "tran simulation(s) aborted" in log
    stopped = re.search(r"Timestep too small; time = ([-+.\deE]+)", log)
    assert stopped is not None, log
    assert close(float(stopped.group(1)), time_to_rise(edge, volts, celsius), 0.01)


def test_runaway_stops_with_an_error(tmp_path):
    log = run_failing(
        tmp_path,
        f"Vbias p 0 pwl(0 0 10n {VBIAS})\nX1 p 0 trevet_bolometer R0={R0}",
        "tran 1u 3m",
        "out of range for sqrt",
    )
    assert "bcheck_resistance" in log.lower()
    assert "tran simulation(s) aborted" in log


# parameter checks

BAD_PARAMETERS = [
    ("", "rcheck_r0_positive"),
    ("R0=0", "rcheck_r0_positive"),
    ("R0=-1e-3", "rcheck_r0_positive"),
    (f"R0={R0} C=0", "rcheck_c_positive"),
    (f"R0={R0} C=-1e-21", "rcheck_c_positive"),
    (f"R0={R0} G=0", "rcheck_g_positive"),
    (f"R0={R0} G=-1e-21", "rcheck_g_positive"),
    (f"R0={R0} FREEZE=-1e-6", "rcheck_freeze_0_or_1"),
    (f"R0={R0} FREEZE=1e-6", "rcheck_freeze_0_or_1"),
    (f"R0={R0} FREEZE=0.999999", "rcheck_freeze_0_or_1"),
    (f"R0={R0} FREEZE=1.000001", "rcheck_freeze_0_or_1"),
    (f"R0={R0} FREEZE=0.5", "rcheck_freeze_0_or_1"),
    (f"R0={R0} FREEZE=2", "rcheck_freeze_0_or_1"),
    ("R0=abc", "undefined parameter"),
    ("R0=1e5e3", "undefined parameter"),
    (f"R0={R0} C=abc", "undefined parameter"),
    (f"R0={R0} G=abc", "undefined parameter"),
    (f"R0={R0} B=abc", "undefined parameter"),
    (f"R0={R0} B=1.8e3e3", "undefined parameter"),
    (f"R0={R0} PIR=abc", "undefined parameter"),
    (f"R0={R0} FREEZE=abc", "undefined parameter"),
    (f"R0={R0} C=4.19ee-10", "unknown parameter"),
]

GOOD_PARAMETERS = [
    ("R0=1e-3", 1e-3),
    (f"R0={R0} C=1e-21", R0),
    (f"R0={R0} G=1e-21", R0),
    (f"R0={R0} FREEZE=0", R0),
    (f"R0={R0} FREEZE=1", R0),
    (f"R0={R0} B=0", R0),
    (f"R0={R0} B={-B}", R0),
]


@pytest.mark.parametrize("model", MODELS)
@pytest.mark.parametrize("parameters, message", BAD_PARAMETERS)
def test_bad_parameter_fails(tmp_path, model, parameters, message):
    run_failing(
        tmp_path,
        f"Vbias p 0 1m\nX1 p 0 {model} {parameters}",
        "op\nprint i(vbias)",
        message,
    )


@pytest.mark.parametrize("model", MODELS)
@pytest.mark.parametrize("parameters, resistance", GOOD_PARAMETERS)
def test_good_parameter_runs(tmp_path, model, parameters, resistance):
    # FREEZE=1 unless the case sets it, because 1 mV on 1 mOhm would run away
    if "FREEZE" not in parameters:
        parameters += " FREEZE=1"
    values = run_clean(
        tmp_path,
        f"Vbias p 0 1m\nX1 p 0 {model} {parameters}",
        "op\nlet current = -i(vbias)\nprint current",
        ["current"],
    )
    assert close(values["current"], 1e-3 / resistance, 1e-6)


# TCR is the parameter that B replaced
@pytest.mark.xfail(strict=False, reason="ngspice ignores an instance parameter that the subcircuit does not declare")
@pytest.mark.parametrize("model", MODELS)
@pytest.mark.parametrize("misspelled", ["TRC=-0.02", "TCR=-0.02", "BETA=1801.8", "B0=1801.8"])
def test_misspelled_parameter_fails(tmp_path, model, misspelled):
    run_failing(
        tmp_path,
        f"Vbias p 0 1m\nX1 p 0 {model} R0={R0} {misspelled}",
        "op\nprint i(vbias)",
        "error",
    )

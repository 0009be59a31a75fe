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

def current_slope(tcr, volts=VBIAS, r0=R0, c=C):
    return -tcr * volts**3 / (r0**2 * c)


def time_to_rise(rise, volts=VBIAS, r0=R0, c=C, g=G, tcr=TCR, steps=20000):
    """Time from T=0 to T=rise with the bias on, Simpson's rule on dt = C dT / (P - G T)."""
    def inverse_rate(temperature):
        return c / (volts**2 / (r0 * (1 + tcr * temperature)) - g * temperature)

    width = rise / steps
    total = inverse_rate(0) + inverse_rate(rise)
    for index in range(1, steps):
        total += (4 if index % 2 else 2) * inverse_rate(index * width)
    return total * width / 3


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
@pytest.mark.parametrize("tcr, nominal", [(TCR, 9.3e-3), (-TCR, -9.3e-3)])
def test_short_pulse_slopes(tmp_path, tcr, nominal):
    values = run_clean(
        tmp_path,
        f"Vbias p 0 pwl(0 0 10n {VBIAS})\nX1 p 0 trevet_bolometer R0={R0} TCR={tcr}",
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
    assert close(slope, current_slope(tcr), 0.02)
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
    expected = VBIAS / (R0 * (1 + TCR * start))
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


# electro-thermal DC point

def test_dc_point_at_low_bias(tmp_path):
    volts = 0.5
    values = run_clean(
        tmp_path,
        f"Vbias p 0 {volts}\nX1 p 0 trevet_bolometer R0={R0}",
        "op\nlet rise = v(x1.t)\nlet current = -i(vbias)\nprint rise current",
        ["rise", "current"],
    )
    # G T (1 + TCR T) = V^2 / R0, the root that starts from T = 0
    load = volts**2 / (R0 * G)
    rise = (1 - math.sqrt(1 + 4 * TCR * load)) / (-2 * TCR)
    assert close(values["rise"], rise, 1e-3)
    assert close(values["current"], volts / (R0 * (1 + TCR * rise)), 1e-4)


def test_no_dc_point_with_full_bias(tmp_path):
    # G T (1 + TCR T) = V^2 / R0 has no real root here
    assert 4 * abs(TCR) * VBIAS**2 / (R0 * G) > 1
    run_failing(
        tmp_path,
        f"Vbias p 0 {VBIAS}\nX1 p 0 trevet_bolometer R0={R0}",
        "op\nprint v(x1.t)",
        "out of range for sqrt",
    )


# resistance limit

@pytest.mark.parametrize("side", [1, -1])
def test_limit_at_operating_point(tmp_path, side):
    inside = side * 0.98 * LIMIT / abs(TCR)
    values = run_clean(
        tmp_path,
        f"Vbias p 0 1m\nX1 p 0 trevet_bolometer R0={R0} PIR={inside * G}",
        "op\nlet current = -i(vbias)\nprint current",
        ["current"],
    )
    assert close(values["current"], 1e-3 / (R0 * (1 + TCR * inside)), 1e-4)

    outside = side * 1.02 * LIMIT / abs(TCR)
    log = run_failing(
        tmp_path,
        f"Vbias p 0 1m\nX1 p 0 trevet_bolometer R0={R0} PIR={outside * G}",
        "op\nprint v(x1.t)",
        "out of range for sqrt",
    )
    assert "bcheck_resistance" in log.lower()


def test_limit_in_transient(tmp_path):
    edge = LIMIT / abs(TCR)
    on_inside = time_to_rise(0.98 * edge)
    values = run_clean(
        tmp_path,
        f"Vbias p 0 pwl(0 0 10n {VBIAS} {on_inside} {VBIAS} {on_inside + 10e-9} 0)\n"
        f"X1 p 0 trevet_bolometer R0={R0}",
        "tran 100n 1m\nmeas tran peak max v(x1.t)",
        ["peak"],
    )
    assert close(values["peak"], 0.98 * edge, 0.005)

    on_outside = time_to_rise(1.02 * edge)
    log = run_failing(
        tmp_path,
        f"Vbias p 0 pwl(0 0 10n {VBIAS} {on_outside} {VBIAS} {on_outside + 10e-9} 0)\n"
        f"X1 p 0 trevet_bolometer R0={R0}",
        "tran 100n 1m",
        "out of range for sqrt",
    )
    assert "tran simulation(s) aborted" in log
    stopped = re.search(r"Timestep too small; time = ([-+.\deE]+)", log)
    assert stopped is not None, log
    assert close(float(stopped.group(1)), time_to_rise(edge), 0.01)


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
    (f"R0={R0} TCR=abc", "undefined parameter"),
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
]

MODELS = ["trevet_bolometer", "trevet_bolometer_ref"]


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


@pytest.mark.xfail(strict=False, reason="ngspice ignores an instance parameter that the subcircuit does not declare")
@pytest.mark.parametrize("model", MODELS)
def test_misspelled_parameter_fails(tmp_path, model):
    run_failing(
        tmp_path,
        f"Vbias p 0 1m\nX1 p 0 {model} R0={R0} TRC=-0.02",
        "op\nprint i(vbias)",
        "error",
    )

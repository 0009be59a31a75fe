"""Ramp sizing: M17 and its replica, C0, the copy leg and splitter, the trim span, the
auto-zero, and the budgets that the ramp sets at every band edge."""

import math
import subprocess
from pathlib import Path

import numpy as np

from sizing import calibration, kit
from sizing.noise import BOLTZMANN, ktc
from sizing.params import SizingError

ROOT = Path(__file__).resolve().parents[1]
ELECTRON = 1.602176634e-19
PROCESSES = ("tt", "ss", "ff")
BANDS = ("cold", "cool", "room", "hot")
TRIM_BITS = 6
TRIM_CODES = 2 ** TRIM_BITS

# signoff's corners: process, VDD, temperature, MiM corner (as the kit names its
# parameters_cap_* files); the switch study imports this table
CORNERS = {
    "tt_nom": ("tt", 1.80, 27, "nom"),
    "ss_cold_low": ("ss", 1.62, -40, "high"),
    "ff_hot_low": ("ff", 1.62, 85, "low"),
    "ss_hot_high": ("ss", 1.98, 85, "low"),
    "ff_cold_high": ("ff", 1.98, -40, "high"),
}
# the MiM unit's capacitance at each MiM corner, by these keys
MIM_CORNERS = {"nom": "nominal", "high": "high", "low": "low"}
# where the start is estimated: corner, band, and the limit that applies there
START_CORNERS = (("ss_cold_low", "cold", "start_cold"),
                 ("ff_hot_low", "hot", "start_hot"),
                 ("ss_hot_high", "hot", "start_hot"))
# where the rule on V_SG applies
GATE_RULE = (("ss", -40), ("ff", 85))

LIMITS = {
    "swing_low": 0.030, "swing_high": 0.050,  # V on C0 at the sample
    "vsg_margin": 0.2,        # V over |V_th| for M17 and its replica
    "linearity": 0.03,        # of the current at the swing, from the chord
    "start_cold": 100e-9, "start_hot": 30e-9,
    "node_time": 30e-9,       # C dV / I of every node of the I0 path
    "held": 60e-6,            # V rms held at M17 after the auto-zero
    "constant": 0.2e-3,       # V, 3-sigma column, constant error at M17
    "constant_systematic_hot": 0.1e-3,
    "offset": 4.5e-3,         # V at the output, C_int low
    "reduction": 10.5,        # over the pixel spread
}

RAMP_SCHEMA = {
    "ramp_device": "word", "ramp_w": "number", "ramp_l": "number",
    "vrep": "number", "vrep_tolerance": "number", "replica_gate_min": "number",
    "c0_units": "number", "hold_units": "number", "autozero_time": "number",
    "copy_device": "word", "copy_w": "number", "copy_l": "number",
    "split1_device": "word", "split1_w": "number", "split1_l": "number", "split1_units": "number",
    "split1_gate": "number",
    "split2_device": "word", "split2_w": "number", "split2_l": "number", "split2_units": "number",
    "split2_gate": "number",
    "switch_device": "word", "switch_w": "number", "switch_l": "number", "switch_fingers": "number",
    "switch_ratio": "number", "autozero_w": "number", "autozero_l": "number", "autozero_ratio": "number",
    "tracking_device": "word", "tracking_w": "number", "tracking_l": "number",
    "tracking_fingers": "number", "tracking_current": "number", "tracking_gain": "number",
    "tracking_noise_devices": "number",
    "keepalive_cycles": "number", "keepalive_error": "number", "pixel_spread": "number",
    "offset_allowance": "number",
}
BAND_KEYS = ("ramp_series", "ramp_strings", "replica_strings", "copy_units", "rep_units", "coarse_units",
             "trim_base")
for _band in BANDS:
    for _key in BAND_KEYS:
        RAMP_SCHEMA[f"{_band}_{_key}"] = "number"

WHOLE = ("c0_units", "hold_units", "split1_units", "split2_units", "switch_fingers",
         "tracking_fingers", "keepalive_cycles", "tracking_noise_devices")


def check_design(design, source):
    for name in WHOLE + tuple(f"{band}_{key}" for band in BANDS for key in BAND_KEYS):
        value = design[name]
        if value != int(value) or value < 1:
            raise SizingError(f"{source}: {name} must be a whole number from 1: {value}")
    for name in ("ramp_w", "ramp_l", "vrep", "copy_w", "copy_l", "split1_w", "split1_l", "split2_w",
                 "split2_l", "switch_w", "switch_l", "autozero_w", "autozero_l", "tracking_w", "tracking_l",
                 "tracking_current", "tracking_gain", "autozero_time", "split1_gate", "split2_gate"):
        if design[name] <= 0:
            raise SizingError(f"{source}: {name} must be positive: {design[name]}")
    for name in ("vrep_tolerance", "keepalive_error", "pixel_spread", "offset_allowance", "replica_gate_min"):
        if design[name] < 0:
            raise SizingError(f"{source}: {name} must not be negative: {design[name]}")
    for name in ("switch_ratio", "autozero_ratio"):
        if not 0 < design[name] <= 1:
            raise SizingError(f"{source}: {name} must lie in (0, 1]: {design[name]}")
    if not design["ramp_device"].startswith("pfet") or not design["switch_device"].startswith("pfet"):
        raise SizingError(f"{source}: M17 and the precharge switch must be pfets")
    for band in BANDS:
        used = design[f"{band}_rep_units"] + design[f"{band}_coarse_units"]
        if used >= design["split1_units"]:
            raise SizingError(f"{source}: band {band} takes {used:g} of {design['split1_units']:g} units of "
                              "the splitter's first stage and leaves none to dump")
        if design[f"{band}_trim_base"] + TRIM_CODES - 1 > design["split2_units"]:
            raise SizingError(f"{source}: {band}_trim_base and {TRIM_CODES - 1} trim units exceed split2_units")


# the read's times

def ramp_time():
    return calibration.OUTPUT_TIME - calibration.BIAS_TIME


def window():
    return calibration.OUTPUT_TIME - calibration.RESET_END


def reset_delay():
    return calibration.RESET_END - calibration.BIAS_TIME


def nonphi2_share(design):
    return design["keepalive_cycles"] / (calibration.OUTPUT_CYCLE + 10)


# kit runs

def _library_lines(process):
    return kit.section_lines(process)


def _tcl(script):
    wrapped = (f"source {ROOT / 'layout' / 'trevet.tcl'}\n"
               f"if {{[catch {{{script}}} message]}} {{puts stderr $message; exit 1}}\n")
    result = subprocess.run(["tclsh"], input=wrapped, capture_output=True, text=True)
    if result.returncode != 0 or ".subckt" not in result.stdout:
        raise SizingError(f"layout netlist: {result.stderr.strip()}")
    return result.stdout


def switch_netlist(name, device, width, length, fingers, ratio):
    dummy = "hold" if ratio > 0 else "none"
    words = f"device {device} w {width:g} l {length:g} fingers {int(fingers)} dummy {dummy} ratio {ratio or 0.5:g}"
    return _tcl(f"puts -nonewline [trevet::switch_netlist {name} {{{words}}}]\n")


def string_grid(folder, design, series_counts, temperatures, process, vdd=1.8):
    """Current of one string of `series` M17 devices against V_SG and V_SD, at each
    temperature: {(temperature, series): (vsd list, vsg list, rows of current by vsg)}
    and the devices' |V_th| at each temperature."""
    device = f"sky130_fd_pr__{design['ramp_device']}"
    w, l = design["ramp_w"], design["ramp_l"]
    step_d, top_d = 0.001, 0.08
    step_g, low_g, high_g = 0.004, 0.8, vdd - 0.05
    lines = [f"M17 unit strings, {process}", *_library_lines(process),
             f"Vdd vdd 0 {vdd}", f"Vg g 0 {vdd - 1.2}", f"Vd d 0 {vdd - design['vrep']}"]
    for series in series_counts:
        nodes = ["vdd"] + [f"n{series}_{k}" for k in range(1, series)] + [f"s{series}"]
        for k in range(series):
            lines.append(f"XM{series}_{k} {nodes[k + 1]} g {nodes[k]} vdd {device} w={w:g} l={l:g}")
        lines.append(f"Vs{series} s{series} d 0")
    control = []
    for index, temperature in enumerate(temperatures):
        control += [f"set temp={temperature}", "op",
                    f"let vth_{index} = abs(@m.xm{series_counts[0]}_0.m{device}[vth])", f"print vth_{index}",
                    f"dc Vd {vdd - top_d} {vdd + 1e-9} {step_d} Vg {vdd - high_g} {vdd - low_g + 1e-9} {step_g}",
                    f"wrdata grid_{index}.txt " + " ".join(f"i(vs{series})" for series in series_counts),
                    "destroy all"]
    deck = "\n".join(lines + [".control", *control, ".endc", ".end"]) + "\n"
    for stale in folder.glob("grid_*.txt"):
        stale.unlink()
    log = kit.ngspice(folder, "strings", deck)

    vsd = [round(top_d - k * step_d, 6) for k in range(int(round(top_d / step_d)) + 1)]
    vsg = [round(high_g - k * step_g, 6) for k in range(int(round((high_g - low_g) / step_g)) + 1)]
    result, thresholds = {}, {}
    for index, temperature in enumerate(temperatures):
        source = f"strings {process} {temperature} C"
        thresholds[temperature] = kit.one_value(log, f"vth_{index}", source)
        rows = [line.split() for line in (folder / f"grid_{index}.txt").read_text().splitlines() if line.strip()]
        if len(rows) != len(vsd) * len(vsg) or any(len(words) != 2 * len(series_counts) for words in rows):
            raise SizingError(f"{source}: the grid has {len(rows)} rows, not {len(vsd) * len(vsg)}")
        try:
            numbers = np.array(rows, dtype=float)
        except ValueError as error:
            raise SizingError(f"{source}: {error}") from None
        for column, series in enumerate(series_counts):
            # the sweep runs V_D up, so V_SD down; turn it round
            table = numbers[:, 2 * column + 1].reshape(len(vsg), len(vsd))[:, ::-1]
            result[(temperature, series)] = (list(reversed(vsd)), vsg, table.tolist())
    return result, thresholds


def string_bias(grid, target, vrep):
    """V_SG at which one string carries `target` at V_SD = vrep, and the string's
    current against V_SD at that gate: (vsg, vsd list, current array)."""
    vsd, vsg, table = grid
    column = int(np.argmin(np.abs(np.asarray(vsd) - vrep)))
    if abs(vsd[column] - vrep) > 1e-9:
        raise SizingError(f"V_rep of {vrep} V is not on the grid")
    table = np.asarray(table)
    currents = table[:, column]   # falls with the row: vsg runs down
    high, low = currents[:-1], currents[1:]
    rows = np.flatnonzero((high >= target) & (target >= low) & (high > low))
    if not rows.size:
        raise SizingError(f"no gate voltage on the grid gives {target:.4g} A through one string at {vrep} V")
    row = rows[0]
    share = (high[row] - target) / (high[row] - low[row])
    curve = table[row] + share * (table[row + 1] - table[row])
    return float(vsg[row] + share * (vsg[row + 1] - vsg[row])), vsd, curve


def effective_conductance(vsd, curve, swing):
    """Conductance that puts the same charge through the integrator window as the
    curve does, with V_SD rising linearly to `swing` at the sample."""
    start = swing * reset_delay() / ramp_time()
    volts = np.linspace(start, swing, 201)
    charge = np.trapezoid(np.interp(volts, vsd, curve), volts)
    return float(charge / ((swing ** 2 - start ** 2) / 2))


def linearity(vsd, curve, swing):
    """Largest distance of the curve from its chord over 0 to the swing, over the
    current at the swing."""
    end = np.interp(swing, vsd, curve)
    if end <= 0:
        raise SizingError("the string carries no current at the swing")
    volts = np.linspace(0, swing, 101)
    return float(np.max(np.abs(np.interp(volts, vsd, curve) - volts * end / swing)) / end)


def splitter_lines(design, band, tag, gate_node, vdd):
    """Copy leg, both splitter stages and their loads, with node names ending in `tag`."""
    copy = f"sky130_fd_pr__{design['copy_device']}"
    first = f"sky130_fd_pr__{design['split1_device']}"
    second = f"sky130_fd_pr__{design['split2_device']}"
    units1 = int(design["split1_units"])
    rep = int(design[f"{band}_rep_units"])
    coarse = int(design[f"{band}_coarse_units"])
    units2 = int(design["split2_units"])
    into = int(design[f"{band}_trim_base"]) + TRIM_CODES // 2
    w1, l1, w2, l2 = design["split1_w"], design["split1_l"], design["split2_w"], design["split2_l"]
    return [
        f"Xcopy{tag} c1{tag} {gate_node} 0 0 {copy} w={design['copy_w']:g} l={design['copy_l']:g} "
        f"m={int(design[f'{band}_copy_units'])}",
        f"Vc{tag} s1{tag} c1{tag} 0",
        f"Xrep{tag} r{tag} b1 s1{tag} 0 {first} w={w1:g} l={l1:g} m={rep}",
        f"Xcoarse{tag} d2{tag} b1 s1{tag} 0 {first} w={w1:g} l={l1:g} m={coarse}",
        f"Vco{tag} s2{tag} d2{tag} 0",
        f"Xdump1{tag} vdd b1 s1{tag} 0 {first} w={w1:g} l={l1:g} m={units1 - rep - coarse}",
        f"Xzero{tag} x{tag} b2 s2{tag} 0 {second} w={w2:g} l={l2:g} m={into}",
        f"Xdump2{tag} vdd b2 s2{tag} 0 {second} w={w2:g} l={l2:g} m={units2 - into}",
        f"Vr{tag} vr r{tag} 0", f"Vx{tag} vx x{tag} 0",
        f"Iac1{tag} s1{tag} 0 dc 0 ac 0", f"Iac2{tag} s2{tag} 0 dc 0 ac 0",
    ]


def mirror_input_lines(design, tag, current):
    """Mirror A's input leg as a diode at `current`: its gate is the copy leg's gate."""
    device = f"sky130_fd_pr__{design['mirror_n_device']}"
    return [f"Ia{tag} vdd g{tag} {current}",
            f"Xa{tag} g{tag} g{tag} 0 0 {device} w={design['mirror_n_w'] * design['mirror_n_nin']:g} "
            f"l={design['mirror_n_l']:g}"]


def splitter_start(folder, design, band, process, vdd, temperature, current, steps):
    """Transient of the copy leg and splitter alone from the phi2 edge: the copy leg's
    gate steps from mirror A's gate at I_pix / (1 + step) to its gate at I_pix. Returns,
    for each step, the equivalent delay of I0 (s, charge short over the final I0) and
    the nodes' C dV / I."""
    edge, end = 100e-9, 2.1e-6
    lines = [f"splitter start, {band} band, {process} {vdd} V {temperature} C", *_library_lines(process),
             f".temp {temperature}", f"Vdd vdd 0 {vdd}", f"Vb1 b1 0 {design['split1_gate']}",
             f"Vb2 b2 0 {design['split2_gate']}", f"Vvr vr 0 {vdd - design['vrep']}",
             f"Vvx vx 0 {vdd - 0.02}", f"Vedge e 0 PWL(0 0 {edge} 0 {edge + 1e-9} 1)",
             *mirror_input_lines(design, "pix", current)]
    for index, step in enumerate(steps):
        lines += mirror_input_lines(design, f"keep{index}", current / (1 + step))
        lines.append(f"Bgate{index} gate{index} 0 V = v(gkeep{index}) + (v(gpix) - v(gkeep{index})) * v(e)")
        lines += splitter_lines(design, band, f"_{index}", f"gate{index}", vdd)
    control = [".option reltol=1e-5 abstol=1e-15", "op"]
    for index in range(len(steps)):
        control += [f"let c1_{index} = 0", f"let c2_{index} = 0",
                    f"let v1_{index} = v(s1_{index})", f"let v2_{index} = v(s2_{index})",
                    f"let i1_{index} = i(vc_{index})", f"let i2_{index} = i(vco_{index})",
                    f"print v1_{index} v2_{index} i1_{index} i2_{index}"]
    # node capacitance from the admittance at a low frequency, one node at a time
    for index in range(len(steps)):
        for node in (1, 2):
            control += [f"alter Iac{node}_{index} acmag=1", "ac lin 1 1e4 1e4",
                        f"let cap{node}_{index} = abs(imag(1 / v(s{node}_{index}))) / (2 * pi * 1e4)",
                        f"print cap{node}_{index}", f"alter Iac{node}_{index} acmag=0", "setplot op1"]
    control += [f"tran 0.2n {end} 0 0.2n"]
    for index in range(len(steps)):
        control += [f"meas tran final_{index} find i(vx_{index}) at={end}",
                    f"let short_{index} = 1 - i(vx_{index}) / final_{index}",
                    f"meas tran delay_{index} integ short_{index} from={edge} to={end}",
                    f"meas tran end1_{index} find v(s1_{index}) at={end}",
                    f"meas tran end2_{index} find v(s2_{index}) at={end}",
                    f"print delay_{index}"]
    deck = "\n".join(lines + [".control", *control, ".endc", ".end"]) + "\n"
    log = kit.ngspice(folder, "start", deck)
    results = []
    for index, step in enumerate(steps):
        source = f"start {band} {process} {temperature} C step {step}"
        value = {name: kit.one_value(log, f"{name}_{index}", source)
                 for name in ("v1", "v2", "i1", "i2", "cap1", "cap2", "final", "delay", "end1", "end2")}
        if value["final"] <= 0:
            raise SizingError(f"{source}: I0 does not flow at the end of the transient")
        nodes = {"copy drain": value["cap1"] * abs(value["end1"] - value["v1"]) / value["i1"],
                 "coarse branch": value["cap2"] * abs(value["end2"] - value["v2"]) / value["i2"]}
        results.append({"step": step, "delay": value["delay"], "i0": value["final"], "nodes": nodes,
                        "copy": value["i1"], "coarse": value["i2"]})
    return results


def splitter_points(folder, design, bands, pixel):
    """Operating point of the copy leg and splitter at every band edge (tt): currents
    and gm/Id of each stage's unit, and I_rep and I0 against the pixel current."""
    device = {"copy": design["copy_device"], "split1": design["split1_device"], "split2": design["split2_device"]}
    lines = ["copy leg and splitter operating points", *_library_lines("tt"), "Vdd vdd 0 1.8",
             f"Vb1 b1 0 {design['split1_gate']}", f"Vb2 b2 0 {design['split2_gate']}",
             f"Vvr vr 0 {1.8 - design['vrep']}", "Vvx vx 0 1.78"]
    edges = [(band.name, temperature) for band in bands for temperature in (band.low, band.high)]
    for band in bands:
        if band.low < design["design_temperature"] < band.high:
            edges.append((band.name, design["design_temperature"]))
    for index, (band, temperature) in enumerate(edges):
        lines += mirror_input_lines(design, f"p{index}", 1e-6)
        lines += splitter_lines(design, band, f"_{index}", f"gp{index}", 1.8)
    control = []
    for index, (band, temperature) in enumerate(edges):
        current = pixel.current(temperature, next(b.bias for b in bands if b.name == band))
        control += [f"alter Iap{index} dc={current}"]
    for temperature in sorted({temperature for _, temperature in edges}):
        # every edge at this temperature in one op
        control += [f"set temp={temperature}", "op"]
        for index, (band, edge_temperature) in enumerate(edges):
            if edge_temperature != temperature:
                continue
            handles = {"copy": f"@m.xcopy_{index}.msky130_fd_pr__{device['copy']}",
                       "split1": f"@m.xcoarse_{index}.msky130_fd_pr__{device['split1']}",
                       "split2": f"@m.xzero_{index}.msky130_fd_pr__{device['split2']}"}
            for stage, handle in handles.items():
                control += [f"let {stage}_gm_{index} = {handle}[gm]", f"let {stage}_id_{index} = {handle}[id]",
                            f"print {stage}_gm_{index} {stage}_id_{index}"]
            control += [f"let copy_{index} = i(vc_{index})", f"print copy_{index}",
                        f"let rep_{index} = i(vr_{index})", f"let zero_{index} = i(vx_{index})",
                        f"print rep_{index} zero_{index}"]
    deck = "\n".join(lines + [".control", *control, ".endc", ".end"]) + "\n"
    log = kit.ngspice(folder, "splitter", deck)
    result = {}
    for index, (band, temperature) in enumerate(edges):
        source = f"splitter {band} {temperature} C"
        figure = {}
        for stage in ("copy", "split1", "split2"):
            gm = kit.one_value(log, f"{stage}_gm_{index}", source)
            drain = abs(kit.one_value(log, f"{stage}_id_{index}", source))
            figure[f"{stage}_gm_id"] = gm / drain
        pix = pixel.current(temperature, next(b.bias for b in bands if b.name == band))
        figure["copy_share"] = abs(kit.one_value(log, f"copy_{index}", source)) / pix
        figure["rep_share"] = abs(kit.one_value(log, f"rep_{index}", source)) / pix
        figure["zero_share"] = abs(kit.one_value(log, f"zero_{index}", source)) / pix
        result[(band, temperature)] = figure
    return result


def pedestals(folder, design, corner, mim):
    """Pedestal on C0 of the precharge switch with and without its dummies, and on the
    hold capacitor of the auto-zero switch with and without its dummy, from the
    opening edge at one of signoff's corners. Returns volts, with the sign."""
    process, vdd, temperature, cap = CORNERS[corner]
    unit = mim[MIM_CORNERS[cap]]
    switches = {
        "precharge": (design["switch_w"], design["switch_l"], design["switch_fingers"], design["c0_units"],
                      design["switch_ratio"]),
        "autozero": (design["autozero_w"], design["autozero_l"], 1, design["hold_units"], design["autozero_ratio"]),
    }
    lines = [f"switch pedestals, {corner}", *_library_lines(process), f".temp {temperature}",
             ".option reltol=1e-5", f"Vdd vdd 0 {vdd}",
             f"Vg g 0 PWL(0 0 20n 0 20.5n {vdd})", f"Vgd gd 0 PWL(0 {vdd} 20n {vdd} 20.5n 0)"]
    runs = []
    for name, (width, length, fingers, units, dummy) in switches.items():
        for ratio in (dummy, 0):
            cell = f"{name}_{'dummy' if ratio else 'bare'}"
            lines.append(switch_netlist(cell, design["switch_device"], width, length, fingers, ratio).rstrip())
            lines.append(f"X{cell} vdd x{cell} g gd vdd {cell}")
            lines.append(f"C{cell} x{cell} vdd {unit * units}")
            runs.append(cell)
    control = ["tran 5p 80n"]
    for cell in runs:
        control += [f"let rise_{cell} = v(x{cell}) - v(vdd)",
                    f"meas tran before_{cell} find rise_{cell} at=15n",
                    f"meas tran after_{cell} find rise_{cell} at=80n",
                    f"let pedestal_{cell} = after_{cell} - before_{cell}", f"print pedestal_{cell}"]
    deck = "\n".join(lines + [".control", *control, ".endc", ".end"]) + "\n"
    log = kit.ngspice(folder, "pedestal", deck)
    return {cell: kit.one_value(log, f"pedestal_{cell}", f"pedestal {corner}") for cell in runs}


def amplifier_noise(folder, design, temperature):
    """Input-referred voltage noise density (V^2/Hz) of one input device of the tracking
    amplifier at its current, at the auto-zero's sampling bandwidth, and the temperature
    in C at which ngspice ran it."""
    device = f"sky130_fd_pr__{design['tracking_device']}"
    size = f"w={design['tracking_w']:g} l={design['tracking_l']:g} m={int(design['tracking_fingers'])}"
    frequency = 1 / (2 * math.pi * design["autozero_time"])
    deck = "\n".join([
        "tracking amplifier input device noise", *_library_lines("tt"), f".temp {temperature}",
        "Vdd vdd 0 1.8", f"Ib vdd d {design['tracking_current']}", f"Xd d d 0 0 {device} {size}",
        "Vg g 0 dc 0.5 ac 1", "Vdrain vdd dn 0", f"Xn dn g 0 0 {device} {size}", "Hout out 0 Vdrain 1",
        ".control", "op", "let bias = v(d)", "alter Vg dc = bias",
        f"noise v(out) Vg lin 3 {frequency * 0.99} {frequency * 1.01}",
        "setplot noise1", "let density = mean(inoise_spectrum) ^ 2", "print density",
        ".endc", ".end"]) + "\n"
    log = kit.ngspice(folder, "amplifier", deck)
    source = f"amplifier noise {temperature} C"
    return kit.one_value(log, "density", source), kit.analysis_temperature(log, source)


# arithmetic

def corner_temperatures(bands):
    found = []
    for band in bands:
        for temperature in (band.low, band.high):
            if temperature not in found:
                found.append(temperature)
    return found


def sigma_copies(design, band, edge_figure, mirror_sigma, mirror_gm_id, unit_sigma):
    """Sigma of I_rep times I0 against I_pix squared, as a fraction: the copy leg
    against mirror A's input, the two first-stage branches, the second stage at the
    nominal code, and M17 against its replica."""
    copy_units = design[f"{band}_copy_units"]
    units1 = design["split1_units"]
    rep = design[f"{band}_rep_units"]
    coarse = design[f"{band}_coarse_units"]
    units2 = design["split2_units"]
    into = design[f"{band}_trim_base"] + TRIM_CODES // 2
    copy = mirror_gm_id * math.sqrt(unit_sigma["copy"] ** 2 / copy_units + mirror_sigma ** 2)
    first = edge_figure["split1_gm_id"] * unit_sigma["split1"]
    second = edge_figure["split2_gm_id"] * unit_sigma["split2"]
    terms = {
        "copy leg": 2 * copy,     # I_rep and I0 both follow it
        "I_rep branch": first * math.sqrt(1 / rep - 1 / units1),
        "coarse branch": first * math.sqrt(1 / coarse - 1 / units1),
        "trim stage": second * math.sqrt(1 / into - 1 / units2),
    }
    return terms


def kit_figures(design, bands, pixel, mim, folder, pool):
    """Every ngspice run of the ramp, started on `pool`; returns a function that waits
    for them and gives the figures."""
    temperatures = corner_temperatures(bands)
    if design["design_temperature"] not in temperatures:
        temperatures.append(design["design_temperature"])
    series = sorted({int(design[f"{band.name}_ramp_series"]) for band in bands})
    grids = {process: pool.submit(string_grid, folder / f"strings_{process}", design, series, temperatures, process)
             for process in PROCESSES}
    splitter = pool.submit(splitter_points, folder / "splitter", design, bands, pixel)
    steps = (design["keepalive_error"], design["keepalive_error"] + design["pixel_spread"])
    starts = {}
    for band in bands:
        bias = band.bias
        starts[(band.name, "ss_low_edge")] = pool.submit(
            splitter_start, folder / f"start_{band.name}_ss", design, band.name, "ss", design["vdd_low"],
            band.low, pixel.current(band.low, bias), steps)
    for corner, band_name, _ in START_CORNERS:
        process, vdd, temperature, _ = CORNERS[corner]
        band = next(band for band in bands if band.name == band_name)
        starts[(band_name, corner)] = pool.submit(
            splitter_start, folder / f"start_{corner}", design, band_name, process, vdd, temperature,
            pixel.current(temperature, band.bias), steps)
    pedestal = {corner: pool.submit(pedestals, folder / f"pedestal_{corner}", design, corner, mim)
                for corner in CORNERS}
    hottest = max(temperatures)
    amplifier = pool.submit(amplifier_noise, folder / "amplifier", design, hottest)

    def collect():
        strings = {process: future.result() for process, future in grids.items()}
        return {"strings": {process: value[0] for process, value in strings.items()},
                "vth": {process: value[1] for process, value in strings.items()},
                "splitter": splitter.result(),
                "starts": {key: future.result() for key, future in starts.items()},
                "pedestals": {corner: future.result() for corner, future in pedestal.items()},
                "amplifier": amplifier.result()[0], "amplifier_temperature": amplifier.result()[1]}
    return collect


def solve_swing(grid, design, band, current, rep_share, slope):
    """Gate voltage, M17's curve and the swing that cancels `slope` at one edge: the
    swing is slope x t_ramp / g_eff, and g_eff itself moves a little with the swing."""
    strings = design[f"{band}_ramp_strings"]
    replicas = design[f"{band}_replica_strings"]
    per_string = rep_share * current / replicas
    vsg, vsd, curve = string_bias(grid, per_string, design["vrep"])
    curve = strings * curve
    swing = 0.04
    for _ in range(30):
        conductance = effective_conductance(vsd, curve, swing)
        updated = slope * ramp_time() / conductance
        if updated >= vsd[-1]:
            raise SizingError(f"band {band}: the swing of {updated * 1e3:.1f} mV leaves the grid")
        if abs(updated - swing) < 1e-9:
            swing = updated
            break
        swing = updated
    return {"vsg": vsg, "vsd": vsd, "curve": curve, "swing": swing,
            "conductance": effective_conductance(vsd, curve, swing), "rep": rep_share * current}


def size_ramp(design, bands, pixel, mim, figures, ramp_figures, mirror_of_point, check):
    """Figures and checks of the ramp in every band. `mirror_of_point(temperature,
    current)` gives the mirrors' figures there; `check(...)` makes one assert."""
    checks = []
    integration, delay = window(), reset_delay()

    # every run the asserts need must be there; a missing one is a failure, not a skip
    wanted = {(band.name, "ss_low_edge") for band in bands} | {(band, corner) for corner, band, _ in START_CORNERS}
    missing = sorted(wanted - set(ramp_figures["starts"]))
    if missing:
        raise SizingError(f"no start run for {', '.join(' '.join(key) for key in missing)}")
    missing = sorted(set(CORNERS) - set(ramp_figures["pedestals"]))
    if missing:
        raise SizingError(f"no pedestal run at {', '.join(missing)}")
    for band in bands:
        series = int(design[f"{band.name}_ramp_series"])
        for temperature in (band.low, band.high):
            if (band.name, temperature) not in ramp_figures["splitter"]:
                raise SizingError(f"no splitter operating point at {band.name} {temperature:g} C")
            for process in PROCESSES:
                if (temperature, series) not in ramp_figures["strings"].get(process, {}):
                    raise SizingError(f"no string grid for {series} in series at {process} {temperature:g} C")
    c0 = {corner: design["c0_units"] * mim[corner] for corner in ("nominal", "high", "low")}
    strings = ramp_figures["strings"]
    splitter = ramp_figures["splitter"]
    tolerance = design["vrep_tolerance"]
    held_temperature = ramp_figures["amplifier_temperature"] + 273.15

    unit_sigma = {stage: kit.threshold_sigma(design[f"{stage}_device"], design[f"{stage}_w"], design[f"{stage}_l"])
                  for stage in ("copy", "split1", "split2")}
    ramp_sigma = kit.threshold_sigma(design["ramp_device"], design["ramp_w"], design["ramp_l"])
    tracking_sigma = math.sqrt(2) * kit.threshold_sigma(design["tracking_device"], design["tracking_w"],
                                                        design["tracking_l"]) / math.sqrt(design["tracking_fingers"])
    switch_sigma = kit.threshold_sigma(design["switch_device"], design["switch_w"] / design["switch_fingers"],
                                       design["switch_l"]) / math.sqrt(design["switch_fingers"])
    autozero_sigma = kit.threshold_sigma(design["switch_device"], design["autozero_w"], design["autozero_l"])

    # pedestals, from signoff's corners
    peds = ramp_figures["pedestals"]
    systematic_all = max(abs(p["precharge_dummy"]) + abs(p["autozero_dummy"]) for p in peds.values())
    systematic_hot = max(abs(peds[c]["precharge_dummy"]) + abs(peds[c]["autozero_dummy"])
                         for c in ("ff_hot_low", "ss_hot_high"))
    drive = design["vdd_low"] - max(ramp_figures["vth"]["ss"].values())
    random_pedestal = max(math.hypot(abs(p["precharge_bare"]) * switch_sigma,
                                     abs(p["autozero_bare"]) * autozero_sigma) for p in peds.values()) / drive
    random_constant = math.hypot(tracking_sigma / design["tracking_gain"], random_pedestal)
    constant_3sigma = systematic_all + 3 * random_constant

    # auto-zero: kT/C of the hold capacitor and the amplifier's noise over the sampling bandwidth
    hold = design["hold_units"] * mim["low"]
    held = math.sqrt(BOLTZMANN * held_temperature / hold +
                     design["tracking_noise_devices"] * ramp_figures["amplifier"] / (4 * design["autozero_time"]))
    checks.append(check("held", f"{held_temperature - 273.15:g} C", held, LIMITS["held"], "max"))
    checks.append(check("constant", "every band", constant_3sigma, LIMITS["constant"], "max"))
    checks.append(check("constant hot", "hot band", systematic_hot, LIMITS["constant_systematic_hot"], "max"))

    # V_SG that each string grid is solved at, so that the stored figures keep those rows
    gates = {}
    plans = {}
    for band in bands:
        name = band.name
        base = design[f"{name}_trim_base"]
        centre = base + TRIM_CODES // 2
        low_int = band.units * mim["low"]
        plan = {"edges": [], "starts": {}}
        for temperature, band_edge in zip((band.low, band.high), band.edges):
            current = pixel.current(temperature, band.bias)
            slope = pixel.heating_slope(temperature, band.bias)
            shares = splitter[(name, temperature)]
            per_code = shares["zero_share"] * current / centre
            mirror = mirror_of_point(temperature, current)
            sigmas = sigma_copies(design, name, shares, mirror["sigma"], mirror["gm_id"], unit_sigma)
            string_sigma = ramp_sigma / math.sqrt(design[f"{name}_ramp_series"])
            processes = {}
            for process in PROCESSES:
                key = (temperature, int(design[f"{name}_ramp_series"]))
                processes[process] = solve_swing(strings[process][key], design, name, current, shares["rep_share"],
                                                 slope)
                gates.setdefault((process, *key), []).append(processes[process]["vsg"])
            nominal = processes["tt"]
            overdrive = nominal["vsg"] - ramp_figures["vth"]["tt"][temperature]
            sigmas["M17 and replica"] = string_sigma / overdrive * math.sqrt(
                1 / design[f"{name}_ramp_strings"] + 1 / design[f"{name}_replica_strings"])
            sigma = math.sqrt(sum(value ** 2 for value in sigmas.values()))

            # I0 each corner needs, in trim codes
            needed = {}
            for process, solved in processes.items():
                for cap in ("low", "nominal", "high"):
                    for side in (-1, 0, 1):
                        needed[(process, cap, side)] = (slope * c0[cap] / solved["conductance"] *
                                                        (1 + side * tolerance))
            codes = {key: value / per_code - base for key, value in needed.items()}
            uncancelled = band_edge["swing"]
            gain = nominal["conductance"] * integration / low_int
            plan["edges"].append({
                "temperature": temperature, "current": current, "slope": slope, "processes": processes,
                "swing": nominal["swing"], "conductance": nominal["conductance"], "vsg": nominal["vsg"],
                "overdrive": overdrive, "rep": nominal["rep"], "i0": needed[("tt", "nominal", 0)],
                "per_code": per_code, "codes": codes, "needed": needed, "sigma": sigma, "sigmas": sigmas,
                "uncancelled": uncancelled, "gain": gain, "copy_share": shares["copy_share"],
            })
        plans[name] = plan

        # swing window and triode curve
        for edge in plan["edges"]:
            where = f"{name} {edge['temperature']:g} C"
            checks.append(check("swing low", where, edge["swing"], LIMITS["swing_low"], "min"))
            checks.append(check("swing high", where, edge["swing"], LIMITS["swing_high"], "max"))
            for process, solved in edge["processes"].items():
                gate = design["vdd_low"] - solved["vsg"]
                checks.append(check("gate headroom", f"{where} {process}", gate, design["replica_gate_min"], "min"))
        largest = max(plan["edges"], key=lambda edge: edge["swing"])
        for process, solved in largest["processes"].items():
            checks.append(check("linearity", f"{name} {largest['temperature']:g} C {process}",
                                linearity(solved["vsd"], solved["curve"], solved["swing"]),
                                LIMITS["linearity"], "max"))
        for process, temperature in GATE_RULE:
            for edge in plan["edges"]:
                if edge["temperature"] == temperature:
                    margin = edge["processes"][process]["vsg"] - ramp_figures["vth"][process][temperature]
                    checks.append(check("vsg margin", f"{name} {temperature:g} C {process}", margin,
                                        LIMITS["vsg_margin"], "min"))

        # trim span: the corners, both edges and 3 sigma inside codes 0 to 63
        lowest = min(min(edge["needed"][key] * (1 - 3 * edge["sigma"]) / edge["per_code"] - base
                         for key in edge["needed"]) for edge in plan["edges"])
        highest = max(max(edge["needed"][key] * (1 + 3 * edge["sigma"]) / edge["per_code"] - base
                          for key in edge["needed"]) for edge in plan["edges"])
        plan["code_range"] = (lowest, highest)
        checks.append(check("trim bottom", name, lowest + base, base, "min"))
        checks.append(check("trim top", name, highest + base, base + TRIM_CODES - 1, "max"))

        # ramp start from the phi2 edge
        for key, runs in ramp_figures["starts"].items():
            if key[0] != name:
                continue
            limit = LIMITS["start_hot"] if key[1] in ("ff_hot_low", "ss_hot_high") else LIMITS["start_cold"]
            checks.append(check("start", f"{name} {key[1]}", abs(runs[0]["delay"]), limit, "max"))
            for node, value in runs[0]["nodes"].items():
                checks.append(check("node time", f"{name} {key[1]} {node}", value, LIMITS["node_time"], "max"))
            plan["starts"][key[1]] = runs

    # a halved M17 needs twice the I0: it must lie above code 63 at signoff's corners
    for corner, (process, vdd, temperature, cap) in CORNERS.items():
        band = next(band for band in bands if band.low <= temperature <= band.high)
        base = design[f"{band.name}_trim_base"]
        centre = base + TRIM_CODES // 2
        grid_key = (temperature, int(design[f"{band.name}_ramp_series"]))
        current = pixel.current(temperature, band.bias)
        slope = pixel.heating_slope(temperature, band.bias)
        key = (band.name, temperature)
        if key not in splitter:
            raise SizingError(f"no splitter operating point at {band.name} {temperature} C")
        solved = solve_swing(strings[process][grid_key], design, band.name, current, splitter[key]["rep_share"], slope)
        gates.setdefault((process, *grid_key), []).append(solved["vsg"])
        per_code = splitter[key]["zero_share"] * current / centre
        doubled = 2 * slope * c0[MIM_CORNERS[cap]] / solved["conductance"] / per_code
        checks.append(check("halved M17", f"{corner} ({band.name})", doubled, base + TRIM_CODES - 1, "min"))

    # budgets at every band edge, C_int low
    for band in bands:
        plan = plans[band.name]
        low_int = band.units * mim["low"]
        runs_nominal = [runs[0]["delay"] for runs in plan["starts"].values()]
        runs_spread = [runs[1]["delay"] for runs in plan["starts"].values()]
        for edge in plan["edges"]:
            where = f"{band.name} {edge['temperature']:g} C"
            kelvin = edge["temperature"] + 273.15
            start = max(abs(value) for value in runs_nominal)
            start_spread = max(abs(value) for value in runs_spread)
            slope_out = edge["slope"] * integration / low_int
            half_step = max(0.5 * edge["per_code"] / value for value in edge["needed"].values())
            parts = {
                "half step": half_step * edge["uncancelled"],
                "start": start * slope_out,
                "constant": systematic_all * edge["gain"],
                "allowance": design["offset_allowance"] * edge["current"] * integration / low_int,
            }
            edge["offset_parts"] = parts
            edge["offset"] = sum(parts.values())
            checks.append(check("offset", where, edge["offset"], LIMITS["offset"], "max"))

            fractions = {
                "C spread": design["pixel_spread"],
                "half step": half_step,
                "start": start_spread * slope_out / edge["uncancelled"],
                "constant": constant_3sigma * edge["gain"] / edge["uncancelled"],
            }
            edge["reduction_parts"] = fractions
            edge["reduction"] = 1 / sum(fractions.values())
            checks.append(check("reduction", where, edge["reduction"], LIMITS["reduction"], "min"))

            # noise terms of the ramp, in volts rms at the output
            c0_low = c0["low"]
            conductance = edge["conductance"]
            i0 = edge["i0"]
            resistance = pixel.resistance(edge["temperature"])
            edge["noise_terms"] = {
                "C0 kT/C": conductance * ktc(kelvin, c0_low) * integration / low_int,
                "M17": math.sqrt(4 * BOLTZMANN * kelvin * conductance * integration / 2) / low_int,
                "I0 shot": conductance / (low_int * c0_low) * math.sqrt(
                    ELECTRON * i0 * (delay * integration ** 2 + integration ** 3 / 3)),
                "auto-zero": held * conductance * integration / low_int,
                "replica auto-zero": held / design["vrep"] * edge["uncancelled"],
                "bolometers": math.sqrt(2 * 4 * BOLTZMANN * kelvin / resistance * integration / 2) / low_int,
            }
    return plans, checks, {"held": held, "constant": constant_3sigma, "systematic": systematic_all,
                           "systematic_hot": systematic_hot, "random_constant": random_constant, "gates": gates}


# Asserts that the ramp study and its three recorded attempts show out of reach with
# these bands and this splitter: printed with their figures, and failing the run once
# they pass, so that they leave the list.
LISTED_MISSES = {
    ("swing low", "room 0 C"): "the room band's |alpha| I_pix spans 1.77 times, more than the window's 1.67, "
                               "and the cold band cannot take more of the span without missing the noise "
                               "assert at its upper edge",
    ("trim bottom", "cool"): "the corners' spread, the drift of alpha V and 3 sigma of the copies need a span "
                             "wider than the 2.07 to 1 that keeps a doubled I0 outside it",
    ("trim top", "cool"): "as the bottom of the cool band",
    ("trim bottom", "room"): "as the cool band",
    ("trim top", "room"): "as the cool band",
    ("trim bottom", "hot"): "as the cool band; here the base is set so that a halved M17 stays outside",
    ("trim top", "hot"): "as the bottom of the hot band",
}

CHECK_UNITS = {
    "held": (1e6, "uV"), "constant": (1e3, "mV"), "constant hot": (1e3, "mV"),
    "swing low": (1e3, "mV"), "swing high": (1e3, "mV"), "gate headroom": (1, "V"), "linearity": (100, "%"),
    "vsg margin": (1, "V"), "trim bottom": (1, "units"), "trim top": (1, "units"), "start": (1e9, "ns"),
    "node time": (1e9, "ns"), "halved M17": (1, "units"), "offset": (1e3, "mV"), "reduction": (1, ""),
}


def report_lines(design, result, figures):
    plans = result["ramp"]
    totals = result["ramp_totals"]
    mim = figures["mim"]
    lines = [
        "## Ramp",
        "",
        "M17 and its replica are strings of pfet_01v8 devices in series, and BAND selects how many strings "
        "each carries. The copy leg is a group of units on mirror A's gate line, and BAND selects how many. "
        "The splitter's first stage divides the copy leg's current into I_rep, the coarse share of I0 and a "
        "dump to VDD, and its second stage gives I0 as a base of units plus TRIM[5:0] in binary units, over "
        "the stage's total. All ratios below come from operating points of the kit's devices.",
        "",
        f"| Band | M17 strings x devices | Replica strings | Copy units | I_rep units of {design['split1_units']:g} | "
        f"Coarse units of {design['split1_units']:g} | Trim base of {design['split2_units']:g} | "
        "I0 at code 32 over I_pix | Swing at the edges (mV) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for band in result["bands"]:
        name = band.name
        low, high = plans[name]["edges"]
        ratio = low["per_code"] * (design[f"{name}_trim_base"] + TRIM_CODES // 2) / low["current"]
        lines.append(f"| {name} | {design[f'{name}_ramp_strings']:g} x {design[f'{name}_ramp_series']:g} | "
                     f"{design[f'{name}_replica_strings']:g} | {design[f'{name}_copy_units']:g} | "
                     f"{design[f'{name}_rep_units']:g} | {design[f'{name}_coarse_units']:g} | "
                     f"{design[f'{name}_trim_base']:g} | {ratio:.3g} | "
                     f"{low['swing'] * 1e3:.1f} to {high['swing'] * 1e3:.1f} |")
    lines += [
        "",
        f"M17's unit is a {design['ramp_device']} of {design['ramp_w']:g}/{design['ramp_l']:g} um, the copy "
        f"leg's a {design['copy_device']} of {design['copy_w']:g}/{design['copy_l']:g} um, the first stage's a "
        f"{design['split1_device']} of {design['split1_w']:g}/{design['split1_l']:g} um and the second stage's "
        f"a {design['split2_device']} of {design['split2_w']:g}/{design['split2_l']:g} um. V_rep is "
        f"{design['vrep'] * 1e3:g} mV, C0 is {design['c0_units']:g} MiM units "
        f"({design['c0_units'] * mim['nominal'] * 1e12:.3f} pF nominal) and the auto-zero's hold capacitor "
        f"{design['hold_units']:g} units.",
        "",
        "### At the band edges (tt, nominal C0 and V_rep)",
        "",
        "| Band edge | g_ds (uS) | V_SG (V) | Overdrive (V) | I_rep (nA) | I0 (nA) | Copies' sigma (%) | "
        "Offset (mV) | Reduction | Supply (uA) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for band in result["bands"]:
        for edge, plan in zip(band.edges, plans[band.name]["edges"]):
            lines.append(f"| {band.name} {plan['temperature']:g} C | {plan['conductance'] * 1e6:.3f} | "
                         f"{plan['vsg']:.3f} | {plan['overdrive']:.3f} | {plan['rep'] * 1e9:.2f} | "
                         f"{plan['i0'] * 1e9:.2f} | {plan['sigma'] * 100:.2f} | {plan['offset'] * 1e3:.2f} | "
                         f"{plan['reduction']:.1f} | {edge['supply'] * 1e6:.1f} |")
    lines += [
        "",
        "The offset adds half a trim step at the code that the edge needs (the worst corner of C0, V_rep "
        "and process), the start's residual for the nominal pixel, the systematic constant error through "
        f"M17 and an allowance of {design['offset_allowance'] * 1e2:g} % of the pixel current for the "
        "mirrors and amplifiers, all with C_int at its low corner. The reduction adds the pixel's C spread "
        f"({design['pixel_spread'] * 100:g} %), half a step, the start for a pixel "
        f"{design['pixel_spread'] * 100:g} % off the reference and the 3-sigma constant error.",
        "",
        "### Noise of the ramp and the bolometers, C_int low (mV rms)",
        "",
        "| Band edge | " + " | ".join(next(iter(plans.values()))["edges"][0]["noise_terms"]) + " |",
        "|---|" + "---|" * len(next(iter(plans.values()))["edges"][0]["noise_terms"]),
    ]
    for band in result["bands"]:
        for plan in plans[band.name]["edges"]:
            lines.append(f"| {band.name} {plan['temperature']:g} C | " +
                         " | ".join(f"{value * 1e3:.3f}" for value in plan["noise_terms"].values()) + " |")
    lines += [
        "",
        "### Trim span, in units of the second stage",
        "",
        "| Band | Needed, every corner and 3 sigma | Span, codes 0 to 63 |",
        "|---|---|---|",
    ]
    for band in result["bands"]:
        base = design[f"{band.name}_trim_base"]
        low, high = plans[band.name]["code_range"]
        lines.append(f"| {band.name} | {low + base:.1f} to {high + base:.1f} | {base:g} to "
                     f"{base + TRIM_CODES - 1:g} |")
    lines += [
        "",
        "### Ramp start and the constant error",
        "",
        "| Band | Corner | Start, nominal pixel (ns) | Start, pixel 5 % off (ns) | Slowest node C dV / I (ns) |",
        "|---|---|---|---|---|",
    ]
    for band in result["bands"]:
        for corner, runs in plans[band.name]["starts"].items():
            lines.append(f"| {band.name} | {corner.replace('ss_low_edge', 'ss, 1.62 V, lower edge')} | "
                         f"{runs[0]['delay'] * 1e9:.1f} | {runs[1]['delay'] * 1e9:.1f} | "
                         f"{max(runs[0]['nodes'].values()) * 1e9:.1f} |")
    lines += [
        "",
        f"The constant error at M17 is {totals['systematic'] * 1e6:.1f} uV systematic (the precharge switch's "
        f"pedestal on C0 and the auto-zero switch's on the hold capacitor, worst corner; "
        f"{totals['systematic_hot'] * 1e6:.1f} uV at the hot corners) and {totals['random_constant'] * 1e6:.1f} "
        f"uV sigma, so {totals['constant'] * 1e6:.1f} uV for a 3-sigma column. The auto-zero holds "
        f"{totals['held'] * 1e6:.1f} uV rms at {figures['ramp']['amplifier_temperature']:g} C.",
        "",
    ]
    return lines


def params_rows(design, result):
    rows = [("c0_units", design["c0_units"], "MiM units in C0"),
            ("hold_units", design["hold_units"], "MiM units in the auto-zero's hold capacitor"),
            ("ramp_device", design["ramp_device"], ""), ("ramp_w", design["ramp_w"], "um"),
            ("ramp_l", design["ramp_l"], "um"), ("vrep", design["vrep"], "V")]
    for band in result["bands"]:
        for key in BAND_KEYS:
            rows.append((f"band_{band.name}_{key}", design[f"{band.name}_{key}"], ""))
    return rows

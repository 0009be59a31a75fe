"""Numbers that depend on the kit, from ngspice runs of its own devices."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from sizing.params import SizingError

ROOT = Path(__file__).resolve().parents[1]
# how far a stored figure may move between two runs of the same decks
RELATIVE = 1e-9
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=10\n"
VALUE = re.compile(r"^\s*([\w@.\[\]#()]+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*$", re.I | re.M)
ANALYSIS_TEMPERATURE = re.compile(r"^Doing analysis at TEMP = ([-+]?\d+\.?\d*)", re.M)
FAILED = re.compile(r"^\s*(error|fatal)\b|^warning from checkvalid|simulation\(s\) aborted|timestep too small|"
                    r"interrupted due to error|could not find a valid modelname", re.I | re.M)


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set")
    combined = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not (combined / "sky130.lib.spice").is_file():
        raise SizingError(f"no sky130 model library under {combined}")
    return combined


# model cards
# ngspice reads every section's files behind a `.lib FILE SECTION` line, about 10 s a run,
# while the same section written out as its own .param and .include lines loads in under
# half a second and gives the same models.

PASSIVE_CORNERS = ("typ", "low", "high")


def _section(path, name):
    text = path.read_text()
    found = re.search(rf"(?ms)^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", text)
    if not found:
        raise SizingError(f"no section {name} in {path}")
    for line in found.group(1).splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f'.include "{path.parent / words[1]}"'
        elif line.startswith("."):
            yield line


def section_lines(name):
    """The section's cards with whole paths, as a list of lines."""
    return list(_section(kit_root() / "sky130.lib.spice", name))


def corner_lines(process, res="typ", cap="typ"):
    """The process section with its passive corner swapped in. The combined library pairs
    its resistor and MiM corners with tt devices only, so for ss or ff with res or cap low
    or high the process section's passive parameter files are replaced."""
    if res not in PASSIVE_CORNERS or cap not in PASSIVE_CORNERS or (res == "typ") != (cap == "typ"):
        raise SizingError(f"passive corner res {res}, cap {cap}: both typ, or both low or high")
    lines = section_lines(process)
    if res == "typ":
        return lines
    text = "\n".join(lines)
    if "res_nom" not in text or "cap_nom" not in text or "res_typical__cap_typical" not in text:
        raise SizingError(f"section {process} names no passive corner to swap")
    text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
    text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    return text.split("\n")


def ngspice(folder, name, deck):
    """Runs one deck in batch mode in its own folder; returns its log or raises."""
    executable = shutil.which("ngspice")
    if executable is None:
        raise SizingError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run([executable, "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(log)
    if result.returncode != 0 or FAILED.search(log):
        raise SizingError(f"ngspice failed on {folder / name}.sp, see {name}.out")
    return log


def values(log, name):
    return [float(number) for key, number in VALUE.findall(log) if key.lower() == name.lower()]


def one_value(log, name, source):
    found = values(log, name)
    if len(found) != 1:
        raise SizingError(f"{source}: expected one value of {name}, found {len(found)}")
    return found[0]


def analysis_temperature(log, source):
    """The temperature in C that every analysis of the run took, as ngspice reports it."""
    found = {float(value) for value in ANALYSIS_TEMPERATURE.findall(log)}
    if len(found) != 1:
        raise SizingError(f"{source}: expected one analysis temperature, found {sorted(found)}")
    return found.pop()


# MiM unit capacitance

def mim_unit(folder, width, length):
    """Capacitance of one cap_mim_m3_1 of width x length um at nominal, high and low MiM."""
    sections = {"nominal": "tt", "high": "hh", "low": "ll"}
    result = {}
    for corner, section in sections.items():
        deck = (f"cap_mim_m3_1 unit at {corner} capacitance\n"
                + "\n".join(section_lines(section)) + "\n"
                f"X1 top 0 sky130_fd_pr__cap_mim_m3_1 W={width} L={length}\n"
                "Vtop top 0 dc 0 ac 1\n"
                ".control\n"
                "ac lin 1 1meg 1meg\n"
                "let farad = mag(i(vtop)) / (2 * pi * 1meg)\n"
                "print farad\n"
                ".endc\n"
                ".end\n")
        log = ngspice(folder / corner, "mim", deck)
        result[corner] = one_value(log, "farad", f"mim unit at {corner}")
    return result


# mirror noise and operating point

def mirror_netlist(name, parameters):
    """The cascode mirror subcircuit from the layout's own netlist procedure."""
    words = " ".join(f"{key} {value}" for key, value in parameters.items())
    script = (f"source {ROOT / 'layout' / 'trevet.tcl'}\n"
              f"puts -nonewline [trevet::cascode_mirror_netlist {name} {{{words}}}]\n")
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    if result.returncode != 0:
        raise SizingError(f"mirror netlist {name}: {result.stderr.strip()}")
    return result.stdout


def mirror_legs(cell):
    """Main finger instance names of the input and the output leg, from the subcircuit."""
    leg_of_node = {}
    for line in cell.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("XC") and len(words) > 3:
            leg_of_node[words[3]] = words[1].upper()
    legs = {"IN": [], "OUT": []}
    for line in cell.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("XM") and len(words) > 1:
            leg = leg_of_node.get(words[1])
            if leg not in legs:
                raise SizingError(f"main finger {words[0]} drains into no cascode of IN or OUT")
            legs[leg].append(words[0].lower())
    if not legs["IN"] or not legs["OUT"]:
        raise SizingError("mirror netlist lacks an input or an output leg")
    return legs


def mirror_points(folder, parameters, cascode_step, points, vdd, vcm, frequency=(1.0, 100e6), shift=1e-3):
    """Runs the mirror at each (temperature in C, input current in A) point, with its input
    held at VCM by an ideal loop and its output at VCM. Returns, a point each, the output
    current noise spectrum (frequencies, A^2/Hz), the main devices' gm/Id, and the
    ratio's sensitivity to the threshold shift (delvto) of every finger of a leg at once."""
    device = parameters["device"]
    nmos = device.startswith("nfet")
    cell = mirror_netlist("mirror", parameters)
    legs = mirror_legs(cell)

    def handle(finger):
        return f"@m.x1.{finger}.msky130_fd_pr__{device}[delvto]"
    probe = handle(legs["OUT"][0]).replace("[delvto]", "")

    # The loop is noiseless, so .noise sees the two main devices and the cascodes alone.
    if nmos:
        bench = (f"Iin vdd sense dc 1u ac 1\nVsense sense in 0\n"
                 f"Bg g 0 V = {vdd}/2 * (1 + tanh(2e5/{vdd} * (V(in) - {vcm})))\n"
                 f"Vcg cg g {cascode_step}\nX1 in out g cg 0 mirror\nVout vcm out 0\n")
    else:
        bench = (f"Iin sense 0 dc 1u ac 1\nVsense in sense 0\n"
                 f"Bg g 0 V = {vdd}/2 * (1 + tanh(2e5/{vdd} * (V(in) - {vcm})))\n"
                 f"Vcg g cg {cascode_step}\nX1 in out g cg vdd mirror\nVout out vcm 0\n")

    control = []
    for index, (temperature, current) in enumerate(points):
        control += [
            f"set temp={temperature}",
            f"alter Iin dc={current}",
            "op",
            f"let gm_{index} = {probe}[gm]",
            f"let id_{index} = {probe}[id]",
            f"let cgg_{index} = {probe}[cgg]",
            f"let out_{index} = i(vout)",
            f"let ratio_{index} = i(vout) / i(vsense)",
            f"print gm_{index} id_{index} cgg_{index} out_{index} ratio_{index}",
        ]
        # every finger of one leg shifted by the same step, then put back; ngspice
        # variables outlive the plot of each op, vectors do not
        for leg in ("in", "out"):
            for number, finger in enumerate(legs[leg.upper()]):
                control += [f"let keep = {handle(finger)}",
                            f"set keep_{number} = $&keep",
                            f"let moved = keep + {shift}",
                            f"alter {handle(finger)} = $&moved"]
            control += ["op", f"let ratio_{leg}_{index} = i(vout) / i(vsense)", f"print ratio_{leg}_{index}"]
            for number, finger in enumerate(legs[leg.upper()]):
                control.append(f"alter {handle(finger)} = $keep_{number}")
        control += [
            f"noise v(hout) Iin dec 20 {frequency[0]} {frequency[1]}",
            "setplot previous",
            f"wrdata spectrum_{index}.txt onoise_spectrum",
            "destroy all",
        ]
    deck = ("cascode mirror noise at the band edges\n"
            + "\n".join(section_lines("tt")) + "\n"
            f"{cell}\n"
            f"Vdd vdd 0 {vdd}\nVcm vcm 0 {vcm}\n{bench}"
            "Hout hout 0 Vout 1\n"
            f".nodeset v(in)={vcm}\n"
            ".control\n" + "\n".join(control) + "\n.endc\n.end\n")
    for stale in folder.glob("spectrum_*.txt"):
        stale.unlink()
    log = ngspice(folder, "mirror", deck)

    results = []
    for index, (temperature, current) in enumerate(points):
        source = f"{folder.name} point {index}"
        gm = one_value(log, f"gm_{index}", source)
        drain = abs(one_value(log, f"id_{index}", source))
        out = abs(one_value(log, f"out_{index}", source))
        ratio = one_value(log, f"ratio_{index}", source)
        if abs(out / current - 1) > 0.01:
            raise SizingError(f"{source}: output carries {out:.4g} A for {current:.4g} A in")
        frequencies, densities = [], []
        for line in (folder / f"spectrum_{index}.txt").read_text().splitlines():
            fields = line.split()
            if len(fields) != 2:
                raise SizingError(f"{source}: unreadable spectrum line '{line}'")
            frequencies.append(float(fields[0]))
            densities.append(float(fields[1]) ** 2)
        if len(frequencies) < 100 or frequencies[0] > frequency[0] * 1.001 or frequencies[-1] < frequency[1] * 0.999:
            raise SizingError(f"{source}: spectrum does not cover {frequency[0]:g} to {frequency[1]:g} Hz")
        fingers = len(legs["IN"]) + len(legs["OUT"])
        results.append({"frequencies": frequencies, "densities": densities, "gm_id": gm / drain,
                        "gate": fingers * one_value(log, f"cgg_{index}", source),
                        "shift_in": (one_value(log, f"ratio_in_{index}", source) - ratio) / shift,
                        "shift_out": (one_value(log, f"ratio_out_{index}", source) - ratio) / shift,
                        "fingers_in": len(legs["IN"]), "fingers_out": len(legs["OUT"])})
    return results


# threshold mismatch

def _evaluate(expression, names):
    """Arithmetic on numbers and known names, with sqrt and AGAUSS(...) taken as 1."""
    text = re.sub(r"AGAUSS\([^)]*\)", "1", expression)

    def name(match):
        word = match.group(0)
        if word == "sqrt":
            return word
        if word not in names:
            raise SizingError(f"kit expression names {word}, which the estimate does not know")
        return repr(names[word])
    text = re.sub(r"[A-Za-z_][A-Za-z0-9_]*", name, text)
    if not re.fullmatch(r"[-+*/().\deE sqrt]*", text):
        raise SizingError(f"kit expression cannot be read: {expression}")
    return eval(text, {"__builtins__": {}}, {"sqrt": math.sqrt})


def threshold_sigma(device, width, length):
    """Sigma of one device's threshold in V, from the kit's mismatch term: the part of
    delvto that multiplies AGAUSS, with the corner and process terms at zero."""
    root = kit_root()
    globals_text = (root / "continuous" / "models_global.spice").read_text()
    match = re.search(rf"sw_mm_vth0_sky130_fd_pr__{device}\s*=\s*([-+.\deE]+)", globals_text)
    if not match:
        raise SizingError(f"no sw_mm_vth0 for {device} in the kit")
    mismatch = float(match.group(1))

    models = (root / "continuous" / "models_fet.spice").read_text()
    start = re.search(rf"^\.subckt\s+sky130_fd_pr__{device}\s", models, re.M)
    if not start:
        raise SizingError(f"no subcircuit sky130_fd_pr__{device} in the kit")
    body = models[start.start():models.index(".model", start.start())]

    names = {"l": length, "w": width, "mult": 1.0, "mismatch_factor": 1.0, "MC_MM_SWITCH": 1.0,
             f"sw_mm_vth0_sky130_fd_pr__{device}": mismatch,
             f"sw_vth0_sky130_fd_pr__{device}": 0.0, f"sw_vth0_sky130_fd_pr__{device}_mc": 0.0}
    swx = re.search(r"swx_vth\s*=\s*\{([^}]*)\}", body)
    if swx:
        names["swx_vth"] = _evaluate(swx.group(1), names)
    delvto = re.search(r"^\+\s*delvto\s*=\s*\{([^}]*)\}", body, re.M)
    if not delvto:
        raise SizingError(f"no delvto for {device} in the kit")
    sigma = _evaluate(delvto.group(1), names)

    # every other term is zero here, so what is left is the AGAUSS coefficient
    if not 0 < sigma < 0.1:
        raise SizingError(f"threshold sigma of {device} {width}/{length} out of range: {sigma}")
    return sigma


# stored figures

def read_record(path):
    """A stored figures file: a JSON object whose command field names what wrote it."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SizingError(f"cannot read {path}: {error.strerror}") from None
    try:
        record = json.loads(text)
    except json.JSONDecodeError as error:
        raise SizingError(f"{path}: not JSON ({error})") from None
    if not isinstance(record, dict) or not isinstance(record.get("command"), str):
        raise SizingError(f"{path}: no command field")
    return record


def differences(fresh, stored, where="", relative=RELATIVE):
    """Places where two records differ: their shapes, keys and words exactly, their
    numbers by more than `relative` of the larger."""
    if isinstance(fresh, dict) and isinstance(stored, dict):
        if list(fresh) != list(stored):
            return [f"{where or 'top'}: keys {list(fresh)} against {list(stored)}"]
        return [found for key in fresh for found in differences(fresh[key], stored[key], f"{where}/{key}", relative)]
    if isinstance(fresh, list) and isinstance(stored, list):
        if len(fresh) != len(stored):
            return [f"{where}: {len(fresh)} items against {len(stored)}"]
        return [found for index, (one, other) in enumerate(zip(fresh, stored))
                for found in differences(one, other, f"{where}[{index}]", relative)]
    numbers = [isinstance(value, (int, float)) and not isinstance(value, bool) for value in (fresh, stored)]
    if all(numbers):
        finite = math.isfinite(fresh) and math.isfinite(stored)
        if finite and abs(fresh - stored) <= relative * max(abs(fresh), abs(stored)):
            return []
        return [f"{where}: {fresh!r} against {stored!r}"]
    if type(fresh) is not type(stored) or fresh != stored:
        return [f"{where}: {fresh!r} against {stored!r}"]
    return []


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.kit",
                                     description="compare a fresh figures file with the stored one")
    parser.add_argument("fresh", type=Path)
    parser.add_argument("stored", type=Path)
    arguments = parser.parse_args(argv)
    try:
        found = differences(read_record(arguments.fresh), read_record(arguments.stored))
    except SizingError as error:
        print(f"kit figures: {error}", file=sys.stderr)
        return 1
    for line in found[:20]:
        print(f"kit figures differ at {line}", file=sys.stderr)
    if len(found) > 20:
        print(f"kit figures: {len(found) - 20} more differences", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())

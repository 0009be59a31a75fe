"""IBIAS from the benches' source at the column's sign-off corners, over its nominal value.

Usage: python -m sizing.bias [--out DIR] [--workers 1|2] [--cases DIR | --read DIR]
"""

import argparse
import concurrent.futures
import re
import sys
import tomllib
from pathlib import Path

from sizing import kit
from sizing.params import SizingError

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "bench" / "ibias_source.sp"
LIMITS = ROOT / "signoff" / "column.limits.toml"
COMMAND = "python -m sizing.bias"
CASE_PREFIX = "ibias_"

FORCED = 1.2              # V across the poly
REFERENCE = 1e-6          # A that the poly carries at tt, copied as inom / REFERENCE
PINS = (0.5, 0.9)         # V at the IBIAS pin
NAMES = ("ibias_pin_low", "ibias_pin_high", "bare", "sheet")

# the source's own limits
COPY_TOLERANCE = 0.005    # IBIAS against the bare poly's current at 1.2 V
PIN_TOLERANCE = 0.001     # IBIAS at the two pin voltages
NOMINAL_TOLERANCE = 0.005 # IBIAS at tt_nom against inom

TEMPERATURE = re.compile(r"^Doing analysis at TEMP = ([-+\d.eE]+)", re.M)


# inputs

def corners(path=LIMITS):
    """The specification's corners, in its order: name, process, vdd, temp, res and cap."""
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read the corners of {path.name}: {error}") from None
    found = []
    for entry in table.get("corner", []):
        try:
            corner = {"name": entry["name"], "process": entry["process"], "vdd": float(entry["vdd"]),
                      "temp": float(entry["temp"]), "res": entry.get("res", "typ"), "cap": entry.get("cap", "typ")}
        except (KeyError, TypeError, ValueError):
            raise SizingError(f"{path.name}: corner {entry.get('name', '?')} lacks a name, process, vdd or temp") from None
        if corner["process"] not in ("tt", "ss", "ff", "sf", "fs"):
            raise SizingError(f"{path.name}: corner {corner['name']} has process {corner['process']}")
        if corner["res"] not in ("typ", "low", "high") or (corner["res"] == "typ") != (corner["cap"] == "typ"):
            raise SizingError(f"{path.name}: corner {corner['name']} needs res and cap both typ, low or high")
        found.append(corner)
    if not found:
        raise SizingError(f"{path.name} lists no corners")
    return found


def source_cell(path=SOURCE):
    """The poly device, its length in um and the default inom in A of the source subcircuit."""
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"cannot read {path.name}: {error.strerror}") from None
    header = re.search(r"(?im)^\.subckt\s+trevet_ibias_source\s+ibias\s+inom\s*=\s*([\d.]+)u\s*$", text)
    poly = re.findall(r"(?im)^X\w+\s+top\s+0\s+0\s+(sky130_fd_pr__res_\w+)\s+l\s*=\s*([\d.]+)\s*$", text)
    if not header or len(poly) != 1:
        raise SizingError(f"{path.name}: no trevet_ibias_source with one poly from top to ground and a default inom")
    return {"device": poly[0][0], "length": float(poly[0][1]), "inom": float(header.group(1)) * 1e-6}


# model library

def models(corner):
    """The kit's cards for the corner, as sign-off supplies them."""
    return kit.corner_lines(corner["process"], corner["res"], corner["cap"])


def sheet_parameter(device):
    """The kit's base device of a fixed-width poly, whose sheet parameter is sw_<base>_rs."""
    return re.sub(r"_\d+p\d+$", "", device)


def deck(corner, cell):
    """The source with its pin held at each of PINS, and beside it the bare poly at 1.2 V."""
    return "\n".join([
        f"trevet IBIAS source at {corner['name']}",
        *models(corner),
        f".temp {corner['temp']:g}",
        f".param vdd={corner['vdd']:g}",
        f'.include "{SOURCE}"',
        "Xsource pin trevet_ibias_source",
        f"Vpin pin 0 {PINS[0]}",
        f"Vbare bare 0 {FORCED}",
        "Vmeter bare r0 0",
        f"Xbare r0 0 0 {cell['device']} l={cell['length']:g}",
        f"Bsheet sheet 0 v={{sw_{sheet_parameter(cell['device'])}_rs}}",
        ".control",
        "op",
        "let ibias_pin_low = i(vpin)",
        "let bare = i(vmeter)",
        "let sheet = v(sheet)",
        "print ibias_pin_low bare sheet",
        f"alter vpin dc={PINS[1]}",
        "op",
        "let ibias_pin_high = i(vpin)",
        "print ibias_pin_high",
        ".endc",
        ".end",
    ]) + "\n"


# runs and their logs

def run(folder, corner, cell=None):
    """One ngspice session for the corner; returns its log."""
    return kit.ngspice(folder / corner["name"], "ibias", deck(corner, cell or source_cell()))


def read(log, corner):
    """The figures of one corner's log. A log that failed, ran at another temperature or
    lacks a figure, or gives one twice or not as a number, is refused."""
    where = f"IBIAS log of {corner['name']}"
    if kit.FAILED.search(log):
        raise SizingError(f"{where}: ngspice reports an error")
    temperatures = [float(value) for value in TEMPERATURE.findall(log)]
    if len(temperatures) != 2 or any(abs(value - corner["temp"]) > 1e-6 for value in temperatures):
        raise SizingError(f"{where}: expected two operating points at {corner['temp']:g} C, found {temperatures}")
    figures = {name: kit.one_value(log, name, where) for name in NAMES}
    if any(figures[name] <= 0 for name in NAMES):
        raise SizingError(f"{where}: a current or the sheet resistance is not positive: {figures}")
    return figures


def run_corners(folder, corner_list, workers=2, cell=None):
    """Every corner's log, at most two ngspice sessions at once."""
    if workers not in (1, 2):
        raise SizingError("at most two ngspice sessions may run at once")
    cell = cell or source_cell()
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {corner["name"]: pool.submit(run, folder, corner, cell) for corner in corner_list}
        return {name: job.result() for name, job in jobs.items()}


def read_cases(folder, corner_list):
    """The stored logs of every corner, from files named CASE_PREFIX + corner."""
    logs = {}
    for corner in corner_list:
        path = folder / f"{CASE_PREFIX}{corner['name']}.txt"
        try:
            logs[corner["name"]] = path.read_text()
        except OSError as error:
            raise SizingError(f"cannot read {path.name}: {error.strerror}") from None
    return logs


# arithmetic

def results(logs, corner_list, inom):
    """Each corner's figures and IBIAS over inom, with the source's limits checked."""
    if "tt_nom" not in [corner["name"] for corner in corner_list]:
        raise SizingError("no tt_nom corner, so IBIAS cannot be held to inom")
    table = []
    for corner in corner_list:
        if corner["name"] not in logs:
            raise SizingError(f"no IBIAS log of {corner['name']}")
        figures = read(logs[corner["name"]], corner)
        ibias = figures["ibias_pin_low"]
        row = dict(corner, **figures, ibias=ibias, ratio=ibias / inom,
                   copy_error=ibias / (figures["bare"] * inom / REFERENCE) - 1,
                   pin_error=figures["ibias_pin_high"] / ibias - 1)
        if abs(row["copy_error"]) > COPY_TOLERANCE:
            raise SizingError(f"{corner['name']}: IBIAS is {row['copy_error'] * 100:+.3f} % off the bare poly's "
                              f"current at {FORCED} V, more than {COPY_TOLERANCE * 100:g} %")
        if abs(row["pin_error"]) > PIN_TOLERANCE:
            raise SizingError(f"{corner['name']}: IBIAS moves {row['pin_error'] * 100:+.3f} % from {PINS[0]} V "
                              f"to {PINS[1]} V at the pin, more than {PIN_TOLERANCE * 100:g} %")
        if corner["name"] == "tt_nom" and abs(row["ratio"] - 1) > NOMINAL_TOLERANCE:
            raise SizingError(f"tt_nom: IBIAS is {(row['ratio'] - 1) * 100:+.3f} % off inom, "
                              f"more than {NOMINAL_TOLERANCE * 100:g} %")
        table.append(row)
    return table


def spread(table):
    """The corners of the least and the greatest IBIAS over nominal."""
    if not table:
        raise SizingError("no corners to compare")
    least = min(table, key=lambda row: row["ratio"])
    greatest = max(table, key=lambda row: row["ratio"])
    return least, greatest


def tied(table, row, tolerance=1e-4):
    """Names of the corners whose IBIAS over nominal lies within `tolerance` of the row's."""
    return ", ".join(other["name"] for other in table if abs(other["ratio"] / row["ratio"] - 1) <= tolerance)


def report(table, cell):
    least, greatest = spread(table)
    lines = [f"IBIAS source: {FORCED:g} V across {cell['device']} of l = {cell['length']:g} um, "
             f"nominal {cell['inom'] * 1e6:g} uA",
             "",
             "| Corner | Process | VDD (V) | Temperature (C) | Passives | Sheet (ohm/sq) | IBIAS (uA) | IBIAS / nominal |",
             "|---|---|---|---|---|---|---|---|"]
    for row in table:
        lines.append(f"| {row['name']} | {row['process']} | {row['vdd']:.2f} | {row['temp']:g} | {row['res']} | "
                     f"{row['sheet']:.0f} | {row['ibias'] * 1e6:.4f} | {row['ratio']:.3f} |")
    lines += ["",
              f"range: {least['ratio']:.3f} ({tied(table, least)}) to {greatest['ratio']:.3f} ({tied(table, greatest)}), "
              f"{greatest['ratio'] / least['ratio']:.3f} times"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "bias")
    parser.add_argument("--workers", type=int, choices=(1, 2), default=2)
    stored = parser.add_mutually_exclusive_group()
    stored.add_argument("--cases", type=Path, help="also store each corner's log here as a test case")
    stored.add_argument("--read", type=Path, help="read each corner's stored log from here instead of running")
    arguments = parser.parse_args(argv)

    try:
        corner_list = corners()
        cell = source_cell()
        if arguments.read:
            logs = read_cases(arguments.read, corner_list)
        else:
            logs = run_corners(arguments.out, corner_list, arguments.workers, cell)
        table = results(logs, corner_list, cell["inom"])
    except SizingError as error:
        print(f"bias: {error}", file=sys.stderr)
        return 1

    if arguments.cases:
        arguments.cases.mkdir(parents=True, exist_ok=True)
        for name, log in logs.items():
            (arguments.cases / f"{CASE_PREFIX}{name}.txt").write_text(
                f"# written by {COMMAND} --cases {arguments.cases.as_posix()}: ngspice log at {name}\n{log}")
    print(report(table, cell), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())

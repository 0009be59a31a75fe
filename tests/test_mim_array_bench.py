"""MiM array bench: group capacitances, band C_int and the segment ratio error on stand-ins of the column's array,
of kit units against the kit's terms and of ideal capacitors for the bench's own arithmetic."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from sizing import params
from spice_run import bench_deck, clean, figures, model_library, ngspice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "bench" / "mim_array.sp"
CELL = "trevet_mim_col"
PORTS = "C0 S0 S1 S2 S3 P0 PI"
MIM = "sky130_fd_pr__cap_mim_m3_1"
PATTERN = ("zzzzzzzzzz", "cdadacdacb", "cabda-adcd", "dabcdcacda")
GROUPS = {"z": "C0", "a": "S0", "b": "S1", "c": "S2", "d": "S3"}
SEGMENTS = ("S0", "S1", "S2", "S3")
BANDS = ("cold", "cool", "room", "hot")
UNIT = (10, 10)

# kit terms of cap_mim_m3_1: C = ca (w + dw)(l + dw)

def mim_terms(section):
    """ca in F/um2 and dw in um in one section of the combined library, as its parameter file sets them."""
    library = model_library()
    found = re.search(rf"(?ms)^\.lib {section}\s*$(.*?)^\.endl {section}\b", library.read_text())
    assert found, f"no section {section} in {library}"
    body = found.group(1)
    factor = re.search(r"(?m)^\.param corner_factor\s*=\s*(\S+)", body)
    include = re.search(r"(?m)^\.include (continuous/parameters_cap_\w+\.spice)", body)
    assert factor and include, f"section {section} sets no corner factor or cap parameters"
    text = (library.parent / include.group(1)).read_text()

    def term(name):
        number = r"([-+]?[\d.]+(?:e[-+]?\d+)?)"
        match = re.search(rf"(?m)^\.param {name} = \{{{number}\+corner_factor\*{number}\}}", text)
        assert match, f"{include.group(1)} has no {name} in the expected form"
        return float(match.group(1)) + float(factor.group(1)) * float(match.group(2))

    return term("sw_cap_mim_ca"), term("sw_cap_mim_dw") * 1e6


def unit_capacitance(section, w=UNIT[0], l=UNIT[1]):
    ca, dw = mim_terms(section)
    return ca * (w + dw) * (l + dw)


def pattern_units(rows=PATTERN, groups=GROUPS):
    return {name: sum(row.count(key) for row in rows) for key, name in groups.items()}


# stand-in cells: kit units in the generator's netlist form, or ideal capacitors

IDEAL_UNIT = 0.2e-12
GAP = 1e12


def array_units(scaled=None, missing=None, segment_plate="PI"):
    """(group, plate, value) of every unit, row by row in a ring of dummies; a dummy has no group. `scaled` is
    (group, value, count) for the group's first count units, and the units of the `missing` group become dummies."""
    columns = len(PATTERN[0]) + 2
    rows = [("-" * columns, "P0"), *((f"-{row}-", "P0" if "z" in row else segment_plate) for row in PATTERN),
            ("-" * columns, segment_plate)]
    group_scaled, value_scaled, count_scaled = scaled or (None, None, 0)
    for keys, plate in rows:
        for key in keys:
            group = GROUPS.get(key)
            if key == "-" or group == missing:
                yield None, plate, None
            elif group == group_scaled and count_scaled:
                count_scaled -= 1
                yield group, plate, value_scaled
            else:
                yield group, plate, None


def mim_array():
    """Kit units of 10 x 10 um."""
    lines = ["* trevet unit MiM array stand-in", f".subckt {CELL} {PORTS}"]
    live = dummy = 0
    for group, plate, _ in array_units():
        if group is None:
            dummy += 1
            lines.append(f"XD{dummy} {plate} {plate} {MIM} W={UNIT[0]} L={UNIT[1]}")
        else:
            live += 1
            lines.append(f"XC{live} {group} {plate} {MIM} W={UNIT[0]} L={UNIT[1]}")
    lines.append(f".ends {CELL}")
    return "\n".join(lines) + "\n"


def ideal_array(scaled=None, missing=None, opened=None, ports=PORTS, segment_plate="PI"):
    """Ideal units of IDEAL_UNIT with dummies left out; a scaled unit has the given factor. The units of the
    `opened` group hang on a node of their own, which GAP ohms tie to the group's port so that the operating
    point still solves."""
    lines = ["* trevet ideal MiM array stand-in", f".subckt {CELL} {ports}"]
    if opened:
        lines.append(f"Rgap {opened} {opened}_open {GAP:g}")
    for index, (group, plate, factor) in enumerate(array_units(scaled, missing, segment_plate), 1):
        if group is not None:
            node = f"{group}_open" if group == opened else group
            lines.append(f"Cunit{index} {node} {plate} {IDEAL_UNIT * (factor or 1)!r}")
    lines.append(f".ends {CELL}")
    return "\n".join(lines) + "\n"


def cell_file(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "standin.spice"
    path.write_text(text)
    return path


# ngspice harness

NAMES = ("c_c0_pf", *(f"c_{segment.lower()}_pf" for segment in SEGMENTS),
         *(f"cint_{band}_pf" for band in BANDS), "ratio_error_pct")


def measure(folder, cell, section=None):
    status, log = ngspice(folder, "mim", bench_deck(DECK, [cell], 1, section=section))
    assert clean(status, log), f"ngspice failed ({status}):\n{log}"
    values = {name: figures(log, name) for name in NAMES}
    assert all(len(found) == 1 for found in values.values()), f"expected {NAMES} once each:\n{log}"
    return {name: found[0] for name, found in values.items()}


def refuse(folder, cell, message=None):
    status, log = ngspice(folder, "broken", bench_deck(DECK, [cell], 1))
    assert not clean(status, log), f"the run passed:\n{log}"
    assert figures(log, "ratio_error_pct") == [], f"a failed run printed ratio_error_pct:\n{log}"
    if message:
        assert message in log, f"the run failed, but not on '{message}':\n{log}"


# group capacitances at the MiM corners

SECTIONS = ("tt", "hh", "ll")


def corner_run(shared_run, section):
    """The bench on the kit stand-in at one MiM corner, once a session."""
    def make(folder):
        return measure(folder, cell_file(folder, mim_array()), section)
    return shared_run(f"mim_standin_{section}", make)


def test_corner_sections_move_the_mim_terms():
    nominal, high, low = (mim_terms(section) for section in SECTIONS)
    assert nominal[0] == pytest.approx(2e-15, rel=1e-9) and nominal[1] == pytest.approx(0.15, rel=1e-9)
    assert high[0] > nominal[0] > low[0] and high[1] > nominal[1] > low[1]


@pytest.mark.parametrize("section", SECTIONS)
def test_group_capacitance_matches_unit_count(shared_run, section):
    unit = unit_capacitance(section)
    values = corner_run(shared_run, section)
    for group, units in pattern_units().items():
        measured = values[f"c_{group.lower()}_pf"] * 1e-12
        assert measured == pytest.approx(units * unit, rel=0.005), group


def test_band_cint_matches_sizing(shared_run):
    nominal = corner_run(shared_run, "tt")
    sizing = params.parse((ROOT / "sizing" / "column.params").read_text(), "column.params")
    units = pattern_units()
    for index, band in enumerate(BANDS):
        assert nominal[f"cint_{band}_pf"] * 1e-12 == pytest.approx(float(sizing[f"band_{band}_cint"]), rel=1e-3)
        assert int(sizing[f"band_{band}_cint_units"]) == sum(units[segment] for segment in SEGMENTS[:index + 1])


def test_exact_array_reads_no_ratio_error(shared_run):
    for section in SECTIONS:
        assert corner_run(shared_run, section)["ratio_error_pct"] == pytest.approx(0, abs=1e-5)


# units per segment: the bench against the pattern in the cell list

LISTED = """
source [file join [lindex $argv 0] trevet.tcl]
source [trevet::cell_list_file]
foreach {name generator parameters} $trevet_cells {
    if {$name eq "trevet_mim_col"} {
        puts [join [dict get $parameters pattern] " "]
        puts [join [dict get $parameters groups] " "]
        puts [join [dict get $parameters plates] " "]
        exit 0
    }
}
puts stderr "trevet_mim_col is not in the cell list"
exit 1
"""


def listed_pattern(folder):
    """Rows, groups and plates of trevet_mim_col as the cell list gives them."""
    tclsh = shutil.which("tclsh")
    assert tclsh is not None, "tclsh is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "listed.tcl"
    script.write_text(LISTED)
    environment = {key: value for key, value in os.environ.items() if key not in ("TREVET_CELLS_FILE", "TREVET_SIZING")}
    result = subprocess.run([tclsh, str(script), str(ROOT / "layout")], capture_output=True, text=True,
                            env=environment, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 3, result.stdout
    pairs = []
    for line in lines[1:]:
        words = line.split()
        assert len(words) % 2 == 0, f"not key and name pairs: {line}"
        pairs.append(dict(zip(words[::2], words[1::2])))
    return lines[0].split(), *pairs


def bench_units():
    found = dict(re.findall(r"(?m)^\s*let units_(s\d)\s*=\s*(\d+)\s*$", DECK.read_text()))
    assert sorted(found) == ["s0", "s1", "s2", "s3"], f"{DECK.name} gives units of {sorted(found)}"
    return {segment.upper(): int(count) for segment, count in found.items()}


def test_pattern_of_standin_gives_bench_units():
    units = pattern_units()
    assert bench_units() == {segment: units[segment] for segment in SEGMENTS}


def test_bench_units_match_listed_cell(tmp_path):
    rows, groups, plates = listed_pattern(tmp_path)
    assert sorted(groups.values()) == sorted(["C0", *SEGMENTS]), groups
    assert {groups[key]: plate for key, plate in plates.items()} == {"C0": "P0", **dict.fromkeys(SEGMENTS, "PI")}
    units = pattern_units(rows, groups)
    assert bench_units() == {segment: units[segment] for segment in SEGMENTS}


# segment ratio error with one unit off its size

def expected_error(group, factor):
    """Worst |segment capacitance per unit / mean unit - 1| in percent, one unit of `group` scaled by `factor`."""
    units = pattern_units()
    total = sum(units[segment] for segment in SEGMENTS)
    mean = (total - 1 + factor) / total
    errors = []
    for segment in SEGMENTS:
        capacitance = units[segment] - 1 + factor if segment == group else units[segment]
        errors.append(abs(capacitance / (units[segment] * mean) - 1))
    return 100 * max(errors)


def factor_for(group, error_pct):
    """The factor of one unit of `group` that puts that segment at `error_pct` from the mean unit."""
    units = pattern_units()
    n, total = units[group], sum(units[segment] for segment in SEGMENTS)
    target = 1 + error_pct / 100
    return (n * target * (total - 1) - total * (n - 1)) / (total - n * target)


@pytest.mark.parametrize("group, factor", [("S1", 1.01), ("S0", 1.01)])
def test_ratio_error_picks_the_worst_segment(tmp_path, group, factor):
    value = measure(tmp_path, cell_file(tmp_path, ideal_array(scaled=(group, factor, 1))))["ratio_error_pct"]
    assert value == pytest.approx(expected_error(group, factor), abs=2e-5)


def test_worst_segment_cases_differ():
    # S1 larger leaves S1 worst, S0 larger leaves S0 worst, at different figures
    assert expected_error("S1", 1.01) == pytest.approx(0.2987, abs=1e-4)
    assert expected_error("S0", 1.01) == pytest.approx(0.0766, abs=1e-4)


@pytest.mark.parametrize("group, error_pct", [("S3", 1.01), ("S3", 0.99), ("S2", -1.01), ("S2", -0.99)])
def test_ratio_error_near_one_percent(tmp_path, group, error_pct):
    factor = factor_for(group, error_pct)
    value = measure(tmp_path, cell_file(tmp_path, ideal_array(scaled=(group, factor, 1))))["ratio_error_pct"]
    assert value == pytest.approx(expected_error(group, factor), abs=2e-5)
    assert (value > 1) == (abs(error_pct) > 1)


# The bench refuses a group under 0.05 pF as missing; S1 is shrunk to either side.

@pytest.mark.parametrize("total_pf", [0.049, 0.051])
def test_smallest_group_limit(tmp_path, total_pf):
    cell = cell_file(tmp_path, ideal_array(scaled=("S1", total_pf * 1e-12 / 3 / IDEAL_UNIT, 3)))
    if total_pf < 0.05:
        refuse(tmp_path, cell, SMALL_GROUP)
    else:
        assert measure(tmp_path, cell)["c_s1_pf"] == pytest.approx(total_pf, rel=1e-4)


# broken cells: each run must fail and print no ratio_error_pct, and a group
# that is missing, open or on the wrong plate must fail on the bench's own check

SMALL_GROUP = "Error: a group reads"
GROUP_FAULTS = {f"{'c0' if group == 'C0' else 'segment_' + group.lower()}_{fault}":
                ideal_array(**{fault if fault == "missing" else "opened": group})
                for group in GROUPS.values() for fault in ("missing", "open")}
BROKEN = {
    **{case: (cell, SMALL_GROUP) for case, cell in GROUP_FAULTS.items()},
    "plate_port_missing": (ideal_array(ports=PORTS.replace(" PI", "")), None),
    "segments_on_p0": (ideal_array(segment_plate="P0"), SMALL_GROUP),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_cell_fails(tmp_path, case):
    cell, message = BROKEN[case]
    refuse(tmp_path, cell_file(tmp_path, cell), message)


def test_missing_cell_file_fails(tmp_path):
    refuse(tmp_path, tmp_path / "absent.spice")


# the generated netlist of the listed cell, which make writes before the tests

def test_generated_cell(shared_run):
    cell = ROOT / "build" / "spice" / f"{CELL}.spice"
    assert cell.is_file(), f"{cell} is missing: run make first"
    values = shared_run("mim_generated", lambda folder: measure(folder, cell, "tt"))
    unit = unit_capacitance("tt")
    for name, count in pattern_units().items():
        assert values[f"c_{name.lower()}_pf"] == pytest.approx(1e12 * count * unit, rel=1e-3)
    assert values["ratio_error_pct"] < 1e-3

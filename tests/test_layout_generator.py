"""Argument checks, matching patterns and netlists of the layout generators."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "layout" / "trevet.tcl"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"

COLUMN_N = "device nfet_01v8 w 5 l 10 nin 2 ratio 1 wc 5 lc 1 pattern cc"


def tcl(script):
    """Runs a script in tclsh with the library loaded; returns (ok, output)."""
    tclsh = shutil.which("tclsh")
    assert tclsh, "tclsh is not on PATH"
    text = (f"source {{{LIBRARY}}}\n"
            f"if {{[catch {{{script}}} message]}} {{puts stderr $message; exit 1}}\n")
    result = subprocess.run([tclsh], input=text, capture_output=True, text=True, timeout=60)
    return result.returncode == 0, result.stdout + result.stderr


def check(parameters):
    return tcl(f"puts [trevet::cascode_mirror_check {{{parameters}}}]")


def with_value(key, value, base=COLUMN_N):
    fields = base.split()
    pairs = dict(zip(fields[0::2], fields[1::2]))
    pairs[key] = value
    return " ".join(f"{k} {v}" for k, v in pairs.items())


# argument limits: just inside passes, just past fails with a clear message

@pytest.mark.parametrize("key, inside, past, words", [
    ("w", "0.84", "0.83", "under the nfet_01v8 minimum"),
    ("wc", "0.84", "0.83", "under the nfet_01v8 minimum"),
    ("lc", "0.15", "0.145", "under the nfet_01v8 minimum"),
    ("lc", "9.705", "9.71", "does not fit over a main unit"),
])
def test_size_limits(key, inside, past, words):
    ok, output = check(with_value(key, inside))
    assert ok, output
    ok, output = check(with_value(key, past))
    assert not ok
    assert words in output


def test_main_length_limits():
    # the cascode island must fit over its main unit, so l is at least lc + 0.295
    short = with_value("lc", "0.15")
    assert check(with_value("l", "0.445", short))[0]
    ok, output = check(with_value("l", "0.44", short))
    assert not ok and "does not fit over a main unit" in output
    ok, output = check(with_value("l", "0.145", short))
    assert not ok and "l 0.145 is under the nfet_01v8 minimum" in output


def test_lvt_pfet_length_limit():
    base = "device pfet_01v8_lvt w 25 l 7 nin 2 ratio 1 wc 25 lc 1 pattern cc"
    assert check(with_value("lc", "0.35", base))[0]
    ok, output = check(with_value("lc", "0.345", base))
    assert not ok and "pfet_01v8_lvt minimum of 0.35" in output


def test_row_length_limit():
    # a unit of l 10 is 2 (0.29 + 10) = 20.58 um wide; 19 units fit in 400 um, 20 do not
    assert check(with_value("ratio", "18", with_value("nin", "1", with_value("pattern", "id"))))[0]
    ok, output = check(with_value("ratio", "19", with_value("nin", "1", with_value("pattern", "id"))))
    assert not ok and "400 um" in output


@pytest.mark.parametrize("parameters, words", [
    (with_value("device", "nfet_nokit"), "unknown device 'nfet_nokit'"),
    (with_value("w", "abc"), "not a positive number"),
    (with_value("w", "-5"), "not a positive number"),
    (with_value("nin", "1.5"), "not a positive integer"),
    (with_value("ratio", "0"), "not a positive integer"),
    (with_value("pattern", "abab"), "neither cc"),
    (with_value("nin", "1"), "both odd"),
    (with_value("w", "5.003"), "0.005 um grid"),
    (COLUMN_N + " spare 1", "unknown cascode mirror parameter 'spare'"),
    ("device nfet_01v8 w", "name and value pairs"),
])
def test_bad_arguments(parameters, words):
    ok, output = check(parameters)
    assert not ok
    assert words in output


def test_guard_ring_arguments():
    ok, output = tcl("trevet::guard_ring_check nokit 0 0 5 5 0.41")
    assert not ok and "unknown guard ring type" in output
    ok, output = tcl("trevet::guard_ring_check psub 0 0 5 5 0.40")
    assert not ok and "under the minimum" in output
    ok, output = tcl("trevet::guard_ring_check nwell 0 0 5 x 0.41")
    assert not ok and "not a number" in output
    assert tcl("trevet::guard_ring_check nwell 0 0 5 5 0.41")[0]


# matching patterns

def pattern(parameters):
    ok, output = tcl(f"puts [trevet::cascode_mirror_pattern {{{parameters}}}]")
    assert ok, output
    return output.split()


def centroid(units, letter):
    places = [i for i, unit in enumerate(units) if unit == letter]
    return sum(places) / len(places)


@pytest.mark.parametrize("nin, ratio", [(2, 1), (1, 2), (2, 2), (4, 1), (2, 3), (3, 2)])
def test_common_centroid(nin, ratio):
    units = pattern(with_value("ratio", str(ratio), with_value("nin", str(nin))))
    assert units.count("A") == nin
    assert units.count("B") == nin * ratio
    assert units == units[::-1]
    assert centroid(units, "A") == pytest.approx(centroid(units, "B"))


@pytest.mark.parametrize("nin, ratio", [(1, 1), (1, 3), (2, 1), (3, 1)])
def test_interdigitated(nin, ratio):
    units = pattern(with_value("pattern", "id", with_value("ratio", str(ratio), with_value("nin", str(nin)))))
    assert units.count("A") == nin
    assert units.count("B") == nin * ratio
    # no run of the minority device
    minority = "A" if nin <= nin * ratio else "B"
    assert minority * 2 not in "".join(units)


# netlist written from the same arguments

def test_netlist_devices():
    ok, output = tcl(f"puts [trevet::cascode_mirror_netlist mirror {{{with_value('ratio', '2', with_value('pattern', 'id'))}}}]")
    assert ok, output
    lines = output.splitlines()
    assert ".subckt mirror IN OUT G CG VSS" in lines
    mains = [line for line in lines if line.startswith("XM")]
    cascodes = [line for line in lines if line.startswith("XC")]
    # two fingers a unit, each its own device
    assert len(mains) == 12 and len(cascodes) == 12
    assert sum(" IN CG " in line for line in cascodes) == 4
    assert sum(" OUT CG " in line for line in cascodes) == 8
    for line in mains:
        assert re.search(r"\bG VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=2.5$", line), line
    ok, output = tcl("puts [trevet::cascode_mirror_netlist mirror {device pfet_01v8_lvt w 25 l 7 wc 25 lc 1}]")
    assert ok and ".subckt mirror IN OUT G CG VDD" in output
    assert "sky130_fd_pr__pfet_01v8_lvt L=7 W=12.5\n" in output


# a bad cell stops the build and writes no file

def test_build_writes_nothing_for_a_bad_cell(tmp_path):
    magic = shutil.which("magic")
    assert magic, "magic is not on PATH"
    assert MAGICRC.is_file(), f"missing {MAGICRC}"
    cells = tmp_path / "cells.tcl"
    cells.write_text("set trevet_cells {\n"
                     "    bad_mirror cascode_mirror {device nfet_01v8 w 0.5 l 1}\n"
                     "}\n")
    environment = dict(os.environ, TREVET_OUT=str(tmp_path / "out"), TREVET_CELLS_FILE=str(cells))
    result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(MAGICRC),
                             str(ROOT / "layout" / "build.tcl")],
                            cwd=tmp_path, env=environment, capture_output=True, text=True,
                            timeout=120, stdin=subprocess.DEVNULL)
    assert result.returncode != 0
    assert "bad_mirror: trevet: cascode mirror w 0.5 gives fingers of 0.25 um" in result.stderr
    written = [path for path in (tmp_path / "out").rglob("*") if path.is_file()]
    assert written == []

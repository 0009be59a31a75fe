"""Statistics, log reading and argument checks of the mismatch seed study, on the mirror and pair benches."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
STUDY = ROOT / "doc" / "studies" / "mismatch_seeds.tcl"
NETLISTER = ROOT / "layout" / "netlist.tcl"
CELLS = ("trevet_mirror_n_col", "trevet_mirror_p_col")
MODELS = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

GOOD_LOG = "No. of Data Rows : 1\nratio_pct = -0.402697\nratio_p_pct = 0.181242\n"


def tclsh():
    executable = shutil.which("tclsh")
    assert executable, "tclsh is not on PATH"
    return executable


def tcl(script, bench="cascode_mirror_mc"):
    """Runs a script in tclsh with the study loaded for a bench; returns (ok, output)."""
    text = (f"source {{{STUDY}}}\nmismatch_seeds::use_bench {bench}\n"
            f"if {{[catch {{{script}}} message]}} {{puts stderr $message; exit 1}}\n")
    result = subprocess.run([tclsh()], input=text, capture_output=True, text=True, timeout=60)
    return result.returncode == 0, result.stdout + result.stderr


def statistics(values, block):
    ok, output = tcl(f"puts [mismatch_seeds::statistics {{{' '.join(map(str, values))}}} {block}]")
    assert ok, output
    fields = output.split()
    found = dict(zip(fields[0:6:2], map(float, fields[1:6:2])))
    found["blocks"] = [float(value) for value in re.search(r"blocks \{?([^}]*)\}?", output).group(1).split()]
    return found


def study(*arguments, cwd=ROOT):
    return subprocess.run([tclsh(), str(STUDY), *map(str, arguments)], cwd=cwd, capture_output=True,
                          text=True, timeout=120)


# statistics against a hand calculation

# mean 3.5, squares 6.25 + 2.25 + 0.25 + 12.25 = 21 over n - 1 = 3; a seed after the last whole block is left out
@pytest.mark.parametrize("values, block, blocks", [
    ([1, 2, 4, 7], 2, [math.sqrt(0.5), math.sqrt(4.5)]),
    ([7, 1, 4, 2], 3, [3.0]),
])
def test_statistics_by_hand(values, block, blocks):
    found = statistics(values, block)
    assert found["count"] == 4
    assert found["mean"] == pytest.approx(3.5)
    assert found["sigma"] == pytest.approx(math.sqrt(7))
    assert found["blocks"] == pytest.approx(blocks)


@pytest.mark.parametrize("values", ["", "0.3"])
def test_statistics_need_two_values(values):
    ok, output = tcl(f"mismatch_seeds::statistics {{{values}}}")
    assert not ok and "at least two values" in output


# ngspice log reading

def test_log_reads_both_figures():
    ok, output = tcl(f"puts [mismatch_seeds::read_log {{{GOOD_LOG}}}]")
    assert ok, output
    assert output.split() == ["ratio_pct", "-0.402697", "ratio_p_pct", "0.181242"]


@pytest.mark.parametrize("log, words", [
    (GOOD_LOG.replace("-0.402697", "-0.40x2697"), "not a number"),
    (GOOD_LOG.replace("0.181242", "nan"), "not a number"),
    (GOOD_LOG.replace("ratio_p_pct = 0.181242\n", ""), "found it 0 times"),
    (GOOD_LOG + "ratio_pct = 0.1\n", "found it 2 times"),
    ("Error: IN left VCM by 0.2 V (NMOS) and 0 V (PMOS)\n" + GOOD_LOG, "ngspice reported"),
    (GOOD_LOG.replace("No. of", "doAnalyses: TRAN:  Timestep too small\nNo. of"), "ngspice reported"),
])
def test_garbled_log_fails(log, words):
    ok, output = tcl(f"mismatch_seeds::read_log {{{log}}}")
    assert not ok and words in output


# arguments

def test_missing_netlist_fails(tmp_path):
    missing = tmp_path / "trevet_mirror_n_col.spice"
    result = study("-out", tmp_path / "runs", 1, 2, missing)
    assert result.returncode != 0
    assert f"no netlist at {missing}" in result.stderr
    assert not (tmp_path / "runs").exists()


def test_netlist_without_both_cells_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt {CELLS[0]} IN OUT G CG VSS\n.ends\n")
    result = study("-out", tmp_path / "runs", 1, 2, netlist)
    assert result.returncode != 0 and f"no subcircuit {CELLS[1]}" in result.stderr


# two seeds on the schematic netlists, about 7 s

def test_two_seeds(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert MODELS.is_file(), f"no sky130 model library at {MODELS}"
    netlists = tmp_path / "spice"
    result = subprocess.run([tclsh(), str(NETLISTER), str(netlists), *CELLS], cwd=ROOT, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    result = study("-out", tmp_path / "runs", 1, 2, *(netlists / f"{cell}.spice" for cell in CELLS))
    assert result.returncode == 0, result.stderr
    for figure in ("ratio_pct", "ratio_p_pct"):
        assert re.search(rf"^{figure} sigma \d+\.\d{{4}} mean -?\d+\.\d{{4}} over 2 seeds$", result.stdout, re.M)
    samples = (tmp_path / "runs" / "samples.csv").read_text().splitlines()
    assert samples[0] == "seed,ratio_pct,ratio_p_pct" and len(samples) == 3


# the pair bench

def test_unknown_bench_fails(tmp_path):
    result = study("-bench", "nokit_mc", "-out", tmp_path / "runs", 1, 2, tmp_path / "pair.spice")
    assert result.returncode != 0
    assert "unknown bench 'nokit_mc' (known: cascode_mirror_mc, pair_mc)" in result.stderr


def test_pair_log_reads_its_figure():
    ok, output = tcl("puts [mismatch_seeds::read_log {No. of Data Rows : 1\noffset_mv = -0.356215\n}]", "pair_mc")
    assert ok and output.split() == ["offset_mv", "-0.356215"], output
    ok, output = tcl(f"mismatch_seeds::read_log {{{GOOD_LOG}}}", "pair_mc")
    assert not ok and "expected offset_mv once, found it 0 times" in output


def test_pair_netlist_without_the_pair_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt {CELLS[0]} IN OUT G CG VSS\n.ends\n")
    result = study("-bench", "pair_mc", "-out", tmp_path / "runs", 1, 2, netlist)
    assert result.returncode != 0 and "no subcircuit trevet_pair_col" in result.stderr


def test_two_pair_seeds(tmp_path):
    netlists = tmp_path / "spice"
    result = subprocess.run([tclsh(), str(NETLISTER), str(netlists), "trevet_pair_col"], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    result = study("-bench", "pair_mc", "-out", tmp_path / "runs", 1, 2, netlists / "trevet_pair_col.spice")
    assert result.returncode == 0, result.stderr
    assert re.search(r"^offset_mv sigma \d+\.\d{4} mean -?\d+\.\d{4} over 2 seeds$", result.stdout, re.M)
    samples = (tmp_path / "runs" / "samples.csv").read_text().splitlines()
    assert samples[0] == "seed,offset_mv" and len(samples) == 3

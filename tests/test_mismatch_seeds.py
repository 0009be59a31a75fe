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
CASES = ROOT / "tests" / "cases"
CELLS = ("trevet_mirror_n_col", "trevet_mirror_p_col")
MODELS = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

# the bench, its cells and stored seed log
BENCHES = {
    "cascode_mirror_mc": (CELLS, CASES / "seeds_mirror_seed_11.txt"),
    "pair_mc": (("trevet_pair_col",), CASES / "seeds_pair_seed_11.txt"),
}
# The mirror bench tests compare seed 11 of the mirror run with device currents.
SEEDS = (11, 12)
MIRROR_LOG = BENCHES["cascode_mirror_mc"][1].read_text()
PAIR_LOG = BENCHES["pair_mc"][1].read_text()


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


def assert_reads_like_stored(found, bench):
    """The live seed 11 log reads as the stored one does: the same figures, each on a line of its own."""
    live, stored = found["logs"][SEEDS[0]], BENCHES[bench][1].read_text()
    shapes = []
    for text in (live, stored):
        ok, output = tcl(f"puts [dict keys [mismatch_seeds::read_log {{{text}}}]]", bench)
        assert ok, output
        lines = re.findall(r"(?m)^(\w+) = [-+]?[\d.]+(?:e[-+]?\d+)?$", text)
        shapes.append((output.split(), lines))
    assert shapes[0] == shapes[1], f"live {shapes[0]}, stored {shapes[1]}"


def seed_study(shared_run, bench):
    """The study over SEEDS on freshly generated netlists of the bench's cells, run once a session.
    One ngspice at a time, as pytest already runs two workers."""

    def make(folder):
        cells = BENCHES[bench][0]
        netlists = folder / "spice"
        made = subprocess.run([tclsh(), str(NETLISTER), str(netlists), *cells], cwd=ROOT, capture_output=True,
                              text=True, timeout=60)
        found = {"netlister": (made.returncode, made.stderr),
                 "netlists": [netlists / f"{cell}.spice" for cell in cells]}
        if made.returncode != 0:
            return found
        runs = folder / "runs"
        result = study("-bench", bench, "-workers", 1, "-out", runs, *SEEDS, *found["netlists"])
        found.update(status=result.returncode, stdout=result.stdout, stderr=result.stderr,
                     logs={seed: (runs / "worker_1" / f"seed_{seed}.log").read_text() for seed in SEEDS
                           if (runs / "worker_1" / f"seed_{seed}.log").is_file()})
        samples = runs / "samples.csv"
        found["samples"] = samples.read_text().splitlines() if samples.is_file() else []
        return found

    found = shared_run(f"seeds_{bench}", make)
    assert found["netlister"][0] == 0, found["netlister"][1]
    return found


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


# ngspice log reading, on logs the study wrote

@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_stored_logs_name_their_command(bench):
    first = BENCHES[bench][1].read_text().splitlines()[0]
    assert first.startswith("* seed 11 log, written by: tclsh doc/studies/mismatch_seeds.tcl "), first
    assert " -workers 1 -out build/studies/" in first and " 11 12 " in first
    assert all(f"build/spice/{cell}.spice" in first for cell in BENCHES[bench][0])


def test_log_reads_both_figures():
    ok, output = tcl(f"puts [mismatch_seeds::read_log {{{MIRROR_LOG}}}]")
    assert ok, output
    assert output.split() == ["ratio_pct", "0.0107117", "ratio_p_pct", "-0.176342"]


@pytest.mark.parametrize("log, words", [
    (MIRROR_LOG.replace("ratio_pct = 0.0107117", "ratio_pct = 0.01x07117"), "not a number"),
    (MIRROR_LOG.replace("ratio_p_pct = -0.176342", "ratio_p_pct = nan"), "not a number"),
    (MIRROR_LOG.replace("ratio_p_pct = -0.176342\n", ""), "found it 0 times"),
    (MIRROR_LOG + "ratio_pct = 0.1\n", "found it 2 times"),
    ("Error: IN left VCM by 0.2 V (NMOS) and 0 V (PMOS)\n" + MIRROR_LOG, "ngspice reported"),
    (MIRROR_LOG.replace("No. of", "doAnalyses: TRAN:  Timestep too small\nNo. of"), "ngspice reported"),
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


# the pair bench

def test_unknown_bench_fails(tmp_path):
    result = study("-bench", "nokit_mc", "-out", tmp_path / "runs", 1, 2, tmp_path / "pair.spice")
    assert result.returncode != 0
    assert "unknown bench 'nokit_mc' (known: cascode_mirror_mc, pair_mc)" in result.stderr


def test_pair_log_reads_its_figure():
    ok, output = tcl(f"puts [mismatch_seeds::read_log {{{PAIR_LOG}}}]", "pair_mc")
    assert ok and output.split() == ["offset_mv", "0.263107"], output
    ok, output = tcl(f"mismatch_seeds::read_log {{{MIRROR_LOG}}}", "pair_mc")
    assert not ok and "expected offset_mv once, found it 0 times" in output


def test_pair_netlist_without_the_pair_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt {CELLS[0]} IN OUT G CG VSS\n.ends\n")
    result = study("-bench", "pair_mc", "-out", tmp_path / "runs", 1, 2, netlist)
    assert result.returncode != 0 and "no subcircuit trevet_pair_col" in result.stderr


def test_two_pair_seeds(shared_run):
    found = seed_study(shared_run, "pair_mc")
    assert found["status"] == 0, found["stderr"]
    assert re.search(r"^offset_mv sigma \d+\.\d{4} mean -?\d+\.\d{4} over 2 seeds$", found["stdout"], re.M)
    samples = found["samples"]
    assert samples[0] == "seed,offset_mv" and len(samples) == 3
    assert_reads_like_stored(found, "pair_mc")


# Two seeds on the schematic netlists, whose live log must read as the stored one does.
# The mirror bench tests share this run, and it comes last so that a worker running
# those tests has usually finished it before this one asks.

def test_two_seeds(shared_run):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert MODELS.is_file(), f"no sky130 model library at {MODELS}"
    found = seed_study(shared_run, "cascode_mirror_mc")
    assert found["status"] == 0, found["stderr"]
    for figure in ("ratio_pct", "ratio_p_pct"):
        assert re.search(rf"^{figure} sigma \d+\.\d{{4}} mean -?\d+\.\d{{4}} over 2 seeds$", found["stdout"], re.M)
    samples = found["samples"]
    assert samples[0] == "seed,ratio_pct,ratio_p_pct" and len(samples) == 3
    assert_reads_like_stored(found, "cascode_mirror_mc")

"""Statistics, log reading, deck making and argument checks of the pair offset seed study."""

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import pytest

from test_pair_bench import SIZE, device_pair

ROOT = Path(__file__).resolve().parents[1]
STUDY = ROOT / "doc" / "studies" / "pair" / "offset_seeds.py"


@pytest.fixture(scope="module")
def study():
    spec = importlib.util.spec_from_file_location("offset_seeds", STUDY)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run(*arguments):
    return subprocess.run([sys.executable, str(STUDY), *map(str, arguments)], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)


# mean 3.5, squares 6.25 + 2.25 + 0.25 + 12.25 = 21 over n - 1 = 3
def test_spread_by_hand(study):
    sigma, mean = study.spread([1, 2, 4, 7])
    assert mean == pytest.approx(3.5)
    assert sigma == pytest.approx(math.sqrt(7))


def test_log_gives_its_figure(study):
    assert study.read_log("No. of Data Rows : 1\noffset_mv = -0.356215\nngspice-45 done\n") == -0.356215


@pytest.mark.parametrize("log, words", [
    ("offset_mv = 0.1\noffset_mv = 0.2\n", "found it 2 times"),
    ("No. of Data Rows : 1\n", "found it 0 times"),
    ("offset_mv = nan\n", "not a number"),
    ("Error: the balance did not converge\noffset_mv = 0.1\n", "ngspice reported"),
])
def test_bad_log_is_refused(study, log, words):
    with pytest.raises(ValueError, match=words):
        study.read_log(log)


def test_deck_takes_seed_library_and_netlist(study):
    deck = study.seed_deck(study.BENCH.read_text(), "/cells/pair.spice", "/kit/sky130.lib.spice", 17)
    lines = deck.splitlines()
    assert lines[0] == study.BENCH.read_text().splitlines()[0]
    assert '.lib "/kit/sky130.lib.spice" tt_mm' in lines
    assert ".option seed=17" in lines
    assert [line for line in lines if line.lower().startswith(".include")] == ['.include "/cells/pair.spice"']


@pytest.mark.parametrize("arguments, words", [
    ((5, 5), "FIRST must be at least 1"),
    ((0, 30), "FIRST must be at least 1"),
    ((1, 30, "--workers", 4), "--workers must be 1 to 3"),
])
def test_bad_arguments_are_refused(tmp_path, arguments, words):
    netlist = tmp_path / "pair.spice"
    netlist.write_text(".subckt trevet_pair_col DA DB GA GB S VSS VDD\n.ends trevet_pair_col\n")
    first, last, *options = arguments
    done = run(first, last, netlist, *options, "--out", tmp_path / "out")
    assert done.returncode != 0 and words in done.stderr


def test_netlist_without_the_pair_is_refused(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt trevet_mirror_n_col IN OUT G CG VSS\n.ends trevet_mirror_n_col\n")
    done = run(1, 30, netlist, "--out", tmp_path / "out")
    assert done.returncode != 0 and "no subcircuit trevet_pair_col" in done.stderr
    assert not (tmp_path / "out").exists()


def test_three_seeds_on_a_device_stand_in(tmp_path):
    netlist = tmp_path / "pair.spice"
    netlist.write_text(device_pair(*SIZE))
    done = run(1, 3, netlist, "--workers", 3, "--out", tmp_path / "out")
    assert done.returncode == 0, done.stdout + done.stderr
    rows = (tmp_path / "out" / "samples.csv").read_text().splitlines()
    assert rows[0] == "seed,offset_mv" and [row.split(",")[0] for row in rows[1:]] == ["1", "2", "3"]
    values = [float(row.split(",")[1]) for row in rows[1:]]
    assert len(set(values)) == 3 and all(abs(value) < 10 for value in values)
    assert "offset_mv sigma" in done.stdout and "over seeds 1 to 3" in done.stdout

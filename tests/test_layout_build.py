"""The layout build in Magic, the netlist script and the build log check."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
CASES = ROOT / "tests" / "cases"
GOOD = "device nfet_01v8 w 1 l 0.15 wc 1 lc 0.15 nin 1 ratio 1 pattern id"


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def cell_list(folder, cells, generators=""):
    listing = folder / "cells.tcl"
    listing.write_text(generators + "set trevet_cells {\n"
                       + "".join(f"    {{{n}}} {{{g}}} {{{p}}}\n" for n, g, p in cells) + "}\n")
    return listing


def magic_build(folder, cells, only=None, generators="", script=ROOT / "layout" / "build.tcl"):
    """Builds the cells of a list written here; returns the result and the files written."""
    assert MAGICRC.is_file(), f"missing {MAGICRC}"
    listing = cell_list(folder, cells, generators)
    environment = dict(os.environ, TREVET_OUT=str(folder / "out"), TREVET_CELLS_FILE=str(listing))
    environment.pop("TREVET_CELLS", None)
    if only is not None:
        environment["TREVET_CELLS"] = only
    result = subprocess.run([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                            cwd=folder, env=environment, capture_output=True, text=True,
                            timeout=300, stdin=subprocess.DEVNULL)
    return result


def written(folder):
    return sorted(p.relative_to(folder).as_posix() for p in (folder / "out").rglob("*") if p.is_file())


# a cell that the check refuses stops the build before anything is drawn

@pytest.mark.parametrize("name, parameters, words", [
    ("bad_mirror", "device nfet_01v8 w 0.5 l 1", "bad_mirror: trevet: cascode mirror w 0.5 gives fingers of 0.25 um"),
    ("bad_mirror", GOOD + " w 2", "bad_mirror: trevet: cascode mirror parameter 'w' is given twice"),
    ("bad_mirror", GOOD.replace("w 1", "w Inf"), "bad_mirror: trevet: cascode mirror w 'Inf' is not a number"),
    ("bad mirror", GOOD, "trevet: cell name 'bad mirror' must be"),
    ("bad;mirror", GOOD, "trevet: cell name 'bad;mirror' must be"),
    ("", GOOD, "trevet: cell name '' must be"),
])
def test_build_writes_nothing_for_a_bad_cell(tmp_path, name, parameters, words):
    # a good cell first: nothing at all is drawn once any cell is refused
    result = magic_build(tmp_path, [("good_mirror", "cascode_mirror", GOOD), (name, "cascode_mirror", parameters)])
    assert result.returncode != 0, result.stdout
    assert words in result.stderr, result.stderr
    assert written(tmp_path) == []


def test_build_removes_old_outputs(tmp_path):
    for sub in ("gds", "mag"):
        (tmp_path / "out" / sub).mkdir(parents=True)
    for stale in ("gds/good_mirror.gds", "mag/good_mirror.mag", "gds/bad_mirror.gds", "mag/bad_mirror.mag"):
        (tmp_path / "out" / stale).write_text("stale\n")
    (tmp_path / "out" / "gds" / "other_cell.gds").write_text("not ours\n")
    result = magic_build(tmp_path, [("good_mirror", "cascode_mirror", GOOD),
                                    ("bad_mirror", "cascode_mirror", "device nfet_01v8 w 0.5")])
    assert result.returncode != 0
    assert written(tmp_path) == ["out/gds/other_cell.gds"]


# A mirror whose draw fails once the whole cell is drawn. Its check is the
# mirror's own, so the build cannot refuse it before drawing.
BROKEN = """
proc trevet::broken_defaults {} {trevet::cascode_mirror_defaults}
proc trevet::broken_check {parameters} {trevet::cascode_mirror_check $parameters}
proc trevet::broken_netlist {name parameters} {trevet::cascode_mirror_netlist $name $parameters}
proc trevet::broken_draw {parameters} {
    trevet::cascode_mirror_draw $parameters
    error "planted draw error"
}
"""


def test_build_removes_its_cells_after_a_failed_draw(tmp_path):
    (tmp_path / "out" / "gds").mkdir(parents=True)
    (tmp_path / "out" / "gds" / "other_cell.gds").write_text("not ours\n")
    cells = [("first_mirror", "cascode_mirror", GOOD), ("second_mirror", "cascode_mirror", GOOD),
             ("broken_mirror", "broken", GOOD)]
    result = magic_build(tmp_path, cells, generators=BROKEN)
    assert result.returncode != 0
    assert "broken_mirror: draw failed: planted draw error" in result.stderr, result.stderr
    assert "trevet build: second_mirror written" in result.stdout, result.stdout
    assert written(tmp_path) == ["out/gds/other_cell.gds"]


def faulty_layout(tmp_path, fault):
    """A copy of layout/ with a planted fault applied."""
    patch = ROOT / "tests" / "faults" / fault
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "layout", tree / "layout")
    applied = subprocess.run([tool("patch"), "-p1", "-i", str(patch)], cwd=tree, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return tree / "layout"


def test_build_removes_a_cell_whose_gds_write_fails(tmp_path):
    # The last cell's .mag is saved and its GDS write fails. The build checks
    # the .mag before the GDS, so the message on the GDS shows that the .mag
    # was on disk when the build stopped.
    layout = faulty_layout(tmp_path, "gds_write_fails_in_last_cell.patch")
    run = tmp_path / "run"
    (run / "out" / "gds").mkdir(parents=True)
    (run / "out" / "gds" / "other_cell.gds").write_text("not ours\n")
    cells = [("first_mirror", "cascode_mirror", GOOD), ("last_mirror", "cascode_mirror", GOOD)]
    result = magic_build(run, cells, script=layout / "build.tcl")
    assert result.returncode != 0
    assert "trevet build: first_mirror written" in result.stdout, result.stdout
    assert "Cannot open ../no_such_folder/last_mirror.gds" in result.stdout + result.stderr
    assert "last_mirror: Magic wrote no last_mirror.gds" in result.stderr, result.stderr
    assert written(run) == ["out/gds/other_cell.gds"]


@pytest.mark.parametrize("generator", ["no_such_generator", "cascode", "pa*", "half"])
def test_build_refuses_an_unknown_generator(tmp_path, generator):
    # half has a check and a netlist but no draw; pa* must not match pair as a pattern
    half = "proc trevet::half_check {parameters} {}\nproc trevet::half_netlist {name parameters} {}\n"
    cells = [("good_mirror", "cascode_mirror", GOOD), ("odd_mirror", generator, GOOD)]
    result = magic_build(tmp_path, cells, generators=half)
    assert result.returncode != 0
    assert f"trevet: cell odd_mirror has no generator '{generator}'" in result.stderr, result.stderr
    assert "invalid command name" not in result.stderr
    assert written(tmp_path) == []


def test_build_of_any_cell_name(tmp_path):
    # no name pattern is assumed: the log check reads every line instead
    result = magic_build(tmp_path, [("plain_mirror", "cascode_mirror", GOOD)])
    assert result.returncode == 0, result.stdout + result.stderr
    assert written(tmp_path) == ["out/gds/plain_mirror.gds", "out/mag/plain_mirror.mag"]
    log = tmp_path / "layout.log"
    log.write_text(result.stdout + result.stderr)
    assert check_log(log).returncode == 0


def test_build_of_a_subset(tmp_path):
    cells = [("first_mirror", "cascode_mirror", GOOD), ("second_mirror", "cascode_mirror", GOOD)]
    result = magic_build(tmp_path, cells, only="second_mirror")
    assert result.returncode == 0, result.stdout + result.stderr
    assert written(tmp_path) == ["out/gds/second_mirror.gds", "out/mag/second_mirror.mag"]


def test_build_of_an_unknown_subset_fails(tmp_path):
    # a misspelt name would otherwise build nothing and report success
    cells = [("first_mirror", "cascode_mirror", GOOD)]
    result = magic_build(tmp_path, cells, only="first_mirror frist_mirror")
    assert result.returncode != 0
    assert "trevet: no cell 'frist_mirror' in the cell list" in result.stderr
    assert written(tmp_path) == []


# the netlist script

def netlist(folder, *cells, listing=None):
    environment = dict(os.environ)
    environment.pop("TREVET_CELLS_FILE", None)
    if listing is not None:
        environment["TREVET_CELLS_FILE"] = str(listing)
    return subprocess.run([tool("tclsh"), str(ROOT / "layout" / "netlist.tcl"), str(folder), *cells],
                          env=environment, capture_output=True, text=True, timeout=60)


def test_netlist_of_an_unknown_cell_fails(tmp_path):
    (tmp_path / "trevet_mirror_nokit.spice").write_text("stale\n")
    result = netlist(tmp_path, "trevet_mirror_nokit")
    assert result.returncode != 0
    assert "no cell 'trevet_mirror_nokit'" in result.stderr


def test_netlist_replaces_an_old_file(tmp_path):
    (tmp_path / "trevet_mirror_n_col.spice").write_text("stale\n")
    result = netlist(tmp_path, "trevet_mirror_n_col")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "trevet_mirror_n_col.spice").read_text()
    assert text.startswith("* trevet cascode mirror") and ".ends trevet_mirror_n_col" in text
    assert sorted(p.name for p in tmp_path.iterdir()) == ["trevet_mirror_n_col.spice"]


@pytest.mark.parametrize("cells", [(), ("only_here_mirror",)])
def test_netlist_reads_the_cell_list_of_the_build(tmp_path, cells):
    listing = cell_list(tmp_path, [("only_here_mirror", "cascode_mirror", GOOD)])
    result = netlist(tmp_path / "spice", *cells, listing=listing)
    assert result.returncode == 0, result.stderr
    assert sorted(p.name for p in (tmp_path / "spice").iterdir()) == ["only_here_mirror.spice"]
    assert ".ends only_here_mirror" in (tmp_path / "spice" / "only_here_mirror.spice").read_text()


def test_netlist_of_a_cell_outside_the_list_file_fails(tmp_path):
    listing = cell_list(tmp_path, [("only_here_mirror", "cascode_mirror", GOOD)])
    result = netlist(tmp_path / "spice", "trevet_mirror_n_col", listing=listing)
    assert result.returncode != 0
    assert "trevet: no cell 'trevet_mirror_n_col' in the cell list" in result.stderr
    assert not (tmp_path / "spice").exists()


@pytest.mark.parametrize("cells", [(), ("good_mirror",)])
@pytest.mark.parametrize("generator", ["no_such_generator", "pa*"])
def test_netlist_refuses_an_unknown_generator(tmp_path, cells, generator):
    # the whole list is checked, even when only a good cell is asked for
    listing = cell_list(tmp_path, [("good_mirror", "cascode_mirror", GOOD), ("odd_mirror", generator, GOOD)])
    result = netlist(tmp_path / "spice", *cells, listing=listing)
    assert result.returncode != 0
    assert f"trevet: cell odd_mirror has no generator '{generator}'" in result.stderr, result.stderr
    assert "invalid command name" not in result.stderr
    assert not (tmp_path / "spice").exists()


def test_missing_cell_list_file_stops_every_script(tmp_path):
    missing = tmp_path / "none.tcl"
    environment = dict(os.environ, TREVET_CELLS_FILE=str(missing))
    listed = subprocess.run([tool("tclsh"), str(ROOT / "layout" / "list_cells.tcl")], env=environment,
                            capture_output=True, text=True, timeout=60)
    assert listed.returncode != 0 and listed.stdout == ""
    result = netlist(tmp_path / "spice", listing=missing)
    assert result.returncode != 0
    assert not (tmp_path / "spice").exists()
    environment["TREVET_OUT"] = str(tmp_path / "out")
    built = subprocess.run([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(MAGICRC),
                            str(ROOT / "layout" / "build.tcl")], cwd=tmp_path, env=environment,
                           capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)
    assert built.returncode != 0
    assert "layout build failed" in built.stderr
    assert not (tmp_path / "out").exists()


def test_cell_names_come_from_the_list_file(tmp_path):
    listing = cell_list(tmp_path, [("first_mirror", "cascode_mirror", GOOD), ("second_mirror", "cascode_mirror", GOOD)])
    environment = dict(os.environ, TREVET_CELLS_FILE=str(listing))
    result = subprocess.run([tool("tclsh"), str(ROOT / "layout" / "list_cells.tcl")], env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["first_mirror", "second_mirror"]


# the build log check

def check_log(path):
    return subprocess.run([tool("tclsh"), str(ROOT / "layout" / "check_log.tcl"), str(path)],
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("case, words", [
    ("build_log_clean.txt", None),
    ("build_log_bad_layer.txt", "unexpected line from Magic: Unrecognized layer: polysilicide"),
    ("build_log_bad_coordinate.txt", "unexpected line from Magic: Coordinate value cannot be parsed"),
    ("build_log_unfinished.txt", "the build did not finish"),
    ("build_log_no_script.txt", "Magic never loaded the build script"),
    ("build_log_garbled.txt", "unexpected line from Magic"),
    ("no_such_build.txt", "no build log at"),
])
def test_build_log_check(case, words):
    result = check_log(CASES / case)
    if words is None:
        assert result.returncode == 0, result.stderr
    else:
        assert result.returncode != 0
        assert words in result.stderr, result.stderr


# planted build faults, applied to a copy of the tree

def tree_copy(destination):
    files = subprocess.run(["git", "ls-files", "-co", "--exclude-standard", "-z"], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout.split("\0")
    for name in filter(None, files):
        source = ROOT / name
        if source.is_file():
            target = destination / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    return destination


def make_layout(tree, cells=None):
    environment = dict(os.environ)
    environment.pop("TREVET_CELLS", None)
    if cells is not None:
        environment["TREVET_CELLS"] = cells
    return subprocess.run([tool("make"), "layout"], cwd=tree, env=environment, capture_output=True, text=True,
                          timeout=600, stdin=subprocess.DEVNULL)


@pytest.fixture
def built_tree(tmp_path, shared_run):
    """A copy of the tree after a good `make layout`, which runs once a session."""
    def make(folder):
        tree = tree_copy(folder / "tree")
        result = make_layout(tree)
        return str(tree), result.returncode, result.stdout + result.stderr

    source, returncode, output = shared_run("layout_build_tree", make)
    assert returncode == 0, output
    # copied with the times of the files, so that make sees the build as up to date
    return shutil.copytree(source, tmp_path / "tree", symlinks=True)


# A fault in the first cell stops the run there whatever the list. The last
# cell's fault needs every other cell written first, so it builds them all.
# The unknown layer needs a run that Magic finishes, and two mirrors show it
# going on past the complaint; the Makefile must still remove every cell's
# files, those of the first build included.
@pytest.mark.parametrize("fault, words, drawn, cells", [
    ("draw_error_after_check.patch", "trevet_mirror_n_col: draw failed: planted draw error", None, None),
    ("draw_error_in_last_cell.patch", "trevet_sweep_pair_07: draw failed: planted draw error",
     "trevet build: trevet_sweep_pair_06 written", None),
    ("draw_unknown_layer.patch", "unexpected line from Magic: Unrecognized layer: polysilicide",
     "trevet build: trevet_mirror_p_col written", "trevet_mirror_n_col trevet_mirror_p_col"),
])
def test_make_fails_on_a_planted_draw_fault(built_tree, fault, words, drawn, cells):
    tree = built_tree
    assert (tree / "build" / "gds" / ".stamp").exists()
    assert list((tree / "build" / "gds").glob("*.gds"))

    patch = (ROOT / "tests" / "faults" / fault)
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    applied = subprocess.run([tool("patch"), "-p1", "-i", str(patch)], cwd=tree, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    second = make_layout(tree, cells)
    assert second.returncode != 0
    assert words in second.stdout + second.stderr
    if drawn:
        assert drawn in second.stdout
    assert not (tree / "build" / "gds" / ".stamp").exists()
    assert list((tree / "build" / "gds").glob("*.gds")) == []
    assert list((tree / "build" / "mag").glob("*.mag")) == []


# the column-size mirrors read the sizing's output

SIZING = ROOT / "sizing" / "column.params"


def list_cells(sizing):
    environment = dict(os.environ, TREVET_SIZING=str(sizing))
    return subprocess.run([tool("tclsh"), str(ROOT / "layout" / "list_cells.tcl")], env=environment,
                          capture_output=True, text=True)


def sizing_copy(tmp_path, replace=None, drop=None, extra=""):
    lines = []
    for line in SIZING.read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if words and words[0] == drop:
            continue
        if words and replace and words[0] in replace:
            line = f"{words[0]} {replace[words[0]]}"
        lines.append(line)
    path = tmp_path / "column.params"
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_mirror_cells_take_the_sizing(tmp_path):
    path = sizing_copy(tmp_path, replace={"mirror_n_l": "15"})
    environment = dict(os.environ, TREVET_SIZING=str(path))
    result = subprocess.run([tool("tclsh"), str(ROOT / "layout" / "netlist.tcl"), str(tmp_path / "spice"),
                             "trevet_mirror_n_col"], env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "spice" / "trevet_mirror_n_col.spice").read_text()
    assert " L=15 " in text and " L=20 " not in text


@pytest.mark.parametrize("case, words", [
    ({"drop": "mirror_p_wc"}, "column.params has no mirror_p_wc"),
    ({"extra": "mirror_n_w 10\n"}, "mirror_n_w is given twice"),
    ({"extra": "mirror_n_x\n"}, "expected 'name value'"),
    ({"extra": "mirror_n_x 1 2\n"}, "expected 'name value'"),
    ({"extra": "mirror_n_x {1\n"}, "expected 'name value'"),
])
def test_bad_sizing_file_stops_the_cell_list(tmp_path, case, words):
    result = list_cells(sizing_copy(tmp_path, **case))
    assert result.returncode != 0
    assert words in result.stderr


def test_bad_size_in_the_sizing_file_stops_the_netlist(tmp_path):
    path = sizing_copy(tmp_path, replace={"mirror_n_w": "ten"})
    environment = dict(os.environ, TREVET_SIZING=str(path))
    result = subprocess.run([tool("tclsh"), str(ROOT / "layout" / "netlist.tcl"), str(tmp_path / "spice"),
                             "trevet_mirror_n_col"], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "cascode mirror w 'ten' is not a number" in result.stderr


def test_missing_sizing_file_stops_the_cell_list(tmp_path):
    result = list_cells(tmp_path / "none.params")
    assert result.returncode != 0
    assert "cannot read the sizing file" in result.stderr


# the column's MiM array takes its unit from the sizing and must match its bands

def mim_column_netlist(tmp_path, **case):
    environment = dict(os.environ, TREVET_SIZING=str(sizing_copy(tmp_path, **case)))
    return subprocess.run([tool("tclsh"), str(ROOT / "layout" / "netlist.tcl"), str(tmp_path / "spice"),
                           "trevet_mim_col"], env=environment, capture_output=True, text=True)


def test_mim_column_takes_the_unit_of_the_sizing(tmp_path):
    result = mim_column_netlist(tmp_path, replace={"mim_unit_w": "8", "mim_unit_l": "12"})
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "spice" / "trevet_mim_col.spice").read_text()
    assert " W=8 L=12" in text and " W=10 " not in text


@pytest.mark.parametrize("band, units, total", [
    ("cold", "8", 9), ("cold", "10", 9), ("cool", "13", 12), ("room", "19", 20), ("hot", "30", 29),
])
def test_mim_column_must_add_up_to_the_band_table(tmp_path, band, units, total):
    result = mim_column_netlist(tmp_path, replace={f"band_{band}_cint_units": units})
    assert result.returncode != 0
    assert (f"trevet_mim_col gives the {band} band {total} units of C_int, where the sizing has {units}"
            in result.stderr)


def test_mim_column_without_a_band_in_the_sizing(tmp_path):
    result = mim_column_netlist(tmp_path, drop="band_hot_cint_units")
    assert result.returncode != 0
    assert "column.params has no band_hot_cint_units" in result.stderr


@pytest.mark.parametrize("units", ["9", "11"])
def test_mim_column_must_hold_the_sized_c0(tmp_path, units):
    result = mim_column_netlist(tmp_path, replace={"c0_units": units})
    assert result.returncode != 0
    assert f"trevet_mim_col holds 10 units of C0, where the sizing has {units}" in result.stderr


def test_mim_column_without_c0_in_the_sizing(tmp_path):
    result = mim_column_netlist(tmp_path, drop="c0_units")
    assert result.returncode != 0
    assert "column.params has no c0_units" in result.stderr

"""Dummy-ratio study of the C0 switch: its netlist, log reading, pick, plot and one real run."""

import importlib.util
import math
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "doc" / "studies" / "switch"

spec = importlib.util.spec_from_file_location("dummy_ratio", FOLDER / "dummy_ratio.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

StudyError = study.StudyError
SVG = "{http://www.w3.org/2000/svg}"


def devices(cell):
    """Instance lines of a subcircuit as (name, drain, gate, source, body, width)."""
    found = []
    for line in cell.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            assert words[5] == study.DEVICE and words[6] == "L=0.15", line
            found.append((words[0], *words[1:5], float(words[7].removeprefix("W="))))
    return found


# netlist

@pytest.mark.parametrize("ratio, scale, count, width", [
    (0.25, 1, 1, 0.5),
    (0.5, 1, 1, 1.0),
    (0.5625, 1, 1, 1.125),
    (0.75, 1, 2, 0.75),
    (1.0, 1, 2, 1.0),
    (0.125, 2, 1, 0.5),
])
def test_dummy_fingers_and_widths(ratio, scale, count, width):
    assert study.switch_scale(ratio) == scale
    found = devices(study.switch_cell(ratio, "hold", scale))
    main = [device for device in found if device[0].startswith("XM")]
    hold = [device for device in found if device[0].startswith("XH")]
    assert len(main) == 2 * scale and all(device[5] == 1.0 for device in main)
    assert len(hold) == count
    assert all(device[5] == pytest.approx(width) for device in hold)
    assert sum(device[5] for device in hold) == pytest.approx(ratio * 2 * scale)


def test_main_fingers_have_one_edge_on_each_side():
    for name, drain, gate, source, body, width in devices(study.switch_cell(0, "none", 2)):
        assert {drain, source} == {"VDD", "X"} and gate == "G" and body == "VDD", name


@pytest.mark.parametrize("side, nets", [
    ("hold", {"XH": "X"}),
    ("source", {"XS": "VDD"}),
    ("both", {"XH": "X", "XS": "VDD"}),
])
def test_dummy_terminals_sit_on_their_side(side, nets):
    found = devices(study.switch_cell(0.5, side, 1))
    for prefix, net in nets.items():
        dummies = [device for device in found if device[0].startswith(prefix)]
        assert dummies, prefix
        for name, drain, gate, source, body, width in dummies:
            assert (drain, gate, source, body) == (net, "GD", net, "VDD"), name
    assert {device[0][:2] for device in found} == {"XM", *nets}


def test_finger_just_under_the_minimum_is_refused_or_scaled():
    study.switch_cell(0.21, "hold", 1)
    with pytest.raises(StudyError, match="0.42"):
        study.switch_cell(0.205, "hold", 1)
    with pytest.raises(StudyError, match="0.42"):
        study.switch_cell(0.125, "hold", 1)
    assert study.switch_scale(0.21) == 1
    assert study.switch_scale(0.205) == 2
    assert devices(study.switch_cell(0.205, "hold", 2))[-1][5] == pytest.approx(0.82)


def test_finger_off_the_grid_is_refused():
    with pytest.raises(StudyError, match="grid"):
        study.switch_cell(0.8125, "hold", 1)


@pytest.mark.parametrize("ratio, side, scale", [
    (1.0625, "hold", 1), (-0.125, "hold", 1), (0.5, "none", 1), (0, "hold", 1), (0.5, "drain", 1),
    (0.5, "hold", 0), (0.5, "hold", 1.5),
])
def test_bad_switch_is_refused(ratio, side, scale):
    with pytest.raises(StudyError):
        study.switch_cell(ratio, side, scale)


def test_ratio_that_needs_too_large_a_switch_is_refused():
    assert study.switch_scale(0.0525) == 4
    with pytest.raises(StudyError, match="8 times"):
        study.switch_scale(0.02)


def test_every_case_of_the_sweep_is_drawable():
    found = study.cases()
    assert len(found) == len(set(found))
    for ratio, side, scale in found:
        study.switch_cell(ratio, side, scale)
    assert (0.0, "none", 1) in found and (0.5, "hold", 1) in found and (0.125, "hold", 2) in found


# decks

def test_corner_sets_its_mim_corner_and_temperature():
    library = Path("/kit/combined/sky130.lib.spice")
    assert study.corner_lines("tt_nom", library) == [f'.lib "{library}" tt', ".temp 27"]
    lines = study.corner_lines("ss_cold_low", library)
    assert lines[0].endswith(" ss") and lines[-1] == ".temp -40"
    assert lines[1].endswith('continuous/parameters_cap_high.spice"')
    assert study.corner_lines("ss_hot_high", library)[1].endswith('parameters_cap_low.spice"')
    with pytest.raises(StudyError):
        study.corner_lines("tt", library)


def test_dummy_gate_turns_in_exact_antiphase():
    deck, runs = study.corner_deck("ff_hot_low", Path("/kit/sky130.lib.spice"),
                                   switches=[(0.5, "hold", 1)], edges=(2.0,))
    assert "Vg0 g0 0 PWL(0 0 20n 0 22n 1.62)" in deck
    assert "Vgd0 gd0 0 PWL(0 1.62 20n 1.62 22n 0)" in deck
    assert "XC0 x0 vdd sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=10" in deck
    assert "let rise0 = v(x0) - v(vdd)" in deck
    assert runs == [(0.5, "hold", 1, 2.0)]


def test_scaled_switch_gets_scaled_c0():
    deck, runs = study.corner_deck("tt_nom", Path("/kit/sky130.lib.spice"),
                                   switches=[(0.125, "hold", 2)], edges=(0.5,))
    assert "XC0 x0 vdd sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=20" in deck


# logs

RUNS = [(0.0, "none", 1, 0.5), (0.5, "hold", 1, 0.5)]
LOG = """Circuit: trevet C0 switch pedestal
start_uv_0 = 6.6e-09
pedestal_uv_0 = 7.9386829999e+02
start_uv_1 = -1.2e-08
pedestal_uv_1 = -7.639618994e+00
c0_farad = 2.0604e-12
"""


def test_log_gives_rows_and_c0():
    rows, c0 = study.corner_results("tt_nom", LOG, RUNS)
    assert rows == [("tt_nom", 0.0, "none", 1, 0.5, pytest.approx(793.8683)),
                    ("tt_nom", 0.5, "hold", 1, 0.5, pytest.approx(-7.63962))]
    assert c0 == pytest.approx(2.0604e-12)


@pytest.mark.parametrize("log, words", [
    (LOG.replace("pedestal_uv_1 = -7.639618994e+00\n", ""), "no value of pedestal_uv_1"),
    (LOG.replace("c0_farad = 2.0604e-12\n", ""), "no value of c0_farad"),
    (LOG.replace("-7.639618994e+00", "-7.6396x8994e+00"), "garbled"),
    (LOG.replace("-7.639618994e+00", ""), "garbled"),
    (LOG.replace("-7.639618994e+00", "nan"), "nan"),
    (LOG + "pedestal_uv_0 = 1.0\n", "twice"),
    ("", "no value"),
])
def test_missing_or_garbled_value_raises(log, words):
    with pytest.raises(StudyError, match=words):
        study.corner_results("tt_nom", log, RUNS)


def test_closed_switch_just_off_vdd_raises():
    study.corner_results("tt_nom", LOG.replace("start_uv_1 = -1.2e-08", "start_uv_1 = -9.9"), RUNS)
    with pytest.raises(StudyError, match="from VDD"):
        study.corner_results("tt_nom", LOG.replace("start_uv_1 = -1.2e-08", "start_uv_1 = -10.1"), RUNS)


SHOWMOD = """ BSIM4v5 models (Berkeley Short Channel IGFET Model-4)
      model x1.xm1:pshort_model.3

       toxe              4.23e-09
     epsrox                   3.9
       cgso           5.24893e-11
       cgdo           5.24893e-11
"""


def test_model_values_from_showmod():
    assert study.read_model(SHOWMOD, "hand") == {"toxe": 4.23e-9, "epsrox": 3.9,
                                                 "cgso": 5.24893e-11, "cgdo": 5.24893e-11}
    with pytest.raises(StudyError, match="toxe"):
        study.read_model(SHOWMOD.replace("toxe ", "tox "), "hand")
    with pytest.raises(StudyError, match="garbled"):
        study.read_model(SHOWMOD.replace("3.9", "3.9.1"), "hand")
    with pytest.raises(StudyError, match="twice"):
        study.read_model(SHOWMOD + "       toxe              4.1e-09\n", "hand")


def test_c0_just_off_its_nominal_value_raises():
    study.check_c0(2.0699e-12)
    study.check_c0(2.0501e-12)
    for value in (2.0701e-12, 2.0499e-12, 0.206e-12, math.nan):
        with pytest.raises(StudyError, match="C0"):
            study.check_c0(value)


# hand calculation

def test_hand_deck_closes_the_bare_switch():
    deck = study.hand_deck(Path("/kit/sky130.lib.spice"))
    assert "Vg g 0 dc 0" in deck and "X1 vdd x g gd switch_none_00000_x1" in deck
    assert "let vth_on = @m.x1.xm1.msky130_fd_pr__pfet_01v8[vth]" in deck
    assert "showmod m.x1.xm1.msky130_fd_pr__pfet_01v8 : toxe epsrox cgso cgdo" in deck
    assert "XH" not in deck and "XS" not in deck


def test_hand_pedestal_arithmetic():
    values = {"vth_on": -0.7, "cgg_on": 1.2e-15}
    model = {"toxe": 4e-9, "epsrox": 3.9, "cgso": 5e-11, "cgdo": 7e-11}
    figures = study.hand_pedestal(values, model, 2e-12)
    cox = 3.9 * 8.8541878128e-12 / 4e-9
    channel = 2e-6 * 0.15e-6 * cox * (1.8 - 0.7)
    overlap = 1e-6 * 5e-11 + 1e-6 * 7e-11
    assert figures["cox"] == pytest.approx(cox)
    assert figures["overlap"] == pytest.approx(overlap)
    assert figures["pedestal_uv"] == pytest.approx(1e6 * (channel / 2 + overlap * 0.7) / 2e-12)
    assert figures["channel_uv"] + figures["overlap_uv"] == pytest.approx(figures["pedestal_uv"])
    with pytest.raises(StudyError):
        study.hand_pedestal(values, model, 0.0)


# the pick

def rows_of(values, corner="tt_nom", edge=0.5, side="hold"):
    return [(corner, ratio, side, study.switch_scale(ratio), edge, pedestal) for ratio, pedestal in values.items()]


def test_pick_takes_the_least_worst_case_in_both_orders():
    assert study.best_ratio({0.375: 120.0, 0.5: 8.0}) == 0.5
    assert study.best_ratio({0.375: 8.0, 0.5: 120.0}) == 0.375
    assert study.best_ratio({0.5: 8.0, 0.625: 7.9}) == 0.625
    assert study.best_ratio({0.5: 7.9, 0.625: 8.0}) == 0.5
    assert study.best_ratio({0.625: 8.0, 0.5: 8.0}) == 0.5
    with pytest.raises(StudyError):
        study.best_ratio({})


def test_worst_case_is_the_largest_magnitude_in_both_orders():
    for first, second in ((10.0, -30.0), (-30.0, 10.0), (30.0, -10.0), (-10.0, 30.0)):
        rows = rows_of({0.5: first}) + rows_of({0.5: second}, corner="ss_cold_low")
        assert study.worst_cases(rows) == {0.5: 30.0}
        rows = rows_of({0.5: first}) + rows_of({0.5: second}, edge=5.0)
        assert study.worst_cases(rows) == {0.5: 30.0}


def test_worst_case_spans_every_corner_and_edge():
    rows = rows_of({0.5: 20.0}) + rows_of({0.5: -900.0}, corner="ss_cold_low", edge=5.0)
    assert study.worst_cases(rows) == {0.5: 900.0}


def test_worst_case_leaves_out_what_the_column_cannot_use():
    rows = (rows_of({0.0: 500.0, 0.125: 1.0, 0.5: 20.0})
            + rows_of({0.5: 0.0}, side="both")
            + [("tt_nom", 0.25, "hold", 2, 0.5, 1.0)])
    assert study.worst_cases(rows) == {0.5: 20.0}


# outputs

def sweep_rows():
    rows = []
    for index, corner in enumerate(study.CORNERS):
        for ratio in study.RATIOS:
            rows.append((corner, ratio, "none" if ratio == 0 else "hold", study.switch_scale(ratio), 0.5,
                         (500.0 + 10 * index) * (1 - 2 * ratio)))
    return rows


def groups(tree):
    return {group.get("id"): group for group in tree.iter(f"{SVG}g")}


def vertices(group):
    """(x, y) of every vertex of the group's one path."""
    paths = group.findall(f"{SVG}path")
    assert len(paths) == 1
    numbers = [float(number) for number in re.findall(r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?", paths[0].get("d"))]
    return list(zip(numbers[0::2], numbers[1::2]))


def dashed(group):
    return "stroke-dasharray" in group.find(f"{SVG}path").get("style")


def test_svg_has_one_line_per_corner(tmp_path):
    path = tmp_path / "plot.svg"
    study.write_svg(path, sweep_rows())
    text = path.read_text()
    tree = ElementTree.fromstring(text)
    found = groups(tree)
    assert [name for name in found if name in study.CORNERS] == list(study.CORNERS)
    lines = {corner: vertices(found[corner]) for corner in study.CORNERS}
    for points in lines.values():
        assert len(points) == len(study.RATIOS)
    assert "generated by doc/studies/switch/dummy_ratio.py" in text
    assert dashed(found["zero"])
    labels = [element.text for element in tree.iter(f"{SVG}text")]
    assert "Pedestal on C0 (uV)" in labels and all(corner in labels for corner in study.CORNERS)

    # Every sweep curve crosses zero at 0.5 and starts higher the later its corner,
    # so a flipped axis or a curve under the wrong name shows.
    zero = vertices(found["zero"])[0][1]
    half = study.RATIOS.index(0.5)
    starts = [points[0][1] for points in lines.values()]
    assert all(points[half][1] == pytest.approx(zero, abs=1e-3) for points in lines.values())
    assert starts == sorted(starts, reverse=True) and len(set(starts)) == len(starts)
    assert all(start < zero for start in starts)


def test_svg_with_a_point_missing_raises(tmp_path):
    with pytest.raises(StudyError):
        study.svg({"tt_nom": []}, "empty")
    rows = sweep_rows()
    with pytest.raises(StudyError, match="tt_nom"):
        study.write_svg(tmp_path / "plot.svg", rows[1:])
    with pytest.raises(StudyError, match="ff_cold_high"):
        study.write_svg(tmp_path / "plot.svg", [row for row in rows if row[0] != "ff_cold_high"])
    assert not (tmp_path / "plot.svg").exists()


def test_svg_of_a_flat_curve_keeps_its_zero_line():
    found = groups(ElementTree.fromstring(study.svg({"tt_nom": [(0.0, 0.0), (1.0, 0.0)]}, "flat")))
    assert [name for name in found if name in study.CORNERS] == ["tt_nom"]
    assert dashed(found["zero"])
    line = vertices(found["tt_nom"])
    assert len(line) == 2
    assert {y for _, y in vertices(found["zero"])} == {y for _, y in line}


def test_csv_reads_back(tmp_path):
    rows = sweep_rows() + [("tt_nom", 0.25, "hold", 2, 0.5, 247.46)]
    path = tmp_path / "table.csv"
    study.write_csv(path, rows)
    assert path.read_text().startswith("# generated by doc/studies/switch/dummy_ratio.py\n")
    back = study.read_csv(path)
    assert [row[:5] for row in back] == [row[:5] for row in rows]
    assert [row[5] for row in back] == pytest.approx([row[5] for row in rows], abs=0.005)


def test_committed_outputs_cover_the_sweep():
    rows = study.read_csv(FOLDER / "dummy_ratio.csv")
    keys = [(corner, ratio, side, scale, edge) for corner, ratio, side, scale, edge, _ in rows]
    expected = [(corner, ratio, side, scale, edge) for corner in study.CORNERS for edge in study.EDGES
                for ratio, side, scale in study.cases()]
    assert sorted(keys) == sorted(expected)
    found = groups(ElementTree.parse(FOLDER / "dummy_ratio.svg").getroot())
    assert [name for name in found if name in study.CORNERS] == list(study.CORNERS)
    for corner in study.CORNERS:
        assert len(vertices(found[corner])) == len(study.RATIOS)


def redraw(folder):
    return subprocess.run([sys.executable, str(FOLDER / "dummy_ratio.py"), "--out", str(folder), "--from-csv"],
                          capture_output=True, text=True)


def test_committed_svg_is_drawn_from_the_committed_csv(tmp_path):
    shutil.copy(FOLDER / "dummy_ratio.csv", tmp_path)
    for _ in range(2):
        done = redraw(tmp_path)
        assert done.returncode == 0, done.stderr
        assert (tmp_path / "dummy_ratio.svg").read_bytes() == (FOLDER / "dummy_ratio.svg").read_bytes()


@pytest.mark.parametrize("csv, words", [
    (None, "cannot read"),
    ("tt_nom,0.5,hold,0.5,2,x\n", "garbled row"),
    ("tt_nom,0.5,hold,0.5,2\n", "garbled row"),
], ids=["missing", "garbled", "short"])
def test_plot_from_a_missing_or_garbled_csv_fails(tmp_path, csv, words):
    if csv is not None:
        text = (FOLDER / "dummy_ratio.csv").read_text()
        (tmp_path / "dummy_ratio.csv").write_text(text + csv)
    done = redraw(tmp_path)
    assert done.returncode != 0 and words in done.stderr
    assert not (tmp_path / "dummy_ratio.svg").exists()


# one real run

def test_pedestal_at_tt(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    library = study.kit_library()
    deck, runs = study.corner_deck("tt_nom", library, switches=[(0.0, "none", 1), (0.5, "hold", 1)], edges=(0.5,))
    log = study.ngspice(tmp_path, "pedestal", deck)
    rows, c0 = study.corner_results("tt_nom", log, runs)
    bare, half = rows[0][5], rows[1][5]
    assert 200 < bare < 2000
    assert abs(half) < abs(bare)
    assert math.isclose(c0, 2.06e-12, rel_tol=0.005)

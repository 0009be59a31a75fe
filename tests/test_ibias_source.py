"""IBIAS source of the column benches: its current against the bare poly and the kit's terms, and the corner table's arithmetic."""

import re
import shutil
from pathlib import Path

import pytest

from sizing import bias
from sizing.params import SizingError
from spice_run import model_library

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CORNERS = ("tt_nom", "ss_cold_low", "ff_hot_low", "ss_hot_high", "ff_cold_high")
DEVICE = "sky130_fd_pr__res_xhigh_po_0p69"
LENGTH = 380.4
WIDTH = 0.69
INOM = 1e-6


# hand calculation from the kit's model card of res_xhigh_po

def poly_terms(res):
    """Sheet resistance and head factor of res_xhigh_po in the kit's parameter file of a res corner."""
    library = model_library()
    factors = re.findall(r"(?m)^\.param corner_factor\s*=\s*(\S+)", library.read_text())
    assert factors and set(factors) == {"1"}, "the combined library no longer sets corner_factor=1 everywhere"
    name = {"typ": "nom"}.get(res, res)
    text = (library.parent / "continuous" / f"parameters_res_{name}.spice").read_text()

    def term(parameter):
        number = r"([-+]?[\d.]+(?:e[-+]?\d+)?)"
        match = re.search(rf"(?m)^\.param {parameter} = \{{{number}\+corner_factor\*{number}\}}", text)
        assert match, f"parameters_res_{name}.spice has no {parameter} in the expected form"
        return float(match.group(1)) + float(match.group(2))

    return term("sw_sky130_fd_pr__res_xhigh_po_rs"), term("sw_poly_head_res")


def hand_current(res, temperature, length=LENGTH, width=WIDTH):
    """1.2 V over two heads and the body. ngspice applies no tc1 or tc2 to a resistor whose
    value is an expression, so the body keeps its 25 C value at every temperature."""
    sheet, head = poly_terms(res)
    effective = width - 0.056
    step = temperature - 25
    head_ohm = 188.2 / (effective + 1.41) * head * (1 - 4.3e-4 * step - 1.3e-5 * step ** 2)
    body_ohm = sheet * (length - 0.0592) / effective
    return bias.FORCED / (2 * head_ohm + body_ohm)


# live runs, one ngspice session a corner

@pytest.fixture(scope="module")
def corner_list():
    return bias.corners()


@pytest.fixture(scope="module")
def live(shared_run, corner_list):
    logs = shared_run("ibias_corners", lambda folder: bias.run_corners(folder, corner_list))
    return {corner["name"]: bias.read(logs[corner["name"]], corner) for corner in corner_list}


def corner_named(corner_list, name):
    return next(corner for corner in corner_list if corner["name"] == name)


def test_tt_current_is_the_bare_poly_current_at_1v2(live):
    tt = live["tt_nom"]
    assert abs(tt["ibias_pin_low"] / tt["bare"] - 1) <= 0.005, tt
    assert abs(tt["ibias_pin_low"] / INOM - 1) <= 0.005, tt
    assert abs(tt["ibias_pin_low"] / hand_current("typ", 27) - 1) <= 0.001, tt


def test_tt_current_does_not_follow_the_pin(live):
    tt = live["tt_nom"]
    assert abs(tt["ibias_pin_high"] / tt["ibias_pin_low"] - 1) <= 0.001, tt


@pytest.mark.parametrize("name", ["ss_cold_low", "ff_hot_low"])
def test_slow_and_fast_corners_follow_the_poly_corner(live, corner_list, name):
    corner = corner_named(corner_list, name)
    figures = live[name]
    assert abs(figures["ibias_pin_low"] / figures["bare"] - 1) <= 0.005, figures
    assert abs(figures["ibias_pin_high"] / figures["ibias_pin_low"] - 1) <= 0.001, figures

    hand = hand_current(corner["res"], corner["temp"])
    assert abs(figures["ibias_pin_low"] / hand - 1) <= 0.001, (figures, hand)
    assert figures["sheet"] == pytest.approx(poly_terms(corner["res"])[0], rel=1e-9)

    # against tt the poly's sheet moves it by 13 to 18 %, the sense that the corner sets
    moved = figures["ibias_pin_low"] / live["tt_nom"]["ibias_pin_low"]
    hand_moved = hand / hand_current("typ", 27)
    assert abs(moved / hand_moved - 1) <= 0.001, (moved, hand_moved)
    assert (moved < 0.9) if corner["res"] == "high" else (moved > 1.1), moved


def test_inom_scales_the_copy(tmp_path, corner_list):
    tt = corner_named(corner_list, "tt_nom")
    text = bias.deck(tt, bias.source_cell()).replace("Xsource pin trevet_ibias_source",
                                                     "Xsource pin trevet_ibias_source inom=250n")
    assert "inom=250n" in text
    log = bias.kit.ngspice(tmp_path, "scaled", text)
    figures = bias.read(log, tt)
    assert figures["ibias_pin_low"] == pytest.approx(0.25 * figures["bare"], rel=0.005)
    assert figures["ibias_pin_low"] == pytest.approx(250e-9, rel=0.005)


def test_stored_cases_match_a_live_run(live, corner_list):
    stored = bias.results(bias.read_cases(CASES, corner_list), corner_list, INOM)
    for row in stored:
        assert row["ratio"] == pytest.approx(live[row["name"]]["ibias_pin_low"] / INOM, rel=1e-6), row["name"]


# inputs

def test_source_cell_is_read_from_the_bench():
    assert bias.source_cell() == {"device": DEVICE, "length": LENGTH, "inom": INOM}


@pytest.mark.parametrize("edit", ["drop", "double", "no default"])
def test_source_cell_refuses_an_unreadable_bench(tmp_path, edit):
    text = bias.SOURCE.read_text()
    poly = next(line for line in text.splitlines() if line.startswith("Xpoly"))
    text = {"drop": text.replace(poly, ""), "double": text.replace(poly, f"{poly}\n{poly.replace('Xpoly', 'Xspare')}"),
            "no default": text.replace(" inom=1u", "")}[edit]
    path = tmp_path / "ibias_source.sp"
    path.write_text(text)
    with pytest.raises(SizingError):
        bias.source_cell(path)
    with pytest.raises(SizingError):
        bias.source_cell(tmp_path / "missing.sp")


def test_corners_are_the_column_limits():
    found = bias.corners()
    assert [corner["name"] for corner in found] == list(CORNERS)
    assert [(corner["process"], corner["res"], corner["cap"]) for corner in found] == [
        ("tt", "typ", "typ"), ("ss", "high", "high"), ("ff", "low", "low"), ("ss", "low", "low"), ("ff", "high", "high")]


@pytest.mark.parametrize("text", [
    "[[corner]\nname = 'tt_nom'\n",
    "kind = 'analog'\n",
    "[[corner]]\nname = 'tt_nom'\nprocess = 'tt'\nvdd = 1.8\n",
    "[[corner]]\nname = 'odd'\nprocess = 'ss'\nvdd = 1.8\ntemp = 27\nres = 'high'\n",
    "[[corner]]\nname = 'odd'\nprocess = 'nokit'\nvdd = 1.8\ntemp = 27\n",
])
def test_corners_refuse_a_bad_limits_file(tmp_path, text):
    path = tmp_path / "column.limits.toml"
    path.write_text(text)
    with pytest.raises(SizingError):
        bias.corners(path)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(SizingError):
        bias.corners(tmp_path / "column.limits.toml")


# model cards: the process section with its passive corner swapped in

def test_models_swap_the_passive_corner_into_the_process_section(corner_list):
    slow = "\n".join(bias.models(corner_named(corner_list, "ss_cold_low")))
    for part in ("parameters_fet_ss.spice", "parameters_res_high.spice", "parameters_cap_high.spice",
                 "res_high__cap_high.spice", "corners/ss.spice"):
        assert part in slow, part
    assert "res_nom" not in slow and "typical" not in slow

    fast = "\n".join(bias.models(corner_named(corner_list, "ff_hot_low")))
    assert "parameters_fet_ff.spice" in fast and "parameters_res_low.spice" in fast and "res_low__cap_low.spice" in fast

    typical = "\n".join(bias.models(corner_named(corner_list, "tt_nom")))
    assert "parameters_res_nom.spice" in typical and "res_typical__cap_typical.spice" in typical


def fake_kit(tmp_path, monkeypatch, section):
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    combined.mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text(section)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def test_models_refuse_a_section_without_passive_corners(tmp_path, monkeypatch, corner_list):
    fake_kit(tmp_path, monkeypatch, ".lib ss\n.include continuous/parameters_fet_ss.spice\n.endl ss\n")
    with pytest.raises(SizingError):
        bias.models(corner_named(corner_list, "ss_cold_low"))


def test_models_refuse_a_missing_section(tmp_path, monkeypatch, corner_list):
    fake_kit(tmp_path, monkeypatch, ".lib tt\n.include continuous/parameters_res_nom.spice\n.endl tt\n")
    with pytest.raises(SizingError):
        bias.models(corner_named(corner_list, "ff_hot_low"))


# stored logs

def stored(name):
    return (CASES / f"{bias.CASE_PREFIX}{name}.txt").read_text()


def stored_logs():
    return {name: stored(name) for name in CORNERS}


def with_value(log, name, value):
    text, count = re.subn(rf"(?m)^{name} = \S+$", f"{name} = {value:.10e}", log)
    assert count == 1, f"{name} is not in the log once"
    return text


def test_stored_cases_name_their_command():
    for name in CORNERS:
        assert stored(name).splitlines()[0].startswith(f"# written by {bias.COMMAND} --cases tests/cases:"), name


def test_stored_cases_give_the_corner_table(corner_list):
    table = {row["name"]: row for row in bias.results(stored_logs(), corner_list, INOM)}
    # the sheet alone moves it: 2000 ohm/sq nominal, 2300 high, 1700 low
    assert table["tt_nom"]["ratio"] == pytest.approx(1.0, abs=1e-4)
    for name in ("ss_cold_low", "ff_cold_high"):
        assert table[name]["ratio"] == pytest.approx(2000 / 2300, rel=1e-3)
    for name in ("ff_hot_low", "ss_hot_high"):
        assert table[name]["ratio"] == pytest.approx(2000 / 1700, rel=1e-3)


def test_main_prints_the_range_from_stored_cases(capsys):
    assert bias.main(["--read", str(CASES)]) == 0
    printed = capsys.readouterr().out
    assert "| ss_cold_low | ss | 1.62 | -40 | high | 2300 | 0.8696 | 0.870 |" in printed
    assert "range: 0.870 (ss_cold_low, ff_cold_high) to 1.176 (ff_hot_low, ss_hot_high), 1.353 times" in printed


def test_missing_log_fails(tmp_path, corner_list, capsys):
    for name in CORNERS[1:]:
        shutil.copy(CASES / f"{bias.CASE_PREFIX}{name}.txt", tmp_path)
    with pytest.raises(SizingError):
        bias.read_cases(tmp_path, corner_list)
    assert bias.main(["--read", str(tmp_path)]) == 1
    assert "ibias_tt_nom.txt" in capsys.readouterr().err

    logs = stored_logs()
    del logs["ff_hot_low"]
    with pytest.raises(SizingError):
        bias.results(logs, corner_list, INOM)


def test_no_tt_corner_fails(corner_list):
    others = [corner for corner in corner_list if corner["name"] != "tt_nom"]
    with pytest.raises(SizingError):
        bias.results(stored_logs(), others, INOM)


def garbled(log):
    low = re.search(r"(?m)^ibias_pin_low = .*$", log).group(0)
    second = log.index("Doing analysis", log.index(low))
    return {
        "empty": "",
        "damaged number": log.replace(low, low.replace("e-0", "e#-0")),
        "cut after the first point": log[:second],
        "value twice": log.replace(low, f"{low}\n{low}"),
        "error line": log + "Error: no such vector ibias_pin_high\n",
        "negative current": with_value(log, "ibias_pin_low", -float(low.split()[-1])),
    }


@pytest.mark.parametrize("kind", ["empty", "damaged number", "cut after the first point", "value twice",
                                  "error line", "negative current"])
def test_garbled_log_fails(corner_list, kind):
    logs = stored_logs()
    logs["ss_hot_high"] = garbled(logs["ss_hot_high"])[kind]
    with pytest.raises(SizingError):
        bias.results(logs, corner_list, INOM)


def test_log_of_another_temperature_fails(corner_list):
    logs = stored_logs()
    logs["ss_cold_low"], logs["ss_hot_high"] = logs["ss_hot_high"], logs["ss_cold_low"]
    with pytest.raises(SizingError, match="operating points at"):
        bias.results(logs, corner_list, INOM)


# the source's limits, a case just inside and just past each

@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("past", [False, True])
def test_copy_limit(corner_list, sign, past):
    logs = stored_logs()
    log = logs["ff_hot_low"]
    current = bias.kit.one_value(log, "ibias_pin_low", "case")
    error = sign * bias.COPY_TOLERANCE * (1.001 if past else 0.999)
    logs["ff_hot_low"] = with_value(log, "bare", current / (1 + error))
    if past:
        with pytest.raises(SizingError, match="bare poly"):
            bias.results(logs, corner_list, INOM)
    else:
        row = next(row for row in bias.results(logs, corner_list, INOM) if row["name"] == "ff_hot_low")
        assert row["copy_error"] == pytest.approx(error, rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("past", [False, True])
def test_pin_limit(corner_list, sign, past):
    logs = stored_logs()
    log = logs["ss_cold_low"]
    current = bias.kit.one_value(log, "ibias_pin_low", "case")
    error = sign * bias.PIN_TOLERANCE * (1.001 if past else 0.999)
    logs["ss_cold_low"] = with_value(log, "ibias_pin_high", current * (1 + error))
    if past:
        with pytest.raises(SizingError, match="at the pin"):
            bias.results(logs, corner_list, INOM)
    else:
        row = next(row for row in bias.results(logs, corner_list, INOM) if row["name"] == "ss_cold_low")
        assert row["pin_error"] == pytest.approx(error, rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("past", [False, True])
def test_nominal_limit(corner_list, sign, past):
    logs = stored_logs()
    log = logs["tt_nom"]
    scale = (1 + sign * bias.NOMINAL_TOLERANCE * (1.001 if past else 0.999)) * INOM / \
        bias.kit.one_value(log, "ibias_pin_low", "case")
    for name in ("ibias_pin_low", "ibias_pin_high", "bare"):
        log = with_value(log, name, bias.kit.one_value(log, name, "case") * scale)
    logs["tt_nom"] = log
    if past:
        with pytest.raises(SizingError, match="off inom"):
            bias.results(logs, corner_list, INOM)
    else:
        row = next(row for row in bias.results(logs, corner_list, INOM) if row["name"] == "tt_nom")
        assert abs(row["ratio"] - 1) < bias.NOMINAL_TOLERANCE


# least and greatest, in both orders

def test_spread_picks_least_and_greatest_in_both_orders():
    rows = [{"name": "low", "ratio": 0.87}, {"name": "middle", "ratio": 1.0}, {"name": "high", "ratio": 1.18}]
    for order in (rows, rows[::-1]):
        least, greatest = bias.spread(order)
        assert (least["name"], greatest["name"]) == ("low", "high")
    with pytest.raises(SizingError):
        bias.spread([])


def test_spread_of_stored_cases_in_both_orders(corner_list):
    table = bias.results(stored_logs(), corner_list, INOM)
    for order in (table, table[::-1]):
        least, greatest = bias.spread(order)
        assert least["ratio"] < 0.88 and greatest["ratio"] > 1.17
        assert bias.tied(order, least).split(", ") in (["ss_cold_low", "ff_cold_high"], ["ff_cold_high", "ss_cold_low"])
        assert set(bias.tied(order, greatest).split(", ")) == {"ff_hot_low", "ss_hot_high"}


def test_tied_corners_stop_at_the_tolerance():
    rows = [{"name": "first", "ratio": 1.0}, {"name": "near", "ratio": 1.0 + 0.999e-4},
            {"name": "past", "ratio": 1.0 + 1.001e-4}]
    assert bias.tied(rows, rows[0]) == "first, near"
    assert bias.tied(rows[::-1], rows[0]) == "near, first"


def test_workers_past_two_are_refused(tmp_path, corner_list):
    with pytest.raises(SizingError):
        bias.run_corners(tmp_path, corner_list, workers=3)
    with pytest.raises(SystemExit):
        bias.main(["--workers", "3", "--read", str(CASES)])

"""Ramp sizing: its inputs, its asserts at their limits, and its figures against hand calculations."""

import dataclasses
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from sizing import bias, column, ramp
from sizing.params import SizingError
from test_sizing import DESIGN, STORED, edited

ROOT = Path(__file__).resolve().parents[1]
WINDOW = 8e-6
RESET_DELAY = 0.95e-6
ELECTRON = 1.602176634e-19
RAMP_CHECKS = ("held", "constant", "constant hot", "swing low", "swing high", "gate headroom", "linearity",
               "vsg margin", "trim bottom", "trim top", "start", "node time", "halved M17", "offset", "reduction")
HOT_CORNERS = ("ff_hot_low", "ss_hot_high")


@pytest.fixture(scope="module")
def sized():
    values = column.load_design(DESIGN)
    figures = column.read_figures(STORED)
    return values, figures, column.size(values, figures)


def moved(check, passes):
    """The check with its limit 1e-6 of its value to the passing or the failing side."""
    step = abs(check.value) * 1e-6
    outward = -step if check.kind == "min" else step
    return dataclasses.replace(check, limit=check.value + (outward if passes else -outward))


def found(checks, name, where):
    matches = [check for check in checks if (check.name, check.where) == (name, where)]
    assert len(matches) == 1, f"{len(matches)} checks {name} at {where}"
    return matches[0]


def failing(checks):
    return [(check.name, check.where) for check in column.failures(checks)]


def plan_edge(result, band, temperature):
    return next(edge for edge in result["ramp"][band]["edges"] if edge["temperature"] == temperature)


def band_of(result, name):
    return next(band for band in result["bands"] if band.name == name)


def square_law(beta, overdrive, bend=-1, step=0.5e-3, top=0.08):
    """A triode curve I = beta (Vov v -/+ v^2 / 2) on a V_SD grid."""
    vsd = [k * step for k in range(int(round(top / step)) + 1)]
    return vsd, [beta * (overdrive * v + bend * v * v / 2) for v in vsd]


def square_law_grid(beta, threshold, vsd_step=1e-3, vsd_top=0.08, vsg_high=1.75, vsg_low=0.8, vsg_step=0.004):
    """A string grid as string_grid returns it: V_SG runs down the rows."""
    vsd = [round(k * vsd_step, 6) for k in range(int(round(vsd_top / vsd_step)) + 1)]
    vsg = [round(vsg_high - k * vsg_step, 6) for k in range(int(round((vsg_high - vsg_low) / vsg_step)) + 1)]

    def current(gate, v):
        return beta * ((gate - threshold) * v - v * v / 2) if gate > threshold else 0.0
    return vsd, vsg, [[current(gate, v) for v in vsd] for gate in vsg]


# parameter file

@pytest.mark.parametrize("changes, words", [
    ({"hot_trim_base": None}, "missing parameter hot_trim_base"),
    ({"vrep": "abc"}, "vrep is not a number"),
    ({"ramp_device": "pfet-01v8"}, "ramp_device is not a name"),
    ({"cold_ramp_strings": "1.5"}, "cold_ramp_strings must be a whole number"),
    ({"room_copy_units": "0"}, "room_copy_units must be a whole number"),
    ({"split2_units": "-128"}, "split2_units must be a whole number"),
    ({"cool_rep_units": "200", "cool_coarse_units": "56"}, "band cool takes 256 of 256 units"),
    ({"hot_trim_base": "66"}, "hot_trim_base and 63 trim units exceed split2_units"),
    ({"vrep": "0"}, "vrep must be positive"),
    ({"pixel_spread": "-0.01"}, "pixel_spread must not be negative"),
    ({"switch_ratio": "1.001"}, r"switch_ratio must lie in \(0, 1\]"),
    ({"autozero_ratio": "0"}, r"autozero_ratio must lie in \(0, 1\]"),
    ({"ramp_device": "nfet_01v8"}, "M17 and the precharge switch must be pfets"),
    ({"switch_device": "nfet_01v8"}, "M17 and the precharge switch must be pfets"),
])
def test_bad_ramp_parameter_is_refused(tmp_path, changes, words):
    with pytest.raises(SizingError, match=words):
        column.load_design(edited(tmp_path, changes))


@pytest.mark.parametrize("changes", [
    {"cool_rep_units": "199", "cool_coarse_units": "56"},
    {"hot_trim_base": "65"},
    {"switch_ratio": "1"},
    {"pixel_spread": "0"},
], ids=["one_dump_unit", "code_63_on_the_last_unit", "ratio_of_one", "no_spread"])
def test_ramp_parameter_on_its_bound_is_taken(tmp_path, changes):
    values = column.load_design(edited(tmp_path, changes))
    for name, text in changes.items():
        assert values[name] == float(text)


def test_module_fails_on_a_missing_design_file(tmp_path):
    run = subprocess.run([sys.executable, "-m", "sizing.column", "--design", str(tmp_path / "none.params"),
                          "--out", str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 1
    assert "cannot read" in run.stderr
    assert not (tmp_path / "out" / "column.params").exists()


# string grid

def test_string_bias_on_a_square_law_grid():
    beta, threshold, vrep = 20e-6, 0.5, 0.03
    grid = square_law_grid(beta, threshold)
    target = 2e-7
    vsg, vsd, curve = ramp.string_bias(grid, target, vrep)
    assert vsg == pytest.approx(threshold + target / (beta * vrep) + vrep / 2, rel=1e-9)
    assert curve[vsd.index(0.03)] == pytest.approx(target, rel=1e-9)
    assert curve[vsd.index(0.06)] == pytest.approx(beta * ((vsg - threshold) * 0.06 - 0.06 ** 2 / 2), rel=1e-9)


@pytest.mark.parametrize("target", [1.0, 1e-15, -1e-9], ids=["above_the_top_row", "below_the_bottom_row", "negative"])
def test_string_bias_refuses_a_current_off_the_grid(target):
    with pytest.raises(SizingError, match="no gate voltage on the grid"):
        ramp.string_bias(square_law_grid(20e-6, 0.5), target, 0.03)


def test_string_bias_refuses_a_vrep_off_the_grid():
    with pytest.raises(SizingError, match="not on the grid"):
        ramp.string_bias(square_law_grid(20e-6, 0.5), 2e-7, 0.0305)


def fake_ngspice(rows_short=0, word="", log="vth_0 = 4.5e-01\n"):
    def run(folder, name, deck):
        folder.mkdir(parents=True, exist_ok=True)
        vsd_points, vsg_points = 81, 238
        lines = [f"{k * 1e-3:.6e} {1e-7:.6e}" for k in range(vsd_points * vsg_points - rows_short)]
        if word:
            lines[5] = word
        (folder / "grid_0.txt").write_text("\n".join(lines) + "\n")
        return log
    return run


def test_string_grid_reads_a_whole_grid(tmp_path, monkeypatch):
    monkeypatch.setattr(ramp.kit, "ngspice", fake_ngspice())
    values = column.load_design(DESIGN)
    grids, thresholds = ramp.string_grid(tmp_path, values, [1], [27], "tt")
    vsd, vsg, table = grids[(27, 1)]
    assert (len(vsd), len(vsg), len(table[0])) == (81, 238, 81)
    assert thresholds[27] == 0.45


@pytest.mark.parametrize("fault", [
    {"rows_short": 1},
    {"word": "1.0e-03"},
    {"word": "1.0e-03 1e-7 2e-7"},
    {"log": ""},
], ids=["a_row_short", "a_short_row", "a_long_row", "no_threshold"])
def test_string_grid_refuses_a_garbled_run(tmp_path, monkeypatch, fault):
    monkeypatch.setattr(ramp.kit, "ngspice", fake_ngspice(**fault))
    with pytest.raises(SizingError):
        ramp.string_grid(tmp_path, column.load_design(DESIGN), [1], [27], "tt")


def test_string_grid_refuses_a_garbled_number(tmp_path, monkeypatch):
    monkeypatch.setattr(ramp.kit, "ngspice", fake_ngspice(word="1.0e-03 abc"))
    with pytest.raises((SizingError, ValueError)):
        ramp.string_grid(tmp_path, column.load_design(DESIGN), [1], [27], "tt")


def test_string_grid_refuses_a_missing_grid(tmp_path, monkeypatch):
    monkeypatch.setattr(ramp.kit, "ngspice", lambda folder, name, deck: "vth_0 = 4.5e-01\n")
    with pytest.raises((SizingError, OSError)):
        ramp.string_grid(tmp_path, column.load_design(DESIGN), [1], [27], "tt")


# triode curve against closed forms

@pytest.mark.parametrize("bend", [-1, 1], ids=["bends_down", "bends_up"])
@pytest.mark.parametrize("overdrive, swing", [(0.25, 0.0437), (0.1, 0.0437), (0.3, 0.0213)])
def test_linearity_of_a_square_law(bend, overdrive, swing):
    vsd, curve = square_law(3e-5, overdrive, bend)
    assert ramp.linearity(vsd, curve, swing) == pytest.approx(swing / (8 * (overdrive + bend * swing / 2)), rel=1e-3)


@pytest.mark.parametrize("bend", [-1, 1], ids=["bends_down", "bends_up"])
@pytest.mark.parametrize("overdrive, swing", [(0.25, 0.0437), (0.1, 0.0437), (0.3, 0.0213)])
def test_effective_conductance_of_a_square_law(bend, overdrive, swing):
    # charge of beta (Vov v -/+ v^2/2) over V_SD rising from r to s, against that of g v:
    # g = beta (Vov -/+ (s^2 + s r + r^2) / (3 (s + r)))
    beta = 3e-5
    vsd, curve = square_law(beta, overdrive, bend)
    start = swing * RESET_DELAY / (RESET_DELAY + WINDOW)
    expected = beta * (overdrive + bend * (swing ** 2 + swing * start + start ** 2) / (3 * (swing + start)))
    assert ramp.effective_conductance(vsd, curve, swing) == pytest.approx(expected, rel=1e-3)


def test_effective_conductance_of_a_resistor():
    vsd = [k * 1e-3 for k in range(81)]
    assert ramp.effective_conductance(vsd, [2e-6 * v for v in vsd], 0.0437) == pytest.approx(2e-6, rel=1e-9)
    assert ramp.linearity(vsd, [2e-6 * v for v in vsd], 0.0437) == pytest.approx(0, abs=1e-9)


def test_linearity_refuses_a_dead_string():
    vsd = [k * 1e-3 for k in range(81)]
    with pytest.raises(SizingError, match="no current at the swing"):
        ramp.linearity(vsd, [0.0] * len(vsd), 0.04)


# picking the worst

@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_smallest_margin_of_ramp_checks(order):
    checks = [column.Check("offset", "room 40 C", 3.95e-3, 4.5e-3, "max"),
              column.Check("offset", "hot 85 C", 4.33e-3, 4.5e-3, "max"),
              column.Check("reduction", "cold -40 C", 12.7, 10.5, "min"),
              column.Check("reduction", "hot 40 C", 11.0, 10.5, "min"),
              column.Check("trim bottom", "cold", 58.4, 58, "min"),
              column.Check("trim bottom", "cool", 58.4, 62, "min"),
              column.Check("start", "hot ss_hot_high", 18e-9, 30e-9, "max"),
              column.Check("start", "cold ss_cold_low", 24e-9, 100e-9, "max")][::order]
    assert column.worst(checks, "offset").where == "hot 85 C"
    assert column.worst(checks, "reduction").where == "hot 40 C"
    assert column.worst(checks, "trim bottom").where == "cool"
    assert column.worst(checks, "start").where == "hot ss_hot_high"


def test_code_range_in_either_edge_order(sized):
    values, _, result = sized
    for name, plan in result["ramp"].items():
        base = values[f"{name}_trim_base"]
        lowest = highest = None
        for edge in reversed(plan["edges"]):
            for needed in edge["needed"].values():
                low = needed * (1 - 3 * edge["sigma"]) / edge["per_code"] - base
                high = needed * (1 + 3 * edge["sigma"]) / edge["per_code"] - base
                lowest = low if lowest is None else min(lowest, low)
                highest = high if highest is None else max(highest, high)
        assert plan["code_range"] == pytest.approx((lowest, highest), rel=1e-12)
        assert found(result["checks"], "trim bottom", name).value == pytest.approx(lowest + base, rel=1e-12)
        assert found(result["checks"], "trim top", name).value == pytest.approx(highest + base, rel=1e-12)


# the asserts, each just inside and just past its limit

def test_every_ramp_assert_is_made(sized):
    _, _, result = sized
    names = column.check_names(result["checks"])
    assert set(RAMP_CHECKS) <= set(names)
    assert set(ramp.CHECK_UNITS) == set(RAMP_CHECKS)
    assert set(names) - set(RAMP_CHECKS) == {"responsivity", "swing", "noise", "supply", "mismatch n", "mismatch p"}


@pytest.mark.parametrize("name", RAMP_CHECKS)
@pytest.mark.parametrize("passes", [True, False], ids=["inside", "past"])
def test_worst_ramp_check_at_its_limit(sized, name, passes):
    _, _, result = sized
    check = moved(column.worst(result["checks"], name), passes)
    assert check.passed is passes
    assert (check.margin >= 0) is passes


def expect_flip(checks, worst, passes):
    again = found(checks, worst.name, worst.where)
    assert again.value == pytest.approx(worst.value, rel=1e-12)
    assert again.passed is passes
    missed = failing(checks)
    listed = (worst.name, worst.where) in ramp.LISTED_MISSES
    if passes:
        now_passing = [(f"listed miss {worst.name}", f"{worst.where}: now passes, take it off the list")]
        assert missed == (now_passing if listed else [])
    elif listed:
        assert missed == []
    else:
        assert (worst.name, worst.where) in missed
        assert all(name == worst.name for name, _ in missed)


@pytest.mark.parametrize("name, key", [
    ("offset", "offset"), ("reduction", "reduction"), ("held", "held"), ("constant", "constant"),
    ("constant hot", "constant_systematic_hot"), ("node time", "node_time"), ("linearity", "linearity"),
    ("swing low", "swing_low"), ("swing high", "swing_high"), ("vsg margin", "vsg_margin"),
])
@pytest.mark.parametrize("passes", [True, False], ids=["inside", "past"])
def test_ramp_limit_flips_the_worst_check(sized, monkeypatch, name, key, passes):
    values, figures, result = sized
    worst = column.worst(result["checks"], name)
    monkeypatch.setitem(ramp.LIMITS, key, moved(worst, passes).limit)
    expect_flip(column.size(values, figures)["checks"], worst, passes)


@pytest.mark.parametrize("key", ["start_cold", "start_hot"])
@pytest.mark.parametrize("passes", [True, False], ids=["inside", "past"])
def test_start_limit_flips_the_worst_start(sized, monkeypatch, key, passes):
    values, figures, result = sized
    hot = key == "start_hot"
    starts = [check for check in result["checks"]
              if check.name == "start" and check.where.endswith(HOT_CORNERS) is hot]
    assert starts and all(check.limit == ramp.LIMITS[key] for check in starts)
    worst = column.worst(starts, "start")
    monkeypatch.setitem(ramp.LIMITS, key, moved(worst, passes).limit)
    expect_flip(column.size(values, figures)["checks"], worst, passes)


@pytest.mark.parametrize("passes", [True, False], ids=["inside", "past"])
def test_replica_gate_minimum_flips_the_worst_headroom(sized, passes):
    values, figures, result = sized
    worst = column.worst(result["checks"], "gate headroom")
    values = dict(values, replica_gate_min=moved(worst, passes).limit)
    expect_flip(column.size(values, figures)["checks"], worst, passes)


# listed misses

def test_committed_design_misses_only_listed_asserts(sized):
    _, _, result = sized
    assert column.failures(result["checks"]) == []
    for name, where in ramp.LISTED_MISSES:
        assert not found(result["checks"], name, where).passed


@pytest.mark.parametrize("key", list(ramp.LISTED_MISSES), ids=" / ".join)
def test_listed_miss_that_passes_fails_the_run(sized, key):
    _, _, result = sized
    checks = [moved(check, True) if (check.name, check.where) == key else check for check in result["checks"]]
    assert failing(checks) == [(f"listed miss {key[0]}", f"{key[1]}: now passes, take it off the list")]


@pytest.mark.parametrize("key", list(ramp.LISTED_MISSES), ids=" / ".join)
def test_listed_miss_without_its_assert_fails_the_run(sized, key):
    _, _, result = sized
    checks = [check for check in result["checks"] if (check.name, check.where) != key]
    assert failing(checks) == [(f"listed miss {key[0]}", f"{key[1]}: no such assert")]


def test_unlisted_miss_fails_the_run(sized):
    _, _, result = sized
    worst = column.worst(result["checks"], "offset")
    checks = [moved(check, False) if check is worst else check for check in result["checks"]]
    assert failing(checks) == [("offset", worst.where)]


# missing kit runs

def without(figures, part, key):
    runs = dict(figures["ramp"])
    runs[part] = {name: value for name, value in runs[part].items() if name != key}
    return dict(figures, ramp=runs)


def test_missing_splitter_point_at_the_design_temperature_fails(sized):
    values, figures, _ = sized
    with pytest.raises(SizingError, match="no splitter operating point at room 27 C"):
        column.size(values, without(figures, "splitter", ("room", 27)))


def test_missing_splitter_point_at_an_edge_fails(sized):
    values, figures, _ = sized
    with pytest.raises(SizingError, match="no splitter operating point at hot 85 C"):
        column.size(values, without(figures, "splitter", ("hot", 85)))


def test_missing_string_grid_fails(sized):
    values, figures, _ = sized
    runs = dict(figures["ramp"])
    runs["strings"] = dict(runs["strings"], ss={key: grid for key, grid in runs["strings"]["ss"].items()
                                                if key[0] != 85})
    with pytest.raises(SizingError, match="no string grid for 1 in series at ss 85 C"):
        column.size(values, dict(figures, ramp=runs))


def test_missing_start_run_fails(sized):
    values, figures, _ = sized
    with pytest.raises(SizingError, match="no start run for hot ff_hot_low"):
        column.size(values, without(figures, "starts", ("hot", "ff_hot_low")))


def test_missing_pedestal_run_fails(sized):
    values, figures, _ = sized
    with pytest.raises(SizingError, match="no pedestal run at tt_nom"):
        column.size(values, without(figures, "pedestals", "tt_nom"))


# hand calculations

def test_heating_slope_at_27_c_and_1_25_v():
    assert column.pixel_of(column.load_design(DESIGN)).heating_slope(27, 1.25) == pytest.approx(9.3e-9 / 1e-6,
                                                                                              rel=0.02)


def m17_at(values, figures, result, band, temperature):
    if any(edge["temperature"] == temperature for edge in result["ramp"][band]["edges"]):
        return plan_edge(result, band, temperature)["processes"]["tt"]
    pixel = column.pixel_of(values)
    bias = band_of(result, band).bias
    grid = figures["ramp"]["strings"]["tt"][(temperature, int(values[f"{band}_ramp_series"]))]
    return ramp.solve_swing(grid, values, band, pixel.current(temperature, bias),
                            figures["ramp"]["splitter"][(band, temperature)]["rep_share"],
                            pixel.heating_slope(temperature, bias))


@pytest.mark.parametrize("band, temperature", [("room", 27), ("hot", 85), ("cold", -40)])
def test_m17_conductance_from_the_replica(sized, band, temperature):
    values, figures, result = sized
    solved = m17_at(values, figures, result, band, temperature)
    vrep = values["vrep"]
    chord = solved["curve"][solved["vsd"].index(vrep)] / vrep
    by_hand = values[f"{band}_ramp_strings"] / values[f"{band}_replica_strings"] * solved["rep"] / vrep
    assert chord == pytest.approx(by_hand, rel=0.01)
    assert solved["conductance"] == pytest.approx(by_hand, rel=0.05)
    slope = column.pixel_of(values).heating_slope(temperature, band_of(result, band).bias)
    assert solved["conductance"] * solved["swing"] == pytest.approx(slope * (RESET_DELAY + WINDOW), rel=1e-6)


def test_hot_band_trim_span(sized):
    values, _, result = sized
    edge = plan_edge(result, "hot", 85)
    base = values["hot_trim_base"]
    code_zero, code_top = edge["per_code"] * base, edge["per_code"] * (base + 63)
    assert code_top / code_zero == pytest.approx((57 + 63) / 57, rel=1e-9)
    # The copy leg's share, then 6 coarse units of 256 and 57 of the 128 trim units.
    # At this edge the splitter's units share their current as their counts do within
    # 0.02 %, while one unit off among the 89 that carry I0 at code 32 moves every step
    # by 1.1 %. Half a unit, 0.56 %, takes the first and fails the second.
    tolerance = 0.5 / 89
    assert code_zero == pytest.approx(edge["copy_share"] * 6 / 256 * 57 / 128 * edge["current"], rel=tolerance)
    assert edge["copy_share"] == pytest.approx(0.03297, rel=tolerance)
    assert code_zero == pytest.approx(0.03297 * 6 / 256 * 57 / 128 * 26.436e-6, rel=tolerance)
    assert code_zero == pytest.approx(9.099e-9, rel=tolerance)


@pytest.mark.parametrize("band, base", [("cold", 58), ("cool", 62), ("room", 51), ("hot", 57)])
def test_splitter_deck_puts_code_32_into_i0(band, base):
    values = column.load_design(DESIGN)
    assert (values[f"{band}_trim_base"], values["split1_units"], values["split2_units"]) == (base, 256, 128)
    units = {}
    for line in ramp.splitter_lines(values, band, "_t", "g", 1.8):
        match = re.search(r" m=(\d+)", line)
        if match:
            units[line.split()[0]] = int(match.group(1))
    assert units["Xzero_t"] == base + 32
    assert units["Xdump2_t"] == 128 - base - 32
    assert units["Xrep_t"] == values[f"{band}_rep_units"]
    assert units["Xcoarse_t"] == values[f"{band}_coarse_units"]
    assert units["Xrep_t"] + units["Xcoarse_t"] + units["Xdump1_t"] == 256


# the copies' sigma at the hot band's 85 C edge: the kit's threshold sigma of each unit,
# 5.456 mV um for nfet_01v8_lvt and 3.356 mV um for nfet_01v8 with its geometry factors

def nfet_01v8_sigma(width, length):
    factor = ((0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) *
              (0.001 * 56 / (width * length) + 0.999))
    return 3.356e-3 / math.sqrt(width * length) * factor


def test_copy_leg_sigma_at_the_hot_edge_by_hand(sized):
    values, figures, result = sized
    edge = plan_edge(result, "hot", 85)
    assert values["hot_copy_units"] == 2
    mirror_a = column.point_figures(figures, (85, edge["current"]))["n"]
    assert mirror_a["fingers_in"] == 4
    unit = 5.456e-3 / math.sqrt(0.42 * 20)
    finger = 5.456e-3 / math.sqrt(5 * 20)
    # two units against mirror A's input leg of four fingers, at mirror A's gm/Id
    copy = mirror_a["gm_id"] * math.sqrt(unit ** 2 / 2 + finger ** 2 / 4)
    # I_rep and I0 both follow the copy leg, so their product moves by twice its error
    assert edge["sigmas"]["copy leg"] == pytest.approx(2 * copy, rel=1e-9)


def test_i_rep_branch_sigma_at_the_hot_edge_by_hand(sized):
    values, figures, result = sized
    edge = plan_edge(result, "hot", 85)
    assert (values["hot_rep_units"], values["split1_units"]) == (11, 256)
    gm_id = figures["ramp"]["splitter"][("hot", 85)]["split1_gm_id"]
    # I_rep's 11 units against the other 245 of the stage, which share its current
    by_hand = gm_id * nfet_01v8_sigma(0.42, 20) * math.sqrt(1 / 11 - 1 / 256)
    assert edge["sigmas"]["I_rep branch"] == pytest.approx(by_hand, rel=1e-9)


def test_trim_stage_sigma_at_the_hot_edge_by_hand(sized):
    values, figures, result = sized
    edge = plan_edge(result, "hot", 85)
    assert (values["hot_trim_base"], values["split2_units"]) == (57, 128)
    gm_id = figures["ramp"]["splitter"][("hot", 85)]["split2_gm_id"]
    # code 32 on a base of 57 puts 89 units of 128 into I0
    by_hand = gm_id * nfet_01v8_sigma(0.42, 2) * math.sqrt(1 / 89 - 1 / 128)
    assert edge["sigmas"]["trim stage"] == pytest.approx(by_hand, rel=1e-9)


def test_start_limits_as_the_plan_sets_them(sized):
    _, _, result = sized
    # within about 100 ns of the bias edge at the cold corner and 30 ns at the hot ones
    starts = [check for check in result["checks"] if check.name == "start"]
    hot = [check for check in starts if check.where.endswith(HOT_CORNERS)]
    assert len(hot) == 2 and len(starts) == 7
    assert [check.limit for check in hot] == [30e-9, 30e-9]
    assert {check.limit for check in starts if check not in hot} == {100e-9}
    assert {check.limit for check in result["checks"] if check.name == "node time"} == {30e-9}


def test_held_voltage_at_the_hottest_edge_by_hand(sized):
    values, figures, result = sized
    # the tracking amplifier's noise comes from a run at the hottest band edge, as ngspice reports it
    assert figures["ramp"]["amplifier_temperature"] == 85
    assert (values["hold_units"], values["autozero_time"], values["tracking_noise_devices"]) == (14, 2e-6, 4)
    kelvin = 85 + 273.15
    hold = 14 * figures["mim"]["low"]
    # kT/C of the hold capacitor and four input devices' density over the sampling bandwidth, 1 / (4 tau)
    held = math.sqrt(1.380649e-23 * kelvin / hold + 4 * figures["ramp"]["amplifier"] / (4 * 2e-6))
    assert result["ramp_totals"]["held"] == pytest.approx(held, rel=1e-9)
    assert found(result["checks"], "held", "85 C").value == pytest.approx(held, rel=1e-9)


def test_offset_stack_at_the_hot_edge(sized):
    values, figures, result = sized
    edge = plan_edge(result, "hot", 85)
    band = band_of(result, "hot")
    low_int = band.units * figures["mim"]["low"]
    start = max(abs(runs[0]["delay"]) for runs in result["ramp"]["hot"]["starts"].values())
    parts = {
        "half step": 0.5 * edge["per_code"] / min(edge["needed"].values()) * edge["uncancelled"],
        "start": start * edge["slope"] * WINDOW / low_int,
        "constant": result["ramp_totals"]["systematic"] * edge["conductance"] * WINDOW / low_int,
        "allowance": values["offset_allowance"] * edge["current"] * WINDOW / low_int,
    }
    assert edge["offset_parts"].keys() == parts.keys()
    for name, value in parts.items():
        assert edge["offset_parts"][name] == pytest.approx(value, rel=1e-6), name
    assert edge["offset"] == pytest.approx(sum(parts.values()), rel=1e-6)
    assert band.units == 29
    assert parts["allowance"] == pytest.approx(1.1e-9 * 8e-6 / (29 * 180e-15), rel=0.02)
    assert parts["allowance"] == pytest.approx(1.69e-3, rel=0.02)


@pytest.mark.parametrize("corner", ["tt_nom", "ff_hot_low"])
def test_constant_error_takes_the_largest_pedestal(sized, corner):
    values, figures, _ = sized
    runs = dict(figures["ramp"])
    runs["pedestals"] = dict(runs["pedestals"])
    runs["pedestals"][corner] = {cell: 3 * value for cell, value in runs["pedestals"][corner].items()}
    result = column.size(values, dict(figures, ramp=runs))

    def systematic(corners):
        return max(abs(runs["pedestals"][name]["precharge_dummy"]) + abs(runs["pedestals"][name]["autozero_dummy"])
                   for name in corners)
    largest = systematic([corner])
    assert result["ramp_totals"]["systematic"] == pytest.approx(largest, rel=1e-12)
    assert result["ramp_totals"]["systematic_hot"] == pytest.approx(systematic(HOT_CORNERS), rel=1e-12)
    assert (result["ramp_totals"]["systematic_hot"] == result["ramp_totals"]["systematic"]) is (corner in HOT_CORNERS)
    edge = plan_edge(result, "hot", 85)
    low_int = band_of(result, "hot").units * figures["mim"]["low"]
    assert edge["offset_parts"]["constant"] == pytest.approx(largest * edge["conductance"] * WINDOW / low_int,
                                                             rel=1e-9)


def test_gate_headroom_at_the_low_supply(sized):
    values, _, result = sized
    for name, plan in result["ramp"].items():
        for edge in plan["edges"]:
            for process, solved in edge["processes"].items():
                check = found(result["checks"], "gate headroom", f"{name} {edge['temperature']:g} C {process}")
                assert check.value == pytest.approx(1.62 - solved["vsg"], rel=1e-12)


def window_double_integral(start, length, steps=1000):
    """Midpoint sum of min(t, t') over [start, start + length] squared."""
    times = [start + (index + 0.5) * length / steps for index in range(steps)]
    # in rising order, times[i] is the smaller of the pair for every j >= i, both ways round
    total = sum(time * (2 * (steps - index) - 1) for index, time in enumerate(times))
    return total * (length / steps) ** 2


def test_double_integral_by_hand():
    assert window_double_integral(RESET_DELAY, WINDOW) == pytest.approx(
        RESET_DELAY * WINDOW ** 2 + WINDOW ** 3 / 3, rel=1e-5)


@pytest.mark.parametrize("band, temperature", [("cold", -40), ("room", 40), ("hot", 85)])
def test_i0_shot_noise_against_the_double_integral(sized, band, temperature):
    values, figures, result = sized
    edge = plan_edge(result, band, temperature)
    low_int = band_of(result, band).units * figures["mim"]["low"]
    c0 = values["c0_units"] * figures["mim"]["low"]
    variance = ((edge["conductance"] / (low_int * c0)) ** 2 * ELECTRON * edge["i0"] *
                window_double_integral(RESET_DELAY, WINDOW))
    assert edge["noise_terms"]["I0 shot"] == pytest.approx(math.sqrt(variance), rel=1e-3)


def test_corner_table_matches_the_specification():
    # the sizing's own table against the corners that sign-off runs, read by sizing/bias.py
    specification = {corner["name"]: (corner["process"], corner["vdd"], corner["temp"],
                                      "nom" if corner["cap"] == "typ" else corner["cap"])
                     for corner in bias.corners()}
    assert ramp.CORNERS == specification

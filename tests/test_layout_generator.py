"""Argument checks, geometry, matching patterns and netlists of the layout generators."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "layout" / "trevet.tcl"

COLUMN_N = "device nfet_01v8 w 5 l 10 nin 2 ratio 1 wc 5 lc 1 pattern cc"
DEVICES = {"nfet_01v8": 0.15, "nfet_01v8_lvt": 0.15, "pfet_01v8": 0.15, "pfet_01v8_lvt": 0.35}


def tcl(script, prelude=""):
    """Runs a script in tclsh with the library loaded; returns (ok, output)."""
    tclsh = shutil.which("tclsh")
    assert tclsh, "tclsh is not on PATH"
    text = (f"{prelude}\nsource {{{LIBRARY}}}\n"
            f"if {{[catch {{{script}}} message]}} {{puts stderr $message; exit 1}}\n")
    result = subprocess.run([tclsh], input=text, capture_output=True, text=True, timeout=60)
    return result.returncode == 0, result.stdout + result.stderr


# argument checks of any generator, shared by the generators' tests

def replaced(base, key, value):
    """The parameter list `base` with `key` set to `value`; a braced value stays one item."""
    items = re.findall(r"\{[^{}]*\}|\S+", base)
    pairs = dict(zip(items[0::2], items[1::2]))
    pairs[key] = value
    return " ".join(f"{k} {v}" for k, v in pairs.items())


def generator_check(generator, parameters):
    return tcl(f"puts [trevet::{generator}_check {{{parameters}}}]")


def assert_refused(generator, parameters, words):
    ok, output = generator_check(generator, parameters)
    assert not ok, f"accepted: {parameters}"
    assert output.startswith("trevet: "), output
    assert words in output, output


def assert_accepted(generator, parameters):
    ok, output = generator_check(generator, parameters)
    assert ok, output


def check(parameters):
    return generator_check("cascode_mirror", parameters)


def plan(parameters):
    ok, output = tcl(f"puts [trevet::cascode_mirror_plan [trevet::cascode_mirror_check {{{parameters}}}]]")
    assert ok, output
    words = output.split()
    return {key: float(value) for key, value in zip(words[0::2], words[1::2])}


def with_value(key, value, base=COLUMN_N):
    return replaced(base, key, value)


def refused(parameters, words):
    assert_refused("cascode_mirror", parameters, words)


# finger and length limits: just inside passes, just past fails

@pytest.mark.parametrize("key, inside, past, words", [
    ("w", "0.84", "0.83", "gives fingers of 0.415 um, under the nfet_01v8 minimum of 0.42 um"),
    ("wc", "0.84", "0.83", "gives fingers of 0.415 um, under the nfet_01v8 minimum"),
    ("lc", "0.15", "0.145", "lc 0.145 is under the nfet_01v8 minimum of 0.15 um"),
    ("l", "0.15", "0.145", "l 0.145 is under the nfet_01v8 minimum of 0.15 um"),
])
def test_size_limits(key, inside, past, words):
    ok, output = check(with_value(key, inside))
    assert ok, output
    refused(with_value(key, past), words)


@pytest.mark.parametrize("key", ["l", "lc"])
def test_length_upper_bound(key):
    # the kit's model bins end at 20.2 um, so a longer gate would draw but never simulate
    ok, output = check(with_value(key, "20"))
    assert ok, output
    refused(with_value(key, "20.005"), f"{key} 20.005 is over the maximum of 20 um")


@pytest.mark.parametrize("device, lmin", DEVICES.items())
def test_every_device_draws_at_its_minimum_length(device, lmin):
    # the main device and its cascode both at the device minimum, refused before
    # the cascode island could be wider than its unit
    shortest = f"device {device} w 1 l {lmin} wc 1 lc {lmin} nin 1 ratio 1 pattern id"
    ok, output = check(shortest)
    assert ok, output
    refused(with_value("l", f"{lmin - 0.005:.3f}", shortest), f"under the {device} minimum of {lmin:g} um")


def test_main_regions_widen_under_a_wide_island():
    # island 3 x 0.29 + 2 lc, plus 0.30 of gap, over two main regions:
    # lc 0.15 needs (1.17 + 0.30) / 2 - l = 0.585, rounded up to 0.59 um
    short = plan("device nfet_01v8 w 1 l 0.15 wc 1 lc 0.15 nin 1 ratio 1 pattern id")
    assert short["sd_main"] == pytest.approx(0.59)
    assert short["pitch"] == pytest.approx(0.74)
    # a long main device keeps the 0.29 um contacted region
    long = plan(COLUMN_N)
    assert long["sd_main"] == pytest.approx(0.29)
    assert long["pitch"] == pytest.approx(10.29)


def test_long_cascode_over_a_short_main_device():
    ok, output = check("device nfet_01v8 w 2 l 0.15 wc 2 lc 3.005 nin 2 ratio 1 pattern cc")
    assert ok, output


def test_row_width_limit_counts_dummies_and_ring():
    # id row of 19 units and 1 dummy a side: 40 fingers at 0.29 + l, one more
    # 0.29 region, 0.45 clearance and a 0.41 ring on each side: 40 l + 13.61
    base = "device nfet_01v8 w 1 l 9.655 wc 1 lc 1 nin 1 ratio 18 pattern id dummies 1"
    assert plan(base)["width"] == pytest.approx(40 * 9.655 + 13.61)
    assert check(base)[0]
    refused(with_value("l", "9.66", base), "400.01 um wide with its dummies and ring, over the 400 um limit")
    refused(with_value("dummies", "2", base), "over the 400 um limit")
    refused(with_value("ring", "0.51", base), "400.01 um wide")


@pytest.mark.parametrize("key, inside, past, base", [
    # main row: ring contact edge 0.12 um below the ring's inner edge, strip
    # contact edge 1.66 + w/2 + 0.27 + 0.12 above it, so (2.17 + w/2) / 2
    ("w", "55.26", "55.28", "device nfet_01v8_lvt w 1 l 0.15 wc 1 lc 0.15 nin 6 ratio 2 pattern id"),
    # cascode row under a 2.5 um ring: (wc/2 + 3.735) / 2
    ("wc", "52.13", "52.14", "device pfet_01v8 w 1 l 0.15 wc 1 lc 0.15 nin 10 ratio 1 pattern id ring 2.5"),
])
def test_latch_up_reach(key, inside, past, base):
    inside_set = with_value(key, inside, base)
    assert plan(inside_set)["reach"] == pytest.approx(14.9)
    assert check(inside_set)[0]
    refused(with_value(key, past, base), "um from the nearest tap contact, over the 14.9 um latch-up limit")


@pytest.mark.parametrize("value, words", [
    ("0.405", "ring 0.405 is under the minimum of 0.41 um"),
    ("2.505", "ring 2.505 is over the maximum of 2.5 um"),
    ("0.4125", "ring 0.4125 is off the 0.005 um grid"),
])
def test_ring_width_limits(value, words):
    for inside in ("0.41", "0.415", "2.5"):
        ok, output = check(with_value("ring", inside))
        assert ok, output
    refused(with_value("ring", value), words)


@pytest.mark.parametrize("key, inside, past", [
    ("dummies", "8", "9"),
    ("nin", "1", "0"),
    ("ratio", "1", "0"),
])
def test_count_limits(key, inside, past):
    base = with_value("pattern", "id")
    ok, output = check(with_value(key, inside, base))
    assert ok, output
    refused(with_value(key, past, base), f"{key} {past} is outside")


def test_count_upper_bounds():
    refused(with_value("nin", "1001"), "nin 1001 is outside 1 to 1000")
    refused(with_value("ratio", "1001"), "ratio 1001 is outside 1 to 1000")
    # a thousand units pass the count and meet the row limit instead
    refused(with_value("nin", "1000"), "over the 400 um limit")


@pytest.mark.parametrize("parameters, words", [
    (with_value("device", "nfet_nokit"), "unknown device 'nfet_nokit'"),
    (with_value("w", "abc"), "w 'abc' is not a number"),
    (with_value("w", "-5"), "under the nfet_01v8 minimum"),
    (with_value("w", "Inf"), "w 'Inf' is not a number"),
    (with_value("l", "-Inf"), "l '-Inf' is not a number"),
    (with_value("lc", "NaN"), "lc 'NaN' is not a number"),
    (with_value("w", "0x10"), "w '0x10' is not a number"),
    (with_value("l", "1e999"), "l 1e999 is out of range"),
    (with_value("w", "{}"), "w '' is not a number"),
    (with_value("w", "{5 5}"), "w '5 5' is not a number"),
    (with_value("ring", "{}"), "ring '' is not a number"),
    (with_value("nin", "1.5"), "nin '1.5' is not a whole number"),
    (with_value("dummies", "0x2"), "dummies '0x2' is not a whole number"),
    (with_value("pattern", "abab"), "pattern 'abab' is not one of cc, id"),
    (with_value("nin", "1"), "both odd"),
    (with_value("w", "5.005"), "w 5.005 gives fingers of 2.5025 um, off the 0.005 um grid"),
    (with_value("l", "10.0025"), "l 10.0025 is off the 0.005 um grid"),
    (with_value("lc", "1.001"), "lc 1.001 is off the 0.005 um grid"),
    (COLUMN_N + " spare 1", "unknown cascode mirror parameter 'spare'"),
    (COLUMN_N + " w 6", "cascode mirror parameter 'w' is given twice"),
    ("device nfet_01v8 w", "name and value pairs"),
])
def test_bad_arguments(parameters, words):
    refused(parameters, words)


def test_parameters_that_are_no_list():
    ok, output = tcl('trevet::cascode_mirror_check "device \\{nfet_01v8"')
    assert not ok and "trevet: cascode mirror parameters are not a Tcl list" in output, output


def test_leading_zero_reads_as_decimal():
    # expr would read 010 as octal 8
    ok, output = tcl(f"puts [trevet::cascode_mirror_netlist mirror {{{with_value('w', '010')}}}]")
    assert ok, output
    assert "W=5\n" in output and "W=4\n" not in output


# cell names that the netlist and the build take

@pytest.mark.parametrize("name, good", [
    ("mirror", True),
    ("m" + "x" * 63, True),
    ("m" + "x" * 64, False),
    ("", False),
    ("my mirror", False),
    ("mirror;rm", False),
    ("1mirror", False),
    ("mirror-a", False),
])
def test_cell_names(name, good):
    ok, output = tcl(f"puts [trevet::cascode_mirror_netlist {{{name}}} {{{COLUMN_N}}}]")
    assert ok == good, output
    if not good:
        assert output.startswith("trevet: cell name"), output


# guard ring arguments

@pytest.mark.parametrize("arguments, words", [
    ("nokit 0 0 5 5 0.41", "guard ring type 'nokit' is not one of psub, nwell"),
    ("psub 0 0 5 5 0.405", "guard ring width 0.405 is under the minimum of 0.41 um"),
    ("psub 0 0 5 5 2.505", "guard ring width 2.505 is over the maximum of 2.5 um"),
    ("psub 0 0 5 5 0.4125", "guard ring width 0.4125 is off the 0.005 um grid"),
    ("nwell 0 0 5 x 0.41", "guard ring y2 'x' is not a number"),
    ("nwell 0.0025 0 5 5 0.41", "guard ring x1 0.0025 is off the 0.005 um grid"),
    ("nwell 0 0 5 5.0025 0.41", "guard ring y2 5.0025 is off the 0.005 um grid"),
    ("psub 0 0 0.835 5 0.41", "under 0.84 um"),
])
def test_guard_ring_arguments(arguments, words):
    ok, output = tcl(f"trevet::guard_ring_check {arguments}")
    assert not ok and words in output, output
    assert tcl("trevet::guard_ring_check nwell 0 0 5 5 0.415")[0]
    assert tcl("trevet::guard_ring_check psub -1.005 0 0.84 0.84 2.5")[0]


# drawing with Magic's commands stubbed: every cut keeps its size

STUBS = """
set ::drawn {}
proc box {args} {set ::box [lrange $args 1 end]}
proc paint {layer} {lappend ::drawn [list $layer {*}$::box]}
proc label {args} {}
proc port {args} {}
"""

CUTS = {"pc": 0.17, "ndc": 0.17, "pdc": 0.17, "psc": 0.17, "nsc": 0.17, "mcon": 0.17, "via1": 0.26}


def drawn(script):
    ok, output = tcl(script + "\nforeach item $::drawn {puts $item}", prelude=STUBS)
    assert ok, output
    rectangles = []
    for line in output.splitlines():
        layer, *edges = line.split()
        x1, y1, x2, y2 = (float(edge.removesuffix("um")) for edge in edges)
        rectangles.append((layer, x1, y1, x2, y2))
    return rectangles


def on_grid(value):
    return abs(value / 0.005 - round(value / 0.005)) < 1e-6


def assert_whole_cuts(rectangles):
    assert rectangles
    for layer, x1, y1, x2, y2 in rectangles:
        assert all(on_grid(edge) for edge in (x1, y1, x2, y2)), (layer, x1, y1, x2, y2)
        if layer in CUTS:
            assert min(x2 - x1, y2 - y1) >= CUTS[layer] - 1e-9, (layer, x1, y1, x2, y2)


def test_centred_cut_on_half_a_grid_step():
    # a 0.17 cut centred 0.0025 off the grid once came out 0.165 wide
    rectangles = drawn("foreach cx {0.0025 0.1575 1.2375 -0.0025 397.8225} {trevet::crect pc $cx 0.0025 0.17 0.17}")
    assert len(rectangles) == 5
    for layer, x1, y1, x2, y2 in rectangles:
        assert (x2 - x1, y2 - y1) == (pytest.approx(0.17), pytest.approx(0.17))
    assert_whole_cuts(rectangles)


@pytest.mark.parametrize("kind", ["psub", "nwell"])
@pytest.mark.parametrize("width", ["0.41", "0.415", "0.425", "1.005", "2.495"])
def test_ring_cuts_at_odd_widths(kind, width):
    rectangles = drawn(f"trevet::guard_ring_draw {kind} -1.005 0 3.005 2.11 {width}")
    contacts = [r for r in rectangles if r[0] in ("psc", "nsc")]
    assert len(contacts) == 4
    assert_whole_cuts(rectangles)


def mirror_sets():
    text = (ROOT / "layout" / "cells.tcl").read_text() + (ROOT / "layout" / "sweep.tcl").read_text()
    return re.findall(r"^\s+(\w+)\s+cascode_mirror\s+\{([^}]*)\}", text, re.M)


@pytest.mark.parametrize("name, parameters", mirror_sets())
def test_mirror_cuts_at_every_listed_size(name, parameters):
    assert_whole_cuts(drawn(f"trevet::cascode_mirror_draw {{{parameters}}}"))


def test_sweep_covers_the_generator():
    sets = [dict(zip(p.split()[0::2], p.split()[1::2])) for name, p in mirror_sets() if "sweep" in name]
    assert len(sets) >= 12
    assert {s["device"] for s in sets} == set(DEVICES)
    assert {s.get("pattern", "cc") for s in sets} == {"cc", "id"}
    assert {s.get("dummies", "1") for s in sets} >= {"1", "2", "3"}
    odd = lambda value: round(float(value) / 0.005) % 2 == 1
    assert any(odd(s["l"]) for s in sets) and any(odd(s["lc"]) for s in sets)
    assert any(odd(s.get("ring", "0.41")) for s in sets)
    assert all(any(s["device"] == d and float(s["l"]) == lmin for s in sets) for d, lmin in DEVICES.items())
    wide = [s for s in sets if plan(" ".join(f"{k} {v}" for k, v in s.items()))["width"] > 30]
    assert any(float(s["w"]) + float(s["wc"]) > 51 for s in wide)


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

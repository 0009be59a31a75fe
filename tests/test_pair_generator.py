"""Common-centroid pair and ring cell generators: bounds, patterns, netlists and drawn geometry."""

import re

import pytest

from test_layout_generator import (ROOT, assert_accepted, assert_refused, assert_whole_cuts, drawn, generator_check,
                                   replaced, tcl)

COLUMN = "device nfet_01v8_lvt w 4 l 2 units 2 pattern cross guard double"
SINGLE = "device nfet_01v8 w 4 l 1 units 2 pattern abba"


def check(parameters):
    return generator_check("pair", parameters)


def plan(parameters):
    # unchecked, so that sizes past a limit can be measured too
    ok, output = tcl(f"puts [trevet::pair_plan [dict merge [trevet::pair_defaults] {{{parameters}}}]]")
    assert ok, output
    words = re.findall(r"\{[^}]*\}|\S+", output)
    return {key: value for key, value in zip(words[0::2], words[1::2])}


def with_value(key, value, base=SINGLE):
    return replaced(base, key, value)


def refused(parameters, words):
    assert_refused("pair", parameters, words)


def accepted(parameters):
    assert_accepted("pair", parameters)


# argument bounds: just inside passes, just past fails

@pytest.mark.parametrize("key, inside, past, words", [
    ("w", "0.84", "0.83", "pair w 0.83 gives fingers of 0.415 um, under the nfet_01v8 minimum of 0.42 um"),
    ("w", "1.01", "1.005", "gives fingers of 0.5025 um, off the 0.005 um grid"),
    ("l", "0.15", "0.145", "pair l 0.145 is under the nfet_01v8 minimum of 0.15 um"),
    ("l", "0.155", "0.1525", "pair l 0.1525 is off the 0.005 um grid"),
    ("units", "2", "1", "pair units 1 is outside 2 to 1000"),
    ("units", "4", "3", "pair units 3 is odd"),
    ("dummies", "1", "0", "pair dummies 0 is outside 1 to 8"),
    ("dummies", "8", "9", "pair dummies 9 is outside 1 to 8"),
    ("ring", "0.41", "0.405", "pair ring 0.405 is under the minimum of 0.41 um"),
    ("ring", "2.5", "2.505", "pair ring 2.505 is over the maximum of 2.5 um"),
])
def test_bounds(key, inside, past, words):
    accepted(with_value(key, inside))
    refused(with_value(key, past), words)


def test_length_upper_bound():
    accepted(with_value("l", "20"))
    refused(with_value("l", "20.005"), "pair l 20.005 is over the maximum of 20 um")


@pytest.mark.parametrize("parameters, words", [
    (with_value("device", "pfet_01v8"), "pair device 'pfet_01v8' is not one of nfet_01v8, nfet_01v8_lvt"),
    (with_value("device", "nokit"), "pair device 'nokit' is not one of"),
    (with_value("pattern", "id"), "pair pattern 'id' is not one of abba, cross"),
    (with_value("guard", "nwell"), "pair guard 'nwell' is not one of psub, double"),
    (with_value("w", "4x"), "pair w '4x' is not a number"),
    (with_value("units", "2.0"), "pair units '2.0' is not a whole number"),
    (SINGLE + " size 4", "unknown pair parameter 'size'"),
    (SINGLE + " w 5", "pair parameter 'w' is given twice"),
    ("device nfet_01v8 w", "pair parameters must be name and value pairs"),
])
def test_bad_arguments(parameters, words):
    refused(parameters, words)


# The row limit counts the whole drawing: 34 fingers of pitch 0.29 + l, the
# last region, 0.45 um of clearance and the ring on each side.
def test_row_width_limit():
    base = with_value("units", "8")
    for l, width in (("11.415", 34 * 11.705 + 0.29 + 0.9 + 0.82), ("11.42", 34 * 11.71 + 0.29 + 0.9 + 0.82)):
        assert float(plan(with_value("l", l, base))["width"]) == pytest.approx(width)
    accepted(with_value("l", "11.415", base))
    refused(with_value("l", "11.42", base), "pair is 400.15 um wide with its dummies and ring, over the 400 um limit")


def test_double_ring_and_joins_widen_the_drawing():
    # a double ring adds both rings, the 0.13 um p+ tap to n-well gap, the
    # well's 0.25 um inside the n+ ring and 0.18 um outside it; a cross adds
    # five join lines right of the row
    psub = float(plan(with_value("guard", "psub"))["width"])
    double = float(plan(with_value("guard", "double"))["width"])
    assert double - psub == pytest.approx(2 * (0.41 + 0.13 + 0.25 + 0.18))
    abba = plan(with_value("units", "4"))
    cross = plan(with_value("pattern", "cross", with_value("units", "4")))
    assert float(abba["row_end"]) == pytest.approx(float(cross["row_end"]) * 2 - 0.29 - 2 * 1.29)
    assert float(cross["xb2"]) == pytest.approx(float(cross["row_end"]) + 0.30 + 4 * 0.40 + 0.13)


# Latch-up reach of a row: the diffusion starts 2.6 um above the ring's inner
# edge and ends 2.02 um under the next; the contact rows sit 0.12 um into the
# tap, so the reach is 2.43 + w/4 and w = 49.88 is the widest unit.
@pytest.mark.parametrize("pattern", ["abba", "cross"])
def test_latch_up_reach(pattern):
    base = with_value("pattern", pattern)
    for w in ("4", "20", "49.88"):
        assert float(plan(with_value("w", w, base))["reach"]) == pytest.approx(2.43 + float(w) / 4)
    accepted(with_value("w", "49.88", base))
    refused(with_value("w", "49.89", base), "pair has diffusion 14.9025 um from the nearest tap contact")


# matching patterns

def pattern(parameters):
    ok, output = tcl(f"puts [trevet::pair_pattern {{{parameters}}}]")
    assert ok, output
    return [row.strip("{}").split() for row in re.findall(r"\{[^}]*\}|\S+", output)]


@pytest.mark.parametrize("units, rows", [
    (2, [["A", "B", "B", "A"]]),
    (4, [["A", "B", "B", "A", "A", "B", "B", "A"]]),
])
def test_abba(units, rows):
    assert pattern(with_value("units", str(units))) == rows


@pytest.mark.parametrize("units, rows", [
    (2, [["A", "B"], ["B", "A"]]),
    (4, [["A", "B", "B", "A"], ["B", "A", "A", "B"]]),
    (6, [["A", "B", "B", "A", "A", "B"], ["B", "A", "A", "B", "B", "A"]]),
])
def test_cross(units, rows):
    assert pattern(with_value("pattern", "cross", with_value("units", str(units)))) == rows


@pytest.mark.parametrize("kind", ["abba", "cross"])
@pytest.mark.parametrize("units", [2, 4, 6, 8, 10, 16])
def test_common_centroid(kind, units):
    rows = pattern(with_value("pattern", kind, with_value("units", str(units))))
    for side in "AB":
        places = [(x, y) for y, row in enumerate(rows) for x, unit in enumerate(row) if unit == side]
        assert len(places) == units
        centre = (sum(x for x, y in places) / units, sum(y for x, y in places) / units)
        assert centre == pytest.approx(((len(rows[0]) - 1) / 2, (len(rows) - 1) / 2))


# netlists

def netlist(parameters, name="trevet_test"):
    ok, output = tcl(f"puts -nonewline [trevet::pair_netlist {name} {{{parameters}}}]")
    assert ok, output
    return output


def test_netlist_devices():
    text = netlist(with_value("dummies", "2", COLUMN))
    lines = text.splitlines()
    assert ".subckt trevet_test DA DB GA GB S VSS VDD" in lines
    devices = [line.split() for line in lines if line.startswith("X")]
    side_a = [d for d in devices if d[0].startswith("XA")]
    side_b = [d for d in devices if d[0].startswith("XB")]
    dummies = [d for d in devices if d[0].startswith("XD")]
    assert len(side_a) == len(side_b) == 4
    assert all(d[1:5] == ["DA", "GA", "S", "VSS"] for d in side_a)
    assert all(d[1:5] == ["DB", "GB", "S", "VSS"] for d in side_b)
    assert len(dummies) == 8 and all(d[1:5] == ["S", "VSS", "S", "VSS"] for d in dummies)
    assert all(d[5:] == ["sky130_fd_pr__nfet_01v8_lvt", "L=2", "W=2"] for d in devices)
    assert lines[-1] == ".ends trevet_test"


def test_netlist_without_the_well_ring_has_no_vdd():
    assert ".subckt trevet_test DA DB GA GB S VSS\n" in netlist(SINGLE)


def test_netlist_refuses_a_bad_cell_name():
    ok, output = tcl(f"trevet::pair_netlist 1pair {{{SINGLE}}}")
    assert not ok and "cell name '1pair'" in output


# drawing with Magic stubbed

def listed(generator):
    text = (ROOT / "layout" / "cells.tcl").read_text() + (ROOT / "layout" / "sweep.tcl").read_text()
    return re.findall(rf"^\s+(\w+)\s+{generator}\s+\{{([^}}]*)\}}", text, re.M)


@pytest.mark.parametrize("name, parameters", listed("pair") + listed("ring"))
def test_cuts_at_every_listed_size(name, parameters):
    generator = "pair" if "pair" in name else "ring"
    assert_whole_cuts(drawn(f"trevet::{generator}_draw {{{parameters}}}"))


def test_listed_pairs():
    sets = {name: dict(zip(p.split()[0::2], p.split()[1::2])) for name, p in listed("pair")}
    assert {"trevet_pair_col", "trevet_pair_n", "trevet_pair_small", "trevet_pair_large"} <= set(sets)
    assert sets["trevet_pair_col"]["device"] == "nfet_01v8_lvt"
    assert sets["trevet_pair_col"]["guard"] == "double"
    assert sets["trevet_pair_n"]["device"] == "nfet_01v8"


@pytest.mark.parametrize("parameters", [COLUMN, with_value("dummies", "3", SINGLE),
                                        with_value("l", "0.15", with_value("w", "0.84", SINGLE))])
def test_drawn_gates_match_the_netlist(parameters):
    # every finger in the netlist is one gate rectangle of l by w/2
    rectangles = drawn(f"trevet::pair_draw {{{parameters}}}")
    fields = dict(zip(parameters.split()[0::2], parameters.split()[1::2]))
    gate = "nfetlvt" if fields["device"] == "nfet_01v8_lvt" else "nfet"
    gates = [r for r in rectangles if r[0] == gate]
    devices = [line for line in netlist(parameters).splitlines() if line.startswith("X")]
    assert len(gates) == len(devices)
    for layer, x1, y1, x2, y2 in gates:
        assert (x2 - x1, y2 - y1) == (pytest.approx(float(fields["l"])), pytest.approx(float(fields["w"]) / 2))


# ring cells

@pytest.mark.parametrize("parameters, words", [
    ("type psub w 1.995 h 2", "ring w 1.995 is under the minimum of 2 um"),
    ("type psub w 2 h 400.005", "ring h 400.005 is over the maximum of 400 um"),
    ("type nokit w 2 h 2", "guard ring type 'nokit' is not one of psub, nwell, double"),
    ("type double w 2 h 2 ring 0.405", "guard ring width 0.405 is under the minimum of 0.41 um"),
    ("type psub w 2 h 2 size 1", "unknown ring parameter 'size'"),
])
def test_ring_bounds(parameters, words):
    ok, output = tcl(f"trevet::ring_check {{{parameters}}}")
    assert not ok and words in output, output
    assert tcl("trevet::ring_check {type double w 2 h 400 ring 2.5}")[0]


@pytest.mark.parametrize("kind, ports, body", [
    ("psub", "D G S VSS", "XP D G S VSS sky130_fd_pr__nfet_01v8 "),
    ("nwell", "D G S VDD", "XP D G S VDD sky130_fd_pr__pfet_01v8 "),
    ("double", "D G S VSS VDD", "XP D G S VSS sky130_fd_pr__nfet_01v8 "),
])
def test_ring_netlists(kind, ports, body):
    ok, output = tcl(f"puts [trevet::ring_netlist trevet_test {{type {kind} w 2 h 2}}]")
    assert ok, output
    assert f".subckt trevet_test {ports}\n" in output
    assert body in output


def overlaps(a, b, gap):
    return a[1] < b[3] + gap and b[1] < a[3] + gap and a[2] < b[4] + gap and b[2] < a[4] + gap


@pytest.mark.parametrize("width", ["0.41", "0.415", "0.66", "1.005", "2.5"])
def test_double_ring_at_the_1v8_spacings(width):
    rectangles = drawn(f"trevet::guard_ring_draw double 0 0 3 2 {width}")
    assert_whole_cuts(rectangles)
    well = [r for r in rectangles if r[0] == "nwell"]
    ptap = [r for r in rectangles if r[0] == "psubdiff"]
    ntap = [r for r in rectangles if r[0] == "nsubdiff"]
    assert len(well) == 4 and len(ptap) == 4 and len(ntap) == 4

    # p+ tap at least 0.13 um from the well, n+ tap inside it by 0.18 um
    assert not any(overlaps(w, p, 0.13 - 1e-6) for w in well for p in ptap)
    inner = min(r[1] for r in ntap) - min(r[1] for r in well)
    assert inner == pytest.approx(0.18)
    # the well ring keeps nwell.1's 0.84 um on its narrowest side
    left = [r for r in well if r[1] == min(w[1] for w in well) and r[3] - r[1] < 3]
    assert left and left[0][3] - left[0][1] >= 0.84 - 1e-6


@pytest.mark.parametrize("name, parameters", listed("pair") + listed("ring"))
def test_poly_encloses_every_poly_contact(name, parameters):
    # licon.8: 0.05 um of poly around a poly contact, once missed on the
    # shared pad under several short dummies
    generator = "pair" if "pair" in name else "ring"
    rectangles = drawn(f"trevet::{generator}_draw {{{parameters}}}")
    poly = [r for r in rectangles if r[0] == "poly"]
    for contact in (r for r in rectangles if r[0] == "pc"):
        assert any(p[1] <= contact[1] - 0.05 + 1e-6 and p[3] >= contact[3] + 0.05 - 1e-6
                   and p[2] <= contact[2] + 1e-6 and p[4] >= contact[4] - 1e-6 for p in poly), (name, contact)

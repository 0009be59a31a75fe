"""Switch generator: bounds, dummy sizes, netlists and drawn geometry."""

import re

import pytest

from test_layout_generator import (ROOT, STUBS, assert_accepted, assert_refused, assert_whole_cuts, drawn, generator_check,
                                   replaced, tcl)

C0 = "device pfet_01v8 w 2 l 0.15 fingers 2 dummy hold ratio 0.5"
RESET = "device nfet_01v8 w 2 l 0.15 fingers 2 dummy hold ratio 0.5"

SIZES = {
    "p_col": C0,
    "p_bare": "device pfet_01v8 w 2 l 0.15 fingers 2 dummy none ratio 0.5",
    "n_reset": RESET,
    "p_small": "device pfet_01v8 w 0.84 l 0.15 fingers 2 dummy hold ratio 0.5",
    "n_small": "device nfet_01v8_lvt w 0.84 l 0.15 fingers 1 dummy both ratio 0.5",
    "n_large": "device nfet_01v8_lvt w 40 l 0.5 fingers 8 dummy both ratio 0.5 ring 1",
    "p_large": "device pfet_01v8_lvt w 24 l 0.35 fingers 6 dummy hold ratio 0.25",
    "one_finger_full_dummy": "device nfet_01v8 w 1 l 0.15 fingers 1 dummy hold ratio 1",
    "three_fingers_source": "device pfet_01v8 w 3 l 0.155 fingers 3 dummy source ratio 0.5 ring 0.415",
    "three_fingers_both": "device nfet_01v8 w 3 l 0.2 fingers 3 dummy both ratio 1 ring 0.425",
    "lvt_bare": "device pfet_01v8_lvt w 2.52 l 0.35 fingers 3 dummy none ratio 0.01",
    "tall_dummy": "device nfet_01v8 w 6 l 1 fingers 4 dummy hold ratio 0.3 ring 2.5",
}

GATES = {"nfet_01v8": "nfet", "nfet_01v8_lvt": "nfetlvt", "pfet_01v8": "pfet", "pfet_01v8_lvt": "pfetlvt"}


def fields(parameters):
    words = parameters.split()
    return dict(zip(words[0::2], words[1::2]))


def with_value(key, value, base=C0):
    return replaced(base, key, value)


def check(parameters):
    return generator_check("switch", parameters)


def refused(parameters, words):
    assert_refused("switch", parameters, words)


def accepted(parameters):
    assert_accepted("switch", parameters)


def plan(parameters, key):
    # unchecked, so that sizes past a limit can be measured too
    ok, output = tcl(f"puts [dict get [trevet::switch_plan [dict merge [trevet::switch_defaults] {{{parameters}}}]] {key}]")
    assert ok, output
    return float(output)


def test_defaults():
    ok, output = tcl("puts [trevet::switch_defaults]")
    assert ok and output.strip() == "device pfet_01v8 w 2 l 0.15 fingers 2 dummy hold ratio 0.5 ring 0.41"
    accepted("")


# argument bounds: just inside passes, just past fails

@pytest.mark.parametrize("key, inside, past, words", [
    ("w", "0.84", "0.835", "switch w 0.835 gives fingers of 0.4175 um, under the pfet_01v8 minimum of 0.42 um"),
    ("w", "2.01", "2.005", "switch w 2.005 gives fingers of 1.0025 um, off the 0.005 um grid"),
    ("l", "0.15", "0.145", "switch l 0.145 is under the pfet_01v8 minimum of 0.15 um"),
    ("l", "0.155", "0.1525", "switch l 0.1525 is off the 0.005 um grid"),
    ("l", "20", "20.005", "switch l 20.005 is over the maximum of 20 um"),
    ("fingers", "1", "0", "switch fingers 0 is outside 1 to 1000"),
    ("ratio", "1", "1.0001", "switch ratio 1.0001 must be over 0 and at most 1"),
    ("ratio", "0.21", "0.205", "switch ratio 0.205 gives dummy fingers of 0.41 um, under the pfet_01v8 minimum of 0.42 um"),
    ("ratio", "0.335", "0.3333", "switch ratio 0.3333 gives dummy fingers of 0.6666 um, off the 0.005 um grid"),
    ("ring", "0.41", "0.405", "switch ring 0.405 is under the minimum of 0.41 um"),
    ("ring", "2.5", "2.505", "switch ring 2.505 is over the maximum of 2.5 um"),
    ("ring", "0.415", "0.4125", "switch ring 0.4125 is off the 0.005 um grid"),
])
def test_bounds(key, inside, past, words):
    accepted(with_value(key, inside))
    refused(with_value(key, past), words)


def test_finger_width_with_three_fingers():
    base = with_value("fingers", "3", with_value("dummy", "none"))
    accepted(with_value("w", "1.26", base))
    refused(with_value("w", "1.255", base), "switch w 1.255 gives fingers of 0.4183 um, under the pfet_01v8 minimum")
    refused(with_value("w", "2", base), "switch w 2 gives fingers of 0.6667 um, off the 0.005 um grid")


@pytest.mark.parametrize("device, lmin", [("nfet_01v8", 0.15), ("nfet_01v8_lvt", 0.15),
                                          ("pfet_01v8", 0.15), ("pfet_01v8_lvt", 0.35)])
def test_every_device_at_its_minimum_length(device, lmin):
    base = with_value("device", device)
    accepted(with_value("l", f"{lmin:g}", base))
    refused(with_value("l", f"{lmin - 0.005:.3f}", base), f"under the {device} minimum of {lmin:g} um")


def test_dummy_none_still_checks_the_ratio():
    # no dummy finger is drawn, so a ratio that would split off the grid passes
    bare = with_value("dummy", "none")
    accepted(with_value("ratio", "0.3333", bare))
    accepted(with_value("ratio", "0.001", bare))
    refused(with_value("ratio", "0", bare), "switch ratio 0 must be over 0 and at most 1")
    refused(with_value("ratio", "-0.5", bare), "switch ratio -0.5 must be over 0 and at most 1")
    refused(with_value("ratio", "1.5", bare), "switch ratio 1.5 must be over 0 and at most 1")
    refused(with_value("ratio", "half", bare), "switch ratio 'half' is not a number")


def test_count_upper_bound():
    refused(with_value("fingers", "1001"), "switch fingers 1001 is outside 1 to 1000")
    # a thousand fingers pass the count and meet the row limit instead
    refused(with_value("w", "420", with_value("fingers", "1000")), "over the 400 um limit")


@pytest.mark.parametrize("parameters, words", [
    (with_value("device", "nokit"), "switch device 'nokit' is not one of nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt"),
    (with_value("device", "{}"), "switch device '' is not one of"),
    (with_value("dummy", "half"), "switch dummy 'half' is not one of hold, source, both, none"),
    (with_value("dummy", "Hold"), "switch dummy 'Hold' is not one of"),
    (with_value("w", "2x"), "switch w '2x' is not a number"),
    (with_value("w", "{}"), "switch w '' is not a number"),
    (with_value("w", "-2"), "switch w -2 gives fingers of -1 um, under the pfet_01v8 minimum"),
    (with_value("l", "abc"), "switch l 'abc' is not a number"),
    (with_value("l", "0x1"), "switch l '0x1' is not a number"),
    (with_value("ratio", "NaN"), "switch ratio 'NaN' is not a number"),
    (with_value("ratio", "Inf"), "switch ratio 'Inf' is not a number"),
    (with_value("ratio", "{0.5 0.5}"), "switch ratio '0.5 0.5' is not a number"),
    (with_value("ring", "{}"), "switch ring '' is not a number"),
    (with_value("fingers", "2.0"), "switch fingers '2.0' is not a whole number"),
    (with_value("fingers", "0x2"), "switch fingers '0x2' is not a whole number"),
    (C0 + " size 4", "unknown switch parameter 'size'"),
    (C0 + " w 4", "switch parameter 'w' is given twice"),
    ("device pfet_01v8 w", "switch parameters must be name and value pairs"),
])
def test_bad_arguments(parameters, words):
    refused(parameters, words)


def test_parameters_that_are_no_list():
    ok, output = tcl('trevet::switch_check "device \\{pfet_01v8"')
    assert not ok and "trevet: switch parameters are not a Tcl list" in output, output


# Whole-drawing limits. The row is every finger at 0.29 + l, one more 0.29
# region an island, 0.30 between islands, 0.45 of clearance and the ring on
# each side; the diffusion starts 1.5 um above the ring's inner edge and ends
# 1.5 um under the top one, with the contact rows 0.12 um into the ring.

def test_row_width_limit():
    base = "device nfet_01v8 w 8.4 fingers 20 dummy none"
    for l, width in (("19.605", 20 * 19.895 + 0.29 + 0.9 + 0.82), ("19.61", 20 * 19.9 + 0.29 + 0.9 + 0.82)):
        assert plan(with_value("l", l, base), "width") == pytest.approx(width)
    accepted(with_value("l", "19.605", base))
    refused(with_value("l", "19.61", base), "switch is 400.01 um wide with its dummies and ring, over the 400 um limit")


def test_row_width_counts_the_dummies_and_the_well():
    # a hold dummy adds its island and the gap; a pfet's ring adds 0.18 um of well a side
    bare = plan(with_value("dummy", "none", RESET), "width")
    hold = plan(RESET, "width")
    both = plan(with_value("dummy", "both", RESET), "width")
    assert hold - bare == pytest.approx(0.30 + 0.44 + 0.29)
    assert both - bare == pytest.approx(2 * (0.30 + 0.44 + 0.29))
    assert plan(C0, "width") - hold == pytest.approx(2 * 0.18)


def test_latch_up_reach():
    base = "device nfet_01v8 fingers 1 dummy none"
    for w in ("2", "20", "25.76"):
        assert plan(with_value("w", w, base), "reach") == pytest.approx(2.02 + float(w) / 2)
    accepted(with_value("w", "25.76", base))
    refused(with_value("w", "25.765", base), "switch has diffusion 14.9025 um from the nearest tap contact, over the 14.9 um latch-up limit")


@pytest.mark.parametrize("parameters, height", [
    # main island the taller, then the dummy the taller, then both alike
    ("device nfet_01v8 w 0.84 fingers 1 dummy both ratio 0.5", 0.84),
    ("device nfet_01v8 w 2 fingers 2 dummy hold ratio 0.74", 1.48),
    ("device nfet_01v8 w 2 fingers 2 dummy source ratio 0.74", 1.48),
    ("device nfet_01v8 w 2 fingers 2 dummy hold ratio 0.5", 1.0),
])
def test_tallest_island_sets_the_row(parameters, height):
    assert plan(parameters, "height") == pytest.approx(height)
    assert plan(parameters, "reach") == pytest.approx(2.02 + height / 2)


# netlists

def netlist(parameters, name="trevet_test"):
    ok, output = tcl(f"puts -nonewline [trevet::switch_netlist {name} {{{parameters}}}]")
    assert ok, output
    return output


def devices(parameters):
    return [line.split() for line in netlist(parameters).splitlines() if line.startswith("X")]


def groups(parameters):
    result = {}
    for device in devices(parameters):
        kind = device[0][1]
        count, widths = result.get(kind, (0, set()))
        result[kind] = (count + 1, widths | {device[7]})
    return result


@pytest.mark.parametrize("parameters, expected", [
    (C0, {"M": (2, {"W=1"}), "H": (1, {"W=1"})}),
    (with_value("dummy", "source"), {"M": (2, {"W=1"}), "S": (1, {"W=1"})}),
    (with_value("dummy", "both"), {"M": (2, {"W=1"}), "S": (1, {"W=1"}), "H": (1, {"W=1"})}),
    (with_value("dummy", "none"), {"M": (2, {"W=1"})}),
    (with_value("ratio", "1"), {"M": (2, {"W=1"}), "H": (2, {"W=1"})}),
    # ratio x fingers rounds half up, and never below one finger
    (with_value("ratio", "0.75"), {"M": (2, {"W=1"}), "H": (2, {"W=0.75"})}),
    (with_value("ratio", "0.74"), {"M": (2, {"W=1"}), "H": (1, {"W=1.48"})}),
    (with_value("ratio", "0.21"), {"M": (2, {"W=1"}), "H": (1, {"W=0.42"})}),
    (SIZES["n_small"], {"M": (1, {"W=0.84"}), "S": (1, {"W=0.42"}), "H": (1, {"W=0.42"})}),
    (SIZES["n_large"], {"M": (8, {"W=5"}), "S": (4, {"W=5"}), "H": (4, {"W=5"})}),
    (SIZES["p_large"], {"M": (6, {"W=4"}), "H": (2, {"W=3"})}),
    (SIZES["three_fingers_both"], {"M": (3, {"W=1"}), "S": (3, {"W=1"}), "H": (3, {"W=1"})}),
])
def test_dummy_fingers_and_widths(parameters, expected):
    assert groups(parameters) == expected


@pytest.mark.parametrize("parameters", [C0, RESET, SIZES["p_small"], SIZES["n_small"], SIZES["n_large"],
                                        SIZES["three_fingers_source"], SIZES["three_fingers_both"]])
def test_terminals_of_every_finger(parameters):
    body = "VSS" if fields(parameters)["device"].startswith("n") else "VDD"
    model = "sky130_fd_pr__" + fields(parameters)["device"]
    length = f"L={float(fields(parameters)['l']):g}"
    mains = []
    for device in devices(parameters):
        assert device[4:7] == [body, model, length], device
        if device[0].startswith("XM"):
            mains.append(device[1:4])
        elif device[0].startswith("XH"):
            assert device[1:4] == ["B", "GD", "B"], device
        else:
            assert device[0].startswith("XS") and device[1:4] == ["A", "GD", "A"], device
    # A g B g A ...: each main finger has one edge on A and one on B
    assert all(sorted((d, s)) == ["A", "B"] and g == "G" for d, g, s in mains)
    for left, right in zip(mains, mains[1:]):
        assert left[2] == right[0]


def test_half_size_hold_dummy_matches_the_main_overlap():
    # the main fingers put w of gate edge on B, the dummy's two edges put
    # 2 x ratio x w there, so ratio 0.5 balances them
    for parameters in (C0, RESET, SIZES["p_small"], SIZES["n_large"]):
        on_b = {"M": 0.0, "H": 0.0}
        for device in devices(parameters):
            kind = device[0][1]
            if kind in on_b:
                on_b[kind] += float(device[7][2:]) * [device[1], device[3]].count("B")
        assert on_b["H"] == pytest.approx(on_b["M"]), parameters


@pytest.mark.parametrize("parameters, ports", [
    (C0, "A B G GD VDD"),
    (with_value("dummy", "none"), "A B G GD VDD"),
    (RESET, "A B G GD VSS"),
    (with_value("dummy", "none", RESET), "A B G GD VSS"),
    (SIZES["p_large"], "A B G GD VDD"),
    (SIZES["n_small"], "A B G GD VSS"),
])
def test_ports(parameters, ports):
    lines = netlist(parameters).splitlines()
    assert lines[0].startswith("* trevet switch ") and "trevet::switch_netlist" in lines[0]
    assert lines[1] == f".subckt trevet_test {ports}"
    assert lines[-1] == ".ends trevet_test"


def test_no_gd_device_without_dummies():
    assert all(device[2] == "G" for device in devices(with_value("dummy", "none")))


def test_netlist_refuses_a_bad_cell_name():
    ok, output = tcl(f"trevet::switch_netlist 1switch {{{C0}}}")
    assert not ok and "cell name '1switch'" in output


# drawing with Magic stubbed

def listed():
    text = (ROOT / "layout" / "cells.tcl").read_text() + (ROOT / "layout" / "sweep.tcl").read_text()
    return dict(re.findall(r"^\s+(\w+)\s+switch\s+\{([^}]*)\}", text, re.M))


EVERY_SIZE = {**SIZES, **listed()}


@pytest.mark.parametrize("name", EVERY_SIZE)
def test_cuts_at_every_size(name):
    assert_whole_cuts(drawn(f"trevet::switch_draw {{{EVERY_SIZE[name]}}}"))


@pytest.mark.parametrize("name", EVERY_SIZE)
def test_poly_encloses_every_poly_contact(name):
    rectangles = drawn(f"trevet::switch_draw {{{EVERY_SIZE[name]}}}")
    poly = [r for r in rectangles if r[0] == "poly"]
    for contact in (r for r in rectangles if r[0] == "pc"):
        assert any(p[1] <= contact[1] - 0.05 + 1e-6 and p[3] >= contact[3] + 0.05 - 1e-6
                   and p[2] <= contact[2] + 1e-6 and p[4] >= contact[4] - 1e-6 for p in poly), (name, contact)


@pytest.mark.parametrize("name", EVERY_SIZE)
def test_drawn_gates_match_the_netlist(name):
    # every finger in the netlist is one gate rectangle of its L by W
    parameters = EVERY_SIZE[name]
    gate = GATES[fields(parameters)["device"]]
    drawn_sizes = sorted((round(x2 - x1, 4), round(y2 - y1, 4))
                         for layer, x1, y1, x2, y2 in drawn(f"trevet::switch_draw {{{parameters}}}") if layer == gate)
    listed_sizes = sorted((float(d[6][2:]), float(d[7][2:])) for d in devices(parameters))
    assert drawn_sizes == [(pytest.approx(l), pytest.approx(w)) for l, w in listed_sizes]


# Nets traced through the drawn shapes: shapes on one conductor join where
# they touch, and a cut joins the conductors it lies on. Port labels name the
# nets. The diffusion contacts stand for the source and drain beside a gate.

LABELS = STUBS + """
set ::labels {}
proc label {name position layer} {lappend ::labels [list $name $layer {*}$::box]}
proc port {make index} {lset ::labels end [linsert [lindex $::labels end] end $index]}
"""

CONDUCTOR = {"poly": "poly", "li": "li", "m1": "m1", "m2": "m2", **{gate: "poly" for gate in GATES.values()}}
CUT = {"pc": ("poly", "li"), "ndc": ("li",), "pdc": ("li",), "psc": ("li",), "nsc": ("li",),
       "mcon": ("li", "m1"), "via1": ("m1", "m2")}


def traced(parameters):
    script = (f"trevet::switch_draw {{{parameters}}}\n"
              "foreach item $::drawn {puts \"shape $item\"}\n"
              "foreach item $::labels {puts \"label $item\"}")
    ok, output = tcl(script, prelude=LABELS)
    assert ok, output
    shapes, labels = [], []
    for line in output.splitlines():
        kind, *words = line.split()
        if kind == "shape":
            shapes.append((words[0], *(float(w.removesuffix("um")) for w in words[1:])))
        else:
            name, layer, *rest = words
            labels.append((name, layer, *(float(w.removesuffix("um")) for w in rest[:4]), int(rest[4])))
    return shapes, labels


def touch(a, b, strict=False):
    gap = -1e-6 if strict else 1e-6
    return a[1] < b[3] + gap and b[1] < a[3] + gap and a[2] < b[4] + gap and b[2] < a[4] + gap


def nets(shapes, labels):
    parent = list(range(len(shapes)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    def layers(shape):
        return CUT.get(shape[0], (CONDUCTOR.get(shape[0]),))

    for i, a in enumerate(shapes):
        for j in range(i):
            b = shapes[j]
            cut_a, cut_b = a[0] in CUT, b[0] in CUT
            if cut_a and cut_b:
                continue
            if not set(layers(a)) & set(layers(b)) or None in layers(a) + layers(b):
                continue
            if touch(a, b, strict=cut_a or cut_b):
                parent[root(i)] = root(j)

    names = {}
    for name, layer, *box, index in labels:
        hits = {root(i) for i, s in enumerate(shapes) if s[0] == layer and touch(s, ("", *box), strict=True)}
        assert len(hits) == 1, (name, hits)
        hit = hits.pop()
        assert hit not in names, f"{name} and {names.get(hit)} on one net"
        names[hit] = name
    return lambda i: names.get(root(i))


def drawn_terminals(parameters):
    """(left, gate, right) nets of every drawn gate, from left to right."""
    shapes, labels = traced(parameters)
    net = nets(shapes, labels)
    gate_layer = GATES[fields(parameters)["device"]]
    diffusion = {"ndiff", "pdiff"}
    contacts = [i for i, s in enumerate(shapes) if s[0] in ("ndc", "pdc")]
    result = []
    for g in sorted((i for i, s in enumerate(shapes) if s[0] == gate_layer), key=lambda i: shapes[i][1]):
        gate = shapes[g]
        island = [s for s in shapes if s[0] in diffusion and touch(s, gate, strict=True)]
        assert len(island) == 1, gate

        def beside(side):
            found = [i for i in contacts if touch(shapes[i], island[0], strict=True)
                     and (0 <= gate[1] - shapes[i][3] < 0.29 if side < 0 else 0 <= shapes[i][1] - gate[3] < 0.29)]
            assert len(found) == 1, (gate, side, found)
            return net(found[0])

        result.append((beside(-1), net(g), beside(1)))
    return result, labels


@pytest.mark.parametrize("name", list(SIZES))
def test_drawn_nets_match_the_netlist(name):
    parameters = SIZES[name]
    terminals, _ = drawn_terminals(parameters)
    assert terminals == [tuple(d[1:4]) for d in devices(parameters)]


@pytest.mark.parametrize("parameters", [C0, RESET, SIZES["p_large"], SIZES["one_finger_full_dummy"]])
def test_hold_dummy_source_and_drain_on_the_hold_net(parameters):
    terminals, _ = drawn_terminals(parameters)
    dummies = [t for t in terminals if t[1] == "GD"]
    assert dummies and all(t == ("B", "GD", "B") for t in dummies)


@pytest.mark.parametrize("parameters, rail", [(C0, "VDD"), (with_value("dummy", "none"), "VDD"),
                                              (RESET, "VSS"), (with_value("dummy", "none", RESET), "VSS")])
def test_port_labels(parameters, rail):
    # GD stays a labelled port without dummies, on a bus that reaches no gate
    terminals, labels = drawn_terminals(parameters)
    assert [(name, index) for name, *rest, index in labels] == list(zip(["A", "B", "G", "GD", rail], range(1, 6)))
    assert {name: layer for name, layer, *rest in labels} == {"A": "m2", "B": "m2", "G": "m2", "GD": "m2", rail: "m1"}
    if "none" in parameters:
        assert all(t[1] == "G" for t in terminals)


@pytest.mark.parametrize("name", [n for n, p in SIZES.items() if "pfet" in p])
def test_pfets_sit_in_the_ring_well(name):
    rectangles = drawn(f"trevet::switch_draw {{{SIZES[name]}}}")
    wells = [r for r in rectangles if r[0] == "nwell"]
    assert len(wells) == 1
    well = wells[0]
    for r in rectangles:
        if r[0] in ("pdiff", "pdc") or r[0] in GATES.values():
            assert well[1] <= r[1] and well[2] <= r[2] and r[3] <= well[3] and r[4] <= well[4], r


@pytest.mark.parametrize("name", [n for n, p in SIZES.items() if "nfet" in p])
def test_nfets_draw_no_well(name):
    assert not any(r[0] == "nwell" for r in drawn(f"trevet::switch_draw {{{SIZES[name]}}}"))


# The GD bar and everything on it keep 1 um from the B bus. At 0.2 um the
# extracted pedestal of the column's cell lost most of its rejection, and the
# cell's height alone cannot show where the bar sits.

def gd_wiring_gaps(parameters):
    """(layer, gap to the B bus) of every shape on GD but the dummy gates."""
    shapes, labels = traced(parameters)
    net = nets(shapes, labels)
    gate = GATES[fields(parameters)["device"]]
    b_bus = [s for i, s in enumerate(shapes) if net(i) == "B" and s[0] == "m2"]
    assert len(b_bus) == 1, b_bus
    b_top = b_bus[0][4]
    gates = [s for s in shapes if s[0] == gate]
    result = []
    for i, shape in enumerate(shapes):
        if net(i) != "GD" or shape[0] == gate:
            continue
        if shape[0] == "poly" and any(touch(shape, g, strict=True) for g in gates):
            continue
        result.append((shape[0], shape[2] - b_top))
    return result


@pytest.mark.parametrize("name", ["trevet_switch_p_col", "trevet_switch_n_col"])
def test_gd_bar_keeps_1um_from_the_b_bus(name):
    gaps = gd_wiring_gaps(listed()[name])
    layers = {layer for layer, gap in gaps}
    assert {"poly", "pc", "li", "mcon", "m1", "via1", "m2"} <= layers, layers
    assert min(gap for layer, gap in gaps) >= 1.0 - 1e-6, sorted(gaps, key=lambda item: item[1])[:3]

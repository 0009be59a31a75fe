"""Unit MiM array generator: bounds, patterns and plates, netlists and drawn geometry."""

from collections import Counter

import pytest

from test_layout_generator import (ROOT, assert_accepted, assert_refused, assert_whole_cuts, drawn, generator_check,
                                   replaced, tcl)

COLUMN = ("w 10 l 10 pattern {zzzzzzzzzz cdadacdacb cabda-adcd dabcdcacda} "
          "groups {z C0 a S0 b S1 c S2 d S3} plates {z P0 a PI b PI c PI d PI}")
SMALL = "w 5 l 5 pattern {ab} groups {a P b N}"
LARGE = "w 20 l 20 pattern {abba baab abba baab} groups {a A b B} plates {a BOT b BOT} dummies 2"
ONE = "w 1 l 1.4 pattern {a} groups {a T}"
DASH = "w 5 l 8 pattern {a-b b-a} groups {a X b Y}"
THREE = "w 3.005 l 4.005 pattern {aa bc cb dd} groups {a U b V c W d Z} plates {a PA b PB c PB d PC} dummies 2"
OWN = [("column", COLUMN), ("small", SMALL), ("large", LARGE), ("one", ONE), ("dash", DASH), ("three", THREE)]

GAP = 0.84      # capm.2a
APART = 1.34    # capm.11
SURROUND = 0.14  # capm.3
EPS = 1e-6


def with_value(key, value, base=SMALL):
    return replaced(base, key, value)


def check(parameters):
    return generator_check("mim_array", parameters)


def refused(parameters, text):
    assert_refused("mim_array", parameters, text)


def accepted(parameters):
    assert_accepted("mim_array", parameters)


def checked(parameters):
    """The checked arguments: w, l, dummies, pattern rows, groups in order and plates."""
    ok, output = tcl(f"""set p [trevet::mim_array_check {{{parameters}}}]
        puts "[dict get $p w] [dict get $p l] [dict get $p dummies]"
        puts [join [dict get $p pattern]]
        puts [dict get $p groups]
        puts [dict get $p plates]""")
    assert ok, output
    sizes, pattern, groups, plates = output.splitlines()
    w, l, dummies = sizes.split()
    groups = groups.split()
    plates = plates.split()
    return {"w": float(w), "l": float(l), "dummies": int(dummies), "pattern": pattern.split(),
            "groups": list(zip(groups[0::2], groups[1::2])), "plates": dict(zip(plates[0::2], plates[1::2]))}


def plan_value(parameters, key):
    # unchecked, so that sizes past a limit can be measured too
    ok, output = tcl(f"""set p [trevet::parameters "mim array" [trevet::mim_array_defaults] {{{parameters}}}]
        dict set p groups [trevet::mim_pairs groups [dict get $p groups]]
        set plates [dict create]
        foreach key [dict keys [dict get $p groups]] {{dict set plates $key B}}
        dict set p plates $plates
        puts [dict get [trevet::mim_array_plan $p] {key}]""")
    assert ok, output
    return output.strip()


def listed():
    ok, output = tcl(f"""source {{{ROOT / 'layout' / 'cells.tcl'}}}
        foreach {{name generator parameters}} $trevet_cells {{
            if {{$generator eq "mim_array"}} {{puts "$name\\t$parameters"}}
        }}""")
    assert ok, output
    return [tuple(line.split("\t")) for line in output.splitlines() if line]


SIZES = OWN + listed()


# argument bounds: just inside passes, just past fails

@pytest.mark.parametrize("key, inside, past, text", [
    ("w", "1", "0.995", "mim array w 0.995 is under the minimum of 1 um"),
    ("w", "30", "30.005", "mim array w 30.005 is over the maximum of 30 um"),
    ("w", "5.005", "5.0025", "mim array w 5.0025 is off the 0.005 um grid"),
    ("l", "30", "30.005", "mim array l 30.005 is over the maximum of 30 um"),
    ("l", "5.005", "5.0025", "mim array l 5.0025 is off the 0.005 um grid"),
    ("dummies", "1", "0", "mim array dummies 0 is outside 1 to 2"),
    ("dummies", "2", "3", "mim array dummies 3 is outside 1 to 2"),
])
def test_bounds(key, inside, past, text):
    accepted(with_value(key, inside))
    refused(with_value(key, past), text)


def test_length_under_the_kit_minimum():
    refused(with_value("l", "0.995", ONE), "mim array l 0.995 is under the minimum of 1 um")


# A row needs one 0.4 um track per group and one for the dummy tie, at a
# pitch of 0.7 um: one group needs l of 1.4 um, four groups 3.5 um.
@pytest.mark.parametrize("pattern, groups, inside, past, row, tracks", [
    ("{a}", "{a A}", "1.4", "1.395", 1, 2),
    ("{abab abcd}", "{a S0 b S1 c S2 d S3}", "3.5", "3.495", 2, 5),
    ("{abcd abab}", "{a S0 b S1 c S2 d S3}", "3.5", "3.495", 1, 5),
    ("{aaaa abcd aaaa}", "{a S0 b S1 c S2 d S3}", "3.5", "3.495", 2, 5),
])
def test_tracks_must_fit_the_unit(pattern, groups, inside, past, row, tracks):
    base = f"w 2 pattern {pattern} groups {groups}"
    accepted(with_value("l", inside, base))
    refused(with_value("l", past, base),
            f"mim array l {past} is under the {inside} um that row {row} needs for {tracks} metal4 tracks")


# Width: 13 columns of w + 0.84, less one gap, 1.34 um to the bus, a 0.5 um
# bus and the dummies' 0.62 um of metal4 left of the first capm: 13 w + 12.54.
# Height: 13 rows of l + 0.84, less one gap, and the plate's 0.14 um at both
# ends: 13 l + 10.36.
def test_width_limit():
    base = "l 2 pattern {aaaaaaaaaaa} groups {a A}"
    assert float(plan_value(with_value("w", "29.8", base), "width")) == pytest.approx(399.94)
    assert float(plan_value(with_value("w", "29.805", base), "width")) == pytest.approx(400.005)
    accepted(with_value("w", "29.8", base))
    refused(with_value("w", "29.805", base), "mim array is 400.005 um wide with its dummies and buses, over the 400 um limit")


def test_height_limit():
    base = "w 2 pattern {a a a a a a a a a a a} groups {a A}"
    assert float(plan_value(with_value("l", "29.97", base), "height")) == pytest.approx(399.97)
    accepted(with_value("l", "29.97", base))
    refused(with_value("l", "29.975", base), "mim array is 400.035 um tall with its dummies and buses, over the 400 um limit")


@pytest.mark.parametrize("parameters, text", [
    (with_value("pattern", "{ab a}"), "pattern row 2 'a' is 1 units long where row 1 is 2"),
    (with_value("pattern", "{a ab}"), "pattern row 2 'ab' is 2 units long where row 1 is 1"),
    (with_value("pattern", "{ab ax}"), "pattern row 2 'ax' uses key 'x', which no group names"),
    (with_value("pattern", "{aa aa}"), "group 'b' (N) is not used in the pattern"),
    (with_value("pattern", "{a!b}", with_value("groups", "{a P b N}")), "pattern row 1 'a!b' holds a character"),
    (with_value("pattern", "{}"), "mim array pattern has no row"),
    (with_value("pattern", "{{ab}c}"), "mim array pattern is not a Tcl list"),
    (with_value("pattern", "{ab --}"), "pattern row 2 '--' has no live unit"),
    (with_value("plates", "{a X b Y}", with_value("pattern", "{aa ab}")),
     "pattern row 2 'ab' has units on plates X and Y"),
    (with_value("plates", "{a X b Y}", with_value("pattern", "{aa bb aa}")),
     "plate X takes rows 1 and 3 but not row 2 between them"),
    (with_value("plates", "{a X b Y}", with_value("pattern", "{bb aa bb}")),
     "plate Y takes rows 1 and 3 but not row 2 between them"),
    (with_value("plates", "{a X b Y c X}", "w 5 l 5 pattern {a b c} groups {a P b N c M}"),
     "plate X takes rows 1 and 3 but not row 2 between them"),
    (with_value("groups", "{a P b}"), "mim array groups must be key and port name pairs"),
    (with_value("groups", "{ab P b N}"), "mim array groups key 'ab' must be one letter or digit"),
    (with_value("groups", "{- P b N}"), "mim array groups key '-' must be one letter or digit"),
    (with_value("groups", "{a P a N}"), "mim array groups key 'a' is given twice"),
    (with_value("groups", "{a 1P b N}"), "mim array groups name '1P' must be a letter"),
    (with_value("groups", "{a P b N;x}"), "mim array groups name 'N;x' must be a letter"),
    (with_value("groups", "{a P b P}"), "group port 'P' names two groups"),
    (with_value("groups", "{a P b p}"), "group port 'p' names two groups, or two that SPICE reads as one"),
    (with_value("groups", "{a P b B}"), "mim array plate 'B' is also the name of a group port"),
    (with_value("groups", "{a P b b}"), "mim array plate 'B' is also the name of a group port"),
    (with_value("plates", "{a P b P}"), "mim array plate 'P' is also the name of a group port"),
    (with_value("plates", "{a Q b q}"), "mim array plate 'q' and 'Q' are one name in SPICE"),
    (with_value("plates", "{a Q}"), "mim array group 'b' (N) has no plate"),
    (with_value("plates", "{a Q b Q c Q}"), "mim array plate key 'c' (Q) is no group key"),
    (with_value("plates", "{a Q b}"), "mim array plates must be key and port name pairs"),
    (with_value("w", "ten"), "mim array w 'ten' is not a number"),
    (with_value("dummies", "1.0"), "mim array dummies '1.0' is not a whole number"),
    (SMALL + " units 4", "unknown mim array parameter 'units'"),
    (SMALL + " w 6", "mim array parameter 'w' is given twice"),
])
def test_bad_arguments(parameters, text):
    refused(parameters, text)


def test_default_plate_and_groups():
    arguments = checked("w 5 l 5")
    assert arguments["pattern"] == ["ab"]
    assert arguments["groups"] == [("a", "P"), ("b", "N")]
    assert arguments["plates"] == {"a": "B", "b": "B"}


# netlists

def netlist(parameters, name="trevet_test"):
    ok, output = tcl(f"puts -nonewline [trevet::mim_array_netlist {name} {{{parameters}}}]")
    assert ok, output
    return output


def expected_ports(arguments):
    ports = [port for key, port in arguments["groups"]]
    for key, port in arguments["groups"]:
        plate = arguments["plates"][key]
        if plate not in ports:
            ports.append(plate)
    return ports


@pytest.mark.parametrize("parameters, counts, dummies, ports", [
    (COLUMN, {"C0": 10, "S0": 9, "S1": 3, "S2": 8, "S3": 9}, 12 * 6 - 39, "C0 S0 S1 S2 S3 P0 PI"),
    (SMALL, {"P": 1, "N": 1}, 4 * 3 - 2, "P N B"),
    (LARGE, {"A": 8, "B": 8}, 8 * 8 - 16, "A B BOT"),
    (DASH, {"X": 2, "Y": 2}, 5 * 4 - 4, "X Y B"),
    (THREE, {"U": 2, "V": 2, "W": 2, "Z": 2}, 6 * 8 - 8, "U V W Z PA PB PC"),
])
def test_netlist_units(parameters, counts, dummies, ports):
    lines = netlist(parameters).splitlines()
    assert lines[0] == "* trevet unit MiM array, written by trevet::mim_array_netlist"
    assert f".subckt trevet_test {ports}" in lines
    assert lines[-1] == ".ends trevet_test"
    arguments = checked(parameters)
    size = f"W={arguments['w']:g} L={arguments['l']:g}"
    devices = [line.split() for line in lines if line.startswith("X")]
    live = [d for d in devices if d[0].startswith("XC")]
    spare = [d for d in devices if d[0].startswith("XD")]
    assert Counter(d[1] for d in live) == counts
    assert len(spare) == dummies
    assert all(d[1] == d[2] for d in spare)
    assert all(d[3:] == ["sky130_fd_pr__cap_mim_m3_1", *size.split()] for d in devices)
    plate_of = {port: arguments["plates"][key] for key, port in arguments["groups"]}
    assert all(d[2] == plate_of[d[1]] for d in live)
    assert [d[0] for d in live] == [f"XC{n}" for n in range(1, len(live) + 1)]


@pytest.mark.parametrize("pattern, plates, ports", [
    ("{a b}", "{a Y b X}", "P N Y X"),
    ("{b a}", "{a Y b X}", "P N Y X"),
    ("{a b}", "{b X a Y}", "P N X Y"),
    ("{b a}", "{b X a Y}", "P N X Y"),
])
def test_plate_ports_follow_the_plates_argument(pattern, plates, ports):
    text = netlist(f"w 5 l 5 pattern {pattern} groups {{a P b N}} plates {plates}")
    assert f".subckt trevet_test {ports}\n" in text


def test_top_and_bottom_dummy_rows_take_the_end_rows_plates():
    text = netlist("w 5 l 5 pattern {a b} groups {a P b N} plates {a Y b X}")
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert [d[1] for d in devices[:3]] == ["Y"] * 3
    assert [d[1] for d in devices[-3:]] == ["X"] * 3


def test_netlist_refuses_a_bad_cell_name():
    ok, output = tcl(f"trevet::mim_array_netlist 1cap {{{SMALL}}}")
    assert not ok and "cell name '1cap'" in output


# drawing with Magic stubbed

def inside(inner, outer, margin=0.0):
    return (outer[1] <= inner[1] - margin + EPS and outer[2] <= inner[2] - margin + EPS
            and outer[3] >= inner[3] + margin - EPS and outer[4] >= inner[4] + margin - EPS)


def overlap(a, b):
    return a[1] < b[3] - EPS and b[1] < a[3] - EPS and a[2] < b[4] - EPS and b[2] < a[4] - EPS


def distance(a, b):
    dx = max(b[1] - a[3], a[1] - b[3], 0.0)
    dy = max(b[2] - a[4], a[2] - b[4], 0.0)
    return (dx * dx + dy * dy) ** 0.5


class Drawing:
    """The rectangles of one drawing, sorted into units, plates, buses and metal4."""

    def __init__(self, parameters):
        self.arguments = checked(parameters)
        self.rectangles = drawn(f"trevet::mim_array_draw {{{parameters}}}")
        by_layer = lambda name: [r for r in self.rectangles if r[0] == name]
        self.capms = by_layer("mimcap")
        self.contacts = by_layer("mimcc")
        self.vias = by_layer("via3")
        metal3 = by_layer("m3")
        self.plates = [r for r in metal3 if any(inside(c, r) for c in self.capms)]
        self.buses = sorted((r for r in metal3 if r not in self.plates), key=lambda r: r[1])
        right = max(c[3] for c in self.capms)
        metal4 = by_layer("m4")
        self.tracks = [r for r in metal4 if r[3] > right + APART]
        self.ties = [r for r in metal4 if r not in self.tracks]

        # units on their grid, top row first, and the key of each
        self.columns = sorted({c[1] for c in self.capms})
        self.rows = sorted({c[2] for c in self.capms}, reverse=True)
        dummies = self.arguments["dummies"]
        pattern = self.arguments["pattern"]
        self.units = {}
        for capm in self.capms:
            row, column = self.rows.index(capm[2]), self.columns.index(capm[1])
            key = "-"
            if dummies <= row < dummies + len(pattern) and dummies <= column < dummies + len(pattern[0]):
                key = pattern[row - dummies][column - dummies]
            self.units[(row, column)] = (capm, key)

        # each track's groups, from the units it contacts, and the bus it ends on
        self.track_keys = {}
        self.track_bus = {}
        for track in self.tracks:
            self.track_keys[track] = {key for capm, key in self.units.values()
                                      if any(inside(c, track) and overlap(c, capm) for c in self.contacts)}
            ends = [v for v in self.vias if inside(v, track) and any(inside(v, b) for b in self.buses)]
            assert len(ends) == 1, track
            self.track_bus[track] = next(b for b in self.buses if inside(ends[0], b))

    def plate_of(self, capm):
        plates = [p for p in self.plates if inside(capm, p, SURROUND)]
        assert len(plates) == 1, capm
        return plates[0]


def drawing_sizes():
    return [pytest.param(parameters, id=name) for name, parameters in SIZES]


@pytest.fixture(scope="module", params=drawing_sizes())
def drawing(request):
    return Drawing(request.param)


def test_every_capm_is_one_size(drawing):
    w, l = drawing.arguments["w"], drawing.arguments["l"]
    assert len(drawing.capms) == len(drawing.units)
    for capm in drawing.capms:
        assert (capm[3] - capm[1], capm[4] - capm[2]) == (pytest.approx(w), pytest.approx(l))


def test_whole_cuts(drawing):
    assert_whole_cuts(drawing.rectangles)
    for contact in drawing.contacts:
        assert min(contact[3] - contact[1], contact[4] - contact[2]) >= 0.32 - EPS, contact
    for via in drawing.vias:
        assert (via[3] - via[1], via[4] - via[2]) == (pytest.approx(0.32), pytest.approx(0.32))


def test_capm_gaps(drawing):
    # the same pitch across every column, and down every plate; 1.48 um
    # between plates keeps capm.11 to the other plate's metal3
    gaps_x = {round(b - a - drawing.arguments["w"], 4) for a, b in zip(drawing.columns, drawing.columns[1:])}
    assert gaps_x <= {GAP}
    inner, across = set(), set()
    for row in range(len(drawing.rows) - 1):
        upper, _ = drawing.units[(row, 0)]
        lower, _ = drawing.units[(row + 1, 0)]
        gap = round(upper[2] - lower[4], 4)
        (inner if drawing.plate_of(upper) == drawing.plate_of(lower) else across).add(gap)
    assert all(gap >= GAP - EPS for gap in inner) and len(inner) <= 1
    assert all(gap >= APART + SURROUND - EPS for gap in across)


def test_capm_keeps_clear_of_other_metal3(drawing):
    for capm in drawing.capms:
        own = drawing.plate_of(capm)
        for metal in drawing.plates + drawing.buses:
            if metal is not own:
                assert distance(capm, metal) >= APART - EPS, (capm, metal)
        for via in drawing.vias:
            assert distance(capm, via) >= 0.08 - EPS, (capm, via)


def test_metal_spacing(drawing):
    # tracks of one row belong to different groups, and the ties to the plate
    for track in drawing.tracks:
        for other in drawing.tracks + drawing.ties:
            if other is not track:
                assert distance(track, other) >= 0.3 - EPS, (track, other)
    for bus in drawing.buses:
        for other in drawing.buses + drawing.plates:
            if other is not bus:
                assert distance(bus, other) >= 0.3 - EPS, (bus, other)


def test_every_contact_sits_in_its_capm(drawing):
    for capm, key in drawing.units.values():
        contacts = [c for c in drawing.contacts if overlap(c, capm)]
        assert len(contacts) == 1, capm
        assert inside(contacts[0], capm, 0.08)
    for via in drawing.vias:
        assert any(inside(via, m) for m in drawing.plates + drawing.buses), via
    for cut in drawing.vias + drawing.contacts:
        assert any(inside(cut, m, 0.005) for m in drawing.tracks + drawing.ties), cut


def test_contacts_under_their_own_group_only(drawing):
    # every track contacts units of one group, and a live unit's contact lies
    # under its own track and no other
    assert all(len(keys) == 1 and "-" not in keys for keys in drawing.track_keys.values())
    for capm, key in drawing.units.values():
        contact = next(c for c in drawing.contacts if overlap(c, capm))
        crossing = [t for t in drawing.tracks if overlap(t, contact)]
        if key == "-":
            assert not crossing, capm
            assert any(inside(contact, t, 0.005) for t in drawing.ties), capm
        else:
            assert len(crossing) == 1 and drawing.track_keys[crossing[0]] == {key}, (capm, key)
            assert inside(contact, crossing[0], 0.005)


def test_one_bus_a_group(drawing):
    keys = [key for key, port in drawing.arguments["groups"]]
    assert len(drawing.buses) == len(keys)
    for bus, key in zip(drawing.buses, keys):
        landing = [t for t in drawing.tracks if drawing.track_bus[t] == bus]
        assert landing and all(drawing.track_keys[t] == {key} for t in landing)


def test_dummy_ties_reach_their_own_plate(drawing):
    for capm, key in drawing.units.values():
        if key != "-":
            continue
        contact = next(c for c in drawing.contacts if overlap(c, capm))
        tie = next(t for t in drawing.ties if inside(contact, t))
        # the ties of a dummy row join, so a via3 of any of them serves
        joined = [t for t in drawing.ties if t[2] == tie[2] and t[4] == tie[4]]
        vias = [v for v in drawing.vias if any(inside(v, t) for t in joined)]
        assert vias, capm
        assert all(inside(v, drawing.plate_of(capm)) for v in vias), capm
        assert not any(overlap(t, s) for t in joined for s in drawing.tracks)


def test_every_unit_of_a_row_is_crossed_by_the_same_tracks(drawing):
    pattern = drawing.arguments["pattern"]
    dummies = drawing.arguments["dummies"]
    left = min(c[1] for c in drawing.capms)
    right = max(c[3] for c in drawing.capms)
    for row, top in enumerate(drawing.rows):
        bottom = top + drawing.arguments["l"]
        over = [t for t in drawing.tracks if t[2] >= top - EPS and t[4] <= bottom + EPS]
        assert all(t[1] <= left + EPS and t[3] >= right - EPS for t in over)
        groups = set().union(*(drawing.track_keys[t] for t in over))
        if dummies <= row < dummies + len(pattern):
            assert len(over) == len(groups) == len(set(pattern[row - dummies]) - {"-"})
            assert groups == set(pattern[row - dummies]) - {"-"}
        else:
            assert not over


def test_dummy_rows_take_the_slots_of_the_row_next_to_them():
    for pattern in ("{aaaa abcd}", "{abcd aaaa}"):
        drawing = Drawing(f"w 2 l 3.5 pattern {pattern} groups {{a S0 b S1 c S2 d S3}}")
        offsets = {}
        for (row, column), (capm, key) in drawing.units.items():
            if key == "-":
                contact = next(c for c in drawing.contacts if overlap(c, capm))
                offsets.setdefault(row, set()).add(round(contact[2] - capm[2], 4))
        assert all(len(found) == 1 for found in offsets.values())
        assert offsets[0] == offsets[1] and offsets[3] == offsets[2]
        assert offsets[1] != offsets[2]


def test_no_layer_below_metal3(drawing):
    assert {r[0] for r in drawing.rectangles} == {"m3", "mimcap", "mimcc", "via3", "m4"}


# labels, with port recorded

LABELS = """
set ::drawn {}
set ::labels {}
proc box {args} {set ::box [lrange $args 1 end]}
proc paint {layer} {lappend ::drawn [list $layer {*}$::box]}
proc label {name position layer} {set ::label [list $name $layer {*}$::box]}
proc port {make index} {lappend ::labels [list $index {*}$::label]}
"""


@pytest.mark.parametrize("parameters", [p for name, p in SIZES])
def test_port_labels(parameters):
    ok, output = tcl(f"trevet::mim_array_draw {{{parameters}}}\nforeach item $::labels {{puts $item}}", prelude=LABELS)
    assert ok, output
    labels = []
    for line in output.splitlines():
        index, name, layer, *edges = line.split()
        labels.append((int(index), name, layer, *(float(e.removesuffix("um")) for e in edges)))
    labels.sort()
    arguments = checked(parameters)
    assert [label[1] for label in labels] == expected_ports(arguments)
    assert [label[0] for label in labels] == list(range(1, len(labels) + 1))
    assert all(label[2] == "m3" for label in labels)

    # each group's label on the bus of its tracks, each plate's on its metal3
    drawing = Drawing(parameters)
    ports = dict(arguments["groups"])
    for track in drawing.tracks:
        (key,) = drawing.track_keys[track]
        names = [label[1] for label in labels if inside(("m3", *label[3:]), drawing.track_bus[track])]
        assert names == [ports[key]]
    for label in labels[len(ports):]:
        box = ("m3", *label[3:])
        plates = [p for p in drawing.plates if inside(box, p)]
        assert len(plates) == 1
        keys = {key for capm, key in drawing.units.values() if inside(capm, plates[0])} - {"-"}
        assert {arguments["plates"][key] for key in keys} == {label[1]}


@pytest.mark.parametrize("parameters", [p for name, p in SIZES])
def test_drawn_units_match_the_netlist(parameters):
    drawing = Drawing(parameters)
    ports = dict(drawing.arguments["groups"])
    order = [drawing.units[place][1] for place in sorted(drawing.units)]
    devices = [line.split() for line in netlist(parameters).splitlines() if line.startswith("X")]
    assert len(devices) == len(order)
    for key, device in zip(order, devices):
        if key == "-":
            assert device[0].startswith("XD")
        else:
            assert device[0].startswith("XC") and device[1] == ports[key]

"""The guard ring check, checks/guard_rings.py, on small layouts drawn here."""

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "checks" / "guard_rings.py"

LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "nwell": (64, 20),
    "psdm": (94, 20),
    "nsdm": (93, 44),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
}

# every device diffusion spans this box, so the ring distances below are measured from it
DEVICES = db.DBox(0, 0, 4, 2)
WIDTH = 0.5


def run_check(*arguments):
    result = subprocess.run([sys.executable, str(CHECK), *map(str, arguments)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    return result, result.stdout + result.stderr


def new_layout(name="guard_test"):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def draw(layout, cell, layer, box):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(box)


def write(layout, path):
    layout.write(str(path))
    return path


# devices and rings

def nmos(layout, cell, x=0.0, y=0.0):
    diffusion = db.DBox(x, y, x + 4, y + 2)
    draw(layout, cell, "diff", diffusion)
    draw(layout, cell, "nsdm", diffusion.enlarged(0.125, 0.125))
    draw(layout, cell, "poly", db.DBox(x + 1.9, y - 0.15, x + 2.1, y + 2.15))


def pmos(layout, cell, x=0.0, y=0.0):
    diffusion = db.DBox(x, y, x + 4, y + 2)
    draw(layout, cell, "diff", diffusion)
    draw(layout, cell, "psdm", diffusion.enlarged(0.125, 0.125))
    draw(layout, cell, "poly", db.DBox(x + 1.9, y - 0.15, x + 2.1, y + 2.15))


def ring_bars(inner, gap=0.0):
    """The four tap bars around inner, with a break of gap in the bottom bar when gap > 0."""
    outer = inner.enlarged(WIDTH, WIDTH)
    bars = [
        db.DBox(outer.left, inner.top, outer.right, outer.top),
        db.DBox(outer.left, inner.bottom, inner.left, inner.top),
        db.DBox(inner.right, inner.bottom, outer.right, inner.top),
    ]
    if gap > 0:
        bars.append(db.DBox(outer.left, outer.bottom, 2.0, inner.bottom))
        bars.append(db.DBox(2.0 + gap, outer.bottom, outer.right, inner.bottom))
    else:
        bars.append(db.DBox(outer.left, outer.bottom, outer.right, inner.bottom))
    return bars


def contact_row(bar):
    """The licon positions along a ring bar, 0.17 um cuts on a 0.34 um pitch."""
    cuts = []
    x = bar.left + 0.17
    while x + 0.34 < bar.right:
        cuts.append(db.DBox(x, bar.bottom + 0.165, x + 0.17, bar.bottom + 0.335))
        x += 0.34
    return cuts


def ring(layout, cell, kind, inner, gap=0.0, contacts=True, well="ring", li=True, mcon=True, metal=True):
    """Draws a p+ or n+ ring whose inner edge is inner, with li and metal1 over every bar and a
    row of licons and mcons along the top bar; well is "ring", "filled" or "none" for an n+ ring."""
    implant = "psdm" if kind == "p+" else "nsdm"
    bars = ring_bars(inner, gap)
    for bar in bars:
        draw(layout, cell, "tap", bar)
        draw(layout, cell, implant, bar.enlarged(0.125, 0.125))
        if li:
            draw(layout, cell, "li", bar)
        if metal:
            draw(layout, cell, "met1", bar)
    if kind == "n+":
        if well == "filled":
            draw(layout, cell, "nwell", inner.enlarged(WIDTH + 0.18, WIDTH + 0.18))
        elif well == "ring":
            for bar in bars:
                draw(layout, cell, "nwell", bar.enlarged(0.18, 0.18))
    for cut in contact_row(bars[0]):
        if contacts:
            draw(layout, cell, "licon", cut)
        if mcon:
            draw(layout, cell, "mcon", cut)
    return bars


def around(left=1.0, bottom=1.0, right=1.0, top=1.0):
    return db.DBox(DEVICES.left - left, DEVICES.bottom - bottom, DEVICES.right + right, DEVICES.top + top)


def nmos_in_ring(path, kind="p+", inner=None, **options):
    layout, cell = new_layout()
    nmos(layout, cell)
    ring(layout, cell, kind, inner or around(), **options)
    return write(layout, path)


def devices_at(x, y=0.0):
    return db.DBox(x, y, x + 4, y + 2)


def span(box):
    return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f})"


def assert_fails(result, output, words):
    assert result.returncode != 0, output
    assert words in output, output


# closed rings of the right type

def test_p_ring_around_nmos_passes(tmp_path):
    result, output = run_check(nmos_in_ring(tmp_path / "n.gds"))
    assert result.returncode == 0, output
    assert "guard_test: nfet devices at (0.000, 0.000) to (4.000, 2.000): p+ substrate tap ring" in output


def test_n_ring_around_pmos_passes(tmp_path):
    layout, cell = new_layout()
    pmos(layout, cell)
    ring(layout, cell, "n+", around(), well="filled")
    result, output = run_check(write(layout, tmp_path / "p.gds"))
    assert result.returncode == 0, output
    assert "pfet devices at (0.000, 0.000) to (4.000, 2.000): n+ n-well tap ring" in output


def test_double_ring_around_nmos_passes(tmp_path):
    layout, cell = new_layout()
    nmos(layout, cell)
    ring(layout, cell, "p+", around())
    ring(layout, cell, "n+", around(3, 3, 3, 3))
    result, output = run_check(write(layout, tmp_path / "double.gds"))
    assert result.returncode == 0, output
    assert "p+ substrate tap ring, worst side left at 1.000 um" in output


def test_tap_strip_across_the_structure_passes(tmp_path):
    # two rows with a strip between them, so the ring polygon has two holes
    layout, cell = new_layout()
    nmos(layout, cell)
    nmos(layout, cell, y=4)
    inner = db.DBox(-1, -1, 5, 7)
    ring(layout, cell, "p+", inner)
    strip = db.DBox(inner.left, 2.8, inner.right, 3.2)
    draw(layout, cell, "tap", strip)
    draw(layout, cell, "psdm", strip.enlarged(0.125, 0.125))
    result, output = run_check(write(layout, tmp_path / "strip.gds"))
    assert result.returncode == 0, output
    assert "nfet devices at (0.000, 0.000) to (4.000, 6.000): p+ substrate tap ring, worst side left at 1.000 um" in output


# broken, missing and wrong rings

def test_break_of_one_grid_step_fails(tmp_path):
    result, output = run_check(nmos_in_ring(tmp_path / "n.gds", gap=0.005))
    assert_fails(result, output, "guard_test: nfet devices at (0.000, 0.000) to (4.000, 2.000)"
                                 " have no closed guard ring of p+ substrate tap")


@pytest.mark.parametrize("gap, passes", [(0.5, True), (0.505, False)])
def test_allowed_gap(tmp_path, gap, passes):
    result, output = run_check("--gap", "0.5", nmos_in_ring(tmp_path / "n.gds", gap=gap))
    if passes:
        assert result.returncode == 0, output
        assert "worst side left at 1.000 um" in output
    else:
        assert_fails(result, output, "no closed guard ring of p+ substrate tap")


def test_missing_ring_fails(tmp_path):
    layout, cell = new_layout()
    nmos(layout, cell)
    result, output = run_check(write(layout, tmp_path / "bare.gds"))
    assert_fails(result, output, "no closed guard ring of p+ substrate tap")


def test_n_ring_alone_around_nmos_fails(tmp_path):
    result, output = run_check(nmos_in_ring(tmp_path / "n.gds", kind="n+"))
    assert_fails(result, output, "nfet devices at (0.000, 0.000) to (4.000, 2.000) have no closed guard ring of p+ substrate tap")


def test_ring_without_contacts_fails(tmp_path):
    result, output = run_check(nmos_in_ring(tmp_path / "n.gds", contacts=False))
    assert_fails(result, output, "no closed guard ring of p+ substrate tap")


def test_n_ring_outside_any_well_around_nmos_fails(tmp_path):
    result, output = run_check(nmos_in_ring(tmp_path / "n.gds", kind="n+", well="none"))
    assert_fails(result, output, "nfet devices at (0.000, 0.000) to (4.000, 2.000) have no closed guard ring of p+ substrate tap")


def test_p_ring_in_a_well_around_pmos_fails(tmp_path):
    layout, cell = new_layout()
    pmos(layout, cell)
    ring(layout, cell, "p+", around())
    draw(layout, cell, "nwell", around().enlarged(WIDTH + 0.18, WIDTH + 0.18))
    result, output = run_check(write(layout, tmp_path / "p.gds"))
    assert_fails(result, output, "pfet devices at (0.000, 0.000) to (4.000, 2.000) have no closed guard ring of n+ n-well tap")


@pytest.mark.parametrize("options, gap", [((), 0.001), (("--gap", "0.5"), 0.501)])
def test_break_past_the_allowed_gap_by_one_unit_fails(tmp_path, options, gap):
    result, output = run_check(*options, nmos_in_ring(tmp_path / "n.gds", gap=gap))
    assert_fails(result, output, "no closed guard ring of p+ substrate tap")


@pytest.mark.parametrize("hole", [False, True])
def test_tap_plate_under_the_devices_is_no_ring(tmp_path, hole):
    # a fully connected plate, solid or with a hole beside the devices
    layout, cell = new_layout()
    nmos(layout, cell)
    plate = around().enlarged(WIDTH, WIDTH)
    if hole:
        pieces = [db.DBox(plate.left, plate.bottom, 4.5, plate.top), db.DBox(5.0, plate.bottom, plate.right, plate.top),
                  db.DBox(4.5, plate.bottom, 5.0, 2.5), db.DBox(4.5, 3.0, 5.0, plate.top)]
    else:
        pieces = [plate]
    for piece in pieces:
        for layer in ("tap", "li", "met1"):
            draw(layout, cell, layer, piece)
    draw(layout, cell, "psdm", plate.enlarged(0.125, 0.125))
    top_bar = db.DBox(plate.left, plate.top - WIDTH, plate.right, plate.top)
    for cut in contact_row(top_bar):
        draw(layout, cell, "licon", cut)
        draw(layout, cell, "mcon", cut)
    result, output = run_check(write(layout, tmp_path / "plate.gds"))
    assert_fails(result, output, "nfet devices at (0.000, 0.000) to (4.000, 2.000) have no closed guard ring of p+ substrate tap")


# distance to the inner edge

def test_ring_at_the_limit_passes(tmp_path):
    result, output = run_check(nmos_in_ring(tmp_path / "n.gds", inner=around(5, 5, 5, 5)))
    assert result.returncode == 0, output
    assert "worst side left at 5.000 um" in output


def test_ring_past_the_limit_fails(tmp_path):
    result, output = run_check(nmos_in_ring(tmp_path / "n.gds", inner=around(1, 1, 1, 5.005)))
    assert_fails(result, output, "p+ substrate tap ring is 5.005 um away on the top, over the limit of 5.000 um")


@pytest.mark.parametrize("left, right, words, passes", [
    (4.5, 2.0, "worst side left at 4.500 um", True),
    (2.0, 4.5, "worst side right at 4.500 um", True),
    (6.2, 5.4, "6.200 um away on the left", False),
    (5.4, 6.2, "6.200 um away on the right", False),
])
def test_worst_side_is_reported(tmp_path, left, right, words, passes):
    result, output = run_check(nmos_in_ring(tmp_path / "n.gds", inner=around(left=left, right=right)))
    assert words in output, output
    assert (result.returncode == 0) == passes, output


def test_distance_option(tmp_path):
    path = nmos_in_ring(tmp_path / "n.gds", inner=around(3, 1, 1, 1))
    result, output = run_check("--distance", "2.5", path)
    assert_fails(result, output, "3.000 um away on the left, over the limit of 2.500 um")


@pytest.mark.parametrize("top, bottom, words, passes", [
    (4.5, 3.0, "worst side top at 4.500 um", True),
    (3.0, 4.5, "worst side bottom at 4.500 um", True),
    (5.005, 1.0, "5.005 um away on the top, over the limit of 5.000 um", False),
    (1.0, 5.005, "5.005 um away on the bottom, over the limit of 5.000 um", False),
])
def test_distance_from_both_holes_of_a_strip_ring(tmp_path, top, bottom, words, passes):
    # one structure in two rows, each row in its own hole of the ring
    layout, cell = new_layout()
    nmos(layout, cell)
    nmos(layout, cell, y=4)
    inner = db.DBox(-1, -bottom, 5, 6 + top)
    ring(layout, cell, "p+", inner)
    strip = db.DBox(inner.left, 2.8, inner.right, 3.2)
    draw(layout, cell, "tap", strip)
    draw(layout, cell, "psdm", strip.enlarged(0.125, 0.125))
    result, output = run_check(write(layout, tmp_path / "strip.gds"))
    assert f"nfet devices at (0.000, 0.000) to (4.000, 6.000): p+ substrate tap ring{',' if passes else ''}" in output, output
    assert words in output, output
    assert (result.returncode == 0) == passes, output


@pytest.mark.parametrize("row, strip", [(0, 3.0), (10, 8.6)])
def test_distance_from_the_hole_that_holds_the_structure(tmp_path, row, strip):
    # the other hole of the ring is empty and 10 um tall
    layout, cell = new_layout()
    nmos(layout, cell, y=row)
    inner = db.DBox(-1, -1, 5, 13)
    ring(layout, cell, "p+", inner)
    bar = db.DBox(inner.left, strip, inner.right, strip + 0.4)
    draw(layout, cell, "tap", bar)
    draw(layout, cell, "psdm", bar.enlarged(0.125, 0.125))
    result, output = run_check(write(layout, tmp_path / "one_hole.gds"))
    assert result.returncode == 0, output
    assert f"nfet devices at {span(devices_at(0, row))}: p+ substrate tap ring, worst side left at 1.000 um" in output, output


@pytest.mark.parametrize("inner, outer, words", [
    (around(2, 1, 1, 1), around(5, 4, 6, 4), "worst side left at 2.000 um"),
    (around(1, 1, 2, 1), around(6, 4, 5, 4), "worst side right at 2.000 um"),
])
def test_nearest_of_two_nested_rings_is_measured(tmp_path, inner, outer, words):
    # the outer ring alone is 6 um away, past the limit
    layout, cell = new_layout()
    nmos(layout, cell)
    ring(layout, cell, "p+", inner)
    ring(layout, cell, "p+", outer)
    result, output = run_check(write(layout, tmp_path / "nested.gds"))
    assert result.returncode == 0, output
    assert f"nfet devices at (0.000, 0.000) to (4.000, 2.000): p+ substrate tap ring, {words}" in output, output
    assert output.count("nfet devices") == 1, output


# each structure on its own

def test_structures_side_by_side_in_their_own_rings_pass(tmp_path):
    layout, cell = new_layout()
    for x in (0, 10):
        nmos(layout, cell, x=x)
        ring(layout, cell, "p+", devices_at(x).enlarged(1, 1))
    result, output = run_check(write(layout, tmp_path / "two.gds"))
    assert result.returncode == 0, output
    for x in (0, 10):
        assert f"nfet devices at {span(devices_at(x))}: p+ substrate tap ring, worst side left at 1.000 um" in output, output


@pytest.mark.parametrize("bare, ringed", [(0, 10), (10, 0)])
def test_structure_without_its_ring_is_named_alone(tmp_path, bare, ringed):
    layout, cell = new_layout()
    nmos(layout, cell, x=bare)
    nmos(layout, cell, x=ringed)
    ring(layout, cell, "p+", devices_at(ringed).enlarged(1, 1))
    result, output = run_check(write(layout, tmp_path / "one_bare.gds"))
    assert_fails(result, output, f"nfet devices at {span(devices_at(bare))} have no closed guard ring of p+ substrate tap")
    assert f"nfet devices at {span(devices_at(ringed))}: p+ substrate tap ring, worst side left at 1.000 um" in output
    assert output.count("nfet devices") == 2, output
    assert "guard rings: 1 failed" in output


@pytest.mark.parametrize("shared, single", [((0, 6), 20), ((14, 20), 0)])
def test_two_structures_sharing_a_ring_beside_a_third_pass(tmp_path, shared, single):
    layout, cell = new_layout()
    for x in shared:
        nmos(layout, cell, x=x)
    both = devices_at(shared[0]) + devices_at(shared[1])
    ring(layout, cell, "p+", both.enlarged(1, 1))
    nmos(layout, cell, x=single)
    ring(layout, cell, "p+", devices_at(single).enlarged(1, 1))
    result, output = run_check(write(layout, tmp_path / "three.gds"))
    assert result.returncode == 0, output
    assert f"nfet devices at {span(both)}: p+ substrate tap ring, worst side left at 1.000 um" in output, output
    assert f"nfet devices at {span(devices_at(single))}: p+ substrate tap ring, worst side left at 1.000 um" in output
    assert output.count("nfet devices") == 2, output


def test_instance_with_its_ring_in_the_parent_passes(tmp_path):
    layout, core = new_layout("guard_core")
    nmos(layout, core)
    top = layout.create_cell("guard_test")
    top.insert(db.DCellInstArray(core.cell_index(), db.DTrans(10.0, 5.0)))
    ring(layout, top, "p+", db.DBox(9, 4, 15, 8))
    result, output = run_check(write(layout, tmp_path / "placed.gds"))
    assert result.returncode == 0, output
    assert "guard_test: nfet devices at (10.000, 5.000) to (14.000, 7.000): p+ substrate tap ring, worst side left at 1.000 um" in output


def joined_structure(layout, cell):
    """A row, an island joined to it in li, a second island joined through metal1 and metal2, and a
    dummy island joined to nothing; the dummy lies inside the others' box, the second island outside it."""
    def device(box, gate_x):
        draw(layout, cell, "diff", box)
        draw(layout, cell, "nsdm", box.enlarged(0.125, 0.125))
        draw(layout, cell, "poly", db.DBox(gate_x, box.bottom - 0.15, gate_x + 0.15, box.top + 0.15))

    def contact(x, y, layers):
        cut = db.DBox(x, y, x + 0.17, y + 0.17)
        for layer in layers:
            draw(layout, cell, layer, cut)

    device(db.DBox(0, 0, 8, 2), 3.9)
    device(db.DBox(1, 3.5, 3, 4.5), 1.9)
    device(db.DBox(9, 3.5, 11, 4.5), 9.9)
    device(db.DBox(7.2, 3.5, 8, 4.5), 7.5)

    contact(1.2, 1.5, ("licon",))
    contact(1.2, 3.7, ("licon",))
    draw(layout, cell, "li", db.DBox(1.1, 1.4, 1.47, 3.97))

    for x, y in ((7.6, 1.5), (9.2, 3.7)):
        contact(x, y, ("licon", "li", "mcon", "met1", "via1"))
    draw(layout, cell, "met2", db.DBox(7.5, 1.4, 9.47, 3.97))


@pytest.mark.parametrize("ringed", [False, True])
def test_joined_diffusions_are_one_structure(tmp_path, ringed):
    layout, cell = new_layout()
    joined_structure(layout, cell)
    nmos(layout, cell, x=20)
    whole = db.DBox(0, 0, 11, 4.5)
    if ringed:
        ring(layout, cell, "p+", whole.enlarged(1, 1))
    result, output = run_check(write(layout, tmp_path / "joined.gds"))
    assert_fails(result, output, f"nfet devices at {span(devices_at(20))} have no closed guard ring of p+ substrate tap")
    if ringed:
        assert f"nfet devices at {span(whole)}: p+ substrate tap ring, worst side left at 1.000 um" in output
    else:
        assert f"nfet devices at {span(whole)} have no closed guard ring of p+ substrate tap" in output
    assert output.count("nfet devices") == 2, output


# connection of the ring to metal1

@pytest.mark.parametrize("kind", ["p+", "n+"])
@pytest.mark.parametrize("missing, words", [
    ({"li": False}, "contacts have no li over them"),
    ({"mcon": False}, "its li carries no mcon"),
    ({"metal": False}, "no mcon on its li is under metal1"),
])
def test_disconnected_ring_fails(tmp_path, kind, missing, words):
    layout, cell = new_layout()
    if kind == "p+":
        nmos(layout, cell)
        ring(layout, cell, "p+", around(), **missing)
        name = "nfet devices at (0.000, 0.000) to (4.000, 2.000): p+ substrate tap ring is not connected"
    else:
        pmos(layout, cell)
        ring(layout, cell, "n+", around(), well="filled", **missing)
        name = "pfet devices at (0.000, 0.000) to (4.000, 2.000): n+ n-well tap ring is not connected"
    result, output = run_check(write(layout, tmp_path / "loose.gds"))
    assert_fails(result, output, f"{name}, ")
    assert words in output, output
    if "li" in missing:
        count = len(contact_row(ring_bars(around())[0]))
        assert f"{count} of {count} contacts" in output, output


@pytest.mark.parametrize("short, passes", [(0.0, True), (0.001, False)])
def test_last_contact_under_li(tmp_path, short, passes):
    layout, cell = new_layout()
    nmos(layout, cell)
    bars = ring(layout, cell, "p+", around(), li=False)
    for bar in bars[1:]:
        draw(layout, cell, "li", bar)
    last = contact_row(bars[0])[-1]
    draw(layout, cell, "li", db.DBox(bars[0].left, bars[0].bottom, last.right - short, bars[0].top))
    result, output = run_check(write(layout, tmp_path / "li.gds"))
    if passes:
        assert result.returncode == 0, output
        assert "p+ substrate tap ring, worst side left at 1.000 um" in output
    else:
        count = len(contact_row(bars[0]))
        assert_fails(result, output, f"p+ substrate tap ring is not connected, 1 of {count} contacts have no li over them")


@pytest.mark.parametrize("short, passes", [(0.0, True), (0.001, False)])
def test_one_mcon_under_metal1(tmp_path, short, passes):
    layout, cell = new_layout()
    nmos(layout, cell)
    bars = ring(layout, cell, "p+", around(), mcon=False, metal=False)
    cut = contact_row(bars[0])[0]
    draw(layout, cell, "mcon", cut)
    draw(layout, cell, "met1", db.DBox(cut.left, cut.bottom, cut.right - short, cut.top))
    result, output = run_check(write(layout, tmp_path / "mcon.gds"))
    if passes:
        assert result.returncode == 0, output
        assert "p+ substrate tap ring, worst side left at 1.000 um" in output
    else:
        assert_fails(result, output, "p+ substrate tap ring is not connected, no mcon on its li is under metal1")


def test_mcon_on_li_apart_from_the_ring_fails(tmp_path):
    layout, cell = new_layout()
    nmos(layout, cell)
    ring(layout, cell, "p+", around(), mcon=False)
    island = db.DBox(-4, -4, -3, -3)
    for layer in ("li", "met1"):
        draw(layout, cell, layer, island)
    draw(layout, cell, "mcon", db.DBox(-3.6, -3.6, -3.43, -3.43))
    result, output = run_check(write(layout, tmp_path / "apart.gds"))
    assert_fails(result, output, "p+ substrate tap ring is not connected, its li carries no mcon")


def test_loose_ring_past_the_limit_reports_both(tmp_path):
    result, output = run_check(nmos_in_ring(tmp_path / "n.gds", inner=around(1, 1, 1, 5.005), metal=False))
    assert_fails(result, output, "p+ substrate tap ring is not connected, no mcon on its li is under metal1")
    assert "p+ substrate tap ring is 5.005 um away on the top, over the limit of 5.000 um" in output
    assert "guard rings: 1 failed" in output


def test_loose_inner_ring_inside_a_connected_one_fails(tmp_path):
    # the innermost ring is the structure's own, and the outer one does not stand in for it
    layout, cell = new_layout()
    nmos(layout, cell)
    ring(layout, cell, "p+", around(), metal=False)
    ring(layout, cell, "p+", around(3, 3, 3, 3))
    result, output = run_check(write(layout, tmp_path / "nested.gds"))
    assert_fails(result, output, "nfet devices at (0.000, 0.000) to (4.000, 2.000): p+ substrate tap ring is not connected,"
                                 " no mcon on its li is under metal1")


# several files

@pytest.mark.parametrize("order", [1, -1])
def test_one_failing_file_fails_the_run(tmp_path, order):
    good = nmos_in_ring(tmp_path / "good.gds")
    layout, cell = new_layout("bad_cell")
    nmos(layout, cell)
    bad = write(layout, tmp_path / "bad.gds")
    result, output = run_check(*[good, bad][::order])
    assert_fails(result, output, "bad_cell: nfet devices")
    assert "guard_test: nfet devices at (0.000, 0.000) to (4.000, 2.000): p+ substrate tap ring" in output


# inputs that cannot be checked

def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.gds"
    result, output = run_check(path)
    assert_fails(result, output, f"{path}: cannot read as GDS")


def test_text_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a stream file\n")
    result, output = run_check(path)
    assert_fails(result, output, f"{path}: cannot read as GDS")


def test_truncated_file_fails(tmp_path):
    path = nmos_in_ring(tmp_path / "cut.gds")
    path.write_bytes(path.read_bytes()[:200])
    result, output = run_check(path)
    assert_fails(result, output, f"{path}: cannot read as GDS")


def test_file_without_cells_fails(tmp_path):
    layout, _ = new_layout()
    layout.clear()
    path = write(layout, tmp_path / "empty.gds")
    result, output = run_check(path)
    assert_fails(result, output, f"{path}: no top cell")


def test_two_top_cells_fail(tmp_path):
    layout, first = new_layout("first")
    second = layout.create_cell("second")
    for cell in (first, second):
        nmos(layout, cell)
        ring(layout, cell, "p+", around())
    path = write(layout, tmp_path / "two.gds")
    result, output = run_check(path)
    assert_fails(result, output, f"{path}: 2 top cells (first, second), expected one")


def test_files_without_devices_fail(tmp_path):
    ring_only, cell = new_layout("ring_only")
    ring(ring_only, cell, "p+", around())
    diffusion_only, cell = new_layout("diffusion_only")
    draw(diffusion_only, cell, "diff", DEVICES)
    paths = [write(ring_only, tmp_path / "ring.gds"), write(diffusion_only, tmp_path / "diff.gds")]
    result, output = run_check(*paths)
    assert_fails(result, output, "no matched structure found")
    assert "ring_only: no devices" in output
    assert "diffusion_only: no devices" in output


# the generators' own cells, placed side by side as the column will place them

GENERATED = [
    ("ring_test_mirror_n", "cascode_mirror", "device nfet_01v8 w 1 l 1 nin 1 ratio 2 wc 8 lc 0.5 pattern cc"),
    ("ring_test_mirror_p", "cascode_mirror", "device pfet_01v8 w 2 l 1 nin 1 ratio 2 wc 8 lc 0.3 pattern id"),
    ("ring_test_pair", "pair", "device nfet_01v8 w 4 l 1 units 2 pattern abba"),
]


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    from test_layout_build import magic_build

    folder = tmp_path_factory.mktemp("generated")
    result = magic_build(folder, GENERATED)
    assert result.returncode == 0, result.stdout + result.stderr
    layout = db.Layout()
    for name, _, _ in GENERATED:
        layout.read(str(folder / "out" / "gds" / f"{name}.gds"))
    return layout


def place_side_by_side(source, names, stripped=None):
    """Copies the cells into one top cell, left to right with 5 um between them; the cell named
    stripped loses its tap diffusion, so its ring and tap strip are gone."""
    layout = db.Layout()
    layout.dbu = source.dbu
    top = layout.create_cell("column_test")
    boxes = []
    x = 0.0
    for index, name in enumerate(names):
        cell = layout.create_cell(f"part_{index}")
        cell.copy_tree(source.cell(name))
        if index == stripped:
            cell.shapes(layout.layer(*LAYERS["tap"])).clear()
        box = cell.dbbox()
        offset = db.DTrans(x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), offset))
        boxes.append(box.transformed(offset))
        x += box.width() + 5.0
    return layout, boxes


def test_generated_cells_side_by_side_pass(tmp_path, generated):
    names = ["ring_test_mirror_n", "ring_test_mirror_n", "ring_test_pair", "ring_test_mirror_p"]
    layout, _ = place_side_by_side(generated, names)
    result, output = run_check(write(layout, tmp_path / "row.gds"))
    assert result.returncode == 0, output
    assert output.count("nfet devices") == 3, output
    assert output.count("pfet devices") == 1, output


@pytest.mark.parametrize("stripped", [0, 1])
def test_generated_mirror_without_its_ring_is_named_alone(tmp_path, generated, stripped):
    layout, boxes = place_side_by_side(generated, ["ring_test_mirror_n", "ring_test_mirror_n"], stripped)
    result, output = run_check(write(layout, tmp_path / "row.gds"))
    assert result.returncode != 0, output
    failing = [line for line in output.splitlines() if "have no closed guard ring" in line]
    assert len(failing) == 1, output
    assert "p+ substrate tap ring, worst side" in output, output

    # the named box lies within the stripped mirror's cell and nowhere near the other
    corners = re.search(r"devices at \(([-\d.]+), ([-\d.]+)\) to \(([-\d.]+), ([-\d.]+)\)", failing[0])
    assert corners, output
    named = db.DBox(*(float(value) for value in corners.groups()))
    assert boxes[stripped].contains(named.p1) and boxes[stripped].contains(named.p2), output
    assert not boxes[1 - stripped].overlaps(named), output

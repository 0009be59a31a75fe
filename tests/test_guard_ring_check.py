"""The guard ring check, checks/guard_rings.py, on small layouts drawn here."""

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


def ring(layout, cell, kind, inner, gap=0.0, contacts=True, well="ring"):
    """Draws a p+ or n+ ring whose inner edge is inner; well is "ring" or "filled" for an n+ ring."""
    implant = "psdm" if kind == "p+" else "nsdm"
    bars = ring_bars(inner, gap)
    for bar in bars:
        draw(layout, cell, "tap", bar)
        draw(layout, cell, implant, bar.enlarged(0.125, 0.125))
    if kind == "n+":
        if well == "filled":
            draw(layout, cell, "nwell", inner.enlarged(WIDTH + 0.18, WIDTH + 0.18))
        else:
            for bar in bars:
                draw(layout, cell, "nwell", bar.enlarged(0.18, 0.18))
    if contacts:
        top = bars[0]
        x = top.left + 0.17
        while x + 0.34 < top.right:
            draw(layout, cell, "licon", db.DBox(x, top.bottom + 0.165, x + 0.17, top.bottom + 0.335))
            x += 0.34


def around(left=1.0, bottom=1.0, right=1.0, top=1.0):
    return db.DBox(DEVICES.left - left, DEVICES.bottom - bottom, DEVICES.right + right, DEVICES.top + top)


def nmos_in_ring(path, kind="p+", inner=None, **options):
    layout, cell = new_layout()
    nmos(layout, cell)
    ring(layout, cell, kind, inner or around(), **options)
    return write(layout, path)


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

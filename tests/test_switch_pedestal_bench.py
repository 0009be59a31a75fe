"""Switch pedestal bench: its figures on kit-device stand-ins of the column's precharge switch and MiM array."""

import re
import tomllib
from pathlib import Path

import pytest

from spice_run import bench_deck, clean, figures, model_library, ngspice
from test_mim_array_bench import mim_array

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "bench" / "switch_pedestal.sp"
FIGURES = ("pedestal_bare_uv", "pedestal_dummies_uv", "rejection")
WITH_DUMMIES = "trevet_switch_p_col"
BARE = "trevet_switch_p_bare"
ARRAY = "trevet_mim_col"
PORTS = "A B G GD VDD"
PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
# C0 of the column's array, in 10 x 10 um units
C0_UNITS = 10

# ngspice harness

def pedestals(folder, cells):
    status, log = ngspice(folder, "pedestal", bench_deck(DECK, cells, 3, section="own"))
    assert clean(status, log), f"ngspice failed ({status}):\n{log}"
    values = [figures(log, name) for name in FIGURES]
    assert all(len(found) == 1 for found in values), f"expected {FIGURES} once each:\n{log}"
    return dict(zip(FIGURES, (found[0] for found in values)))


def refuse(folder, cells):
    status, log = ngspice(folder, "broken", bench_deck(DECK, cells, 3, section="own"))
    assert not clean(status, log), f"the run passed:\n{log}"
    assert figures(log, "rejection") == [], f"a failed run printed a rejection:\n{log}"


# stand-in cells in the generators' netlist form

def switch(name, dummy="B GD B", dummy_width=1, gate="G", hold="B", model=PFET, ports=PORTS, extra=()):
    """Two main fingers of W=1 between A and the hold side, and one dummy finger unless dummy is None."""
    lines = [f"* trevet switch stand-in, dummy {dummy or 'none'}", f".subckt {name} {ports}",
             f"XM1 A {gate} {hold} VDD {model} L=0.15 W=1",
             f"XM2 {hold} {gate} A VDD {model} L=0.15 W=1"]
    if dummy:
        lines.append(f"XD1 {dummy} VDD {model} L=0.15 W={dummy_width:g}")
    lines += [*extra, f".ends {name}"]
    return "\n".join(lines) + "\n"


def good_switches():
    return switch(WITH_DUMMIES), switch(BARE, dummy=None)


def cell_files(folder, with_dummies, bare, array=None):
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, text in (("switch_col", with_dummies), ("switch_bare", bare), ("mim", array or mim_array())):
        path = folder / f"{name}.spice"
        path.write_text(text)
        paths.append(path)
    return paths


# the stand-ins at tt

@pytest.fixture(scope="module")
def standin_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("standin")
    cells = cell_files(folder, *good_switches())
    return cells, pedestals(folder / "bench", cells)


def test_standin_pedestals(standin_run):
    _, values = standin_run
    assert 200 < values["pedestal_bare_uv"] < 2000
    assert values["rejection"] > 2


def test_rejection_is_ratio_of_printed_pedestals(standin_run):
    _, values = standin_run
    expected = abs(values["pedestal_bare_uv"]) / abs(values["pedestal_dummies_uv"])
    assert values["rejection"] == pytest.approx(expected, rel=2e-5)


# the bare pedestal read a second way, as the charge that the switch puts on
# C0 over its capacitance from an AC run

def bench_parameters():
    found = {}
    for line in DECK.read_text().splitlines():
        if line.lower().startswith(".param"):
            found.update(re.findall(r"(\w+)=(\S+)", line))
    return found


def nanoseconds(value):
    assert value.endswith("n"), f"tstep {value} is not in ns"
    return float(value[:-1])


def charge_deck(cell):
    bias = bench_parameters()
    edge = nanoseconds(bias["tstep"])
    units = [f"XC{unit} c0 vdd {MIM} W=10 L=10" for unit in range(1, C0_UNITS + 1)]
    probe = [f"XA{unit} probe 0 {MIM} W=10 L=10" for unit in range(1, C0_UNITS + 1)]
    lines = ["bare switch pedestal from the charge on C0", f'.lib "{model_library()}" tt', f'.include "{cell}"',
             f".param vdd={bias['vdd']} tedge={bias['tedge']} tstep={bias['tstep']}",
             "Vdd vdd 0 {vdd}",
             "Vphi phi 0 PWL(0 0 {tstep} 0 {tstep + tedge} {vdd})",
             "Vphib phib 0 PWL(0 {vdd} {tstep} {vdd} {tstep + tedge} 0)",
             f"Xbare vdd x phi phib vdd {BARE}", "Vmeter x c0 0", *units,
             "Vprobe probe 0 dc 0 ac 1", *probe,
             ".control",
             f"tran 0.1n {edge + 70:g}n",
             f"meas tran charge integ i(vmeter) from={edge - 10:g}n to={edge + 60:g}n",
             "ac lin 1 1meg 1meg",
             "let c0_farad = abs(imag(i(vprobe))) / (2 * pi * 1meg)",
             "print c0_farad",
             "let charged_uv = 1e6 * tran1.charge / c0_farad",
             'echo "charged_uv = $&charged_uv"',
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_bare_pedestal_matches_charge_on_c0(standin_run, tmp_path):
    cells, values = standin_run
    status, log = ngspice(tmp_path, "charge", charge_deck(cells[1]))
    assert clean(status, log), f"ngspice failed ({status}):\n{log}"
    capacitance, charged = figures(log, "c0_farad"), figures(log, "charged_uv")
    assert len(capacitance) == 1 and len(charged) == 1, f"no charge or capacitance:\n{log}"
    assert capacitance[0] == pytest.approx(C0_UNITS * 2e-15 * 10.15**2, rel=1e-3)
    assert values["pedestal_bare_uv"] == pytest.approx(charged[0], rel=0.05)


# dummies misplaced or missized

def test_source_side_dummy_rejects_nothing(tmp_path):
    values = pedestals(tmp_path, cell_files(tmp_path, switch(WITH_DUMMIES, dummy="A GD A"), switch(BARE, dummy=None)))
    assert values["rejection"] < 2


def test_double_dummy_overcompensates(tmp_path):
    values = pedestals(tmp_path, cell_files(tmp_path, switch(WITH_DUMMIES, dummy_width=2), switch(BARE, dummy=None)))
    assert values["pedestal_dummies_uv"] < 0
    assert values["rejection"] == pytest.approx(values["pedestal_bare_uv"] / -values["pedestal_dummies_uv"], rel=2e-5)


# the floor of the rejection, on the stand-ins with the residue with dummies
# set in a copy of the bench

RESIDUE = "let pedestal_dummies = holdd - startd"


@pytest.mark.parametrize("residue, floored", [(0.0, 1e-6), (0.99e-6, 1e-6), (1.01e-6, 1.01e-6), (-1.01e-6, 1.01e-6)])
def test_rejection_floor(standin_run, tmp_path, residue, floored):
    cells, values = standin_run
    text = bench_deck(DECK, cells, 3, section="own")
    assert text.count(RESIDUE) == 1, f"{DECK.name} no longer sets the residue by '{RESIDUE}'"
    status, log = ngspice(tmp_path, "floor", text.replace(RESIDUE, f"let pedestal_dummies = {residue!r}"))
    assert clean(status, log), f"ngspice failed ({status}):\n{log}"
    rejection, dummies = figures(log, "rejection"), figures(log, "pedestal_dummies_uv")
    assert len(rejection) == 1 and dummies == [pytest.approx(residue * 1e6, abs=1e-9)], log
    assert rejection[0] == pytest.approx(values["pedestal_bare_uv"] * 1e-6 / floored, rel=2e-5)


# broken cells: each run must fail and print no rejection

BROKEN = {
    "bare_never_closes": (switch(WITH_DUMMIES), switch(BARE, dummy=None, gate="VDD")),
    "bare_hold_open": (switch(WITH_DUMMIES), switch(BARE, dummy=None, hold="floating")),
    "bare_port_missing": (switch(WITH_DUMMIES), switch(BARE, dummy=None, ports="A B G GD")),
    "bare_nfet_on_falling_gate": (switch(WITH_DUMMIES), switch(BARE, dummy=None, gate="GD", model=NFET)),
    "bare_gate_inverted": (switch(WITH_DUMMIES),
                           switch(BARE, dummy=None, gate="inverted", extra=["Binvert inverted 0 V = V(VDD) - V(G)"])),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_cell_fails(tmp_path, case):
    refuse(tmp_path, cell_files(tmp_path, *BROKEN[case]))


def test_missing_cell_file_fails(tmp_path):
    with_dummies, bare, array = cell_files(tmp_path, *good_switches())
    refuse(tmp_path, [with_dummies, tmp_path / "absent.spice", array])


# C0 starts 50 mV under VDD, so a switch that never conducts, or a hold side
# left open, keeps it away from VDD at the end of the precharge
def test_bare_nfet_that_never_conducts_fails(tmp_path):
    refuse(tmp_path, cell_files(tmp_path, switch(WITH_DUMMIES), switch(BARE, dummy=None, model=NFET)))


def test_dummies_hold_open_fails(tmp_path):
    refuse(tmp_path, cell_files(tmp_path, switch(WITH_DUMMIES, hold="floating", dummy="floating GD floating"),
                                switch(BARE, dummy=None)))


def test_dummies_cell_that_never_closes_does_not_pass(tmp_path):
    """The run may fail or print a rejection, but a printed one must be under the spec's limit."""
    limits = tomllib.loads((ROOT / "signoff" / "primitives.limits.toml").read_text())
    specs = [spec for spec in limits["spec"] if spec.get("figure") == "switch_pedestal.rejection"]
    assert len(specs) == 1 and "min" in specs[0], "no minimum rejection in the primitives' limits"
    cells = cell_files(tmp_path, switch(WITH_DUMMIES, gate="VDD"), switch(BARE, dummy=None))
    status, log = ngspice(tmp_path, "never", bench_deck(DECK, cells, 3, section="own"))
    rejection = figures(log, "rejection")
    if clean(status, log):
        assert len(rejection) == 1 and rejection[0] < specs[0]["min"], log
    else:
        assert rejection == [], f"a failed run printed a rejection:\n{log}"


# the generated netlists of the listed cells, which make writes before the tests

def test_generated_cells(tmp_path):
    cells = [ROOT / "build" / "spice" / f"{name}.spice" for name in (WITH_DUMMIES, BARE, ARRAY)]
    for path in cells:
        assert path.is_file(), f"{path} is missing: run make first"
    values = pedestals(tmp_path, cells)
    assert 200 < values["pedestal_bare_uv"] < 2000
    assert values["rejection"] > 2

"""Switch pedestal bench: its figures on kit-device stand-ins of the column's precharge switch and MiM array,
and its arithmetic, limits and refusals on stand-ins of ideal elements."""

import re
import tomllib
from pathlib import Path

import pytest

from spice_run import bench_deck, clean, figures, ngspice, section_lines
from test_mim_array_bench import IDEAL_UNIT, ideal_array, mim_array

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "bench" / "switch_pedestal.sp"
FIGURES = ("pedestal_bare_uv", "pedestal_dummies_uv", "rejection")
WITH_DUMMIES = "trevet_switch_p_col"
BARE = "trevet_switch_p_bare"
ARRAY = "trevet_mim_col"
PORTS = "A B G GD VDD"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
# C0 of the column's array, in 10 x 10 um units
C0_UNITS = 10
# the bench's own refusals
PRECHARGE = "from VDD at the end of the precharge"
BARE_WINDOW = "Error: the switch without dummies left"

# ngspice harness

def pedestals(folder, cells, section=None):
    status, log = ngspice(folder, "pedestal", bench_deck(DECK, cells, 3, section=section))
    assert clean(status, log), f"ngspice failed ({status}):\n{log}"
    values = [figures(log, name) for name in FIGURES]
    assert all(len(found) == 1 for found in values), f"expected {FIGURES} once each:\n{log}"
    return dict(zip(FIGURES, (found[0] for found in values)))


def refuse(folder, cells, message=None):
    status, log = ngspice(folder, "broken", bench_deck(DECK, cells, 3))
    assert not clean(status, log), f"the run passed:\n{log}"
    assert figures(log, "rejection") == [], f"a failed run printed a rejection:\n{log}"
    if message:
        assert message in log, f"the run failed, but not on '{message}':\n{log}"


def cell_files(folder, with_dummies, bare, array):
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, text in (("switch_col", with_dummies), ("switch_bare", bare), ("mim", array)):
        path = folder / f"{name}.spice"
        path.write_text(text)
        paths.append(path)
    return paths


# kit stand-ins in the generators' netlist form

def switch(name, dummy):
    """Two main fingers of W=1 between A and the hold side B, and with `dummy` one finger of W=1 shorted on B."""
    lines = [f"* trevet switch stand-in, {'one dummy' if dummy else 'no dummy'}", f".subckt {name} {PORTS}",
             f"XM1 A G B VDD {PFET} L=0.15 W=1",
             f"XM2 B G A VDD {PFET} L=0.15 W=1"]
    if dummy:
        lines.append(f"XD1 B GD B VDD {PFET} L=0.15 W=1")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def good_switches():
    return switch(WITH_DUMMIES, dummy=True), switch(BARE, dummy=False)


@pytest.fixture
def standin_run(shared_run):
    """The bench's figures on the kit stand-ins at tt, once a session."""
    def make(folder):
        return pedestals(folder / "bench", cell_files(folder, *good_switches(), mim_array()), section="own")
    return shared_run("switch_standin", make)


def test_standin_pedestals(standin_run):
    values = standin_run
    assert 200 < values["pedestal_bare_uv"] < 2000
    assert values["rejection"] > 2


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
    lines = ["bare switch pedestal from the charge on C0", *section_lines("tt"), f'.include "{cell}"',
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


def test_bare_pedestal_matches_charge_on_c0(shared_run, standin_run):
    def make(folder):
        folder.mkdir(parents=True, exist_ok=True)
        cell = folder / "switch_bare.spice"
        cell.write_text(switch(BARE, dummy=False))
        status, log = ngspice(folder, "charge", charge_deck(cell))
        assert clean(status, log), f"ngspice failed ({status}):\n{log}"
        return figures(log, "c0_farad"), figures(log, "charged_uv"), log

    capacitance, charged, log = shared_run("switch_charge", make)
    values = standin_run
    assert len(capacitance) == 1 and len(charged) == 1, f"no charge or capacitance:\n{log}"
    assert capacitance[0] == pytest.approx(C0_UNITS * 2e-15 * 10.15**2, rel=1e-3)
    assert values["pedestal_bare_uv"] == pytest.approx(charged[0], rel=0.05)


# the generated netlists of the listed cells, which make writes before the tests

def test_generated_cells(shared_run):
    cells = [ROOT / "build" / "spice" / f"{name}.spice" for name in (WITH_DUMMIES, BARE, ARRAY)]
    for path in cells:
        assert path.is_file(), f"{path} is missing: run make first"
    values = shared_run("switch_generated", lambda folder: pedestals(folder, cells, section="own"))
    assert 200 < values["pedestal_bare_uv"] < 2000
    assert values["rejection"] > 2


# Ideal stand-ins for the bench's own arithmetic. The switch opens once its
# gate is a quarter of the way through the edge, and the gate edge couples
# onto the hold side only over its second half, so the whole pedestal comes
# after the switch has opened and is set by the capacitors alone.

GATE = 2e-15
DUMMY = 1.5e-15
IDEAL_C0 = C0_UNITS * IDEAL_UNIT
# an nfet passes VDD less its threshold
THRESHOLD = 0.4


def ideal_switch(name, dummy="B", dummy_farad=DUMMY, gate="G", gate_farad=GATE, hold="B", sense="p", offset=0.0,
                 ports=PORTS, extra=()):
    """An ideal switch from A to the hold side behind `offset` volts, the gate's coupling onto the hold side,
    and with `dummy` the coupling of GD in antiphase onto that node."""
    vdd = float(bench_parameters()["vdd"])
    drop = offset + (THRESHOLD if sense == "n" else 0)
    source = "A"
    lines = [f"* trevet ideal switch stand-in, dummy {dummy or 'none'}", f".subckt {name} {ports}"]
    if drop:
        source = "Adrop"
        lines.append(f"Vdrop A Adrop {drop!r}")
    control = f"VDD {gate}" if sense == "p" else f"{gate} 0"
    lines += [f"Sswitch {source} {hold} {control} closed",
              f".model closed sw vt={0.75 * vdd:g} vh=0 ron=1 roff=1e12"]
    if gate_farad:
        lines += [f"Bgate kick 0 V = max(V({gate}) - V(VDD) / 2, 0)", f"Cgate kick {hold} {gate_farad!r}"]
    if dummy:
        lines += ["Bdummy dummy_kick 0 V = min(V(GD) - V(VDD) / 2, 0)", f"Cdummy dummy_kick {dummy} {dummy_farad!r}"]
    lines += [*extra, f".ends {name}"]
    return "\n".join(lines) + "\n"


def ideal_switches():
    return ideal_switch(WITH_DUMMIES), ideal_switch(BARE, dummy=None)


def ideal_cells(folder, with_dummies=None, bare=None):
    default_dummies, default_bare = ideal_switches()
    return cell_files(folder, with_dummies or default_dummies, bare or default_bare, ideal_array())


def pedestal(gate, dummy=0.0):
    """Step on C0 in volts from the second half of the gate edge, with `gate` coupled up and `dummy` down."""
    vdd = float(bench_parameters()["vdd"])
    return vdd / 2 * (gate - dummy) / (IDEAL_C0 + gate + dummy)


def test_rejection_is_ratio_of_printed_pedestals(tmp_path):
    values = pedestals(tmp_path, ideal_cells(tmp_path))
    expected = abs(values["pedestal_bare_uv"]) / abs(values["pedestal_dummies_uv"])
    assert values["rejection"] == pytest.approx(expected, rel=2e-5)
    assert values["pedestal_bare_uv"] == pytest.approx(1e6 * pedestal(GATE), rel=1e-5)
    assert values["pedestal_dummies_uv"] == pytest.approx(1e6 * pedestal(GATE, DUMMY), rel=1e-5)
    assert values["rejection"] == pytest.approx(pedestal(GATE) / pedestal(GATE, DUMMY), rel=2e-5)


# dummies misplaced or missized

def test_source_side_dummy_rejects_nothing(tmp_path):
    values = pedestals(tmp_path, ideal_cells(tmp_path, with_dummies=ideal_switch(WITH_DUMMIES, dummy="A")))
    assert values["rejection"] < 2
    assert values["rejection"] == pytest.approx(1, rel=2e-5)


def test_double_dummy_overcompensates(tmp_path):
    values = pedestals(tmp_path, ideal_cells(tmp_path, with_dummies=ideal_switch(WITH_DUMMIES, dummy_farad=2 * DUMMY)))
    assert values["pedestal_dummies_uv"] < 0
    assert values["rejection"] == pytest.approx(values["pedestal_bare_uv"] / -values["pedestal_dummies_uv"], rel=2e-5)
    assert values["pedestal_dummies_uv"] == pytest.approx(1e6 * pedestal(GATE, 2 * DUMMY), rel=1e-5)


# the floor of the rejection, with the residue with dummies set in a copy of
# the bench

RESIDUE = "let pedestal_dummies = holdd - startd"


@pytest.mark.parametrize("residue, floored", [(0.0, 1e-6), (0.99e-6, 1e-6), (1.01e-6, 1.01e-6), (-1.01e-6, 1.01e-6)])
def test_rejection_floor(tmp_path, residue, floored):
    text = bench_deck(DECK, ideal_cells(tmp_path), 3)
    assert text.count(RESIDUE) == 1, f"{DECK.name} no longer sets the residue by '{RESIDUE}'"
    status, log = ngspice(tmp_path, "floor", text.replace(RESIDUE, f"let pedestal_dummies = {residue!r}"))
    assert clean(status, log), f"ngspice failed ({status}):\n{log}"
    rejection, dummies = figures(log, "rejection"), figures(log, "pedestal_dummies_uv")
    assert len(rejection) == 1 and dummies == [pytest.approx(residue * 1e6, abs=1e-9)], log
    assert rejection[0] == pytest.approx(pedestal(GATE) / floored, rel=2e-5)


# The bench takes a bare pedestal from 20 uV to 50 mV, and C0 within 10 uV of
# VDD at the end of the precharge; each is set just inside and just outside.

def coupling_for(step):
    """Gate coupling that leaves `step` volts on C0."""
    vdd = float(bench_parameters()["vdd"])
    return step * IDEAL_C0 / (vdd / 2 - step)


@pytest.mark.parametrize("step, accepted", [(19e-6, False), (21e-6, True), (49e-3, True), (51e-3, False)])
def test_bare_pedestal_limits(tmp_path, step, accepted):
    bare = ideal_switch(BARE, dummy=None, gate_farad=coupling_for(step))
    assert pedestal(coupling_for(step)) == pytest.approx(step, rel=1e-12)
    cells = ideal_cells(tmp_path, bare=bare)
    if accepted:
        assert pedestals(tmp_path, cells)["pedestal_bare_uv"] == pytest.approx(1e6 * step, rel=1e-5)
    else:
        refuse(tmp_path, cells, BARE_WINDOW)


def test_bare_pedestal_of_falling_sense_fails(tmp_path):
    # only the falling gate couples, so the step on C0 is negative
    assert pedestal(0.0, GATE) < 0
    refuse(tmp_path, ideal_cells(tmp_path, bare=ideal_switch(BARE, dummy="B", dummy_farad=GATE, gate_farad=0)),
           BARE_WINDOW)


@pytest.mark.parametrize("side", ["dummies", "bare"])
@pytest.mark.parametrize("offset, accepted", [(9e-6, True), (11e-6, False)])
def test_precharge_offset_limit(tmp_path, side, offset, accepted):
    with_dummies, bare = ideal_switches()
    if side == "dummies":
        with_dummies = ideal_switch(WITH_DUMMIES, offset=offset)
    else:
        bare = ideal_switch(BARE, dummy=None, offset=offset)
    cells = ideal_cells(tmp_path, with_dummies, bare)
    if accepted:
        values = pedestals(tmp_path, cells)
        assert values["pedestal_bare_uv"] == pytest.approx(1e6 * pedestal(GATE), rel=1e-5)
        assert values["pedestal_dummies_uv"] == pytest.approx(1e6 * pedestal(GATE, DUMMY), rel=1e-5)
    else:
        refuse(tmp_path, cells, PRECHARGE)


# broken cells: each run must fail and print no rejection, and a switch that
# leaves C0 away from VDD must fail on the bench's precharge check

BROKEN = {
    "bare_never_closes": (ideal_switch(BARE, dummy=None, gate="VDD"), PRECHARGE),
    "bare_hold_open": (ideal_switch(BARE, dummy=None, hold="floating"), PRECHARGE),
    "bare_port_missing": (ideal_switch(BARE, dummy=None, ports="A B G GD"), None),
    "bare_nfet_on_falling_gate": (ideal_switch(BARE, dummy=None, gate="GD", sense="n"), PRECHARGE),
    "bare_gate_inverted": (ideal_switch(BARE, dummy=None, gate="inverted",
                                        extra=["Binvert inverted 0 V = V(VDD) - V(G)"]), PRECHARGE),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_cell_fails(tmp_path, case):
    bare, message = BROKEN[case]
    refuse(tmp_path, ideal_cells(tmp_path, bare=bare), message)


def test_missing_cell_file_fails(tmp_path):
    with_dummies, bare, array = ideal_cells(tmp_path)
    refuse(tmp_path, [with_dummies, tmp_path / "absent.spice", array])


# C0 starts 50 mV under VDD, so a switch that never conducts, or a hold side
# left open, keeps it away from VDD at the end of the precharge
def test_bare_nfet_that_never_conducts_fails(tmp_path):
    refuse(tmp_path, ideal_cells(tmp_path, bare=ideal_switch(BARE, dummy=None, sense="n")), PRECHARGE)


def test_dummies_hold_open_fails(tmp_path):
    refuse(tmp_path, ideal_cells(tmp_path, with_dummies=ideal_switch(WITH_DUMMIES, hold="floating", dummy="floating")),
           PRECHARGE)


def test_dummies_cell_that_never_closes_does_not_pass(tmp_path):
    """The run may fail or print a rejection, but a printed one must be under the spec's limit."""
    limits = tomllib.loads((ROOT / "signoff" / "primitives.limits.toml").read_text())
    specs = [spec for spec in limits["spec"] if spec.get("figure") == "switch_pedestal.rejection"]
    assert len(specs) == 1 and "min" in specs[0], "no minimum rejection in the primitives' limits"
    cells = ideal_cells(tmp_path, with_dummies=ideal_switch(WITH_DUMMIES, gate="VDD"))
    status, log = ngspice(tmp_path, "never", bench_deck(DECK, cells, 3))
    rejection = figures(log, "rejection")
    if clean(status, log):
        assert len(rejection) == 1 and rejection[0] < specs[0]["min"], log
    else:
        assert rejection == [], f"a failed run printed a rejection:\n{log}"

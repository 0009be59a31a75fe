"""Cascode mirror benches: their figures on stand-in cells and on the column netlists."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from spice_run import VALUE, bench_deck, clean, figures, ngspice, section_lines
from test_mismatch_seeds import seed_study

ROOT = Path(__file__).resolve().parents[1]
RATIO_DECK = ROOT / "bench" / "cascode_mirror.sp"
MC_DECK = ROOT / "bench" / "cascode_mirror_mc.sp"
MC_FIGURES = ("ratio_pct", "ratio_p_pct")
CELLS = ("trevet_mirror_n_col", "trevet_mirror_p_col")
VCM = 0.7
WINDOW = (0.5, 0.9)
SEED = 11

# ngspice harness

def bench_parameters(source):
    found = {}
    for line in source.read_text().splitlines():
        if line.lower().startswith(".param"):
            found.update(re.findall(r"(\w+)=(\S+)", line))
    return found


def read(status, log, figure):
    """The NMOS and PMOS values: one name printed twice, or a pair of names printed once each."""
    assert clean(status, log), f"ngspice failed ({status}):\n{log}"
    if isinstance(figure, str):
        values = figures(log, figure)
        assert len(values) == 2, f"expected one {figure} for each mirror:\n{log}"
        return values
    values = [figures(log, each) for each in figure]
    assert all(len(found) == 1 for found in values), f"expected {figure} once each:\n{log}"
    return [found[0] for found in values]


def measure(folder, name, text, figure):
    return read(*ngspice(folder, name, text), figure)


def refuse(folder, name, text, figure):
    status, log = ngspice(folder, name, text)
    assert not clean(status, log), f"the run passed:\n{log}"
    for each in [figure] if isinstance(figure, str) else figure:
        assert figures(log, each) == [], f"a failed run printed {each}:\n{log}"


# stand-in cells, Iout = Iin (1 + e + g d + h d^2) with d = V(OUT) - VCM

def through_ends(low, high, centre=0.0):
    """(e, g, h) of the error that is low at d = -0.2, centre at 0 and high at +0.2, all in percent."""
    half = (WINDOW[1] - WINDOW[0]) / 2
    e = centre / 100
    g = (high - low) / 100 / (2 * half)
    h = ((high + low) / 2 - centre) / 100 / half**2
    # the window's ends must hold the worst, as the expected values assume
    if h and abs(g / (2 * h)) < half:
        assert abs(e - g * g / (4 * h)) * 100 < max(abs(low), abs(high))
    return e, g, h


def standin(cell, error, follows_gate=True, output=True, ceiling=None):
    """A mirror cell of behavioural sources; with a ceiling its output current is undefined above that V(OUT)."""
    e, g, h = error
    nmos = cell.startswith("trevet_mirror_n")
    rail = "VSS" if nmos else "VDD"

    def across(node):
        return f"V({node},VSS)" if nmos else f"V(VDD,{node})"

    def branch(node):
        return f"{node} VSS" if nmos else f"VDD {node}"

    feed = f"10u*{across('G')} + 1u*{across('IN')}" if follows_gate else f"1u*{across('IN')}"
    offset = f"(V(OUT)-{VCM})"
    lines = [f".subckt {cell} IN OUT G CG {rail}", f"Bin {branch('IN')} I = {feed}"]
    limit = f" + 0*sqrt({ceiling}-V(OUT))" if ceiling else ""
    if output:
        lines.append(f"Bout {branch('OUT')} I = ({feed}) * (1 + {e} + {g}*{offset} + {h}*{offset}^2{limit})")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def standin_file(folder, nmos, pmos):
    path = folder / "standin.spice"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(text for text in (nmos, pmos) if text))
    return path


# ratio error bench on stand-ins

@pytest.mark.parametrize("nmos_ends, pmos_ends", [
    ((-0.10, 0.25), (0.25, -0.10)),
    ((0.25, -0.10), (-0.10, 0.25)),
    ((-0.205, 0.05), (0.03, 0.195)),
    ((0.195, 0.03), (0.05, -0.205)),
])
def test_ratio_error_takes_the_worst_end(tmp_path, nmos_ends, pmos_ends):
    cells = standin_file(tmp_path, standin(CELLS[0], through_ends(*nmos_ends)),
                         standin(CELLS[1], through_ends(*pmos_ends)))
    values = measure(tmp_path, "ratio", bench_deck(RATIO_DECK, [cells], 2), "ratio_error_pct")
    expected = [max(map(abs, nmos_ends)), max(map(abs, pmos_ends))]
    assert values == pytest.approx(expected, abs=2e-5)


def test_ratio_error_of_exact_mirrors_is_zero(tmp_path):
    cells = standin_file(tmp_path, standin(CELLS[0], (0, 0, 0)), standin(CELLS[1], (0, 0, 0)))
    values = measure(tmp_path, "ratio", bench_deck(RATIO_DECK, [cells], 2), "ratio_error_pct")
    assert values == pytest.approx([0, 0], abs=1e-6)


# mismatch bench on stand-ins; a slope shows whether OUT really sits at VCM

@pytest.mark.parametrize("nmos_error, pmos_error", [(0.3, -0.2), (-0.3, 0.2)])
def test_mismatch_ratio_keeps_its_sign(tmp_path, nmos_error, pmos_error):
    cells = standin_file(tmp_path, standin(CELLS[0], (nmos_error / 100, 0.02, 0)),
                         standin(CELLS[1], (pmos_error / 100, -0.02, 0)))
    values = measure(tmp_path, "mc", bench_deck(MC_DECK, [cells], 2), MC_FIGURES)
    assert values == pytest.approx([nmos_error, pmos_error], abs=2e-5)


# broken inputs: each run must fail and print no figure

BROKEN = {
    "nmos_cell_missing": (None, standin(CELLS[1], (0, 0, 0))),
    "nmos_port_missing": (standin(CELLS[0], (0, 0, 0)).replace(" G CG VSS", " G VSS", 1),
                          standin(CELLS[1], (0, 0, 0))),
    "input_ignores_gate": (standin(CELLS[0], (0, 0, 0), follows_gate=False), standin(CELLS[1], (0, 0, 0))),
    "pmos_output_open": (standin(CELLS[0], (0, 0, 0)), standin(CELLS[1], (0, 0, 0), output=False)),
}


@pytest.mark.parametrize("deck, figure", [(RATIO_DECK, "ratio_error_pct"), (MC_DECK, MC_FIGURES)])
@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_input_fails(tmp_path, deck, figure, case):
    cells = standin_file(tmp_path, *BROKEN[case])
    refuse(tmp_path, "broken", bench_deck(deck, [cells], 2), figure)


def test_ratio_error_needs_the_whole_sweep(tmp_path):
    cells = standin_file(tmp_path, standin(CELLS[0], (0, 0, 0), ceiling=0.8), standin(CELLS[1], (0, 0, 0)))
    refuse(tmp_path, "ratio", bench_deck(RATIO_DECK, [cells], 2), "ratio_error_pct")


def test_decks_share_their_bias():
    ratio, mc = bench_parameters(RATIO_DECK), bench_parameters(MC_DECK)
    for name in ("vcm", "iin", "cg_step_n", "cg_step_p"):
        assert name in ratio, f"{RATIO_DECK.name} has no .param {name}"
        assert ratio[name] == mc.get(name), f"{name} differs between the two decks"


# column netlists, each bench against the device currents of mirrors held at its output voltages

def cascodes(netlist):
    """The model and the OUT and IN cascode instances of a subcircuit written by the generator."""
    text = netlist.read_text()
    legs = {"OUT": [], "IN": []}
    models = set()
    for name, drain, model in re.findall(r"(?m)^(XC\d+[ab]?) (IN|OUT) CG \S+ \S+ (\S+)", text):
        legs[drain].append(name.lower())
        models.add(model)
    assert len(models) == 1 and legs["OUT"] and legs["IN"], f"no cascodes found in {netlist}"
    return models.pop(), legs


# The device currents are taken at the last Newton iterate, which the default
# tolerances leave nA away from the loop's solution.
TOLERANCES = "reltol=1e-6 abstol=1e-15 vntol=1e-9"
ENDS = [(f"{polarity}{index}", cell, out) for polarity, cell in zip("np", CELLS)
        for index, out in enumerate(WINDOW)]


def held_mirrors(netlists, placements):
    """Mirrors with OUT held at the given voltages, on the bench's vdd, vcm and iin: their lines, and the
    control lines that print 100 (Iout/Iin - 1) of each from its cascode currents."""
    bias = bench_parameters(RATIO_DECK)
    lines, lets, names = [], [], []
    for label, cell, out in placements:
        model, legs = cascodes(netlists[cell])
        if cell.startswith("trevet_mirror_n"):
            lines += [f"Ii{label} vdd in{label} {{iin}}", f"Vc{label} cg{label} g{label} {bias['cg_step_n']}",
                      f"X{label} in{label} out{label} g{label} cg{label} 0 {cell}",
                      f".nodeset v(g{label})=0.85 v(cg{label})={{0.85+{bias['cg_step_n']}}}"]
        else:
            lines += [f"Ii{label} in{label} 0 {{iin}}", f"Vc{label} g{label} cg{label} {bias['cg_step_p']}",
                      f"X{label} in{label} out{label} g{label} cg{label} vdd {cell}",
                      f".nodeset v(g{label})=1.0 v(cg{label})={{1.0-{bias['cg_step_p']}}}"]
        lines += [f"Bg{label} g{label} 0 V = {{vdd}}/2 * (1 + tanh(2e5/{{vdd}} * (V(in{label}) - V(vcm))))",
                  f"Vo{label} out{label} 0 {out}", f".nodeset v(in{label})={VCM}"]
        current = {leg: " + ".join(f"abs(@m.x{label}.{device}.m{model}[id])" for device in devices)
                   for leg, devices in legs.items()}
        lets.append(f"let d{label} = 100 * (({current['OUT']}) / ({current['IN']}) - 1)")
        names.append(f"d{label}")
    return lines, [*lets, f"print {' '.join(names)}"]


def device_ratio_deck(netlists, placements, seed):
    """The held mirrors alone, on one mismatch sample."""
    bias = bench_parameters(RATIO_DECK)
    circuit, readout = held_mirrors(netlists, placements)
    lines = ["mirror ratio from device currents", *section_lines("tt_mm"),
             *(f'.include "{path}"' for path in netlists.values()), f".option seed={seed}",
             f".option {TOLERANCES}", f".param vdd=1.8 vcm={bias['vcm']} iin={bias['iin']}",
             "Vdd vdd 0 {vdd}", "Vcm vcm 0 {vcm}", *circuit, ".control", "op", *readout, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ratio_and_ends_deck(netlists):
    """The ratio bench with mirrors held at the window's ends beside its own. The held mirrors are read
    after the bench's control block is done, so the bench sweeps with its own tolerances."""
    circuit, readout = held_mirrors(netlists, ENDS)
    head, rest = bench_deck(RATIO_DECK, netlists.values(), 2, section="own").split("\n.control\n")
    block, tail = rest.split("\n.endc\n")
    return "\n".join([head, *circuit, ".control", block, f"option {TOLERANCES}", "op", *readout, ".endc", tail])


def printed(status, log):
    assert clean(status, log), f"ngspice failed ({status}):\n{log}"
    return {key.lower(): float(number) for key, number in VALUE.findall(log)}


def column_netlists(folder):
    tclsh = shutil.which("tclsh")
    assert tclsh is not None, "tclsh is not on PATH"
    done = subprocess.run([tclsh, str(ROOT / "layout" / "netlist.tcl"), str(folder / "spice"), *CELLS],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return {cell: folder / "spice" / f"{cell}.spice" for cell in CELLS}


# The ratio bench and its held mirrors share one ngspice session at tt.
def test_column_ratio_error_matches_window_ends(shared_run):
    def make(folder):
        return ngspice(folder, "ratio", ratio_and_ends_deck(column_netlists(folder)))

    status, log = shared_run("mirror_ratio_and_ends", make)
    ratio, ends = read(status, log, "ratio_error_pct"), printed(status, log)
    for index, polarity in enumerate("np"):
        expected = max(abs(ends[f"d{polarity}0"]), abs(ends[f"d{polarity}1"]))
        assert expected > 1e-3, f"{CELLS[index]} shows no output resistance at all"
        assert ratio[index] == pytest.approx(expected, rel=0.03)


# The sample is the seed study's run of the mismatch bench at SEED.
def test_column_mismatch_sample_matches_device_currents(shared_run):
    study = seed_study(shared_run, "cascode_mirror_mc")
    assert study["status"] == 0, study["stderr"]
    sample = read(0, study["logs"][SEED], MC_FIGURES)

    netlists = dict(zip(CELLS, study["netlists"]))
    placements = [("n", CELLS[0], VCM), ("p", CELLS[1], VCM)]
    devices = printed(*shared_run("mirror_mc_devices", lambda folder: ngspice(
        folder, "devices", device_ratio_deck(netlists, placements, SEED))))
    for index, polarity in enumerate("np"):
        expected = devices[f"d{polarity}"]
        assert abs(expected) > 0.01, f"seed {SEED} gives {CELLS[index]} no visible mismatch"
        assert sample[index] == pytest.approx(expected, rel=0.03)

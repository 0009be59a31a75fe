"""Pair offset bench: its figure on behavioural and kit-device stand-ins of the column pair."""

import re
from pathlib import Path

import pytest

from spice_run import bench_deck, clean, figures, ngspice, section_lines

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "bench" / "pair_mc.sp"
FIGURE = "offset_mv"
CELL = "trevet_pair_col"
PORTS = "DA DB GA GB S VSS VDD"
MODEL = "sky130_fd_pr__nfet_01v8_lvt"
# column size: unit width, length and units a side
SIZE = (8, 2, 4)
SEED = 11

# ngspice harness

def offset(folder, cell, section=None, seed=None):
    status, log = ngspice(folder, "pair", bench_deck(DECK, [cell], 1, section, seed))
    assert clean(status, log), f"ngspice failed ({status}):\n{log}"
    values = figures(log, FIGURE)
    assert len(values) == 1, f"expected {FIGURE} once:\n{log}"
    return values[0]


def repeated(deck, steps):
    """The deck with its control block run once for each step, after that step's commands."""
    head, rest = deck.split("\n.control\n")
    block, tail = rest.split("\n.endc\n")
    runs = ["\n".join([*commands, block]) for commands in steps]
    return "\n".join([head, ".control", *runs, ".endc", tail])


def refuse(folder, cell):
    status, log = ngspice(folder, "broken", bench_deck(DECK, [cell], 1))
    assert not clean(status, log), f"the run passed:\n{log}"
    assert figures(log, FIGURE) == [], f"a failed run printed {FIGURE}:\n{log}"


# stand-in cells

# A planted source sits between the port and the gates of its side, so that
# side's devices see the port voltage plus the planted value.
PLANTS = {"GA": "gate_a", "GB": "gate_b"}


def device_pair(w, l, units, planted=False):
    """The generator's netlist form: units of two fingers of w/2 a side, a dummy finger at each row end.
    Planted, each side's gates sit behind a source of 0 V (Vplant_GA, Vplant_GB) that a run can alter."""
    gates = dict(PLANTS) if planted else {"GA": "GA", "GB": "GB"}
    lines = ["* trevet common-centroid pair nfet_01v8_lvt, written by trevet::pair_netlist",
             f".subckt {CELL} {PORTS}"]
    for unit in range(1, units + 1):
        for side in "AB":
            for finger in "ab":
                lines.append(f"X{side}{unit}{finger} D{side} {gates['G' + side]} S VSS {MODEL} L={l:g} W={w / 2:g}")
    for dummy in range(1, 5):
        lines.append(f"XD{dummy} S VSS S VSS {MODEL} L={l:g} W={w / 2:g}")
    if planted:
        lines += [f"Vplant_{port} {node} {port} 0" for port, node in PLANTS.items()]
    lines.append(f".ends {CELL}")
    return "\n".join(lines) + "\n"


def law(gate):
    """A smooth weak-to-strong inversion law, 1.5 uA at 0.51 V of gate drive, written so exp cannot overflow."""
    drive = f"(V({gate},S)-0.45)/0.07"
    return f"1u*(max({drive},0) + ln(1+exp(-abs({drive}))))^2"


def behavioural_pair(plant=None, side_b=True, source="S", ports=PORTS, name=CELL):
    gates = {"GA": "GA", "GB": "GB"}
    lines = [f".subckt {name} {ports}"]
    if plant:
        gates[plant[0]] = PLANTS[plant[0]]
        lines.append(f"Vplant {PLANTS[plant[0]]} {plant[0]} {plant[1]}")
    lines.append(f"Ba DA {source} I = {law(gates['GA'])}")
    if side_b:
        lines.append(f"Bb DB {source} I = {law(gates['GB'])}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def cell_file(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "standin.spice"
    path.write_text(text)
    return path


# The offset is V(GA) - V(GB) at equal drain currents, so +1 mV planted in
# series with GA reads -1 mV and +1 mV in series with GB reads +1 mV.

def test_matched_behavioural_pair_reads_zero(tmp_path):
    assert offset(tmp_path, cell_file(tmp_path, behavioural_pair())) == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("port, planted, expected", [
    ("GA", "1m", -1.0), ("GB", "1m", 1.0), ("GA", "-2.5m", 2.5), ("GB", "-2.5m", -2.5),
])
def test_behavioural_plant_reads_with_its_sign(tmp_path, port, planted, expected):
    value = offset(tmp_path, cell_file(tmp_path, behavioural_pair((port, planted))))
    assert value == pytest.approx(expected, rel=0.01)


# kit devices at the column size

# The three runs at tt share one ngspice session, which loads the library once. The
# bench's control block runs as written, then with 1 mV planted at GA, then at GB.
DEVICE_RUNS = {
    "matched": [],
    "GA": ["alter @v.x1.vplant_ga[dc] = 1m"],
    "GB": ["alter @v.x1.vplant_ga[dc] = 0", "alter @v.x1.vplant_gb[dc] = 1m"],
}


def device_offset(shared_run, run):
    def make(folder):
        cell = cell_file(folder, device_pair(*SIZE, planted=True))
        return ngspice(folder, "pair", repeated(bench_deck(DECK, [cell], 1, "tt"), DEVICE_RUNS.values()))

    status, log = shared_run("pair_device_plants", make)
    assert clean(status, log), f"ngspice failed ({status}):\n{log}"
    values = figures(log, FIGURE)
    assert len(values) == len(DEVICE_RUNS), f"expected {FIGURE} once a run:\n{log}"
    return dict(zip(DEVICE_RUNS, values))[run]


def test_matched_device_pair_reads_zero(shared_run):
    assert device_offset(shared_run, "matched") == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("port, expected", [("GA", -1.0), ("GB", 1.0)])
def test_device_plant_reads_with_its_sign(shared_run, port, expected):
    assert device_offset(shared_run, port) == pytest.approx(expected, rel=0.01)


def balance_by_sweep_deck(cell, seed):
    """The same sample with the loop cut: a sweep of V(GA) - V(GB) and the drain current difference."""
    bias = {}
    for line in DECK.read_text().splitlines():
        if line.lower().startswith(".param"):
            bias.update(re.findall(r"(\w+)=(\S+)", line))
    lines = ["pair balance by sweep", *section_lines("tt_mm"), f'.include "{cell}"',
             f".option seed={seed}",
             f".param vdd=1.8 vcm={bias['vcm']} itail={bias['itail']} vload={bias['vload']}",
             "Vdd vdd 0 {vdd}", "Vdrain dd 0 {vdd - vload}", "Vla dd da 0", "Vlb dd db 0",
             "Itail s 0 {itail}", "Vid vid 0 0", "Bga ga 0 V = {vcm} + V(vid)/2", "Bgb gb 0 V = {vcm} - V(vid)/2",
             f"X1 da db ga gb s 0 vdd {CELL}",
             ".control", "dc Vid -20m 20m 0.1m", "let difference = i(vla) - i(vlb)",
             "meas dc crossing when difference=0", "let crossing_mv = 1000 * crossing",
             'echo "crossing_mv = $&crossing_mv"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_device_sample_matches_swept_balance(shared_run):
    def make(folder):
        cell = cell_file(folder, device_pair(*SIZE))
        value = offset(folder / "bench", cell, section="tt_mm", seed=SEED)
        return value, ngspice(folder / "sweep", "sweep", balance_by_sweep_deck(cell, SEED))

    value, (status, log) = shared_run("pair_sample", make)
    assert clean(status, log), f"ngspice failed ({status}):\n{log}"
    swept = figures(log, "crossing_mv")
    assert len(swept) == 1, f"the sweep found no balance:\n{log}"
    assert abs(swept[0]) > 0.05, f"seed {SEED} gives the pair no visible offset"
    assert value == pytest.approx(swept[0], rel=0.01)


# broken cells: each run must fail and print no figure

BROKEN = {
    "cell_missing": "* no pair here\n",
    "cell_renamed": behavioural_pair(name="trevet_pair_other"),
    "port_missing": behavioural_pair(ports=PORTS.replace(" VDD", "")),
    "side_b_open": behavioural_pair(side_b=False),
    "sources_on_vss": behavioural_pair(source="VSS"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_cell_fails(tmp_path, case):
    refuse(tmp_path, cell_file(tmp_path, BROKEN[case]))


def test_missing_cell_file_fails(tmp_path):
    refuse(tmp_path, tmp_path / "absent.spice")

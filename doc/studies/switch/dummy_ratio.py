"""Pedestal of the C0 precharge switch against its dummy ratio, over the corners and gate edges.

Usage: build/venv/bin/python doc/studies/switch/dummy_ratio.py --out doc/studies/switch [--work DIR] [--workers N]
       build/venv/bin/python doc/studies/switch/dummy_ratio.py --out doc/studies/switch --from-csv
"""

import argparse
import concurrent.futures
import csv
import io
import math
import os
import re
import sys
from pathlib import Path

import matplotlib
import matplotlib.style
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from sizing import kit  # noqa: E402
from sizing.params import SizingError  # noqa: E402
from sizing.ramp import CORNERS  # noqa: E402

SCRIPT = "doc/studies/switch/dummy_ratio.py"
DEVICE = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# column switch and C0
LENGTH = 0.15
FINGER = 1.0
FINGERS = 2
WIDTH_MIN = 0.42
GRID = 0.005
UNIT = 10
UNITS = 10
SCALE_MAX = 8

# eighths, and a finer grid below a half-size dummy, where the worst case turns
RATIOS = tuple(sorted({step / 8 for step in range(9)} | {0.4375, 0.45, 0.4625, 0.475, 0.4875, 0.5625}))
SIDES = ("hold", "source", "both")
EDGES = (0.1, 0.5, 2.0, 5.0)
EDGE = 0.5
STEP = 20
START = 15
END = 80
START_LIMIT = 10.0

# the same ratios again with the switch and C0 scaled, to show that the scale drops out
SCALE_CHECKS = ((0.0, "none", 2), (0.25, "hold", 2), (0.5, "hold", 2))

EPSILON0 = 8.8541878128e-12
C0_NOMINAL = 2.06e-12
C0_TOLERANCE = 0.01e-12
C0_PROBE = "c0_farad"

SHOWMOD = re.compile(r"^\s*(toxe|epsrox|cgso|cgdo)\s+(\S+)\s*$", re.M)

COLOURS = ("#1f77b4", "#2ca02c", "#d62728", "#9467bd", "#ff7f0e", "#8c564b", "#17becf")


class StudyError(Exception):
    """A refused size, a failed run or a log that does not give what the study needs."""


def words(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


# switch netlist

def dummy_fingers(ratio, fingers):
    """Fingers of one dummy, ratio x fingers rounded half up, at least one."""
    return max(1, math.floor(ratio * fingers + 0.5 + 1e-9))


def on_grid(width):
    return abs(width / GRID - round(width / GRID)) < 1e-6


def dummy_size(ratio, scale=1):
    """Finger count and finger width of one dummy with the main switch scaled by `scale`."""
    fingers = FINGERS * scale
    count = dummy_fingers(ratio, fingers)
    return count, ratio * fingers * FINGER / count


def switch_scale(ratio):
    """The least scale of the main switch (and C0) at which every dummy finger is at
    least the pfet's minimum width and on the grid; 1 is the column size."""
    if not 0 <= ratio <= 1:
        raise StudyError(f"dummy ratio {ratio} must be from 0 to 1")
    if ratio == 0:
        return 1
    for scale in range(1, SCALE_MAX + 1):
        count, width = dummy_size(ratio, scale)
        if width >= WIDTH_MIN - 1e-9 and on_grid(width):
            return scale
    raise StudyError(f"dummy ratio {ratio} needs a main switch over {SCALE_MAX} times the column size")


def cell_name(ratio, side, scale):
    return f"switch_{side}_{round(ratio * 10000):05d}_x{scale}"


def switch_cell(ratio, side, scale=1):
    """The switch as layout/switch.tcl writes it: source dummy, main fingers with one edge
    on each side, hold dummy. Ports VDD X G GD, body on VDD."""
    if side not in ("none", *SIDES):
        raise StudyError(f"unknown dummy side '{side}'")
    if (side == "none") != (ratio == 0):
        raise StudyError(f"a dummy ratio of {ratio} with side '{side}'")
    if not isinstance(scale, int) or scale < 1:
        raise StudyError(f"switch scale {scale} must be a whole number from 1")
    if ratio:
        count, width = dummy_size(ratio, scale)
        if width < WIDTH_MIN - 1e-9 or not on_grid(width):
            raise StudyError(f"dummy ratio {words(ratio)} at {words(FINGERS * FINGER * scale)} um gives fingers "
                             f"of {words(width)} um, under the {WIDTH_MIN} um minimum or off the grid")

    fingers = FINGERS * scale
    groups = []
    if side in ("source", "both"):
        groups.append(("S", "source", *dummy_size(ratio, scale)))
    groups.append(("M", "main", fingers, FINGER))
    if side in ("hold", "both"):
        groups.append(("H", "hold", *dummy_size(ratio, scale)))

    lines = [f".subckt {cell_name(ratio, side, scale)} VDD X G GD"]
    for prefix, role, count, width in groups:
        gate = "G" if role == "main" else "GD"
        for finger in range(count):
            if role == "main":
                left, right = ("VDD", "X") if finger % 2 == 0 else ("X", "VDD")
            else:
                left = right = "VDD" if role == "source" else "X"
            lines.append(f"X{prefix}{finger + 1} {left} {gate} {right} VDD {DEVICE} "
                         f"L={words(LENGTH)} W={words(width)}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# decks

def kit_library():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    library = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise StudyError(f"no sky130 model library at {library}")
    return library


def corner_lines(corner, library):
    """The kit's section of the corner, then its MiM corner over the section's nominal one."""
    if corner not in CORNERS:
        raise StudyError(f"unknown corner '{corner}'")
    process, vdd, temperature, cap = CORNERS[corner]
    lines = [f'.lib "{library}" {process}']
    if cap != "nom":
        lines.append(f'.include "{library.parent / "continuous" / f"parameters_cap_{cap}.spice"}"')
    lines.append(f".temp {temperature}")
    return lines


def cases():
    """(ratio, side, scale) of every switch that a corner's deck holds."""
    found = []
    for ratio in RATIOS:
        scale = switch_scale(ratio)
        for side in ("none",) if ratio == 0 else SIDES:
            found.append((ratio, side, scale))
    found += [case for case in SCALE_CHECKS if case not in found]
    return found


def corner_deck(corner, library, switches=None, edges=EDGES):
    """Every switch at every edge on its own C0, in one run. Returns the deck and the
    (ratio, side, scale, edge) of each numbered instance."""
    switches = cases() if switches is None else switches
    vdd = CORNERS[corner][1]
    lines = [f"trevet C0 switch pedestal against the dummy ratio, {corner}", *corner_lines(corner, library),
             ".option reltol=1e-4"]
    for ratio, side, scale in dict.fromkeys(switches):
        lines.append(switch_cell(ratio, side, scale).rstrip())

    lines.append(f"Vdd vdd 0 {vdd}")
    for index, edge in enumerate(edges):
        lines.append(f"Vg{index} g{index} 0 PWL(0 0 {STEP}n 0 {words(STEP + edge)}n {vdd})")
        lines.append(f"Vgd{index} gd{index} 0 PWL(0 {vdd} {STEP}n {vdd} {words(STEP + edge)}n 0)")

    # C0 on its own for the capacitance check
    lines.append(f"XCcheck ccheck 0 {MIM} W={UNIT} L={UNIT} m={UNITS}")
    lines.append("Vccheck ccheck 0 dc 0 ac 1")

    runs = []
    for index, edge in enumerate(edges):
        for ratio, side, scale in switches:
            number = len(runs)
            lines.append(f"X{number} vdd x{number} g{index} gd{index} {cell_name(ratio, side, scale)}")
            lines.append(f"XC{number} x{number} vdd {MIM} W={UNIT} L={UNIT} m={UNITS * scale}")
            runs.append((ratio, side, scale, edge))

    # Read every node against VDD, because a measure of a node near 1.8 V keeps
    # only a microvolt of resolution.
    lines += [".control", f"tran 5p {END}n"]
    for number in range(len(runs)):
        lines += [f"let rise{number} = v(x{number}) - v(vdd)",
                  f"meas tran start{number} find rise{number} at={START}n",
                  f"meas tran held{number} find rise{number} at={END}n",
                  f"let start_uv_{number} = 1e6 * start{number}",
                  f"let pedestal_uv_{number} = 1e6 * (held{number} - start{number})",
                  f"print start_uv_{number} pedestal_uv_{number}"]
    lines += ["ac lin 1 1meg 1meg",
              f"let {C0_PROBE} = mag(i(vccheck)) / (2 * pi * 1meg)",
              f"print {C0_PROBE}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", runs


def hand_deck(library):
    """The column switch without dummies, closed at tt, for the hand calculation."""
    device = f"@m.x1.xm{{}}.m{DEVICE}[{{}}]"
    lines = ["trevet C0 switch operating points for the pedestal by hand", *corner_lines("tt_nom", library),
             switch_cell(0, "none", 1).rstrip(),
             "Vdd vdd 0 1.8", "Vg g 0 dc 0", "Vgd gd 0 dc 1.8",
             f"X1 vdd x g gd {cell_name(0, 'none', 1)}",
             ".control", "op"]
    lines += [f"let vth_on = {device.format(1, 'vth')}",
              f"let cgg_on = {device.format(1, 'cgg')}",
              "print vth_on cgg_on",
              f"showmod m.x1.xm1.m{DEVICE} : toxe epsrox cgso cgdo",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# runs and logs

def ngspice(folder, name, deck):
    try:
        return kit.ngspice(folder, name, deck)
    except SizingError as error:
        raise StudyError(str(error)) from None


def read_values(log, names, source):
    """The `name = value` lines of the log for every one of `names`, each exactly once."""
    wanted = {name.lower() for name in names}
    found = {}
    for line in log.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip().lower()
        if not equals or name not in wanted:
            continue
        try:
            number = float(value.strip())
        except ValueError:
            raise StudyError(f"{source}: garbled value of {name}: '{line.strip()}'") from None
        if not math.isfinite(number):
            raise StudyError(f"{source}: {name} is {value.strip()}")
        if name in found:
            raise StudyError(f"{source}: {name} is given twice")
        found[name] = number
    missing = sorted(wanted - set(found))
    if missing:
        raise StudyError(f"{source}: no value of {', '.join(missing[:5])}"
                         + (f" and {len(missing) - 5} more" if len(missing) > 5 else ""))
    return found


def read_model(log, source):
    """toxe, epsrox, cgso and cgdo from showmod, each exactly once."""
    found = {}
    for name, value in SHOWMOD.findall(log):
        try:
            number = float(value)
        except ValueError:
            raise StudyError(f"{source}: garbled model value {name} {value}") from None
        if name in found or not math.isfinite(number):
            raise StudyError(f"{source}: model value {name} is given twice or is {value}")
        found[name] = number
    missing = sorted({"toxe", "epsrox", "cgso", "cgdo"} - set(found))
    if missing:
        raise StudyError(f"{source}: showmod gave no {', '.join(missing)}")
    return found


def corner_results(corner, log, runs):
    """Rows of (corner, ratio, side, scale, edge, pedestal in uV) and the C0 check."""
    names = [f"{kind}_uv_{number}" for number in range(len(runs)) for kind in ("start", "pedestal")]
    values = read_values(log, [*names, C0_PROBE], corner)
    rows = []
    for number, (ratio, side, scale, edge) in enumerate(runs):
        start = values[f"start_uv_{number}"]
        if abs(start) > START_LIMIT:
            raise StudyError(f"{corner}: X is {start:.1f} uV from VDD with the switch closed "
                             f"(ratio {ratio}, {side}, edge {edge} ns)")
        rows.append((corner, ratio, side, scale, edge, values[f"pedestal_uv_{number}"]))
    return rows, values[C0_PROBE]


def run_corner(corner, library, work):
    deck, runs = corner_deck(corner, library)
    log = ngspice(work / corner, "pedestal", deck)
    return corner_results(corner, log, runs)


def check_c0(value):
    if not abs(value - C0_NOMINAL) <= C0_TOLERANCE:
        raise StudyError(f"C0 is {1e12 * value:.4f} pF at tt, not {1e12 * C0_NOMINAL:g} pF")


# hand calculation

def hand_pedestal(values, model, c0, width=FINGERS * FINGER, length=LENGTH, vdd=1.8):
    """Half the channel charge plus the X side's overlap charge over |V_th| of gate swing, over C0, in uV.
    Every finger has one edge on X, the source of one and the drain of the next."""
    if c0 <= 0 or model["toxe"] <= 0:
        raise StudyError("C0 and toxe must be positive")
    threshold = abs(values["vth_on"])
    cox = model["epsrox"] * EPSILON0 / model["toxe"]
    channel = width * 1e-6 * length * 1e-6 * cox * (vdd - threshold)
    overlap = width * 1e-6 * (model["cgso"] + model["cgdo"]) / 2
    return {"vth": threshold, "cox": cox, "channel": channel, "overlap": overlap,
            "channel_uv": 1e6 * channel / 2 / c0, "overlap_uv": 1e6 * overlap * threshold / c0,
            "pedestal_uv": 1e6 * (channel / 2 + overlap * threshold) / c0}


def run_hand(library, work):
    log = ngspice(work / "hand", "hand", hand_deck(library))
    values = read_values(log, ["vth_on", "cgg_on"], "hand")
    return values, read_model(log, "hand")


# picking the ratio

def curve(rows, corner, side="hold", edge=EDGE):
    """(ratio, pedestal) of one corner at one edge, each ratio at its own least scale."""
    points = {}
    for row_corner, ratio, row_side, scale, row_edge, pedestal in rows:
        if row_corner != corner or row_edge != edge or scale != switch_scale(ratio):
            continue
        if row_side == side or (ratio == 0 and row_side == "none"):
            points[ratio] = pedestal
    return sorted(points.items())


def worst_cases(rows, side="hold"):
    """Worst |pedestal| over every corner and edge of each ratio drawn at the column size."""
    worst = {}
    for corner, ratio, row_side, scale, edge, pedestal in rows:
        if ratio and row_side == side and scale == 1:
            worst[ratio] = max(worst.get(ratio, 0.0), abs(pedestal))
    return worst


def best_ratio(worst):
    """The ratio of the least worst-case |pedestal|; a tie goes to the smaller dummy."""
    if not worst:
        raise StudyError("no ratio to pick from")
    return min(sorted(worst), key=lambda ratio: worst[ratio])


# outputs

def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by {SCRIPT}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["corner", "ratio", "side", "edge_ns", "main_w_um", "pedestal_uv"])
        for corner, ratio, side, scale, edge, pedestal in rows:
            writer.writerow([corner, words(ratio), side, words(edge), words(FINGERS * FINGER * scale),
                             f"{pedestal:.2f}"])


def read_csv(path):
    rows = []
    try:
        with open(path, newline="") as handle:
            lines = [line for line in handle if not line.startswith("#")]
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error.strerror}") from None
    for number, record in enumerate(csv.DictReader(lines), start=1):
        try:
            scale = round(float(record["main_w_um"]) / (FINGERS * FINGER))
            rows.append((record["corner"], float(record["ratio"]), record["side"], scale,
                         float(record["edge_ns"]), float(record["pedestal_uv"])))
        except (KeyError, TypeError, ValueError):
            raise StudyError(f"{path}: garbled row {number}") from None
    return rows


def svg(curves, title):
    """Pedestal against ratio as SVG text, each curve's line in a group named after it
    and the zero line in the group "zero"."""
    if not curves or any(not points for points in curves.values()):
        raise StudyError("no points to plot")

    # Draw from matplotlib's defaults, with no date and a fixed salt for the clip-path
    # ids, so the same rows give the same bytes on any machine. Text is kept as text so
    # that the labels can be read back.
    settings = {"svg.hashsalt": "dummy_ratio", "svg.fonttype": "none"}
    with matplotlib.style.context("default"), matplotlib.rc_context(settings):
        figure = Figure(figsize=(7.6, 4.6), layout="constrained")
        FigureCanvasAgg(figure)
        axes = figure.add_subplot()

        for index, (name, points) in enumerate(curves.items()):
            ratios, pedestals = zip(*points)
            axes.plot(ratios, pedestals, color=COLOURS[index % len(COLOURS)], linewidth=2, label=name, gid=name)
        axes.axhline(0.0, color="black", linewidth=1, linestyle=(0, (6, 4)), gid="zero")

        axes.set_xlim(0, 1)
        axes.set_xticks([step / 8 for step in range(9)])
        axes.xaxis.set_major_formatter("{x:g}")
        axes.grid(color="#e0e0e0")
        axes.set_xlabel("Dummy ratio (dummy width over main switch width)")
        axes.set_ylabel("Pedestal on C0 (uV)")
        axes.set_title(title)
        axes.legend(loc="upper left", bbox_to_anchor=(1.02, 1), frameon=False)

        output = io.StringIO()
        figure.savefig(output, format="svg", metadata={"Date": None, "Description": f"generated by {SCRIPT}"})
    return output.getvalue()


def write_svg(path, rows):
    curves = {corner: curve(rows, corner) for corner in CORNERS}
    for corner, points in curves.items():
        if [ratio for ratio, _ in points] != list(RATIOS):
            raise StudyError(f"{corner}: the plot lacks a ratio")
    path.write_text(svg(curves, f"C0 switch pedestal against the hold-side dummy ratio, {words(EDGE)} ns edges"))


# summary

def table(rows, side="hold", edge=EDGE):
    lines = ["ratio  " + "  ".join(f"{corner:>12}" for corner in CORNERS)]
    for ratio in RATIOS:
        cells = []
        for corner in CORNERS:
            points = dict(curve(rows, corner, side, edge))
            cells.append(f"{points[ratio]:12.1f}")
        lines.append(f"{ratio:<6g} " + "  ".join(cells))
    return "\n".join(lines)


def report(rows, c0, hand):
    print(f"C0 (pF): " + ", ".join(f"{corner} {1e12 * value:.4f}" for corner, value in c0.items()))
    print(f"\nhold side, {words(EDGE)} ns edges, pedestal (uV):")
    print(table(rows))

    print("\nedges at tt_nom, hold side (uV):")
    for edge in EDGES:
        points = dict(curve(rows, "tt_nom", "hold", edge))
        print(f"{edge:>4g} ns  " + "  ".join(f"{ratio:g}:{points[ratio]:.1f}" for ratio in RATIOS))

    worst = worst_cases(rows)
    chosen = best_ratio(worst)
    print("\nworst |pedestal| over the corners and edges, column size (uV): "
          + ", ".join(f"{ratio:g} {value:.1f}" for ratio, value in sorted(worst.items())))
    count, width = dummy_size(chosen)
    print(f"chosen ratio {chosen:g}: {count} finger(s) of {words(width)} um, worst {worst[chosen]:.1f} uV")

    print(f"\nratio {chosen:g} and its neighbours over the edges (uV):")
    neighbours = [ratio for ratio in RATIOS if abs(ratio - chosen) <= 0.0625]
    for corner in CORNERS:
        for ratio in neighbours:
            cells = [dict(curve(rows, corner, "hold", edge))[ratio] for edge in EDGES]
            print(f"{corner:>12} {ratio:<7g}" + "".join(f"{value:9.1f}" for value in cells))

    print(f"\nsides at ratio {chosen:g}, {words(EDGE)} ns edges (uV):")
    for corner in CORNERS:
        sides = {side: dict(curve(rows, corner, side))[chosen] for side in SIDES}
        none = dict(curve(rows, corner))[0.0]
        print(f"{corner:>12}  none {none:.1f}  " + "  ".join(f"{side} {value:.1f}" for side, value in sides.items()))

    print(f"\nmain switch and C0 doubled, tt_nom, {words(EDGE)} ns edges (uV):")
    for ratio, side, scale in SCALE_CHECKS:
        at = {row[3]: row[5] for row in rows
              if row[0] == "tt_nom" and row[1] == ratio and row[2] == side and row[4] == EDGE}
        print(f"ratio {ratio:g} {side}: column size {at[1]:.1f}, x{scale} {at[scale]:.1f}")

    values, model, figures = hand
    simulated = dict(curve(rows, "tt_nom"))[0.0]
    print(f"\nhand calculation at tt_nom: |V_th| {figures['vth']:.4f} V, toxe {model['toxe']:.3e} m, "
          f"epsrox {model['epsrox']:g}, Cox {1e3 * figures['cox']:.3f} fF/um2, "
          f"W L Cox {1e15 * figures['cox'] * FINGER * LENGTH * 1e-12:.4f} fF a finger, "
          f"C_gg closed {1e15 * values['cgg_on']:.4f} fF a finger, "
          f"channel charge {1e15 * figures['channel']:.3f} fC, X-side overlap {1e15 * figures['overlap']:.4f} fF")
    print(f"channel half {figures['channel_uv']:.1f} uV + overlap {figures['overlap_uv']:.1f} uV = "
          f"{figures['pedestal_uv']:.1f} uV by hand, {simulated:.1f} uV simulated "
          f"({100 * (figures['pedestal_uv'] / simulated - 1):+.1f} %)")
    return chosen


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "studies" / "switch")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "work_study")
    parser.add_argument("--workers", type=int, default=2, choices=(1, 2))
    parser.add_argument("--from-csv", action="store_true",
                        help="redraw dummy_ratio.svg from the dummy_ratio.csv in --out, without ngspice")
    arguments = parser.parse_args()

    try:
        if arguments.from_csv:
            write_svg(arguments.out / "dummy_ratio.svg", read_csv(arguments.out / "dummy_ratio.csv"))
            return
        library = kit_library()
        with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.workers) as pool:
            hand = pool.submit(run_hand, library, arguments.work)
            runs = {corner: pool.submit(run_corner, corner, library, arguments.work) for corner in CORNERS}
            rows, c0 = [], {}
            for corner, run in runs.items():
                corner_rows, c0[corner] = run.result()
                rows += corner_rows
            values, model = hand.result()
        check_c0(c0["tt_nom"])
        figures = hand_pedestal(values, model, c0["tt_nom"])
        arguments.out.mkdir(parents=True, exist_ok=True)
        write_csv(arguments.out / "dummy_ratio.csv", rows)
        write_svg(arguments.out / "dummy_ratio.svg", rows)
        report(rows, c0, (values, model, figures))
    except StudyError as error:
        sys.exit(f"dummy_ratio: {error}")


if __name__ == "__main__":
    main()

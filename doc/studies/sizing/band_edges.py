"""Band edges and biases that leave the most noise margin, on a 5 C grid.

Usage: python3 doc/studies/sizing/band_edges.py [--set NAME=VALUE ...] [--bands 3,4] [--out DIR] [--workers N]
Takes everything but the edges and biases from sizing/design.params, with the
values that --set replaces.
"""

import argparse
import concurrent.futures
import itertools
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from sizing import column, kit  # noqa: E402
from sizing.params import SizingError  # noqa: E402

BIASES = (0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.25)
STEP = 5


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--bands", default="3,4")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "band_edges")
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args()

    design = column.load_design(ROOT / "sizing" / "design.params")
    for setting in arguments.set:
        name, _, value = setting.partition("=")
        if name not in column.SCHEMA or not value:
            parser.error(f"cannot set '{setting}'")
        design[name] = float(value) if column.SCHEMA[name] == "number" else value
    counts = [int(word) for word in arguments.bands.split(",")]
    pixel = column.pixel_of(design)
    low, high = int(design["temperature_low"]), int(design["temperature_high"])
    grid = list(range(low, high + 1, STEP))
    points = [(float(t), pixel.current(t, bias)) for t in grid for bias in BIASES]

    # every grid point of both mirrors, in one ngspice session each
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        mim = pool.submit(kit.mim_unit, arguments.out / "mim", design["mim_unit_w"], design["mim_unit_l"])
        runs = {mirror: pool.submit(kit.mirror_points, arguments.out / f"mirror_{mirror}",
                                    column.mirror_parameters(design, mirror),
                                    design[f"mirror_{mirror}_cascode_step"], points,
                                    design["vdd_nominal"], design["vcm"])
                for mirror in column.MIRRORS}
        figures = {"mim": mim.result(), "points": points,
                   "mirrors": {mirror: run.result() for mirror, run in runs.items()}}
    figures["sigma"] = {mirror: 1.0 for mirror in column.MIRRORS}

    # each band on its own: the noise margin if every other assert holds
    margin = {}
    for start, stop in itertools.combinations(grid, 2):
        for bias in BIASES:
            if design["vcm"] + bias > column.LIMITS["vdet"]:
                continue
            band = column.Band("band", 0, float(start), float(stop), bias)
            try:
                checks = column.size_band(design, figures, band)
            except SizingError:
                continue
            if all(check.passed for check in checks if check.name != "noise"):
                margin[start, stop, bias] = (min(check.margin for check in checks if check.name == "noise"),
                                             band.units)

    for count in counts:
        report(plan(grid, margin, count), count)
    return 0


def plan(grid, margin, count):
    """The partition into count bands whose worst band keeps the most noise margin."""
    best = None
    for cuts in itertools.combinations(grid[1:-1], count - 1):
        edges = [grid[0], *cuts, grid[-1]]
        bands = []
        for start, stop in zip(edges, edges[1:]):
            options = [(margin[start, stop, bias], bias) for bias in BIASES if (start, stop, bias) in margin]
            if not options:
                break
            bands.append((start, stop, *max(options)))
        else:
            worst = min(entry[2][0] for entry in bands)
            if best is None or worst > best[0]:
                best = (worst, bands)
    return best


def report(best, count):
    if best is None:
        print(f"no plan of {count} bands passes every assert but the noise")
        return
    print(f"{count} bands, worst noise margin {best[0] * 100:.1f} %")
    print("| Band | Substrate (C) | VDET - VCM (V) | C_int (MiM units) | Noise margin |")
    print("|---|---|---|---|---|")
    for index, (start, stop, (noise, units), bias) in enumerate(best[1]):
        print(f"| {index} | {start} to {stop} | {bias:g} | {units} | {noise * 100:.1f} % |")
    print()


if __name__ == "__main__":
    sys.exit(main())

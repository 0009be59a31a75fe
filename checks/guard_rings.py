#!/usr/bin/env python3
"""Checks that every matched MOS structure in a GDS file sits inside a closed guard ring of its own type."""

import argparse
import math
import sys

import klayout.db as db

LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "nwell": (64, 20),
    "psdm": (94, 20),
    "nsdm": (93, 44),
    "licon": (66, 44),
}

RING_NAMES = {"nfet": "p+ substrate tap", "pfet": "n+ n-well tap"}

# Ring geometry is worked on a grid of half a database unit, so that growing
# the tap by half the allowed gap stays exact for a gap of an odd number of units.
SCALE = 2


class InputError(Exception):
    pass


def load(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).split("\n")[0]
        raise InputError(f"{path}: cannot read as GDS ({reason})") from None

    tops = layout.top_cells()
    if not tops:
        raise InputError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise InputError(f"{path}: {len(tops)} top cells ({names}), expected one")
    return layout, tops[0]


def flat_layers(layout, top):
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        regions[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[name].merge()
    return regions


def structures(layers):
    gates = layers["poly"] & layers["diff"]
    found = []
    for polarity, polarity_gates in (("nfet", gates - layers["nwell"]), ("pfet", gates & layers["nwell"])):
        if polarity_gates.is_empty():
            continue
        devices = layers["diff"].interacting(polarity_gates)
        found.append((polarity, devices.bbox()))
    return found


def ring_tap(layers, polarity):
    if polarity == "nfet":
        return (layers["tap"] & layers["psdm"]) - layers["nwell"]
    return layers["tap"] & layers["nsdm"] & layers["nwell"]


def closed_rings(layers, polarity, grow):
    """Returns the merged ring polygons, on the scaled grid, that carry a contact."""
    scaled = db.ICplxTrans(SCALE)
    tap = ring_tap(layers, polarity)
    contacts = (layers["licon"] & tap).transformed(scaled)
    grown = tap.transformed(scaled).sized(grow).merged()
    return [polygon for polygon in grown.interacting(contacts).each_merged() if polygon.holes() > 0]


def hull(polygon):
    return db.Polygon(list(polygon.each_point_hull()))


def inner_edge(polygon, grow):
    edge = db.Box()
    for index in range(polygon.holes()):
        edge += db.Polygon(list(polygon.each_point_hole(index))).bbox()
    return edge.enlarged(grow, grow)


def side_distances(box, edge):
    return {
        "left": box.left - edge.left,
        "bottom": box.bottom - edge.bottom,
        "right": edge.right - box.right,
        "top": edge.top - box.top,
    }


def nearest_ring(rings, box, grow):
    """Returns (side, distance) of the enclosing ring whose worst side is closest, or None."""
    scaled_box = box.transformed(db.ICplxTrans(SCALE))
    best = None
    for polygon in rings:
        if not (db.Region(scaled_box) - db.Region(hull(polygon))).is_empty():
            continue
        distances = side_distances(scaled_box, inner_edge(polygon, grow))
        side = max(distances, key=distances.get)
        if best is None or distances[side] < best[1]:
            best = (side, distances[side])
    return best


def microns(value, dbu):
    return f"{value * dbu:.3f}"


def check_file(path, distance, gap):
    """Returns (lines, number of structures, number failed) for one file."""
    layout, top = load(path)
    dbu = layout.dbu
    grow = round(gap / dbu)  # half the gap, on the scaled grid
    layers = flat_layers(layout, top)
    found = structures(layers)
    if not found:
        return [f"{top.name}: no devices"], 0, 0

    lines = []
    failed = 0
    for polarity, box in found:
        ring_name = RING_NAMES[polarity]
        where = (f"{polarity} devices at ({microns(box.left, dbu)}, {microns(box.bottom, dbu)})"
                 f" to ({microns(box.right, dbu)}, {microns(box.top, dbu)})")
        best = nearest_ring(closed_rings(layers, polarity, grow), box, grow)
        if best is None:
            lines.append(f"{top.name}: {where} have no closed guard ring of {ring_name}")
            failed += 1
            continue

        side, scaled_distance = best
        worst = scaled_distance / SCALE
        # half a database unit of slack, so that a ring drawn exactly at the limit passes
        if worst > distance / dbu + 0.5:
            lines.append(f"{top.name}: {where}: {ring_name} ring is {microns(worst, dbu)} um away on the {side},"
                         f" over the limit of {distance:.3f} um")
            failed += 1
        else:
            lines.append(f"{top.name}: {where}: {ring_name} ring, worst side {side} at {microns(worst, dbu)} um")
    return lines, len(found), failed


def length(text):
    value = float(text)
    if not math.isfinite(value) or value < 0:
        raise argparse.ArgumentTypeError(f"'{text}' must be a finite length of 0 or more")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="Guard ring check for the matched structures of GDS layouts.")
    parser.add_argument("--distance", type=length, default=5.0,
                        help="largest distance from the devices to the ring's inner edge, in um (default 5.0)")
    parser.add_argument("--gap", type=length, default=0.0,
                        help="largest break in a ring that still counts as closed, in um (default 0)")
    parser.add_argument("gds", nargs="+", help="GDS files, one top cell each")
    arguments = parser.parse_args(argv)

    structure_count = 0
    failures = 0
    for path in arguments.gds:
        try:
            lines, count, failed = check_file(path, arguments.distance, arguments.gap)
        except InputError as error:
            print(f"guard rings: {error}", file=sys.stderr)
            failures += 1
            continue
        for line in lines:
            print(line)
        structure_count += count
        failures += failed

    if failures:
        print(f"guard rings: {failures} failed", file=sys.stderr)
    if structure_count == 0:
        print("guard rings: no matched structure found", file=sys.stderr)
    return 1 if failures or structure_count == 0 else 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Checks that every matched MOS structure in a GDS file sits inside a closed, connected guard ring of its own type.

The cell is flattened and its device diffusions are split into structures: those
held by a closed ring of their type are grouped by the innermost such ring, and
the rest by what joins them (gates, li, metal1 and metal2). Each structure is then
checked for its ring, the ring's connection up to metal1 and its distance.
"""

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
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
}

RING_NAMES = {"nfet": "p+ substrate tap", "pfet": "n+ n-well tap"}

# conductor, conductor, and the cut between them (None where they join by overlap)
LINKS = (
    ("diff", "poly", None),
    ("diff", "li", "licon"),
    ("poly", "li", "licon"),
    ("li", "met1", "mcon"),
    ("met1", "met2", "via1"),
)

# Ring geometry is worked on a grid of half a database unit, so that growing
# the tap by half the allowed gap stays exact for a gap of an odd number of units.
SCALE = 2


class InputError(Exception):
    pass


class Structure:
    """Device diffusions of one polarity, with the ring polygon and the holes that hold them, if any."""

    def __init__(self, polarity, diffusion, ring=None, holes=None):
        self.polarity = polarity
        self.box = diffusion.bbox()
        self.ring = ring
        self.holes = holes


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
    scaled = db.ICplxTrans(SCALE)
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[name] = region.transformed(scaled).merged()
    return regions


def device_diffusions(layers):
    gates = layers["poly"] & layers["diff"]
    return {
        "nfet": layers["diff"].interacting(gates - layers["nwell"]),
        "pfet": layers["diff"].interacting(gates & layers["nwell"]),
    }


def ring_tap(layers, polarity):
    if polarity == "nfet":
        return (layers["tap"] & layers["psdm"]) - layers["nwell"]
    return layers["tap"] & layers["nsdm"] & layers["nwell"]


def hull(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


def ring_taps(layers, polarity, grow):
    """Returns the grown tap polygons of the type that carry a contact, smallest outline first."""
    tap = ring_tap(layers, polarity)
    contacts = layers["licon"] & tap
    taps = [polygon for polygon in tap.sized(grow).each_merged()
            if not db.Region(polygon).interacting(contacts).is_empty()]
    return sorted(taps, key=lambda polygon: hull(polygon).area())


def ringed_structures(polarity, diffusions, taps, grow):
    """Groups the diffusions by the innermost ring that holds them; returns them and the rest.

    A tap holds a diffusion that lies inside its outline and reaches one of its
    holes, so a plate under the devices, or one with a hole elsewhere, is no ring.
    """
    found = []
    remaining = diffusions
    for polygon in taps:
        holes = db.Region()
        for index in range(polygon.holes()):
            holes += db.Region(db.Polygon(list(polygon.each_point_hole(index)))).sized(grow)
        held = remaining.inside(hull(polygon)).interacting(holes)
        if held.is_empty():
            continue
        remaining = remaining - held
        found.append(Structure(polarity, held, polygon, holes.interacting(held)))
    return found, remaining


def reach(layers, seed):
    """Returns the diffusions of seed that are joined to its first polygon."""
    conductors = dict(layers, diff=seed)
    reached = {name: db.Region() for name in ("poly", "li", "met1", "met2")}
    reached["diff"] = db.Region(next(seed.each()))
    areas = None
    while areas != [region.area() for region in reached.values()]:
        areas = [region.area() for region in reached.values()]
        for first, second, cut in LINKS:
            for source, target in ((first, second), (second, first)):
                touching = reached[source] if cut is None else layers[cut].interacting(reached[source])
                reached[target] = (reached[target] + conductors[target].interacting(touching)).merged()
    return reached["diff"]


def joined_structures(polarity, layers, diffusions):
    """Splits diffusions with no ring into groups joined by gates, li and metal, then merges overlapping boxes."""
    groups = []
    remaining = diffusions
    while not remaining.is_empty():
        group = reach(layers, remaining)
        remaining = remaining - group
        groups.append(group)

    # A mirror's dummy islands reach the rest only through the ring, so groups
    # whose boxes overlap are taken as one structure.
    merged = True
    while merged:
        merged = False
        for first in range(len(groups)):
            for second in range(first + 1, len(groups)):
                if groups[first].bbox().overlaps(groups[second].bbox()):
                    groups[first] += groups.pop(second)
                    merged = True
                    break
            if merged:
                break
    return [Structure(polarity, group) for group in groups]


def connection_fault(layers, structure):
    """Returns why the structure's ring does not reach metal1, or None when it does."""
    pieces = ring_tap(layers, structure.polarity).interacting(db.Region(structure.ring))
    contacts = layers["licon"].overlapping(pieces)
    bare = contacts.not_inside(layers["li"]).count()
    if bare:
        return f"{bare} of {contacts.count()} contacts have no li over them"

    ring_li = layers["li"].overlapping(contacts)
    cuts = layers["mcon"].overlapping(ring_li)
    if cuts.is_empty():
        return "its li carries no mcon"
    if cuts.inside(layers["met1"]).is_empty():
        return "no mcon on its li is under metal1"
    return None


def side_distances(box, edge):
    return {
        "left": box.left - edge.left,
        "bottom": box.bottom - edge.bottom,
        "right": edge.right - box.right,
        "top": edge.top - box.top,
    }


def find_structures(layers, grow):
    found = []
    for polarity, diffusions in device_diffusions(layers).items():
        if diffusions.is_empty():
            continue
        ringed, remaining = ringed_structures(polarity, diffusions, ring_taps(layers, polarity, grow), grow)
        found += ringed + joined_structures(polarity, layers, remaining)
    return sorted(found, key=lambda structure: (structure.polarity, structure.box.left, structure.box.bottom))


def check_file(path, distance, gap):
    """Returns (lines, number of structures, number failed) for one file."""
    layout, top = load(path)

    def microns(value):
        return f"{value * layout.dbu / SCALE:.3f}"

    grow = round(gap / layout.dbu)  # half the gap, on the scaled grid
    layers = flat_layers(layout, top)
    found = find_structures(layers, grow)
    if not found:
        return [f"{top.name}: no devices"], 0, 0

    lines = []
    failed = 0
    for structure in found:
        box = structure.box
        ring_name = RING_NAMES[structure.polarity]
        where = (f"{top.name}: {structure.polarity} devices at ({microns(box.left)}, {microns(box.bottom)})"
                 f" to ({microns(box.right)}, {microns(box.top)})")
        if structure.ring is None:
            lines.append(f"{where} have no closed guard ring of {ring_name}")
            failed += 1
            continue

        problems = []
        fault = connection_fault(layers, structure)
        if fault:
            problems.append(f"{where}: {ring_name} ring is not connected, {fault}")

        distances = side_distances(box, structure.holes.bbox())
        side = max(distances, key=distances.get)
        worst = distances[side]
        # half a database unit of slack, so that a ring drawn exactly at the limit passes
        if worst > (distance / layout.dbu + 0.5) * SCALE:
            problems.append(f"{where}: {ring_name} ring is {microns(worst)} um away on the {side},"
                            f" over the limit of {distance:.3f} um")

        if problems:
            lines += problems
            failed += 1
        else:
            lines.append(f"{where}: {ring_name} ring, worst side {side} at {microns(worst)} um")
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

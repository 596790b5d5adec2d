"""Latch-up and wide-metal space measures"""

import json
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

# search window for the smallest space, in multiples of the rule
WINDOW = 4

# sides of the polygon that stands in for a circle in the tie distance
SIDES = 128

# kit rule keys of each metal's wide and very wide lines
METAL_N = {"wide": "Mn_e", "very_wide": "Mn_f"}
METALS = [
    ("m1", "Metal1", {"wide": "M1_e", "very_wide": "M1_f"}),
    ("m2", "Metal2", METAL_N),
    ("m3", "Metal3", METAL_N),
    ("m4", "Metal4", METAL_N),
    ("m5", "Metal5", METAL_N),
    ("tm2", "TopMetal2", {"wide": "TM2_bR"}),
]
DECK_LAYERS = ["activ_drw", "psd_drw", "nsd_block", "nwell_drw", "pwell_block", "cont_drw",
               "ind_drw"]


def fail(message):
    print(f"rule_measures: {message}", file=sys.stderr)
    sys.exit(1)


def note(message):
    print(f"rule_measures: {message}", file=sys.stderr)


def report(name, value):
    print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def read_kit():
    if "PDK_ROOT" not in os.environ:
        fail("PDK_ROOT is not set")
    tech = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech"
    decks = tech / "drc/rule_decks"
    try:
        stream_map = (tech / "sg13g2.map").read_text()
        deck_layers = (decks / "layers_def.drc").read_text()

        # Take the rules from the default file, because the deck lets it override the PCell one.
        rules = json.loads((decks / "sg13g2_tech_default.json").read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        fail(f"cannot read the kit's layer map or rules: {error}")

    # read metals from the stream map's drawing rows
    layers = {}
    for line in stream_map.splitlines():
        fields = line.split()
        if len(fields) == 4 and "NET" in fields[1].split(","):
            layers[fields[0]] = (int(fields[2]), int(fields[3]))

    # The stream map holds no front-end layers, so read those from the deck's own layer list.
    pattern = re.compile(r"^(\w+) = get_polygons\((\d+), (\d+)\)", re.M)
    for name, layer, datatype in pattern.findall(deck_layers):
        layers[name] = (int(layer), int(datatype))

    # check every layer is there
    missing = [name for name in [metal for _, metal, _ in METALS] + DECK_LAYERS if name not in layers]
    if missing:
        fail(f"layers missing from the kit's layer files: {' '.join(missing)}")
    return layers, rules


def read_layout(path, cell_name):
    if not Path(path).is_file():
        fail(f"no such GDS: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")

    # pick the named or the only top cell
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            fail(f"no cell {cell_name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            fail(f"{path} has {len(tops)} top cells, so name one")
        cell = tops[0]
    return layout, cell


def tie_distance(nplus, ties, dbu):
    """Largest distance from nplus to ties, as an upper bound and its resolution in um."""

    # grow the ties by a polygon that holds a circle of the radius
    def covered(radius):
        outer = radius / math.cos(math.pi / SIDES) + 1
        disk = db.Polygon([db.Point(round(outer * math.cos(2 * math.pi * k / SIDES)),
                                    round(outer * math.sin(2 * math.pi * k / SIDES)))
                           for k in range(SIDES)])
        return (nplus - ties.minkowski_sum(disk)).is_empty()

    # bisect between no growth and the diagonal of both areas
    box = nplus.bbox() + ties.bbox()
    low, high = 0, math.hypot(box.width(), box.height())
    while high - low > 2:
        middle = (low + high) / 2
        if covered(middle):
            high = middle
        else:
            low = middle

    # widen the bound by the polygon's outer radius and the grid
    upper = high / math.cos(math.pi / SIDES) + 3
    return upper * dbu, (upper - low) * dbu


def wide_space(metal, wide, space, run, dbu):
    """Edge pairs closer than space beside wide, over a run longer than run, all in um."""

    # Check without shielding, because a wide line's own metal edge shields it from a wide
    # neighbour and the shielded check (the kit's) then misses the space between two wide lines.
    # A space measured past a short line in between can then count too, which errs on the safe side.
    return metal.separation_check(wide, round(space / dbu), min_projection=round(run / dbu) + 1,
                                  shielded=False)


def main(arguments):
    if len(arguments) not in (1, 2):
        fail("usage: rule_measures.py GDS [CELL]")
    layers, rules = read_kit()
    layout, cell = read_layout(arguments[0], arguments[1] if len(arguments) == 2 else None)
    dbu = layout.dbu

    # flatten one layer of the cell
    def region(name):
        index = layout.find_layer(*layers[name])
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))

    # derive N+ areas and ties as the kit's deck does
    activ, psd = region("activ_drw"), region("psd_drw")
    wells = region("nwell_drw") + region("pwell_block")
    nplus = activ - psd - region("nsd_block") - wells

    # Count a tie only where a contact lands on it, which the kit's deck does not ask.
    ties = ((activ & psd) - wells).overlapping(region("cont_drw"))
    if nplus.is_empty():
        fail(f"no N+ area outside NWell in {cell.name}")
    if ties.is_empty():
        fail(f"no substrate tie in {cell.name}")

    # measure LU.b
    note(f"measuring LU.b on {nplus.count()} N+ areas and {ties.count()} ties")
    distance, resolution = tie_distance(nplus, ties, dbu)
    report("lub_max_distance_um", distance)
    report("lub_resolution_um", resolution)

    # measure wide-line spaces per layer, leaving inductors out of TopMetal2's wide lines
    for prefix, name, tiers in METALS:
        metal = region(name)
        drawn = metal - region("ind_drw") if name == "TopMetal2" else metal
        places = db.Region()
        for tier, key in tiers.items():
            space, width, run = rules[key], rules[key + "_w"], rules[key + "_cr"]

            # keep what is wider than the rule's width
            half = round(width / 2 / dbu)
            wide = drawn.sized(-half).sized(half)
            report(f"{prefix}_{tier}_lines", wide.count())
            if wide.is_empty():
                note(f"{name} has no line wider than {width} um")
                continue

            # collect the places below the rule and the smallest space near it
            places += wide_space(metal, wide, space, run, dbu).polygons(1)
            near = wide_space(metal, wide, WINDOW * space, run, dbu)
            if near.is_empty():
                note(f"{name} has no space under {WINDOW * space:g} um "
                     f"beside a line wider than {width} um")
            else:
                report(f"{prefix}_{tier}_space_min_um", min(pair.distance() for pair in near) * dbu)

        # count places, merging the mirrored pairs of two wide lines
        report(f"{prefix}_wide_space_violations", places.merged().count())


if __name__ == "__main__":
    main(sys.argv[1:])

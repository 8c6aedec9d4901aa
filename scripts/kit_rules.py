# Magic is not used: its DRC only says whether a rule passes, and it grows
# layers by squares, so it cannot give the largest distance from an N+ point
# to the nearest tie. KLayout's Python module has region booleans, a round
# dilation and space checks that give the run of each pair of facing edges.

import math
import os
import sys

import klayout.db as db

USAGE = "usage: $PYTHON_EXE scripts/kit_rules.py LAYOUT.gds [TOP_CELL]"

# gds layer and datatype, from sg13g2.lyp in the kit
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# LU.b reach of a tie, um (LU_b in sg13g2_tech_default.json)
TIE_REACH = 20.0

# figure name, kit rule, layer, gds layer, least space, width bar, run bar,
# layer left out of the wide part; lengths in um, from the M1_e, M1_f, Mn_e,
# Mn_f and TM2_bR entries of sg13g2_tech_default.json. A line is wide where
# it is wider than the width bar, and the space rule holds where the run
# beside the wide part is longer than the run bar. TM2.bR is a recommended
# rule in the kit, and its deck leaves TopMetal2 over IND out of the wide part.
RULES = [
    ("m1_e", "M1.e", "Metal1", (8, 0), 0.22, 0.3, 1.0, None),
    ("m1_f", "M1.f", "Metal1", (8, 0), 0.6, 10.0, 10.0, None),
    ("m2_e", "M2.e", "Metal2", (10, 0), 0.24, 0.39, 1.0, None),
    ("m2_f", "M2.f", "Metal2", (10, 0), 0.6, 10.0, 10.0, None),
    ("m3_e", "M3.e", "Metal3", (30, 0), 0.24, 0.39, 1.0, None),
    ("m3_f", "M3.f", "Metal3", (30, 0), 0.6, 10.0, 10.0, None),
    ("m4_e", "M4.e", "Metal4", (50, 0), 0.24, 0.39, 1.0, None),
    ("m4_f", "M4.f", "Metal4", (50, 0), 0.6, 10.0, 10.0, None),
    ("m5_e", "M5.e", "Metal5", (67, 0), 0.24, 0.39, 1.0, None),
    ("m5_f", "M5.f", "Metal5", (67, 0), 0.6, 10.0, 10.0, None),
    ("tm2_br", "TM2.bR", "TopMetal2", (134, 0), 5.0, 5.0, 50.0, IND),
]

# corners of the polygons that stand in for a circle when ties are grown;
# a multiple of 4 keeps the axes exact, and the fine one falls short of the
# circle by 1 - cos(pi / 256) of the radius, 1.5 nm at 20 um
COARSE_CORNERS = 32
FINE_CORNERS = 256

# violations listed on standard error, per rule
LISTED = 10


class LayoutError(Exception):
    pass


def load(path, top_name):
    try:
        with open(path, "rb") as stream:
            start = stream.read(4)
    except FileNotFoundError:
        raise LayoutError(f"layout file {path} does not exist")
    except IsADirectoryError:
        raise LayoutError(f"layout file {path} is a folder")
    except OSError as problem:
        raise LayoutError(f"cannot open layout file {path}: {problem.strerror}")

    # A GDS file starts with a HEADER record of 6 bytes. KLayout also reads
    # other formats and may take some text for one, so only GDS is let in.
    if start != b"\x00\x06\x00\x02":
        raise LayoutError(f"layout file {path} is not a GDS file")

    # the reader prints its warnings on stdout, which is for figures only
    layout = db.Layout()
    sys.stdout.flush()
    saved = os.dup(1)
    os.dup2(2, 1)
    try:
        layout.read(path)
    except RuntimeError as problem:
        reason = str(problem).split(" in Layout.read")[0]
        raise LayoutError(f"cannot read layout file {path}: {reason}")
    finally:
        os.dup2(saved, 1)
        os.close(saved)

    if top_name is None:
        tops = layout.top_cells()
        if not tops:
            raise LayoutError(f"layout file {path} has no cells")
        if len(tops) != 1:
            names = " ".join(sorted(cell.name for cell in tops))
            raise LayoutError(
                f"layout file {path} has {len(tops)} top cells ({names}), name one"
            )
        return layout, tops[0]

    cell = layout.cell(top_name)
    if cell is None:
        raise LayoutError(f"layout file {path} has no cell {top_name}")
    return layout, cell


def shapes(layout, cell, gds):
    """Merged shapes of one gds layer below cell, flattened."""
    region = db.Region()
    index = layout.find_layer(*gds)
    if index is not None:
        region = db.Region(cell.begin_shapes_rec(index))
    region.threads = 0  # single-threaded
    return region.merged()


def to_dbu(layout, um):
    return int(round(um / layout.dbu))


def to_um(layout, dbu):
    return dbu * layout.dbu


def place(layout, polygon):
    centre = polygon.bbox().center()
    return f"({to_um(layout, centre.x):.3f}, {to_um(layout, centre.y):.3f}) um"


# LU.b


def grown(ties, radius, corners):
    """Ties grown by radius (dbu) with a polygon of corners for a circle."""
    if radius <= 0:
        return ties.dup()
    circle = [
        db.Point(
            round(radius * math.cos(2 * math.pi * k / corners)),
            round(radius * math.sin(2 * math.pi * k / corners)),
        )
        for k in range(corners)
    ]
    region = ties.minkowski_sum(db.Polygon(circle))
    region.threads = 0
    return region.merged()


def farthest(nplus, ties, low, high, corners):
    """Halves low to high (dbu) down to one unit; N+ must be out of reach of
    the grown ties at low and within reach at high."""
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - grown(ties, middle, corners)).is_empty():
            high = middle
        else:
            low = middle
    return low, high


def lu_b(layout, cell):
    """Count of N+ areas out of reach, largest distance in um, and notes."""
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    not_pwell = shapes(layout, cell, NWELL) + shapes(layout, cell, PWELL_BLOCK)

    # as the kit derives them: N+ is Activ without pSD or nSD.block
    nplus = ((activ - (psd + shapes(layout, cell, NSD_BLOCK))) - not_pwell).merged()
    ties = ((activ & psd) - not_pwell).merged()

    if nplus.is_empty():
        return 0, 0.0, []
    if ties.is_empty():
        notes = [
            f"LU.b: N+ Activ at {place(layout, polygon)} and no substrate tie in the layout"
            for polygon in list(nplus.each())[:LISTED]
        ]
        return nplus.count(), math.inf, notes

    # An area counts when any part of it is out of reach, as the rule reads;
    # the kit's deck passes an area that comes within reach anywhere.
    limit = to_dbu(layout, TIE_REACH)
    beyond = nplus - grown(ties, limit, FINE_CORNERS)
    far = nplus.interacting(beyond)

    # The polygon for a circle of radius r lies inside it and holds the circle
    # of r cos(pi / corners), 2 dbu kept for rounding. The coarse search
    # brackets the distance, the fine one starts from that bracket, and the
    # fine polygon holds the coarse one, whose corners it shares.
    shrink = math.cos(math.pi / COARSE_CORNERS)
    if beyond.is_empty():
        low, bound = 0, limit
    else:
        # the diagonal of the box around N+ and ties bounds every distance
        whole = nplus.bbox() + ties.bbox()
        low, bound = limit, math.hypot(whole.width(), whole.height())
    high = math.ceil(bound / shrink) + 2
    low, high = farthest(nplus, ties, low, high, COARSE_CORNERS)
    low = max(0, math.floor(low * shrink) - 2)
    low, high = farthest(nplus, ties, low, high, FINE_CORNERS)

    notes = [
        f"LU.b: N+ Activ at {place(layout, polygon)} reaches farther than {TIE_REACH:g} um from every substrate tie"
        for polygon in list(far.each())[:LISTED]
    ]
    return far.count(), to_um(layout, high), notes


# wide-metal spacing


def wide_space(layout, cell, rule, layers):
    """Count of places where rule is violated, and notes."""
    name, kit_name, layer_name, gds, space, width, run, left_out = rule
    for each in (gds, left_out):
        if each is not None and each not in layers:
            layers[each] = shapes(layout, cell, each)
    metal = layers[gds]
    candidates = metal if left_out is None else metal - layers[left_out]

    # The wide part is what is left after shrinking by half the width bar and
    # growing back, so that a line exactly as wide as the bar drops out.
    bar = to_dbu(layout, width)
    if bar % 2:
        raise LayoutError(f"the width bar of {kit_name} is an odd number of database units")
    wide = candidates.sized(-(bar // 2)).sized(bar // 2).merged()
    if wide.is_empty():
        return 0, []

    # Every space and notch under the rule, as pairs of facing edge parts,
    # each part cut to the stretch that faces the other. Shielding keeps a
    # space from being measured through other metal.
    pairs = metal.space_check(
        to_dbu(layout, space), False, db.Region.Projection, None, None, None, True
    )

    # A pair counts where one of its parts runs along the wide part for longer
    # than the run bar. Parts lie on the border of the metal, so the stretch
    # inside the closed wide part is on the border of the wide part.
    run_bar = to_dbu(layout, run)
    places = db.Region()
    for pair in pairs.each():
        for part in (pair.first, pair.second):
            if any(along.length() > run_bar for along in (db.Edges([part]) & wide).each()):
                places.insert(pair.polygon(1))
                break
    places.merge()

    notes = [
        f"{kit_name}: {layer_name} space under {space:g} um beside a line wider than "
        f"{width:g} um over more than {run:g} um, at {place(layout, polygon)}"
        for polygon in list(places.each())[:LISTED]
    ]
    return places.count(), notes


def main(arguments):
    if len(arguments) not in (1, 2) or arguments[0].startswith("-"):
        print(USAGE, file=sys.stderr)
        return 2
    path = arguments[0]
    top_name = arguments[1] if len(arguments) == 2 else None

    try:
        layout, cell = load(path, top_name)
        count, worst, notes = lu_b(layout, cell)
        layers = {}
        counts = []
        for rule in RULES:
            found, listed = wide_space(layout, cell, rule, layers)
            counts.append((rule[0], found))
            notes += listed
    except LayoutError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 2

    total = sum(found for _, found in counts)
    print(f"lu_b_violations = {count}")
    print("lu_b_worst_um = " + ("inf" if math.isinf(worst) else f"{worst:.3f}"))
    print(f"wide_space_violations = {total}")
    for name, found in counts:
        print(f"wide_space_{name} = {found}")
    for note in notes:
        print(note, file=sys.stderr)
    return 1 if count > 0 or total > 0 else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

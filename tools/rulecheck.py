"""Measures LU.b and the wide-metal spacing rules of IHP SG13G2 on a GDS.

usage: $PYTHON_EXE tools/rulecheck.py LAYOUT.gds [TOP]
Exit status 1 when a rule fails, 2 when the layout can't be read.
"""
import os
import sys

import klayout.db as db

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH_UM = 20.0

# WIDE-METAL SPACING: (rule, metal, width above, parallel run above, space)
SPACING_RULES = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for level in range(2, 6):
    SPACING_RULES.append((f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24))
    SPACING_RULES.append((f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.6))
SPACING_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))


class Unreadable(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise Unreadable(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as problem:
        raise Unreadable(f"{path}: {str(problem).splitlines()[0]}")
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise Unreadable(f"{path}: no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise Unreadable(f"{path}: {len(tops)} top cells, name one")
        top = tops[0]
    return layout, top


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merged_semantics = True
    return shapes.merged()


def um(layout, value):
    return int(round(value / layout.dbu))


def tie_failures(layout, top):
    """N+ active outside an NWell, and parts of it farther than 20 um from a contacted p+ tie."""
    extent = db.Region(top.bbox())
    pwell = extent - region(layout, top, PWELL_BLOCK) - region(layout, top, NWELL)
    activ = region(layout, top, ACTIV)
    n_active = (activ - region(layout, top, PSD) - region(layout, top, NSD_BLOCK)) & pwell
    ties = (activ & region(layout, top, PSD) & pwell).interacting(region(layout, top, CONT))
    # Octagonal growth in 0.5 um steps, as the kit's deck grows its ties
    reach = ties
    for _ in range(int(TIE_REACH_UM / 0.5)):
        reach = reach.sized(um(layout, 0.5), 2)
    far = n_active - reach
    found = []
    for piece in far.each():
        box = piece.bbox().to_dtype(layout.dbu)
        found.append(f"LU.b at ({box.center().x:.3f}, {box.center().y:.3f}): "
                     f"{piece.area() * layout.dbu ** 2:.3f} um2 of N+ active beyond {TIE_REACH_UM:g} um of a tie")
    return found


def spacing_failures(layout, top):
    found = []
    metals = {name: region(layout, top, pair) for name, pair in METALS.items()}
    for rule, metal, width, run, space in SPACING_RULES:
        shapes = metals[metal]
        if shapes.is_empty():
            continue
        half = um(layout, width / 2.0)
        # Opening by half the width keeps the parts that are wider than it
        wide = shapes.sized(-half).sized(half)
        if wide.is_empty():
            continue
        pairs = shapes.separation_check(wide, um(layout, space), False, db.Metrics.Projection, None,
                                        um(layout, run) + 1, None)
        for pair in pairs.each():
            first, second = pair.first, pair.second
            box = first.bbox() + second.bbox()
            centre = box.to_dtype(layout.dbu).center()
            found.append(f"{rule} at ({centre.x:.3f}, {centre.y:.3f}): {metal} space "
                         f"{pair.distance() * layout.dbu:.3f} um beside a line wider than {width:g} um "
                         f"over a run above {run:g} um, needs {space:g} um")
    return found


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: rulecheck.py LAYOUT.gds [TOP]", file=sys.stderr)
        return 2
    try:
        layout, top = load(arguments[0], arguments[1] if len(arguments) == 2 else None)
    except Unreadable as problem:
        print(f"rulecheck: {problem}", file=sys.stderr)
        return 2
    ties = tie_failures(layout, top)
    spacing = spacing_failures(layout, top)
    for line in ties + spacing:
        print(line)
    print(f"lu_b_failures = {len(ties)}")
    print(f"wide_spacing_failures = {len(spacing)}")
    return 1 if ties or spacing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

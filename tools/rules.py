import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
CONT = (6, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}

# LIMITS IN UM
LU_B_REACH = 20.0
WIDE_SPACE = [  # rule, layer, wider than, run above, least space
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *[(rule, f"Metal{n}", wider, run, space)
      for n in range(2, 6) for rule, wider, run, space in (("Mn.e", 0.39, 1.0, 0.24), ("Mn.f", 10.0, 10.0, 0.6))],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]
CIRCLE_SIDES = 360  # the inscribed polygon falls short of the true circle by under 1 nm at 20 um


def fail(message):
    print(f"rules: {message}", file=sys.stderr)
    sys.exit(2)


def load(path, name):
    if not path.is_file():
        fail(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        fail(f"{path}: not a readable GDS ({error})")

    if name:
        if not layout.has_cell(name):
            fail(f"{path}: no cell {name}")
        return layout, layout.cell(name)
    tops = layout.top_cells()
    if not tops:
        fail(f"{path}: no top cell")
    if len(tops) > 1:
        fail(f"{path}: top cells {', '.join(top.name for top in tops)}, name one with --cell")
    return layout, tops[0]


def summary_name(rule, layer):
    if rule.startswith("Mn."):
        rule = f"m{layer[-1]}.{rule[3:]}"
    return rule.lower().replace(".", "_")


def where(box, dbu):
    box = box.to_dtype(dbu)
    return f"at ({box.left:.3f}, {box.bottom:.3f}) ({box.right:.3f}, {box.top:.3f})"


# LU.B
def lu_b(shapes, dbu):
    activ = shapes(ACTIV)
    if activ.is_empty():
        return None
    outside_pwell = (shapes(NWELL) + shapes(PWELL_BLOCK)) - shapes(PWELL)
    outside_nsd = (shapes(PSD) + shapes(NSD_BLOCK)) - shapes(NSD)
    nplus = activ - outside_nsd - outside_pwell
    ties = ((activ & shapes(PSD)) - outside_pwell).interacting(shapes(CONT))

    radius = LU_B_REACH / dbu
    circle = db.Polygon([db.Point(int(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                                  int(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES))) for k in range(CIRCLE_SIDES)])
    far = (nplus - ties.minkowski_sum(circle)).merged()
    return [f"LU.b Activ {where(part.bbox(), dbu)} N+ area beyond {LU_B_REACH:g} um of a contacted substrate tie"
            for part in far.each()]


# WIDE-METAL SPACING
def wide_space(metal, exempt, dbu, rule, layer, wider, run, space):
    half = round(wider / 2 / dbu)
    wide = metal.sized(-half).sized(half)

    # Shielding stays off because the wide part's own edges would hide a neighbour that is wide too.
    pairs = metal.separation_check(wide, round(space / dbu), False, db.Metrics.Projection, None,
                                   round(run / dbu) + 1, None, False)
    markers = pairs.polygons().merged().not_inside(exempt)

    lines = []
    for marker in markers.each():
        least = min(pair.distance() for pair in pairs.each() if pair.bbox().inside(marker.bbox()))
        lines.append(f"{rule} {layer} {where(marker.bbox(), dbu)} space {least * dbu:.3f} um below {space:g} um")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of a GDS top cell, flattened")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", help="cell to check when the GDS has several top cells")
    args = parser.parse_args(argv)

    layout, top = load(args.gds, args.cell)
    dbu = layout.dbu

    def shapes(layer):
        index = layout.find_layer(*layer)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    metals = {layer: shapes(number) for layer, number in METALS.items()}
    if all(metal.is_empty() for metal in metals.values()):
        fail(f"{args.gds}: no Metal1 to Metal5 or TopMetal2 in {top.name}, wide-metal spacing cannot be judged")
    latchup = lu_b(shapes, dbu)
    if latchup is None:
        fail(f"{args.gds}: no Activ in {top.name}, LU.b cannot be judged")

    counts = {"lu_b": len(latchup)}
    lines = list(latchup)
    for rule, layer, wider, run, space in WIDE_SPACE:
        exempt = shapes(IND) if layer == "TopMetal2" else db.Region()
        found = wide_space(metals[layer], exempt, dbu, rule, layer, wider, run, space)
        counts[summary_name(rule, layer)] = len(found)
        lines += found

    for line in lines:
        print(line)
    for name, count in counts.items():
        print(f"{name} = {count}")
    return 1 if lines else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:  # exit 1 is kept for rule failures
        fail(f"crashed ({type(error).__name__}: {error})")

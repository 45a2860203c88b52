import math
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/gds/ota_core.gds")

layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
top.flatten(True)
um = 1 / layout.dbu


def region(layer, datatype=0):
    return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype))).merged()


activ, psd, nwell = region(1), region(14), region(31)
failures = 0


# LU.b: N+ outside a well within 20 um of a substrate tie

n_plus = activ - psd - nwell
ties = (activ & psd) - nwell
reach = int(20 * um)
uncovered = n_plus - ties.sized(reach, reach, 2)
tie_boxes = [polygon.bbox() for polygon in ties.each()]


def distance(point):
    best = math.inf
    for tie in tie_boxes:
        dx = max(tie.left - point.x, 0, point.x - tie.right)
        dy = max(tie.bottom - point.y, 0, point.y - tie.top)
        best = min(best, math.hypot(dx, dy))
    return best / um


worst = max((distance(point) for polygon in n_plus.each() for point in polygon.each_point_hull()), default=0.0)
print(f"LU.b   {n_plus.count()} N+ areas, {ties.count()} substrate ties, "
      f"farthest N+ corner {worst:.1f} um from a tie (limit 20)")
if not uncovered.is_empty() or worst > 20:
    failures += 1
    for polygon in uncovered.each():
        print(f"       beyond 20 um: {polygon.bbox().to_dtype(layout.dbu)}")


# wide metal spacing

rules = [
    ("M1.e", (8, 0), 0.30, 1.0, 0.22),
]
for layer, name in [(10, "M2"), (30, "M3"), (50, "M4"), (67, "M5")]:
    rules.append((f"{name}.e", (layer, 0), 0.39, 1.0, 0.24))
for layer, name in [((8, 0), "M1"), ((10, 0), "M2"), ((30, 0), "M3"), ((50, 0), "M4"), ((67, 0), "M5")]:
    rules.append((f"{name}.f", layer, 10.0, 10.0, 0.60))
rules.append(("TM2.bR", (134, 0), 5.0, 50.0, 5.0))

for name, (layer, datatype), width, run, space in rules:
    metal = region(layer, datatype)
    # parts of the metal wider than the limit, grown back to their own edges
    half = int(width / 2 * um) + 1
    wide = metal.sized(-half).sized(half) & metal
    pairs = metal.space_check(int(space * um), False, db.Metrics.Projection, None, int(run * um))
    bad = [pair for pair in pairs.each()
           if any(not (wide & db.Region(edge.bbox().enlarged(1, 1))).is_empty() for edge in (pair.first, pair.second))]
    print(f"{name:6s} metal wider than {width} um keeps {space} um over runs above {run} um: "
          f"{wide.count()} wide shapes, {len(bad)} violations")
    for pair in bad[:10]:
        print(f"       at {pair.bbox().center().to_dtype(layout.dbu)}")
    failures += bool(bad)

sys.exit(1 if failures else 0)

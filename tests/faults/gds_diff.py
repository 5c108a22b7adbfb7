import os
import sys

import pya


def fail(message):
    print(f"gds_diff: {message}", file=sys.stderr)
    sys.exit(1)


# INPUTS
for name in ("clean", "patched"):
    path = globals().get(name)
    if not path or not os.path.isfile(path):
        fail(f"cannot read the {name} layout '{path}'")


# The regions read through their layouts, which must outlive them.
layouts = []


def flat(path):
    layout = pya.Layout()
    layout.read(path)
    layouts.append(layout)
    if len(layout.top_cells()) != 1:
        fail(f"{path} has {len(layout.top_cells())} top cells")
    top = layout.top_cells()[0]
    regions = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        regions[(info.layer, info.datatype)] = pya.Region(top.begin_shapes_rec(index))
    return layout.dbu, regions


# ONE LINE PER DIFFERING POLYGON
# "removed L/D x0 y0 x1 y1" is only in the clean layout, "added L/D ..." only in the patched one, in nm.
# With -rd kept=L/D, "kept L/D ..." lists that layer's polygons of the patched layout as well.
dbu, clean_regions = flat(clean)
_, patched_regions = flat(patched)
for key in sorted(set(clean_regions) | set(patched_regions)):
    a = clean_regions.get(key, pya.Region())
    b = patched_regions.get(key, pya.Region())
    for word, region in (("removed", a - b), ("added", b - a)):
        for polygon in region.each_merged():
            box = polygon.bbox()
            nm = [round(v * dbu * 1000) for v in (box.left, box.bottom, box.right, box.top)]
            print(f"{word} {key[0]}/{key[1]} {nm[0]} {nm[1]} {nm[2]} {nm[3]}")
kept = globals().get("kept")
if kept:
    key = tuple(int(v) for v in kept.split("/"))
    for polygon in patched_regions.get(key, pya.Region()).each_merged():
        box = polygon.bbox()
        nm = [round(v * dbu * 1000) for v in (box.left, box.bottom, box.right, box.top)]
        print(f"kept {key[0]}/{key[1]} {nm[0]} {nm[1]} {nm[2]} {nm[3]}")
print("gds_diff: done")

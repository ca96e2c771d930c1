# Generates doc/wf_sampler_layout.png from build/gds/wf_sampler.gds (make layout-png).
import sys

import klayout.db as db
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds/wf_sampler.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/wf_sampler_layout.png"
# layer, colour, opacity: lowest first
LAYERS = [
    ((1, 0), "#2e7d32", 0.8),    # Activ
    ((5, 0), "#c62828", 0.8),    # GatPoly
    ((10, 0), "#6a1b9a", 0.5),   # Metal2
    ((30, 0), "#1565c0", 0.5),   # Metal3
    ((50, 0), "#00838f", 0.5),   # Metal4
    ((67, 0), "#9e9e9e", 0.35),  # Metal5, bottom plates
    ((36, 0), "#ef6c00", 0.35),  # MIM
    ((134, 0), "#f9a825", 0.45),  # TopMetal2, top-plate tracks
]

layout = db.Layout()
layout.read(GDS)
top = layout.top_cell()
figure, axes = plt.subplots(figsize=(10, 6.4), dpi=100)
for (layer, datatype), colour, alpha in LAYERS:
    index = layout.find_layer(layer, datatype)
    if index is None:
        continue
    region = db.Region(top.begin_shapes_rec(index)).merged()
    polygons = [[(p.x * layout.dbu, p.y * layout.dbu) for p in poly.each_point_hull()] for poly in region.each()]
    axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=alpha))
box = top.dbbox()
axes.set_xlim(box.left, box.right)
axes.set_ylim(box.bottom, box.top)
axes.set_aspect("equal")
axes.set_xlabel("um")
axes.set_title("wf_sampler: 240 units and dummy ring, switches and buses below")
figure.tight_layout()
figure.savefig(PNG, dpi=100, metadata={"Software": "layout/plot_layout.py"})
print(f"wrote {PNG}")

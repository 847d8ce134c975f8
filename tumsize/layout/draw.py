# ============================================================================
# draw.py  KLayout script that draws a cell from its plan
# ============================================================================
# Run as: klayout -zz -r draw.py -rd plan=PLAN.json -rd out=CELL.gds
import json
import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
try:
    plan_path, out_path = plan, out  # noqa: F821, set by -rd
except NameError:
    sys.stderr.write("draw.py needs -rd plan=... -rd out=...\n")
    sys.exit(2)

with open(plan_path) as handle:
    data = json.load(handle)

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell(data["name"])
layers = {name: layout.layer(number, datatype)
          for name, (number, datatype) in data["layers"].items()}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# each PCell is held to the shape that the plan placed around it
REFERENCE = {"nmosHV": (1, 0), "pmosHV": (1, 0), "rppd": (128, 0), "cmim": (36, 0)}


def microns(text):
    return float(text.rstrip("u"))


def planned(kind, params):
    """Width and height of the reference layer that the plan assumes."""
    if kind in ("nmosHV", "pmosHV"):
        ng = int(params["ng"])
        return ng * (microns(params["l"]) + 0.38) + 0.30, microns(params["w"]) / ng
    return microns(params["w"]), microns(params["l"])


variants = {}
for kind, params, x, y in data["pcells"]:
    key = (kind, tuple(sorted(params.items())))
    if key not in variants:
        if kind not in REFERENCE:
            sys.stderr.write(f"no reference layer for PCell {kind}\n")
            sys.exit(1)
        cell = layout.create_cell(kind, "SG13_dev", params)
        if cell is None:
            sys.stderr.write(f"PCell {kind} of SG13_dev is not available\n")
            sys.exit(1)
        box = cell.dbbox_per_layer(layout.layer(*REFERENCE[kind]))
        expected = planned(kind, params)
        if (abs(box.left) > 1e-3 or abs(box.bottom) > 1e-3
                or abs(box.width() - expected[0]) > 2e-3
                or abs(box.height() - expected[1]) > 6e-3):
            sys.stderr.write(f"{kind} {params}: reference box {box} is not the planned "
                             f"{expected[0]:.3f} x {expected[1]:.3f}\n")
            sys.exit(1)
        variants[key] = cell
    top.insert(db.CellInstArray(variants[key].cell_index(), db.Trans(int(x), int(y))))

# ----------------------------------------------------------------------------
# Shapes and labels
# ----------------------------------------------------------------------------
regions = {}
for layer, x0, y0, x1, y1 in data["rects"]:
    regions.setdefault(layer, db.Region()).insert(db.Box(x0, y0, x1, y1))
for layer, region in regions.items():
    top.shapes(layers[layer]).insert(region.merged())
for layer, text, x, y in data["labels"]:
    top.shapes(layers[layer]).insert(db.Text(text, db.Trans(int(x), int(y))))

layout.write(out_path)

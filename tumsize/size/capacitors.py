# ============================================================================
# capacitors.py  unit cap_cmim arrays of both integrators
# ============================================================================
import math

from .ota import SizingError

PORTS = {
    "capacitors1": ("B1P", "B1N", "T1P", "T1N", "G1P", "G1N", "O1P", "O1N"),
    "capacitors2": ("B2P", "B2N", "D2P", "D2N", "T2P", "T2N", "G2P", "G2N", "O2P", "O2N"),
}

# ----------------------------------------------------------------------------
# Design constants
# ----------------------------------------------------------------------------
AREA_FF     = 1.5          # fF/um2 at cap_typ
PERIMETER_FF = 0.04        # fF/um
GRID        = 0.005        # um


def unit_side(unit_ff):
    """Side of the square cap_cmim whose area and edge give unit_ff at cap_typ."""
    side = (-4 * PERIMETER_FF + math.sqrt((4 * PERIMETER_FF) ** 2 + 4 * AREA_FF * unit_ff)) \
        / (2 * AREA_FF)
    return round(round(side / GRID) * GRID, 3)


def unit_capacitance(side):
    return AREA_FF * side * side + PERIMETER_FF * 4 * side


# ----------------------------------------------------------------------------
# Arrays
# ----------------------------------------------------------------------------
def capacitor_list(cell, caps):
    """(name, count, top plate, bottom plate) of every capacitor in a cell.

    The top plate (PLUS) faces the summing node, and the bottom plate, with
    its larger parasitic to the substrate, the driven side.
    """
    if cell == "capacitors1":
        found = []
        for side in ("P", "N"):
            found += [(f"CS1{side}", caps["cs1"], f"T1{side}", f"B1{side}"),
                      (f"CI1{side}", caps["ci1"], f"G1{side}", f"O1{side}")]
        return found
    found = []
    for side in ("P", "N"):
        found += [(f"CS2{side}", caps["cs2"], f"T2{side}", f"B2{side}"),
                  (f"CD2{side}", caps["cd2"], f"T2{side}", f"D2{side}"),
                  (f"CI2{side}", caps["ci2"], f"G2{side}", f"O2{side}")]
    return found


def size_capacitors(cell, caps):
    if cell not in PORTS:
        raise SizingError(f"no capacitor cell {cell!r}; known: {', '.join(PORTS)}")
    side = unit_side(caps["unit_ff"])
    devices, report = [], []
    for name, count, top, bottom in capacitor_list(cell, caps):
        for index in range(count):
            devices.append({"name": f"{name}_{index + 1}", "model": "cap_cmim", "plus": top,
                            "minus": bottom, "w": side, "l": side, "role": name.lower(),
                            "group": "array"})
        report.append({"capacitor": name, "units": count, "top": top, "bottom": bottom,
                       "ff": count * unit_capacitance(side)})
    return {"name": cell, "ports": list(PORTS[cell]), "devices": devices,
            "unit_side_um": side, "unit_ff": unit_capacitance(side), "capacitors": report}

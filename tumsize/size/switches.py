# ============================================================================
# switches.py  sampling, DAC and reset switches of both integrators
# ============================================================================
import math

from .. import lut
from .ota import SizingError, _device

PORTS = {
    "switches1": ("VDD", "VSS", "INP", "INN", "VCM", "P1", "P1B", "P1E", "P2E", "DH", "DL",
                  "DHB", "DLB", "RST", "B1P", "B1N", "T1P", "T1N", "G1P", "G1N", "O1P", "O1N"),
    "switches2": ("VDD", "VSS", "O1P", "O1N", "VCM", "P1", "P1B", "P1E", "P2", "P2E", "DH", "DL",
                  "DHB", "DLB", "RST", "B2P", "B2N", "T2P", "T2N", "D2P", "D2N", "G2P", "G2N",
                  "O2P", "O2N"),
}

# ----------------------------------------------------------------------------
# Design constants
# ----------------------------------------------------------------------------
TABLE_CORNERS = ("mos_tt", "mos_ss", "mos_ff")
MAX_FINGERS   = 8
RANGE_STEP    = 0.05       # V, signal sweep of a transmission gate


# ----------------------------------------------------------------------------
# Switch list
# ----------------------------------------------------------------------------
def _switch(name, kind, a, b, gate, cap, signal, role, gate_b=None):
    return {"name": name, "kind": kind, "a": a, "b": b, "gate": gate, "gate_b": gate_b,
            "cap_ff": cap, "signal": signal, "role": role}


def switch_list(cell, caps):
    """Every switch of one integrator cell, with the capacitor it charges.

    signal names the voltage on both ends while the switch is on: "rails"
    sweeps a transmission gate from VSS to VDD, since an overloaded input or
    integrator reaches either rail, and "vcm", "vdd" and "vss" are the nodes
    that the switch holds its plate to.
    """
    unit = caps["unit_ff"]
    found = []
    if cell == "switches1":
        cs, ci = caps["cs1"] * unit, caps["ci1"] * unit
        for side, other in (("P", "N"), ("N", "P")):
            high, low = ("DHB", "DL") if side == "P" else ("DLB", "DH")
            found += [
                _switch(f"IN{side}", "tg", f"IN{side}", f"B1{side}", "P1", cs, "rails",
                        "input sampling", gate_b="P1B"),
                _switch(f"TV{side}", "n", f"T1{side}", "VCM", "P1E", cs, "vcm", "top plate to VCM"),
                _switch(f"DH{side}", "p", f"B1{side}", "VDD", high, cs, "vdd", "DAC to VDD"),
                _switch(f"DL{side}", "n", f"B1{side}", "VSS", low, cs, "vss", "DAC to VSS"),
                _switch(f"TS{side}", "n", f"T1{side}", f"G1{side}", "P2E", cs, "vcm",
                        "top plate to summing node"),
                _switch(f"RG{side}", "n", f"G1{side}", "VCM", "RST", ci, "vcm", "reset"),
                _switch(f"RO{side}", "n", f"O1{side}", "VCM", "RST", ci, "vcm", "reset"),
            ]
        return found

    cs, ci, cd = caps["cs2"] * unit, caps["ci2"] * unit, caps["cd2"] * unit
    found.append(_switch("SH", "n", "B2P", "B2N", "P2", cs, "vcm", "sampled plates shorted"))
    for side in ("P", "N"):
        high, low = ("DHB", "DL") if side == "P" else ("DLB", "DH")
        found += [
            _switch(f"IN{side}", "tg", f"O1{side}", f"B2{side}", "P1", cs, "rails",
                    "integrator 1 sampling", gate_b="P1B"),
            _switch(f"TV{side}", "n", f"T2{side}", "VCM", "P1E", cs + cd, "vcm", "top plate to VCM"),
            _switch(f"TS{side}", "n", f"T2{side}", f"G2{side}", "P2E", cs + cd, "vcm",
                    "top plate to summing node"),
            _switch(f"DV{side}", "n", f"D2{side}", "VCM", "P1", cd, "vcm", "DAC plate to VCM"),
            _switch(f"DH{side}", "p", f"D2{side}", "VDD", high, cd, "vdd", "DAC to VDD"),
            _switch(f"DL{side}", "n", f"D2{side}", "VSS", low, cd, "vss", "DAC to VSS"),
            _switch(f"RG{side}", "n", f"G2{side}", "VCM", "RST", ci, "vcm", "reset"),
            _switch(f"RO{side}", "n", f"O2{side}", "VCM", "RST", ci, "vcm", "reset"),
        ]
    return found


def signal_points(signal, vdd):
    if signal == "rails":
        count = int(round(vdd / RANGE_STEP))
        return [round(vdd * index / count, 6) for index in range(count + 1)]
    return {"vcm": [vdd / 2], "vdd": [vdd], "vss": [0.0]}[signal]


# ----------------------------------------------------------------------------
# On-resistance from the tables
# ----------------------------------------------------------------------------
def conductance(table, finger, length, temp, level, vdd):
    """Channel conductance for each um of an on switch with both ends at level.

    The NMOS gate is at VDD and its bulk at VSS; the PMOS gate is at VSS and
    its bulk at VDD. Past the table's largest VSB a device is counted off,
    which only underestimates a transmission gate.
    """
    nmos = table.device.endswith("nmos")
    vgs = vdd - level if nmos else level
    vsb = level if nmos else vdd - level
    if vgs <= 0 or vsb > table.vsb[-1] + 1e-9:
        return 0.0
    return table.point(finger, length, temp, vsb, 0.0, vgs)["gds"]


def resistance(switch, size, tables, corner, temp, vdd):
    """Largest on-resistance over the switch's signal range, ohm."""
    finger, count = size
    width = finger * count
    worst = 0.0
    for level in signal_points(switch["signal"], vdd):
        total = 0.0
        for kind in ("n", "p") if switch["kind"] == "tg" else (switch["kind"],):
            table = tables[(kind, corner)]
            total += conductance(table, finger, table.lengths[0], temp, level, vdd) * width
        worst = max(worst, math.inf if total <= 0 else 1.0 / total)
    return worst


def sizes(tables):
    table = tables[("n", "mos_tt")]
    found = {(float(finger), count) for finger in table.fingers
             for count in range(1, MAX_FINGERS + 1)}
    return sorted(found, key=lambda size: (size[0] * size[1], size[1]))


def size_switch(switch, tables, tau_max_ns, vdd):
    """Narrowest switch whose R C stays below tau_max at every table corner."""
    temps = [float(t) for t in tables[("n", "mos_tt")].temps]
    for size in sizes(tables):
        corners = {}
        for corner in TABLE_CORNERS:
            for temp in temps:
                ohm = resistance(switch, size, tables, corner, temp, vdd)
                corners[f"{corner[4:]} {temp:g}"] = ohm
        worst = max(corners.values())
        if worst * switch["cap_ff"] * 1e-6 <= tau_max_ns:
            return size, corners
    raise SizingError(f"switch {switch['name']}: no size up to {MAX_FINGERS} fingers keeps "
                      f"R C below {tau_max_ns} ns")


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------
def devices_of(switch, size, tables):
    finger, count = size
    rail = {"n": "VSS", "p": "VDD"}
    found = []
    for kind in ("n", "p") if switch["kind"] == "tg" else (switch["kind"],):
        gate = switch["gate_b"] if kind == "p" and switch["kind"] == "tg" else switch["gate"]
        length = float(tables[(kind, "mos_tt")].lengths[0])
        found.append(_device(f"M{kind.upper()}{switch['name']}", kind, switch["a"], gate,
                             switch["b"], rail[kind], finger, length, count, switch["role"],
                             f"switch{kind}"))
    return found


def size_switches(cell, caps, target, tables, vdd):
    if cell not in PORTS:
        raise SizingError(f"no switch cell {cell!r}; known: {', '.join(PORTS)}")
    devices, report = [], []
    for switch in switch_list(cell, caps):
        size, corners = size_switch(switch, tables, target.tau_max_ns, vdd)
        devices += devices_of(switch, size, tables)
        worst = max(corners, key=corners.get)
        report.append({"switch": switch["name"], "kind": switch["kind"], "a": switch["a"],
                       "b": switch["b"], "gate": switch["gate"], "signal": switch["signal"],
                       "cap_ff": switch["cap_ff"], "finger_um": size[0], "fingers": size[1],
                       "ohm": corners, "worst_corner": worst,
                       "tau_ns": corners[worst] * switch["cap_ff"] * 1e-6})
    return {"name": cell, "ports": list(PORTS[cell]), "devices": devices,
            "tau_max_ns": target.tau_max_ns, "switches": report}


def load_tables(lut_dir):
    return {(kind, corner): lut.Table(lut.table_path(lut_dir, f"sg13_hv_{kind}mos", corner))
            for kind in ("n", "p") for corner in TABLE_CORNERS}


def check(record):
    return [f"{item['switch']}: R C {item['tau_ns']:.1f} ns at {item['worst_corner']} exceeds "
            f"{record['tau_max_ns']} ns" for item in record["switches"]
            if item["tau_ns"] > record["tau_max_ns"]]

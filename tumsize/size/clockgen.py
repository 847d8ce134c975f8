# ============================================================================
# clockgen.py  non-overlapping phases, strobe and DAC selection
# ============================================================================
import re

from .. import lut
from .ota import SizingError, _device

PORTS = ("VDD", "VSS", "CLK", "PD", "FS", "Q", "QB", "P1", "P1B", "P1E", "P2", "P2E", "DH",
         "DL", "DHB", "DLB", "STROBE", "RST", "DOUT")

# ----------------------------------------------------------------------------
# Design constants
# ----------------------------------------------------------------------------
TABLE_CORNERS = ("mos_tt", "mos_ss", "mos_ff")
FINGER        = 0.3        # every logic device
WEAK_LENGTH   = 16.0       # the device that makes a slow edge
RESTORE_L     = 4.0        # inverter after a slow node, to limit its crossover current
CAP_FINGER    = 4.0        # MOS capacitor fingers on each slow node
CAP_LENGTHS   = (1.0, 2.0, 4.0, 8.0, 10.0, 16.0)
CAP_FINGERS   = range(1, 5)
OUTSIDE_P1B   = 4          # input-gate PMOS of both integrators on P1B
WIRE_FF       = 2.0        # wiring and drains on a slow node


# ----------------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------------
def _n(name, drain, gate, source, length, group="logicn", finger=FINGER, fingers=1,
       role="logic"):
    return _device(name, "n", drain, gate, source, "VSS", finger, length, fingers, role, group)


def _p(name, drain, gate, source, length, group="logicp", finger=FINGER, fingers=1,
       role="logic"):
    return _device(name, "p", drain, gate, source, "VDD", finger, length, fingers, role, group)


def inverter(name, inp, out, ln, lp):
    return [_p(f"M{name}P", out, inp, "VDD", lp), _n(f"M{name}N", out, inp, "VSS", ln)]


def nand2(name, a, b, out, ln, lp):
    mid = f"{name.lower()}x"
    return [_p(f"M{name}PA", out, a, "VDD", lp), _p(f"M{name}PB", out, b, "VDD", lp),
            _n(f"M{name}NA", out, a, mid, ln), _n(f"M{name}NB", mid, b, "VSS", ln)]


def nor2(name, a, b, out, ln, lp):
    mid = f"{name.lower()}x"
    return [_p(f"M{name}PA", mid, a, "VDD", lp), _p(f"M{name}PB", out, b, mid, lp),
            _n(f"M{name}NA", out, a, "VSS", ln), _n(f"M{name}NB", out, b, "VSS", ln)]


def restore(name, inp, out, ln, lp):
    """Three inverters after a slow node: a long one limits the crossover
    current, and two short ones give the gate that follows a sharp edge.

    A stacked gate fed by a slow edge leaves its inner node near-floating
    while the input crosses, and ngspice's Newton steps on the kit's PSP
    models diverged there (doc/mod2.rst).
    """
    first, second = f"{name.lower()}s", f"{name.lower()}t"
    return [*[{**device, "l": RESTORE_L} for device in inverter(f"{name}A", inp, first, ln, lp)],
            *inverter(f"{name}B", first, second, ln, lp),
            *inverter(f"{name}C", second, out, ln, lp)]


def slow_stage(name, inp, out, cap, stage, ln, lp, role):
    """Inverter whose weak device, of the stage's polarity, makes the slow edge."""
    weak_p = stage["weak"] == "p"
    return [_p(f"M{name}P", out, inp, "VDD", WEAK_LENGTH if weak_p else lp,
               role=f"{role}, slow rise" if weak_p else role),
            _n(f"M{name}N", out, inp, "VSS", ln if weak_p else WEAK_LENGTH,
               role=role if weak_p else f"{role}, slow fall"),
            mos_cap(cap, out, stage["cap_l"], stage["cap_fingers"])]


def mos_cap(name, node, length, fingers):
    return _device(f"M{name}", "n", "VSS", node, "VSS", "VSS", CAP_FINGER, length, fingers,
                   "delay capacitor", "capn")


# ----------------------------------------------------------------------------
# Slow stages
# ----------------------------------------------------------------------------
def switching_level(tables, corner, temp, ln, lp, vdd):
    """Input level at which an inverter's two devices carry equal current."""
    nmos, pmos = tables[("n", corner)], tables[("p", corner)]
    low, high = 0.3, vdd - 0.3
    for _ in range(30):
        middle = (low + high) / 2
        pull_down = nmos.point(FINGER, ln, temp, 0.0, vdd / 2, middle)["id"]
        pull_up = pmos.point(FINGER, lp, temp, 0.0, vdd / 2, vdd - middle)["id"]
        if pull_down > pull_up:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def stage_delay(tables, stage, corner, temp, vdd, target=None):
    """Delay of a slow stage's slow edge by charge over the weak current.

    The node starts at one rail and must reach the switching level of the
    inverter that follows. The weak device sees its full gate drive, and its
    current, the MOS capacitor and the gates that the node drives are each
    averaged over that move.
    """
    weak = tables[(stage["weak"], corner)]
    nmos, pmos = tables[("n", corner)], tables[("p", corner)]
    if target is None:
        target = switching_level(tables, corner, temp, *stage["next_l"], vdd)
    swing = vdd - target if stage["weak"] == "n" else target
    levels = [(target + (vdd - target) * index / 4) if stage["weak"] == "n"
              else target * index / 4 for index in range(5)]
    drains = [abs(level - (0.0 if stage["weak"] == "n" else vdd)) for level in levels]
    current = sum(weak.point(FINGER, WEAK_LENGTH, temp, 0.0, max(vds, 0.05), vdd)["id"]
                  for vds in drains) / len(drains) * FINGER
    capacitance = 0.0
    for level in levels:
        capacitance += nmos.point(CAP_FINGER, stage["cap_l"], temp, 0.0, 0.0,
                                  level)["cgg"] * CAP_FINGER * stage["cap_fingers"]
        for kind, length in stage["gates"]:
            table = nmos if kind == "n" else pmos
            drive = level if kind == "n" else vdd - level
            capacitance += table.point(FINGER, length, temp, 0.0, vdd / 2, drive)["cgg"] * FINGER
    capacitance = capacitance / len(levels) + WIRE_FF * 1e-15
    return capacitance * swing / current


def corners_of(tables):
    temps = [float(t) for t in tables[("n", "mos_tt")].temps]
    return [(corner, temp) for corner in TABLE_CORNERS for temp in temps]


def delays(tables, stage, vdd, targets=None):
    targets = targets or {}
    return {f"{corner[4:]} {temp:g}": stage_delay(tables, stage, corner, temp, vdd,
                                                  targets.get((corner, temp))) * 1e9
            for corner, temp in corners_of(tables)}


def size_stage(tables, weak, gates, next_l, least_ns, vdd):
    """Smallest MOS capacitor whose stage is at least least_ns at the fastest corner.

    gates lists the (polarity, length) of every gate on the slow node, and
    next_l the lengths of the inverter whose switching level ends the edge.
    """
    targets = {(corner, temp): switching_level(tables, corner, temp, *next_l, vdd)
               for corner, temp in corners_of(tables)}
    options = sorted(((length * fingers, length, fingers) for length in CAP_LENGTHS
                      for fingers in CAP_FINGERS), key=lambda option: (option[0], -option[1]))
    for _, length, fingers in options:
        stage = {"weak": weak, "cap_l": length, "cap_fingers": fingers,
                 "gates": [list(gate) for gate in gates], "next_l": list(next_l)}
        try:
            found = delays(tables, stage, vdd, targets)
        except lut.LutError:
            continue
        if min(found.values()) >= least_ns:
            return {**stage, "delay_ns": found}
    raise SizingError(f"no MOS capacitor up to {max(CAP_FINGERS)} fingers makes a slow "
                      f"stage of {least_ns} ns")


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------
def netlist(stages, ln, lp):
    """Gates of the clock generator; stages holds the four slow stages."""
    lead1, lead2, gap1, gap2 = (stages[key] for key in ("lead1", "lead2", "gap1", "gap2"))
    devices = [
        # run and reset; CLK meets RST at its first gate, which holds phase 1
        # on and phase 2 off while PD is high and the fast start lasts
        *nor2("RUN", "PD", "FS", "run", ln, lp),
        *inverter("RST", "run", "RST", ln, lp),
        *nor2("GC", "CLK", "RST", "gc", ln, lp),

        # phase 1: request, strobe, early phase, then the delayed pair
        *nor2("R1", "gc", "f2", "r1", ln, lp),
        *inverter("ST", "r1", "STROBE", ln, lp),
        *inverter("E1", "STROBE", "P1E", ln, lp),
        *slow_stage("D1", "P1E", "P1B", "C1", lead1, ln, lp, "lead"),
        *inverter("P1", "P1B", "P1", ln, lp),

        # gap after phase 1: P1B rising releases phase 2 late
        *slow_stage("G1", "P1B", "g1", "C2", gap1, ln, lp, "gap"),
        *restore("F1", "g1", "f1b", ln, lp),

        # phase 2
        *nand2("R2", "gc", "f1b", "r2b", ln, lp),
        *inverter("E2", "r2b", "P2E", ln, lp),
        *slow_stage("D2", "P2E", "P2B", "C3", lead2, ln, lp, "lead"),
        *inverter("P2", "P2B", "P2", ln, lp),

        # gap after phase 2: P2 falling releases phase 1 late
        *slow_stage("G2", "P2", "g2", "C4", gap2, ln, lp, "gap"),
        *restore("F2", "g2", "f2", ln, lp),

        # DAC selection during phase 2, and the bitstream
        *nand2("SH", "P2", "Q", "DHB", ln, lp),
        *inverter("SH", "DHB", "DH", ln, lp),
        *nand2("SL", "P2", "QB", "DLB", ln, lp),
        *inverter("SL", "DLB", "DL", ln, lp),
        *inverter("DO", "QB", "DOUT", ln, lp),
    ]
    names = [device["name"] for device in devices]
    duplicated = {name for name in names if names.count(name) > 1}
    if duplicated:
        raise SizingError(f"clock generator devices named twice: {sorted(duplicated)}")
    shorted = driven_twice(devices)
    if shorted:
        raise SizingError(f"clock generator nets driven by two gates: {shorted}")
    return devices


GATE_SUFFIX = re.compile(r"(PA|PB|NA|NB|P|N)$")


def driven_twice(devices):
    """Nets on the drains of more than one gate, which would short two outputs."""
    gates = {}
    for device in devices:
        if device["role"] == "delay capacitor":
            continue
        gate = GATE_SUFFIX.sub("", device["name"])
        for net in (device["d"], device["s"]):
            if net not in ("VDD", "VSS"):
                gates.setdefault(net, set()).add(gate)
    return sorted(net for net, found in gates.items() if len(found) > 1)


def size_clockgen(target, strobe_ns, tables, vdd):
    """Slow stages for the leads and gaps, and the logic around them.

    The lead stages slow the falling edge of each delayed phase; the gap
    stages hold the other phase off after a phase ends. The strobe rises as
    phase 1 ends, so the comparator has the lead and the gap before the DAC
    selection closes: the gap stage takes the comparator's decision limit
    less the least lead.
    """
    ln = float(tables[("n", "mos_tt")].lengths[0])
    lp = float(tables[("p", "mos_tt")].lengths[0])
    short = (ln, lp)
    restore = (RESTORE_L, RESTORE_L)
    # P1B drives the P1 inverter, the gap stage after phase 1 and, outside,
    # the PMOS of the input gates; P2B drives only the P2 inverter
    lead1_gates = [("n", ln), ("p", lp), ("n", WEAK_LENGTH), ("p", lp)]
    lead1_gates += [("p", lp)] * OUTSIDE_P1B
    lead2_gates = [("n", ln), ("p", lp)]
    gap_gates = [("n", RESTORE_L), ("p", RESTORE_L)]
    stages = {"lead1": size_stage(tables, "p", lead1_gates, short, target.lead_ns, vdd),
              "lead2": size_stage(tables, "p", lead2_gates, short, target.lead_ns, vdd),
              "gap1": size_stage(tables, "n", gap_gates, restore,
                                 max(target.gap_ns, strobe_ns - target.lead_ns), vdd),
              "gap2": size_stage(tables, "p", gap_gates, restore, target.gap_ns, vdd)}
    devices = netlist(stages, ln, lp)
    strobe = {key: stages["lead1"]["delay_ns"][key] + stages["gap1"]["delay_ns"][key]
              for key in stages["gap1"]["delay_ns"]}
    return {"name": "clockgen", "ports": list(PORTS), "devices": devices, "stages": stages,
            "predicted": {"strobe_ns": strobe, "strobe_least_ns": min(strobe.values()),
                          "gap12_ns": stages["gap1"]["delay_ns"],
                          "gap21_ns": stages["gap2"]["delay_ns"],
                          "lead1_ns": stages["lead1"]["delay_ns"],
                          "lead2_ns": stages["lead2"]["delay_ns"]},
            "targets": {"lead_ns": target.lead_ns, "gap_ns": target.gap_ns,
                        "strobe_ns": strobe_ns}}


def check(record):
    targets, pred = record["targets"], record["predicted"]
    found = []
    if pred["strobe_least_ns"] < targets["strobe_ns"]:
        found.append(f"strobe to phase 2 is {pred['strobe_least_ns']:.0f} ns at the fastest "
                     f"corner, below {targets['strobe_ns']} ns")
    return found

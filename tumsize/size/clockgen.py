# ============================================================================
# clockgen.py  non-overlapping phases, strobe and DAC selection
# ============================================================================
import math
import re

from .. import lut
from .ota import SizingError, _device

PORTS = ("VDD", "VSS", "CLK", "RST", "Q", "QB", "P1", "P1B", "P1E", "P2", "P2E", "DH", "DL",
         "DHB", "DLB", "STROBE", "DOUT")

# ----------------------------------------------------------------------------
# Design constants
# ----------------------------------------------------------------------------
TABLE_CORNERS = ("mos_tt", "mos_ss", "mos_ff")
FINGER        = 0.3        # every logic device
WEAK_FINGER   = 0.5        # the device that makes a slow edge, l/w of 4
WEAK_LENGTH   = 2.0
MIM_DENSITY   = 1.5        # fF/um2
MIM_EDGE      = 0.04       # fF/um of perimeter
MIM_LEAST     = 3.0        # um, side of the smallest delay capacitor
MIM_STEP      = 0.1        # um
MIM_MOST      = 75.0       # um, 5625 um2, the kit's largest cap_cmim (MIM.g)
OUTSIDE_P1    = 6          # bottom-plate and input-gate NMOS of both integrators on P1
P1B_FINGERS   = 2          # the inverter that drives P1B and the fast device of gap 1
STROBE_FINGERS = 1         # the inverter that strobes the comparator and starts lead 1
R2_TOP_FINGERS = 4         # the NAND of phase 2: its middle node follows r2b past 3/4 VDD quickly
OUTSIDE_P2    = 3          # bottom-plate NMOS of the second integrator on P2
WIRE_FF       = 5.0        # wiring, drains and the MIM's plate on a slow node
FAST_NS       = 2.0        # fast edge of a slow stage to the next switching level, every corner
FAST_MOST     = 64         # fingers of a slow stage's fast device
DETECT_FINGER = 0.5        # inverter that ends a gap: long devices, whose gain
DETECT_LENGTH = 2.0        # sharpens the edge that the slow ramp gives


# ----------------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------------
def _n(name, drain, gate, source, length, group="logicn", finger=FINGER, fingers=1,
       role="logic"):
    return _device(name, "n", drain, gate, source, "VSS", finger, length, fingers, role, group)


def _p(name, drain, gate, source, length, group="logicp", finger=FINGER, fingers=1,
       role="logic"):
    return _device(name, "p", drain, gate, source, "VDD", finger, length, fingers, role, group)


def inverter(name, inp, out, ln, lp, fingers=1):
    return [_p(f"M{name}P", out, inp, "VDD", lp, fingers=fingers),
            _n(f"M{name}N", out, inp, "VSS", ln, fingers=fingers)]


def detector(name, inp, out):
    """Inverter of long devices that ends a gap on the slow ramp of its stage."""
    return [_p(f"M{name}P", out, inp, "VDD", DETECT_LENGTH, finger=DETECT_FINGER,
               role="gap detector"),
            _n(f"M{name}N", out, inp, "VSS", DETECT_LENGTH, finger=DETECT_FINGER,
               role="gap detector")]


def nand2(name, a, b, out, ln, lp, top_fingers=1):
    mid = f"{name.lower()}x"
    return [_p(f"M{name}PA", out, a, "VDD", lp), _p(f"M{name}PB", out, b, "VDD", lp),
            _n(f"M{name}NA", out, a, mid, ln, fingers=top_fingers),
            _n(f"M{name}NB", mid, b, "VSS", ln)]


def nor2(name, a, b, out, ln, lp):
    mid = f"{name.lower()}x"
    return [_p(f"M{name}PA", mid, a, "VDD", lp), _p(f"M{name}PB", out, b, mid, lp),
            _n(f"M{name}NA", out, a, "VSS", ln), _n(f"M{name}NB", out, b, "VSS", ln)]


def slow_stage(name, inp, out, cap, stage, ln, lp, role):
    """Inverter whose weak device, of the stage's polarity, charges a cap_cmim.

    The other device takes the stage's fast fingers, so that the node returns
    within the event that starts it and makes no edge of its own.
    """
    weak_p = stage["weak"] == "p"
    side = stage["cap_side"]
    fast = stage.get("fast_fingers", 1)
    return [_p(f"M{name}P", out, inp, "VDD", WEAK_LENGTH if weak_p else lp,
               finger=WEAK_FINGER if weak_p else FINGER, fingers=1 if weak_p else fast,
               role=f"{role}, slow rise" if weak_p else role),
            _n(f"M{name}N", out, inp, "VSS", ln if weak_p else WEAK_LENGTH,
               finger=FINGER if weak_p else WEAK_FINGER, fingers=fast if weak_p else 1,
               role=role if weak_p else f"{role}, slow fall"),
            {"name": f"C{cap}", "model": "cap_cmim", "plus": out, "minus": "VSS",
             "w": side, "l": side, "role": "delay capacitor", "group": "mim"}]


def mim_ff(side):
    return MIM_DENSITY * side * side + MIM_EDGE * 4 * side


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
    current and the gates that the node drives are each averaged over that
    move; the cap_cmim is linear.
    """
    weak = tables[(stage["weak"], corner)]
    nmos, pmos = tables[("n", corner)], tables[("p", corner)]
    if target is None:
        target = switching_level(tables, corner, temp, *stage["next_l"], vdd)
    swing = vdd - target if stage["weak"] == "n" else target
    levels = [(target + (vdd - target) * index / 4) if stage["weak"] == "n"
              else target * index / 4 for index in range(5)]
    drains = [abs(level - (0.0 if stage["weak"] == "n" else vdd)) for level in levels]
    current = sum(weak.point(WEAK_FINGER, WEAK_LENGTH, temp, 0.0, max(vds, 0.05), vdd)["id"]
                  for vds in drains) / len(drains) * WEAK_FINGER
    capacitance = 0.0
    for level in levels:
        for kind, finger, length in stage["gates"]:
            table = nmos if kind == "n" else pmos
            drive = level if kind == "n" else vdd - level
            capacitance += table.point(finger, length, temp, 0.0, vdd / 2, drive)["cgg"] * finger
    capacitance = capacitance / len(levels) + (mim_ff(stage["cap_side"]) + WIRE_FF) * 1e-15
    return capacitance * swing / current


def fast_delay(tables, stage, corner, temp, vdd, fingers, short, target=None):
    """Delay of a slow stage's fast edge: the strong device of the other polarity,
    `fingers` of FINGER at the shortest length, moves the node from the weak edge's
    end rail to the switching level of the inverter that follows."""
    kind = "p" if stage["weak"] == "n" else "n"
    strong = tables[(kind, corner)]
    nmos, pmos = tables[("n", corner)], tables[("p", corner)]
    if target is None:
        target = switching_level(tables, corner, temp, *stage["next_l"], vdd)
    length = short[1] if kind == "p" else short[0]
    swing = target if kind == "p" else vdd - target
    levels = [target * index / 4 if kind == "p" else vdd - (vdd - target) * index / 4
              for index in range(5)]
    drains = [vdd - level if kind == "p" else level for level in levels]
    current = sum(strong.point(FINGER, length, temp, 0.0, max(vds, 0.05), vdd)["id"]
                  for vds in drains) / len(drains) * FINGER * fingers
    capacitance = 0.0
    for level in levels:
        for gate_kind, finger, gate_length in stage["gates"]:
            table = nmos if gate_kind == "n" else pmos
            drive = level if gate_kind == "n" else vdd - level
            capacitance += table.point(finger, gate_length, temp, 0.0, vdd / 2,
                                       drive)["cgg"] * finger
    capacitance = capacitance / len(levels) + (mim_ff(stage["cap_side"]) + WIRE_FF) * 1e-15
    return capacitance * swing / current


def fast_fingers(tables, stage, vdd, short, most_ns=FAST_NS):
    """Fewest fingers of the fast device that end its edge within most_ns at every corner.

    The current grows with the fingers and the node's capacitance does not,
    since the drains are counted in WIRE_FF, so one finger's delay gives the count.
    """
    single = {f"{corner[4:]} {temp:g}": fast_delay(tables, stage, corner, temp, vdd, 1, short) * 1e9
              for corner, temp in corners_of(tables)}
    fingers = max(1, math.ceil(max(single.values()) / most_ns - 1e-9))
    if fingers > FAST_MOST:
        raise SizingError(f"{FAST_MOST} fingers do not end a fast edge within {most_ns} ns")
    return {**stage, "fast_fingers": fingers,
            "fast_ns": {key: value / fingers for key, value in single.items()}}


def corners_of(tables):
    temps = [float(t) for t in tables[("n", "mos_tt")].temps]
    return [(corner, temp) for corner in TABLE_CORNERS for temp in temps]


def delays(tables, stage, vdd, targets=None):
    targets = targets or {}
    return {f"{corner[4:]} {temp:g}": stage_delay(tables, stage, corner, temp, vdd,
                                                  targets.get((corner, temp))) * 1e9
            for corner, temp in corners_of(tables)}


def size_stage(tables, weak, gates, next_l, least_ns, vdd):
    """Smallest cap_cmim whose stage is at least least_ns at the fastest corner.

    gates lists the (polarity, finger, length) of every gate on the slow
    node, and next_l the lengths of the inverter whose switching level ends
    the edge.
    """
    targets = {(corner, temp): switching_level(tables, corner, temp, *next_l, vdd)
               for corner, temp in corners_of(tables)}
    steps = round((MIM_MOST - MIM_LEAST) / MIM_STEP)

    def stage_at(index):
        side = round(MIM_LEAST + index * MIM_STEP, 2)
        stage = {"weak": weak, "cap_side": side, "cap_ff": mim_ff(side),
                 "gates": [list(gate) for gate in gates], "next_l": list(next_l)}
        found = delays(tables, stage, vdd, targets)
        return {**stage, "delay_ns": found}, min(found.values()) >= least_ns

    # the delay grows with the capacitor, so the least side is found by halving
    largest, enough = stage_at(steps)
    if enough:
        low, high, best = -1, steps, largest
        while high - low > 1:
            middle = (low + high) // 2
            stage, enough = stage_at(middle)
            if enough:
                high, best = middle, stage
            else:
                low = middle
        return best
    raise SizingError(f"no cap_cmim up to {MIM_MOST} um makes a slow stage of {least_ns} ns")


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------
def netlist(stages, ln, lp):
    """Gates of the clock generator; stages holds the four slow stages."""
    lead1, lead2, gap1, gap2 = (stages[key] for key in ("lead1", "lead2", "gap1", "gap2"))
    devices = [
        # CLK meets RST at the first gate, which holds phase 1 on and phase 2
        # off while the bias cell's reset lasts
        *nor2("GC", "CLK", "RST", "gc", ln, lp),

        # phase 1: early phase, strobe, then the delayed pair; P1 falls slowly
        # from the strobe through a weak NMOS, whose ramp is shorter than a
        # weak PMOS's for the same lead
        *nor2("R1", "gc", "f2", "P1E", ln, lp),
        *inverter("ST", "P1E", "STROBE", ln, lp, fingers=STROBE_FINGERS),
        *slow_stage("D1", "STROBE", "P1", "1", lead1, ln, lp, "lead"),
        *inverter("P1B", "P1", "P1B", ln, lp, fingers=P1B_FINGERS),

        # gap after phase 1: P1B rising releases phase 2 late
        *slow_stage("G1", "P1B", "g1", "2", gap1, ln, lp, "gap"),
        *detector("F1", "g1", "f1b"),

        # phase 2: the early phase, and the delayed phase falling slowly
        *nand2("R2", "f1b", "gc", "r2b", ln, lp, top_fingers=R2_TOP_FINGERS),
        *inverter("E2", "r2b", "P2E", ln, lp),
        *slow_stage("D2", "r2b", "P2", "3", lead2, ln, lp, "lead"),

        # gap after phase 2: P2 falling releases phase 1 late
        *slow_stage("G2", "P2", "g2", "4", gap2, ln, lp, "gap"),
        *detector("F2", "g2", "f2"),

        # DAC selection during the early phase 2, and the bitstream; r2b
        # falls as phase 2 starts, so both edges of the selection fall into
        # the events of the early phase 2, and the stack of a NOR, whose
        # middle node cannot cross a quarter of VDD, leaves no slow edge
        *nor2("SH", "r2b", "QB", "DH", ln, lp),
        *inverter("SH", "DH", "DHB", ln, lp),
        *nor2("SL", "r2b", "Q", "DL", ln, lp),
        *inverter("SL", "DL", "DLB", ln, lp),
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
        if device["model"] == "cap_cmim":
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
    n_gate, p_gate = ("n", FINGER, ln), ("p", FINGER, lp)
    weak_p = ("p", WEAK_FINGER, WEAK_LENGTH)
    detect = (DETECT_LENGTH, DETECT_LENGTH)
    gap_gates = [("n", DETECT_FINGER, DETECT_LENGTH), ("p", DETECT_FINGER, DETECT_LENGTH)]
    # the gap stages first, since their fast devices load the lead stages' nodes
    gap1 = size_stage(tables, "n", gap_gates, detect,
                      max(target.gap_ns, strobe_ns - target.lead_ns), vdd)
    gap2 = size_stage(tables, "p", gap_gates, detect, target.gap_ns, vdd)
    gap1 = fast_fingers(tables, gap1, vdd, short)
    gap2 = fast_fingers(tables, gap2, vdd, short)
    # P1 drives the P1B inverter and, outside, the NMOS of the input gates and
    # bottom plates; P2 drives the gap stage after phase 2 and, outside, the
    # bottom plates of the second integrator
    lead1_gates = [n_gate, p_gate] * P1B_FINGERS + [n_gate] * OUTSIDE_P1
    lead2_gates = [weak_p] + [n_gate] * gap2["fast_fingers"]
    lead2_gates += [n_gate] * OUTSIDE_P2
    stages = {"lead1": fast_fingers(tables, size_stage(tables, "n", lead1_gates, short,
                                                       target.lead_ns, vdd), vdd, short),
              "lead2": fast_fingers(tables, size_stage(tables, "n", lead2_gates, short,
                                                       target.lead_ns, vdd), vdd, short),
              "gap1": gap1, "gap2": gap2}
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

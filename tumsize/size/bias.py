# ============================================================================
# bias.py  beta-multiplier bias, VCM divider and fast start
# ============================================================================
import math

from .. import lut
from . import ota
from .ota import SizingError, _device

PORTS = ("VDD", "VSS", "PD", "VBN", "VBP", "VCN", "VCP", "VCM")
FAST_PORTS = ("FS",)       # fast-start pulse, for the integrator resets

# ----------------------------------------------------------------------------
# Design constants
# ----------------------------------------------------------------------------
TEMP          = 27.0
REF_FINGER    = 4.0        # reference NMOS pair, weak inversion
REF_DIODE     = 2          # fingers of the NMOS diode; the other side has K times more
REF_LENGTH    = 4.0
REF_RATIOS    = range(2, 9)
REF_UNITS     = range(1, 17)
BISECTIONS    = 32         # reference current to 1e-7 of itself
REF_CAP       = 4.0        # um, square MOS capacitors on both reference gates
RPPD_W        = 0.5        # um, every resistor unit
RPPD_SHEET    = 260.0      # ohm/sq at tt
RPPD_END      = 35e-6      # ohm m, each contact end
RPPD_WIDEN    = 0.006      # um, drawn to electrical width
MIM_DENSITY   = 1.5        # fF/um2
MIM_MAX_PF    = 5.0        # each decoupling capacitor
SWITCH_L      = 0.5
START_STACK   = 3          # PMOS diodes of the start-up leg
START_FINGER  = 0.3
START_LENGTH  = 4.0
SHOT_CAP_W    = 20.0       # one-shot MOS capacitor
SHOT_CAP_L    = 15.0
SHOT_SINK_L   = 16.0       # one-shot discharge, three in series
SHAPE_L       = 2.0        # one-shot shaper, slow input
MIXED_GROUPS  = ("clamp", "shot", "fast")


# ----------------------------------------------------------------------------
# rppd unit
# ----------------------------------------------------------------------------
def unit_length(unit_ohm):
    """Drawn length of the rppd strip of one unit, from the kit's sheet and end resistance."""
    ends = 2 * RPPD_END / (RPPD_W * 1e-6)
    length = (unit_ohm - ends) * (RPPD_W + RPPD_WIDEN) / RPPD_SHEET
    return round(length, 1)


def unit_resistance(length):
    return 2 * RPPD_END / (RPPD_W * 1e-6) + RPPD_SHEET * length / (RPPD_W + RPPD_WIDEN)


def _resistor(name, plus, minus, length, group):
    return {"name": name, "model": "rppd", "plus": plus, "minus": minus, "body": "VSS",
            "w": RPPD_W, "l": length, "role": "resistor", "group": group}


def _string(prefix, top, bottom, count, length, group):
    """count units in series from top to bottom."""
    nets = [top] + [f"{prefix.lower()}{index}" for index in range(1, count)] + [bottom]
    return [_resistor(f"{prefix}{index + 1}", nets[index], nets[index + 1], length, group)
            for index in range(count)]


def _capacitor(name, plus, minus, side, group):
    return {"name": name, "model": "cap_cmim", "plus": plus, "minus": minus,
            "w": side, "l": side, "role": "decoupling", "group": group}


# ----------------------------------------------------------------------------
# Reference
# ----------------------------------------------------------------------------
def reference_current(nmos, pmos, ratio, resistance, vdd, wf_p, l_p):
    """Current of the beta multiplier, solved on the tables.

    The loop holds VGS1 = VGS2 + I R, with the PMOS mirror copying the
    current of the K-times wider side into the diode at its own drain
    voltage. Each PMOS of the mirror is a composite of two branches of two
    fingers in series, read as one finger of twice the length and half the
    current.
    """
    diode = REF_FINGER * REF_DIODE

    def residual(current):
        vsg3 = pmos.at_current(wf_p, 2 * l_p, TEMP, 0.0, 0.8, current / 2 / wf_p)["vgs"]
        vnr = 0.6
        for _ in range(4):
            copy = 2 * pmos.point(wf_p, 2 * l_p, TEMP, 0.0, vdd - vnr, vsg3)["id"] * wf_p
            vnr = nmos.at_current(REF_FINGER, REF_LENGTH, TEMP, 0.0, vnr, copy / diode)["vgs"]
        source = current * resistance
        vds2 = max(vdd - vsg3 - source, 0.05)
        point = nmos.point(REF_FINGER, REF_LENGTH, TEMP, min(source, 1.8), vds2, vnr - source)
        return point["id"] * diode * ratio - current, copy, vnr, vsg3

    low, high = 2e-9, 5e-6
    if residual(low)[0] <= 0 or residual(high)[0] >= 0:
        raise SizingError(f"beta multiplier K={ratio} R={resistance / 1e3:.0f} kohm has no "
                          f"operating point between {low * 1e6} and {high * 1e6} uA")
    for _ in range(BISECTIONS):
        middle = math.sqrt(low * high)
        if residual(middle)[0] > 0:
            low = middle
        else:
            high = middle
    current = math.sqrt(low * high)
    _, copy, vnr, vsg3 = residual(current)
    return {"current_ua": current * 1e6, "diode_ua": copy * 1e6, "vnr_v": vnr,
            "vpr_v": vdd - vsg3}


def resistance_for(nmos, current, ratio):
    """Resistor that puts the K-finger side at the diode's current, pair alone."""
    diode = REF_FINGER * REF_DIODE
    first = nmos.at_current(REF_FINGER, REF_LENGTH, TEMP, 0.0, 0.6, current / diode)
    source = 0.0
    for _ in range(5):
        second = nmos.at_current(REF_FINGER, REF_LENGTH, TEMP, min(source, 1.8), 0.6,
                                 current / ratio / diode)
        source = first["vgs"] - second["vgs"]
    return source / current


def pick_reference(nmos, pmos, unit_ua, unit_ohm, vdd, wf_p, l_p):
    """Ratio and resistor units whose current lies nearest one mirror unit."""
    best = None
    for ratio in REF_RATIOS:
        try:
            estimate = resistance_for(nmos, unit_ua * 1e-6, ratio) / unit_ohm
        except lut.LutError:
            continue
        for units in {max(1, math.floor(estimate)), max(1, math.ceil(estimate))}:
            if units not in REF_UNITS:
                continue
            try:
                point = reference_current(nmos, pmos, ratio, units * unit_ohm, vdd, wf_p, l_p)
            except (SizingError, lut.LutError):
                continue
            score = (round(abs(point["current_ua"] / unit_ua - 1), 2), ratio * units)
            if best is None or score < best[0]:
                best = (score, ratio, units, point)
    if best is None:
        raise SizingError(f"no beta multiplier carries {unit_ua:.3f} uA")
    return best[1:]


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------
def size_bias(target, otas, nmos, pmos, vdd, fast_start=True):
    """Size the bias cell that feeds every OTA; return its sizing record."""
    unit = ota.common_unit(otas)
    fam = ota.families(unit, nmos, pmos, vdd)
    wf_p, l_p = fam["wf_p"], ota.L_MIRROR_P
    length = unit_length(target.unit_ohm)
    unit_ohm = unit_resistance(length)
    ratio, ref_units, point = pick_reference(nmos, pmos, unit, unit_ohm, vdd, wf_p, l_p)

    divider_units = round(target.vcm_mohm * 1e6 / target.unit_ohm)
    fast_units = divider_units // target.fast_ratio
    caps = math.ceil(target.vcm_pf / MIM_MAX_PF - 1e-9)
    side = round(math.sqrt(target.vcm_pf / caps * 1e3 / MIM_DENSITY), 1)

    n, p = "n", "p"
    devices = [
        # reference
        _device("MR1", n, "vnr", "vnr", "VSS", "VSS", REF_FINGER, REF_LENGTH, REF_DIODE, "reference diode", "ref"),
        _device("MR2", n, "vpr", "vnr", "rs", "VSS", REF_FINGER, REF_LENGTH, REF_DIODE * ratio, "reference", "ref"),
        *ota._reference("MR3", p, "vpr", "vpr", "VDD", "VDD", wf_p, l_p, "reference diode", "pref"),
        *ota._reference("MR4", p, "vnr", "vpr", "VDD", "VDD", wf_p, l_p, "reference mirror", "pref"),
        *ota._reference("MR5", p, "VBN", "vpr", "VDD", "VDD", wf_p, l_p, "unit into VBN", "pref"),
        *_string("RR", "rs", "VSS", ref_units, length, "res"),
        _device("MRC", p, "VDD", "vpr", "VDD", "VDD", REF_CAP, REF_CAP, 1, "reference compensation", "pref"),
        _device("MRD", n, "VSS", "vnr", "VSS", "VSS", REF_CAP, REF_CAP, 1, "reference compensation", "ref"),

        # start-up leg: diodes conduct only while vnr is low
        _device("MS0", p, "sa", "PD", "VDD", "VDD", 1.0, SWITCH_L, 1, "start-up switch", "start"),
        *[_device(f"MS{index}", p, f"s{index}" if index < START_STACK else "vnr",
                  f"s{index}" if index < START_STACK else "vnr",
                  "sa" if index == 1 else f"s{index - 1}", "VDD",
                  START_FINGER, START_LENGTH, 1, "start-up diode", "start")
          for index in range(1, START_STACK + 1)],

        # power-down
        _device("MI1", p, "PDB", "PD", "VDD", "VDD", 1.0, SWITCH_L, 1, "PD inverter", "clamp"),
        _device("MI2", n, "PDB", "PD", "VSS", "VSS", 0.5, SWITCH_L, 1, "PD inverter", "clamp"),
        _device("MK1", n, "vnr", "PD", "VSS", "VSS", 0.5, SWITCH_L, 1, "clamp", "clamp"),
        _device("MK2", p, "vpr", "PDB", "VDD", "VDD", 0.5, SWITCH_L, 1, "clamp", "clamp"),
        _device("MK3", n, "VBN", "PD", "VSS", "VSS", 0.5, SWITCH_L, 1, "clamp", "clamp"),
        _device("MK4", p, "VBP", "PDB", "VDD", "VDD", 0.5, SWITCH_L, 1, "clamp", "clamp"),
        _device("MK5", n, "VCN", "PD", "VSS", "VSS", 0.5, SWITCH_L, 1, "clamp", "clamp"),
        _device("MK6", p, "VCP", "PDB", "VDD", "VDD", 0.5, SWITCH_L, 1, "clamp", "clamp"),

        # OTA gate voltages
        *ota.bias_network(fam, pmos_gate="vpr"),

        # VCM divider
        _device("MV1", p, "vt", "PD", "VDD", "VDD", 4.0, SWITCH_L, 1, "divider switch", "clamp"),
        _device("MV2", n, "VCM", "PD", "VSS", "VSS", 1.0, SWITCH_L, 1, "VCM tie", "clamp"),
        *_string("RV", "vt", "VCM", divider_units // 2, length, "res"),
        *_string("RW", "VCM", "VSS", divider_units // 2, length, "res"),
        *[_capacitor(f"CV{index + 1}", "VCM", "VSS", side, "mim") for index in range(caps)],
    ]

    fast = []
    if fast_start:
        fast = [
            # one-shot: dl falls slowly after release, da squares it up, and the
            # bottom switch opens one gate delay before the top one, so VCM
            # never sees one end of the fast divider alone
            _device("MD1", p, "dl", "PDB", "VDD", "VDD", 1.0, SWITCH_L, 1, "one-shot precharge", "shot"),
            _device("MD2", n, "dl", "PDB", "dm", "VSS", 0.3, SHOT_SINK_L, 1, "one-shot sink", "shot"),
            _device("MD3", n, "dm", "PDB", "dn", "VSS", 0.3, SHOT_SINK_L, 1, "one-shot sink", "shot"),
            _device("MD5", n, "dn", "PDB", "VSS", "VSS", 0.3, SHOT_SINK_L, 1, "one-shot sink", "shot"),
            _device("MD4", n, "VSS", "dl", "VSS", "VSS", SHOT_CAP_W, SHOT_CAP_L, 1, "one-shot capacitor", "shot"),
            _device("MA1", p, "da", "dl", "VDD", "VDD", 1.0, SHAPE_L, 1, "one-shot shaper", "shot"),
            _device("MA2", n, "da", "dl", "VSS", "VSS", 0.5, SHAPE_L, 1, "one-shot shaper", "shot"),
            _device("MN1", p, "nm", "PD", "VDD", "VDD", 1.0, SWITCH_L, 1, "pulse NOR", "shot"),
            _device("MN2", p, "FS", "da", "nm", "VDD", 1.0, SWITCH_L, 1, "pulse NOR", "shot"),
            _device("MN3", n, "FS", "PD", "VSS", "VSS", 0.5, SWITCH_L, 1, "pulse NOR", "shot"),
            _device("MN4", n, "FS", "da", "VSS", "VSS", 0.5, SWITCH_L, 1, "pulse NOR", "shot"),
            _device("MN5", p, "FSB", "FS", "VDD", "VDD", 1.0, SWITCH_L, 1, "pulse inverter", "shot"),
            _device("MN6", n, "FSB", "FS", "VSS", "VSS", 0.5, SWITCH_L, 1, "pulse inverter", "shot"),

            # fast divider, switched at both ends
            _device("MFP", p, "ft", "FSB", "VDD", "VDD", 4.0, SWITCH_L, 1, "fast-start switch", "fast"),
            _device("MFN", n, "fb", "FS", "VSS", "VSS", 1.0, SWITCH_L, 1, "fast-start switch", "fast"),
            *_string("RF", "ft", "VCM", fast_units // 2, length, "res"),
            *_string("RG", "VCM", "fb", fast_units // 2, length, "res"),

            # kick of the reference through the start-up leg
            _device("MKS", p, "vnr", "FSB", "sa", "VDD", 0.3, START_LENGTH, 1, "reference kick", "start"),
        ]
    devices += fast

    # dummies at both ends of the resistor array, and around the matched
    # devices of each mirror row, whose last device (a capacitor or a
    # cascode-bias diode) stays outside
    resistors = [spec for spec in devices if spec["model"] == "rppd"]
    first = devices.index(resistors[0])
    devices.insert(first, {**_resistor("RD1", "VSS", "VSS", length, "res"), "role": "dummy"})
    devices.append({**_resistor("RD2", "VSS", "VSS", length, "res"), "role": "dummy"})
    for group, kind, finger, gate_l in (("ref", n, REF_FINGER, REF_LENGTH),
                                        ("pref", p, wf_p, l_p),
                                        ("nbias", n, fam["wf_n"], ota.L_MIRROR_N),
                                        ("pbias", p, wf_p, l_p)):
        rail = "VSS" if kind == n else "VDD"
        members = [index for index, spec in enumerate(devices) if spec["group"] == group]
        for tag, where in (("B", members[-1]), ("A", members[0])):
            devices.insert(where, _device(f"MX{group.upper()}{tag}", kind, rail, rail, rail, rail,
                                          finger, gate_l, 1, "dummy", group))
    for spec in devices:
        if spec["group"] in MIXED_GROUPS:
            spec["group"] += "p" if spec["model"] == "sg13_hv_pmos" else "n"

    r_ref = ref_units * unit_ohm
    r_divider = divider_units * unit_ohm
    c_vcm = caps * (MIM_DENSITY * side * side + 0.04 * 4 * side) * 1e-15
    predicted = {
        "devices": {"MR1": {"id_ua": point["diode_ua"]}, "MR2": {"id_ua": point["current_ua"]}},
        "reference_ua": point["current_ua"],
        "vnr_v": point["vnr_v"],
        "vpr_v": point["vpr_v"],
        "ratio": ratio,
        "reference_kohm": r_ref / 1e3,
        "divider_mohm": r_divider / 1e6,
        "vcm_pf": c_vcm * 1e12,
        "vcm_tau_us": r_divider / 4 * c_vcm * 1e6,
        "fast_tau_us": fast_units * unit_ohm / 4 * c_vcm * 1e6 if fast_start else None,
        # reference branches, the unit into VBN, the vbp leg and the cascode legs
        "current_ua": (2 * point["current_ua"] + 2 * unit + fam["leg_n"] + fam["leg_p"]
                       + vdd / r_divider * 1e6),
    }
    return {
        "name": "bias",
        "ports": list(PORTS) + (list(FAST_PORTS) if fast_start else []),
        "fast_start": fast_start,
        "unit_ua": unit,
        "unit_ohm": unit_ohm,
        "unit_l": length,
        "reference_units": ref_units,
        "divider_units": divider_units,
        "fast_units": fast_units if fast_start else 0,
        "vcn_v": fam["vcn"],
        "vcp_v": fam["vcp"],
        "devices": devices,
        "predicted": predicted,
    }


def check(record, target):
    """Problems of a sized bias cell, as sentences."""
    found = []
    pred = record["predicted"]
    error = pred["reference_ua"] / record["unit_ua"] - 1
    if abs(error) > 0.05:
        found.append(f"reference {pred['reference_ua']:.3f} uA is {error:+.0%} off the unit")
    return found

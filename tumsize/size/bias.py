# ============================================================================
# bias.py  beta-multiplier bias, VCM divider and fast start
# ============================================================================
import math

from .. import lut
from . import ota
from .ota import SizingError, _device

PORTS = ("VDD", "VSS", "PD", "VBN", "VBP", "VCN", "VCP", "VCM", "RST")

# ----------------------------------------------------------------------------
# Design constants
# ----------------------------------------------------------------------------
TEMP          = 27.0
REF_RATIOS    = range(2, 17)
REF_UNITS     = range(1, 25)
REF_DROP      = 0.08       # V across the resistor, so that VGS mismatch moves the current little
BISECTIONS    = 32         # reference current to 1e-7 of itself
RPPD_W        = 0.5        # um, every resistor unit
RPPD_SHEET    = 260.0      # ohm/sq at tt
RPPD_END      = 35e-6      # ohm m, each contact end
RPPD_WIDEN    = 0.006      # um, drawn to electrical width
MIM_DENSITY   = 1.5        # fF/um2
MIM_EDGE      = 0.04       # fF/um of perimeter
MIM_MAX_PF    = 5.0        # each VCM decoupling capacitor
NODE_PF       = 0.2        # cap_cmim on each reference gate
KICK_PF       = 0.2        # PDB into VBN at the release
KICK_P_PF     = 0.2        # PD into VBP at the release
SHOT_PF       = 3.0        # one-shot capacitor
SHOT_UNITS    = 30         # one-shot resistor, rppd units
SWITCH_L      = 0.5
FAST_TOP_W    = 8.0        # each PMOS of the series top switch
FAST_BOTTOM_W = 2.0
LOGIC_N       = (0.3, 0.45)
LOGIC_P       = (0.6, 0.4)


# ----------------------------------------------------------------------------
# rppd and cap_cmim
# ----------------------------------------------------------------------------
def unit_length(unit_ohm):
    """Drawn length of the rppd strip of one unit, from the kit's sheet and end resistance."""
    ends = 2 * RPPD_END / (RPPD_W * 1e-6)
    length = (unit_ohm - ends) * (RPPD_W + RPPD_WIDEN) / RPPD_SHEET
    return round(length, 1)


def unit_resistance(length):
    return 2 * RPPD_END / (RPPD_W * 1e-6) + RPPD_SHEET * length / (RPPD_W + RPPD_WIDEN)


def string_length(units, strip_l):
    """Length of one rppd device with the resistance of units strips in series.

    The string has 2 units contact ends and the single device two, so the
    body is longer by the ends that the string's inner joints carry.
    """
    ends = 2 * RPPD_END / (RPPD_W * 1e-6)
    return round((units * unit_resistance(strip_l) - ends) * (RPPD_W + RPPD_WIDEN)
                 / RPPD_SHEET, 3)


def _resistor(name, plus, minus, units, strip_l):
    """One rppd device for a string of units strips, drawn as those strips."""
    return {"name": name, "model": "rppd", "plus": plus, "minus": minus, "body": "VSS",
            "w": RPPD_W, "l": string_length(units, strip_l), "strips": units,
            "strip_l": strip_l, "role": "resistor", "group": "res"}


def mim_side(pf):
    """Side of a square cap_cmim of the given capacitance, on the 10 nm grid."""
    side = (-4 * MIM_EDGE + math.sqrt(16 * MIM_EDGE ** 2 + 4 * MIM_DENSITY * pf * 1e3)) \
        / (2 * MIM_DENSITY)
    return round(side, 2)


def mim_pf(side):
    return (MIM_DENSITY * side * side + MIM_EDGE * 4 * side) * 1e-3


def _capacitor(name, plus, minus, pf, role):
    side = mim_side(pf)
    return {"name": name, "model": "cap_cmim", "plus": plus, "minus": minus,
            "w": side, "l": side, "role": role, "group": "mim"}


def _logic(name, kind, drain, gate, source, role, group):
    finger, length = LOGIC_N if kind == "n" else LOGIC_P
    rail = "VSS" if kind == "n" else "VDD"
    return _device(name, kind, drain, gate, source, rail, finger, length, 1, role, group)


def _inverter(name, inp, out, role):
    return [_logic(f"{name}P", "p", out, inp, "VDD", role, "shotp"),
            _logic(f"{name}N", "n", out, inp, "VSS", role, "shotn")]


# ----------------------------------------------------------------------------
# Reference
# ----------------------------------------------------------------------------
def reference_current(nmos, pmos, fam, ratio, resistance, vdd, span=(5e-9, 1e-6)):
    """Current of the beta multiplier, solved on the tables.

    MR1, the diode at VBN, carries what MR4 copies from MR3, the diode at
    VBP; MR2, ratio fingers over the resistor, carries the current of MR3.
    Both NMOS are OTA sink units and both PMOS OTA source units, so VBN and
    VBP bias the OTAs directly. The diodes are not cascoded: a cascode's
    inner node floats in power-down and while the cascode gate rises, and
    ngspice's steps on the kit's models collapsed there (doc/bias.rst). Each
    device is read at its own drain voltage.
    """
    wf_n, wf_p = fam["wf_n"], fam["wf_p"]
    l_n, l_p = ota.L_MIRROR_N, ota.L_MIRROR_P

    def residual(current):
        vsg3 = 0.8
        for _ in range(4):
            vsg3 = pmos.at_current(wf_p, l_p, TEMP, 0.0, vsg3, current / wf_p)["vgs"]
        vbn = 0.6
        copy = current
        for _ in range(4):
            copy = pmos.point(wf_p, l_p, TEMP, 0.0, vdd - vbn, vsg3)["id"] * wf_p
            vbn = nmos.at_current(wf_n, l_n, TEMP, 0.0, vbn, copy / wf_n)["vgs"]
        source = current * resistance
        vds2 = max(vdd - vsg3 - source, 0.05)
        point = nmos.point(wf_n, l_n, TEMP, min(source, 1.8), vds2, vbn - source)
        return point["id"] * wf_n * ratio - current, copy, vbn, vdd - vsg3

    low, high = span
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
    _, copy, vbn, vbp = residual(current)
    return {"current_ua": current * 1e6, "diode_ua": copy * 1e6, "vbn_v": vbn, "vbp_v": vbp}


def pick_reference(nmos, pmos, fam, unit_ua, unit_ohm, vdd):
    """Finger ratio and resistor units whose current lies nearest one mirror unit."""
    best = None
    for ratio in REF_RATIOS:
        for units in REF_UNITS:
            try:
                point = reference_current(nmos, pmos, fam, ratio, units * unit_ohm, vdd)
            except (SizingError, lut.LutError):
                continue
            if point["current_ua"] * 1e-6 * units * unit_ohm < REF_DROP:
                continue
            score = (round(abs(point["diode_ua"] / unit_ua - 1), 2), ratio + units)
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
    wf_n, wf_p = fam["wf_n"], fam["wf_p"]
    l_n, l_p = ota.L_MIRROR_N, ota.L_MIRROR_P
    strip_l = unit_length(target.unit_ohm)
    unit_ohm = unit_resistance(strip_l)
    ratio, ref_units, point = pick_reference(nmos, pmos, fam, unit, unit_ohm, vdd)
    # each OTA is sized at the cascode voltages of its own family's diodes
    # (vcn_diode_v and vcp_diode_v of its record), so the bias aims at those
    vcn_v = fam["diode_n"][3]
    vcp_v = vdd - fam["diode_p"][3]
    leg_p = pmos.point(wf_p, l_p, TEMP, 0.0, vdd - vcn_v,
                       vdd - point["vbp_v"])["id"] * wf_p * 1e6
    leg_n = nmos.point(wf_n, l_n, TEMP, 0.0, vcp_v, point["vbn_v"])["id"] * wf_n * 1e6
    diode_n = ota.pick_diode(nmos, leg_p, vcn_v, l_n)
    diode_p = ota.pick_diode(pmos, leg_n, vdd - vcp_v, l_p)

    divider_units = round(target.vcm_mohm * 1e6 / target.unit_ohm)
    fast_units = divider_units // target.fast_ratio
    caps = math.ceil(target.vcm_pf / MIM_MAX_PF - 1e-9)

    n, p = "n", "p"
    devices = [
        # reference: diodes at VBN and VBP, MR2 over the resistor
        _device("MR1", n, "VBN", "VBN", "VSS", "VSS", wf_n, l_n, 1, "reference diode", "ref"),
        _device("MR2", n, "VBP", "VBN", "rs", "VSS", wf_n, l_n, ratio, "reference", "ref"),
        _device("MR3", p, "VBP", "VBP", "VDD", "VDD", wf_p, l_p, 1, "reference diode", "pref"),
        _device("MR4", p, "VBN", "VBP", "VDD", "VDD", wf_p, l_p, 1, "reference mirror", "pref"),
        _resistor("RR", "rs", "VSS", ref_units, strip_l),
        _capacitor("CBN", "VBN", "VSS", NODE_PF, "reference node"),
        _capacitor("CBP", "VBP", "VDD", NODE_PF, "reference node"),

        # cascode gate voltages, each a unit leg into a diode, so that the
        # OTAs' cascode gates charge within the one-shot after the release
        _device("MB5", p, "VCN", "VBP", "VDD", "VDD", wf_p, l_p, 1, "vcn leg", "pbias"),
        _device("MB4", n, "VCN", "VCN", "VSS", "VSS", diode_n[0], diode_n[1], diode_n[2], "vcn diode", "nbias"),
        _device("MB7", n, "VCP", "VBN", "VSS", "VSS", wf_n, l_n, 1, "vcp leg", "nbias"),
        _device("MB6", p, "VCP", "VCP", "VDD", "VDD", diode_p[0], diode_p[1], diode_p[2], "vcp diode", "pbias"),

        # power-down: VBN clamped, so no reference device conducts and VBP
        # rests a subthreshold VSG below VDD on its diode; at the release
        # PDB rising kicks VBN up and PD falling kicks VBP down, which starts
        # the reference without a start-up device
        _device("MI1", p, "PDB", "PD", "VDD", "VDD", 1.0, SWITCH_L, 1, "PD inverter", "clampp"),
        _device("MI2", n, "PDB", "PD", "VSS", "VSS", 0.5, SWITCH_L, 1, "PD inverter", "clampn"),
        _device("MK1", n, "VBN", "PD", "VSS", "VSS", 0.5, SWITCH_L, 1, "clamp", "clampn"),
        _capacitor("CK", "VBN", "PDB", KICK_PF, "reference kick"),
        _capacitor("CKP", "PD", "VBP", KICK_P_PF, "reference kick"),

        # VCM divider
        _device("MV1", p, "vt", "PD", "VDD", "VDD", 4.0, SWITCH_L, 1, "divider switch", "clampp"),
        _resistor("RV", "vt", "VCM", divider_units // 2, strip_l),
        _resistor("RW", "VCM", "VSS", divider_units // 2, strip_l),
        *[_capacitor(f"CV{index + 1}", "VCM", "VSS", target.vcm_pf / caps, "decoupling")
          for index in range(caps)],

        # one-shot: dl follows PD through an rppd string, so it rests high in
        # power-down without a current and falls with R C after the release;
        # no bias node that the OTAs load times it (doc/bias.rst)
        _resistor("RD", "PD", "dl", SHOT_UNITS, strip_l),
        _capacitor("CD", "dl", "VSS", SHOT_PF, "one-shot node"),
        # the ramp on dl is slow, so two more inverters sharpen the edge
        # that opens both fast-start switches at once (top on dlb, bottom on
        # RST), one gate delay apart
        *_inverter("MO1", "dl", "da", "one-shot restore"),
        *_inverter("MO2", "da", "db", "one-shot restore"),
        *_inverter("MO3", "db", "dlb", "one-shot restore"),
        *_inverter("MO4", "dlb", "RST", "reset output"),
    ]

    if fast_start:
        devices += [
            # fast divider: the top is a series pair, on only while PD is low
            # and dlb has not risen; the bottom follows RST and opens first
            _device("MFP1", p, "fm", "PD", "VDD", "VDD", FAST_TOP_W, SWITCH_L, 1, "fast-start switch", "fastp"),
            _device("MFP2", p, "ft", "dlb", "fm", "VDD", FAST_TOP_W, SWITCH_L, 1, "fast-start switch", "fastp"),
            _device("MFN", n, "fb", "RST", "VSS", "VSS", FAST_BOTTOM_W, SWITCH_L, 1, "fast-start switch", "fastn"),
            _resistor("RF", "ft", "VCM", fast_units // 2, strip_l),
            _resistor("RG", "VCM", "fb", fast_units // 2, strip_l),
        ]

    r_ref = ref_units * unit_ohm
    r_divider = divider_units * unit_ohm
    c_vcm = caps * mim_pf(mim_side(target.vcm_pf / caps)) * 1e-12
    predicted = {
        "devices": {"MR1": {"id_ua": point["diode_ua"]}, "MR2": {"id_ua": point["current_ua"]}},
        "reference_ua": point["current_ua"],
        "vbn_v": point["vbn_v"],
        "vbp_v": point["vbp_v"],
        "ratio": ratio,
        "reference_kohm": r_ref / 1e3,
        "divider_mohm": r_divider / 1e6,
        "vcm_pf": c_vcm * 1e12,
        "vcm_tau_us": r_divider / 4 * c_vcm * 1e6,
        "fast_tau_us": fast_units * unit_ohm / 4 * c_vcm * 1e6 if fast_start else None,
        # dl falls from VDD to the first inverter's threshold, about VDD / 2
        "shot_us": SHOT_UNITS * unit_ohm * mim_pf(mim_side(SHOT_PF)) * 1e-12 * math.log(2)
                   * 1e6,
        # both reference branches, both cascode legs and the divider
        "current_ua": (point["current_ua"] + point["diode_ua"] + leg_n + leg_p
                       + vdd / r_divider * 1e6),
    }
    return {
        "name": "bias",
        "ports": list(PORTS),
        "fast_start": fast_start,
        "unit_ua": unit,
        "unit_ohm": unit_ohm,
        "unit_l": strip_l,
        "reference_units": ref_units,
        "divider_units": divider_units,
        "fast_units": fast_units if fast_start else 0,
        "vcn_v": vcn_v,
        "vcp_v": vcp_v,
        "devices": devices,
        "predicted": predicted,
    }


def check(record, target):
    """Problems of a sized bias cell, as sentences."""
    found = []
    pred = record["predicted"]
    error = pred["devices"]["MR1"]["id_ua"] / record["unit_ua"] - 1
    if abs(error) > 0.05:
        found.append(f"reference {pred['devices']['MR1']['id_ua']:.3f} uA is {error:+.0%} "
                     f"off the unit")
    return found

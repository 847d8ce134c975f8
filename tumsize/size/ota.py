# ============================================================================
# ota.py  gm/ID sizing of the folded-cascode integrator OTA
# ============================================================================
import math

from .. import lut
from ..spec import SpecError

PORTS = ("VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VCM", "VBN", "VBP", "VCN", "VCP")

# ----------------------------------------------------------------------------
# Design constants
# ----------------------------------------------------------------------------
# Currents are counted in mirror units. Each input device carries 8 units,
# which is the slew current of one side.
UNITS_HALF      = 8        # input device, top source and sink
UNITS_TAIL      = 16
UNITS_CMFB_TAIL = 2        # each CMFB pair
TEMP            = 27.0
VFOLD           = 0.22     # sink drain, V above VSS
VSOURCE         = 0.30     # top source drain, V below VDD
TAIL_HEADROOM   = 0.45     # CMFB tail drain, V below VDD
GM_ID_MIRROR    = 10.0
GM_ID_INPUT     = 15.0
GM_ID_CASCODE_N = 17.0
GM_ID_CASCODE_P = 16.0
L_MIRROR_N      = 8.0
L_MIRROR_P      = 4.0
L_CONTROL_N     = 4.0
L_CASCODE_N     = 4.0
L_CASCODE_P     = 1.0
L_INPUT         = 1.0
MAX_FINGERS     = 32
MISMATCH_MARGIN = 0.08     # current spread of the mirror chain, about 3 sigma


class SizingError(SpecError):
    pass


# ----------------------------------------------------------------------------
# Table helpers
# ----------------------------------------------------------------------------
def _gm_id(table, finger, length, current, vds, vsb=0.0):
    point = table.at_current(finger, length, TEMP, vsb, vds, current / finger * 1e-6)
    return point["gm"] / point["id"], point


def pick_finger(table, length, current_per_finger, target, vds, vsb=0.0):
    """Finger width on the table grid whose gm/ID is nearest the target."""
    best = None
    for finger in table.fingers:
        try:
            ratio, _ = _gm_id(table, float(finger), length, current_per_finger, vds, vsb)
        except lut.LutError:
            continue
        score = abs(ratio - target)
        if best is None or score < best[0]:
            best = (score, float(finger))
    if best is None:
        raise SizingError(f"{table.device} L={length}: no finger width carries "
                          f"{current_per_finger:.3g} uA")
    return best[1]


def pick_fingers(table, length, current, target, vds, vsb=0.0, even=False, tolerance=1.0):
    """Fewest fingers whose gm/ID lies within the tolerance of the target."""
    candidates = []
    for finger in table.fingers:
        for count in range(2 if even else 1, MAX_FINGERS + 1, 2 if even else 1):
            try:
                ratio, _ = _gm_id(table, float(finger), length, current / count, vds, vsb)
            except lut.LutError:
                continue
            candidates.append((abs(ratio - target), count, -float(finger)))
    if not candidates:
        raise SizingError(f"{table.device} L={length}: no size carries {current:.3g} uA")
    close = [c for c in candidates if c[0] <= tolerance]
    chosen = min(close, key=lambda c: (c[1], c[2])) if close else min(candidates)
    return -chosen[2], chosen[1]


def mirrored(table, finger, copy_finger, length, current, copy_vds):
    """Current of one copy finger at the gate voltage of a composite reference.

    The reference of two branches of two fingers in series is read as one
    finger of twice the length carrying half the current, with its drain at
    its gate. A narrow finger carries a different current for each um than a
    wide one at the same VGS, so the copy is read from its own table column.
    """
    vgs = 0.5
    for _ in range(3):
        _, point = _gm_id(table, finger, 2 * length, current / 2, vgs)
        vgs = point["vgs"]
    copy = table.point(copy_finger, length, TEMP, 0.0, copy_vds, vgs)
    return copy["id"] * copy_finger * 1e6


def pick_diode(table, current, vgs_target, min_length):
    """Diode whose VGS at the given current is nearest the target."""
    best = None
    for length in table.lengths:
        if length < min_length:
            continue
        for finger in table.fingers:
            for count in range(1, 5):
                try:
                    point = table.at_current(float(finger), float(length), TEMP, 0.0,
                                             min(vgs_target, 3.3),
                                             current / count / finger * 1e-6)
                except lut.LutError:
                    continue
                score = (round(abs(point["vgs"] - vgs_target), 3), count)
                if best is None or score < best[0]:
                    best = (score, float(finger), float(length), count, point["vgs"])
    if best is None:
        raise SizingError(f"{table.device}: no diode carries {current:.3g} uA")
    return best[1:]


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
def _device(name, kind, drain, gate, source, bulk, finger, length, fingers, role, group):
    return {"name": name, "model": f"sg13_hv_{kind}mos", "d": drain, "g": gate,
            "s": source, "b": bulk, "wf": round(finger, 2), "l": round(length, 2),
            "ng": int(fingers), "w": round(finger * fingers, 2), "role": role,
            "group": group}


def _reference(name, kind, drain, gate, source, bulk, finger, length, role, group):
    """Mirror reference of two parallel branches of two unit fingers in series.

    It carries one unit, as one finger does, on four times the gate area, so
    its share of the current spread under mismatch is halved.
    """
    devices = []
    for branch in ("A", "B"):
        mid = f"{name.lower()}{branch.lower()}"
        devices.append(_device(f"{name}{branch}1", kind, drain, gate, mid, bulk, finger, length,
                               1, role, group))
        devices.append(_device(f"{name}{branch}2", kind, mid, gate, source, bulk, finger, length,
                               1, role, group))
    return devices


def common_unit(targets):
    """Mirror unit shared by every OTA: one eighth of the first stage's slew current."""
    first = min(targets, key=lambda target: target.stage)
    return first.slew_ua / UNITS_HALF


def families(unit, nmos, pmos, vdd):
    """Finger widths and cascode bias voltages of every OTA fed at this unit."""
    vcm = vdd / 2
    fam = {
        "unit": unit,
        "wf_n": pick_finger(nmos, L_MIRROR_N, unit, GM_ID_MIRROR, VFOLD),
        "wf_p": pick_finger(pmos, L_MIRROR_P, unit, GM_ID_MIRROR, VSOURCE),
        "wf_q": pick_finger(nmos, L_CONTROL_N, unit, GM_ID_MIRROR, VFOLD),
        "wf_cn": pick_finger(nmos, L_CASCODE_N, unit, GM_ID_CASCODE_N, vcm - VFOLD, VFOLD),
        "wf_cp": pick_finger(pmos, L_CASCODE_P, unit, GM_ID_CASCODE_P, vdd - VSOURCE - vcm,
                             VSOURCE),
    }
    _, cas_n = _gm_id(nmos, fam["wf_cn"], L_CASCODE_N, unit, vcm - VFOLD, VFOLD)
    _, cas_p = _gm_id(pmos, fam["wf_cp"], L_CASCODE_P, unit, vdd - VSOURCE - vcm, VSOURCE)
    fam["vcn"] = VFOLD + cas_n["vgs"]
    fam["vcp"] = vdd - VSOURCE - cas_p["vgs"]

    # half-current legs for the cascode bias voltages, each drain at the other bias
    fam["half_n"] = float(max((f for f in nmos.fingers if f <= fam["wf_n"] / 2 + 1e-9),
                              default=fam["wf_n"]))
    fam["half_p"] = float(max((f for f in pmos.fingers if f <= fam["wf_p"] / 2 + 1e-9),
                              default=fam["wf_p"]))
    fam["leg_n"] = mirrored(nmos, fam["wf_n"], fam["half_n"], L_MIRROR_N, unit, fam["vcp"])
    fam["leg_p"] = mirrored(pmos, fam["wf_p"], fam["half_p"], L_MIRROR_P, unit, vdd - fam["vcn"])

    # cascode bias diodes, fed by the half legs of the other polarity
    fam["diode_n"] = pick_diode(nmos, fam["leg_p"], fam["vcn"], L_MIRROR_N)
    fam["diode_p"] = pick_diode(pmos, fam["leg_n"], vdd - fam["vcp"], L_MIRROR_P)
    fam["fold_v"] = fam["diode_n"][3] - cas_n["vgs"]
    fam["source_v"] = fam["diode_p"][3] - cas_p["vgs"]
    return fam


def bias_network(fam, pmos_gate="VBP"):
    """Gate voltages of the OTAs from one unit fed into VBN.

    The vcn leg takes its gate from pmos_gate, so that the bias cell can drive
    it from its reference and the cascode loop cannot rest with no current.
    """
    n, p = "n", "p"
    wf_dn, l_dn, n_dn, _ = fam["diode_n"]
    wf_dp, l_dp, n_dp, _ = fam["diode_p"]
    return [
        *_reference("MB1", n, "r1", "VBN", "VSS", "VSS", fam["wf_n"], L_MIRROR_N, "reference", "nbias"),
        _device("MB1C", n, "VBN", "VCN", "r1", "VSS", fam["wf_cn"], L_CASCODE_N, 1, "reference cascode", "nbias"),
        *_reference("MB2", n, "r3", "VBN", "VSS", "VSS", fam["wf_n"], L_MIRROR_N, "vbp leg", "nbias"),
        _device("MB2C", n, "VBP", "VCN", "r3", "VSS", fam["wf_cn"], L_CASCODE_N, 1, "vbp leg cascode", "nbias"),
        _device("MB7", n, "VCP", "VBN", "VSS", "VSS", fam["half_n"], L_MIRROR_N, 1, "vcp leg", "nbias"),
        _device("MB4", n, "VCN", "VCN", "VSS", "VSS", wf_dn, l_dn, n_dn, "vcn diode", "nbias"),
        *_reference("MB3", p, "r2", "VBP", "VDD", "VDD", fam["wf_p"], L_MIRROR_P, "vbp diode", "pbias"),
        _device("MB3C", p, "VBP", "VCP", "r2", "VDD", fam["wf_cp"], L_CASCODE_P, 1, "vbp diode cascode", "pbias"),
        _device("MB5", p, "VCN", pmos_gate, "VDD", "VDD", fam["half_p"], L_MIRROR_P, 1, "vcn leg", "pbias"),
        _device("MB6", p, "VCP", "VCP", "VDD", "VDD", wf_dp, l_dp, n_dp, "vcp diode", "pbias"),
    ]


def size_ota(target, nmos, pmos, vdd, unit=None):
    """Size one OTA fed by the shared bias; return its record with predicted figures."""
    unit = target.slew_ua / UNITS_HALF if unit is None else unit
    half_units = max(2, round(target.slew_ua / unit))
    tail_units = 2 * half_units
    units_total = tail_units + 2 * half_units + 2 * UNITS_CMFB_TAIL
    vcm = vdd / 2
    fam = families(unit, nmos, pmos, vdd)
    wf_n, wf_p, wf_q, wf_cn, wf_cp = (fam[key] for key in ("wf_n", "wf_p", "wf_q", "wf_cn",
                                                           "wf_cp"))

    # input pair
    half = half_units * unit
    wf_in, n_in = pick_fingers(pmos, L_INPUT, half, GM_ID_INPUT, vcm - VFOLD - 0.3,
                               even=True)
    current_ua = units_total * unit
    if current_ua * (1 + MISMATCH_MARGIN) > target.budget_ua:
        raise SizingError(f"{target.name}: {current_ua:.2f} uA and its mismatch margin exceed "
                          f"the budget of {target.budget_ua} uA; lower slew_ua")

    # CMFB pairs: longest length that leaves the tail its headroom
    vsg_max = vdd - vcm - TAIL_HEADROOM
    l_pair = None
    for length in sorted(pmos.lengths):
        try:
            point = pmos.at_current(0.3, float(length), TEMP, 0.0, 1.0, unit / 0.3 * 1e-6)
        except lut.LutError:
            continue
        if point["vgs"] <= vsg_max:
            l_pair = float(length)
    if l_pair is None:
        raise SizingError(f"{target.name}: no CMFB pair length fits {vsg_max:.2f} V")

    # netlist
    n, p = "n", "p"
    devices = [
        _device("MT",   p, "rt",   "VBP",  "VDD",  "VDD",  wf_p,  L_MIRROR_P, tail_units, "tail", "ptop"),
        _device("MTC",  p, "tail", "VCP",  "rt",   "VDD",  wf_cp, L_CASCODE_P, tail_units, "tail cascode", "ptop"),
        _device("MP1",  p, "pn",   "VBP",  "VDD",  "VDD",  wf_p,  L_MIRROR_P, half_units, "top source", "ptop"),
        _device("MP2",  p, "pp",   "VBP",  "VDD",  "VDD",  wf_p,  L_MIRROR_P, half_units, "top source", "ptop"),
        _device("MCP1", p, "OUTN", "VCP",  "pn",   "VDD",  wf_cp, L_CASCODE_P, half_units, "top cascode", "ptop"),
        _device("MCP2", p, "OUTP", "VCP",  "pp",   "VDD",  wf_cp, L_CASCODE_P, half_units, "top cascode", "ptop"),
        _device("MFT1", p, "ta",   "VBP",  "VDD",  "VDD",  wf_p,  L_MIRROR_P, UNITS_CMFB_TAIL, "CMFB tail", "ptop"),
        _device("MFT2", p, "tb",   "VBP",  "VDD",  "VDD",  wf_p,  L_MIRROR_P, UNITS_CMFB_TAIL, "CMFB tail", "ptop"),
        _device("M1",   p, "fn",   "INP",  "tail", "tail", wf_in, L_INPUT, n_in, "input", "pair"),
        _device("M2",   p, "fp",   "INN",  "tail", "tail", wf_in, L_INPUT, n_in, "input", "pair"),
        _device("MD1",  p, "tail", "tail", "tail", "tail", wf_in, L_INPUT, 1, "dummy", "pair"),
        _device("MD2",  p, "tail", "tail", "tail", "tail", wf_in, L_INPUT, 1, "dummy", "pair"),
        _device("MF1",  p, "VSS",  "OUTP", "ta",   "ta",   0.3,   l_pair, 1, "CMFB pair", "cmfba"),
        _device("MF2",  p, "cmfb", "VCM",  "ta",   "ta",   0.3,   l_pair, 1, "CMFB pair", "cmfba"),
        _device("MF3",  p, "VSS",  "OUTN", "tb",   "tb",   0.3,   l_pair, 1, "CMFB pair", "cmfbb"),
        _device("MF4",  p, "cmfb", "VCM",  "tb",   "tb",   0.3,   l_pair, 1, "CMFB pair", "cmfbb"),
        _device("MS1",  n, "fn",   "VBN",  "VSS",  "VSS",  wf_n,  L_MIRROR_N, half_units, "sink", "nbot"),
        _device("MS2",  n, "fp",   "VBN",  "VSS",  "VSS",  wf_n,  L_MIRROR_N, half_units, "sink", "nbot"),
        _device("MQ1",  n, "fn",   "cmfb", "VSS",  "VSS",  wf_q,  L_CONTROL_N, half_units, "CMFB sink", "nbot"),
        _device("MQ2",  n, "fp",   "cmfb", "VSS",  "VSS",  wf_q,  L_CONTROL_N, half_units, "CMFB sink", "nbot"),
        _device("MFL",  n, "cr",   "cmfb", "VSS",  "VSS",  wf_q,  L_CONTROL_N, UNITS_CMFB_TAIL, "CMFB diode", "nbot"),
        _device("MFLC", n, "cmfb", "VCN",  "cr",   "VSS",  wf_cn, L_CASCODE_N, UNITS_CMFB_TAIL, "CMFB diode cascode", "nbot"),
        _device("MC1",  n, "OUTN", "VCN",  "fn",   "VSS",  wf_cn, L_CASCODE_N, half_units, "bottom cascode", "nbot"),
        _device("MC2",  n, "OUTP", "VCN",  "fp",   "VSS",  wf_cn, L_CASCODE_N, half_units, "bottom cascode", "nbot"),
    ]

    devices += own_load(target)
    prediction = predict(target, devices, nmos, pmos, unit, vdd, fam["fold_v"], fam["source_v"],
                         half_units)
    prediction["current_ua"] = current_ua
    return {
        "name": target.name,
        "ports": list(PORTS),
        "unit_ua": unit,
        "half_units": half_units,
        "vcn_v": fam["vcn"],
        "vcp_v": fam["vcp"],
        "vcn_diode_v": fam["diode_n"][3],
        "vcp_diode_v": vdd - fam["diode_p"][3],
        "fold_v": fam["fold_v"],
        "source_v": fam["source_v"],
        "load": {"ci_ff": target.ci_ff, "cs_ff": target.cs_ff, "load_ff": target.load_ff,
                 "parasitic_ff": target.parasitic_ff, "own_load_ff": target.own_load_ff},
        "devices": devices,
        "predicted": prediction,
    }


def own_load(target):
    """A cap_cmim from each output to VSS, part of the cell.

    While its integrator holds, an output sees only its feedback capacitor in
    series with a floating summing node, and the common-mode loop of the
    folded cascode rang there (plan, section 4.1); this load makes the output
    the loop's dominant pole whatever the modulator puts beside it.
    """
    if target.own_load_ff <= 0:
        return []
    from .bias import mim_side          # bias imports this module
    side = mim_side(target.own_load_ff / 1e3)
    return [{"name": name, "model": "cap_cmim", "plus": net, "minus": "VSS", "w": side,
             "l": side, "role": "own load", "group": "mim"}
            for name, net in (("CL1", "OUTP"), ("CL2", "OUTN"))]


# ----------------------------------------------------------------------------
# Prediction
# ----------------------------------------------------------------------------
def _small_signal(table, device, current_ua, vds, vsb):
    finger = device["wf"]
    _, point = _gm_id(table, finger, device["l"], current_ua / device["ng"], vds, vsb)
    width = device["w"]
    return {"gm": point["gm"] * width, "gds": point["gds"] * width,
            "cgg": point["cgg"] * width, "cdd": point["cdd"] * width, "vgs": point["vgs"]}


def _input_vds(pmos, device, current_ua, vdd, v_fold):
    """Source-drain voltage of an input device: tail above VCM by its VSG, drain at the fold."""
    vds = vdd / 2 - v_fold
    for _ in range(3):
        vgs = _small_signal(pmos, device, current_ua, vds, 0.0)["vgs"]
        vds = vdd / 2 + vgs - v_fold
    return vds


def _rout(target, devices, nmos, pmos, unit, vdd, vout, v_fold=VFOLD, v_source=VSOURCE,
          points=None, half_units=UNITS_HALF):
    """Output resistance of one side with that output at vout."""
    by_name = {d["name"]: d for d in devices}
    half = half_units * unit
    sink = _small_signal(nmos, by_name["MS1"], half, v_fold, 0.0)
    control = _small_signal(nmos, by_name["MQ1"], half, v_fold, 0.0)
    input_vds = _input_vds(pmos, by_name["M1"], half, vdd, v_fold)
    inp = _small_signal(pmos, by_name["M1"], half, input_vds, 0.0)
    cas_n = _small_signal(nmos, by_name["MC1"], half, max(vout - v_fold, 0.05), v_fold)
    source = _small_signal(pmos, by_name["MP1"], half, v_source, 0.0)
    cas_p = _small_signal(pmos, by_name["MCP1"], half, max(vdd - v_source - vout, 0.05), v_source)
    below = 1.0 / (sink["gds"] + control["gds"] + inp["gds"])
    above = 1.0 / source["gds"]
    r_down = (1 + cas_n["gm"] * (1.0 / cas_n["gds"])) * below + 1.0 / cas_n["gds"]
    r_up = (1 + cas_p["gm"] * (1.0 / cas_p["gds"])) * above + 1.0 / cas_p["gds"]
    if points is not None:
        used = {"M1": (inp, ("gm", "gds")), "MS1": (sink, ("gds",)),
                "MQ1": (control, ("gds",)), "MC1": (cas_n, ("gm", "gds")),
                "MP1": (source, ("gds",)), "MCP1": (cas_p, ("gm", "gds"))}
        for name, (point, quantities) in used.items():
            points[name] = {f"{quantity}_{'us' if quantity == 'gm' else 'ns'}":
                            point[quantity] * (1e6 if quantity == "gm" else 1e9)
                            for quantity in quantities}
    return 1.0 / (1.0 / r_down + 1.0 / r_up), inp


def predict(target, devices, nmos, pmos, unit, vdd, v_fold, v_source, half_units=UNITS_HALF):
    vcm = vdd / 2
    points = {}
    rout, inp = _rout(target, devices, nmos, pmos, unit, vdd, vcm, v_fold, v_source, points,
                      half_units)
    gm = inp["gm"]
    gain = gm * rout
    edges = [_rout(target, devices, nmos, pmos, unit, vdd, vcm + sign * target.swing_v,
                   v_fold, v_source, half_units=half_units)[0] for sign in (-1, 1)]
    gain_edge = gm * min(edges)

    ci = target.ci_ff * 1e-15
    cs = (target.cs_ff + target.parasitic_ff) * 1e-15 + inp["cgg"] / 2
    beta = ci / (ci + cs)
    c_eff = ((target.load_ff + target.own_load_ff + target.parasitic_ff) * 1e-15
             + (1 - beta) * ci)
    gbw = gm / (2 * math.pi * c_eff)
    tau = c_eff / (beta * gm)
    return {
        "gm_us": gm * 1e6,
        "gds_out_ns": 1e9 / rout,
        "gain_db": 20 * math.log10(gain),
        "gain_edge_db": 20 * math.log10(gain_edge),
        "gbw_mhz": gbw / 1e6,
        "beta": beta,
        "load_eff_ff": c_eff * 1e15,
        "tau_us": tau * 1e6,
        "slew_ua": half_units * unit,
        "devices": points,
    }


def check(record, target):
    """Problems of a sized OTA against its targets, as sentences."""
    found = []
    pred = record["predicted"]
    if pred["tau_us"] > target.tau_max_us:
        found.append(f"tau {pred['tau_us']:.3f} us exceeds {target.tau_max_us} us")
    if pred["gain_edge_db"] < target.gain_min_db:
        found.append(f"gain at +-{target.swing_v} V is {pred['gain_edge_db']:.1f} dB, "
                     f"below {target.gain_min_db} dB")
    return found

# ============================================================================
# comparator.py  StrongARM latch and SR latch from the gm/ID tables
# ============================================================================
import math

from .. import kit as kitmod
from .. import lut
from ..spec import SpecError

PORTS = ("VDD", "VSS", "INP", "INN", "CLK", "Q", "QB")

# ----------------------------------------------------------------------------
# Design constants
# ----------------------------------------------------------------------------
TEMP          = 27.0
LENGTH        = 1.0        # every device; shorter ones leave no room for three risers
FINGER_PAIR   = 1.0        # smallest pair: its channel charge kicks OTA2's outputs
FINGER_LATCH  = 2.0
FINGER_SMALL  = 1.0
MAX_PAIR      = 32
LENGTH_SKEW   = 4.0        # first inverters switch late, once the latch has decided
TAIL          = (FINGER_LATCH, 2, LENGTH)   # finger um, fingers, length um
COMPENSATION  = 0.65        # width of each compensation device over its input device's

# nets that the layout routes as mirror images, innermost first
PAIRS = (("dn", "dp"), ("on", "op"), ("a1", "b1"), ("a2", "b2"), ("INP", "INN"))


class SizingError(SpecError):
    pass


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
def _device(name, kind, drain, gate, source, bulk, finger, fingers, role, group,
            length=LENGTH):
    return {"name": name, "model": f"sg13_hv_{kind}mos", "d": drain, "g": gate,
            "s": source, "b": bulk, "wf": round(finger, 2), "l": float(length),
            "ng": int(fingers), "w": round(finger * fingers, 2), "role": role,
            "group": group}


def netlist(pair_fingers, tail=(FINGER_PAIR, 1, LENGTH)):
    """StrongARM latch, two inverters on each output and a NAND SR latch.

    As the strobe rises, each input device takes the charge of its channel
    from its input, and gives it back at the reset; on OTA2's outputs, held by
    Ci2, that moved their common mode by 0.8 V (doc/comparator.rst). MK1 and
    MK2 carry a channel on the same inputs while the strobe is low: their
    source and drain are the strobe itself, so they give their charge back
    as the input devices take theirs, and take it again at the reset. They
    are narrower than the input devices, since they switch with the strobe's
    edge while the input channels form only as the tail and drains fall; the
    ratio left the least kick on the extracted layout (doc/comparator.rst).
    They stand at the ends of the pair's row in place of dummies.

    The inverters give both latch outputs the same load whatever the SR
    latch holds. A latch on the outputs themselves loads them by its state,
    and a single inverter still passes the state back through its Miller
    capacitance while the outputs regenerate; both gave the comparator a
    memory of its last decision.
    """
    n, p = "n", "p"
    fp, fl, fs = FINGER_PAIR, FINGER_LATCH, FINGER_SMALL
    fk = round(COMPENSATION * fp * pair_fingers, 2)
    return [
        _device("M1",   n, "dn",  "INP", "tail", "VSS", fp, pair_fingers, "input", "pair"),
        _device("M2",   n, "dp",  "INN", "tail", "VSS", fp, pair_fingers, "input", "pair"),
        _device("MK1",  n, "CLK", "INP", "CLK",  "VSS", fk, 1, "kick compensation", "pair"),
        _device("MK2",  n, "CLK", "INN", "CLK",  "VSS", fk, 1, "kick compensation", "pair"),
        _device("M3",   n, "on",  "op",  "dn",   "VSS", fl, 1, "latch", "ntail"),
        _device("M0",   n, "tail", "CLK", "VSS", "VSS", tail[0], tail[1], "tail", "ntail",
                tail[2]),
        _device("M4",   n, "op",  "on",  "dp",   "VSS", fl, 1, "latch", "ntail"),
        _device("M9",   p, "dn",  "CLK", "VDD",  "VDD", fs, 1, "reset", "platch"),
        _device("M7",   p, "on",  "CLK", "VDD",  "VDD", fs, 1, "reset", "platch"),
        _device("M5",   p, "on",  "op",  "VDD",  "VDD", fl, 1, "latch", "platch"),
        _device("M6",   p, "op",  "on",  "VDD",  "VDD", fl, 1, "latch", "platch"),
        _device("M8",   p, "op",  "CLK", "VDD",  "VDD", fs, 1, "reset", "platch"),
        _device("M10",  p, "dp",  "CLK", "VDD",  "VDD", fs, 1, "reset", "platch"),
        _device("MQN2", n, "nq",  "QB",  "VSS",  "VSS", fs, 1, "SR latch", "srn"),
        _device("MQN1", n, "Q",   "a2",  "nq",   "VSS", fs, 1, "SR latch", "srn"),
        _device("MAN2", n, "a2",  "a1",  "VSS",  "VSS", fs, 1, "buffer", "srn"),
        _device("MAN1", n, "a1",  "on",  "VSS",  "VSS", fs, 1, "buffer", "srn"),
        _device("MBN1", n, "b1",  "op",  "VSS",  "VSS", fs, 1, "buffer", "srn"),
        _device("MBN2", n, "b2",  "b1",  "VSS",  "VSS", fs, 1, "buffer", "srn"),
        _device("MRN1", n, "QB",  "b2",  "nqb",  "VSS", fs, 1, "SR latch", "srn"),
        _device("MRN2", n, "nqb", "Q",   "VSS",  "VSS", fs, 1, "SR latch", "srn"),
        _device("MQP2", p, "Q",   "QB",  "VDD",  "VDD", fs, 1, "SR latch", "srp"),
        _device("MQP1", p, "Q",   "a2",  "VDD",  "VDD", fs, 1, "SR latch", "srp"),
        _device("MAP2", p, "a2",  "a1",  "VDD",  "VDD", fs, 1, "buffer", "srp"),
        _device("MAP1", p, "a1",  "on",  "VDD",  "VDD", fs, 1, "buffer", "srp", LENGTH_SKEW),
        _device("MBP1", p, "b1",  "op",  "VDD",  "VDD", fs, 1, "buffer", "srp", LENGTH_SKEW),
        _device("MBP2", p, "b2",  "b1",  "VDD",  "VDD", fs, 1, "buffer", "srp"),
        _device("MRP1", p, "QB",  "b2",  "VDD",  "VDD", fs, 1, "SR latch", "srp"),
        _device("MRP2", p, "QB",  "Q",   "VDD",  "VDD", fs, 1, "SR latch", "srp"),
    ]


# ----------------------------------------------------------------------------
# Balanced point
# ----------------------------------------------------------------------------
def _vgs(table, device, current, vsb, vds=None):
    """VGS that carries the current; a diode (vds None) has its drain at its gate."""
    guess = 0.8 if vds is None else vds
    for _ in range(4):
        point = table.at_current(device["wf"], device["l"], TEMP, vsb,
                                 guess if vds is None else vds, current / device["w"])
        if vds is not None:
            return point
        guess = point["vgs"]
    return point


def balanced(devices, nmos, pmos, vdd, vcm):
    """Operating point with both inputs at vcm and the strobe high.

    The latch then sits at its metastable point: each side carries half of
    the tail current through the input device, the NMOS and the PMOS of the
    cross-coupled pair, which both act as diodes.
    """
    by_name = {d["name"]: d for d in devices}
    pair, cross_n, cross_p, tail = by_name["M1"], by_name["M3"], by_name["M5"], by_name["M0"]

    def side(current):
        p5 = _vgs(pmos, cross_p, current, 0.0)
        v_out = vdd - p5["vgs"]
        v_node = 0.3
        for _ in range(6):
            p3 = _vgs(nmos, cross_n, current, max(v_node, 0.0))
            v_node = v_out - p3["vgs"]

        # the pair may sit in triode here, so its source is found by bisection
        low, high = 0.0, max(min(v_node, vcm) - 1e-3, 0.0)
        for _ in range(50):
            middle = (low + high) / 2
            point = nmos.point(pair["wf"], pair["l"], TEMP, middle, v_node - middle,
                               vcm - middle)
            if point["id"] * pair["w"] > current:
                low = middle
            else:
                high = middle
        v_tail = (low + high) / 2
        p1 = nmos.point(pair["wf"], pair["l"], TEMP, v_tail, v_node - v_tail, vcm - v_tail)
        if abs(p1["id"] * pair["w"] / current - 1) > 1e-3:
            v_tail = -1.0
        return {"out": v_out, "node": v_node, "tail": v_tail, "pair": p1, "cross_n": p3,
                "cross_p": p5}

    def excess(current):
        state = side(current)
        if state["tail"] <= 0.0:
            return -1.0, state
        point = nmos.point(tail["wf"], tail["l"], TEMP, 0.0, state["tail"], vdd)
        return point["id"] * tail["w"] - 2 * current, state

    low, high = 1e-8, 1e-3
    state = None
    for _ in range(60):
        middle = math.sqrt(low * high)
        try:
            value, state = excess(middle)
        except lut.LutError:
            value = -1.0
        if value > 0:
            low = middle
        else:
            high = middle
    if state is None or high / low > 1.001:
        raise SizingError("no balanced operating point of the comparator on the tables")
    current = math.sqrt(low * high)
    return current, side(current)


def integration(devices, nmos, vdd, vcm):
    """Pair current as the strobe rises, with both drains still at VDD."""
    by_name = {d["name"]: d for d in devices}
    pair, tail = by_name["M1"], by_name["M0"]

    def pair_current(v_tail):
        point = nmos.point(pair["wf"], pair["l"], TEMP, v_tail, vdd - v_tail, vcm - v_tail)
        return point["id"] * pair["w"], point

    low, high = 0.0, vcm - 0.05
    for _ in range(50):
        middle = (low + high) / 2
        through_tail = nmos.point(tail["wf"], tail["l"], TEMP, 0.0, middle, vdd)["id"] * tail["w"]
        if through_tail > 2 * pair_current(middle)[0]:
            high = middle
        else:
            low = middle
    v_tail = (low + high) / 2
    current, point = pair_current(v_tail)
    if current <= 0 or high - low > 1e-6:
        raise SizingError("the comparator pair carries no current as integration starts")
    return {"tail": v_tail, "current": current, "pair": point}


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------
def pair_fingers(target, finger=FINGER_PAIR):
    """Even finger count whose threshold spread leaves sigmas inside the offset limit."""
    avt = kitmod.threshold_mismatch("sg13_hv_nmos") * 1e3
    area = 2 * (target.sigmas * avt / target.offset_mv) ** 2
    count = max(2, 2 * math.ceil(area / (finger * LENGTH) / 2))
    if count > MAX_PAIR:
        raise SizingError(f"an offset of {target.offset_mv} mV asks for {count} pair fingers")
    return count, avt


def size_comparator(target, nmos, pmos, vdd):
    if target is None:
        raise SizingError("the design inputs have no [comparator] table")
    vcm = vdd / 2
    count, avt = pair_fingers(target)

    # tail: twice the pair's width at the latch's length, strong enough to pull the
    # tail node down within the strobe's edge, so that the input channels form as
    # the compensation devices give their charge back
    devices = netlist(count, TAIL)
    try:
        start = integration(devices, nmos, vdd, vcm)
    except lut.LutError as err:
        raise SizingError(f"comparator: {err}") from err
    try:
        current, state = balanced(devices, nmos, pmos, vdd, vcm)
    except lut.LutError as err:
        raise SizingError(f"comparator: {err}") from err

    prediction = predict(devices, state, start, nmos, pmos, target, avt, vdd)
    return {
        "name": "comparator",
        "ports": list(PORTS),
        "pairs": [list(pair) for pair in PAIRS],
        "devices": devices,
        "balanced": {"current_ua": current * 1e6, "out_v": state["out"],
                     "node_v": state["node"], "tail_v": state["tail"]},
        "integration": {"current_ua": start["current"] * 1e6, "tail_v": start["tail"],
                        "gm_id_pair": start["pair"]["gm"] / start["pair"]["id"]},
        "predicted": prediction,
    }


def predict(devices, state, start, nmos, pmos, target, avt, vdd):
    """Balanced point of the pair for the prediction check, and the decision time.

    The drains fall by about a threshold at the integration current before
    the latch takes over, and the imbalance that the pair builds meanwhile
    then grows with the latch's time constant at that current.
    """
    by_name = {d["name"]: d for d in devices}
    pair = state["pair"]
    width = {name: by_name[name]["w"] for name in ("M1", "M3", "M5", "MAN1", "MAP1", "M7")}
    current = start["current"]
    cross_n = nmos.at_current(by_name["M3"]["wf"], by_name["M3"]["l"], TEMP, 0.0, vdd / 2,
                              current / width["M3"])
    cross_p = pmos.at_current(by_name["M5"]["wf"], by_name["M5"]["l"], TEMP, 0.0, vdd / 2,
                              current / width["M5"])
    gm_latch = cross_n["gm"] * width["M3"] + cross_p["gm"] * width["M5"]

    # output node: both latch drains, the opposite latch gates, an inverter and a reset
    load = (cross_n["cdd"] * width["M3"] + cross_p["cdd"] * width["M5"]
            + cross_n["cgg"] * width["M3"] + cross_p["cgg"] * width["M5"]
            + cross_n["cgg"] * width["MAN1"] + cross_p["cgg"] * width["MAP1"]
            + cross_p["cdd"] * width["M7"])
    drain = start["pair"]["cdd"] * width["M1"] + cross_n["cgg"] * width["M3"]
    threshold = cross_n["vth"]
    integrate = drain * threshold / current
    tau = load / gm_latch
    gm_id = start["pair"]["gm"] / start["pair"]["id"]
    imbalance = target.input_mv * 1e-3 * gm_id * threshold
    decision = integrate + tau * math.log(vdd / 2 / imbalance)
    area = by_name["M1"]["w"] * by_name["M1"]["l"]
    return {
        "devices": {"M1": {"gm_us": pair["gm"] * width["M1"] * 1e6,
                           "gds_ns": pair["gds"] * width["M1"] * 1e9}},
        "current_ua": 2e6 * state["pair"]["id"] * width["M1"],
        "gm_id_pair": gm_id,
        "integrate_ns": integrate * 1e9,
        "tau_ns": tau * 1e9,
        "decision_ns": decision * 1e9,
        "offset_sigma_mv": avt * math.sqrt(2 / area),
    }


def check(record, target):
    found = []
    pred = record["predicted"]
    if pred["decision_ns"] > target.decision_ns:
        found.append(f"decision in {pred['decision_ns']:.1f} ns exceeds {target.decision_ns} ns")
    if pred["offset_sigma_mv"] * target.sigmas > target.offset_mv:
        found.append(f"offset spread {pred['offset_sigma_mv']:.2f} mV times {target.sigmas:g} "
                     f"exceeds {target.offset_mv} mV")
    return found

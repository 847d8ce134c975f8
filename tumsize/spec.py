# ============================================================================
# spec.py  design inputs and the locked limits
# ============================================================================
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path


class SpecError(Exception):
    pass


@dataclass(frozen=True)
class OtaTarget:
    name: str
    stage: int
    slew_ua: float
    budget_ua: float
    swing_v: float
    gain_min_db: float
    tau_max_us: float
    load_ff: float
    parasitic_ff: float
    ci_ff: float            # feedback capacitor
    cs_ff: float            # capacitors switched onto the summing node
    own_load_ff: float = 0.0  # cap_cmim on each output inside the cell


@dataclass(frozen=True)
class ComparatorTarget:
    decision_ns: float      # strobe to latch output, at input_mv
    input_mv: float         # differential input beyond the offset
    offset_mv: float        # input offset in every mismatch sample
    idd_decided_na: float   # supply current once decided
    sigmas: float           # offset limit over the input pair's spread


@dataclass(frozen=True)
class BiasTarget:
    vcm_mohm: float         # VCM divider, both halves
    vcm_pf: float           # VCM decoupling
    fast_ratio: int         # fast-start divider, a fraction of the VCM divider
    unit_ohm: float         # rppd unit of every resistor


@dataclass(frozen=True)
class SwitchTarget:
    tau_max_ns: float       # on-resistance times capacitor, every switch and corner


@dataclass(frozen=True)
class ClockTarget:
    lead_ns: float          # early phase ahead of its delayed phase, fastest corner
    gap_ns: float           # slow stage of each non-overlap gap, fastest corner


@dataclass(frozen=True)
class Design:
    path: Path
    name: str
    order: int
    bits: int
    osr: int
    fs_hz: float
    band_hz: float
    input_dbfs: float
    vdd: float
    temp_c: tuple
    kit: str
    devices: tuple
    capacitors: dict
    otas: dict
    limits: dict
    comparator: ComparatorTarget = None
    bias: BiasTarget = None
    switches: SwitchTarget = None
    clockgen: ClockTarget = None


# ----------------------------------------------------------------------------
# Field readers
# ----------------------------------------------------------------------------
def _number(table, key, where, low=None, high=None, integer=False):
    if key not in table:
        raise SpecError(f"{where}: missing {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(f"{where}: {key} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise SpecError(f"{where}: {key} is not finite")
    if integer and value != int(value):
        raise SpecError(f"{where}: {key} must be a whole number")
    if low is not None and value < low:
        raise SpecError(f"{where}: {key} = {value} is below {low}")
    if high is not None and value > high:
        raise SpecError(f"{where}: {key} = {value} is above {high}")
    return int(value) if integer else float(value)


def _table(data, key, path):
    where = f"{path} [{key}]"
    if not isinstance(data[key], dict):
        raise SpecError(f"{where}: must be a table")
    return data[key], where


def _read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"no such file {path}")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as err:
        raise SpecError(f"{path}: {err}") from err


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------
def read_limits(path):
    data = _read_toml(path)
    rows = {}
    for row in data.get("spec", []):
        if "name" not in row or "figure" not in row:
            raise SpecError(f"{path}: a spec row lacks name or figure")
        rows[row["name"]] = row
    if not rows:
        raise SpecError(f"{path}: no spec rows")
    return rows


def limit(limits, name, bound):
    row = limits.get(name)
    if row is None or bound not in row:
        raise SpecError(f"the limits file has no {bound} for {name}")
    return float(row[bound])


# ----------------------------------------------------------------------------
# Design inputs
# ----------------------------------------------------------------------------
def read_design(path):
    path = Path(path)
    data = _read_toml(path)
    for section in ("converter", "capacitors", "ota"):
        if section not in data:
            raise SpecError(f"{path}: missing [{section}]")
    if "limits" not in data:
        raise SpecError(f"{path}: missing limits")
    limits = read_limits((path.parent / data["limits"]).resolve())

    conv, where = data["converter"], f"{path} [converter]"
    order = _number(conv, "order", where, 1, 2, integer=True)
    bits = _number(conv, "bits", where, 1, 1, integer=True)
    osr = _number(conv, "osr", where, 8, 4096, integer=True)
    fs_hz = _number(conv, "fs_hz", where, 1e3, 1e8)
    band_hz = _number(conv, "band_hz", where, 1.0)
    if abs(fs_hz / (2 * osr) - band_hz) > 1e-6 * band_hz:
        raise SpecError(f"{where}: band_hz {band_hz} is not fs_hz / (2 osr) = {fs_hz / (2 * osr)}")
    input_dbfs = _number(conv, "input_dbfs", where, -40, 0)
    vdd = _number(conv, "vdd", where, 1.0, 3.6)
    temps = conv.get("temp_c")
    if (not isinstance(temps, list) or len(temps) != 2
            or not all(isinstance(t, (int, float)) and not isinstance(t, bool) for t in temps)
            or temps[0] >= temps[1]):
        raise SpecError(f"{where}: temp_c must be [low, high]")
    kit = conv.get("kit")
    if not isinstance(kit, str):
        raise SpecError(f"{where}: kit must be a name")
    devices = conv.get("devices")
    if not isinstance(devices, list) or not devices:
        raise SpecError(f"{where}: devices must be a list")

    caps_table, where = data["capacitors"], f"{path} [capacitors]"
    caps = {"unit_ff": _number(caps_table, "unit_ff", where, 1, 1000)}
    for key in ("cs1", "ci1", "cs2", "ci2", "cd2"):
        caps[key] = _number(caps_table, key, where, 1, 256, integer=True)

    unit = caps["unit_ff"]
    feedback = {1: (caps["ci1"] * unit, caps["cs1"] * unit),
                2: (caps["ci2"] * unit, (caps["cs2"] + caps["cd2"]) * unit)}
    otas = {}
    for name, table in data["ota"].items():
        where = f"{path} [ota.{name}]"
        if not isinstance(table, dict):
            raise SpecError(f"{where}: must be a table")
        stage = _number(table, "stage", where, 1, order, integer=True)
        ci_ff, cs_ff = feedback[stage]
        otas[name] = OtaTarget(
            name=name, stage=stage,
            slew_ua=_number(table, "slew_ua", where, 0.05, 100),
            budget_ua=_number(table, "budget_ua", where, 0.1, 1000),
            swing_v=_number(table, "swing_v", where, 0.1, vdd / 2),
            gain_min_db=_number(table, "gain_min_db", where, 20, 140),
            tau_max_us=_number(table, "tau_max_us", where, 1e-4, 100),
            load_ff=_number(table, "load_ff", where, 0, 1e5),
            parasitic_ff=_number(table, "parasitic_ff", where, 0, 1e5),
            own_load_ff=(_number(table, "own_load_ff", where, 0, 1e4)
                         if "own_load_ff" in table else 0.0),
            ci_ff=ci_ff, cs_ff=cs_ff)
    if not otas:
        raise SpecError(f"{path}: no [ota.NAME] table")

    comparator = None
    if "comparator" in data:
        table, where = _table(data, "comparator", path)
        comparator = ComparatorTarget(
            decision_ns=_number(table, "decision_ns", where, 1, 1e4),
            input_mv=_number(table, "input_mv", where, 0.01, 100),
            offset_mv=_number(table, "offset_mv", where, 0.1, 500),
            idd_decided_na=_number(table, "idd_decided_na", where, 0.01, 1e6),
            sigmas=_number(table, "sigmas", where, 1, 20))

    bias = None
    if "bias" in data:
        table, where = _table(data, "bias", path)
        bias = BiasTarget(
            vcm_mohm=_number(table, "vcm_mohm", where, 0.01, 100),
            vcm_pf=_number(table, "vcm_pf", where, 0.1, 100),
            fast_ratio=_number(table, "fast_ratio", where, 2, 100, integer=True),
            unit_ohm=_number(table, "unit_ohm", where, 1e3, 1e6))
        units = bias.vcm_mohm * 1e6 / bias.unit_ohm
        if abs(units - round(units)) > 1e-6 or round(units) % (2 * bias.fast_ratio):
            raise SpecError(f"{where}: the VCM divider is not an even number of units "
                            f"that the fast ratio divides")

    switches = None
    if "switches" in data:
        table, where = _table(data, "switches", path)
        switches = SwitchTarget(tau_max_ns=_number(table, "tau_max_ns", where, 0.1, 1e4))

    clockgen = None
    if "clockgen" in data:
        table, where = _table(data, "clockgen", path)
        clockgen = ClockTarget(lead_ns=_number(table, "lead_ns", where, 0.1, 1e3),
                               gap_ns=_number(table, "gap_ns", where, 1, 1e4))
        if clockgen.gap_ns + clockgen.lead_ns >= 0.5e9 / fs_hz:
            raise SpecError(f"{where}: lead and gap leave no phase at {fs_hz:g} Hz")

    return Design(path=path, name=str(conv.get("name", "mod2")), order=order, bits=bits,
                  osr=osr, fs_hz=fs_hz, band_hz=band_hz, input_dbfs=input_dbfs, vdd=vdd,
                  temp_c=tuple(temps), kit=kit, devices=tuple(devices), capacitors=caps,
                  otas=otas, limits=limits, comparator=comparator, bias=bias,
                  switches=switches, clockgen=clockgen)

# ============================================================================
# plan.py  loop coefficients, capacitors, budgets and planted faults
# ============================================================================
import json
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import loop as loopmod
from . import spectrum
from .spec import SpecError, limit

# ----------------------------------------------------------------------------
# Planning constants
# ----------------------------------------------------------------------------
SIGNAL_BINS    = {4096: 5, 16384: 21}
SEEDS          = tuple(range(1, 9))
LOUD_DBFS      = -3.0
SETTLE_ERROR   = 3e-4           # 0.03 % at the end of an integration phase
NONOVERLAP     = 100e-9
EDGE_TIME      = 0.1e-6         # early phases and switch turn-on
SLEW_TIME      = 0.5e-6         # share of the phase given to slewing
OTA_NOISE      = 2.0            # OTA and switch resistance double the kT/C
THERMAL_MARGIN = 10.0           # dB of thermal noise below the stretch SNDR
CI1_RANGE      = range(4, 33)
CS2_RANGE      = range(1, 9)
CI2_RANGE      = range(2, 17)
FAULT_SHRINK   = 4
FAULT_POINTS   = 4096

# planted faults: capacitor shrunk, limits row, bound and the figure held to it;
# the SNDR fault counts as caught only if every seed falls below the row
FAULTS = {
    "small_feedback_cap":       ("ci1", "sndr_typ_db", "min", "sndr_max_db"),
    "small_feedback_cap_swing": ("ci2", "swing_v",     "max", "differential_peak_v"),
}
BOUND_WORDS = {"min": "at least", "max": "at most"}


class PlanError(SpecError):
    pass


@dataclass(frozen=True)
class Units:
    cs1: int
    ci1: int
    cs2: int
    ci2: int
    cd2: int

    @property
    def k1(self):
        return self.cs1 / self.ci1

    @property
    def k2(self):
        return self.cs2 / self.ci2

    @property
    def g(self):
        return self.cd2 / self.ci2 / self.k2

    @property
    def total(self):
        return self.cs1 + self.ci1 + self.cs2 + self.ci2 + self.cd2


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------
def row_limit(limits, name, bound):
    """A bound of the locked limits, which must be a finite number."""
    row = limits.get(name)
    if row is not None and not isinstance(row, dict):
        raise SpecError(f"the limits row {name} is not a table")
    raw = (row or {}).get(bound)
    if raw is not None and (isinstance(raw, bool) or not isinstance(raw, (int, float))
                            or not math.isfinite(raw)):
        raise SpecError(f"the {bound} of {name} in the limits file is {raw!r}, not a number")
    return limit(limits, name, bound)


def past_limit(figure, bound, value):
    """Whether a figure fails a min or a max row; a figure on the limit meets it."""
    if bound == "min":
        return figure < value
    if bound == "max":
        return figure > value
    raise SpecError(f"a limit is a min or a max, not {bound!r}")


# ----------------------------------------------------------------------------
# Swing rule
# ----------------------------------------------------------------------------
def normalised_peaks(design, dbfs, samples=4096, seeds=SEEDS):
    """Peaks of each output with k1 = k2 = 1 and g = 2, largest over the seeds.

    With g = 2 k1 the bits do not depend on k1 and k2, so the first integrator
    scales with k1 and the second with k1 k2."""
    unit = 1e-12
    model = loopmod.Loop(first=loopmod.Stage(cs=unit, ci=unit),
                         second=loopmod.Stage(cs=unit, ci=unit, cd=2 * unit),
                         vdd=design.vdd, fs=design.fs_hz, noise=False)
    u = loopmod.tone(samples, SIGNAL_BINS[samples], dbfs, design.vdd)
    result = loopmod.simulate(model, u, seeds=seeds[:1])
    return float(result.peak(1).max()), float(result.peak(2).max())


def swing_violations(units, peaks, swing_max, linear_max):
    """The sentences by which a coefficient set breaks the swing rule."""
    (p1_quiet, p2_quiet), (p1_loud, p2_loud) = peaks
    found = []
    for stage, quiet, loud in ((1, p1_quiet * units.k1, p1_loud * units.k1),
                               (2, p2_quiet * units.k1 * units.k2,
                                p2_loud * units.k1 * units.k2)):
        if quiet > swing_max:
            found.append(f"integrator {stage} peaks at {quiet:.2f} V, above {swing_max:.2f} V")
        if loud > linear_max:
            found.append(f"integrator {stage} peaks at {loud:.2f} V at {LOUD_DBFS:g} dBFS, "
                         f"above the OTA range of {linear_max:.2f} V")
    return found


def candidates(cs1):
    for ci1 in CI1_RANGE:
        for cs2 in CS2_RANGE:
            for ci2 in CI2_RANGE:
                cd2 = 2 * cs1 * cs2 / ci1
                if cd2 >= 1 and abs(cd2 - round(cd2)) < 1e-9:
                    yield Units(cs1, ci1, cs2, ci2, int(round(cd2)))


def pick_units(design, peaks, swing_max, linear_max):
    caps = design.capacitors
    given = Units(caps["cs1"], caps["ci1"], caps["cs2"], caps["ci2"], caps["cd2"])
    if abs(given.g - 2 * given.k1) > 1e-9:
        raise PlanError(f"the given capacitors make g = {given.g:.4f}, not 2 k1 = "
                        f"{2 * given.k1:.4f}")
    if not swing_violations(given, peaks, swing_max, linear_max):
        return given, "the given capacitors meet the swing rule"
    good = [c for c in candidates(given.cs1) if not swing_violations(c, peaks, swing_max,
                                                                       linear_max)]
    if not good:
        raise PlanError("no capacitor ratio with Cs1 = "
                        f"{given.cs1} units meets the swing rule: "
                        + "; ".join(swing_violations(given, peaks, swing_max, linear_max)))
    chosen = min(good, key=lambda c: (c.total, -c.k1))
    return chosen, ("the given capacitors break the swing rule ("
                    + "; ".join(swing_violations(given, peaks, swing_max, linear_max))
                    + "), so the smallest set that meets it is used")


# ----------------------------------------------------------------------------
# Budgets
# ----------------------------------------------------------------------------
def integration_time(design):
    return 1 / (2 * design.fs_hz) - NONOVERLAP - EDGE_TIME


def ota_targets(design, units, steps):
    """Required gm, GBW, slew current and load of each integrator's OTA."""
    unit = design.capacitors["unit_ff"] * 1e-15
    tau = integration_time(design) / math.log(1 / SETTLE_ERROR)
    targets = {}
    for name, ota in design.otas.items():
        if ota.stage == 1:
            ci, cs, cd = units.ci1 * unit, units.cs1 * unit, 0.0
        else:
            ci, cs, cd = units.ci2 * unit, units.cs2 * unit, units.cd2 * unit
        cp = ota.parasitic_ff * 1e-15
        beta = ci / (ci + cs + cd + cp)
        load = ota.load_ff * 1e-15 + cp + (1 - beta) * ci
        gm = load / (beta * tau)
        step = steps[ota.stage - 1] / 2
        slew_current = (load + beta * ci) * step / SLEW_TIME
        targets[name] = {"stage": ota.stage, "beta": beta, "load_ff": load * 1e15,
                         "tau_us": tau * 1e6, "gm_us": gm * 1e6,
                         "gbw_mhz": gm / (2 * math.pi * load) / 1e6,
                         "largest_step_v": step, "slew_ua": slew_current * 1e6}
    return targets


def noise_budget(design, units, sqnr_db):
    unit = design.capacitors["unit_ff"] * 1e-15
    signal = (design.vdd * 10 ** (design.input_dbfs / 20)) ** 2 / 2
    kt = loopmod.BOLTZMANN * (max(design.temp_c) + 273.15)
    ktc = 4 * kt / (units.cs1 * unit) / design.osr
    ota = ktc * (OTA_NOISE - 1)
    quantisation = signal / 10 ** (sqnr_db / 10)
    total = ktc + ota + quantisation
    return {"signal_v2": signal, "ktc_v2": ktc, "ota_v2": ota, "quantisation_v2": quantisation,
            "total_v2": total, "snr_db": 10 * math.log10(signal / total)}


def least_cs1(design):
    """Sampling capacitor that keeps thermal noise the margin below the stretch SNDR, F."""
    signal = (design.vdd * 10 ** (design.input_dbfs / 20)) ** 2 / 2
    target = row_limit(design.limits, "sndr_stretch_db", "min") + THERMAL_MARGIN
    kt = loopmod.BOLTZMANN * (max(design.temp_c) + 273.15)
    return 4 * OTA_NOISE * kt / (design.osr * signal * 10 ** (-target / 10))


def model(design, units, **stage_options):
    unit = design.capacitors["unit_ff"] * 1e-15
    return loopmod.Loop(
        first=loopmod.Stage(cs=units.cs1 * unit, ci=units.ci1 * unit,
                            **stage_options.get("first", {})),
        second=loopmod.Stage(cs=units.cs2 * unit, ci=units.ci2 * unit, cd=units.cd2 * unit,
                             **stage_options.get("second", {})),
        vdd=design.vdd, fs=design.fs_hz, settle_time=integration_time(design),
        temp_c=max(design.temp_c))


def sndr_of(result, samples, osr):
    bits = result.bits[:, -samples:]
    return np.array([spectrum.sndr(row, SIGNAL_BINS[samples], osr).sndr_db for row in bits])


# ----------------------------------------------------------------------------
# Planted faults
# ----------------------------------------------------------------------------
def fault_limits(design):
    return {name: row_limit(design.limits, row, bound)
            for name, (_, row, bound, _) in FAULTS.items()}


def planted_faults(design, units, linear, held):
    """Each planted capacitor fault in the loop model, without and with the OTA limit."""
    unit_ff = design.capacitors["unit_ff"]
    limited = {"first": {"limit": linear[1]},
               "second": {"limit": linear.get(2, min(linear.values()))}}
    u = loopmod.tone(FAULT_POINTS, SIGNAL_BINS[FAULT_POINTS], design.input_dbfs, design.vdd)
    faults = {}
    for name, (capacitor, row, bound, figure) in FAULTS.items():
        small = replace(units, **{capacitor: getattr(units, capacitor) / FAULT_SHRINK})
        free = loopmod.simulate(model(design, small), u, seeds=SEEDS)
        clipped = loopmod.simulate(model(design, small, **limited), u, seeds=SEEDS)
        sndr = sndr_of(clipped, FAULT_POINTS, design.osr)
        peaks = {f"integrator{stage}": {"asked": float(free.peak(stage).max()),
                                        "reached": float(clipped.peak(stage).max())}
                 for stage in (1, 2)}
        entry = {
            "capacitor":           capacitor,
            "capacitor_ff":        getattr(small, capacitor) * unit_ff,
            "shrink":              FAULT_SHRINK,
            "peaks_v":             peaks,
            "differential_peak_v": 2 * max(p["reached"] for p in peaks.values()),
            "sndr_mean_db":        float(sndr.mean()),
            "sndr_min_db":         float(sndr.min()),
            "sndr_max_db":         float(sndr.max()),
            "seeds":               len(SEEDS),
            "points":              FAULT_POINTS,
            "row":                 row,
            "bound":               bound,
            "limit":               held[name],
            "figure":              figure,
        }
        entry["caught"] = bool(past_limit(entry[figure], bound, held[name]))
        faults[name] = entry
    return faults


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------
def make_plan(design, sizing=None):
    swing_max = row_limit(design.limits, "swing_v", "max") / 2
    held = fault_limits(design)
    linear = {ota.stage: ota.swing_v for ota in design.otas.values()}
    linear_max = min(linear.values())
    peaks = (normalised_peaks(design, design.input_dbfs), normalised_peaks(design, LOUD_DBFS))
    units, reason = pick_units(design, peaks, swing_max, linear_max)
    cs1_least = least_cs1(design)
    unit_f = design.capacitors["unit_ff"] * 1e-15
    if units.cs1 * unit_f < cs1_least:
        raise PlanError(f"Cs1 of {units.cs1 * unit_f * 1e15:g} fF is below the "
                        f"{cs1_least * 1e15:.1f} fF that kT/C noise needs")

    # swings and steps of the chosen loop, with kT/C noise
    ideal = model(design, units)
    swings = {}
    steps = [0.0, 0.0]
    for dbfs in (design.input_dbfs, LOUD_DBFS):
        u = loopmod.tone(4096, SIGNAL_BINS[4096], dbfs, design.vdd)
        result = loopmod.simulate(ideal, u, seeds=SEEDS)
        swings[dbfs] = (float(result.peak(1).max()), float(result.peak(2).max()))
        steps[0] = max(steps[0], float(np.abs(np.diff(result.y1, axis=1)).max()))
        steps[1] = max(steps[1], float(np.abs(np.diff(result.y2, axis=1)).max()))

    # SQNR of the ideal loop at both lengths
    sqnr = {}
    for samples in (4096, 16384):
        u = loopmod.tone(samples, SIGNAL_BINS[samples], design.input_dbfs, design.vdd)
        quiet = loopmod.simulate(replace(ideal, noise=False), u, seeds=SEEDS[:1])
        noisy = loopmod.simulate(ideal, u, seeds=SEEDS)
        values = sndr_of(noisy, samples, design.osr)
        sqnr[samples] = {"noiseless_db": float(sndr_of(quiet, samples, design.osr)[0]),
                         "mean_db": float(values.mean()), "std_db": float(values.std()),
                         "seeds": len(SEEDS)}

    targets = ota_targets(design, units, steps)
    plan = {
        "generator": "tumsize plan",
        "design": str(design.path),
        "coefficients": {"k1": units.k1, "k2": units.k2, "g": units.g,
                         "units": units.__dict__, "unit_ff": design.capacitors["unit_ff"],
                         "reason": reason},
        "capacitors_ff": {key: value * design.capacitors["unit_ff"]
                          for key, value in units.__dict__.items()},
        "cs1_least_ff": cs1_least * 1e15,
        "swing_rule": {"swing_max_v": swing_max, "linear_max_v": linear_max},
        "swings_v": {f"{dbfs:g}": {"integrator1": s[0], "integrator2": s[1]}
                     for dbfs, s in swings.items()},
        "sqnr": {str(k): v for k, v in sqnr.items()},
        "noise": noise_budget(design, units, sqnr[4096]["noiseless_db"]),
        "settling": {"integration_us": integration_time(design) * 1e6,
                     "error": SETTLE_ERROR,
                     "time_constants": math.log(1 / SETTLE_ERROR)},
        "ota": targets,
        "faults": planted_faults(design, units, linear, held),
    }
    plan["agreement"] = agreement(design, targets, sizing)
    if design.comparator is not None:
        plan["comparator"] = comparator_plan(design, ideal)
    return plan


def comparator_plan(design, ideal):
    """Comparator targets, with the SNDR that the loop keeps at the offset limit."""
    target = design.comparator
    u = loopmod.tone(4096, SIGNAL_BINS[4096], design.input_dbfs, design.vdd)
    clean = sndr_of(loopmod.simulate(ideal, u, seeds=SEEDS), 4096, design.osr)
    shifted = replace(ideal, offset=target.offset_mv * 1e-3)
    offset = sndr_of(loopmod.simulate(shifted, u, seeds=SEEDS), 4096, design.osr)
    return {"decision_ns": target.decision_ns, "input_mv": target.input_mv,
            "offset_mv": target.offset_mv, "idd_decided_na": target.idd_decided_na,
            "sndr_mean_db": float(clean.mean()), "sndr_mean_at_offset_db": float(offset.mean()),
            "seeds": len(SEEDS)}


def agreement(design, targets, sizing):
    """Each planned OTA target against what the OTA was sized for.

    Without a sizing record the design inputs stand in: the time constant and
    the slew current that the OTA is sized to."""
    rows = []
    for name, target in targets.items():
        spec = design.otas[name]
        sized = (sizing or {}).get("ota", {}).get(name)
        if sized:
            predicted = sized["predicted"]
            rows += [(name, "load_ff", target["load_ff"], predicted["load_eff_ff"], "near"),
                     (name, "tau_us", target["tau_us"], predicted["tau_us"], "below"),
                     (name, "gm_us", target["gm_us"], predicted["gm_us"], "above"),
                     (name, "gbw_mhz", target["gbw_mhz"], predicted["gbw_mhz"], "above"),
                     (name, "slew_ua", target["slew_ua"], predicted["slew_ua"], "above")]
        else:
            rows += [(name, "tau_us", target["tau_us"], spec.tau_max_us, "below"),
                     (name, "slew_ua", target["slew_ua"], spec.slew_ua, "above")]
    result = []
    for name, key, planned, sized, sense in rows:
        if sense == "near":
            agrees = abs(sized - planned) <= 0.1 * planned
        elif sense == "below":
            agrees = sized <= planned
        else:
            agrees = sized >= planned
        result.append({"ota": name, "figure": key, "planned": planned, "sized": sized,
                       "sense": sense, "agrees": bool(agrees),
                       "difference_pct": 100 * (sized - planned) / planned})
    return result


def write(plan, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / "plan.json"
    path.write_text(json.dumps(plan, indent=1, sort_keys=True) + "\n")
    return path


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def _table(title, header, rows):
    widths = [max(len(str(r[i])) for r in [header] + rows) for i in range(len(header))]
    lines = [title, "  ".join(str(h).ljust(w) for h, w in zip(header, widths))]
    lines += ["  ".join(str(c).rjust(w) for c, w in zip(row, widths)) for row in rows]
    return "\n".join(lines)


def report(plan):
    c = plan["coefficients"]
    u = c["units"]
    caps = plan["capacitors_ff"]
    parts = [_table("Coefficients", ("coefficient", "ratio", "value", "units"), [
        ("k1", "Cs1/Ci1", f"{c['k1']:.4f}", f"{u['cs1']}/{u['ci1']}"),
        ("k2", "Cs2/Ci2", f"{c['k2']:.4f}", f"{u['cs2']}/{u['ci2']}"),
        ("g k2", "Cd2/Ci2", f"{c['g'] * c['k2']:.4f}", f"{u['cd2']}/{u['ci2']}")]),
        f"  {c['reason']}"]
    parts.append(_table("Capacitors", ("capacitor", "fF"),
                        [(k, f"{v:g}") for k, v in caps.items()]))
    parts.append(f"  kT/C asks for Cs1 of at least {plan['cs1_least_ff']:.1f} fF "
                 f"(thermal noise {THERMAL_MARGIN:g} dB below the stretch SNDR at the top "
                 f"temperature)")
    rule = plan["swing_rule"]
    parts.append(_table(
        f"Peak of each output (rule: {rule['swing_max_v']:.2f} V at the input level, "
        f"{rule['linear_max_v']:.2f} V at {LOUD_DBFS:g} dBFS)",
        ("input dBFS", "integrator 1 V", "integrator 2 V"),
        [(k, f"{v['integrator1']:.3f}", f"{v['integrator2']:.3f}")
         for k, v in plan["swings_v"].items()]))
    parts.append(_table("OTA targets", ("OTA", "beta", "load fF", "tau us", "gm uS", "GBW MHz",
                                        "step V", "slew uA"),
                        [(n, f"{t['beta']:.3f}", f"{t['load_ff']:.0f}", f"{t['tau_us']:.3f}",
                          f"{t['gm_us']:.2f}", f"{t['gbw_mhz']:.2f}",
                          f"{t['largest_step_v']:.3f}", f"{t['slew_ua']:.2f}")
                         for n, t in plan["ota"].items()]))
    parts.append(_table("Planned against sized", ("OTA", "figure", "planned", "sized",
                                                  "sized must be", "difference %", "agrees"),
                        [(a["ota"], a["figure"], f"{a['planned']:.3f}", f"{a['sized']:.3f}",
                          {"near": "within 10 %", "below": "at most", "above": "at least"}
                          [a["sense"]], f"{a['difference_pct']:+.1f}",
                          "yes" if a["agrees"] else "NO")
                         for a in plan["agreement"]]))
    n = plan["noise"]
    parts.append(_table("Noise in the band", ("source", "V^2", "dB below signal"), [
        (name, f"{n[key]:.3g}", f"{10 * math.log10(n['signal_v2'] / n[key]):.1f}")
        for name, key in (("kT/C", "ktc_v2"), ("OTA and switches", "ota_v2"),
                          ("quantisation", "quantisation_v2"), ("total", "total_v2"))]))
    s = plan["settling"]
    parts.append(f"Settling: {s['integration_us']:.2f} us of integration, "
                 f"{s['time_constants']:.1f} time constants for an error of "
                 f"{100 * s['error']:.2f} %")
    parts.append(_table("SQNR of the ideal loop", ("points", "no noise dB", "mean dB", "std dB",
                                                   "seeds"),
                        [(k, f"{v['noiseless_db']:.1f}", f"{v['mean_db']:.1f}",
                          f"{v['std_db']:.2f}", v["seeds"]) for k, v in plan["sqnr"].items()]))
    if "comparator" in plan:
        c = plan["comparator"]
        parts.append(_table("Comparator targets", ("figure", "target"), [
            ("decision with 1 mV beyond the offset", f"at most {c['decision_ns']:g} ns"),
            ("input offset, every mismatch sample", f"at most {c['offset_mv']:g} mV"),
            ("supply current once decided", f"at most {c['idd_decided_na']:g} nA"),
            ("alternating inputs of 1 mV beyond the offset", "every one decided")]))
        parts.append(f"  at an offset of {c['offset_mv']:g} mV the loop model reads "
                     f"{c['sndr_mean_at_offset_db']:.1f} dB SNDR, against "
                     f"{c['sndr_mean_db']:.1f} dB without it (mean of {c['seeds']} seeds)")
    parts.append(fault_report(plan["faults"]))
    return "\n\n".join(parts)


def fault_report(faults):
    rows = []
    for name, f in faults.items():
        p1, p2 = f["peaks_v"]["integrator1"], f["peaks_v"]["integrator2"]
        rows.append((name, f"{f['capacitor'].capitalize()} {f['capacitor_ff']:g} fF",
                     f"{p1['asked']:.2f} / {p1['reached']:.2f}",
                     f"{p2['asked']:.2f} / {p2['reached']:.2f}",
                     f"{f['differential_peak_v']:.2f}", f"{f['sndr_mean_db']:.1f}",
                     f"{f['sndr_min_db']:.1f}", f"{f['sndr_max_db']:.1f}",
                     f"{f['row']} {BOUND_WORDS[f['bound']]} {f['limit']:g}",
                     "yes" if f["caught"] else "NO"))
    some = next(iter(faults.values()))
    lines = [_table(f"Planted capacitor faults ({some['shrink']}-fold smaller, {some['seeds']} "
                    f"seeds of {some['points']} points)",
                    ("fault", "shrunk", "int 1 asked / reached V", "int 2 asked / reached V",
                     "differential V", "SNDR mean dB", "SNDR least dB", "SNDR most dB", "row",
                     "past the row"),
                    rows),
             "  peaks are asked without the OTA output limit and reached with it; "
             "SNDR is with the limit"]
    for name, f in faults.items():
        if not f["caught"]:
            lines.append(f"  {name} is NOT past {f['row']}: the model reads {f['figure']} "
                         f"{f[f['figure']]:.2f} against {BOUND_WORDS[f['bound']]} "
                         f"{f['limit']:g}, so no transistor run is spent on it")
    return "\n".join(lines)

# ============================================================================
# sndr.py  bitstream and integrator peaks of the sndr bench
# ============================================================================
import math
import os
import re
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import deck as deckmod
from . import kit as kitmod
from . import spectrum
from . import steps
from .startup import StartupError, read_trace

TRACE          = "sndr_trace.txt"
POINTS_A_CLOCK = 8
BIT_POINT      = 7             # late in phase 2, where DOUT is valid
SETTLED_POINT  = 4             # late in phase 1, where both integrators hold
LENGTH         = 4096
SIGNAL_BIN     = 5
OSR            = 128
VDD            = 3.3
COLUMNS        = ("dout", "xdut.o1p", "xdut.o1n", "xdut.o2p", "xdut.o2n")
CELLS          = ("mod2", "bias", "ota1", "ota2", "comparator", "clockgen", "switches1",
                  "switches2", "capacitors1", "capacitors2")
STOP           = re.compile(r"^(let stop = \S+ \* )(\d+)(\.5)$", re.M)
STOPPED        = re.compile(r"Timestep too small; time = (\S+), timestep = \S+: "
                            r"trouble with node \"([^\"]+)\"")
CLOCK_S        = 3.90625e-6
RELEASE_CLOCKS = 0.5           # PD falls half a clock after the start
RUN_TIMEOUT    = 8 * 3600
SEED           = 1             # of the kT/C sources, so that every run repeats


FIGURES = ("sndr_db", "snr_db", "thd_db", "peak1_v", "peak2_v", "excursion1_v", "excursion2_v",
           "ones_pct")
TRACE_FIGURES = tuple(name for name in FIGURES if not name.startswith("excursion"))


class SndrError(Exception):
    pass


@dataclass
class Result:
    sndr_db: float
    snr_db: float
    thd_db: float
    peak1_v: float
    peak2_v: float
    excursion1_v: float
    excursion2_v: float
    ones_pct: float


# ----------------------------------------------------------------------------
# Trace
# ----------------------------------------------------------------------------
def read(path):
    """Columns of the linearised trace, checked for an even time step."""
    try:
        columns = read_trace(path, required=COLUMNS)
    except StartupError as err:
        raise SndrError(str(err)) from err
    time = np.asarray(columns["time"])
    steps = np.diff(time)
    if steps.size == 0 or np.ptp(steps) > 1e-3 * steps.mean():
        raise SndrError(f"{path}: the trace is not linearised to one time step")
    return {name: np.asarray(values) for name, values in columns.items()}


def measure(columns, length=LENGTH, signal_bin=SIGNAL_BIN, osr=OSR, vdd=VDD):
    """SNDR of the last `length` bits and the peaks of both integrators over them."""
    time = columns["time"]
    clock = (time[1] - time[0]) * POINTS_A_CLOCK
    if time[0] > 1e-12 * clock:
        raise SndrError("the trace does not start at zero")
    cycles = (time.size - BIT_POINT - 1) // POINTS_A_CLOCK + 1
    if cycles < length:
        raise SndrError(f"the trace holds {cycles} clocks, fewer than {length}")
    first = cycles - length
    dout = columns["dout"][first * POINTS_A_CLOCK + BIT_POINT::POINTS_A_CLOCK][:length]
    undecided = np.count_nonzero(np.abs(dout - vdd / 2) < 0.4 * vdd)
    if undecided:
        raise SndrError(f"DOUT lies between the logic levels in {undecided} clocks")
    bits = np.where(dout > vdd / 2, 1.0, -1.0)

    # settled peaks late in phase 1, and the largest excursion at any point
    window = slice(first * POINTS_A_CLOCK, None)
    settled = slice(first * POINTS_A_CLOCK + SETTLED_POINT, None, POINTS_A_CLOCK)
    differential = {stage: columns[f"xdut.o{stage}p"] - columns[f"xdut.o{stage}n"]
                    for stage in (1, 2)}
    peaks = {stage: float(np.max(np.abs(values[settled][:length])))
             for stage, values in differential.items()}
    excursions = {stage: float(np.max(np.abs(values[window])))
                  for stage, values in differential.items()}
    try:
        found = spectrum.sndr(bits, signal_bin, osr, length=length)
    except spectrum.SpectrumError as err:
        raise SndrError(f"bitstream: {err}") from err
    return Result(sndr_db=found.sndr_db, snr_db=found.snr_db, thd_db=found.thd_db,
                  peak1_v=peaks[1], peak2_v=peaks[2], excursion1_v=excursions[1],
                  excursion2_v=excursions[2],
                  ones_pct=100 * float(np.count_nonzero(bits > 0)) / length)


# ----------------------------------------------------------------------------
# One run with its cost
# ----------------------------------------------------------------------------
def shortened(text, cycles):
    """The deck with its run cut to the given number of clocks after the release."""
    found = STOP.findall(text)
    if len(found) != 1:
        raise SndrError("the deck has no single 'let stop = PERIOD * CLOCKS.5' line")
    if cycles is None:
        return text, int(found[0][1])
    if cycles < 1:
        raise SndrError(f"{cycles} clocks is not a run")
    return STOP.sub(lambda match: f"{match.group(1)}{cycles}{match.group(3)}", text), cycles


EXCURSION = re.compile(r"^excursion([12])_v = (\S*)\s*$", re.M)


def excursions(log_text):
    """Each integrator's largest differential excursion from the accepted time points,
    {1: V, 2: V}, as the bench prints it before it linearises the trace."""
    found = {}
    for match in EXCURSION.finditer(log_text):
        stage = int(match.group(1))
        try:
            value = float(match.group(2))
        except ValueError as err:
            raise SndrError(f"excursion{stage}_v is not a number: {match.group(2)!r}") from err
        if not math.isfinite(value) or value < 0:
            raise SndrError(f"excursion{stage}_v of {value} is not an excursion")
        if stage in found:
            raise SndrError(f"the log prints excursion{stage}_v twice")
        found[stage] = value
    missing = [f"excursion{stage}_v" for stage in (1, 2) if stage not in found]
    if missing:
        raise SndrError(f"the log has no {', '.join(missing)}")
    return found


def with_excursions(result, log_text):
    """The result with the excursions of the accepted time points, which hold at
    least those of the linearised trace."""
    found = excursions(log_text)
    for stage in (1, 2):
        traced = getattr(result, f"excursion{stage}_v")
        if found[stage] < traced * (1 - 1e-6):
            raise SndrError(f"excursion{stage}_v of the accepted points ({found[stage]:.4f} V) "
                            f"lies below the linearised trace's ({traced:.4f} V)")
    return replace(result, excursion1_v=found[1], excursion2_v=found[2])


def cost(log_text):
    """Accepted time points, Newton iterations and CPU seconds that ngspice reports."""
    figures = {}
    for key, pattern in (("points", r"Accepted timepoints\s*=\s*(\d+)"),
                         ("iterations", r"Transient iterations\s*=\s*(\d+)"),
                         ("timepoints", r"Transient timepoints\s*=\s*(\d+)"),
                         ("cpu_s", r"Total analysis time \(seconds\)\s*=\s*(\S+)")):
        found = re.search(pattern, log_text)
        if not found:
            raise SndrError(f"the log has no {key} count")
        figures[key] = float(found.group(1)) if key == "cpu_s" else int(found.group(1))
    if figures["timepoints"] == 0:
        raise SndrError("the log reports no transient time point")
    return figures


def stopped(log_text):
    """(time in s, node) where ngspice gave up on a time step, or None."""
    found = STOPPED.search(log_text)
    if found is None:
        return None
    try:
        return float(found.group(1)), found.group(2)
    except ValueError as err:
        raise SndrError(f"cannot read the stop time {found.group(1)!r}") from err


def clocks_done(stop_s, clock_s=CLOCK_S):
    """Whole clocks after the release up to a stop time."""
    return max(0, math.floor(stop_s / clock_s - RELEASE_CLOCKS))


def _ngspice(deck_text, folder):
    """One ngspice run of a deck in its own folder; a stop on the time step is no error here."""
    folder = kitmod.prepare_run_dir(folder)
    (folder / "run.sp").write_text(deck_text)
    try:
        return kitmod.run_ngspice(folder / "run.sp", folder, timeout=RUN_TIMEOUT)
    except kitmod.KitError as err:
        path = folder / "run.log"
        log = path.read_text() if path.is_file() else ""
        if stopped(log) is None:
            raise SndrError(str(err)) from err
        return log


def plan(text, cells, corner, out, vdd=VDD, pre_step=None):
    """Breakpoint windows over the logic's edges, from a short run at a small step.

    The run ends in SndrError where the pre-run stops or finds no repeating edge.
    """
    nodes = steps.watched_nodes([Path(path).read_text() for path in cells])
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    bench = out / "bench.sp"
    pre = steps.pre_deck(text, nodes, CLOCK_S, max_step=pre_step or steps.PRE_MAX_STEP)
    bench.write_text(steps.planned(pre, f".option seed={SEED}\n"))
    log = _ngspice(deckmod.bench_deck(bench, cells, corner), out)
    stop = stopped(log)
    if stop is not None:
        raise SndrError(f"the pre-run stopped at {stop[0] * 1e6:.3f} us (node {stop[1]})")
    try:
        columns = steps.read(out / steps.TRACE, nodes)
        found = steps.edges(columns, vdd)
        repeating, once = steps.windows(found, CLOCK_S, steps.PERIODIC_FROM * CLOCK_S)
        spanned = steps.decisions(found, CLOCK_S, steps.PERIODIC_FROM * CLOCK_S)
        sources, count, first = steps.sources(repeating, once, CLOCK_S, spanned=spanned)
    except steps.StepsError as err:
        raise SndrError(f"pre-run: {err}") from err
    lines = [f"{start * 1e9:10.3f} {end * 1e9:10.3f} edges" for start, end in repeating]
    lines += [f"{start * 1e9:10.3f} {end * 1e9:10.3f} decision" for start, end in spanned]
    (out / "windows.txt").write_text("repeating windows, ns within the clock\n" +
                                      "\n".join(lines) + "\n")
    return sources, {"pre_cpu_s": cost(log)["cpu_s"], "breakpoints_a_cycle": count,
                     "first_breakpoints": first,
                     "window_ns": sum(end - start for start, end in repeating) * 1e9,
                     "span_ns": sum(end - start for start, end in spanned) * 1e9}


def run(bench, cells, corner, out, cycles=None, windows=True, max_step=None, pre_step=None):
    """Run the sndr deck once on the given netlists and measure it.

    With windows, a pre-run places breakpoints over the edges of the logic first. A run
    that stops is reported with the clocks it completed and the node that ngspice named,
    and has no SNDR.
    """
    text, cycles = shortened(Path(bench).read_text(), cycles)
    if max_step is not None:
        try:
            text = steps.with_max_step(text, max_step)
        except steps.StepsError as err:
            raise SndrError(str(err)) from err
    out = kitmod.prepare_run_dir(out)
    planned = {"pre_cpu_s": 0.0, "breakpoints_a_cycle": 0, "first_breakpoints": 0,
               "window_ns": 0.0, "span_ns": 0.0}
    if windows:
        sources, planned = plan(text, cells, corner, out / "pre", pre_step=pre_step)
        text = steps.planned(text, sources)
    text = steps.planned(text, f".option seed={SEED}\n")
    local = out / "bench.sp"
    local.write_text(text)
    start = time.monotonic()
    log = _ngspice(deckmod.bench_deck(local, cells, corner), out)
    wall = time.monotonic() - start
    found = cost(log)
    stop = stopped(log)
    done = cycles if stop is None else min(cycles, clocks_done(stop[0]))
    per = max(done, 1)
    report = {"corner": corner["name"], "cycles": cycles, "done": done, "wall_s": wall, **found,
              **planned, "stop_s": stop[0] if stop else None, "node": stop[1] if stop else None,
              "points_a_cycle": found["points"] / per,
              "iterations_a_point": found["iterations"] / found["timepoints"],
              "seconds_a_cycle": (found["cpu_s"] + planned["pre_cpu_s"]) / per, "result": None}
    if stop is None and cycles >= LENGTH:
        report["result"] = with_excursions(measure(read(out / TRACE)), log)
    return report


def report(found):
    lines = [f"corner {found['corner']}: {found['done']} of {found['cycles']} clocks, "
             f"{found['cpu_s']:.0f} CPU s ({found['wall_s']:.0f} s wall) after a pre-run of "
             f"{found['pre_cpu_s']:.0f} CPU s, {found['window_ns']:.0f} ns of edge windows and {found['span_ns']:.0f} ns of "
             f"decision window a clock with "
             f"{found['breakpoints_a_cycle']} breakpoints, "
             f"{found['seconds_a_cycle']:.3f} CPU s a clock, {found['points_a_cycle']:.0f} "
             f"accepted points a clock, {found['iterations_a_point']:.2f} Newton iterations "
             f"a point"]
    if found["node"] is not None:
        lines.append(f"STOPPED at {found['stop_s'] * 1e6:.3f} us: timestep too small at node "
                     f"{found['node']}")
    result = found["result"]
    if result is None:
        lines.append(f"no SNDR: {found['done']} clocks completed, {LENGTH} needed")
    else:
        lines += [f"{name} = {getattr(result, name):.4f}"
                  for name in FIGURES]
    return "\n".join(lines)


def main(argv=None):
    """The figures of the linearised trace; the deck prints the excursions itself."""
    argv = list(sys.argv[1:] if argv is None else argv)
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = measure(read(folder / TRACE))
    except SndrError as err:
        print(f"sndr: error: {err}", file=sys.stderr)
        return 1
    for name in TRACE_FIGURES:
        value = getattr(result, name)
        if not math.isfinite(value):
            print(f"sndr: error: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

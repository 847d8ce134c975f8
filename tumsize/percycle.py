# ============================================================================
# percycle.py  per-cycle comparison of two forced-sequence runs
# ============================================================================
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

COLUMNS   = ("cycle", "vin_v", "dac", "o1_v", "o2_v")
BOUND     = 1e-4               # of full scale, in every cycle
VDD       = 3.3                # differential full scale of the input
RATIOS    = {"cs1_ci1": 2 / 16, "cs2_ci2": 4 / 8, "cd2_ci2": 1 / 8}


class PerCycleError(Exception):
    pass


@dataclass
class Comparison:
    worst1_v: float            # largest difference of the first integrator's residual
    cycle1: int
    worst2_v: float
    cycle2: int
    bound_v: float
    cycles: int

    @property
    def passed(self):
        return self.worst1_v <= self.bound_v and self.worst2_v <= self.bound_v


# ----------------------------------------------------------------------------
# Trace
# ----------------------------------------------------------------------------
def read(path):
    """Rows of one run: cycle, differential input, forced DAC sign, o1 and o2.

    Each row holds the input sampled in that cycle's phase 1, the DAC sign used
    in its phase 2, and both differential outputs at the end of the cycle.
    """
    path = Path(path)
    if not path.is_file():
        raise PerCycleError(f"no trace {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0].split()) != COLUMNS:
        raise PerCycleError(f"{path}: the first line is not '{' '.join(COLUMNS)}'")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(COLUMNS):
            raise PerCycleError(f"{path}:{number}: {len(words)} columns, {len(COLUMNS)} expected")
        try:
            values = [float(word) for word in words]
        except ValueError as err:
            raise PerCycleError(f"{path}:{number}: {err}") from err
        if not all(math.isfinite(value) for value in values):
            raise PerCycleError(f"{path}:{number}: a value is not finite")
        if values[2] not in (-1.0, 1.0):
            raise PerCycleError(f"{path}:{number}: DAC sign {words[2]} is neither 1 nor -1")
        rows.append(values)
    if len(rows) < 2:
        raise PerCycleError(f"{path}: {len(rows)} cycles, at least 2 needed")
    cycles = [int(row[0]) for row in rows]
    if cycles != list(range(cycles[0], cycles[0] + len(rows))):
        raise PerCycleError(f"{path}: the cycles are not consecutive")
    return rows


# ----------------------------------------------------------------------------
# Residuals
# ----------------------------------------------------------------------------
def residuals(rows, ratios=RATIOS, vdd=VDD):
    """Each cycle's step of o1 and o2 less the step that the plan's ratios give."""
    first, second = [], []
    for before, now in zip(rows, rows[1:]):
        _, vin, dac, o1, o2 = now
        step1 = o1 - before[3]
        step2 = o2 - before[4]
        first.append(step1 - ratios["cs1_ci1"] * (vin - dac * vdd))
        second.append(step2 - ratios["cs2_ci2"] * before[3] + ratios["cd2_ci2"] * dac * vdd)
    return first, second


def compare(candidate, reference, ratios=RATIOS, vdd=VDD, bound=BOUND):
    """Largest per-cycle difference of the residuals of two runs of one sequence."""
    if len(candidate) != len(reference):
        raise PerCycleError(f"{len(candidate)} cycles against {len(reference)}")
    if [row[2] for row in candidate] != [row[2] for row in reference]:
        raise PerCycleError("the two runs do not share one forced DAC sequence")
    found = []
    for ours, theirs in zip(residuals(candidate, ratios, vdd), residuals(reference, ratios, vdd)):
        differences = [abs(a - b) for a, b in zip(ours, theirs)]
        index = max(range(len(differences)), key=differences.__getitem__)
        found += [differences[index], int(candidate[index + 1][0])]
    return Comparison(found[0], found[1], found[2], found[3], bound * vdd, len(candidate) - 1)


# ----------------------------------------------------------------------------
# Forced runs of the mod2 schematic
# ----------------------------------------------------------------------------
REFERENCE_STEP = "5n"
# At a 1 ns pre-run step the forced deck stopped (tt, 31.5 us).
FORCED_PRE_STEP = "0.5n"
CLK_FALL       = 1 / 16 + 1 / 2  # of a clock, as the sndr bench's CLK source
DECISION_S     = 10e-9           # from CLK falling to the forced Q, about the latch's delay
EDGE_S         = 1e-9
SETTLE_CYCLES  = 4               # reset and release before the first compared cycle
COMPARATOR     = re.compile(r"^(x\S*)\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+\S+\s+(\S+)\s+(\S+)\s+"
                                r"comparator\s*$", re.M | re.I)
FREE           = ("qfree", "qbfree")  # the kept comparator's outputs in a forced run


def sequence(columns, points=8, bit_point=7, vdd=VDD):
    """The bit of each clock of a closed-loop sndr trace, read where DOUT is valid."""
    dout = np.asarray(columns["dout"])[bit_point::points]
    if dout.size < 2:
        raise PerCycleError(f"the trace holds {dout.size} clocks")
    undecided = np.count_nonzero(np.abs(dout - vdd / 2) < 0.4 * vdd)
    if undecided:
        raise PerCycleError(f"DOUT lies between the logic levels in {undecided} clocks")
    return [1 if value > vdd / 2 else 0 for value in dout]


def forced(text, bits, clock, vdd=VDD):
    """The top cell with its comparator's decision replaced by sources that play `bits`.

    The comparator stays in place, strobed as in the closed loop, so that the second
    integrator keeps its load and its kickback; its outputs go to nodes of their own
    (QFREE, QBFREE), and the sources drive Q and QB.
    """
    found = COMPARATOR.findall(text)
    if len(found) != 1:
        raise PerCycleError(f"the top cell holds {len(found)} comparator instances, not one")
    _, _, ground, q, qb = found[0]
    levels = {q: [0.0], qb: [vdd]}
    points = {q: ["0 0"], qb: [f"0 {vdd}"]}
    for cycle, bit in enumerate(bits):
        high = vdd if bit else 0.0
        if high == levels[q][-1]:
            continue
        start = cycle * clock + CLK_FALL * clock + DECISION_S
        for node, level in ((q, high), (qb, vdd - high)):
            points[node] += [f"{start:.6e} {levels[node][-1]:g}",
                             f"{start + EDGE_S:.6e} {level:g}"]
            levels[node].append(level)
    sources = (f"vqforced {q} {ground} pwl({' '.join(points[q])})\n"
               f"vqbforced {qb} {ground} pwl({' '.join(points[qb])})")

    def kept(match):
        line, at = match.group(0), match.start()
        (q_from, q_to), (qb_from, qb_to) = match.span(4), match.span(5)
        return (line[:q_from - at] + FREE[0] + line[q_to - at:qb_from - at] + FREE[1]
                + line[qb_to - at:] + "\n" + sources)
    return COMPARATOR.sub(kept, text)


def rows(columns, bits, points=8, sample_point=4, first=SETTLE_CYCLES):
    """Per-cycle rows of a forced run: input and outputs late in phase 1, as read() expects.

    The outputs of a cycle are read late in the next cycle's phase 1, after the
    cycle's phase 2 has moved them and both integrators hold.
    """
    for name in ("inp", "inn", "xdut.o1p", "xdut.o1n", "xdut.o2p", "xdut.o2n"):
        if name not in columns:
            raise PerCycleError(f"the trace has no column {name}")
    vin = np.asarray(columns["inp"]) - np.asarray(columns["inn"])
    o1 = np.asarray(columns["xdut.o1p"]) - np.asarray(columns["xdut.o1n"])
    o2 = np.asarray(columns["xdut.o2p"]) - np.asarray(columns["xdut.o2n"])
    cycles = min(len(bits), (vin.size - sample_point - 1) // points)
    if cycles - first < 2:
        raise PerCycleError(f"{cycles} clocks leave fewer than 2 to compare after {first}")
    found = []
    for cycle in range(first, cycles):
        index = cycle * points + sample_point
        found.append([cycle, vin[index], 1.0 if bits[cycle] else -1.0,
                      o1[index + points], o2[index + points]])
    return found


def write(path, found):
    path.write_text(" ".join(COLUMNS) + "\n" +
                    "\n".join(" ".join(f"{value:.9g}" for value in row) for row in found) + "\n")
    return path


def run_forced(bench, cells, corner, out, cycles, candidate_step=None,
               reference_step=REFERENCE_STEP):
    """Closed-loop run for a sequence, then that sequence forced at both settings, compared."""
    from . import sndr, steps

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    closed = sndr.run(bench, cells, corner, out / "closed", cycles)
    if closed["node"] is not None:
        raise PerCycleError(f"the closed-loop run stopped at {closed['stop_s'] * 1e6:.3f} us")
    bits = sequence(sndr.read(out / "closed" / sndr.TRACE))

    netlist = next((Path(path) for path in cells if Path(path).stem == "mod2"), None)
    if netlist is None:
        raise PerCycleError("no mod2 netlist among the cells")
    forced_netlist = out / "mod2.spice"
    forced_netlist.write_text(forced(netlist.read_text(), bits, sndr.CLOCK_S))
    forced_cells = [forced_netlist if Path(path) == netlist else path for path in cells]

    text = Path(bench).read_text()
    saved = text.count("v(xdut.o2n)")
    if saved < 3:
        raise PerCycleError(f"{bench} names v(xdut.o2n) {saved} times, not in save, linearize "
                            f"and wrdata")
    wide = out / "bench.sp"
    wide.write_text(text.replace("v(xdut.o2n)", "v(xdut.o2n) v(inp) v(inn)"))
    settings = {"candidate": candidate_step, "reference": reference_step}
    with ThreadPoolExecutor(len(settings)) as pool:
        runs = dict(zip(settings, pool.map(
            lambda item: sndr.run(wide, forced_cells, corner, out / item[0], cycles,
                                  max_step=item[1], pre_step=FORCED_PRE_STEP),
            settings.items())))
    for name, found in runs.items():
        if found["node"] is not None:
            raise PerCycleError(f"the {name} run stopped at {found['stop_s'] * 1e6:.3f} us")
    traces = {}
    for name in settings:
        columns = sndr.read(out / name / sndr.TRACE)
        traces[name] = write(out / f"{name}.txt", rows(columns, bits))
    result = compare(read(traces["candidate"]), read(traces["reference"]))
    return result, closed, runs


def report(result):
    lines = [f"integrator {number}: largest difference {worst * 1e3:.4f} mV in cycle {cycle}"
             for number, worst, cycle in ((1, result.worst1_v, result.cycle1),
                                          (2, result.worst2_v, result.cycle2))]
    verdict = "PASS" if result.passed else "FAIL"
    lines.append(f"{verdict}: bound {result.bound_v * 1e3:.4f} mV over {result.cycles} cycles")
    return "\n".join(lines)


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if len(argv) != 2:
        print("usage: python -m tumsize.percycle CANDIDATE REFERENCE", file=sys.stderr)
        return 2
    try:
        result = compare(read(argv[0]), read(argv[1]))
    except PerCycleError as err:
        print(f"percycle: error: {err}", file=sys.stderr)
        return 1
    print(report(result))
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())

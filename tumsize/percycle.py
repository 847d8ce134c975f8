# ============================================================================
# percycle.py  per-cycle comparison of two forced-sequence runs
# ============================================================================
import math
import sys
from dataclasses import dataclass
from pathlib import Path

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

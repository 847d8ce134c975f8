# ============================================================================
# hold.py  common-mode step response of the OTAs in the hold bench
# ============================================================================
import sys
from dataclasses import dataclass
from pathlib import Path

from .startup import StartupError, read_trace, run_folder

TRACE    = "hold_trace.txt"
COPIES   = (("ota1", "cm1", "vcm1"), ("ota2", "cm2", "vcm2"))
KICKS    = ((300e-9, 1, "up"), (1100e-9, -1, "down"))   # start, sense, name
KICK_S   = 20e-9           # length of each kick
FINAL_S  = 100e-9          # end of each window that sets its final value
FLAT_V   = 1e-3            # largest spread about the final value in it
BAND_V   = 10e-3           # settled band about the final value
MIN_SAMPLES = 5


class HoldError(Exception):
    pass


@dataclass
class Response:
    ota: str
    kick: str
    settle_ns: float       # kick start to the last exit from the band
    second_mv: float       # excursion in the kick's sense after the second crossing
    error_mv: float        # final value less VCM
    flat: bool             # the final window is flat; otherwise settle_ns is the window


# ----------------------------------------------------------------------------
# One window
# ----------------------------------------------------------------------------
def _window(time, values, start, end):
    picked = [(moment, value) for moment, value in zip(time, values) if start <= moment <= end]
    if len(picked) < MIN_SAMPLES:
        raise HoldError(f"{len(picked)} samples from {start * 1e9:.0f} to {end * 1e9:.0f} ns, "
                        f"fewer than {MIN_SAMPLES}")
    return [moment for moment, _ in picked], [value for _, value in picked]


def final_value(time, values, end):
    """Mean over the last FINAL_S of a window, and whether the trace is flat there."""
    _, window = _window(time, values, end - FINAL_S, end)
    mean = sum(window) / len(window)
    return mean, max(abs(value - mean) for value in window) <= FLAT_V


def settle_time(time, values, start, final):
    """Seconds from start to the last exit from the band about final, interpolated."""
    outside = [index for index, value in enumerate(values) if abs(value - final) > BAND_V]
    if not outside:
        return 0.0
    index = outside[-1]
    if index == len(values) - 1:
        return time[-1] - start
    before, after = values[index], values[index + 1]
    edge = final + BAND_V if before > final else final - BAND_V
    exit_time = time[index] + (edge - before) / (after - before) * (time[index + 1] - time[index])
    return max(exit_time - start, 0.0)


def second_overshoot(values, final, sense):
    """Largest excursion in the kick's sense once the trace has crossed final twice.

    The first crossing ends the kick's own excursion and the second ends the
    first overshoot; whatever goes the kick's way after that is the second
    overshoot, and a trace that crosses fewer than twice has none.
    """
    deviation = [sense * (value - final) for value in values]
    peak = max(range(len(deviation)), key=deviation.__getitem__)
    first = next((i for i in range(peak, len(deviation)) if deviation[i] <= 0), None)
    if first is None:
        return 0.0
    second = next((i for i in range(first, len(deviation)) if deviation[i] >= 0), None)
    if second is None:
        return 0.0
    return max(deviation[second:])


def response(columns, ota, cm, vcm, start, sense, kick, end):
    time = columns["time"]
    final, flat = final_value(time, columns[cm], end)
    window_time, window = _window(time, columns[cm], start, end)
    reference = final_value(time, columns[vcm], end)[0]
    settle = settle_time(window_time, window, start, final) if flat else end - start
    after = [value for moment, value in zip(window_time, window) if moment >= start + KICK_S]
    return Response(ota, kick, settle * 1e9, second_overshoot(after, final, sense) * 1e3,
                    (final - reference) * 1e3, flat)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def measure(path):
    """Every OTA's response to each kick, in the order of COPIES and KICKS."""
    try:
        columns = read_trace(path, required=tuple(name for copy in COPIES for name in copy[1:]))
    except StartupError as err:
        raise HoldError(str(err)) from err
    time = columns["time"]
    ends = [start for start, _, _ in KICKS[1:]] + [time[-1]]
    if time[-1] < KICKS[-1][0] + KICK_S + FINAL_S:
        raise HoldError(f"{path}: the run ends at {time[-1] * 1e9:.0f} ns, before the last "
                        f"kick has a window")
    found = []
    for ota, cm, vcm in COPIES:
        for (start, sense, kick), end in zip(KICKS, ends):
            found.append(response(columns, ota, cm, vcm, start, sense, kick, end))
    return found


def worst(found):
    if not found:
        raise HoldError("no response")
    return {"settle_ns": max(item.settle_ns for item in found),
            "second_overshoot_mv": max(item.second_mv for item in found),
            "cm_error_mv": max(abs(item.error_mv) for item in found)}


def main(argv=None):
    """Print the hold figures of a run folder: [DIR], else SIGNOFF_DIR."""
    directory = run_folder(argv, "hold")
    if directory is None:
        return 1
    path = Path(directory) / TRACE
    if not path.is_file():
        print(f"hold: error: no trace {path}", file=sys.stderr)
        return 1
    try:
        found = measure(path)
        figures = worst(found)
    except HoldError as err:
        print(f"hold: error: {err}", file=sys.stderr)
        return 1
    for item in found:
        note = "" if item.flat else ", not flat in its final window"
        print(f"* {item.ota} kick {item.kick}: {item.settle_ns:.1f} ns, second overshoot "
              f"{item.second_mv:.3f} mV, final {item.error_mv:+.1f} mV from VCM{note}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

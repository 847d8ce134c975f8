# ============================================================================
# startup.py  settling time of the start-up bench
# ============================================================================
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

STARTS         = ("vdd", "vss", "opposite")
FINAL_WINDOW_S = 5e-6          # end of the run that sets the final value
FLAT_V         = 1e-3          # largest spread about the final value in it
BAND_V         = 10e-3         # settled band about the final value
MIN_SAMPLES    = 5

VECTOR = re.compile(r"v\((.+)\)", re.IGNORECASE)


class StartupError(Exception):
    pass


@dataclass
class Start:
    name: str
    startup_us: float
    last: str


# ----------------------------------------------------------------------------
# Traces on file
# ----------------------------------------------------------------------------
def _column_name(word):
    match = VECTOR.fullmatch(word)
    return (match.group(1) if match else word).lower()


def read_trace(path, required=("pd",)):
    """Columns of an ngspice wrdata file by vector name, time first."""
    path = Path(path)
    if not path.is_file():
        raise StartupError(f"no trace {path}")
    lines = [(number, line.split())
             for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1)
             if line.strip()]
    if not lines:
        raise StartupError(f"{path} is empty")

    names = [_column_name(word) for word in lines[0][1]]
    if names[0] != "time" or not set(required) <= set(names):
        raise StartupError(f"{path}: the header {' '.join(lines[0][1])!r} does not start with "
                           f"time and hold {', '.join(required)}; set wr_vecnames before wrdata")
    if len(set(names)) != len(names):
        raise StartupError(f"{path}: the header repeats a name; set wr_singlescale before wrdata")
    if len(names) < 3:
        raise StartupError(f"{path}: no signal beside time and pd")

    columns = [[] for _ in names]
    for number, words in lines[1:]:
        if len(words) != len(names):
            raise StartupError(f"{path}:{number}: {len(words)} values, the header names "
                               f"{len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError as err:
            raise StartupError(f"{path}:{number}: cannot read {' '.join(words)!r}") from err
        if not all(math.isfinite(value) for value in values):
            raise StartupError(f"{path}:{number}: NaN or inf")
        for column, value in zip(columns, values):
            column.append(value)

    time = columns[0]
    if len(time) < MIN_SAMPLES:
        raise StartupError(f"{path} holds {len(time)} samples, fewer than {MIN_SAMPLES}")
    for index in range(1, len(time)):
        if time[index] <= time[index - 1]:
            raise StartupError(f"{path}: time does not increase at sample {index} "
                               f"({time[index]:g} s)")
    return dict(zip(names, columns))


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------
def release_time(time, pd):
    """First falling crossing of pd through half its high level, interpolated."""
    half = max(pd) / 2
    if half > 0:
        for index in range(len(time) - 1):
            before, after = pd[index], pd[index + 1]
            if before > half >= after:
                share = (before - half) / (before - after)
                return time[index] + share * (time[index + 1] - time[index])
    raise StartupError("pd never falls through half its high level; no release")


def final_value(time, values):
    """Mean over the final window, refused unless the trace is flat there."""
    start = time[-1] - FINAL_WINDOW_S
    window = [value for moment, value in zip(time, values) if moment >= start]
    if len(window) < MIN_SAMPLES:
        raise StartupError(f"{len(window)} samples in the final {FINAL_WINDOW_S * 1e6:g} us, "
                           f"fewer than {MIN_SAMPLES}")
    mean = sum(window) / len(window)
    spread = max(abs(value - mean) for value in window)
    if spread > FLAT_V:
        raise StartupError(f"the trace moves {spread * 1e3:.2f} mV about its mean in the final "
                           f"{FINAL_WINDOW_S * 1e6:g} us, more than {FLAT_V * 1e3:g} mV; the run "
                           f"does not establish the final value")
    return mean


def settle_time(time, values, release, final):
    """Seconds from release to the last entry into the band about final."""
    if not time[0] <= release <= time[-1]:
        raise StartupError(f"release at {release:g} s lies outside the run")
    if abs(values[-1] - final) > BAND_V:
        raise StartupError(f"the trace ends {abs(values[-1] - final) * 1e3:.2f} mV from its final "
                           f"value, outside the {BAND_V * 1e3:g} mV band")

    outside = [index for index, value in enumerate(values) if abs(value - final) > BAND_V]
    if not outside:
        return 0.0
    index = outside[-1]
    before, after = values[index], values[index + 1]
    edge = final + BAND_V if before > final else final - BAND_V
    entry = time[index] + (edge - before) / (after - before) * (time[index + 1] - time[index])
    return max(entry - release, 0.0)


def measure_start(path, name=None):
    """Start-up time of one start and the signal that settles last."""
    columns = read_trace(path)
    time = columns["time"]
    release = release_time(time, columns["pd"])
    if release >= time[-1] - FINAL_WINDOW_S:
        raise StartupError(f"{path}: the run ends {(time[-1] - release) * 1e6:.3f} us after the "
                           f"release, too short for the final {FINAL_WINDOW_S * 1e6:g} us window")

    settles = {}
    for signal, values in columns.items():
        if signal in ("time", "pd"):
            continue
        try:
            settles[signal] = settle_time(time, values, release, final_value(time, values))
        except StartupError as err:
            raise StartupError(f"{path}: {signal}: {err}") from err
    last = max(settles, key=settles.get)
    return Start(name or Path(path).stem, settles[last] * 1e6, last)


def worst(starts):
    """The start that settles last."""
    if not starts:
        raise StartupError("no start")
    return max(starts, key=lambda start: start.startup_us)


def measure_bench(directory, starts=STARTS):
    """Every start of a run folder, in the order given."""
    directory = Path(directory)
    results = []
    for name in starts:
        path = directory / f"startup_{name}.txt"
        if not path.is_file():
            raise StartupError(f"start {name} is missing: no {path}")
        results.append(measure_start(path, name))
    return results


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def run_folder(argv, program):
    """The run folder of a post step, [DIR] or else SIGNOFF_DIR; None once it has said why not."""
    argv = list(sys.argv[1:] if argv is None else argv)
    if len(argv) > 1:
        print(f"usage: python -m tumsize.{program} [DIR]", file=sys.stderr)
        return None
    directory = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not directory:
        print(f"{program}: error: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return None
    return directory


def main(argv=None):
    """Print the start-up figures of a run folder: [DIR], else SIGNOFF_DIR."""
    directory = run_folder(argv, "startup")
    if directory is None:
        return 1
    try:
        results = measure_bench(directory)
    except StartupError as err:
        print(f"startup: error: {err}", file=sys.stderr)
        return 1

    for start in results:
        print(f"startup_{start.name}_us = {start.startup_us:.3f}")
        print(f"* {start.name}: last to settle is {start.last}")
    print(f"startup_us = {worst(results).startup_us:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

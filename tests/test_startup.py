# ============================================================================
# test_startup.py  settling time of the start-up bench
# ============================================================================
import subprocess
import sys

import pytest

from conftest import ROOT
from tumsize import startup

STEP_US   = 0.1
END_US    = 30.0
PD_KNOTS  = [(0, 3.3), (1.0, 3.3), (1.2, 0.0)]        # release at 1.1 us
BUMP      = [(0, 0.0), (1.1, 0.0), (3.1, 1.0), (5.0, 1.0), (5.5, 1.06), (6.0, 1.0)]
BUMP_US   = 5.5 + 0.5 * 0.05 / 0.06 - 1.1             # last entry at 1.01 V


def knots_at(knots, moment):
    """Piecewise-linear trace through knots in us, flat after the last one."""
    for (t0, v0), (t1, v1) in zip(knots, knots[1:]):
        if t0 <= moment <= t1:
            return v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
    return knots[-1][1]


def ramp(settle_us, final=1.0):
    """Rise that enters the band settle_us + 0.5 us after the release."""
    return [(0, 0.0), (1.1, 0.0), (1.1 + settle_us, final - 0.02), (1.1 + settle_us + 1, final)]


def write_trace(path, signals, end_us=END_US, pd=PD_KNOTS):
    """ngspice wrdata file of pd and the signals, given as knots in us."""
    names = ["v(pd)"] + [f"v({name})" for name in signals]
    lines = ["time " + " ".join(names)]
    for index in range(round(end_us / STEP_US) + 1):
        moment = index * STEP_US
        values = [knots_at(pd, moment)] + [knots_at(k, moment) for k in signals.values()]
        lines.append(" ".join(repr(value) for value in [moment * 1e-6] + values))
    path.write_text("\n".join(lines) + "\n")
    return path


def write_bench(directory, settles_us):
    for name, settle_us in zip(startup.STARTS, settles_us):
        write_trace(directory / f"startup_{name}.txt", {"vbn": ramp(settle_us), "cm1": BUMP})
    return directory


def test_last_entry_into_band_counts(tmp_path):
    start = startup.measure_start(write_trace(tmp_path / "bump.txt", {"cm1": BUMP}))
    assert start.startup_us == pytest.approx(BUMP_US, abs=1e-6)
    assert start.last == "cm1"


def test_trace_in_band_after_release_is_zero(tmp_path):
    start = startup.measure_start(write_trace(tmp_path / "flat.txt", {"vbn": [(0, 0.5)]}))
    assert start.startup_us == 0.0


@pytest.mark.parametrize("offset, passes", [(9.9e-3, True), (10.1e-3, False), (-10.1e-3, False)])
def test_band_at_end_with_explicit_final(offset, passes):
    time = [index * 1e-6 for index in range(10)]
    values = [0.0] * 5 + [1.0 + offset] * 5
    if passes:
        entry = 4e-6 + 0.99 / (1.0 + offset) * 1e-6
        assert startup.settle_time(time, values, 1e-6, 1.0) == pytest.approx(entry - 1e-6)
    else:
        with pytest.raises(startup.StartupError, match="outside the 10 mV band"):
            startup.settle_time(time, values, 1e-6, 1.0)


def test_final_window_not_flat_fails(tmp_path):
    drift = [(0, 1.0), (25.0, 1.0), (30.0, 1.003)]
    with pytest.raises(startup.StartupError, match="final value"):
        startup.measure_start(write_trace(tmp_path / "drift.txt", {"vcm": drift}))


def test_worst_signal_in_either_column_order(tmp_path):
    fast, slow = ramp(2.0), ramp(4.0)
    for order in ({"vbn": fast, "vcm": slow}, {"vcm": slow, "vbn": fast}):
        start = startup.measure_start(write_trace(tmp_path / "order.txt", order))
        assert start.last == "vcm"
        assert start.startup_us == pytest.approx(4.5, abs=1e-6)


def test_worst_start_in_either_order(tmp_path):
    fast = startup.measure_start(write_trace(tmp_path / "fast.txt", {"vbn": ramp(2.0)}))
    slow = startup.measure_start(write_trace(tmp_path / "slow.txt", {"vbn": ramp(7.0)}))
    assert fast.startup_us < slow.startup_us
    for order in ([fast, slow], [slow, fast]):
        assert startup.worst(order) is slow


# ----------------------------------------------------------------------------
# Inputs that must be refused
# ----------------------------------------------------------------------------
def garble(lines):
    lines[40] = lines[40].replace(" ", " x", 1)


def short_row(lines):
    lines[40] = lines[40].rsplit(" ", 1)[0]


def nan(lines):
    lines[40] = lines[40].rsplit(" ", 1)[0] + " nan"


def time_back(lines):
    lines[40], lines[41] = lines[41], lines[40]


def no_pd(lines):
    lines[0] = lines[0].replace("v(pd)", "v(pdn)")


def no_release(lines):
    lines[1:] = [line.split(" ", 1)[0] + " 0.0 " + line.split(" ", 2)[2] for line in lines[1:]]


def few_samples(lines):
    del lines[4:]


def empty(lines):
    lines.clear()


@pytest.mark.parametrize("edit, message", [
    (garble, "cannot read"), (short_row, "2 values"), (nan, "NaN"), (time_back, "increase"),
    (no_pd, "hold pd"), (no_release, "no release"), (few_samples, "fewer than 5"),
    (empty, "empty")])
def test_bad_trace_fails(tmp_path, edit, message):
    lines = write_trace(tmp_path / "bad.txt", {"vbn": BUMP}).read_text().splitlines()
    edit(lines)
    (tmp_path / "bad.txt").write_text("\n".join(lines))
    with pytest.raises(startup.StartupError, match=message):
        startup.measure_start(tmp_path / "bad.txt")


def test_run_too_short_fails(tmp_path):
    with pytest.raises(startup.StartupError, match="too short"):
        startup.measure_start(write_trace(tmp_path / "short.txt", {"vbn": BUMP}, end_us=5.5))


def test_missing_file_and_start_fail(tmp_path):
    with pytest.raises(startup.StartupError, match="no trace"):
        startup.measure_start(tmp_path / "startup_vdd.txt")
    write_bench(tmp_path, [1.0, 2.0, 3.0])
    (tmp_path / "startup_opposite.txt").unlink()
    with pytest.raises(startup.StartupError, match="start opposite is missing"):
        startup.measure_bench(tmp_path)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def run(directory):
    return subprocess.run([sys.executable, "-m", "tumsize.startup", str(directory)], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_line(tmp_path):
    result = run(write_bench(tmp_path, [1.0, 8.0, 2.0]))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["startup_vdd_us"]) == pytest.approx(BUMP_US, abs=1e-3)
    assert float(figures["startup_vss_us"]) == pytest.approx(8.5, abs=1e-3)
    assert float(figures["startup_us"]) == pytest.approx(8.5, abs=1e-3)
    assert "* vss: last to settle is vbn" in result.stdout.splitlines()

    (tmp_path / "startup_vss.txt").write_text("time v(pd) v(vbn)\n0 3.3\n")
    result = run(tmp_path)
    assert result.returncode == 1 and "startup_vss.txt" in result.stderr and not result.stdout

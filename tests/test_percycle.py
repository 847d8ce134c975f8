# ============================================================================
# test_percycle.py  per-cycle comparison of forced-sequence runs
# ============================================================================
import math
import re

import numpy as np
import pytest

from tumsize import percycle

BOUND_V = percycle.BOUND * percycle.VDD


def planned_run(cycles=12, vin=0.4):
    """A run whose every step is exactly the one that the plan's ratios give."""
    ratios, vdd = percycle.RATIOS, percycle.VDD
    rows, o1, o2 = [[0, vin, 1.0, 0.0, 0.0]], 0.0, 0.0
    for cycle in range(1, cycles):
        dac = 1.0 if cycle % 3 else -1.0
        inp = vin * math.sin(cycle / 3)
        o2 += ratios["cs2_ci2"] * o1 - ratios["cd2_ci2"] * dac * vdd
        o1 += ratios["cs1_ci1"] * (inp - dac * vdd)
        rows.append([cycle, inp, dac, o1, o2])
    return rows


def shifted(rows, cycle, column, volts):
    """The run with one output moved from the given cycle on."""
    return [row[:column] + [row[column] + (volts if row[0] >= cycle else 0.0)]
            + row[column + 1:] for row in rows]


def write(path, rows, header=" ".join(percycle.COLUMNS)):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.12g}" for value in row)
                                               for row in rows) + "\n")
    return path


# ----------------------------------------------------------------------------
# Residuals against the plan
# ----------------------------------------------------------------------------
def test_a_planned_run_has_no_residual():
    first, second = percycle.residuals(planned_run())
    assert max(map(abs, first)) < 1e-12 and max(map(abs, second)) < 1e-12


def test_a_doubled_first_step_is_seen():
    rows = planned_run()
    ratios = dict(percycle.RATIOS, cs1_ci1=2 * percycle.RATIOS["cs1_ci1"])
    first, _ = percycle.residuals(rows, ratios)
    assert max(map(abs, first)) > 0.1


# ----------------------------------------------------------------------------
# Bound
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("column, integrator", [(3, 1), (4, 2)])
def test_a_step_just_inside_passes_and_just_past_fails(column, integrator):
    reference = planned_run()
    inside = percycle.compare(shifted(reference, 5, column, 0.99 * BOUND_V), reference)
    assert inside.passed
    past = percycle.compare(shifted(reference, 5, column, 1.01 * BOUND_V), reference)
    assert not past.passed
    assert getattr(past, f"cycle{integrator}") == 5


def test_a_kick_into_the_first_integrator_moves_the_second():
    reference = planned_run()
    result = percycle.compare(shifted(reference, 4, 3, 2 * BOUND_V), reference)
    # o1 steps once in cycle 4; o2 takes the shifted o1 in cycle 5 on
    assert result.cycle1 == 4 and result.worst2_v > 0


@pytest.mark.parametrize("first, second", [(3, 7), (7, 3)])
def test_the_larger_of_two_differences_is_reported(first, second):
    reference = planned_run()
    candidate = shifted(shifted(reference, first, 4, 3 * BOUND_V), second, 4, -6 * BOUND_V)
    result = percycle.compare(candidate, reference)
    assert result.cycle2 == second
    assert result.worst2_v == pytest.approx(6 * BOUND_V)


def test_identical_runs_pass_with_no_difference():
    reference = planned_run()
    result = percycle.compare(reference, [row[:] for row in reference])
    assert result.passed and result.worst1_v == result.worst2_v == 0.0


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------
def test_a_missing_trace_fails(tmp_path):
    write(tmp_path / "reference.txt", planned_run())
    assert percycle.main([str(tmp_path / "candidate.txt"), str(tmp_path / "reference.txt")]) == 1


@pytest.mark.parametrize("text, message", [
    ("cycle vin_v dac o1_v\n0 0 1 0\n1 0 1 0\n", "first line"),
    ("cycle vin_v dac o1_v o2_v\n0 0 1 0 0\n1 0 1 0\n", "columns"),
    ("cycle vin_v dac o1_v o2_v\n0 0 1 0 0\n1 0 1 nan 0\n", "not finite"),
    ("cycle vin_v dac o1_v o2_v\n0 0 1 0 0\n1 0 0.5 0 0\n", "neither"),
    ("cycle vin_v dac o1_v o2_v\n0 0 1 0 0\n2 0 1 0 0\n", "consecutive"),
    ("cycle vin_v dac o1_v o2_v\n0 0 1 0 0\n1 0 1 0 x\n", "could not convert"),
    ("cycle vin_v dac o1_v o2_v\n0 0 1 0 0\n", "at least 2"),
    ("", "first line"),
])
def test_a_garbled_trace_fails(tmp_path, text, message):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    with pytest.raises(percycle.PerCycleError, match=message):
        percycle.read(path)


def test_runs_of_two_sequences_are_refused():
    reference = planned_run()
    candidate = [row[:] for row in reference]
    candidate[6][2] = -candidate[6][2]
    with pytest.raises(percycle.PerCycleError, match="forced DAC sequence"):
        percycle.compare(candidate, reference)


def test_runs_of_unequal_length_are_refused():
    reference = planned_run()
    with pytest.raises(percycle.PerCycleError, match="cycles against"):
        percycle.compare(reference[:-1], reference)


def test_the_command_line_passes_and_fails(tmp_path, capsys):
    reference = write(tmp_path / "reference.txt", planned_run())
    good = write(tmp_path / "good.txt", planned_run())
    bad = write(tmp_path / "bad.txt", shifted(planned_run(), 5, 3, 1.01 * BOUND_V))
    assert percycle.main([str(good), str(reference)]) == 0
    assert "PASS" in capsys.readouterr().out
    assert percycle.main([str(bad), str(reference)]) == 1
    assert "FAIL" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Forced sequence
# ----------------------------------------------------------------------------
CLOCK = 3.90625e-6
TOP = """.subckt mod2 VDD VSS INP INN CLK PD DOUT
x2 VDD VSS g2n g2p o2p o2n vcm vbn vbp vcn vcp ota2
xq VDD VSS o2p o2n strobe q qb comparator
xc VDD VSS CLK rst q qb p1 p1b p1e p2 p2e dh dl dhb dlb strobe DOUT clockgen
.ends
"""


def linearised(clocks, bits, points=8):
    """A trace of eight points a clock whose outputs count the clocks."""
    samples = clocks * points + 1
    index = np.arange(samples)
    cycle = index // points
    dout = np.array([3.3 if bits[min(c, len(bits) - 1)] else 0.0 for c in cycle])
    return {"time": index * CLOCK / points, "dout": dout, "inp": 1.65 + 0.001 * cycle,
            "inn": 1.65 - 0.001 * cycle, "xdut.o1p": 1.65 + 0.01 * cycle,
            "xdut.o1n": np.full(samples, 1.65), "xdut.o2p": 1.65 - 0.02 * cycle,
            "xdut.o2n": np.full(samples, 1.65)}


def test_the_sequence_is_read_where_dout_is_valid():
    bits = [1, 0, 0, 1, 1, 0]
    assert percycle.sequence(linearised(6, bits)) == bits


def test_an_undecided_or_short_sequence_is_refused():
    columns = linearised(6, [1, 0, 1, 0, 1, 0])
    columns["dout"][3 * 8 + 7] = 1.6
    with pytest.raises(percycle.PerCycleError, match="between the logic levels in 1"):
        percycle.sequence(columns)
    with pytest.raises(percycle.PerCycleError, match="holds 1 clocks"):
        percycle.sequence({"dout": np.zeros(9)})


def test_the_comparator_gives_way_to_sources_that_play_the_bits():
    text = percycle.forced(TOP, [0, 1, 1, 0], CLOCK)
    assert "xc VDD VSS CLK rst q qb" in text
    q = re.search(r"^vqforced q VSS pwl\((.*)\)$", text, re.M).group(1).split()
    qb = re.search(r"^vqbforced qb VSS pwl\((.*)\)$", text, re.M).group(1).split()
    # Q rises in clock 1 and falls in clock 3, each 10 ns after CLK falls
    first = (1 + percycle.CLK_FALL) * CLOCK + percycle.DECISION_S
    assert float(q[2]) == pytest.approx(first) and q[3] == "0" and q[5] == "3.3"
    assert float(q[6]) == pytest.approx(first + 2 * CLOCK)
    assert len(q) == 10 and qb[1] == "3.3" and qb[5] == "0"


def test_the_comparator_stays_as_the_load_of_the_second_integrator():
    # Without it, the second OTA's common mode rang and grew through phase 1 in a
    # forced run at a 5 ns step (doc/mod2.rst, section 6.1), a circuit that mod2 is not.
    text = percycle.forced(TOP.replace("strobe q qb comparator", "strobe  q\tqb comparator"),
                           [0, 1], CLOCK)
    kept = [line for line in text.splitlines() if line.endswith("comparator")]
    assert kept == ["xq VDD VSS o2p o2n strobe  qfree\tqbfree comparator"]
    driven = [line.split()[1] for line in text.splitlines() if line.startswith("v")]
    assert driven == ["q", "qb"]


def test_a_top_without_one_comparator_is_refused():
    with pytest.raises(percycle.PerCycleError, match="holds 0 comparator"):
        percycle.forced(TOP.replace("comparator", "nokit"), [1], CLOCK)
    doubled = TOP.replace("xc VDD", "xq2 VDD VSS o2p o2n strobe q qb comparator\nxc VDD")
    with pytest.raises(percycle.PerCycleError, match="holds 2 comparator"):
        percycle.forced(doubled, [1], CLOCK)


def test_rows_take_the_outputs_of_the_next_phase_one():
    bits = [1, 0] * 6
    found = percycle.rows(linearised(12, bits), bits, first=4)
    assert [row[0] for row in found] == list(range(4, 11))
    cycle, vin, dac, o1, o2 = found[0]
    assert (vin, dac) == (pytest.approx(0.008), 1.0)
    assert o1 == pytest.approx(0.05) and o2 == pytest.approx(-0.10)


def test_rows_need_every_column_and_enough_clocks():
    columns = linearised(12, [1] * 12)
    del columns["inn"]
    with pytest.raises(percycle.PerCycleError, match="no column inn"):
        percycle.rows(columns, [1] * 12)
    with pytest.raises(percycle.PerCycleError, match="fewer than 2"):
        percycle.rows(linearised(6, [1] * 6), [1] * 6, first=4)

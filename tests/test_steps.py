# ============================================================================
# test_steps.py  breakpoint windows over the edges of the logic
# ============================================================================
import re
from pathlib import Path

import numpy as np
import pytest

from tumsize import steps

ROOT  = Path(__file__).resolve().parents[1]
CLOCK = 3.90625e-6
VDD   = 3.3
NS    = 1e-9

NETLIST = """\
.subckt top VDD VSS CLK PD DOUT
xc VDD VSS CLK p1 q clockgen
xq VDD VSS q vin comparator
xo VDD VSS vin ota
.ends
.subckt clockgen VDD VSS CLK P1 Q
XMA mid CLK VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMB P1 mid VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1
XC1 mid VSS cap_cmim w=12u l=12u
.ends
.subckt comparator VDD VSS Q INP
XM1 Q INP latch VSS sg13_hv_nmos w=1u l=1u ng=1
.ends
.subckt ota VDD VSS OUT
XM1 OUT tail VSS VSS sg13_hv_nmos w=1u l=1u ng=1
.ends
"""


def ramp(time, start, duration, rising=True):
    """A logic edge from rail to rail, linear over `duration`."""
    level = np.clip((time - start) / duration, 0.0, 1.0) * VDD
    return level if rising else VDD - level


# ----------------------------------------------------------------------------
# Watched nets
# ----------------------------------------------------------------------------
def test_watched_nets_are_the_logic_cells_inner_and_outer_nets():
    nodes = steps.watched_nodes([NETLIST], top="top", cells=("clockgen", "comparator"))
    assert nodes == ["xdut.p1", "xdut.q", "xdut.xc.mid", "xdut.vin", "xdut.xq.latch"]


def test_a_missing_top_or_cell_is_refused():
    with pytest.raises(steps.StepsError, match="no subcircuit"):
        steps.watched_nodes([NETLIST], top="nokit")
    cut = NETLIST.replace(".subckt comparator VDD VSS Q INP\n", ".subckt other VDD VSS Q INP\n")
    with pytest.raises(steps.StepsError, match="which no netlist defines"):
        steps.watched_nodes([cut], top="top", cells=("clockgen", "comparator"))
    with pytest.raises(steps.StepsError, match="holds none"):
        steps.watched_nodes([NETLIST], top="top", cells=("bias",))


def test_the_mod2_netlists_give_the_phases_and_inner_nets():
    build = ROOT / "build" / "mod2" / "spice"
    if not (build / "mod2.spice").is_file():
        pytest.skip("no mod2 netlist built (make size)")
    from tumsize import sndr
    nodes = steps.watched_nodes([(build / f"{cell}.spice").read_text() for cell in sndr.CELLS])
    for node in ("xdut.p1", "xdut.p2", "xdut.strobe", "xdut.q", "xdut.rst", "xdut.xq.on"):
        assert node in nodes
    assert not any(node.endswith((".vdd", ".vss")) for node in nodes)
    assert "xdut.clk" not in nodes


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------
def test_an_edge_just_faster_than_the_bound_counts_and_one_just_slower_does_not():
    time = np.arange(0, 400e-9, 0.05e-9)
    fast = ramp(time, 100e-9, 59.6e-9)       # 25 % to 75 % in 29.8 ns
    slow = ramp(time, 100e-9, 60.4e-9)       # 30.2 ns
    found = steps.edges({"time": time, "fast": fast, "slow": slow}, VDD)
    assert [edge.node for edge in found] == ["fast"]
    assert found[0].end - found[0].start == pytest.approx(29.8e-9, abs=0.2e-9)


def test_edges_of_both_senses_and_no_edge_of_a_small_swing():
    time = np.arange(0, 400e-9, 0.1e-9)
    pulse = np.minimum(ramp(time, 100e-9, 2e-9), ramp(time, 300e-9, 2e-9, rising=False))
    small = 1.65 + 0.6 * np.sin(2 * np.pi * time / 100e-9)
    found = steps.edges({"time": time, "pulse": pulse, "small": small}, VDD)
    assert [(edge.node, round(edge.start / NS), edge.rising) for edge in found] == [
        ("pulse", 100, True), ("pulse", 300, False)]


def test_an_edge_cut_by_the_end_of_the_trace_is_left_out():
    time = np.arange(0, 100e-9, 0.1e-9)
    found = steps.edges({"time": time, "late": ramp(time, 98e-9, 10e-9)}, VDD)
    assert found == []


# ----------------------------------------------------------------------------
# Windows
# ----------------------------------------------------------------------------
def edge(node, start_ns, duration_ns=2.0, rising=True):
    return steps.Edge(node, start_ns * NS, (start_ns + duration_ns) * NS, rising)


def test_repeating_windows_fold_onto_the_clock_and_merge():
    found = [edge("p1", 4 * CLOCK / NS + 150), edge("q", 5 * CLOCK / NS + 153),
             edge("p2", 6 * CLOCK / NS + 2000)]
    repeating, once = steps.windows(found, CLOCK, 4 * CLOCK)
    assert [(round(a / NS, 3), round(b / NS, 3)) for a, b in repeating] == [(146.0, 159.0),
                                                                            (1996.0, 2006.0)]
    assert once == []


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_merged_window_ends_at_the_later_end_in_either_order(order):
    pair = [edge("long", 4 * CLOCK / NS + 100, 20.0), edge("short", 4 * CLOCK / NS + 104, 2.0)]
    repeating, _ = steps.windows([pair[order[0]], pair[order[1]]], CLOCK, 4 * CLOCK)
    assert [(round(a / NS, 3), round(b / NS, 3)) for a, b in repeating] == [(96.0, 124.0)]


def test_a_window_across_the_end_of_the_clock_is_split():
    found = [edge("p2", 4 * CLOCK / NS + CLOCK / NS - 1.0, 3.0)]
    repeating, _ = steps.windows(found, CLOCK, 4 * CLOCK)
    assert repeating[0] == (0.0, pytest.approx(6e-9))
    assert repeating[-1] == (pytest.approx(CLOCK - 5e-9), CLOCK)


def test_early_edges_get_windows_of_their_own():
    found = [edge("rst", 5300.0), edge("p1", 4 * CLOCK / NS + 150)]
    repeating, once = steps.windows(found, CLOCK, 4 * CLOCK)
    assert [(round(a / NS), round(b / NS)) for a, b in once] == [(5290, 5322)]
    assert len(repeating) == 1


def test_no_edge_after_the_start_of_the_repeating_clocks_is_refused():
    with pytest.raises(steps.StepsError, match="no logic edge"):
        steps.windows([edge("rst", 5300.0)], CLOCK, 4 * CLOCK)
    with pytest.raises(steps.StepsError, match="not a period"):
        steps.windows([edge("p1", 20000.0)], 0.0, 0.0)


def test_the_decision_window_follows_each_rising_strobe():
    base = 4 * CLOCK / NS
    found = [edge("xdut.p2e", base + 10, rising=False), edge("xdut.strobe", base + 2200),
             edge("xdut.strobe", base + 3950, rising=False), edge("xdut.p2e", base + 2360),
             edge("xdut.strobe", base + CLOCK / NS + 2200.4)]
    windows = steps.decisions(found, CLOCK, 4 * CLOCK)
    length = steps.DECISION_S / NS
    assert [(round(a / NS, 1), round(b / NS, 1)) for a, b in windows] == \
        [(2200.0, round(2200.4 + length, 1))]


def test_the_decision_window_takes_its_length_just_inside_and_past():
    base = 4 * CLOCK / NS
    found = [edge("xdut.strobe", base + 2200)]
    short = steps.decisions(found, CLOCK, 4 * CLOCK, length=23.9e-9)
    long = steps.decisions(found, CLOCK, 4 * CLOCK, length=24.1e-9)
    assert short[0][1] - short[0][0] == pytest.approx(23.9e-9)
    assert long[0][1] - long[0][0] == pytest.approx(24.1e-9)


def test_a_decision_window_across_the_end_of_the_clock_is_split():
    base = 4 * CLOCK / NS
    windows = steps.decisions([edge("xdut.strobe", base + CLOCK / NS - 5)], CLOCK, 4 * CLOCK)
    assert windows[0] == (0.0, pytest.approx(steps.DECISION_S - 5e-9))
    assert windows[-1] == (pytest.approx(CLOCK - 5e-9), CLOCK)


def test_a_decision_window_without_a_rising_strobe_is_refused():
    base = 4 * CLOCK / NS
    with pytest.raises(steps.StepsError, match="no rising edge of xdut.strobe"):
        steps.decisions([edge("xdut.strobe", base + 2200, rising=False)], CLOCK, 4 * CLOCK)
    with pytest.raises(steps.StepsError, match="no rising edge of xdut.strobe"):
        steps.decisions([edge("xdut.strobe", 100.0)], CLOCK, 4 * CLOCK)


# ----------------------------------------------------------------------------
# Sources and decks
# ----------------------------------------------------------------------------
def test_breakpoints_fill_each_window_at_the_spacing():
    text, count, first = steps.sources([(100e-9, 110e-9)], [(5e-6, 5.004e-6)], CLOCK, 2e-9)
    assert count == 6 and first == 3
    repeating = re.search(r"^vstepclk .*pwl\((.*)\) r=0$", text, re.M).group(1).split()
    assert repeating[:4] == ["0", "0", "100000p", "1"] and repeating[-2:] == ["3906250p", "0"]
    assert "vstepone" in text


def test_a_decision_window_takes_its_own_spacing_outside_the_edge_windows():
    text, count, _ = steps.sources([(100e-9, 104e-9)], [], CLOCK, 2e-9,
                                   spanned=[(100e-9, 120e-9)], span_spacing=4e-9)
    times = re.search(r"pwl\((.*)\) r=0", text).group(1).split()[2:-2:2]
    assert times == ["100000p", "102000p", "104000p", "108000p", "112000p", "116000p",
                     "120000p"]
    assert count == 7


def test_one_time_windows_take_their_own_spacing():
    text, _, first = steps.sources([(100e-9, 104e-9)], [(5e-6, 5.01e-6)], CLOCK)
    once = re.search(r"^vstepone .*pwl\((.*)\)$", text, re.M).group(1).split()[2::2]
    assert first == 6 and once[:2] == ["5000000p", "5002000p"]


def test_an_empty_window_or_a_zero_spacing_is_refused():
    with pytest.raises(steps.StepsError, match="no breakpoint"):
        steps.sources([], [], CLOCK)
    with pytest.raises(steps.StepsError, match="not a step"):
        steps.sources([(100e-9, 110e-9)], [], CLOCK, 0.0)
    with pytest.raises(steps.StepsError, match="not a step"):
        steps.sources([(100e-9, 110e-9)], [], CLOCK, spanned=[(0, 1e-9)], span_spacing=0.0)


DECK = """title
vclk clk 0 pulse(0 3.3 0 5n 5n 2u 3.90625u)
.control
save v(dout)
tran 0.48828125u $&stop 0 100n
.endc
.end
"""


def test_the_pre_run_keeps_the_circuit_and_writes_the_nodes():
    text = steps.pre_deck(DECK, ["xdut.p1", "xdut.q"], CLOCK, clocks=8)
    assert text.startswith("title\nvclk clk 0 pulse")
    assert "tran 0.48828125u 3.3203125e-05 0 1n" in text
    assert f"wrdata {steps.TRACE} v(xdut.p1) v(xdut.q)" in text
    planned = steps.planned(DECK, "vstepclk stepclk 0 dc 0\n")
    assert planned.index("vstepclk") < planned.index(".control")


def test_the_step_limit_is_replaced_on_the_tran_line_only():
    text = steps.with_max_step(DECK, "5n")
    assert "tran 0.48828125u $&stop 0 5n\n" in text and "pulse(0 3.3 0 5n 5n 2u" in text
    with pytest.raises(steps.StepsError, match="no 'tran"):
        steps.with_max_step(DECK.replace("tran", "* tran"), "5n")


def test_a_deck_without_control_or_tran_is_refused():
    with pytest.raises(steps.StepsError, match="no .control"):
        steps.pre_deck("title\n.end\n", ["a"], CLOCK)
    with pytest.raises(steps.StepsError, match="no 'tran"):
        steps.pre_deck(DECK.replace("tran 0.48828125u $&stop 0 100n", "op"), ["a"], CLOCK)
    with pytest.raises(steps.StepsError, match="no .control"):
        steps.planned("title\n.end\n", "v1 a 0 0\n")


# ----------------------------------------------------------------------------
# Trace on file
# ----------------------------------------------------------------------------
def write(path, header, rows):
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return path


def test_a_repeated_time_is_read_and_a_falling_one_refused(tmp_path):
    columns = steps.read(write(tmp_path / "a.txt", " time v(xdut.p1)",
                               ["0 0", "1e-9 3.3", "1e-9 3.3", "2e-9 0"]), ["xdut.p1"])
    assert list(columns) == ["time", "xdut.p1"]
    with pytest.raises(steps.StepsError, match="time falls"):
        steps.read(write(tmp_path / "b.txt", "time v(xdut.p1)", ["0 0", "2e-9 1", "1e-9 0"]),
                   ["xdut.p1"])


def test_missing_and_garbled_traces_are_refused(tmp_path):
    with pytest.raises(steps.StepsError, match="cannot read"):
        steps.read(tmp_path / "none.txt", ["xdut.p1"])
    with pytest.raises(steps.StepsError, match="no column xdut.q"):
        steps.read(write(tmp_path / "a.txt", "time v(xdut.p1)", ["0 0", "1e-9 1"]), ["xdut.q"])
    with pytest.raises(steps.StepsError):
        steps.read(write(tmp_path / "b.txt", "time v(xdut.p1)", ["0 0", "1e-9 x"]), ["xdut.p1"])
    with pytest.raises(steps.StepsError, match="NaN"):
        steps.read(write(tmp_path / "c.txt", "time v(xdut.p1)", ["0 0", "1e-9 nan"]), ["xdut.p1"])
    with pytest.raises(steps.StepsError, match="rows"):
        steps.read(write(tmp_path / "d.txt", "time v(xdut.p1)", ["0 0 1", "1e-9 1 1"]),
                   ["xdut.p1"])

# ============================================================================
# test_events.py  edges of the clock generator grouped into events
# ============================================================================
import pytest

from tumsize import events, steps

STEP_NS = 0.1
VDD     = 3.3


def ramp(start_ns, length_ns, rising=True):
    """A linear edge from one rail to the other, as a function of time in ns."""
    def shape(moment_ns):
        share = min(max((moment_ns - start_ns) / length_ns, 0.0), 1.0)
        return VDD * (share if rising else 1.0 - share)
    return shape


def write_trace(path, nodes, end_ns, garble=None):
    """ngspice wrdata file of the given {node: shape in ns}."""
    names = list(nodes)
    lines = ["time " + " ".join(f"v({name})" for name in names)]
    for index in range(round(end_ns / STEP_NS) + 1):
        moment = index * STEP_NS
        lines.append(f"{moment * 1e-9:.6e} " +
                     " ".join(f"{nodes[name](moment):.6f}" for name in names))
    if garble is not None:
        lines[garble] = lines[garble].replace(" ", " x", 1)
    path.write_text("\n".join(lines) + "\n")
    return path


def clock_start_ns(index):
    return (events.FIRST_S + index * events.CLOCK_S) * 1e9


def edge(node, start_ns, end_ns):
    return steps.Edge(node, start_ns * 1e-9, end_ns * 1e-9)


# ----------------------------------------------------------------------------
# Grouping
# ----------------------------------------------------------------------------
def test_edges_just_inside_the_join_make_one_event():
    gap = events.JOIN_S * 1e9 - 0.1
    found = events.group([edge("a", 0, 2), edge("b", 2 + gap, 5 + gap)])
    assert len(found) == 1
    assert found[0].span_ns == pytest.approx(5 + gap)


def test_edges_just_past_the_join_make_two_events():
    gap = events.JOIN_S * 1e9 + 0.1
    found = events.group([edge("a", 0, 2), edge("b", 2 + gap, 5 + gap)])
    assert [event.span_ns for event in found] == pytest.approx([2, 3])


def test_grouping_does_not_depend_on_the_order_of_the_edges():
    found = [edge("a", 0, 2), edge("b", 30, 31), edge("c", 1, 12), edge("d", 15, 16)]
    forward = events.group(found)
    backward = events.group(list(reversed(found)))
    assert [(e.start, e.end) for e in forward] == [(e.start, e.end) for e in backward]
    assert [event.span_ns for event in forward] == pytest.approx([16, 1])


def test_an_edge_inside_a_long_one_does_not_shorten_the_event():
    found = events.group([edge("long", 0, 25), edge("short", 3, 4)])
    assert len(found) == 1
    assert found[0].span_ns == pytest.approx(25)


def test_figures_take_the_most_events_and_the_longest_in_either_order():
    one = [events.Event(0, 10e-9, ("a",)), events.Event(1e-6, 1.019e-6, ("b",))]
    two = [events.Event(0, 12e-9, ("a",))]
    for found in ({4: one, 5: two}, {4: two, 5: one}):
        worst = events.figures(found)
        assert worst["events"] == 2
        assert worst["event_ns"] == pytest.approx(19)


def test_no_event_fails():
    with pytest.raises(events.EventsError):
        events.figures({})
    with pytest.raises(events.EventsError):
        events.figures({4: []})


# ----------------------------------------------------------------------------
# Trace: a hand count of edges of known slope
# ----------------------------------------------------------------------------
def bench_nodes():
    """Two events in each judged clock: the first of edges from 11 to 32 ns after the
    clock's start, the second a lone edge 1 us later; an 80 ns ramp, which is no edge."""
    nodes = {}
    for index in events.JUDGED:
        base = clock_start_ns(index)
        nodes[f"a{index}"] = ramp(base + 10, 4)        # band from 11 to 13 ns
        nodes[f"b{index}"] = ramp(base + 14, 24)       # band from 20 to 32 ns, 7 ns on
        nodes[f"c{index}"] = ramp(base + 1000, 2, rising=False)
        nodes[f"slow{index}"] = ramp(base + 2000, 80)
    return nodes


def test_events_of_a_trace_by_hand(tmp_path):
    end = clock_start_ns(max(events.JUDGED) + 1)
    path = write_trace(tmp_path / events.TRACE, bench_nodes(), end)
    found = events.clocks(events.read(path))
    assert sorted(found) == list(events.JUDGED)
    for index, clock in found.items():
        assert len(clock) == 2
        # the band edges lie between samples, so each end moves by at most a step
        assert clock[0].span_ns == pytest.approx(32 - 11, abs=2 * STEP_NS)
        assert clock[1].span_ns == pytest.approx(1, abs=2 * STEP_NS)
        assert set(clock[0].nodes) == {f"a{index}", f"b{index}"}
    worst = events.figures(found)
    assert worst["events"] == 2
    assert worst["event_ns"] == pytest.approx(21, abs=2 * STEP_NS)


def test_main_prints_each_event(tmp_path, capsys):
    end = clock_start_ns(max(events.JUDGED) + 1)
    write_trace(tmp_path / events.TRACE, bench_nodes(), end)
    assert events.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "events = 2" in lines
    assert len([line for line in lines if line.startswith("event_ns = ")]) == 4


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------
def test_missing_trace_fails(tmp_path, capsys):
    assert events.main([str(tmp_path)]) == 1
    assert "events: error" in capsys.readouterr().err


def test_garbled_trace_fails(tmp_path):
    end = clock_start_ns(max(events.JUDGED) + 1)
    path = write_trace(tmp_path / events.TRACE, bench_nodes(), end, garble=40)
    with pytest.raises(events.EventsError):
        events.clocks(events.read(path))


def test_trace_that_ends_early_fails(tmp_path):
    end = clock_start_ns(max(events.JUDGED)) + 100
    path = write_trace(tmp_path / events.TRACE, bench_nodes(), end)
    with pytest.raises(events.EventsError, match="before clock"):
        events.clocks(events.read(path))


def test_trace_without_edges_fails(tmp_path):
    end = clock_start_ns(max(events.JUDGED) + 1)
    path = write_trace(tmp_path / events.TRACE, {"flat": lambda moment: 1.65}, end)
    with pytest.raises(events.EventsError, match="no edge"):
        events.clocks(events.read(path))


def test_header_without_time_fails(tmp_path):
    path = tmp_path / events.TRACE
    path.write_text("v(a) v(b)\n0 1\n1 2\n")
    with pytest.raises(events.EventsError):
        events.read(path)

# ============================================================================
# events.py  edges of the clock generator grouped into events
# ============================================================================
# Plan section 3.3: the logic's edges of one clock fall into at most six
# events, each a set of edges within 20 ns of each other at every corner. An
# edge is a crossing from 25 % to 75 % of VDD (or back) within 30 ns, as the
# breakpoint plan of the sndr bench finds it (tumsize.steps); slower crossings
# are ramps, which need no breakpoint. Two edges belong to one event where the
# later starts at most JOIN_S after the earlier group ends, since their
# breakpoint windows, each MARGIN_S wider on either side, then merge.
import sys
from dataclasses import dataclass
from pathlib import Path

from . import steps
from .startup import run_folder

TRACE   = "clockgen_trace.txt"
VDD     = 3.3
CLOCK_S = 3.90625e-6
FIRST_S = 0.244e-6             # first rising edge of the bench's CLK
JUDGED  = (4, 5)               # clocks from that edge: both bits of the comparator
BEFORE_S = 50e-9               # each judged clock starts this long before CLK rises
JOIN_S  = 2 * steps.MARGIN_S


class EventsError(Exception):
    pass


@dataclass
class Event:
    start: float               # s, first edge's start within the run
    end: float                 # s, last edge's end
    nodes: tuple

    @property
    def span_ns(self):
        return (self.end - self.start) * 1e9


# ----------------------------------------------------------------------------
# Trace and edges
# ----------------------------------------------------------------------------
def read(path):
    """Columns of the bench's wrdata file by node, time first."""
    path = Path(path)
    try:
        with open(path) as handle:
            header = handle.readline().split()
    except OSError as err:
        raise EventsError(f"cannot read {path}: {err}") from err
    names = [steps.VECTOR.fullmatch(word).group(1).lower() if steps.VECTOR.fullmatch(word)
             else word.lower() for word in header]
    if not names or names[0] != "time" or len(names) < 2:
        raise EventsError(f"{path}: the header {' '.join(header)!r} does not start with time "
                          f"and a node")
    try:
        return steps.read(path, names[1:])
    except steps.StepsError as err:
        raise EventsError(str(err)) from err


def group(found, join=JOIN_S):
    """Events of a list of edges, in any order: an edge joins the open event where it
    starts at most `join` after that event's end."""
    events = []
    for edge in sorted(found, key=lambda item: (item.start, item.end)):
        if events and edge.start <= events[-1].end + join:
            last = events[-1]
            events[-1] = Event(last.start, max(last.end, edge.end), last.nodes + (edge.node,))
        else:
            events.append(Event(edge.start, edge.end, (edge.node,)))
    return events


def clocks(columns, vdd=VDD, judged=JUDGED, clock=CLOCK_S, first=FIRST_S, before=BEFORE_S):
    """Events of each judged clock, {clock index: [Event]}."""
    time = columns["time"]
    found = steps.edges(columns, vdd)
    result = {}
    for index in judged:
        start = first + index * clock - before
        if time[-1] < start + clock:
            raise EventsError(f"the trace ends at {time[-1] * 1e6:.3f} us, before clock "
                              f"{index} ends at {(start + clock) * 1e6:.3f} us")
        inside = [edge for edge in found if start <= edge.start < start + clock]
        if not inside:
            raise EventsError(f"no edge in clock {index}")
        result[index] = group(inside)
    return result


def figures(found):
    """Most events in a judged clock and the longest event."""
    if not found or not all(found.values()):
        raise EventsError("no event")
    return {"events": max(len(events) for events in found.values()),
            "event_ns": max(event.span_ns for events in found.values() for event in events)}


def main(argv=None):
    """Print the events of a clockgen run folder: [DIR], else SIGNOFF_DIR."""
    directory = run_folder(argv, "events")
    if directory is None:
        return 1
    try:
        found = clocks(read(Path(directory) / TRACE))
        worst = figures(found)
    except EventsError as err:
        print(f"events: error: {err}", file=sys.stderr)
        return 1
    for index, events in found.items():
        start = FIRST_S + index * CLOCK_S
        for event in events:
            nodes = " ".join(dict.fromkeys(event.nodes))
            print(f"* clock {index}: {(event.start - start) * 1e9:8.1f} ns, "
                  f"{event.span_ns:5.1f} ns long: {nodes}")
    print(f"events = {worst['events']}")
    for events in found.values():
        for event in events:
            print(f"event_ns = {event.span_ns:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

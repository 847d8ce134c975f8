# ============================================================================
# steps.py  breakpoint windows over the edges of the logic
# ============================================================================
import re
from dataclasses import dataclass

import numpy as np

LOW_FRACTION  = 0.25           # an edge runs from 25 % to 75 % of VDD
HIGH_FRACTION = 0.75
SLOW_S        = 30e-9          # slower crossings are ramps, which need no window
MARGIN_S      = 4e-9           # before and after each edge of the repeating windows
ONCE_BEFORE_S = 10e-9          # around each edge before the clock settles
ONCE_AFTER_S  = 20e-9
SPACING_S     = 3e-9           # breakpoints inside an edge window
SPAN_SPACING_S = 4e-9          # and inside a decision window, where no edge window lies
ONCE_SPACING_S = 2e-9          # and inside a one-time window
STROBE        = "xdut.strobe"  # the comparator decides after its rising edge
DECISION_S    = 24e-9          # window from the strobe's edge over the decision
PRE_CLOCKS    = 8              # clocks of the pre-run
PERIODIC_FROM = 4              # its clocks from here on set the repeating windows
PRE_MAX_STEP  = "1n"
TRACE         = "steps_trace.txt"
WATCHED       = ("clockgen", "comparator", "bias")
SUPPLIES      = {"vdd", "vss", "0", "gnd"}


class StepsError(Exception):
    pass


@dataclass(frozen=True)
class Edge:
    node: str
    start: float               # s, last sample outside the band before the crossing
    end: float                 # s, first sample outside the band after it
    rising: bool = True


# ----------------------------------------------------------------------------
# Nets that carry logic
# ----------------------------------------------------------------------------
def _subcircuits(text):
    """{name: (ports, device lines)} of every .subckt in a netlist."""
    found = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif head == ".ends":
            current = None
        elif current is not None and not head.startswith("."):
            found[current][1].append(words)
    return found


def _nets(words):
    """Nets of one instance line: every word after the name up to the model or subcircuit."""
    end = next((index for index, word in enumerate(words) if "=" in word), len(words))
    return [word.lower() for word in words[1:end - 1]]


def watched_nodes(netlists, top="mod2", instance="xdut", cells=WATCHED):
    """Bench names of the nets of the clock generator, comparator and bias inside the top cell.

    The top cell's ports are left out, since the bench drives them.
    """
    circuits = {}
    for text in netlists:
        circuits.update(_subcircuits(text))
    if top not in circuits:
        raise StepsError(f"no subcircuit {top} in the netlists")
    ports, lines = circuits[top]
    nodes = []
    for words in lines:
        nets = _nets(words)
        cell = words[len(nets) + 1].lower() if len(words) > len(nets) + 1 else ""
        if cell not in cells:
            continue
        if cell not in circuits:
            raise StepsError(f"{top} uses {cell}, which no netlist defines")
        inner_ports, inner_lines = circuits[cell]
        nodes += [f"{instance}.{net}" for net in nets if net not in ports and net not in SUPPLIES]
        for inner in inner_lines:
            nodes += [f"{instance}.{words[0].lower()}.{net}" for net in _nets(inner)
                      if net not in inner_ports and net not in SUPPLIES]
    unique = list(dict.fromkeys(nodes))
    if not unique:
        raise StepsError(f"{top} holds none of {', '.join(cells)}")
    return unique


# ----------------------------------------------------------------------------
# Edges of a trace
# ----------------------------------------------------------------------------
VECTOR = re.compile(r"v\((.+)\)", re.I)


def read(path, nodes):
    """Columns of the pre-run's wrdata file by node, time first.

    ngspice writes a breakpoint's time twice, so time may repeat but never fall.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            values = np.loadtxt(handle, ndmin=2)
    except OSError as err:
        raise StepsError(f"cannot read {path}: {err}") from err
    except ValueError as err:
        raise StepsError(f"{path}: {err}") from err
    names = [(VECTOR.fullmatch(word).group(1) if VECTOR.fullmatch(word) else word).lower()
             for word in header]
    missing = [node for node in ("time", *nodes) if node not in names]
    if missing:
        raise StepsError(f"{path} has no column {', '.join(missing[:3])}")
    if values.shape[0] < 2 or values.shape[1] != len(names):
        raise StepsError(f"{path} holds {values.shape[0]} rows of {values.shape[1]} values "
                         f"under {len(names)} names")
    if not np.all(np.isfinite(values)):
        raise StepsError(f"{path} holds NaN or inf")
    if np.any(np.diff(values[:, 0]) < 0):
        raise StepsError(f"{path}: time falls")
    return {name: values[:, index] for index, name in enumerate(names)}


def edges(columns, vdd, slow=SLOW_S):
    """Every crossing of VDD / 2 that passes from one band edge to the other within `slow`."""
    time = np.asarray(columns["time"], dtype=float)
    low, high, middle = LOW_FRACTION * vdd, HIGH_FRACTION * vdd, vdd / 2
    found = []
    for node, values in columns.items():
        if node == "time":
            continue
        values = np.asarray(values, dtype=float)
        if values.size != time.size:
            raise StepsError(f"{node} holds {values.size} samples, time {time.size}")
        if values.min() > low or values.max() < high:
            continue
        outside = (values <= low) | (values >= high)
        above = values > middle
        for index in np.nonzero(above[1:] != above[:-1])[0]:
            before = np.nonzero(outside[:index + 1])[0]
            after = np.nonzero(outside[index + 1:])[0]
            if before.size == 0 or after.size == 0:
                continue
            start, end = time[before[-1]], time[index + 1 + after[0]]
            if end - start < slow:
                found.append(Edge(node, float(start), float(end), bool(above[index + 1])))
    return sorted(found, key=lambda edge: edge.start)


# ----------------------------------------------------------------------------
# Windows and their breakpoints
# ----------------------------------------------------------------------------
def _merge(intervals):
    merged = []
    for start, end in sorted(intervals):
        if merged and start <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], end)
        else:
            merged.append([start, end])
    return [tuple(pair) for pair in merged]


def _fold(start, length, clock, name):
    """A window of the given start and length, folded into the clock."""
    start %= clock
    end = start + length
    if length >= clock:
        raise StepsError(f"the window of {name} is as long as the clock")
    if end > clock:
        return [(start, clock), (0.0, end - clock)]
    return [(start, end)]


def windows(found, clock, periodic_from, margin=MARGIN_S, before=ONCE_BEFORE_S,
            after=ONCE_AFTER_S):
    """Repeating windows (phase within the clock) and one-time windows (absolute), in s.

    Edges from `periodic_from` on set the repeating windows; earlier ones, with the
    release of the bias cell and the first clocks, get windows of their own.
    """
    if clock <= 0:
        raise StepsError(f"a clock of {clock:g} s is not a period")
    later = [edge for edge in found if edge.start >= periodic_from]
    if not later:
        raise StepsError(f"no logic edge after {periodic_from * 1e6:.3f} us of the pre-run")
    repeating = []
    for edge in later:
        repeating += _fold(edge.start - margin, edge.end - edge.start + 2 * margin, clock,
                           f"{edge.node} at {edge.start * 1e6:.3f} us")
    once = [(max(0.0, edge.start - before), edge.end + after)
            for edge in found if edge.start < periodic_from]
    return _merge(repeating), _merge(once)


def decisions(found, clock, periodic_from, node=STROBE, length=DECISION_S):
    """Repeating windows from each rising edge of the strobe, DECISION_S long.

    The comparator decides within the window for every input 10 uV or more
    beyond its offset at every corner (design review J3; doc/mod2.rst,
    section 5.7); a decision closer to the offset may fall after it.
    """
    starts = [edge.start for edge in found
              if edge.node == node and edge.rising and edge.start >= periodic_from]
    if not starts:
        raise StepsError(f"no rising edge of {node} after {periodic_from * 1e6:.3f} us")
    found_windows = []
    for start in starts:
        found_windows += _fold(start, length, clock, f"the decision after {node}")
    return _merge(found_windows)


def _grid(intervals, spacing):
    times = set()
    for start, end in intervals:
        count = int(np.floor((end - start) / spacing + 1e-9))
        times.update(round((start + index * spacing) * 1e12) for index in range(count + 1))
    return sorted(times)


def sources(repeating, once, clock, spacing=SPACING_S, spanned=(), span_spacing=SPAN_SPACING_S):
    """Two PWL sources whose corners are the breakpoints of both kinds of window."""
    if spacing <= 0 or span_spacing <= 0:
        raise StepsError(f"a spacing of {min(spacing, span_spacing):g} s is not a step")
    period = round(clock * 1e12)
    inside = lambda time: any(start * 1e12 <= time <= end * 1e12 for start, end in repeating)
    grid = set(_grid(repeating, spacing))
    grid.update(time for time in _grid(spanned, span_spacing) if not inside(time))
    inner = [time for time in sorted(grid) if 0 < time < period]
    if not inner:
        raise StepsError("the repeating windows hold no breakpoint")
    points = ["0 0"] + [f"{time}p {index % 2}" for index, time in enumerate(inner, 1)]
    points.append(f"{period}p 0")
    lines = ["* breakpoints over the edges of the logic, written by tumsize.steps",
             f"vstepclk stepclk 0 pwl({' '.join(points)}) r=0",
             "rstepclk stepclk 0 1k"]
    first = [time for time in _grid(once, ONCE_SPACING_S) if time > 0]
    if first:
        points = ["0 0"] + [f"{time}p {index % 2}" for index, time in enumerate(first, 1)]
        lines += [f"vstepone stepone 0 pwl({' '.join(points)})", "rstepone stepone 0 1k"]
    return "\n".join(lines) + "\n", len(inner), len(first)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
CONTROL = re.compile(r"^\.control\b", re.M | re.I)
TRAN    = re.compile(r"^tran\s+(\S+)\s+\S+\s+0\s+\S+[ \t]*$", re.M)


def pre_deck(text, nodes, clock, clocks=PRE_CLOCKS, max_step=PRE_MAX_STEP):
    """The bench's circuit with a short run at a small step that writes the watched nodes."""
    found = CONTROL.search(text)
    if found is None:
        raise StepsError("the deck has no .control block")
    step = TRAN.search(text)
    if step is None:
        raise StepsError("the deck has no 'tran STEP STOP 0 MAXSTEP' line")
    vectors = " ".join(f"v({node})" for node in nodes)
    return (text[:found.start()] +
            ".control\n"
            "set num_threads=1\n"
            "set wr_singlescale\n"
            "set wr_vecnames\n"
            "option noinit\n"
            f"save {vectors}\n"
            f"tran {step.group(1)} {clock * (clocks + 0.5):.9g} 0 {max_step}\n"
            f"wrdata {TRACE} {vectors}\n"
            "rusage all\n"
            "quit\n"
            ".endc\n"
            ".end\n")


def with_max_step(text, max_step):
    """The deck with another step limit on its tran line."""
    found = TRAN.search(text)
    if found is None:
        raise StepsError("the deck has no 'tran STEP STOP 0 MAXSTEP' line")
    line = found.group(0).split()
    return text[:found.start()] + " ".join(line[:-1] + [max_step]) + text[found.end():]


def planned(text, plan):
    """The deck with the breakpoint sources ahead of its .control block."""
    found = CONTROL.search(text)
    if found is None:
        raise StepsError("the deck has no .control block")
    return text[:found.start()] + plan + "\n" + text[found.start():]

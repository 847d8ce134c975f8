# ============================================================================
# test_sndr.py  bitstream and integrator peaks of the sndr bench
# ============================================================================
import re
import shutil
import subprocess

import numpy as np
import pytest

from conftest import ROOT
from tumsize import loop as loopmod
from tumsize import sndr, spectrum

CLOCKS = 4160
STEP = 3.90625e-6 / sndr.POINTS_A_CLOCK


@pytest.fixture(scope="module")
def modulated():
    model = loopmod.from_units(50e-15, 2, 16, 4, 8, 1, noise=False)
    u = loopmod.tone(4096, 5, -6, 3.3, warmup=CLOCKS - 4096)
    result = loopmod.simulate(model, u)
    return result.bits[0], result.y1[0], result.y2[0]


def columns(bits, y1, y2):
    """A linearised trace as the deck writes it, eight points a clock."""
    points = len(bits) * sndr.POINTS_A_CLOCK + 1
    held = lambda values: np.append(np.repeat(values, sndr.POINTS_A_CLOCK), values[-1])
    dout = held(np.where(bits > 0, 3.3, 0.0))
    return {"time": np.arange(points) * STEP, "dout": dout,
            "xdut.o1p": 1.65 + held(y1) / 2, "xdut.o1n": 1.65 - held(y1) / 2,
            "xdut.o2p": 1.65 + held(y2) / 2, "xdut.o2n": 1.65 - held(y2) / 2}


def write(path, data):
    names = list(data)
    lines = [" ".join(["time" if name == "time" else f"v({name})" for name in names])]
    for index in range(len(data["time"])):
        lines.append(" ".join(f"{data[name][index]:.9e}" for name in names))
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------
# Against the loop model and a direct spectrum
# ----------------------------------------------------------------------------
def test_sndr_and_peaks_of_a_known_bitstream(modulated, tmp_path):
    bits, y1, y2 = modulated
    result = sndr.measure(sndr.read(write(tmp_path / "t.txt", columns(bits, y1, y2))))
    direct = spectrum.sndr(bits[-4096:], 5, 128)
    assert result.sndr_db == pytest.approx(direct.sndr_db, abs=1e-9)
    assert result.peak1_v == pytest.approx(np.abs(y1[-4096:]).max(), rel=1e-6)
    assert result.peak2_v == pytest.approx(np.abs(y2[-4096:]).max(), rel=1e-6)
    assert result.excursion1_v == pytest.approx(result.peak1_v, rel=1e-6)
    assert 40 < result.ones_pct < 60


@pytest.mark.parametrize("first, second", [(0.9, -1.0), (-1.0, 0.9)])
def test_peak_is_the_largest_in_either_order(modulated, first, second):
    bits, y1, y2 = modulated
    y1 = np.zeros_like(y1)
    y1[-3000], y1[-100] = first, second
    y1[10] = 3.0
    result = sndr.measure(columns(bits, y1, y2))
    assert result.peak1_v == pytest.approx(1.0)
    assert result.excursion1_v == pytest.approx(1.0)


def test_an_excursion_inside_a_phase_is_kept_apart(modulated):
    bits, y1, y2 = modulated
    data = columns(bits, y1, y2)
    spike = 8 * (len(bits) - 50) + 5
    data["xdut.o1p"][spike] += 1.5
    result = sndr.measure(data)
    assert result.peak1_v == pytest.approx(np.abs(y1[-4096:]).max(), rel=1e-6)
    expected = max(np.abs(y1[-4096:]).max(), abs(y1[-50] + 1.5))
    assert result.excursion1_v == pytest.approx(expected, rel=1e-6)


# ----------------------------------------------------------------------------
# Excursions from the accepted time points
# ----------------------------------------------------------------------------
STUB_CLOCKS = 4100


def pulse(node, base, peaks):
    """PWL source of a node about base with 2 ns plateaus at each (time, offset)."""
    points = ["0 1.65"]
    for moment, offset in peaks:
        points += [f"{moment:.9e} {base}", f"{moment + 1e-9:.9e} {base + offset}",
                   f"{moment + 3e-9:.9e} {base + offset}", f"{moment + 4e-9:.9e} {base}"]
    return f"v{node} {node} 0 pwl({' '.join(points)})"


def stub_deck():
    """The sndr bench's control block on a stub of mod2 whose integrator outputs
    hold short plateaus between the points of the linearised trace: +1.6 and
    -1.0 V on integrator 1, +0.4 and -0.9 V on integrator 2, differentially."""
    bench = (ROOT / "benches" / "sndr.sp").read_text()
    control = bench[bench.index(".control"):bench.index(".endc") + len(".endc")]
    control = sndr.STOP.sub(lambda match: f"{match.group(1)}{STUB_CLOCKS}{match.group(3)}",
                            control)
    clock = 3.90625e-6
    # 0.1 us into a clock, between its first and second trace points
    first, second = clock * 4000 + 0.1e-6, clock * 4050 + 0.1e-6
    sources = [pulse("o1p", 1.65, [(first, 0.8), (second, -0.5)]),
               pulse("o1n", 1.65, [(first, -0.8), (second, 0.5)]),
               pulse("o2p", 1.65, [(first, 0.2), (second, -0.45)]),
               pulse("o2n", 1.65, [(first, -0.2), (second, 0.45)]),
               "vdout dout 0 3.3"]
    return ("stub of mod2 for the excursion lines of the sndr bench\n.subckt stub dout\n" +
            "\n".join(sources) + "\n.ends\nxdut dout stub\n" + control + "\n.end\n")


@pytest.fixture(scope="module")
def stub_run(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("stub")
    (folder / "stub.sp").write_text(stub_deck())
    proc = subprocess.run(["ngspice", "-b", "stub.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=300)
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    return folder, proc.stdout


def test_a_peak_between_trace_points_is_held_by_the_accepted_points(stub_run):
    """The plateaus fall between two points of the linearised trace, which misses
    them, while the accepted points give each by hand; integrator 1 takes its
    positive peak and integrator 2 its negative one, so both orders are held."""
    folder, log = stub_run
    found = sndr.excursions(log)
    assert found[1] == pytest.approx(1.6, abs=1e-6)
    assert found[2] == pytest.approx(0.9, abs=1e-6)
    trace = sndr.read(folder / sndr.TRACE)
    traced = np.abs(trace["xdut.o1p"] - trace["xdut.o1n"]).max()
    assert traced < 0.1


def test_the_accepted_excursions_replace_the_traced_ones(modulated):
    bits, y1, y2 = modulated
    result = sndr.measure(columns(bits, y1, y2))
    log = f"excursion1_v = {result.excursion1_v + 0.5}\nexcursion2_v = {result.excursion2_v}\n"
    replaced = sndr.with_excursions(result, log)
    assert replaced.excursion1_v == pytest.approx(result.excursion1_v + 0.5)
    assert replaced.excursion2_v == pytest.approx(result.excursion2_v)
    assert replaced.sndr_db == result.sndr_db


def test_accepted_excursions_below_the_trace_are_refused(modulated):
    bits, y1, y2 = modulated
    result = sndr.measure(columns(bits, y1, y2))
    log = f"excursion1_v = {result.excursion1_v * 0.999}\nexcursion2_v = {result.excursion2_v}\n"
    with pytest.raises(sndr.SndrError, match="below the linearised trace"):
        sndr.with_excursions(result, log)


@pytest.mark.parametrize("log", ["excursion1_v = 1.2\n",
                                 "excursion1_v = \nexcursion2_v = 0.5\n",
                                 "excursion1_v = nan\nexcursion2_v = 0.5\n",
                                 "excursion1_v = 1.2\nexcursion1_v = 1.3\nexcursion2_v = 0.5\n",
                                 "excursion1_v = -1.2\nexcursion2_v = 0.5\n", ""])
def test_missing_or_garbled_excursions_are_refused(log):
    with pytest.raises(sndr.SndrError):
        sndr.excursions(log)


# ----------------------------------------------------------------------------
# Refused records
# ----------------------------------------------------------------------------
def test_a_short_run_is_refused(modulated):
    bits, y1, y2 = modulated
    with pytest.raises(sndr.SndrError, match="fewer than 4096"):
        sndr.measure(columns(bits[:4095], y1[:4095], y2[:4095]))


def test_an_undecided_bit_is_refused(modulated):
    bits, y1, y2 = modulated
    data = columns(bits, y1, y2)
    data["dout"][8 * (len(bits) - 100) + sndr.BIT_POINT] = 1.7
    with pytest.raises(sndr.SndrError, match="between the logic levels"):
        sndr.measure(data)


def test_an_uneven_step_is_refused(modulated, tmp_path):
    bits, y1, y2 = modulated
    data = columns(bits[:50], y1[:50], y2[:50])
    data["time"][20] += STEP / 3
    with pytest.raises(sndr.SndrError, match="one time step"):
        sndr.read(write(tmp_path / "t.txt", data))


def test_garbled_and_missing_traces_are_refused(modulated, tmp_path):
    bits, y1, y2 = modulated
    path = write(tmp_path / "t.txt", columns(bits[:50], y1[:50], y2[:50]))
    lines = path.read_text().splitlines()
    lines[30] = lines[30].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(sndr.SndrError, match="cannot read"):
        sndr.read(path)
    with pytest.raises(sndr.SndrError, match="no trace"):
        sndr.read(tmp_path / "none.txt")
    data = columns(bits[:50], y1[:50], y2[:50])
    del data["xdut.o2n"]
    with pytest.raises(sndr.SndrError, match="xdut.o2n"):
        sndr.read(write(tmp_path / "u.txt", data))


# ----------------------------------------------------------------------------
# Deck length and cost
# ----------------------------------------------------------------------------
def test_deck_is_cut_to_the_asked_clocks():
    text = "tran 1u $&stop\nlet stop = 3.90625e-6 * 4160.5\n"
    assert sndr.shortened(text, None) == (text, 4160)
    cut, clocks = sndr.shortened(text, 12)
    assert clocks == 12 and "* 12.5" in cut
    with pytest.raises(sndr.SndrError, match="single"):
        sndr.shortened("let stop = 1\n", 12)
    with pytest.raises(sndr.SndrError, match="not a run"):
        sndr.shortened(text, 0)


LOG = ("Transient iterations = 4000\nTransient timepoints = 620\nAccepted timepoints = 500\n"
       "Total analysis time (seconds) = 12.5\n")


def test_cost_needs_every_count():
    assert sndr.cost(LOG) == {"points": 500, "iterations": 4000, "timepoints": 620,
                              "cpu_s": 12.5}
    with pytest.raises(sndr.SndrError, match="iterations"):
        sndr.cost(LOG.replace("Transient iterations = 4000\n", ""))
    with pytest.raises(sndr.SndrError, match="cpu_s"):
        sndr.cost(LOG.replace("Total analysis", "Total"))
    with pytest.raises(sndr.SndrError, match="no transient time point"):
        sndr.cost(LOG.replace("timepoints = 620", "timepoints = 0"))


def test_a_stopped_run_names_its_node_and_clocks():
    line = ('doAnalyses: TRAN:  Timestep too small; time = 9.45003e-06, timestep = 1.25e-19: '
            'trouble with node "xdut.xb.r1"\n')
    assert sndr.stopped(LOG) is None
    assert sndr.stopped(LOG + line) == (9.45003e-06, "xdut.xb.r1")
    # 9.45 us is 2.42 clocks from the start, 1.92 after the release
    assert sndr.clocks_done(9.45003e-06) == 1
    assert sndr.clocks_done(3.90625e-6 * 2.5 - 1e-12) == 1
    assert sndr.clocks_done(3.90625e-6 * 2.5 + 1e-12) == 2
    with pytest.raises(sndr.SndrError, match="stop time"):
        sndr.stopped(line.replace("9.45003e-06", "nine"))

# ============================================================================
# loop.py  behavioural model of the second-order 1-bit loop
# ============================================================================
# Voltages are differential. Full scale is +-vdd, the DAC returns +-vdd, and
# each integrator output moves by half its differential state around VCM.
import math
from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23


class LoopError(Exception):
    pass


@dataclass(frozen=True)
class Stage:
    cs: float                  # sampling capacitor, F
    ci: float                  # feedback capacitor, F
    cd: float = 0.0            # DAC capacitor of its own, F (0: the DAC uses cs)
    cp: float = 0.0            # summing-node parasitic, F
    gain: float = math.inf     # OTA DC gain, V/V
    gbw: float = math.inf      # OTA unity-gain frequency in the integrator load, Hz
    slew: float = math.inf     # differential output slew rate, V/s
    limit: float = math.inf    # largest excursion of each output from VCM, V
    soft: bool = False         # tanh compression instead of a hard clip

    @property
    def k(self):
        return self.cs / self.ci

    @property
    def kd(self):
        return (self.cd or self.cs) / self.ci

    @property
    def beta(self):
        return self.ci / (self.ci + self.cs + self.cd + self.cp)


@dataclass(frozen=True)
class Loop:
    first: Stage
    second: Stage
    vdd: float = 3.3
    fs: float = 256e3
    offset: float = 0.0        # comparator offset, V
    settle_time: float = 1.8e-6
    temp_c: float = 27.0
    noise_factor: float = 8.0  # sampled variance in units of kT/Cs, both sides and phases
    noise: bool = True


def from_units(unit_f, cs1, ci1, cs2, ci2, cd2, **options):
    """A loop from capacitor unit counts, with ideal OTAs unless told otherwise."""
    first = Stage(cs=cs1 * unit_f, ci=ci1 * unit_f)
    second = Stage(cs=cs2 * unit_f, ci=ci2 * unit_f, cd=cd2 * unit_f)
    return Loop(first=first, second=second, **options)


# ----------------------------------------------------------------------------
# Integrator step
# ----------------------------------------------------------------------------
def _settle(step, stage, time):
    """Output change after one integration phase, with slew and linear settling."""
    if math.isinf(stage.gbw) and math.isinf(stage.slew):
        return step
    tau = 0.0 if math.isinf(stage.gbw) else 1.0 / (2 * math.pi * stage.beta * stage.gbw)
    magnitude = np.abs(step)
    if math.isinf(stage.slew):
        return step * (1 - math.exp(-time / tau))
    linear_limit = stage.slew * tau
    slewing = np.maximum(magnitude - linear_limit, 0.0) / stage.slew
    remaining = np.maximum(time - slewing, 0.0)
    error = np.where(
        slewing >= time,
        magnitude - stage.slew * time,
        np.where(magnitude > linear_limit, linear_limit, magnitude)
        * (np.exp(-remaining / tau) if tau > 0 else 0.0))
    return np.sign(step) * (magnitude - error)


def _limit(state, stage):
    bound = 2 * stage.limit
    if math.isinf(bound):
        return state
    if stage.soft:
        return bound * np.tanh(state / bound)
    return np.clip(state, -bound, bound)


def _leak(stage):
    """Pole and gain of an integrator with a finite-gain OTA."""
    if math.isinf(stage.gain):
        return 1.0, 1.0
    load = 1 + (stage.cs + stage.cd + stage.cp) / stage.ci
    return (1 + 1 / stage.gain) / (1 + load / stage.gain), 1 / (1 + load / stage.gain)


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
@dataclass
class Result:
    bits: np.ndarray           # +1 or -1, shape (runs, samples)
    y1: np.ndarray             # differential states
    y2: np.ndarray
    noise: np.ndarray          # input-referred sampled noise of stage 1, V
    noise2: np.ndarray         # the same of stage 2
    extra: dict = field(default_factory=dict)

    def peak(self, stage):
        """Largest excursion of each output from VCM, V, for every run."""
        state = self.y1 if stage == 1 else self.y2
        return np.max(np.abs(state), axis=-1) / 2


def simulate(loop, u, seeds=(1,), noise1=None, noise2=None):
    """Run the loop on input u (V, differential) once for each seed."""
    u = np.asarray(u, dtype=float)
    if u.ndim != 1 or u.size == 0 or not np.all(np.isfinite(u)):
        raise LoopError("the input must be a finite one-dimensional array")
    runs, samples = len(seeds), u.size
    if loop.first.ci <= 0 or loop.second.ci <= 0 or loop.first.cs <= 0:
        raise LoopError("capacitors must be positive")

    kt = BOLTZMANN * (loop.temp_c + 273.15)
    if noise1 is None:
        noise1 = np.zeros((runs, samples))
        noise2 = np.zeros((runs, samples))
        if loop.noise:
            for row, seed in enumerate(seeds):
                rng = np.random.default_rng(seed)
                noise1[row] = rng.normal(0.0, math.sqrt(loop.noise_factor * kt / loop.first.cs),
                                         samples)
                noise2[row] = rng.normal(0.0, math.sqrt(loop.noise_factor * kt / loop.second.cs),
                                         samples)
    noise1 = np.broadcast_to(np.asarray(noise1, dtype=float), (runs, samples))
    noise2 = np.broadcast_to(np.asarray(noise2 if noise2 is not None else 0.0, dtype=float),
                             (runs, samples))

    first, second, time = loop.first, loop.second, loop.settle_time
    pole1, gain1 = _leak(first)
    pole2, gain2 = _leak(second)

    y1 = np.zeros(runs)
    y2 = np.zeros(runs)
    bits = np.empty((runs, samples))
    trace1 = np.empty((runs, samples))
    trace2 = np.empty((runs, samples))
    for n in range(samples):
        v = np.where(y2 + loop.offset >= 0, 1.0, -1.0)
        bits[:, n] = v
        trace1[:, n] = y1
        trace2[:, n] = y2
        dac = v * loop.vdd
        step1 = gain1 * (first.k * (u[n] + noise1[:, n]) - first.kd * dac)
        step2 = gain2 * (second.k * (y1 + noise2[:, n]) - second.kd * dac)
        y1, y2 = (_limit(pole1 * y1 + _settle(step1, first, time), first),
                  _limit(pole2 * y2 + _settle(step2, second, time), second))
    return Result(bits=bits, y1=trace1, y2=trace2, noise=np.array(noise1),
                  noise2=np.array(noise2))


# ----------------------------------------------------------------------------
# Test tone
# ----------------------------------------------------------------------------
def tone(samples, signal_bin, dbfs, vdd, warmup=64):
    """Coherent sine of the given level, with warm-up cycles ahead of it."""
    amplitude = vdd * 10 ** (dbfs / 20)
    n = np.arange(-warmup, samples)
    return amplitude * np.sin(2 * math.pi * signal_bin * n / samples)

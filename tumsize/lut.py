# ============================================================================
# lut.py  gm/ID tables from ngspice sweeps
# ============================================================================
import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from . import kit as kitmod

# ----------------------------------------------------------------------------
# Sweep grid
# ----------------------------------------------------------------------------
VGS_STEP = 0.05
VDS_STEP = 0.1
KNEE_VDS = 0.5            # below it VDS is swept in fine steps
KNEE_STEP = 0.025
VMAX     = 3.3
VSB      = (0.0, 0.15, 0.3, 0.5, 0.8, 1.2, 1.8)
FINGERS  = (0.3, 0.5, 1.0, 2.0, 4.0)          # finger widths, um
LENGTHS  = (None, 1.0, 2.0, 4.0, 8.0, 10.0, 16.0)  # None is the device's minimum
QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "vth")
LOG_QUANTITIES = ("id", "gm", "gds", "gmb")


class LutError(Exception):
    pass


def grid_axis(step, start=0.0, stop=VMAX):
    count = int(round((stop - start) / step)) + 1
    return np.round(np.linspace(start, stop, count), 6)


def vds_sweeps():
    """VDS sweeps as (start, stop, step).

    Mirror devices sit near the edge of saturation, where gds falls by a
    factor of four within 0.1 V, so that range is swept in fine steps.
    """
    return [(0.0, KNEE_VDS - KNEE_STEP, KNEE_STEP), (KNEE_VDS, VMAX, VDS_STEP)]


def vds_axis():
    return np.concatenate([grid_axis(step, start, stop) for start, stop, step in vds_sweeps()])


def lengths(device):
    return tuple(device.l_min if length is None else length for length in LENGTHS)


def table_path(out, device, corner):
    return Path(out) / f"{device}.{corner}.npz"


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def instance(w_index, l_index):
    return f"xm_{w_index}_{l_index}"


def probe(device, w_index, l_index, quantity):
    return f"@n.{instance(w_index, l_index)}.n{device.name}[{quantity}]"


def write_deck(device, corner, temps):
    sign = device.polarity
    lines = [f"tumsize gm/ID table {device.name} {corner}",
             f".lib cornerMOShv.lib {corner}",
             "vg g 0 0", "vd d 0 0", "vb b 0 0"]
    for wi, width in enumerate(FINGERS):
        for li, length in enumerate(lengths(device)):
            lines.append(f"{instance(wi, li)} d g 0 b {device.name} "
                         f"w={width}u l={length}u ng=1")
    saves = []
    for wi in range(len(FINGERS)):
        for li in range(len(LENGTHS)):
            saves += [probe(device, wi, li, q if q != "id" else "ids") for q in QUANTITIES]
    lines += [".control", "set num_threads=1", "set filetype=binary"]
    for start in range(0, len(saves), 20):
        lines.append("save " + " ".join(saves[start:start + 20]))
    for ti, temp in enumerate(temps):
        lines.append(f"option temp={temp}")
        for bi, vsb in enumerate(VSB):
            lines.append(f"alter vb dc={-sign * vsb}")
            for part, (start, stop, step) in enumerate(vds_sweeps()):
                lines.append(f"dc vg 0 {sign * VMAX} {sign * VGS_STEP} "
                             f"vd {sign * start} {sign * stop} {sign * step}")
                lines.append(f"write sweep_{ti}_{bi}_{part}.raw")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def read_sweep(path, device, vgs, vds):
    from spicelib import RawRead

    try:
        raw = RawRead(str(path), verbose=False)
    except Exception as err:
        raise LutError(f"cannot read {path}: {err}") from err
    names = {name.lower(): name for name in raw.get_trace_names()}
    shape = (len(vds), len(vgs))
    data = {}
    for quantity in QUANTITIES:
        block = np.empty((len(FINGERS), len(LENGTHS), len(vgs), len(vds)))
        for wi, width in enumerate(FINGERS):
            for li in range(len(LENGTHS)):
                key = probe(device, wi, li, "ids" if quantity == "id" else quantity).lower()
                trace = names.get(key) or names.get(f"i({key})") or names.get(f"v({key})")
                if trace is None:
                    raise LutError(f"{path} lacks {key}")
                wave = np.real(np.asarray(raw.get_trace(trace).get_wave(), dtype=complex))
                if wave.size != shape[0] * shape[1]:
                    raise LutError(f"{path}: {key} has {wave.size} points, expected "
                                   f"{shape[0] * shape[1]}")
                values = wave.reshape(shape).T
                if quantity in ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd"):
                    values = values / width
                if quantity in ("id", "vth"):
                    values = np.abs(values)
                block[wi, li] = values
        data[quantity] = block
    return data


# ----------------------------------------------------------------------------
# One corner
# ----------------------------------------------------------------------------
def build_corner(device_name, corner, temps, out, run_root, kit="ihp-sg13g2"):
    device = kitmod.device(device_name)
    kitmod.mos_corner(corner)
    run_dir = kitmod.prepare_run_dir(Path(run_root) / f"{device_name}.{corner}", kit)
    for stale in run_dir.glob("sweep_*.raw"):
        stale.unlink()
    deck = run_dir / "lut.sp"
    deck.write_text(write_deck(device, corner, temps))
    kitmod.run_ngspice(deck, run_dir, kit)

    vgs, vds = grid_axis(VGS_STEP), vds_axis()
    shape = (len(FINGERS), len(LENGTHS), len(temps), len(VSB), len(vgs), len(vds))
    tables = {q: np.empty(shape, dtype=np.float32) for q in QUANTITIES}
    for ti in range(len(temps)):
        for bi in range(len(VSB)):
            parts = [read_sweep(run_dir / f"sweep_{ti}_{bi}_{part}.raw", device, vgs,
                                grid_axis(step, start, stop))
                     for part, (start, stop, step) in enumerate(vds_sweeps())]
            for quantity in QUANTITIES:
                tables[quantity][:, :, ti, bi] = np.concatenate(
                    [sweep[quantity] for sweep in parts], axis=-1)
    for quantity, block in tables.items():
        if not np.all(np.isfinite(block)):
            raise LutError(f"{device_name} {corner}: {quantity} holds NaN or inf")

    final = table_path(out, device_name, corner)
    partial = final.with_suffix(".partial.npz")
    np.savez(partial, device=device_name, corner=corner, kit=kit,
             fingers=np.array(FINGERS), lengths=np.array(lengths(device)),
             temps=np.array(temps, dtype=float), vsb=np.array(VSB), vgs=vgs, vds=vds,
             **tables)
    os.replace(partial, final)
    return final


# ----------------------------------------------------------------------------
# All corners
# ----------------------------------------------------------------------------
def build(devices, corners, temps, out, jobs=None, kit="ihp-sg13g2", log=sys.stdout):
    kitmod.check_kit(kit)
    for name in devices:
        kitmod.device(name)
    for corner in corners:
        kitmod.mos_corner(corner)
    if not temps:
        raise LutError("no temperature given")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    run_root = out / "run"
    jobs = jobs or os.cpu_count() or 1
    tasks = [(name, corner) for name in devices for corner in corners]
    start = time.monotonic()
    built, failures = [], []
    with ThreadPoolExecutor(max_workers=min(jobs, len(tasks))) as pool:
        futures = {pool.submit(build_corner, name, corner, temps, out, run_root, kit):
                   (name, corner) for name, corner in tasks}
        for done, future in enumerate(as_completed(futures), 1):
            name, corner = futures[future]
            try:
                built.append(future.result())
                state = "done"
            except (LutError, kitmod.KitError) as err:
                failures.append(str(err))
                state = "FAILED"
            print(f"lut [{done}/{len(tasks)}] {name} {corner} {state} "
                  f"({time.monotonic() - start:.0f} s)", file=log, flush=True)
    if failures:
        for path in built:
            Path(path).unlink(missing_ok=True)
        raise LutError(failures[0])
    shutil.rmtree(run_root, ignore_errors=True)
    return built


# ----------------------------------------------------------------------------
# Lookup
# ----------------------------------------------------------------------------
class Table:
    """gm/ID table of one device at one corner, values for each um of width."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise LutError(f"no table {path}; run tumsize lut first")
        try:
            data = np.load(path)
        except (OSError, ValueError) as err:
            raise LutError(f"cannot read table {path}: {err}") from err
        with data:
            missing = [key for key in ("device", "fingers", "lengths", "vgs", "vds", *QUANTITIES)
                       if key not in data.files]
            if missing:
                raise LutError(f"table {path} lacks {', '.join(missing)}")
            self.device = str(data["device"])
            self.corner = str(data["corner"])
            self.fingers = data["fingers"]
            self.lengths = data["lengths"]
            self.temps = data["temps"]
            self.vsb = data["vsb"]
            self.vgs = data["vgs"]
            self.vds = data["vds"]
            self.data = {q: data[q].astype(float) for q in QUANTITIES}

    @staticmethod
    def _index(axis, value, what):
        hits = np.flatnonzero(np.isclose(axis, value, atol=1e-9))
        if hits.size == 0:
            raise LutError(f"{what} {value} is not on the table grid {list(axis)}")
        return int(hits[0])

    @staticmethod
    def _bracket(axis, value, what):
        if not (axis[0] - 1e-9 <= value <= axis[-1] + 1e-9):
            raise LutError(f"{what} {value} is outside the table ({axis[0]} to {axis[-1]})")
        upper = int(np.clip(np.searchsorted(axis, value), 1, len(axis) - 1))
        weight = (value - axis[upper - 1]) / (axis[upper] - axis[upper - 1])
        return upper - 1, upper, float(np.clip(weight, 0.0, 1.0))

    def curve(self, quantity, finger, length, temp, vsb, vds):
        """One quantity against VGS, interpolated in VSB and VDS."""
        wi = self._index(self.fingers, finger, "finger width")
        li = self._index(self.lengths, length, "length")
        ti = self._index(self.temps, temp, "temperature")
        block = self.data[quantity][wi, li, ti]
        b0, b1, bw = self._bracket(self.vsb, vsb, "vsb")
        d0, d1, dw = self._bracket(self.vds, vds, "vds")
        corners = block[[b0, b1]][:, :, [d0, d1]]
        logarithmic = quantity in LOG_QUANTITIES and np.all(corners > 0)
        if logarithmic:
            corners = np.log(corners)
        plane = corners[0] * (1 - bw) + corners[1] * bw
        values = plane[:, 0] * (1 - dw) + plane[:, 1] * dw
        return np.exp(values) if logarithmic else values

    def point(self, finger, length, temp, vsb, vds, vgs):
        """Every quantity at one bias point."""
        values = {}
        for quantity in QUANTITIES:
            curve = self.curve(quantity, finger, length, temp, vsb, vds)
            if quantity in LOG_QUANTITIES and np.all(curve > 0):
                values[quantity] = float(np.exp(np.interp(vgs, self.vgs, np.log(curve))))
            else:
                values[quantity] = float(np.interp(vgs, self.vgs, curve))
        return values

    def at_gm_id(self, finger, length, temp, vsb, vds, gm_id):
        """Bias point with the given gm/ID, on the strong side of the gm/ID peak."""
        current = self.curve("id", finger, length, temp, vsb, vds)
        gm = self.curve("gm", finger, length, temp, vsb, vds)
        valid = current > 1e-15
        ratio = np.where(valid, gm / np.where(valid, current, 1.0), 0.0)
        peak = int(np.argmax(ratio))
        tail_vgs, tail_ratio = self.vgs[peak:], ratio[peak:]
        if not (tail_ratio[-1] <= gm_id <= tail_ratio[0]):
            raise LutError(f"{self.device} at L={length} um reaches gm/ID "
                           f"{tail_ratio[-1]:.1f} to {tail_ratio[0]:.1f}, not {gm_id}")
        vgs = float(np.interp(-gm_id, -tail_ratio, tail_vgs))
        point = self.point(finger, length, temp, vsb, vds, vgs)
        point["vgs"] = vgs
        return point

    def at_current(self, finger, length, temp, vsb, vds, id_per_um):
        """Bias point that carries the given current for each um of width."""
        current = self.curve("id", finger, length, temp, vsb, vds)
        if not (current[0] < id_per_um < current[-1]):
            raise LutError(f"{self.device} W={finger} L={length}: {id_per_um:.3g} A/um "
                           f"is outside the swept current range")
        vgs = float(np.interp(np.log(id_per_um), np.log(np.maximum(current, 1e-30)), self.vgs))
        point = self.point(finger, length, temp, vsb, vds, vgs)
        point["vgs"] = vgs
        return point

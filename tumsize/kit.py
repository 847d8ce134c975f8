# ============================================================================
# kit.py  process kit paths, devices, corners and ngspice runs
# ============================================================================
import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path


class KitError(Exception):
    pass


# ----------------------------------------------------------------------------
# Devices and corners
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Device:
    name: str
    polarity: int           # +1 NMOS, -1 PMOS
    l_min: float            # um, rules Gat.a3 and Gat.a4


DEVICES = {
    "sg13_hv_nmos": Device("sg13_hv_nmos", +1, 0.45),
    "sg13_hv_pmos": Device("sg13_hv_pmos", -1, 0.40),
}

MOS_CORNERS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")
SUPPORTED_KITS = ("ihp-sg13g2",)
NGSPICE_TIMEOUT = 1800


def device(name):
    if name not in DEVICES:
        raise KitError(f"unknown device {name!r}; known: {', '.join(DEVICES)}")
    return DEVICES[name]


def mos_corner(name):
    if name not in MOS_CORNERS:
        raise KitError(f"unknown corner {name!r}; known: {', '.join(MOS_CORNERS)}")
    return name


# ----------------------------------------------------------------------------
# Kit paths
# ----------------------------------------------------------------------------
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def kit_dir(kit="ihp-sg13g2"):
    if kit not in SUPPORTED_KITS:
        raise KitError(f"kit {kit!r} is not supported; tumsize knows {', '.join(SUPPORTED_KITS)}")
    path = pdk_root() / kit
    if not (path / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise KitError(f"kit {kit!r} is not installed under {pdk_root()}")
    return path


def check_kit(kit):
    """Fail early for a kit name that is unknown or absent."""
    if kit not in SUPPORTED_KITS:
        path = pdk_root() / kit
        where = "is not installed" if not path.exists() else "is not supported"
        raise KitError(f"kit {kit!r} {where} under {pdk_root()}")
    return kit_dir(kit)


def threshold_mismatch(device_name, kit="ihp-sg13g2"):
    """Threshold mismatch coefficient of a device in V um, from the kit's mismatch file."""
    import re

    path = kit_dir(kit) / "libs.tech" / "ngspice" / "models" / "sg13g2_moshv_mismatch.lib"
    if not path.is_file():
        raise KitError(f"no mismatch file {path}")
    name = device_name.replace("sg13_", "sg13g2_")
    found = re.search(rf"^\.param\s+{name}_delvto_mm\s*=\s*(\S+)", path.read_text(), re.M)
    if not found:
        raise KitError(f"{path} has no threshold mismatch for {device_name}")
    return float(found.group(1))


def xschemrc(kit="ihp-sg13g2"):
    return kit_dir(kit) / "libs.tech" / "xschem" / "xschemrc"


def klayout_path(kit="ihp-sg13g2"):
    return kit_dir(kit) / "libs.tech" / "klayout"


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------
def spice_env(kit="ihp-sg13g2"):
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root())
    env["PDK"] = kit
    env["OMP_NUM_THREADS"] = "1"
    return env


def prepare_run_dir(path, kit="ihp-sg13g2"):
    """Make a run folder with the kit's .spiceinit beside the deck."""
    path = Path(path)
    path.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_dir(kit) / "libs.tech" / "ngspice" / ".spiceinit", path / ".spiceinit")
    return path


def run_ngspice(deck, cwd, kit="ihp-sg13g2", timeout=NGSPICE_TIMEOUT):
    """Run one batch deck; raise on a failed run or an error line."""
    if shutil.which("ngspice") is None:
        raise KitError("ngspice is not on PATH")
    log = Path(cwd) / (Path(deck).stem + ".log")
    try:
        proc = subprocess.run(["ngspice", "-b", str(Path(deck).name)], cwd=cwd,
                              env=spice_env(kit), capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired as err:
        raise KitError(f"ngspice timed out after {timeout} s on {deck}") from err
    text = proc.stdout + proc.stderr
    log.write_text(text)
    errors = [line for line in text.splitlines()
              if line.lower().startswith(("error", "fatal")) or "ERROR" in line]
    if proc.returncode != 0 or errors:
        first = errors[0] if errors else f"exit code {proc.returncode}"
        raise KitError(f"ngspice failed on {deck}: {first.strip()} (log {log})")
    return text

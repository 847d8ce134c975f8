# ============================================================================
# run.py  plans each cell and draws it with KLayout
# ============================================================================
import json
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from .. import kit as kitmod
from ..netlist import read_sizing
from . import plan as planmod

KLAYOUT_TIMEOUT = 300
DRAW = Path(__file__).with_name("draw.py")


class LayoutError(Exception):
    pass


def cells_of(sizing):
    """Every drawable cell of a sizing record, by name."""
    cells = {}
    for kind in ("ota", "comparator", "bias"):
        for name, record in sizing.get(kind, {}).items():
            cells[name] = record
    return cells


def draw(plan_path, gds_path, kit="ihp-sg13g2"):
    if shutil.which("klayout") is None:
        raise LayoutError("klayout is not on PATH")
    env = dict(os.environ)
    env["KLAYOUT_PATH"] = str(kitmod.klayout_path(kit))
    env["PDK_ROOT"] = str(kitmod.pdk_root())
    env["PDK"] = kit
    partial = Path(gds_path).with_suffix(".partial.gds")
    command = ["klayout", "-zz", "-r", str(DRAW), "-rd", f"plan={plan_path}",
               "-rd", f"out={partial}"]
    # The kit's PCell library writes, imports and deletes one preprocessed
    # file under a fixed name in the temporary folder, so two KLayout runs
    # at once (parallel fault builds) can lose it; each run gets its own.
    with tempfile.TemporaryDirectory(prefix="tumsize-klayout-") as private:
        env["TMPDIR"] = private
        try:
            proc = subprocess.run(command, env=env, capture_output=True, text=True,
                                  timeout=KLAYOUT_TIMEOUT)
        except subprocess.TimeoutExpired as err:
            raise LayoutError(f"klayout timed out on {plan_path}") from err
    if proc.returncode != 0 or not partial.is_file():
        raise LayoutError(f"klayout failed on {plan_path}: "
                          f"{(proc.stderr or proc.stdout).strip()[-400:]}")
    os.replace(partial, gds_path)
    return Path(gds_path)


def build(build_dir, names=None):
    build_dir = Path(build_dir)
    sizing = read_sizing(build_dir)
    cells = cells_of(sizing)
    if names:
        missing = [name for name in names if name not in cells]
        if missing:
            raise LayoutError(f"no sizing for {', '.join(missing)}")
        cells = {name: cells[name] for name in names}
    if not cells:
        raise LayoutError(f"{build_dir}/sizing.json holds no drawable cell")
    plans, gds = build_dir / "layout", build_dir / "gds"
    plans.mkdir(parents=True, exist_ok=True)
    gds.mkdir(parents=True, exist_ok=True)
    written = []
    for name, record in cells.items():
        plan = planmod.build(name, record)
        plan_path = plans / f"{name}.plan.json"
        plan_path.write_text(json.dumps(plan.as_dict()))
        written.append(draw(plan_path.resolve(), (gds / f"{name}.gds").resolve()))
    return written

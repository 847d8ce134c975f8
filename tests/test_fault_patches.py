# ============================================================================
# test_fault_patches.py  planted faults apply to a copy and do what they say
# ============================================================================
import ast
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

FAULTS = ROOT / "tests" / "faults"
CAPS = {"cs1": 2, "ci1": 16, "cs2": 4, "ci2": 8, "cd2": 1, "unit_ff": 50.0}


def patched_tree(tmp_path, name):
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "tumsize", tree / "tumsize",
                    ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-s", "-p1", "-i", str(FAULTS / f"{name}.patch")], cwd=tree,
                   check=True)
    return tree


@pytest.mark.parametrize("patch", sorted(path.name for path in FAULTS.glob("*.patch")))
def test_each_patch_says_it_is_a_test_bug_and_applies(tmp_path, patch):
    assert (FAULTS / patch).read_text().startswith("Deliberate test bug:")
    shutil.copytree(ROOT / "tumsize", tmp_path / "tumsize",
                    ignore=shutil.ignore_patterns("__pycache__"))
    result = subprocess.run(["patch", "--dry-run", "-s", "-p1", "-i", str(FAULTS / patch)],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("name, capacitor, units", [
    ("small_feedback_cap", "CI1P", 4),
    ("small_feedback_cap_swing", "CI2P", 2),
])
def test_a_capacitor_fault_takes_a_quarter_of_its_units(tmp_path, name, capacitor, units):
    tree = patched_tree(tmp_path, name)
    cell = "capacitors1" if capacitor.startswith("CI1") else "capacitors2"
    code = ("from tumsize.size import capacitors; "
            f"print({{n: c for n, c, _, _ in capacitors.capacitor_list({cell!r}, {CAPS!r})}})")
    found = ast.literal_eval(subprocess.run([sys.executable, "-c", code], cwd=tree, capture_output=True,
                                text=True, check=True).stdout)
    assert found[capacitor] == units
    # every other capacitor keeps the plan's count
    plan = {"CS1P": 2, "CI1P": 16, "CS2P": 4, "CD2P": 1, "CI2P": 8}
    assert all(found[key] == count for key, count in plan.items()
               if key in found and key != capacitor)

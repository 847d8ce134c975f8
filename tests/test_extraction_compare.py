# ============================================================================
# test_extraction_compare.py  own extraction against Magic's
# ============================================================================
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from tumsize import deck, extract, stack

from conftest import BUILD, ROOT

CELLS = ("ota1", "ota2")
CAP_RATIO = 1.5


def net_total(circuit, net):
    return sum(value for _, first, second, value in circuit.capacitors if net in (first, second))


@pytest.fixture(scope="module")
def magic_netlists():
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH, so Magic's netlists cannot be made")
    paths = [BUILD / "extracted" / f"{cell}.spice" for cell in CELLS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        pytest.fail(f"no own extraction {missing}, run make extract")
    # The project's configuration names the own netlists as extracted, so
    # Magic's are asked for through a copy of it without them.
    config = BUILD / "magic.toml"
    text = (ROOT / "signoff" / "mod2.toml").read_text()
    config.write_text("\n".join(line for line in text.splitlines()
                                if not line.startswith("extracted")) + "\n")
    proc = subprocess.run(["signoff", "extract", str(config.relative_to(ROOT)), *CELLS],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    magic = [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in CELLS]
    for path in magic:
        assert path.is_file() and "extracted by Magic" in path.read_text().splitlines()[0]
    return {"magic": magic, "merged": paths}


# ----------------------------------------------------------------------------
# ota bench at tt on both netlists
# ----------------------------------------------------------------------------
@pytest.mark.slow
def test_ota_bench_agrees_on_magic_and_merged_netlists(magic_netlists, tmp_path, study):
    corner = deck.read_corners(ROOT / "signoff" / "mod2.limits.toml")["tt"]
    bench = ROOT / "benches" / "ota.sp"
    # both runs take the same bias, so that only the OTA netlists differ
    bias = BUILD / "extracted" / "bias.spice"
    with ThreadPoolExecutor(2) as pool:
        runs = {kind: pool.submit(deck.run_bench, bench, [*cells, bias], corner, tmp_path / kind)
                for kind, cells in magic_netlists.items()}
        found = {kind: run.result() for kind, run in runs.items()}
    for kind in found:
        for name in ("gain_db", "gbw_mhz", "pm_deg"):
            assert len(found[kind].get(name, [])) == 2, f"{kind}: {name} not printed twice"
    for index, cell in enumerate(CELLS):
        magic, merged = ({name: found[kind][name][index]
                          for name in ("gain_db", "gbw_mhz", "pm_deg")}
                         for kind in ("magic", "merged"))
        study.append(f"ota bench tt {cell}: gain {magic['gain_db']:.2f} / {merged['gain_db']:.2f} dB, "
                     f"GBW {magic['gbw_mhz']:.3f} / {merged['gbw_mhz']:.3f} MHz, "
                     f"PM {magic['pm_deg']:.2f} / {merged['pm_deg']:.2f} deg (Magic / merged)")
        assert abs(merged["gain_db"] - magic["gain_db"]) <= 0.5
        assert abs(merged["gbw_mhz"] / magic["gbw_mhz"] - 1) <= 0.10
        assert abs(merged["pm_deg"] - magic["pm_deg"]) <= 3.0


# ----------------------------------------------------------------------------
# Net capacitance and instance counts
# ----------------------------------------------------------------------------
@pytest.mark.xfail(strict=True, raises=stack.StackError,
                   reason="listed miss: the stack engine refuses TopMetal1 and MIM shapes, and ota1 "
                   "carries its own cap_cmim loads since issue 22 (tumsize:miss:stack_engine_mim)")
@pytest.mark.slow
def test_outp_capacitance_agrees_between_engines(magic_netlists, study):
    ports = extract.read_netlist_file(BUILD / "spice" / "ota1.spice").ports
    stacked = stack.extract(BUILD / "gds" / "ota1.gds", "ota1", ports)
    totals = {
        "klayout-pex": net_total(extract.read_netlist_file(magic_netlists["merged"][0]), "OUTP"),
        "Magic": net_total(extract.read_netlist_file(magic_netlists["magic"][0]), "OUTP"),
        "stack": next(item["c_ff"] for item in stacked.nets if item["net"] == "OUTP") * 1e-15,
    }
    study.append("ota1 OUTP capacitance: " + ", ".join(f"{name} {value * 1e15:.1f} fF"
                                                      for name, value in totals.items()))
    for name, value in totals.items():
        for other, reference in totals.items():
            assert value <= CAP_RATIO * reference, f"{name} against {other}"


@pytest.mark.slow
def test_instance_counts_before_and_after_the_merge(magic_netlists, study):
    for cell, magic, merged in zip(CELLS, magic_netlists["magic"], magic_netlists["merged"]):
        before = len(extract.read_netlist_file(magic).devices)
        after = len(extract.read_netlist_file(merged).devices)
        schematic = len(extract.read_netlist_file(BUILD / "spice" / f"{cell}.spice").devices)
        study.append(f"{cell} instances: schematic {schematic}, Magic {before}, merged {after}")
        assert after <= schematic < before

# ============================================================================
# test_extraction_rc.py  wire resistance report against a resistive run
# ============================================================================
import re

import pytest

from tumsize import deck, extract

from conftest import BUILD, CASES, ROOT

KPEX = ROOT / "build" / "kpex" / "bin" / "kpex"
SETTLING_NS = 220.0
SIGNAL_NETS = ("INP", "INN", "fn", "fp", "OUTP", "OUTN")


def ngspice_names(text):
    # klayout-pex names wire pieces NET.$4.Metal1; a '$' after a blank starts
    # an ngspice comment, so every '$' is rewritten.
    return re.sub(r"\\?\$", "n", text)


@pytest.mark.xfail(strict=True, raises=extract.ExtractError,
                   reason="listed miss: the stack engine refuses TopMetal1 and MIM shapes, and ota1 "
                   "carries its own cap_cmim loads since issue 22 (tumsize:miss:stack_engine_mim)")
@pytest.mark.rc
def test_stack_report_against_a_resistive_run_of_ota1(tmp_path, study):
    gds, schematic = BUILD / "gds" / "ota1.gds", BUILD / "spice" / "ota1.spice"
    merged = BUILD / "extracted" / "ota1.spice"
    for path in (gds, schematic, merged):
        if not path.is_file():
            pytest.fail(f"no {path}, run make extract")

    summary = extract.extract_cell("ota1", gds, schematic, tmp_path / "stack", "stack")
    assert summary["matched"]
    report = {item["net"]: item for item in summary["wires"]}
    worst = max(report.values(), key=lambda item: item["rc_ns"])
    signal = sum(report[net]["rc_ns"] for net in SIGNAL_NETS)

    text = extract.run_kpex(KPEX, gds.resolve(), schematic.resolve(), "ota1", tmp_path, "RC")
    with pytest.raises(extract.ExtractError, match="resistors"):
        extract.merge(extract.read_netlist(text))
    resistive = tmp_path / "ota1.rc.spice"
    resistive.write_text(ngspice_names(text))

    corner = deck.read_corners(ROOT / "signoff" / "mod2.limits.toml")["tt"]
    bench = CASES / "ota1_loop.sp"
    bias = BUILD / "spice" / "bias.spice"
    plain = deck.run_bench(bench, [merged, bias], corner, tmp_path / "c")
    wired = deck.run_bench(bench, [resistive, bias], corner, tmp_path / "rc")
    crossing_mhz = plain["gbw_mhz"][0]
    bound_deg = 360.0 * crossing_mhz * 1e6 * signal * 1e-9
    study.append(f"ota1 wire R: worst R C {worst['rc_ns']:.3g} ns on {worst['net']}, "
                 f"signal path {signal:.3g} ns, phase bound {bound_deg:.2f} deg at "
                 f"{crossing_mhz:.2f} MHz")
    study.append(f"ota1 loop at tt: GBW {plain['gbw_mhz'][0]:.3f} / {wired['gbw_mhz'][0]:.3f} MHz, "
                 f"PM {plain['pm_deg'][0]:.2f} / {wired['pm_deg'][0]:.2f} deg, gain "
                 f"{plain['gain_db'][0]:.2f} / {wired['gain_db'][0]:.2f} dB "
                 f"(capacitance only, merged / resistive)")

    assert worst["rc_ns"] < SETTLING_NS / 50
    assert all(report[net]["rc_ns"] < SETTLING_NS / 1000 for net in SIGNAL_NETS)
    assert abs(wired["gain_db"][0] - plain["gain_db"][0]) < 0.1
    assert abs(wired["gbw_mhz"][0] / plain["gbw_mhz"][0] - 1) < 0.03
    assert abs(wired["pm_deg"][0] - plain["pm_deg"][0]) < 1.0
    assert plain["pm_deg"][0] - wired["pm_deg"][0] <= bound_deg

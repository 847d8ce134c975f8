# ============================================================================
# test_lut.py  gm/ID tables against a direct ngspice operating point
# ============================================================================
import re

import numpy as np
import pytest

from tumsize import kit, lut

from conftest import LUT

OP_DECK = """lut check {device}
.lib cornerMOShv.lib mos_tt
.temp {temp}
vg g 0 {vg}
vd d 0 {vd}
vb b 0 {vb}
xm1 d g 0 b {device} w={w}u l={l}u ng=1
.control
op
print @n.xm1.n{device}[ids] @n.xm1.n{device}[gm] @n.xm1.n{device}[gds]
quit
.endc
.end
"""

# on the grid, then between grid points in VSB and VDS
POINTS = [
    ("sg13_hv_nmos", 1.0, 1.0, 27.0, 0.5, 1.2, 0.8, 0.01),
    ("sg13_hv_pmos", 2.0, 4.0, 85.0, 0.0, 1.0, 0.9, 0.01),
    pytest.param("sg13_hv_nmos", 0.5, 8.0, -20.0, 0.4, 0.25, 0.75, 0.05,
                 marks=pytest.mark.xfail(strict=True, reason=(
                     "listed miss: between VSB grid points 0.3 and 0.5 V, at VDS 0.25 V near "
                     "the edge of saturation, gds interpolates 6.5 % low"))),
    ("sg13_hv_pmos", 2.0, 1.0, 27.0, 0.22, 1.35, 0.75, 0.05),
]


def direct_op(tmp_path, device, finger, length, temp, vsb, vds, vgs):
    sign = kit.device(device).polarity
    run = kit.prepare_run_dir(tmp_path / device)
    deck = run / "op.sp"
    deck.write_text(OP_DECK.format(device=device, temp=temp, vg=sign * vgs, vd=sign * vds,
                                   vb=-sign * vsb, w=finger, l=length))
    text = kit.run_ngspice(deck, run)
    values = {}
    for name in ("ids", "gm", "gds"):
        found = re.search(rf"\[{name}\]\s*=\s*(\S+)", text)
        assert found, f"ngspice printed no {name}"
        values[name] = abs(float(found.group(1))) / finger
    return values


@pytest.mark.slow
@pytest.mark.parametrize("device, finger, length, temp, vsb, vds, vgs, tolerance", POINTS)
def test_table_point_matches_direct_op(tmp_path, lut_tables, device, finger, length, temp,
                                       vsb, vds, vgs, tolerance):
    table = lut.Table(LUT / f"{device}.mos_tt.npz")
    point = table.point(finger, length, temp, vsb, vds, vgs)
    direct = direct_op(tmp_path, device, finger, length, temp, vsb, vds, vgs)
    for quantity, name in (("id", "ids"), ("gm", "gm"), ("gds", "gds")):
        assert point[quantity] == pytest.approx(direct[name], rel=tolerance), quantity

    # the other device's table at the same point is off by more than a factor of 2
    other = "sg13_hv_pmos" if device == "sg13_hv_nmos" else "sg13_hv_nmos"
    swapped = lut.Table(LUT / f"{other}.mos_tt.npz").point(finger, length, temp, vsb, vds, vgs)
    ratio = swapped["id"] / direct["ids"]
    assert ratio > 2 or ratio < 0.5


def test_deck_has_one_instance_for_each_length_and_finger():
    device = kit.device("sg13_hv_pmos")
    deck = lut.write_deck(device, "mos_ss", [-20.0, 27.0, 85.0])
    instances = [line for line in deck.splitlines() if line.startswith("xm_")]
    assert len(instances) == len(lut.FINGERS) * len(lut.LENGTHS)
    assert deck.count("option temp=") == 3
    assert deck.count("\ndc vg") == 3 * len(lut.VSB) * len(lut.vds_sweeps())
    assert ".lib cornerMOShv.lib mos_ss" in deck
    assert "l=0.4u" in deck


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "sg13_hv_nmos.mos_tt.npz"
    path.write_bytes(b"not a table")
    with pytest.raises(lut.LutError):
        lut.Table(path)


def test_table_without_a_quantity_fails(tmp_path):
    path = tmp_path / "sg13_hv_nmos.mos_tt.npz"
    np.savez(path, device="sg13_hv_nmos", fingers=[1.0], lengths=[1.0], vgs=[0.0], vds=[0.0])
    with pytest.raises(lut.LutError, match="lacks"):
        lut.Table(path)


def test_unreachable_gm_id_fails(lut_tables):
    table = lut.Table(LUT / "sg13_hv_nmos.mos_tt.npz")
    with pytest.raises(lut.LutError):
        table.at_gm_id(1.0, 1.0, 27.0, 0.0, 1.0, 60.0)


def test_off_grid_length_fails(lut_tables):
    table = lut.Table(LUT / "sg13_hv_nmos.mos_tt.npz")
    with pytest.raises(lut.LutError, match="not on the table grid"):
        table.point(1.0, 3.0, 27.0, 0.0, 1.0, 0.8)

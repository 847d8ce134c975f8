# ============================================================================
# test_layout_plan.py  placement and routing plan of the OTA
# ============================================================================
import json
import subprocess
import tempfile
from pathlib import Path

import pytest

from tumsize.layout import plan as planmod


@pytest.fixture
def record(sized_build):
    return json.loads((sized_build / "sizing.json").read_text())["ota"]["ota1"]


def test_every_device_is_placed(record):
    plan = planmod.build("ota1", record)
    placed = [name for row in plan.rows for name in row["devices"]]
    mos = [d for d in record["devices"] if d["model"] != "cap_cmim"]
    expected = {d["name"] for d in mos} - {"M1", "M2"}
    assert set(placed) - {"M1a", "M1b", "M2a", "M2b"} == expected
    fingers = sum(int(p[1]["ng"]) for p in plan.pcells if p[0] != "cmim")
    assert fingers == sum(d["ng"] for d in mos)
    loads = [p for p in plan.pcells if p[0] == "cmim"]
    assert len(loads) == sum(d["model"] == "cap_cmim" for d in record["devices"]) == 2


def test_input_pair_is_abba_with_dummies(record):
    plan = planmod.build("ota1", record)
    pair = next(row for row in plan.rows if row["group"] == "pair")
    assert pair["devices"] == ["MD1", "M1a", "M2a", "M2b", "M1b", "MD2"]


def test_every_port_is_labelled_on_metal4(record):
    plan = planmod.build("ota1", record)
    labels = {text for layer, text, _, _ in plan.labels if layer == "Metal4.text"}
    assert labels == set(record["ports"])


def test_guard_ring_surrounds_the_pair_well(record):
    plan = planmod.build("ota1", record)
    pair_y = next(row["y"] for row in plan.rows if row["group"] == "pair")
    ring = [r for r in plan.rects if r[0] == "pSD" and r[2] < pair_y < r[4]]
    assert len(ring) >= 2


def test_odd_pair_fingers_are_refused(record):
    broken = json.loads(json.dumps(record))
    for device in broken["devices"]:
        if device["name"] == "M1":
            device["ng"] = 3
    with pytest.raises(planmod.PlanError, match="even"):
        planmod.build("ota1", broken)


def test_unknown_group_is_refused(record):
    broken = json.loads(json.dumps(record))
    broken["devices"][0]["group"] = "elsewhere"
    with pytest.raises(planmod.PlanError, match="unknown layout groups"):
        planmod.build("ota1", broken)


def test_bias_comes_in_through_ports(record):
    plan = planmod.build("ota1", record)
    assert not {row["group"] for row in plan.rows} & {"nbias", "pbias"}
    labels = {text for layer, text, _, _ in plan.labels if layer == "Metal4.text"}
    assert {"VBN", "VBP", "VCN", "VCP"} <= labels


def test_each_klayout_run_gets_its_own_temporary_folder(tmp_path, monkeypatch):
    from tumsize.layout import run as runmod
    seen = []

    def fake(command, env, **kwargs):
        seen.append(env["TMPDIR"])
        out = next(item.split("=", 1)[1] for item in command if item.startswith("out="))
        Path(out).write_bytes(b"")
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(runmod.subprocess, "run", fake)
    monkeypatch.setattr(runmod.shutil, "which", lambda name: "/usr/bin/klayout")
    for name in ("a", "b"):
        runmod.draw(tmp_path / f"{name}.plan.json", tmp_path / f"{name}.gds")
    assert len(set(seen)) == 2 and all(path != tempfile.gettempdir() for path in seen)

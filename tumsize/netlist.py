# ============================================================================
# netlist.py  schematics from templates and netlists from xschem
# ============================================================================
import json
import os
import shutil
import subprocess
from pathlib import Path

import jinja2

from . import kit as kitmod
from .size.mod2 import cell_count

PORT_KINDS = {"INP": "ipin", "INN": "ipin", "CLK": "ipin", "PD": "ipin",
              "OUTP": "opin", "OUTN": "opin", "Q": "opin", "QB": "opin", "DOUT": "opin"}
INPUTS_OF = {"ota": ("VCM", "VBN", "VBP", "VCN", "VCP"),
             "switches": ("VCM", "P1", "P1B", "P1E", "P2", "P2E", "DH", "DL", "DHB", "DLB",
                          "RST"),
             "clockgen": ("RST", "Q", "QB")}
OUTPUTS_OF = {"bias": ("RST",),
              "clockgen": ("P1", "P1B", "P1E", "P2", "P2E", "DH", "DL", "DHB", "DLB",
                           "STROBE")}
DIRECTIONS = {"ipin": "in", "opin": "out", "iopin": "inout"}
XSCHEM_TIMEOUT = 120


class NetlistError(Exception):
    pass


def um(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return f"{text}u"


def environment():
    env = jinja2.Environment(loader=jinja2.PackageLoader("tumsize", "templates"),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    env.filters["um"] = um
    return env


# ----------------------------------------------------------------------------
# Sizing record
# ----------------------------------------------------------------------------
def write_sizing(out, cell_kind, records):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / "sizing.json"
    data = json.loads(path.read_text()) if path.is_file() else {}
    data["generator"] = "tumsize size, from the design inputs and the gm/ID tables at mos_tt 27 C"
    data[cell_kind] = records
    path.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    return path


def read_sizing(build):
    path = Path(build) / "sizing.json"
    if not path.is_file():
        raise NetlistError(f"no {path}; run tumsize size first")
    return json.loads(path.read_text())


# ----------------------------------------------------------------------------
# Schematic and netlist
# ----------------------------------------------------------------------------
def kind_of(record):
    name = record.get("name", "")
    if "half_units" in record:
        return "ota"
    for kind in ("switches", "capacitors", "clockgen", "bias", "comparator", "mod2"):
        if name.startswith(kind):
            return kind
    raise NetlistError(f"cannot tell the kind of cell {name!r}")


def title(record):
    kind = kind_of(record)
    if kind == "switches":
        return f"switches of integrator {record['name'][-1]}"
    if kind == "capacitors":
        return f"unit capacitor arrays of integrator {record['name'][-1]}"
    if kind == "clockgen":
        return "non-overlapping clock generator and DAC selection"
    if kind == "mod2":
        return "second-order 1-bit delta-sigma modulator"
    if kind == "bias":
        return ("beta-multiplier bias, VCM divider, reset and fast start"
                if record["fast_start"] else "beta-multiplier bias, VCM divider and reset")
    if "unit_ua" in record:
        return f"folded-cascode integrator OTA, unit {record['unit_ua']:.3f} uA"
    return "StrongARM comparator with buffered SR latch"


def port_kinds(record):
    kind = kind_of(record)
    inputs, outputs = INPUTS_OF.get(kind, ()), OUTPUTS_OF.get(kind, ())
    return [{"name": port, "kind": "ipin" if port in inputs else
             "opin" if port in outputs else PORT_KINDS.get(port, "iopin")}
            for port in record["ports"]]


def render_schematic(name, record, symbols=None):
    ports = port_kinds(record)
    if "instances" in record:
        instances = [{**instance, "symbol": str(Path(symbols) / f"{instance['cell']}.sym")}
                     for instance in record["instances"]]
        return environment().get_template("top.sch.j2").render(
            name=name, ports=ports, instances=instances, title=title(record))
    return environment().get_template("cell.sch.j2").render(
        name=name, ports=ports, devices=record["devices"], title=title(record))


def render_symbol(record):
    ports = [{"name": port["name"], "dir": DIRECTIONS[port["kind"]]}
             for port in port_kinds(record)]
    return environment().get_template("symbol.sym.j2").render(ports=ports)


def run_xschem(schematic, out_dir, kit="ihp-sg13g2"):
    if shutil.which("xschem") is None:
        raise NetlistError("xschem is not on PATH")
    home = Path(os.environ.get("HOME") or "/tmp")
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    env = kitmod.spice_env(kit)
    env["HOME"] = str(home)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(kitmod.xschemrc(kit)),
               "--preinit", "set top_is_subckt 1; set undo_type memory",
               "-o", str(out_dir), str(schematic)]
    try:
        proc = subprocess.run(command, env=env, capture_output=True, text=True,
                              timeout=XSCHEM_TIMEOUT)
    except subprocess.TimeoutExpired as err:
        raise NetlistError(f"xschem timed out on {schematic}") from err
    netlist = Path(out_dir) / (Path(schematic).stem + ".spice")
    if proc.returncode != 0 or not netlist.is_file():
        raise NetlistError(f"xschem failed on {schematic}: {proc.stderr.strip()[-300:]}")
    return netlist


def clean_netlist(path, record):
    """Drop the absolute schematic path and check the subcircuit against the record."""
    lines = [line for line in Path(path).read_text().splitlines()
             if not line.startswith("** sch_path:")]
    lines = [line.replace(" m=1", "") if line[:1].upper() == "X" else line for line in lines]
    lines.insert(0, f"* {Path(path).name}  generated by tumsize size with xschem")
    header = [line for line in lines if line.lower().startswith(".subckt")]
    if len(header) != 1 or header[0].split()[2:] != record["ports"]:
        raise NetlistError(f"{path}: subcircuit ports are not {record['ports']}")
    devices = [line for line in lines if line[:1].upper() == "X"]
    instances = record.get("instances", ())
    if instances:
        nets = {net for line in devices for net in line.split()[1:-1]}
    else:
        nets = {net for line in devices for net in line.split()[1:5] if "=" not in net}
    nets |= set(record["ports"])
    folded = {}
    for net in sorted(nets):
        folded.setdefault(net.lower(), []).append(net)
    clashes = [names for names in folded.values() if len(names) > 1]
    if clashes:
        # SPICE, ngspice and netgen fold case, so these would be one net
        raise NetlistError(f"{path}: nets differ only in case: {clashes[0]}")
    expected = len(record["devices"]) + len(instances)
    if len(devices) != expected:
        raise NetlistError(f"{path}: {len(devices)} devices, expected {expected}")
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def write_cell(out, name, record, kit="ihp-sg13g2"):
    out = Path(out)
    schematics, spice = out / "xschem", out / "spice"
    schematics.mkdir(parents=True, exist_ok=True)
    spice.mkdir(parents=True, exist_ok=True)
    (schematics / f"{name}.sym").write_text(render_symbol(record))
    schematic = schematics / f"{name}.sch"
    schematic.write_text(render_schematic(name, record, schematics.resolve()))
    return clean_netlist(run_xschem(schematic, spice, kit), record)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def report_table(records):
    rows = [("cell", "gm uS", "gds nS", "gain dB", "gain edge dB", "GBW MHz", "tau us",
             "slew uA", "current uA")]
    for name, record in records.items():
        pred = record["predicted"]
        rows.append((name, f"{pred['gm_us']:.2f}", f"{pred['gds_out_ns']:.3f}",
                     f"{pred['gain_db']:.1f}", f"{pred['gain_edge_db']:.1f}",
                     f"{pred['gbw_mhz']:.2f}", f"{pred['tau_us']:.3f}",
                     f"{pred['slew_ua']:.2f}", f"{pred['current_ua']:.2f}"))
    widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]))]
    return "\n".join("  ".join(cell.rjust(width) for cell, width in zip(row, widths))
                     for row in rows)


def comparator_table(record):
    pred, point = record["predicted"], record["balanced"]
    by_name = {device["name"]: device for device in record["devices"]}
    pair, tail = by_name["M1"], by_name["M0"]
    rows = [("pair W/L um", "tail W um", "balanced uA", "tau ns", "decision ns",
             "offset sigma mV"),
            (f"{pair['w']:g}/{pair['l']:g}", f"{tail['w']:g}", f"{point['current_ua']:.2f}",
             f"{pred['tau_ns']:.3f}", f"{pred['decision_ns']:.2f}",
             f"{pred['offset_sigma_mv']:.2f}")]
    widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]))]
    return "\n".join("  ".join(cell.rjust(width) for cell, width in zip(row, widths))
                     for row in rows)


def bias_table(record):
    pred = record["predicted"]
    rows = [("reference uA", "unit uA", "K", "R kohm", "VCM divider Mohm", "VCM pF", "tau us",
             "fast tau us", "current uA"),
            (f"{pred['reference_ua']:.4f}", f"{record['unit_ua']:.4f}", f"{pred['ratio']}",
             f"{pred['reference_kohm']:.1f}", f"{pred['divider_mohm']:.3f}",
             f"{pred['vcm_pf']:.2f}", f"{pred['vcm_tau_us']:.2f}",
             "-" if pred["fast_tau_us"] is None else f"{pred['fast_tau_us']:.3f}",
             f"{pred['current_ua']:.2f}")]
    widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]))]
    return "\n".join("  ".join(cell.rjust(width) for cell, width in zip(row, widths))
                     for row in rows)


def _columns(rows):
    widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]))]
    return "\n".join("  ".join(cell.rjust(width) for cell, width in zip(row, widths))
                     for row in rows)


def switch_table(records):
    rows = [("cell", "switch", "kind", "between", "gate", "W/finger um", "fingers", "C fF",
             "worst R kohm", "at", "R C ns")]
    for name, record in records.items():
        for item in record["switches"]:
            rows.append((name, item["switch"], item["kind"], f"{item['a']}-{item['b']}",
                         item["gate"], f"{item['finger_um']:g}", str(item["fingers"]),
                         f"{item['cap_ff']:g}", f"{item['ohm'][item['worst_corner']] / 1e3:.1f}",
                         item["worst_corner"], f"{item['tau_ns']:.2f}"))
    return _columns(rows)


def capacitor_table(records):
    rows = [("cell", "capacitor", "units", "top", "bottom", "fF")]
    for name, record in records.items():
        for item in record["capacitors"]:
            rows.append((name, item["capacitor"], str(item["units"]), item["top"],
                         item["bottom"], f"{item['ff']:.1f}"))
    unit = next(iter(records.values()))
    return (_columns(rows) + f"\nunit cap_cmim {unit['unit_side_um']:g} um square, "
            f"{unit['unit_ff']:.2f} fF at cap_typ")


def clockgen_table(record):
    pred = record["predicted"]
    rows = [("stage", "weak device", "cap_cmim side um", "fF", "least ns", "most ns")]
    for key, stage in record["stages"].items():
        rows.append((key, f"{stage['weak']}MOS", f"{stage['cap_side']:g}",
                     f"{stage['cap_ff']:.0f}",
                     f"{min(stage['delay_ns'].values()):.1f}",
                     f"{max(stage['delay_ns'].values()):.1f}"))
    return (_columns(rows) + f"\nstrobe to phase 2 at least {pred['strobe_least_ns']:.1f} ns, "
            f"{len(record['devices'])} devices")


def instance_table(record, cells):
    rows = [("instance", "cell", "devices", "unit capacitors")]
    total = 0
    for instance in record["instances"]:
        cell = cells[instance["cell"]]
        count = cell_count(cell)
        total += count
        rows.append((instance["name"], instance["cell"], str(count),
                     str(len(cell["devices"]) - count)))
    rows.append(("", "total", str(total), ""))
    return _columns(rows)

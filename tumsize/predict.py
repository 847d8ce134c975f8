# ============================================================================
# predict.py  sizing predictions against the ngspice operating point
# ============================================================================
import json
import math
import re
from pathlib import Path

from . import deck
from . import kit as kitmod

LIMIT = 0.15
CORNER = "tt"


class PredictionError(Exception):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def probe(instance, device, model, quantity):
    return f"@n.{instance}.x{device.lower()}.n{model}[{quantity}]"


def ota_deck(name, record, netlist, corner_lines, bias_netlist):
    """OTA in its integrator load with a DC servo: .op for the devices, .ac for the GBW."""
    load = record["load"]
    cs = load["cs_ff"] + load["parasitic_ff"]
    cl = load["load_ff"] + load["parasitic_ff"]
    models = {device["name"]: device["model"] for device in record["devices"]}
    probes = [probe("x1", device, models[device], quantity)
              for device, values in record["predicted"]["devices"].items()
              for quantity in ("gm", "gds") if f"{quantity}_{'us' if quantity == 'gm' else 'ns'}"
              in values]
    lines = [f"prediction {name}", *corner_lines, f".include {Path(netlist).resolve()}",
             f".include {Path(bias_netlist).resolve()}",
             "vdd vdd 0 {vdd}", "vcm vcm 0 {vdd/2}", "vac drive 0 dc 0 ac 1",
             "eap acp vcm drive 0 0.5", "ean acn vcm drive 0 -0.5",
             f"x1 vdd 0 inp inn outp outn vcm vbn vbp vcn vcp {name}",
             "xb vdd 0 0 vbn vbp vcn vcp vcmb rstb bias",
             "lp outp sp 1T", "vp sp inn 0", "ln outn sn 1T", "vn sn inp 0",
             "cp acp inp 1", "cn acn inn 1",
             f"cfp outp xn {load['ci_ff']}f", f"cfn outn xp {load['ci_ff']}f",
             f"csp xp 0 {cs}f", f"csn xn 0 {cs}f", "rxp xp 0 1T", "rxn xn 0 1T",
             f"clp outp 0 {cl}f", f"cln outn 0 {cl}f",
             ".control", "set num_threads=1", "op"]
    lines += [f"print {item}" for item in probes]
    lines += ["ac dec 20 0.1 1e9", "let a = (v(outp) - v(outn)) / (v(inp) - v(inn))",
              "meas ac ugf when vdb(a)=0", "print ugf", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def comparator_deck(name, record, netlist, corner_lines):
    """Comparator strobed with both inputs at mid-supply: the balanced operating point."""
    probes = [probe("x1", device, record_model(record, device), quantity)
              for device, values in record["predicted"]["devices"].items()
              for quantity in ("gm", "gds") if f"{quantity}_{'us' if quantity == 'gm' else 'ns'}"
              in values]
    ports = " ".join({"VDD": "vdd", "VSS": "0", "INP": "vcm", "INN": "vcm", "CLK": "vdd"}
                     .get(port, port.lower()) for port in record["ports"])
    lines = [f"prediction {name}", *corner_lines, f".include {Path(netlist).resolve()}",
             "vdd vdd 0 {vdd}", "vcm vcm 0 {vdd/2}", f"x1 {ports} {name}",
             ".control", "set num_threads=1", "op"]
    lines += [f"print {item}" for item in probes]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


BIAS_NETS = {"VDD": "vdd", "VSS": "0", "PD": "0"}


def bias_deck(name, record, netlist, corner_lines):
    """Bias cell running, PD low: the reference's operating point."""
    probes = [probe("x1", device, record_model(record, device), "ids")
              for device in record["predicted"]["devices"]]
    nets = " ".join(BIAS_NETS.get(port, port.lower()) for port in record["ports"])
    lines = [f"prediction {name}", *corner_lines, f".include {Path(netlist).resolve()}",
             "vdd vdd 0 {vdd}", f"x1 {nets} {name}",
             ".control", "set num_threads=1", "op"]
    lines += [f"print {item}" for item in probes]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def record_model(record, device):
    for item in record["devices"]:
        if item["name"] == device:
            return item["model"]
    raise PredictionError(f"{record['name']}: no device {device} in the sizing")


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
VALUE = re.compile(r"^\s*(@n\.[\w.]+\[\w+\]|ugf)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def read_values(text, wanted):
    """The printed values by name; a missing or unreadable one fails."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        name, value = match.group(1).lower(), match.group(2)
        try:
            found[name] = float(value)
        except ValueError as err:
            raise PredictionError(f"cannot read {name} from {line.strip()!r}") from err
        if not math.isfinite(found[name]):
            raise PredictionError(f"{name} is {value}")
    missing = [name for name in wanted if name.lower() not in found]
    if missing:
        raise PredictionError(f"ngspice printed no value for {', '.join(missing)}")
    return {name: found[name.lower()] for name in wanted}


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------
def error(predicted, simulated):
    if simulated == 0:
        raise PredictionError("a simulated value of zero cannot be compared")
    return predicted / simulated - 1.0


def judge(rows, limit=LIMIT):
    """Rows of (cell, device, quantity, predicted, simulated); the worst and the failures."""
    if not rows:
        raise PredictionError("no figure to compare")
    scored = [(*row, error(row[3], row[4])) for row in rows]
    worst = max(scored, key=lambda row: abs(row[5]))
    failed = [row for row in scored if abs(row[5]) > limit]
    return scored, worst, failed


def expected(record, kind):
    """(device, quantity, value in SI) that the sizing predicts for a cell."""
    items = []
    for device, values in sorted(record["predicted"]["devices"].items()):
        for key, value in sorted(values.items()):
            quantity, unit = key.split("_")
            scale = {"us": 1e-6, "ns": 1e-9, "ua": 1e-6}[unit]
            items.append((device, quantity, value * scale))
    if kind == "ota":
        items.append(("loop", "gbw", record["predicted"]["gbw_mhz"] * 1e6))
    return items


def check_cell(name, record, kind, netlist, run_dir, corner):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise PredictionError(f"no netlist {netlist}")
    lines = deck.header(corner)
    if kind == "ota":
        bias_netlist = netlist.with_name("bias.spice")
        if not bias_netlist.is_file():
            raise PredictionError(f"no netlist {bias_netlist}; the OTAs are fed by the bias cell")
        text = ota_deck(name, record, netlist, lines, bias_netlist)
    else:
        text = (bias_deck if kind == "bias" else comparator_deck)(name, record, netlist, lines)
    run = kitmod.prepare_run_dir(run_dir)
    path = run / "prediction.sp"
    path.write_text(text)
    output = kitmod.run_ngspice(path, run)
    rows = []
    items = expected(record, kind)
    names = [("ugf" if device == "loop" else
              probe("x1", device, record_model(record, device),
                    "ids" if quantity == "id" else quantity))
             for device, quantity, _ in items]
    values = read_values(output, names)
    for (device, quantity, value), key in zip(items, names):
        rows.append((name, device, quantity, value, values[key]))
    return rows


def check(build, run_root, corner_name=CORNER, limits=deck.LIMITS):
    """Every cell with device predictions in the sizing, against ngspice at one corner."""
    sizing_path = Path(build) / "sizing.json"
    if not sizing_path.is_file():
        raise PredictionError(f"no {sizing_path}; run tumsize size first")
    try:
        sizing = json.loads(sizing_path.read_text())
    except json.JSONDecodeError as err:
        raise PredictionError(f"{sizing_path}: {err}") from err
    corner = deck.read_corners(limits)[corner_name]
    rows = []
    for kind in ("ota", "comparator", "bias"):
        for name, record in sorted(sizing.get(kind, {}).items()):
            if "devices" not in record.get("predicted", {}):
                raise PredictionError(f"{name}: the sizing holds no device predictions")
            rows += check_cell(name, record, kind, Path(build) / "spice" / f"{name}.spice",
                               Path(run_root) / name, corner)
    return rows


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
UNITS = {"gm": (1e-6, "uS"), "gds": (1e-9, "nS"), "gbw": (1e6, "MHz"), "id": (1e-6, "uA")}


def report(scored, worst, failed, limit=LIMIT):
    table = [("cell", "device", "figure", "predicted", "ngspice", "error %")]
    for cell, device, quantity, predicted, simulated, err in scored:
        scale, unit = UNITS[quantity]
        table.append((cell, device, f"{quantity} {unit}", f"{predicted / scale:.4g}",
                      f"{simulated / scale:.4g}", f"{100 * err:+.1f}"))
    widths = [max(len(row[i]) for row in table) for i in range(len(table[0]))]
    lines = ["  ".join(text.rjust(width) for text, width in zip(row, widths)) for row in table]
    cell, device, quantity = worst[:3]
    lines.append(f"worst: {cell} {device} {quantity} {100 * worst[5]:+.1f} %")
    if failed:
        for row in failed:
            lines.append(f"FAIL: {row[0]} {row[1]} {row[2]} off by more than "
                         f"{100 * limit:.0f} % ({100 * row[5]:+.1f} %)")
    else:
        lines.append(f"prediction check: {len(scored)} figures within {100 * limit:.0f} %")
    return "\n".join(lines)

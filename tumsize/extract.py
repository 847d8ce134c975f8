# ============================================================================
# extract.py  own parasitic extraction with fingers merged
# ============================================================================
import json
import os
import re
import shutil
import subprocess
from collections import OrderedDict
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import kit as kitmod

KPEX_TIMEOUT = 900
MOS_MODELS   = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SUMMED       = ("w", "as", "ad", "ps", "pd")
ENGINES      = ("kpex", "stack")
MIM_AREA     = 1.5e-3      # F/m2, cap_cmim at the typical corner
MIM_EDGE     = 40e-12      # F/m
MIM_FOUND    = 0.1         # kpex plate capacitance against the nominal, either way
RPPD_SHEET   = 260.0       # ohm/sq, rppd body at tt
RPPD_END     = 35e-6       # ohm m, each rppd contact end
RPPD_WIDEN   = 0.006e-6    # m, drawn to electrical width


class ExtractError(Exception):
    pass


# ----------------------------------------------------------------------------
# SPICE values
# ----------------------------------------------------------------------------
SUFFIXES = (("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3),
            ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15),
            ("a", 1e-18))
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$")


def spice_value(text):
    found = NUMBER.match(text.strip().lower())
    if not found:
        raise ExtractError(f"{text!r} is not a SPICE number")
    number, suffix = float(found.group(1)), found.group(2)
    for name, scale in SUFFIXES:
        if suffix.startswith(name):
            return number * scale
    if suffix:
        raise ExtractError(f"{text!r} has an unknown scale {suffix!r}")
    return number


def spice_number(value, unit=""):
    """Short engineering form, e.g. 2.5e-6 gives 2.5u."""
    if value == 0:
        return "0"
    for name, scale in (("", 1.0), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12),
                        ("f", 1e-15), ("a", 1e-18)):
        if abs(value) >= scale * 0.9999995:
            return f"{value / scale:.6g}{name}{unit}"
    return f"{value:.6g}"


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
@dataclass
class Device:
    name: str
    nets: list              # d g s b for MOS, in file order otherwise
    model: str
    params: dict = field(default_factory=dict)

    @property
    def is_mos(self):
        return self.model.lower() in MOS_MODELS


@dataclass
class Circuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)   # (name, net, net, farad)
    resistors: list = field(default_factory=list)    # (name, net, net, ohm)

    def mos(self):
        return [device for device in self.devices if device.is_mos]


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ExtractError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def net_name(word):
    return word.replace("\\", "")


def read_netlist(text, origin="netlist"):
    """One flat subcircuit of MOS devices, kit devices, capacitors and resistors."""
    circuits, current = [], None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None or len(words) < 2:
                raise ExtractError(f"{origin}: nested or empty .subckt: {line}")
            current = Circuit(words[1], [net_name(word) for word in words[2:]])
        elif head == ".ends":
            if current is None:
                raise ExtractError(f"{origin}: .ends without .subckt")
            circuits.append(current)
            current = None
        elif head.startswith("."):
            continue
        elif current is None:
            raise ExtractError(f"{origin}: element outside a subcircuit: {line}")
        elif head[0] in "xm":
            current.devices.append(read_device(words, origin))
        elif head[0] in "cr":
            if len(words) < 4 or "=" in words[3]:
                raise ExtractError(f"{origin}: cannot read {line!r}")
            item = (words[0], net_name(words[1]), net_name(words[2]), spice_value(words[3]))
            (current.capacitors if head[0] == "c" else current.resistors).append(item)
        else:
            raise ExtractError(f"{origin}: unknown element {line!r}")
    if current is not None:
        raise ExtractError(f"{origin}: .subckt {current.name} has no .ends")
    if len(circuits) != 1:
        raise ExtractError(f"{origin}: {len(circuits)} subcircuits, expected one flat cell")
    if not circuits[0].devices:
        raise ExtractError(f"{origin}: subcircuit {circuits[0].name} holds no device")
    return circuits[0]


def read_device(words, origin):
    positional = [word for word in words[1:] if "=" not in word]
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise ExtractError(f"{origin}: cannot read parameter {word!r} of {words[0]}")
            params[key.lower()] = spice_value(value)
    if len(positional) < 2:
        raise ExtractError(f"{origin}: {words[0]} has no nets or model")
    device = Device(words[0], [net_name(word) for word in positional[:-1]], positional[-1],
                    params)
    if device.is_mos:
        if len(device.nets) != 4:
            raise ExtractError(f"{origin}: {words[0]} has {len(device.nets)} terminals, not 4")
        for key in ("w", "l"):
            if key not in params or params[key] <= 0:
                raise ExtractError(f"{origin}: {words[0]} has no positive {key}")
    return device


def read_netlist_file(path):
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"no netlist {path}")
    text = path.read_text()
    if not text.strip():
        raise ExtractError(f"{path} is empty")
    return read_netlist(text, str(path))


# ----------------------------------------------------------------------------
# Finger merge
# ----------------------------------------------------------------------------
def merge_key(device):
    drain, gate, source, bulk = device.nets
    others = tuple(sorted((key, round(value, 15)) for key, value in device.params.items()
                          if key not in SUMMED + ("l", "ng")))
    return (device.model.lower(), round(device.params["l"] * 1e9), gate, bulk,
            frozenset((drain, source)), others)


def is_shorted_dummy(device):
    return device.is_mos and len(set(device.nets)) == 1


def merge(circuit):
    """Parallel fingers of one model, length, gate, bulk and source-drain pair as one device."""
    if circuit.resistors:
        touched = {net for device in circuit.mos() for net in device.nets}
        on_terminal = [name for name, first, second, _ in circuit.resistors
                       if first in touched or second in touched]
        what = (f"resistors on device terminals ({', '.join(on_terminal[:4])})"
                if on_terminal else "resistors")
        raise ExtractError(f"{circuit.name}: the netlist holds {what}; only a capacitance-only "
                           f"extraction is merged")
    groups = OrderedDict()
    kept = []
    for device in circuit.devices:
        if is_shorted_dummy(device):
            continue
        if not device.is_mos:
            kept.append(device)
            continue
        groups.setdefault(merge_key(device), []).append(device)

    merged = []
    for members in groups.values():
        first = members[0]
        drain, gate, source, bulk = first.nets
        params = {key: value for key, value in first.params.items() if key not in SUMMED}
        params["ng"] = 0
        totals = dict.fromkeys(SUMMED, 0.0)
        for device in members:
            swapped = device.nets[0] != drain
            pairs = {"w": "w", "as": "ad" if swapped else "as", "ad": "as" if swapped else "ad",
                     "ps": "pd" if swapped else "ps", "pd": "ps" if swapped else "pd"}
            for key, source_key in pairs.items():
                totals[key] += device.params.get(source_key, 0.0)
            params["ng"] += int(round(device.params.get("ng", 1)))
        params.update({key: value for key, value in totals.items() if value > 0})
        merged.append(Device(first.name, [drain, gate, source, bulk], first.model, params))
    others = {net for device in merged for net in device.nets}
    kept, capacitors = merge_strings(kept, set(circuit.ports) | others, circuit.capacitors)
    return Circuit(circuit.name, list(circuit.ports), merged + kept,
                   merge_capacitors(capacitors), [])


def joint_length(width):
    """Body length with the resistance of the two contact ends of one joint, at tt."""
    return 2 * RPPD_END / width * (width + RPPD_WIDEN) / RPPD_SHEET


def merge_strings(devices, held, capacitors):
    """rppd strips in series as one device; (devices, capacitors).

    A joint is a net on exactly two strips of one width and bulk and on
    nothing else (no port, MOS or MIM terminal in held or among devices).
    The merged device is as long as the strips plus joint_length for each
    joint, so its resistance at tt is that of the string; the wiring
    capacitance of a joint goes half to each end of its string.
    """
    resistors = [device for device in devices if device.model.lower() == "rppd"]
    others = [device for device in devices if device.model.lower() != "rppd"]
    for device in resistors:
        if len(device.nets) != 3 or not {"w", "l"} <= set(device.params):
            raise ExtractError(f"{device.name}: rppd needs three terminals, w and l")
    touched = set(held) | {net for device in others for net in device.nets}
    touched |= {device.nets[2] for device in resistors}
    on = {}
    for device in resistors:
        for net in device.nets[:2]:
            on.setdefault(net, []).append(device)
    joints = {net for net, found in on.items() if len(found) == 2 and net not in touched
              and found[0] is not found[1]
              and found[0].nets[2] == found[1].nets[2]
              and abs(found[0].params["w"] - found[1].params["w"]) < 1e-9}

    merged, done, ends_of = [], set(), {}
    for device in resistors:
        if id(device) in done:
            continue
        # walk to one end of the string, then along it to the other
        start, net = device, device.nets[0]
        while net in joints:
            step = next(item for item in on[net] if item is not start)
            net = step.nets[1] if step.nets[0] == net else step.nets[0]
            start = step
            if start is device:
                raise ExtractError(f"{device.name}: rppd strips close a ring")
        first_end = net
        chain, current = [], start
        net = current.nets[1] if current.nets[0] == first_end else current.nets[0]
        chain.append(current)
        inner = []
        while net in joints:
            inner.append(net)
            current = next(item for item in on[net] if item is not current)
            chain.append(current)
            net = current.nets[1] if current.nets[0] == net else current.nets[0]
        done |= {id(item) for item in chain}
        width = chain[0].params["w"]
        params = dict(chain[0].params)
        params["l"] = sum(item.params["l"] for item in chain) + (len(chain) - 1) \
            * joint_length(width)
        first = min(chain, key=lambda item: item.name)
        merged.append(Device(first.name, [first_end, net, chain[0].nets[2]], first.model,
                             params))
        for joint in inner:
            ends_of[joint] = (first_end, net)

    def spread(net):
        return [(end, 0.5) for end in ends_of[net]] if net in ends_of else [(net, 1.0)]

    moved = []
    for label, first, second, value in capacitors:
        for one, share_one in spread(first):
            for two, share_two in spread(second):
                moved.append((label, one, two, value * share_one * share_two))
    return others + merged, moved


def merge_capacitors(capacitors):
    """Parallel capacitors summed; one between the two ends of a net dropped."""
    totals = OrderedDict()
    for _, first, second, value in capacitors:
        if first == second:
            continue
        key = tuple(sorted((first, second)))
        totals[key] = totals.get(key, 0.0) + value
    return [(f"C{index}", first, second, value)
            for index, ((first, second), value) in enumerate(totals.items(), start=1)]


# ----------------------------------------------------------------------------
# Net and device names from the schematic
# ----------------------------------------------------------------------------
def to_klayout(circuit, klayout_db):
    netlist = klayout_db.Netlist()
    classes = {}
    top = klayout_db.Circuit()
    top.name = circuit.name
    netlist.add(top)
    nets = {}

    def net(name):
        if name not in nets:
            nets[name] = top.create_net(name)
        return nets[name]

    for port in circuit.ports:
        pin = top.create_pin(port)
        top.connect_pin(pin, net(port))
    for device in circuit.devices:
        model = device.model.lower()
        if model == "rppd":
            add_resistor(top, classes, netlist, klayout_db, device, net)
            continue
        if model == "cap_cmim":
            add_mim(top, classes, netlist, klayout_db, device, net)
            continue
        if not device.is_mos:
            raise ExtractError(f"{circuit.name}: no comparison for {device.name} ({device.model})")
        if model not in classes:
            device_class = klayout_db.DeviceClassMOS4Transistor()
            device_class.name = model
            compare = klayout_db.EqualDeviceParameters(device_class.PARAM_W, 0.0, 0.01)
            compare += klayout_db.EqualDeviceParameters(device_class.PARAM_L, 0.0, 0.01)
            device_class.equal_parameters = compare
            netlist.add(device_class)
            classes[model] = device_class
        device_class = classes[model]
        instance = top.create_device(device_class, device.name)
        instance.set_parameter(device_class.PARAM_W, device.params["w"] * 1e6)
        instance.set_parameter(device_class.PARAM_L, device.params["l"] * 1e6)
        for terminal, name in zip(("D", "G", "S", "B"), device.nets):
            instance.connect_terminal(terminal, net(name))
    return netlist


def device_class(classes, netlist, klayout_db, make, name, compared):
    """One device class of the comparer, made once, compared on the given parameters."""
    if name not in classes:
        made = make()
        made.name = name
        rules = [klayout_db.EqualDeviceParameters(parameter, 0.0, 0.01)
                 for parameter in compared(made)]
        equal = rules[0]
        for rule in rules[1:]:
            equal += rule
        made.equal_parameters = equal
        netlist.add(made)
        classes[name] = made
    return classes[name]


def add_resistor(top, classes, netlist, klayout_db, device, net):
    if len(device.nets) != 3:
        raise ExtractError(f"{device.name}: rppd has {len(device.nets)} terminals, not 3")
    made = device_class(classes, netlist, klayout_db, klayout_db.DeviceClassResistorWithBulk,
                        "rppd", lambda cls: (cls.PARAM_W, cls.PARAM_L))
    instance = top.create_device(made, device.name)
    instance.set_parameter(made.PARAM_W, device.params["w"] * 1e6)
    instance.set_parameter(made.PARAM_L, device.params["l"] * 1e6)
    for terminal, name in zip(("A", "B", "W"), device.nets):
        instance.connect_terminal(terminal, net(name))


def add_mim(top, classes, netlist, klayout_db, device, net):
    if len(device.nets) != 2:
        raise ExtractError(f"{device.name}: cap_cmim has {len(device.nets)} terminals, not 2")
    made = device_class(classes, netlist, klayout_db, klayout_db.DeviceClassCapacitor,
                        "cap_cmim", lambda cls: (cls.PARAM_A,))
    instance = top.create_device(made, device.name)
    instance.set_parameter(made.PARAM_A, device.params["w"] * device.params["l"] * 1e12)
    for terminal, name in zip(("A", "B"), device.nets):
        instance.connect_terminal(terminal, net(name))


def schematic_names(layout, schematic):
    """Map layout nets and devices to the schematic's names; (nets, devices, matched)."""
    import klayout.db as klayout_db

    if sorted(layout.ports) != sorted(schematic.ports):
        raise ExtractError(f"{layout.name}: ports {layout.ports} are not the schematic's "
                           f"{schematic.ports}")
    first = to_klayout(layout, klayout_db)
    second = to_klayout(merge(schematic), klayout_db)
    comparer = klayout_db.NetlistComparer()
    xref = klayout_db.NetlistCrossReference()
    matched = comparer.compare(first, second, xref)
    nets, devices = {}, {}
    for pair in xref.each_circuit_pair():
        for net_pair in xref.each_net_pair(pair):
            if net_pair.first() is not None and net_pair.second() is not None:
                nets[net_pair.first().name] = net_pair.second().name
        for device_pair in xref.each_device_pair(pair):
            if device_pair.first() is not None and device_pair.second() is not None:
                devices[device_pair.first().name] = device_pair.second().name
    return nets, devices, matched


def rename(circuit, nets, devices):
    used = set(nets.values()) | set(circuit.ports)
    fresh = {}

    def name(old):
        if old in circuit.ports:
            return old
        if old in nets:
            return nets[old]
        if old not in fresh:
            candidate = re.sub(r"[^A-Za-z0-9_]", "", old) or "n"
            candidate = candidate if candidate[0].isalpha() else f"n{candidate}"
            while candidate in used:
                candidate += "_x"
            used.add(candidate)
            fresh[old] = candidate
        return fresh[old]

    renamed = Circuit(circuit.name, list(circuit.ports))
    for index, device in enumerate(circuit.devices, start=1):
        label = devices.get(device.name) or f"{device.name[0].upper()}{index}"
        label = label if label[0].upper() == "X" else f"X{label}"
        renamed.devices.append(Device(label, [name(net) for net in device.nets],
                                      device.model, dict(device.params)))
    renamed.capacitors = [(label, name(first), name(second), value)
                          for label, first, second, value in circuit.capacitors]
    return renamed


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------
PARAM_ORDER = ("w", "l", "ng", "as", "ad", "ps", "pd")
UNITS = {"w": "u", "l": "u", "as": "p", "ad": "p", "ps": "u", "pd": "u"}
SCALES = {"w": 1e-6, "l": 1e-6, "as": 1e-12, "ad": 1e-12, "ps": 1e-6, "pd": 1e-6}


def param_text(key, value):
    if key == "ng":
        return f"ng={int(value)}"
    if key in UNITS:
        return f"{key}={value / SCALES[key]:.6g}{UNITS[key]}"
    return f"{key}={value:.6g}"


def write_netlist(circuit, heading):
    lines = [f"* {heading}", f".subckt {circuit.name} {' '.join(circuit.ports)}"]
    for device in circuit.devices:
        params = dict(device.params)
        if device.is_mos:
            # Wiring next to the gate is extracted, so the kit's pre-layout
            # allowance for it is turned off, as in Magic's netlists.
            params["pre_layout"] = 0
        keys = [key for key in PARAM_ORDER if key in params]
        keys += sorted(key for key in params if key not in PARAM_ORDER)
        words = [device.name, *device.nets, device.model] + [param_text(key, params[key])
                                                              for key in keys]
        lines.append(" ".join(words))
    for label, first, second, value in circuit.capacitors:
        lines.append(f"{label} {first} {second} {spice_number(value)}")
    lines.append(f".ends {circuit.name}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Engines
# ----------------------------------------------------------------------------
def kpex_command(kpex, gds, schematic, cell, run_dir, mode="CC"):
    return [str(kpex), "extract", "--pdk", "ihp-sg13g2", "--2.5D", "--mode", mode,
            "--gds", str(gds), "--schematic", str(schematic), "--cell", cell,
            "--out-dir", str(run_dir / "kpex"), "--threads", "1",
            "--out-netlist", str(run_dir / f"{cell}.kpex.spice"),
            "--out-result", str(run_dir / "result.json")]


def run_kpex(kpex, gds, schematic, cell, run_dir, mode="CC"):
    kpex = Path(kpex).resolve()
    if not kpex.is_file():
        raise ExtractError(f"klayout-pex is not installed at {kpex}; run make setup")
    env = dict(os.environ)
    env["PDK_ROOT"] = str(kitmod.pdk_root())
    env["PDK"] = "ihp-sg13g2"
    env["OMP_NUM_THREADS"] = "1"
    log = run_dir / "kpex.log"
    try:
        proc = subprocess.run(kpex_command(kpex, gds, schematic, cell, run_dir, mode), env=env,
                              cwd=run_dir, capture_output=True, text=True, timeout=KPEX_TIMEOUT)
    except subprocess.TimeoutExpired as err:
        raise ExtractError(f"klayout-pex timed out on {gds}") from err
    log.write_text(proc.stdout + proc.stderr)
    netlist = run_dir / f"{cell}.kpex.spice"
    if proc.returncode != 0 or not netlist.is_file():
        tail = (proc.stderr or proc.stdout).strip().splitlines()[-5:]
        raise ExtractError(f"klayout-pex failed on {gds} (exit {proc.returncode}, log {log}): "
                           + " / ".join(tail))
    return netlist.read_text()


def mim_devices(run_dir, cell):
    """cap_cmim devices of the kit's LVS extraction, which kpex leaves out of its netlist."""
    path = run_dir / "kpex" / f"{cell}__{cell}" / f"{cell}_extracted.cir"
    if not path.is_file():
        raise ExtractError(f"klayout-pex left no device extraction {path}")
    found = []
    for line in logical_lines(path.read_text()):
        words = line.split()
        if words[0].upper().startswith("C") and len(words) > 3 and words[3].lower() == "cap_cmim":
            device = read_device(["X" + words[0].replace("$", ""), *words[1:]], str(path))
            for key in ("w", "l"):
                if device.params.get(key, 0) <= 0:
                    raise ExtractError(f"{path}: {words[0]} has no positive {key}")
            device.params = {"w": device.params["w"], "l": device.params["l"]}
            found.append(device)
    return found


def with_mim(circuit, devices):
    """Put the MIM devices back and take their plate capacitance out of the wiring.

    kpex reports a MIM's plates as a plain capacitor between its nets. The
    kit's cap_cmim is simulated instead, with its corners and temperature
    coefficient, so its nominal value is taken out of what kpex found.
    """
    if not devices:
        return circuit
    capacitors = merge_capacitors(circuit.capacitors)
    for device in devices:
        w, l = device.params["w"], device.params["l"]
        nominal = MIM_AREA * w * l + MIM_EDGE * 2 * (w + l)
        key = tuple(sorted(device.nets))
        index = next((i for i, item in enumerate(capacitors)
                      if tuple(sorted(item[1:3])) == key), None)
        found = capacitors[index][3] if index is not None else 0.0
        if found < nominal * (1 - MIM_FOUND):
            raise ExtractError(f"{circuit.name}: kpex found {found * 1e12:.3f} pF between "
                               f"{key[0]} and {key[1]}, less than the "
                               f"{nominal * 1e12:.3f} pF of {device.name}")
        label, first, second, _ = capacitors[index]
        capacitors[index] = (label, first, second, found - nominal)
    for index, item in enumerate(capacitors):
        if item[3] <= 0:
            raise ExtractError(f"{circuit.name}: the plate capacitance of the MIM devices "
                               f"between {item[1]} and {item[2]} is more than kpex found")
    return Circuit(circuit.name, list(circuit.ports), circuit.devices + devices, capacitors,
                   list(circuit.resistors))


def run_stack(gds, cell, ports):
    from . import stack

    try:
        return stack.extract(gds, cell, ports)
    except stack.StackError as err:
        raise ExtractError(f"stack engine failed on {gds}: {err}") from err


def write_stack_report(result, nets, path):
    """The stack engine's R and C of each net, under the schematic's net names."""
    from . import stack

    result.nets = [dict(item, net=nets.get(item["net"], item["net"])) for item in result.nets]
    path.write_text(stack.report(result) + "\n")
    return result.nets


# ----------------------------------------------------------------------------
# One cell
# ----------------------------------------------------------------------------
HEADINGS = {
    "kpex": "{cell}.spice  extracted by klayout-pex 2.5D (CC), fingers merged by tumsize extract",
    "stack": "{cell}.spice  extracted by the tumsize stack engine, fingers merged",
}


def extract_cell(cell, gds, schematic, out, engine="kpex", kpex=None):
    out = Path(out)
    run_dir = (out / "runs" / f"{cell}.{engine}").resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    for path, what in ((gds, "layout"), (schematic, "schematic")):
        if not Path(path).is_file():
            raise ExtractError(f"no {what} {path} for {cell}")
    reference = read_netlist_file(schematic)
    stacked = None
    if engine == "kpex":
        text = run_kpex(kpex, Path(gds).resolve(), Path(schematic).resolve(), cell, run_dir)
    elif engine == "stack":
        stacked = run_stack(Path(gds).resolve(), cell, reference.ports)
        text = stacked.netlist
    else:
        raise ExtractError(f"unknown engine {engine!r}; known: {', '.join(ENGINES)}")
    raw = read_netlist(text, f"{engine} netlist of {cell}")
    if engine == "kpex":
        raw = with_mim(raw, mim_devices(run_dir, cell))
    elif any(device.model.lower() == "cap_cmim" for device in reference.devices):
        raise ExtractError(f"{cell}: the stack engine does not extract cap_cmim")
    merged = merge(raw)
    nets, devices, matched = schematic_names(merged, reference)
    final = rename(merged, nets, devices)
    wires = write_stack_report(stacked, nets, out / f"{cell}.rc.txt") if stacked else None
    summary = {
        "cell": cell, "engine": engine, "matched": bool(matched),
        "instances_extracted": len(raw.devices), "instances_merged": len(final.devices),
        "resistors": sum(device.model.lower() == "rppd" for device in final.devices),
        "mim": sum(device.model.lower() == "cap_cmim" for device in final.devices),
        "instances_schematic": len(reference.devices),
        "capacitors": len(final.capacitors),
        "wiring_ff": round(sum(value for *_, value in final.capacitors) * 1e15, 3),
    }
    if wires is not None:
        summary["wires"] = wires
    path = out / f"{cell}.spice"
    path.write_text(write_netlist(final, HEADINGS[engine].format(cell=cell)))
    (out / f"{cell}.json").write_text(json.dumps(summary, indent=1) + "\n")
    return summary


def extract(cells, build, out, engine="kpex", kpex=None, jobs=None):
    build, out = Path(build), Path(out)
    out.mkdir(parents=True, exist_ok=True)
    jobs = max(1, min(jobs or os.cpu_count() or 1, len(cells)))
    with ThreadPoolExecutor(jobs) as pool:
        futures = {cell: pool.submit(extract_cell, cell, build / "gds" / f"{cell}.gds",
                                     build / "spice" / f"{cell}.spice", out, engine, kpex)
                   for cell in cells}
        return [futures[cell].result() for cell in cells]


def summary_table(summaries):
    rows = [("cell", "engine", "schematic", "extracted", "merged", "wiring fF", "matched")]
    for item in summaries:
        rows.append((item["cell"], item["engine"], str(item["instances_schematic"]),
                     str(item["instances_extracted"]), str(item["instances_merged"]),
                     f"{item['wiring_ff']:.1f}", "yes" if item["matched"] else "NO"))
    widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]))]
    return "\n".join("  ".join(text.rjust(width) for text, width in zip(row, widths))
                     for row in rows)

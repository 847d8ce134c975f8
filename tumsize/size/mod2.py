# ============================================================================
# mod2.py  modulator top cell from the sized cells
# ============================================================================
from .ota import SizingError

PORTS = ("VDD", "VSS", "INP", "INN", "CLK", "PD", "DOUT")
PROBED = ("vbn", "vbp", "vcm", "o1p", "o1n", "o2p", "o2n")
DEVICE_BUDGET = 200        # devices of mod2, unit capacitors not counted (plan, section 5.6)

# ----------------------------------------------------------------------------
# Connections
# ----------------------------------------------------------------------------
# Each OTA takes its summing node of the opposite side at INP, since Ci runs
# from OUTP back to INN.
SUPPLIES = {"VDD": "VDD", "VSS": "VSS"}
PHASES = {name: name.lower() for name in ("P1", "P1B", "P1E", "P2", "P2E", "DH", "DL", "DHB",
                                          "DLB")}
INSTANCES = (
    ("xb", "bias", {"PD": "PD", "VBN": "vbn", "VBP": "vbp", "VCN": "vcn", "VCP": "vcp",
                    "VCM": "vcm", "RST": "rst"}),
    ("x1", "ota1", {"INP": "g1n", "INN": "g1p", "OUTP": "o1p", "OUTN": "o1n", "VCM": "vcm",
                    "VBN": "vbn", "VBP": "vbp", "VCN": "vcn", "VCP": "vcp"}),
    ("x2", "ota2", {"INP": "g2n", "INN": "g2p", "OUTP": "o2p", "OUTN": "o2n", "VCM": "vcm",
                    "VBN": "vbn", "VBP": "vbp", "VCN": "vcn", "VCP": "vcp"}),
    ("xq", "comparator", {"INP": "o2p", "INN": "o2n", "CLK": "strobe", "Q": "q", "QB": "qb"}),
    ("xc", "clockgen", {"CLK": "CLK", "RST": "rst", "Q": "q", "QB": "qb",
                        "STROBE": "strobe", "DOUT": "DOUT", **PHASES}),
    ("xs1", "switches1", {"INP": "INP", "INN": "INN", "VCM": "vcm", "RST": "rst", **PHASES,
                          **{net: net.lower() for net in ("B1P", "B1N", "T1P", "T1N", "G1P",
                                                          "G1N", "O1P", "O1N")}}),
    ("xs2", "switches2", {"VCM": "vcm", "RST": "rst", **PHASES,
                          **{net: net.lower() for net in ("O1P", "O1N", "B2P", "B2N", "T2P",
                                                          "T2N", "D2P", "D2N", "G2P", "G2N",
                                                          "O2P", "O2N")}}),
    ("xk1", "capacitors1", {net: net.lower() for net in ("B1P", "B1N", "T1P", "T1N", "G1P",
                                                         "G1N", "O1P", "O1N")}),
    ("xk2", "capacitors2", {net: net.lower() for net in ("B2P", "B2N", "D2P", "D2N", "T2P",
                                                         "T2N", "G2P", "G2N", "O2P", "O2N")}),
)


def size_mod2(records):
    """Instances of every cell, each port on its modulator net."""
    instances = []
    for name, cell, connections in INSTANCES:
        record = records.get(cell)
        if record is None:
            raise SizingError(f"mod2 needs the sized cell {cell}; size it first")
        nets = []
        for port in record["ports"]:
            net = SUPPLIES.get(port, connections.get(port))
            if net is None:
                raise SizingError(f"mod2: port {port} of {cell} is not connected")
            nets.append(net)
        unused = set(connections) - set(record["ports"]) - set(PHASES)
        if unused:
            raise SizingError(f"mod2: {cell} has no port {sorted(unused)[0]}")
        instances.append({"name": name, "cell": cell, "ports": list(record["ports"]),
                          "nets": nets})
    nets = {net for instance in instances for net in instance["nets"]}
    missing = [net for net in PORTS + PROBED if net not in nets]
    if missing:
        raise SizingError(f"mod2 leaves {missing} unconnected")
    return {"name": "mod2", "ports": list(PORTS), "instances": instances, "devices": [],
            "probed": list(PROBED)}


def cell_count(cell):
    """Devices of a cell, the unit capacitors of the arrays not counted."""
    return sum(1 for device in cell["devices"] if device.get("group") != "array")


def device_count(record, cells):
    """Devices of every instance, the unit capacitors of the arrays not counted."""
    return sum(cell_count(cells[instance["cell"]]) for instance in record["instances"])


def check(record, cells):
    count = device_count(record, cells)
    if count > DEVICE_BUDGET:
        return [f"{count} devices, above the budget of {DEVICE_BUDGET}"]
    return []

# ============================================================================
# plan.py  placement and routing of a device-level analog cell
# ============================================================================
# Coordinates are integers in nm. The plan is plain data, so the KLayout
# script only instantiates PCells and draws the listed rectangles.
from collections import defaultdict
from dataclasses import dataclass, field

# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ----------------------------------------------------------------------------
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
}

# ----------------------------------------------------------------------------
# Rules and pitches, nm
# ----------------------------------------------------------------------------
CONT         = 160
CONT_PITCH   = 360
ACT_ENC_CONT = 70
VIA          = 190
PAD          = 380      # metal landing around a via
WIRE         = 300      # routing width on Metal2 to Metal4
BAR          = 300      # Metal1 and poly straps
SLOT         = 600      # riser grid
TRACK        = 700      # channel track pitch
COLUMN       = 800      # bus column pitch
DEVICE_GAP   = 1200     # Activ to Activ inside a row
WELL_GAP     = 3500     # Activ to Activ between wells of different nets
NWELL_ENC    = 620      # NW.e1 and the PCell's own well
TGO_ENC      = 700
TAP_HEIGHT   = 360
NTAP_HEIGHT  = 1000
PTAP_GAP     = 900      # ptap Activ below device Activ
NTAP_GAP     = 1040     # ntap Activ below device Activ
RING_WIDTH   = 360
RING_GAP     = 700      # NWell edge to guard ring Activ (NW.f1 0.62)
CHANNEL_EDGE = 1500     # row shapes to first track and last track to next row
MAX_ROW      = 70000


class PlanError(Exception):
    pass


@dataclass
class Terminal:
    net: str
    layer: str          # Metal1 bar or Metal2 bar that the riser lands on
    x0: int
    x1: int
    y: int              # centre of the landing bar
    owner: str = ""     # terminals of one owner and net share a riser


@dataclass
class Placed:
    name: str
    model: str
    x: int              # Activ lower-left
    y: int
    wf: int
    length: int
    ng: int
    terminals: list = field(default_factory=list)
    top: int = 0            # highest shape of the device and its straps

    @property
    def pitch(self):
        return self.length + 380

    @property
    def width(self):
        return self.ng * self.pitch + 300


def nm(value_um):
    return int(round(value_um * 1000))


def activ_width(length_um, ng):
    return ng * (nm(length_um) + 380) + 300


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------
class Plan:
    def __init__(self, name):
        self.name = name
        self.rects = []        # (layer, x0, y0, x1, y1)
        self.pcells = []       # (pcell, params, x, y)
        self.labels = []       # (layer, text, x, y)
        self.nets = set()
        self.rows = []
        self.columns = {}

    def rect(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise PlanError(f"empty {layer} rectangle {x0},{y0},{x1},{y1}")
        self.rects.append((layer, int(x0), int(y0), int(x1), int(y1)))

    def square(self, layer, x, y, size):
        half = size // 2
        self.rect(layer, x - half, y - half, x + size - half, y + size - half)

    def as_dict(self):
        return {"name": self.name, "rects": self.rects, "pcells": self.pcells,
                "labels": self.labels, "layers": LAYERS}


# ----------------------------------------------------------------------------
# Primitives
# ----------------------------------------------------------------------------
def contacts_along(plan, x0, x1, y):
    """A row of contacts centred on y between x0 and x1."""
    count = max(1, (x1 - x0 - CONT) // CONT_PITCH + 1)
    span = (count - 1) * CONT_PITCH + CONT
    start = x0 + (x1 - x0 - span) // 2
    for index in range(count):
        x = start + index * CONT_PITCH
        plan.rect("Cont", x, y - CONT // 2, x + CONT, y + CONT // 2)


def tap_strip(plan, x0, x1, y0, height, ptype):
    """Substrate (ptype) or well tie strip with its Metal1."""
    plan.rect("Activ", x0, y0, x1, y0 + height)
    if ptype:
        plan.rect("pSD", x0 - 30, y0 - 30, x1 + 30, y0 + height + 30)
    plan.rect("Metal1", x0, y0, x1, y0 + height)
    rows = max(1, (height - 2 * ACT_ENC_CONT - CONT) // CONT_PITCH + 1)
    for index in range(rows):
        y = y0 + ACT_ENC_CONT + CONT // 2 + index * CONT_PITCH
        contacts_along(plan, x0 + ACT_ENC_CONT, x1 - ACT_ENC_CONT, y)


def guard_ring(plan, x0, y0, x1, y1):
    """Closed ptap ring whose inner edge is the given box."""
    w = RING_WIDTH
    sides = [(x0 - w, y0 - w, x1 + w, y0), (x0 - w, y1, x1 + w, y1 + w),
             (x0 - w, y0, x0, y1), (x1, y0, x1 + w, y1)]
    for sx0, sy0, sx1, sy1 in sides:
        plan.rect("Activ", sx0, sy0, sx1, sy1)
        plan.rect("Metal1", sx0, sy0, sx1, sy1)
        plan.rect("pSD", sx0 - 30, sy0 - 30, sx1 + 30, sy1 + 30)
    for sx0, sy0, sx1, sy1 in sides[:2]:
        contacts_along(plan, sx0 + ACT_ENC_CONT + w, sx1 - ACT_ENC_CONT - w, (sy0 + sy1) // 2)
    for sx0, sy0, sx1, sy1 in sides[2:]:
        x = (sx0 + sx1) // 2 - CONT // 2
        count = max(1, (sy1 - sy0 - 2 * ACT_ENC_CONT - CONT) // CONT_PITCH + 1)
        for index in range(count):
            y = sy0 + ACT_ENC_CONT + index * CONT_PITCH
            plan.rect("Cont", x, y, x + CONT, y + CONT)


def via_stack(plan, x, y, bottom, top):
    """Stack of vias from Metal<bottom> to Metal<top> with landing pads."""
    for level in range(bottom, top):
        plan.square(f"Via{level}", x, y, VIA)
        plan.square(f"Metal{level + 1}", x, y, PAD)
    if bottom == 1:
        plan.square("Metal1", x, y, BAR)


def device(plan, spec, x, y):
    """One MOS PCell with its source, drain and gate straps; returns Placed."""
    wf, length, ng = nm(spec["wf"]), nm(spec["l"]), int(spec["ng"])
    kind = "pmosHV" if spec["model"] == "sg13_hv_pmos" else "nmosHV"
    plan.pcells.append((kind, {"w": f"{spec['wf'] * ng:.3f}u", "l": f"{spec['l']:.3f}u",
                               "ng": str(ng)}, x, y))
    placed = Placed(spec["name"], spec["model"], x, y, wf, length, ng)
    pitch, width = placed.pitch, placed.width
    left, right = x - DEVICE_GAP // 2 + 150, x + width + DEVICE_GAP // 2 - 150

    # source strap below
    s_y0, s_y1 = y - 620, y - 320
    plan.rect("Metal1", left, s_y0, right, s_y1)
    for k in range(0, ng + 1, 2):
        cx = x + 70 + k * pitch
        plan.rect("Metal1", cx, s_y1 - 10, cx + 160, y + 10)

    # drain strap on Metal2 across the middle
    d_y = y + wf // 2
    plan.rect("Metal2", left, d_y - PAD // 2, right, d_y + PAD // 2)
    for k in range(1, ng + 1, 2):
        cx = x + 70 + k * pitch + 80
        plan.rect("Metal1", cx - 105, d_y - 225, cx + 105, d_y + 225)
        plan.square("Via1", cx, d_y, VIA)

    # gate strap above, raised where the drain strap is close
    g_y0 = max(y + wf + 180, d_y + PAD // 2 + 210 + PAD // 2 - BAR // 2)
    g_y1 = g_y0 + BAR
    gate_x0, gate_x1 = x + 340, x + 340 + (ng - 1) * pitch + length
    plan.rect("GatPoly", gate_x0, g_y0, gate_x1, g_y1)
    for i in range(ng):
        gx = x + 340 + i * pitch
        if g_y0 > y + wf + 180:
            plan.rect("GatPoly", gx, y + wf + 170, gx + length, g_y0 + 10)
        contacts_along(plan, gx + ACT_ENC_CONT, gx + length - ACT_ENC_CONT, (g_y0 + g_y1) // 2)
    plan.rect("Metal1", left, g_y0, right, g_y1)

    placed.terminals = [
        Terminal(spec["s"], "Metal1", left, right, (s_y0 + s_y1) // 2, spec["name"]),
        Terminal(spec["d"], "Metal2", left, right, d_y, spec["name"]),
        Terminal(spec["g"], "Metal1", left, right, (g_y0 + g_y1) // 2, spec["name"]),
    ]
    placed.top = g_y1 + PAD // 2
    return placed


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
GROUP_ORDER = ("nbot", "nbias", "cmfba", "cmfbb", "pair", "pbias", "ptop",
               "ntail", "platch", "srn", "srp")


def split_pair(devices):
    """Input pair as dummy, A, B, B, A, dummy, each half a PCell of its own."""
    by_name = {d["name"]: d for d in devices}
    first, second = by_name["M1"], by_name["M2"]
    if first["ng"] % 2 or second["ng"] % 2:
        raise PlanError("the input pair needs an even finger count for ABBA")
    halves = []
    for source, tag in ((first, "A"), (second, "B"), (second, "B2"), (first, "A2")):
        half = dict(source)
        half["ng"] = source["ng"] // 2
        half["name"] = f"{source['name']}{'b' if tag.endswith('2') else 'a'}"
        halves.append(half)
    return [by_name["MD1"], *halves, by_name["MD2"]]


def rows_of(devices):
    groups = defaultdict(list)
    for spec in devices:
        groups[spec["group"]].append(spec)
    unknown = set(groups) - set(GROUP_ORDER)
    if unknown:
        raise PlanError(f"unknown layout groups {sorted(unknown)}")
    rows = []
    for group in GROUP_ORDER:
        members = groups.get(group, [])
        if group == "pair" and members:
            rows.append((group, split_pair(members)))
            continue
        row, width = [], 0
        for spec in members:
            span = activ_width(spec["l"], spec["ng"]) + DEVICE_GAP
            if row and width + span > MAX_ROW:
                rows.append((group, row))
                row, width = [], 0
            row.append(spec)
            width += span
        if row:
            rows.append((group, row))
    return rows


def is_pmos(group, row):
    models = {spec["model"] for spec in row}
    if len(models) != 1:
        raise PlanError(f"row of {group} mixes {sorted(models)}")
    return models.pop() == "sg13_hv_pmos"


def well_net(group, row):
    nets = {spec["b"] for spec in row}
    if len(nets) != 1:
        raise PlanError(f"row of {group} mixes well nets {sorted(nets)}")
    return nets.pop()


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------
def build(name, record):
    plan = Plan(name)
    ports = list(record["ports"])
    rows = rows_of(record["devices"])
    y = 0
    channels = []
    activ_boxes = []
    for index, (group, row) in enumerate(rows):
        pmos = is_pmos(group, row)
        tap_gap = NTAP_GAP if pmos else PTAP_GAP
        tap_height = NTAP_HEIGHT if pmos else TAP_HEIGHT
        ring = group == "pair"
        bottom_margin = tap_gap + tap_height + (NWELL_ENC if pmos else 30)
        if ring:
            bottom_margin += RING_GAP + RING_WIDTH
        y_row = y + bottom_margin
        x = RING_GAP + RING_WIDTH + NWELL_ENC if ring else NWELL_ENC
        placed = []
        for spec in row:
            placed.append(device(plan, spec, x, y_row))
            x += activ_width(spec["l"], spec["ng"]) + DEVICE_GAP
        x_end = x - DEVICE_GAP
        x_start = placed[0].x
        activ_top = max(p.y + p.wf for p in placed)
        top = max(p.top for p in placed)

        # tie strip below the devices
        tap_y0 = y_row - tap_gap - tap_height
        tap_strip(plan, x_start, x_end, tap_y0, tap_height, ptype=not pmos)
        tap_net = well_net(group, row) if pmos else "VSS"
        terminals = [t for p in placed for t in p.terminals]
        terminals.append(Terminal(tap_net, "Metal1", x_start, x_end, tap_y0 + tap_height // 2))

        # well and guard ring
        box = (x_start, tap_y0, x_end, activ_top)
        activ_boxes.append(box)
        enclosure = box
        if pmos:
            enclosure = (box[0] - NWELL_ENC, box[1] - NWELL_ENC, box[2] + NWELL_ENC,
                         box[3] + NWELL_ENC)
            plan.rect("NWell", *enclosure)
        if ring:
            inner = (enclosure[0] - RING_GAP, enclosure[1] - RING_GAP, enclosure[2] + RING_GAP,
                     enclosure[3] + RING_GAP)
            guard_ring(plan, *inner)
            activ_boxes.append((inner[0] - RING_WIDTH, inner[1] - RING_WIDTH,
                                inner[2] + RING_WIDTH, inner[3] + RING_WIDTH))
            ring_top = inner[3] + RING_WIDTH // 2
            terminals.append(Terminal("VSS", "Metal1", inner[0], inner[2], ring_top))
            top = max(top, inner[3] + RING_WIDTH + PAD)

        channel_y0 = top + CHANNEL_EDGE
        channels.append(route_row(plan, index, terminals, channel_y0,
                                  record.get("pairs", ())))
        y = channels[-1]["top"] + CHANNEL_EDGE
        plan.rows.append({"group": group, "devices": [p.name for p in placed],
                          "y": y_row, "channel": channels[-1]})

    # thick oxide over every device and tie
    x0 = min(b[0] for b in activ_boxes) - TGO_ENC - NWELL_ENC
    y0 = min(b[1] for b in activ_boxes) - TGO_ENC - NWELL_ENC
    x1 = max(b[2] for b in activ_boxes) + TGO_ENC + NWELL_ENC
    y1 = max(b[3] for b in activ_boxes) + TGO_ENC + NWELL_ENC
    plan.rect("ThickGateOx", x0, y0, x1, y1)

    bus(plan, channels, ports, x1 + COLUMN, y0, y, record.get("pairs", ()))
    return plan


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
QUIET_NETS = ("VDD", "VSS")


def mirrored_order(nets, pairs):
    """Nets with each differential pair mirrored about the middle of the block.

    Pairs are given innermost first, so each member of a pair has the
    mirror image of the other's neighbours. A supply net closes each side of
    the block, and the switching nets lie beyond it.
    """
    present = [(first, second) for first, second in pairs if first in nets and second in nets]
    if not present:
        return list(nets)
    left, right = [], []
    for first, second in present:
        left.insert(0, first)
        right.append(second)
    paired = set(left) | set(right)
    quiet = [net for net in QUIET_NETS if net in nets]
    others = [net for net in nets if net not in paired and net not in quiet]
    head = quiet[:1]
    tail = quiet[1:2]
    return others + head + left + right + tail + quiet[2:]


def route_row(plan, index, terminals, channel_y0, pairs=()):
    """Risers on Metal3 from the terminals up to one Metal2 track for each net."""
    groups = {}
    for terminal in terminals:
        groups.setdefault((terminal.owner or id(terminal), terminal.net), []).append(terminal)
    used = set()
    nets = []
    risers = []
    for (_, net), landing in groups.items():
        x0 = max(t.x0 for t in landing)
        x1 = min(t.x1 for t in landing)
        first = (x0 + PAD) // SLOT + 1
        last = (x1 - PAD) // SLOT
        free = [s for s in range(first, last + 1) if s not in used]
        spaced = [s for s in free if s - 1 not in used and s + 1 not in used]
        if not free:
            raise PlanError(f"row {index}: no riser slot for net {net}")
        slot = (spaced or free)[0]
        used.add(slot)
        if net not in nets:
            nets.append(net)
        risers.append((net, landing, slot * SLOT))
    tracks = {net: channel_y0 + i * TRACK for i, net in enumerate(mirrored_order(nets, pairs))}
    starts = {}
    for net, landing, x in risers:
        for terminal in landing:
            via_stack(plan, x, terminal.y, 1 if terminal.layer == "Metal1" else 2, 3)
        y_track = tracks[net]
        low = min(t.y for t in landing)
        plan.rect("Metal3", x - WIRE // 2, low - PAD // 2, x + WIRE // 2, y_track + PAD // 2)
        plan.square("Via2", x, y_track, VIA)
        plan.square("Metal3", x, y_track, PAD)
        starts[net] = min(starts.get(net, x), x)
    plan.nets.update(nets)
    return {"tracks": tracks, "starts": starts,
            "top": channel_y0 + (len(nets) - 1) * TRACK + PAD}


def bus(plan, channels, ports, x0, y0, y1, pairs=()):
    """Metal4 column for each net, joined to every track of that net."""
    order = list(ports) + sorted(plan.nets - set(ports))
    paired = {net for pair in pairs for net in pair}
    if paired:
        order = mirrored_order([net for net in order if net not in paired], ()) + \
            mirrored_order(sorted(paired), pairs)
    columns = {net: x0 + i * COLUMN for i, net in enumerate(order)}
    spans = defaultdict(list)
    for channel in channels:
        starts = dict(channel["starts"])
        # both tracks of a pair start where the earlier one does, so that
        # they run side by side over the same length
        for first, second in pairs:
            if first in starts and second in starts:
                starts[first] = starts[second] = min(starts[first], starts[second])
        for net, y in channel["tracks"].items():
            x = columns[net]
            plan.rect("Metal2", starts[net] - PAD // 2, y - WIRE // 2,
                      x + PAD // 2, y + WIRE // 2)
            via_stack(plan, x, y, 2, 4)
            spans[net].append(y)
    top = y1 + CHANNEL_EDGE
    for net, x in columns.items():
        if net not in spans:
            if net in ports:
                raise PlanError(f"port {net} has no device terminal")
            continue
        low = min(spans[net]) - PAD // 2
        high = top if net in ports else max(spans[net]) + PAD // 2
        plan.rect("Metal4", x - PAD // 2, low, x + PAD // 2, high)
        if net in ports:
            plan.rect("Metal4.pin", x - PAD // 2, high - 1000, x + PAD // 2, high)
            plan.labels.append(("Metal4.text", net, x, high - 500))
    plan.columns = columns

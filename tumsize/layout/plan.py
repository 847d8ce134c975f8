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
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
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
MIN_LANDING  = 2560     # strap length that holds three riser slots
MIN_ROW      = 3000     # tie strip length that leaves its riser a slot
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

# rppd strips, from the kit's PCell with b = 0
STRIP_PITCH  = 800      # pSD and EXTBlock of neighbours merge below 860
HEAD         = 280      # body end to the centre of the Metal1 head
HEAD_INSET   = 20       # strip edge to the Metal1 head edge
STRIP_REACH  = 610      # body end to the outer pSD edge

# cap_cmim units, from the kit's PCell
PLATE_MARGIN = 600      # Metal5 bottom plate beyond the MIM
TOP_INSET    = 500      # TopMetal1 top plate inside the MIM
CAP_SPACE    = 3000     # Metal5 plate to plate
CAP_GAP      = 3000     # last bus column to the first plate
STRAP        = 2000     # width of the plate straps on Metal5 and TopMetal1
TOP_VIA      = 420
TOP_PAD      = 1300     # TopMetal1 around a TopVia1 (TV1.d 0.42)
M5_PAD       = 1000     # Metal5 around a TopVia1 (TV1.c 0.1)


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


def strap_margin(spec):
    """Strap length added on each side of a device too short for its risers."""
    shortfall = MIN_LANDING - (activ_width(spec["l"], spec["ng"]) + DEVICE_GAP - 300)
    return -(-max(0, shortfall) // 20) * 10


def device_pitch(spec):
    return activ_width(spec["l"], spec["ng"]) + DEVICE_GAP + 2 * strap_margin(spec)


# ----------------------------------------------------------------------------
# Device records
# ----------------------------------------------------------------------------
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
KEYS = {
    "mos":      ("name", "model", "d", "g", "s", "b", "wf", "l", "ng", "group"),
    "rppd":     ("name", "model", "plus", "minus", "w", "l"),
    "cap_cmim": ("name", "model", "plus", "minus", "w", "l"),
}
SIZES = {"mos": ("wf", "l", "ng"), "rppd": ("w", "l"), "cap_cmim": ("w", "l")}


def kind_of(spec):
    """Drawing kind of one sizing entry, after its keys and sizes are checked."""
    if not isinstance(spec, dict):
        raise PlanError(f"device entry {spec!r} is not a record")
    name = spec.get("name", "?")
    model = spec.get("model")
    kind = "mos" if model in MOS_MODELS else model
    if kind not in KEYS:
        raise PlanError(f"{name}: no layout for device model {model!r}")
    missing = [key for key in KEYS[kind] if key not in spec]
    if missing:
        raise PlanError(f"{name}: {model} lacks {', '.join(missing)}")
    for key in SIZES[kind]:
        value = spec[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise PlanError(f"{name}: {key} = {value!r} is not a size")
    if kind == "mos":
        if int(spec["ng"]) != spec["ng"]:
            raise PlanError(f"{name}: ng = {spec['ng']!r} is not a finger count")
        # the kit's PCell drops the contacts of such a finger and draws on
        finger = nm(spec["wf"])
        if finger < 300 or finger % 10:
            raise PlanError(f"{name}: finger width {spec['wf']} um is under 0.3 um "
                            f"or off the 10 nm grid")
    if kind == "rppd" and spec.get("b", 0):
        raise PlanError(f"{name}: bent rppd strips are not drawn")
    return kind


def strips_of(spec):
    """Unit strips of one rppd string, in series from plus to minus.

    A string is one device of the schematic drawn as equal strips joined at
    their heads; the own extraction merges them back into one device.
    """
    kind_of(spec)
    count = spec.get("strips", 1)
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise PlanError(f"{spec.get('name', '?')}: strips = {count!r} is not a strip count")
    if count == 1 and "strip_l" not in spec:
        return [spec]
    if "strip_l" not in spec:
        raise PlanError(f"{spec.get('name', '?')}: a string of {count} strips lacks strip_l")
    strip_l = spec["strip_l"]
    if isinstance(strip_l, bool) or not isinstance(strip_l, (int, float)) or strip_l <= 0:
        raise PlanError(f"{spec['name']}: strip_l = {strip_l!r} is not a size")
    name = spec["name"]
    nets = [spec["plus"], *[f"{name.lower()}{index}" for index in range(1, count)],
            spec["minus"]]
    return [{key: value for key, value in spec.items() if key not in ("strips", "strip_l")}
            | {"name": f"{name}{index + 1}", "plus": nets[index], "minus": nets[index + 1],
               "l": spec["strip_l"]}
            for index in range(count)]


def split_devices(devices):
    """MOS devices, rppd strips and cap_cmim units, each in record order."""
    kinds = {kind: [] for kind in KEYS}
    expanded = []
    for spec in devices:
        if isinstance(spec, dict) and spec.get("model") == "rppd":
            expanded += strips_of(spec)
        else:
            expanded.append(spec)
    for spec in expanded:
        kinds[kind_of(spec)].append(spec)
    return kinds["mos"], kinds["rppd"], kinds["cap_cmim"]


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
        self.spans = {}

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
    margin = strap_margin(spec)
    left = x - DEVICE_GAP // 2 + 150 - margin
    right = x + width + DEVICE_GAP // 2 - 150 + margin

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
GROUP_ORDER = ("nbot", "cmfba", "cmfbb", "pair", "ptop",
               "ntail", "platch", "srn", "srp",
               "ref", "pref", "start", "clampp", "clampn", "nbias", "pbias",
               "shotp", "shotn", "fastn", "fastp")


def split_pair(devices):
    """Input pair as end, A, B, B, A, end, each half a PCell; the ends are the other two."""
    by_name = {d["name"]: d for d in devices}
    first, second = by_name["M1"], by_name["M2"]
    ends = [d for d in devices if d["name"] not in ("M1", "M2")]
    if first["ng"] % 2 or second["ng"] % 2:
        raise PlanError("the input pair needs an even finger count for ABBA")
    halves = []
    for source, tag in ((first, "A"), (second, "B"), (second, "B2"), (first, "A2")):
        half = dict(source)
        half["ng"] = source["ng"] // 2
        half["name"] = f"{source['name']}{'b' if tag.endswith('2') else 'a'}"
        halves.append(half)
    if len(ends) != 2:
        raise PlanError(f"the input pair's row needs two end devices, not {len(ends)}")
    return [ends[0], *halves, ends[1]]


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
            span = device_pitch(spec)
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
# Resistor array
# ----------------------------------------------------------------------------
def strip_ends(strips):
    """Nets at the lower and upper end of each strip, in record order.

    A strip is turned so that a net it shares with the strip before it lies
    at the same end, where a Metal1 jumper joins the two heads.
    """
    ends = []
    for spec in strips:
        lower, upper = spec["plus"], spec["minus"]
        if ends:
            below, above = ends[-1]
            if lower == above or upper == below:
                lower, upper = upper, lower
        ends.append((lower, upper))
    return ends


def strip_pieces(ends, side):
    """Runs of neighbouring strips joined at one end, as (net, first, last)."""
    pieces = []
    for index, pair in enumerate(ends):
        net = pair[side]
        if pieces and pieces[-1][0] == net and pieces[-1][2] == index - 1:
            pieces[-1][2] = index
        else:
            pieces.append([net, index, index])
    return [tuple(piece) for piece in pieces]


def resistor_array(plan, strips, outside, x, y):
    """Matched rppd strips side by side, with a channel below and one above.

    Series links are jumpers between neighbouring heads; only nets that leave
    the string (outside, or in more than one piece) get a riser.
    """
    sizes = {(nm(spec["w"]), nm(spec["l"])) for spec in strips}
    if len(sizes) != 1:
        raise PlanError(f"rppd strips of one array differ in size: {sorted(sizes)}")
    width, length = sizes.pop()
    ends = strip_ends(strips)
    origins = [x + i * STRIP_PITCH for i in range(len(strips))]
    params = {"w": f"{strips[0]['w']:.3f}u", "l": f"{strips[0]['l']:.3f}u", "b": "0"}

    # nets that leave the string
    sides = [strip_pieces(ends, side) for side in (0, 1)]
    count = defaultdict(int)
    for pieces in sides:
        for net, _, _ in pieces:
            count[net] += 1
    leaving = [[piece for piece in pieces if piece[0] in outside or count[piece[0]] > 1]
               for pieces in sides]

    # lower channel, then the strips above it
    lower_nets = {net for net, _, _ in leaving[0]}
    lower_y0 = y
    lower_top = lower_y0 + (len(lower_nets) - 1) * TRACK + PAD if lower_nets else y
    body = lower_top + CHANNEL_EDGE + STRIP_REACH
    heads = (body - HEAD, body + length + HEAD)
    for origin in origins:
        plan.pcells.append(("rppd", params, origin, body))

    # jumpers between neighbouring heads
    for side, pieces in enumerate(sides):
        for _, first, last in pieces:
            if last > first:
                plan.rect("Metal1", origins[first] + HEAD_INSET, heads[side] - BAR // 2,
                          origins[last] + width - HEAD_INSET, heads[side] + BAR // 2)

    # risers from the first head of each leaving piece
    channels = []
    upper_y0 = body + length + STRIP_REACH + CHANNEL_EDGE
    for side, channel_y0 in ((0, lower_y0), (1, upper_y0)):
        risers = []
        for net, first, _ in leaving[side]:
            centre = origins[first] + width // 2
            owner = strips[first]["name"]
            risers.append((net, [Terminal(net, "Metal1", centre, centre, heads[side], owner)],
                           centre))
        if risers:
            channels.append(channel(plan, risers, channel_y0))
    plan.rows.append({"group": "res", "devices": [spec["name"] for spec in strips],
                      "y": body, "ends": ends, "channel": channels[-1] if channels else None})
    top = channels[-1]["top"] if leaving[1] else body + length + STRIP_REACH
    return {"channels": channels, "right": origins[-1] + width + STRIP_REACH, "top": top}


# ----------------------------------------------------------------------------
# Decoupling capacitors
# ----------------------------------------------------------------------------
def reach(plan, net, y0, y1):
    """Stretch the bus column of net over y0 to y1."""
    if net not in plan.spans:
        raise PlanError(f"net {net} of a capacitor has no bus column")
    x = plan.columns[net]
    low, high = plan.spans[net]
    plan.rect("Metal4", x - PAD // 2, min(low, y0), x + PAD // 2, max(high, y1))
    return x


def decoupling(plan, caps, x, y):
    """cap_cmim units stacked upwards from (x, y), strapped to their bus columns.

    The bottom plate (minus) leaves on Metal5 and drops to its column through
    Via4; the top plate (plus) leaves on TopMetal1 and drops through TopVia1.
    """
    for spec in caps:
        width, length = nm(spec["w"]), nm(spec["l"])
        plan.pcells.append(("cmim", {"w": f"{spec['w']:.3f}u", "l": f"{spec['l']:.3f}u"},
                            x, y))

        # bottom plate
        y0 = y + STRAP // 2
        column = reach(plan, spec["minus"], y0 - PAD, y0 + STRAP + PAD)
        edge = x + width if column > x else x
        plan.rect("Metal5", min(edge, column - PAD // 2), y0,
                  max(edge, column + PAD // 2), y0 + STRAP)
        for k in range(1, 4):
            plan.square("Via4", column, y0 + k * STRAP // 4, VIA)

        # top plate
        y1 = y + length // 2 - STRAP // 2
        column = reach(plan, spec["plus"], y1 - PAD, y1 + STRAP + PAD)
        edge = x + width - TOP_INSET - STRAP if column > x else x + TOP_INSET + STRAP
        plan.rect("TopMetal1", min(edge, column - TOP_PAD // 2), y1,
                  max(edge, column + TOP_PAD // 2), y1 + STRAP)
        plan.square("TopVia1", column, y1 + STRAP // 2, TOP_VIA)
        plan.square("Metal5", column, y1 + STRAP // 2, M5_PAD)
        plan.square("Via4", column, y1 + STRAP // 2, VIA)

        y += length + 2 * PLATE_MARGIN + CAP_SPACE


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------
def build(name, record):
    plan = Plan(name)
    ports = list(record["ports"])
    mos, strips, caps = split_devices(record["devices"])
    if not mos:
        raise PlanError(f"{name} has no MOS device")
    rows = rows_of(mos)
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
            margin = strap_margin(spec)
            placed.append(device(plan, spec, x + margin, y_row))
            x += device_pitch(spec)
        x_start = placed[0].x
        x_end = max(x - DEVICE_GAP, x_start + MIN_ROW)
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

    # resistor array above the rows
    rows_top = y
    right = x1
    if strips:
        outside = set(ports) | {spec[key] for spec in mos for key in "dgsb"}
        outside |= {spec[key] for spec in caps for key in ("plus", "minus")}
        array = resistor_array(plan, strips, outside, NWELL_ENC, y)
        channels.extend(array["channels"])
        y = array["top"] + CHANNEL_EDGE
        right = max(right, array["right"])

    bus(plan, channels, ports, right + COLUMN, y0, y, record.get("pairs", ()))

    # capacitors over the rows, whose wiring stays on Metal1 to Metal4, or
    # beside the bus where the rows are too small
    if caps:
        stack = sum(nm(spec["l"]) + 2 * PLATE_MARGIN + CAP_SPACE for spec in caps) - CAP_SPACE
        widest = max(nm(spec["w"]) for spec in caps) + 2 * PLATE_MARGIN
        if widest <= x1 - x0 and stack <= rows_top - y0:
            left = x0
        else:
            left = max(plan.columns.values()) + CAP_GAP
        decoupling(plan, caps, left + PLATE_MARGIN, y0 + PLATE_MARGIN)
    return plan


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
QUIET_NETS = ("VDD", "VSS")


@dataclass(frozen=True)
class Shield:
    """A track of a quiet net beside a pair in a channel, joined to its column."""
    net: str


def track_order(nets, pairs):
    """Channel tracks from the bottom: other nets, an empty place, then the pairs.

    The members of a pair lie on neighbouring tracks, so that their risers
    differ in length by one track, and a track of a quiet net runs below and
    above each pair, so that both members see the same neighbours: their
    partner and a quiet net. Pairs are given innermost first, as for the
    bus, and the outermost lies lowest, nearest to the devices: the inputs
    come last, and get the shortest risers. The other nets stay an empty
    place (None) away from the first shield.
    """
    present = [(first, second) for first, second in pairs if first in nets and second in nets]
    if not present:
        return list(nets)
    paired = {net for pair in present for net in pair}
    quiet = [net for net in QUIET_NETS if net in nets]
    others = [net for net in nets if net not in paired and net not in quiet]
    shield = Shield(quiet[0]) if quiet else None
    order = others + ([None] if others else []) + [shield]
    for first, second in reversed(present):
        order += [first, second, shield]
    return order + quiet


def column_order(nets, pairs):
    """Bus columns with each pair mirrored about the middle, an empty column between rings.

    Pairs are given innermost first, so each member of a pair has the
    mirror image of the other's neighbours, one column away.
    """
    present = [(first, second) for first, second in pairs if first in nets and second in nets]
    left, right = [], []
    for first, second in present:
        left = [first, None] + left
        right = right + [None, second]
    return left[:-1] + right[1:]


def route_row(plan, index, terminals, channel_y0, pairs=()):
    """Risers on Metal3 from the terminals up to one Metal2 track for each net."""
    groups = {}
    for terminal in terminals:
        groups.setdefault((terminal.owner or id(terminal), terminal.net), []).append(terminal)
    used = set()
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
        risers.append((net, landing, slot * SLOT))
    return channel(plan, risers, channel_y0, pairs)


def channel(plan, risers, channel_y0, pairs=()):
    """One Metal2 track for each net, reached by its risers from above or below."""
    nets = []
    for net, _, _ in risers:
        if net not in nets:
            nets.append(net)
    order = track_order(nets, pairs)
    tracks = {net: channel_y0 + i * TRACK for i, net in enumerate(order) if isinstance(net, str)}
    shields = [(item.net, channel_y0 + i * TRACK) for i, item in enumerate(order)
               if isinstance(item, Shield)]
    starts = {}
    for net, landing, x in risers:
        for terminal in landing:
            via_stack(plan, x, terminal.y, 1 if terminal.layer == "Metal1" else 2, 3)
        y_track = tracks[net]
        low = min(t.y for t in landing)
        high = max(t.y for t in landing)
        plan.rect("Metal3", x - WIRE // 2, min(low, y_track) - PAD // 2,
                  x + WIRE // 2, max(high, y_track) + PAD // 2)
        plan.square("Via2", x, y_track, VIA)
        plan.square("Metal3", x, y_track, PAD)
        starts[net] = min(starts.get(net, x), x)
    plan.nets.update(nets)
    return {"tracks": tracks, "starts": starts, "shields": shields,
            "top": channel_y0 + (len(order) - 1) * TRACK + PAD}


def bus(plan, channels, ports, x0, y0, y1, pairs=()):
    """Metal4 column for each net, joined to every track of that net."""
    order = list(ports) + sorted(plan.nets - set(ports))
    paired = {net for pair in pairs for net in pair} & set(order)
    if paired:
        # two empty columns keep the paired block as far from its left
        # neighbour as its right side is from anything
        order = [net for net in order if net not in paired] + [None, None] + \
            column_order(paired, pairs)
    columns = {net: x0 + i * COLUMN for i, net in enumerate(order) if net is not None}
    spans = defaultdict(list)
    for channel in channels:
        starts = dict(channel["starts"])
        ends = {net: columns[net] for net in channel["tracks"]}
        # both tracks of a pair start where the earlier one does and end at
        # the farther column, so that they run side by side over the same
        # length and each crosses the same columns, its partner's included
        present = [(first, second) for first, second in pairs
                   if first in starts and second in starts]
        for first, second in present:
            starts[first] = starts[second] = min(starts[first], starts[second])
            ends[first] = ends[second] = max(ends[first], ends[second])
        # the quiet nets in the middle and the shields run as far as the pairs
        if present:
            low = min(starts[net] for pair in present for net in pair)
            high = max(ends[net] for pair in present for net in pair)
            for net in QUIET_NETS:
                if net in starts:
                    starts[net], ends[net] = min(starts[net], low), max(ends[net], high)
        for net, y in channel["tracks"].items():
            x = columns[net]
            plan.rect("Metal2", starts[net] - PAD // 2, y - WIRE // 2,
                      ends[net] + PAD // 2, y + WIRE // 2)
            via_stack(plan, x, y, 2, 4)
            spans[net].append(y)
        for net, y in channel.get("shields", ()):
            x = columns[net]
            plan.rect("Metal2", min(low, x) - PAD // 2, y - WIRE // 2,
                      max(high, x) + PAD // 2, y + WIRE // 2)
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
        plan.spans[net] = (low, high)
        if net in ports:
            plan.rect("Metal4.pin", x - PAD // 2, high - 1000, x + PAD // 2, high)
            plan.labels.append(("Metal4.text", net, x, high - 500))
    plan.columns = columns

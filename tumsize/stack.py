# ============================================================================
# stack.py  wire R and C from the kit's layer stack
# ============================================================================
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import kit as kitmod

EPS0 = 8.854e-3             # fF/um
C_FLOOR = 0.01              # fF, smallest capacitor written
CUT_REACH = 150             # nm grown on each cut; gaps up to 0.30 um join a cluster
SIDEWALL_REACH = 2.0        # um, farthest facing edge coupled sideways
ITF_FILES = {"ihp-sg13g2": "sg13g2_typ.itf"}


class StackError(Exception):
    pass


# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ----------------------------------------------------------------------------
DEVICE_LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
}
METALS = {
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0),
}
VIAS = {
    "Via1": ((19, 0), "Metal1", "Metal2"),
    "Via2": ((29, 0), "Metal2", "Metal3"),
    "Via3": ((49, 0), "Metal3", "Metal4"),
    "Via4": ((66, 0), "Metal4", "Metal5"),
}
LABEL_DATATYPES = (25, 2)

# Conductors that carry capacitance, bottom up. Diffusion is only a lower
# plate for the wires above it: its own capacitance is the junction in the
# device model, and its facing source and drain edges are the channel.
PLATES = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
WIRES = PLATES[1:]
DIFFUSIONS = ("nsd", "psd_fet", "ntap", "ptap")

# Shapes on these layers mean a device or a conductor that this engine does
# not extract, so the cell is refused rather than extracted without them.
REFUSED = {
    (7, 0):   "nSD (rhigh resistor)",
    (24, 0):  "RES (resistor marker)",
    (26, 0):  "TRANS (bipolar transistor)",
    (27, 0):  "IND (inductor)",
    (28, 0):  "SalBlock (rppd or rhigh resistor)",
    (32, 0):  "nBuLay (isolated NMOS)",
    (33, 0):  "EmWind (bipolar transistor)",
    (36, 0):  "MIM (cap_cmim capacitor)",
    (46, 21): "PWell block (RF device)",
    (60, 0):  "DigiSub",
    (70, 0):  "Varicap",
    (99, 30): "Recog.esd (ESD device)",
    (99, 31): "Recog.diode (diode)",
    (111, 0): "EXTBlock (resistor)",
    (125, 0): "TopVia1",
    (126, 0): "TopMetal1",
    (128, 0): "PolyRes (rppd, rsil or rhigh resistor)",
    (129, 0): "Vmim (cap_cmim capacitor)",
    (133, 0): "TopVia2",
    (134, 0): "TopMetal2",
    (156, 0): "EmWiHV (bipolar transistor)",
}


# ----------------------------------------------------------------------------
# Layer stack
# ----------------------------------------------------------------------------
@dataclass
class Conductor:
    name: str
    bottom: float           # um above the substrate surface
    thickness: float        # um
    rpsq: float             # ohm per square
    er: float               # mean permittivity between substrate and bottom
    kind: str = ""
    width: float = 0.0      # um, minimum drawn width


@dataclass
class Dielectric:
    name: str
    bottom: float
    thickness: float
    er: float


@dataclass
class Via:
    name: str
    lower: str
    upper: str
    rpv: float              # ohm per cut


@dataclass
class Stack:
    conductors: dict = field(default_factory=dict)
    dielectrics: list = field(default_factory=list)
    vias: list = field(default_factory=list)

    def conductor(self, name):
        if name not in self.conductors:
            raise StackError(f"layer stack has no conductor {name}")
        return self.conductors[name]

    def via(self, lower, upper):
        for via in self.vias:
            if via.lower == lower and via.upper == upper:
                return via
        raise StackError(f"layer stack has no via from {lower} to {upper}")

    def gap(self, lower, upper):
        """Distance and mean permittivity from the top of one conductor to the next."""
        below, above = self.conductor(lower), self.conductor(upper)
        top = below.bottom + below.thickness
        if above.bottom <= top:
            raise StackError(f"conductor {upper} does not lie above {lower}")
        return above.bottom - top, permittivity_between(self.dielectrics, top, above.bottom)

    def beside(self, name):
        """Mean permittivity beside a conductor, over its thickness."""
        conductor = self.conductor(name)
        return permittivity_between(self.dielectrics, conductor.bottom,
                                    conductor.bottom + conductor.thickness)


ITF_RECORD = re.compile(r"^(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{([^{}]*)\}\s*$")
ITF_FIELD = re.compile(r"(\w+)\s*=\s*(\S+)")
ITF_NEEDS = {
    "DIELECTRIC": ("THICKNESS", "ER"),
    "CONDUCTOR":  ("THICKNESS", "RPSQ"),
    "VIA":        ("FROM", "TO", "RPV"),
}


def parse_itf(text, source="ITF"):
    """Records of an ITF file in file order, topmost layer first."""
    records = []
    for line_number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("$") or re.match(r"^TECHNOLOGY\s*=\s*\S+$", line):
            continue
        match = ITF_RECORD.match(line)
        if not match:
            raise StackError(f"{source}:{line_number}: cannot read {line!r}")
        kind, name, body = match.groups()
        fields = dict(ITF_FIELD.findall(body))
        leftover = ITF_FIELD.sub("", body).strip()
        missing = [key for key in ITF_NEEDS[kind] if key not in fields]
        if leftover or missing:
            what = f"missing {', '.join(missing)}" if missing else f"stray {leftover!r}"
            raise StackError(f"{source}:{line_number}: {kind} {name}: {what}")
        for key, value in fields.items():
            if key in ("FROM", "TO", "LAYER_TYPE"):
                continue
            try:
                fields[key] = float(value)
            except ValueError:
                raise StackError(f"{source}:{line_number}: {kind} {name}: "
                                 f"{key}={value} is not a number") from None
        if fields.get("THICKNESS", 1.0) <= 0:
            raise StackError(f"{source}:{line_number}: {kind} {name}: thickness is not positive")
        records.append((kind, name, fields))
    return records


def read_itf(path):
    """Conductors, dielectrics and vias of an ITF stack, heights in um."""
    path = Path(path)
    if not path.is_file():
        raise StackError(f"ITF file {path} not found")
    records = parse_itf(path.read_text(), str(path))
    if not any(kind == "CONDUCTOR" for kind, _, _ in records):
        raise StackError(f"{path}: no CONDUCTOR records")

    # Dielectrics under the diffusion conductor are the trench below the
    # silicon surface, so heights count from the diffusion level upward.
    stack = Stack()
    bottom_up = list(reversed(records))
    surface = next((index for index, (kind, _, fields) in enumerate(bottom_up)
                    if kind == "CONDUCTOR" and fields.get("LAYER_TYPE") == "DIFFUSION"), None)
    height = 0.0
    for index, (kind, name, fields) in enumerate(bottom_up):
        if kind == "DIELECTRIC":
            if surface is not None and index < surface:
                continue
            stack.dielectrics.append(Dielectric(name, height, fields["THICKNESS"], fields["ER"]))
            height += fields["THICKNESS"]
        elif kind == "CONDUCTOR":
            if name in stack.conductors:
                raise StackError(f"{path}: CONDUCTOR {name} appears twice")
            stack.conductors[name] = Conductor(name, height, fields["THICKNESS"],
                                               fields["RPSQ"], 0.0,
                                               fields.get("LAYER_TYPE", ""),
                                               fields.get("WMIN", 0.0))
        else:
            stack.vias.append(Via(name, fields["FROM"], fields["TO"], fields["RPV"]))

    for conductor in stack.conductors.values():
        conductor.er = mean_permittivity(stack.dielectrics, conductor.bottom)
    for via in stack.vias:
        for end in (via.lower, via.upper):
            if end not in stack.conductors:
                raise StackError(f"{path}: VIA {via.name} names unknown conductor {end}")
    return stack


def mean_permittivity(dielectrics, height):
    if height <= 0:
        return dielectrics[0].er if dielectrics else 1.0
    return permittivity_between(dielectrics, 0.0, height)


def permittivity_between(dielectrics, low, high):
    """Thickness-weighted permittivity of the dielectrics from low to high."""
    weighted = 0.0
    for layer in dielectrics:
        overlap = min(layer.bottom + layer.thickness, high) - max(layer.bottom, low)
        if overlap > 0:
            weighted += layer.er * overlap
    return weighted / (high - low)


def itf_path(kit):
    if kit not in ITF_FILES:
        raise StackError(f"no layer stack known for kit {kit!r}")
    try:
        root = kitmod.kit_dir(kit)
    except kitmod.KitError as err:
        raise StackError(str(err)) from None
    return root / "libs.tech" / "parasitics" / "itf" / ITF_FILES[kit]


# ----------------------------------------------------------------------------
# Wire models
# ----------------------------------------------------------------------------
def line_capacitance(conductor, area, perimeter):
    """Sakurai-Tamaru line over plane, fF, from um2 and um."""
    h, t = conductor.bottom, conductor.thickness
    if h <= 0:
        raise StackError(f"conductor {conductor.name} lies on the substrate")
    return EPS0 * conductor.er * (1.15 * area / h + 1.40 * (t / h) ** 0.222 * perimeter)


def sidewall(er, thickness, width, spacing, length):
    """Coupling of two facing edges, fF, from um: side plates and fringe.

    The fringe is the capacitance of two coplanar strips of zero thickness,
    K(k')/K(k) with k = s/(s + 2w), the conformal-map result in Gupta's
    Microstrip Lines and Slotlines. Both strips take the layer's minimum
    width: the width behind a facing edge is not at hand, and further inside
    a wide top face the field ends mostly on the layers above and below.
    """
    k = spacing / (spacing + 2.0 * width)
    complement = math.sqrt(1.0 - k * k)
    fringe = arithmetic_geometric_mean(1.0, complement) / arithmetic_geometric_mean(1.0, k)
    return EPS0 * er * length * (thickness / spacing + fringe)


def arithmetic_geometric_mean(first, second):
    """K(k) is pi / (2 agm(1, k')), so K(k')/K(k) is agm(1, k') / agm(1, k)."""
    while abs(first - second) > 1e-12 * first:
        first, second = 0.5 * (first + second), math.sqrt(first * second)
    return first


def squares(region):
    """Squares of a merged region, each piece counted long side over short.

    Each polygon is sliced both ways and the smaller count kept, so a wide
    plate cut into slivers by a neighbour's vertex does not blow up its count.
    """
    total = 0.0
    for polygon in region.each_merged():
        total += min(piece_squares(polygon, db.Polygon.TD_htrapezoids),
                     piece_squares(polygon, db.Polygon.TD_vtrapezoids))
    return total


def piece_squares(polygon, mode):
    total = 0.0
    for piece in polygon.decompose_trapezoids(mode):
        box = piece.bbox()
        short, long_ = sorted((box.width(), box.height()))
        if short > 0:
            total += long_ / short
    return total


def cut_resistance(cuts, rpv):
    """Cut clusters in series, the cuts of one cluster in parallel."""
    if cuts.is_empty():
        return 0.0
    total = 0.0
    for cluster in cuts.sized(CUT_REACH).each_merged():
        count = cuts.interacting(db.Region(cluster)).count()
        total += rpv / max(count, 1)
    return total


# ----------------------------------------------------------------------------
# Result
# ----------------------------------------------------------------------------
@dataclass
class StackResult:
    cell: str
    ports: list
    ground: str
    netlist: str
    nets: list
    devices: int
    couplings: list = field(default_factory=list)   # (net, net, fF), each pair once


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
def load_cell(gds_path, cell):
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise StackError(f"GDS {gds_path} not found")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as err:
        raise StackError(f"cannot read {gds_path}: {err}") from None
    top = layout.cell(cell)
    if top is None:
        names = ", ".join(sorted(c.name for c in layout.top_cells()))
        raise StackError(f"{gds_path} has no cell {cell!r} (top cells: {names})")
    return layout, top


def take_labels(layout, top):
    """Copy the top cell's own labels onto one scratch layer per metal."""
    scratch = {}
    for metal, (number, _) in METALS.items():
        target = layout.insert_layer(db.LayerInfo(f"{metal}.labels"))
        for datatype in LABEL_DATATYPES:
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in top.shapes(index).each(db.Shapes.STexts):
                top.shapes(target).insert(shape.text)
        scratch[metal] = target
    return scratch


def refuse_unknown(layout, top, gds_path):
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        what = REFUSED.get((info.layer, info.datatype))
        if what and not top.begin_shapes_rec(index).at_end():
            raise StackError(f"{gds_path}: cell {top.name} holds {what} shapes on "
                             f"{info.layer}/{info.datatype}, which the stack engine "
                             f"does not extract")


def position(region, dbu):
    box = region.bbox()
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) um"


# ----------------------------------------------------------------------------
# Connectivity and devices
# ----------------------------------------------------------------------------
def flat_cell(layout, top, gds_path):
    """Flatten the cell in place and add the layers the netlist is built from."""
    refuse_unknown(layout, top, gds_path)
    labels = take_labels(layout, top)
    top.flatten(True)
    indexes = {name: layout.layer(*spec) for name, spec in DEVICE_LAYERS.items()}
    indexes.update({name: layout.layer(*spec) for name, spec in METALS.items()})
    indexes.update({name: layout.layer(*spec) for name, (spec, _, _) in VIAS.items()})
    conductors = [indexes[name] for name in list(METALS) + ["GatPoly", "Activ"]]
    if all(top.shapes(index).is_empty() for index in conductors):
        raise StackError(f"cell {top.name} in {gds_path} has no conductor shapes")
    chip = layout.insert_layer(db.LayerInfo("chip"))
    top.shapes(chip).insert(top.bbox().enlarged(1000, 1000))
    return indexes, labels, chip


def build_netlist(layout, top, indexes, labels, chip):
    dbu = layout.dbu
    cell = top.name
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    l2n.threads = 1
    drawn = {name: l2n.make_polygon_layer(index, name) for name, index in indexes.items()}
    texts = {metal: l2n.make_text_layer(index, f"{metal}.text")
             for metal, index in labels.items()}
    extent = l2n.make_polygon_layer(chip, "chip")

    # Gates
    activ, poly, cont = drawn["Activ"], drawn["GatPoly"], drawn["Cont"]
    nwell, psd, oxide = drawn["NWell"], drawn["pSD"], drawn["ThickGateOx"]
    pwell = extent - nwell
    nactiv = activ - psd
    pactiv = activ & psd
    gate = poly & activ
    ngate = (nactiv & gate & oxide) - nwell
    pgate = pactiv & gate & oxide & nwell
    thin = gate - oxide
    if not thin.is_empty():
        raise StackError(f"cell {cell}: gate without ThickGateOx at {position(thin, dbu)}; "
                         f"thin-oxide MOS is not extracted")
    stray = gate - ngate - pgate
    if not stray.is_empty():
        raise StackError(f"cell {cell}: gate at {position(stray, dbu)} is neither an NMOS "
                         f"outside NWell nor a pSD PMOS inside NWell")

    # Diffusions and taps
    nsd = (nactiv - nwell).interacting(ngate) - ngate
    psd_fet = (pactiv & nwell).interacting(pgate) - pgate
    ntap = (nactiv & nwell) - poly
    ptap = (pactiv & pwell) - poly
    derived = {"pwell": pwell, "ngate": ngate, "pgate": pgate, "nsd": nsd,
               "psd_fet": psd_fet, "ntap": ntap, "ptap": ptap}
    for name, region in derived.items():
        l2n.register(region, name)

    # Devices
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("sg13_hv_nmos"),
                        {"SD": nsd, "G": ngate, "tG": poly, "W": pwell})
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("sg13_hv_pmos"),
                        {"SD": psd_fet, "G": pgate, "tG": poly, "W": nwell})

    # Connections
    for region in [pwell, nwell, ptap, ntap, nsd, psd_fet, poly, cont]:
        l2n.connect(region)
    l2n.connect(pwell, ptap)
    l2n.connect(nwell, ntap)
    for region in (ptap, ntap, nsd, psd_fet, poly):
        l2n.connect(region, cont)
    l2n.connect(cont, drawn["Metal1"])
    for name, (_, lower, upper) in VIAS.items():
        l2n.connect(drawn[name])
        l2n.connect(drawn[lower], drawn[name])
        l2n.connect(drawn[name], drawn[upper])
    for metal in METALS:
        l2n.connect(drawn[metal])
        l2n.connect(drawn[metal], texts[metal])
    l2n.join_net_names("*")
    l2n.extract_netlist()

    errors = [entry.to_s() for entry in l2n.each_log_entry()
              if entry.severity == db.LogEntryData.Error]
    if errors:
        raise StackError(f"cell {cell}: extraction failed: {errors[0]}")
    circuit = l2n.netlist().circuit_by_name(cell)
    if circuit is None:
        raise StackError(f"cell {cell}: no circuit came out of the extraction")
    return l2n, circuit, {**drawn, **derived}


def net_names(circuit, cell):
    """Labels where present, n<id> for unlabelled nets."""
    names = {}
    for net in circuit.each_net():
        label = net.name or ""
        if "," in label:
            raise StackError(f"cell {cell}: one net carries the labels {label}")
        if re.search(r"\s", label):
            raise StackError(f"cell {cell}: label {label!r} is not a SPICE node name")
        if label and not label.startswith("$"):
            names[net.cluster_id] = label
    for net in circuit.each_net():
        if net.cluster_id not in names:
            label = f"n{net.cluster_id}"
            if label in names.values():
                raise StackError(f"cell {cell}: label {label} clashes with an unlabelled net")
            names[net.cluster_id] = label
    return names


# ----------------------------------------------------------------------------
# Net shapes
# ----------------------------------------------------------------------------
def net_plates(l2n, circuit, layers, activ):
    """Merged shapes of each net on each plate layer, bottom layer first.

    Diffusion is the source, drain and tap Activ of the net, and poly is the
    poly outside the gates, so that neither plate holds a gate.
    """
    plates = {layer: {} for layer in PLATES}
    for net in circuit.each_net():
        diffusion = db.Region()
        for name in DIFFUSIONS:
            diffusion += l2n.shapes_of_net(net, layers[name], True)
        shapes = {"Activ": diffusion,
                  "GatPoly": l2n.shapes_of_net(net, layers["GatPoly"], True) - activ}
        for metal in METALS:
            shapes[metal] = l2n.shapes_of_net(net, layers[metal], True)
        for layer, region in shapes.items():
            region.merge()
            if not region.is_empty():
                plates[layer][net.cluster_id] = region
    return plates


def layer_covers(plates):
    covers = {}
    for layer, nets in plates.items():
        cover = db.Region()
        for shapes in nets.values():
            cover += shapes
        covers[layer] = cover.merged()
    return covers


# ----------------------------------------------------------------------------
# Capacitance
# ----------------------------------------------------------------------------
class Capacitances:
    """Grounded and coupling capacitance in fF, each pair of nets once."""

    def __init__(self):
        self.ground = {}
        self.coupling = {}

    def to_ground(self, net, value):
        self.ground[net] = self.ground.get(net, 0.0) + value

    def between(self, first, second, value):
        pair = (min(first, second), max(first, second))
        self.coupling[pair] = self.coupling.get(pair, 0.0) + value


def overlap_capacitance(plates, covers, stack, dbu, caps):
    """Plate capacitance to the conductors each net sees below it; areas over nothing returned.

    Each net looks down from every layer, and whatever lies on the next layer
    down, of any net including its own, shields the layers below it. The
    upward view of the lower net sees the same areas, so it is not taken.
    """
    free = {}
    for upper_index, upper in enumerate(PLATES):
        for net, shapes in plates[upper].items():
            open_area = shapes
            for lower in reversed(PLATES[:upper_index]):
                if open_area.is_empty():
                    break
                hit = open_area & covers[lower]
                if hit.is_empty():
                    continue
                distance, er = stack.gap(lower, upper)
                extent = hit.bbox()
                for other, below in plates[lower].items():
                    if other == net or not extent.overlaps(below.bbox()):
                        continue
                    area = (hit & below).area() * dbu * dbu
                    if area > 0:
                        caps.between(net, other, EPS0 * er * area / distance)
                open_area = open_area - hit
            free[upper, net] = open_area
    return free


def sidewall_capacitance(plates, stack, dbu, caps):
    """Coupling between facing edges of two nets on one layer; facing length of each net.

    Each stretch of edge goes to the nearest shape it faces, the net's own shapes
    included, so a wire between two nets shields them from each other. Both nets
    of a pair see it, and the coupling is the mean of the two views. The facing
    length weighs each stretch by 1 - s/reach.
    """
    reach = round(SIDEWALL_REACH / dbu)
    facing = {}
    for layer in WIRES:
        conductor = stack.conductor(layer)
        er = stack.beside(layer)
        nets = plates[layer]
        for net, shapes in nets.items():
            candidates = []
            for pair in shapes.space_check(reach, False, db.Region.Projection).each():
                candidates += [(pair.distance(), None, pair.first),
                               (pair.distance(), None, pair.second)]
            near = shapes.bbox().enlarged(reach, reach)
            for other, beside in nets.items():
                if other == net or not near.touches(beside.bbox()):
                    continue
                pairs = shapes.separation_check(beside, reach, False, db.Region.Projection)
                candidates += [(pair.distance(), other, pair.first) for pair in pairs.each()]

            claimed = db.Edges()
            facing_length = 0.0
            for distance, other, edge in sorted(candidates, key=lambda item: item[0]):
                length = (db.Edges(edge) - claimed).length() * dbu
                claimed.insert(edge)
                if other is None or length <= 0:
                    continue
                facing_length += length * (1.0 - distance / reach)
                caps.between(net, other, 0.5 * sidewall(er, conductor.thickness, conductor.width,
                                                        distance * dbu, length))
            facing[layer, net] = facing_length
    return facing


def ground_capacitance(plates, free, facing, stack, dbu, caps):
    """Area over nothing and the perimeter fringe, to the substrate.

    An edge facing another net at spacing s keeps only the share s/reach of its
    Sakurai fringe, since the rest of its field ends on the neighbour.
    """
    for layer in WIRES:
        conductor = stack.conductor(layer)
        for net, shapes in plates[layer].items():
            area = free[layer, net].area() * dbu * dbu
            perimeter = max(shapes.perimeter() * dbu - facing.get((layer, net), 0.0), 0.0)
            caps.to_ground(net, line_capacitance(conductor, area, perimeter))


def capacitances(plates, stack, dbu):
    covers = layer_covers(plates)
    caps = Capacitances()
    free = overlap_capacitance(plates, covers, stack, dbu, caps)
    facing = sidewall_capacitance(plates, stack, dbu, caps)
    ground_capacitance(plates, free, facing, stack, dbu, caps)
    return caps


# ----------------------------------------------------------------------------
# Resistance
# ----------------------------------------------------------------------------
def resistances(l2n, circuit, layers, plates, stack):
    """Series resistance upper bound of each net with wires or cuts."""
    poly_cut = stack.via("GatPoly", "Metal1")
    activ_cut = stack.via("Activ", "Metal1")
    vias = [(layers[name], stack.via(lower, upper))
            for name, (_, lower, upper) in VIAS.items()]

    measured = {}
    for net in circuit.each_net():
        key = net.cluster_id
        poly = l2n.shapes_of_net(net, layers["GatPoly"], True)
        contacts = l2n.shapes_of_net(net, layers["Cont"], True)
        cuts = [(contacts & poly, poly_cut), (contacts - poly, activ_cut)]
        cuts += [(l2n.shapes_of_net(net, region, True), via) for region, via in vias]

        resistance = 0.0
        touched = any(key in plates[layer] for layer in PLATES)
        for layer in WIRES:
            if key in plates[layer]:
                resistance += stack.conductor(layer).rpsq * squares(plates[layer][key])
        for shapes, via in cuts:
            if not shapes.is_empty():
                touched = True
                resistance += cut_resistance(shapes, via.rpv)
        if touched:
            measured[key] = resistance
    return measured


# ----------------------------------------------------------------------------
# Net parasitics
# ----------------------------------------------------------------------------
def measure_nets(l2n, circuit, layers, stack, names, activ, ground, dbu):
    """Nets with their C, R and R*C, and the coupling capacitors between them.

    Coupling to the ground net counts as grounded capacitance. activ is the
    flat Activ that marks the gates.
    """
    plates = net_plates(l2n, circuit, layers, activ)
    caps = capacitances(plates, stack, dbu)
    measured = resistances(l2n, circuit, layers, plates, stack)
    grounded = {key for key, name in names.items() if name == ground}

    for first, second in caps.coupling:
        for key in (first, second):
            measured.setdefault(key, 0.0)
    nets = {key: {"net": names[key], "c_ff": 0.0, "c_ground_ff": caps.ground.get(key, 0.0),
                  "r_ohm": resistance}
            for key, resistance in measured.items()}
    couplings = []
    for (first, second), value in sorted(caps.coupling.items()):
        if first in grounded or second in grounded:
            plain, earthed = (second, first) if first in grounded else (first, second)
            nets[plain]["c_ground_ff"] += value
            nets[earthed]["c_ff"] += value
        else:
            nets[first]["c_ff"] += value
            nets[second]["c_ff"] += value
            couplings.append((first, second, value))
    for item in nets.values():
        item["c_ff"] += item["c_ground_ff"]
        item["rc_ns"] = item["r_ohm"] * item["c_ff"] * 1e-6
    return nets, couplings


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def device_lines(circuit, names, cell):
    lines = []
    for device in circuit.each_device():
        model = device.device_class().name
        nodes = []
        for terminal in ("D", "G", "S", "B"):
            net = device.net_for_terminal(terminal)
            if net is None:
                raise StackError(f"cell {cell}: device {model} {device.id()} "
                                 f"has no {terminal} net")
            nodes.append(names[net.cluster_id])
        value = device.parameter
        lines.append(f"Xm{device.id()} {' '.join(nodes)} {model} "
                     f"w={spice_number(value('W'))}u l={spice_number(value('L'))}u "
                     f"as={spice_number(value('AS'))}p ad={spice_number(value('AD'))}p "
                     f"ps={spice_number(value('PS'))}u pd={spice_number(value('PD'))}u ng=1")
    return lines


def spice_number(value):
    return f"{value:.6g}"


def extract(gds_path, cell, ports, ground="VSS", kit="ihp-sg13g2"):
    """Flat netlist of a cell's devices with grounded and coupling wire capacitors."""
    ports = list(ports)
    if len(set(ports)) != len(ports):
        raise StackError(f"ports of {cell} repeat a name: {' '.join(ports)}")
    stack = read_itf(itf_path(kit))
    layout, top = load_cell(gds_path, cell)

    # Nets and devices
    indexes, labels, chip = flat_cell(layout, top, gds_path)
    try:
        l2n, circuit, layers = build_netlist(layout, top, indexes, labels, chip)
    except RuntimeError as err:
        raise StackError(f"cell {cell}: KLayout failed to build the netlist: {err}") from None
    names = net_names(circuit, cell)
    present = set(names.values())
    missing = [port for port in ports if port not in present]
    if missing:
        raise StackError(f"cell {cell}: no net labelled {', '.join(missing)} in {gds_path}")
    if ground != "0" and ground not in present:
        raise StackError(f"cell {cell}: ground net {ground} is not labelled in {gds_path}")

    # Wires
    activ = db.Region(top.begin_shapes_rec(indexes["Activ"]))
    measured, coupled = measure_nets(l2n, circuit, layers, stack, names, activ, ground,
                                     layout.dbu)
    order = {port: index for index, port in enumerate(ports)}
    keys = sorted(measured, key=lambda key: (order.get(names[key], len(order)), key))
    rank = {key: index for index, key in enumerate(keys)}
    nets = [measured[key] for key in keys]
    ends = [(sorted(pair, key=rank.get), value) for *pair, value in coupled]
    couplings = [(names[first], names[second], value) for (first, second), value
                 in sorted(ends, key=lambda item: (rank[item[0][0]], rank[item[0][1]]))]

    # Netlist text
    devices = device_lines(circuit, names, cell)
    lines = [f"* {cell}, wires from the tumsize stack engine",
             f".subckt {cell} {' '.join(ports)}"] + devices
    for item in nets:
        if item["net"] != ground and item["c_ground_ff"] >= C_FLOOR:
            lines.append(f"Cw_{item['net']} {item['net']} {ground} "
                         f"{spice_number(item['c_ground_ff'])}f")
    written = [item for item in couplings if item[2] >= C_FLOOR]
    for index, (first, second, value) in enumerate(written, 1):
        lines.append(f"Cc_{index} {first} {second} {spice_number(value)}f")
    lines += [f".ends {cell}", ""]
    return StackResult(cell, ports, ground, "\n".join(lines), nets, len(devices),
                       couplings)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def report(result):
    rows = sorted(result.nets, key=lambda item: (-item["rc_ns"], item["net"]))
    width = max([len("net")] + [len(item["net"]) for item in rows])
    lines = [f"{result.cell}: {result.devices} devices, {len(rows)} nets, worst R*C first",
             f"{'net':<{width}}  {'C fF':>10}  {'C gnd fF':>10}  {'R ohm':>10}  {'R*C ns':>10}"]
    for item in rows:
        lines.append(f"{item['net']:<{width}}  {item['c_ff']:>10.3f}  "
                     f"{item['c_ground_ff']:>10.3f}  {item['r_ohm']:>10.2f}  "
                     f"{item['rc_ns']:>10.3g}")
    return "\n".join(lines)

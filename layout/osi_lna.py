"""Layout of osi_lna on IHP SG13G2, drawn from the sizes file with the kit's PCells."""

import os
import sys

import klayout.db as db

# KLayout's Python ignores PYTHONPATH, so the project root goes on the path here
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

# the sizes module is imported by its full name, since -rd sizes=... sets a global of that name
import flugmid.sizes
from flugmid import FlugmidError
from flugmid.kit import ihp_sg13g2 as kit
from layout.draw import Box, Canvas, LayoutError, snap, um
from layout.rows import Channel, Group, Row, Trunk, Unit, bounding, mos_params, res_params

TOP = "osi_lna"


def load_sizes(path):
    """{device: {model, w, l, ng}} from the sizes file, checked against the kit's grid and device limits."""
    found = flugmid.sizes.load(path).devices
    return {name: {"model": item.model, "w": item.w, "l": item.l, "ng": item.ng} for name, item in found.items()}


# terminals of each device as the template connects them: D G S for a MOS, A B for a resistor,
# top and bottom plate for a MIM
NETS = {
    "M1": ("OUTP", "G1", "INP"), "M2": ("OUTN", "G2", "INN"),
    "M3": ("OUTP", "G3", "VDD"), "M4": ("OUTN", "G4", "VDD"),
    "RL1": ("OUTP", "VDD"), "RL2": ("OUTN", "VDD"),
    "C1": ("INN", "G1"), "C2": ("INP", "G2"), "C3": ("INN", "G3"), "C4": ("INP", "G4"),
    "RB1": ("G1", "VBN"), "RB2": ("G2", "VBN"), "RB3": ("G3", "VBP"), "RB4": ("G4", "VBP"),
    "MN1": ("NA", "NA", "VSS"), "MN2": ("NB", "NA", "NR"), "MP1": ("NA", "NB", "VDD"), "MP2": ("NB", "NB", "VDD"),
    "RR": ("NR", "NR1"), "RS1": ("NR1", "NR2"), "RS2": ("NR2", "NR3"), "RS3": ("NR3", "NR4"), "RS4": ("NR4", "VSS"),
    "MS1": ("NB", "NS", "NA"), "MS2": ("NS", "VSS", "VDD"), "MS3": ("NS", "NA", "VSS"),
    "MTB": ("VBP", "NA", "TB"), "MWB": ("TB", "VDD", "VSS"),
    "MT0": ("VBP", "NA", "T0"), "MW0": ("T0", "TRIM0", "VSS"),
    "MT1": ("VBP", "NA", "T1"), "MW1": ("T1", "TRIM1", "VSS"),
    "MT2": ("VBP", "NA", "T2"), "MW2": ("T2", "TRIM2", "VSS"),
    "MT3": ("VBP", "NA", "T3"), "MW3": ("T3", "TRIM3", "VSS"),
    "MPD": ("VBP", "VBP", "VDD"), "MPX": ("VBN", "VBP", "VDD"), "MND": ("VBN", "VBN", "VSS"),
    "MR1": ("OUTR", "VBN", "VSS"), "MR3": ("OUTR", "VBP", "VDD"), "RLR": ("IREP", "OUTR"),
}
PINS = ["INP", "INN", "OUTP", "OUTN", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "IREP", "VDD", "VSS"]

# groups of the floorplan with the devices of each in placement order
N_BIAS = ["MN1", "MN2", "MS1", "MS3", "MND", "MR1", "MTB", "MWB", "MT0", "MW0", "MT1", "MW1", "MT2", "MW2",
          "MT3", "MW3"]
P_BIAS = ["MP1", "MP2", "MS2", "MPD", "MPX", "MR3"]
# loads at the right end of their row, next to the output trunks; the long reference resistors and the
# replica load sit left of the capacitors
LOADS = ["RB1", "RB2", "RB3", "RB4", "RL1", "RL2"]
REFERENCE = ["RR", "RS1", "RS2", "RS3", "RS4", "RLR"]
CAPACITORS = ["C1", "C2", "C3", "C4"]

TRACK_WIDTHS = {"INP": 2.5, "INN": 2.5, "OUTP": 0.6, "OUTN": 0.6, "VDD": 2.0, "VSS": 1.0,
                "G1": 1.0, "G2": 1.0, "G3": 1.0, "G4": 1.0}
# Output and gate nets keep their neighbours further off, because the output pole is set by a few tens of fF.
TRACK_SPACES = {"INP": 1.0, "INN": 1.0, **{net: 2.0 for net in ("OUTP", "OUTN", "G1", "G2", "G3", "G4")}}
# source tracks nearest the rows, and the two inputs alternate between the bands
NEAR_INPUT = {0: ["INP", "INN"], 2: ["INN", "INP"]}
NEAR_SUPPLY = {0: ["VDD"], 2: ["VDD"]}
# Trunks right of the groups: outputs nearest, on TopMetal2 alone and far apart, because their capacitance
# sets the output pole; inputs and supplies on TopMetal1 and TopMetal2 under 5 um wide, the width at which
# TopMetal2 needs 5 um of space.
OUTPUT_TRUNKS = ["OUTP", "OUTN"]
INPUT_TRUNKS = ["INP", "INN"]
SUPPLY_TRUNKS = ["VDD", "VSS"]
OUTPUT_TRUNK = (2.0, 8.0)     # width, space
WIDE_TRUNK = (4.5, 2.0)
TRUNK_GAP = 2.0
PIN_HEIGHT = 4.0
ROW_WIDTH = 45.0      # a bias row is filled up to about this width
MAX_FINGERS = 12      # a longer device is split into parallel units
GROUP_GAP = 3.0
# Every part of a row keeps this much inside the kit's latch-up distance to a tap of its ring (rules LU.a and
# LU.b of the SG13G2 Layout Rules, section 7.2); a wider group gets straps of taps across it (layout/rows.py).
TIE_MARGIN = 5.0
CHANNEL_RIGHT = -1.8  # first column, left of the groups

# capacitor plates: the bottom plate's Metal5 tab, the top plate's island and their Metal4 wires
MIM_GAP = 2.0
PLATE_REACH = 3.0     # plate edge to the channel
TAB_OVERLAP = 0.1
TAB_FROM, TAB_TO, TAB_OUT = 1.0, 2.6, 1.2
ISLAND_FROM, ISLAND_SIZE = 0.6, 2.2
PLATE_WIRE = 0.8


def kind_of(size):
    model = size["model"]
    if model.endswith("nmos"):
        return "nmos"
    if model.endswith("pmos"):
        return "pmos"
    if model in ("rppd", "rsil"):
        return model
    if model == "cap_cmim":
        return "cmim"
    raise LayoutError(f"no PCell for the model {model}")


def mos(name, size, nets, fingers=None, tie=False):
    return Unit(name, kind_of(size), mos_params(size, fingers), nets, tie)


def mos_nets(name):
    drain, gate, source = NETS[name]
    return {"D": drain, "G": gate, "S": source}


def split(ng, parts):
    """Finger counts of the parts of a device, as even as they go."""
    if ng < parts:
        raise LayoutError(f"{ng} fingers cannot make {parts} common-centroid parts")
    return [ng // parts + (1 if index < ng % parts else 0) for index in range(parts)]


def tie_reach(tap):
    """How far any part of a row may lie from a tap of the given kind."""
    rules = kit.rules()
    return (rules.substrate_tie_um if tap == "ptap" else rules.well_tie_um) - TIE_MARGIN


# common-centroid pairs
def pair(canvas, table, first, second, bulk, tap):
    """Two devices as ABBA over BAAB, a dummy finger at each end of each row, in a tap ring on the bulk net."""
    a, b = table[first], table[second]
    if (a["w"], a["l"], a["ng"]) != (b["w"], b["l"], b["ng"]):
        raise LayoutError(f"{first} and {second} must be the same size to be paired")
    parts_a, parts_b = split(a["ng"], 4), split(b["ng"], 4)
    nets_a, nets_b = mos_nets(first), mos_nets(second)
    dummy = {"S": bulk, "D": bulk, "G": bulk}

    def row(order, flip):
        units = [mos(first, a, dummy, 1, tie=True)]
        for name, fingers, nets in order:
            units.append(mos(name, table[name], nets, fingers))
        units.append(mos(first, a, dummy, 1, tie=True))
        return Row(units, flip=flip)

    lower = row([(first, parts_a[0], nets_a), (second, parts_b[0], nets_b),
                 (second, parts_b[1], nets_b), (first, parts_a[1], nets_a)], False)
    upper = row([(second, parts_b[2], nets_b), (first, parts_a[2], nets_a),
                 (first, parts_a[3], nets_a), (second, parts_b[3], nets_b)], True)
    near = NEAR_INPUT if bulk == "VSS" else NEAR_SUPPLY
    return Group(canvas, f"{first}{second}", [lower, upper], tap=tap, tap_net=bulk, widths=TRACK_WIDTHS, spaces=TRACK_SPACES,
                 near=near, strap_reach=tie_reach(tap))


# bias devices, filled into rows
def unit_width(canvas, unit):
    shapes = canvas.footprint(unit.kind, unit.params)
    box = shapes["Activ"][0] if unit.is_mos else bounding(shapes)
    return box.width


def units_of(table, name):
    size = table[name]
    if kind_of(size) in ("rppd", "rsil"):
        first, second = NETS[name]
        return [Unit(name, kind_of(size), res_params(size), {"A": second, "B": first})]
    parts = -(-size["ng"] // MAX_FINGERS)
    return [mos(name, size, mos_nets(name), fingers) for fingers in split(size["ng"], parts)]


def filled_rows(canvas, table, names):
    rows, current, width = [], [], 0.0
    for name in names:
        for unit in units_of(table, name):
            added = unit_width(canvas, unit)
            if current and width + added > ROW_WIDTH:
                rows.append(current)
                current, width = [], 0.0
            current.append(unit)
            width += added + 0.5
    if current:
        rows.append(current)
    return [Row(units, align="left") for units in rows]


def capacitor_column(canvas, channel, table, right, bottom):
    """C1 to C4 stacked left of the channel, each plate taken to its net's column on Metal4; returns their left edge."""
    y, left = bottom, right
    for name in CAPACITORS:
        size = table[name]
        shapes = canvas.footprint("cmim", {"w": um(size["w"]), "l": um(size["l"])})
        plate = shapes["Metal5"][0]
        top_plate = shapes["TopMetal1"][0]
        x = snap(right - PLATE_REACH - plate.x2)
        y0 = snap(y - plate.y1)
        canvas.pcell("cmim", {"w": um(size["w"]), "l": um(size["l"])}, x, y0)
        plate = plate.moved(x, y0)
        top_plate = top_plate.moved(x, y0)
        top_net, bottom_net = NETS[name]

        # bottom plate: a Metal5 tab, down to Metal4
        tab = Box(plate.x2 - TAB_OVERLAP, plate.y1 + TAB_FROM, plate.x2 + TAB_OUT, plate.y1 + TAB_TO)
        canvas.box("Metal5", tab)
        landing = Box(plate.x2 + TAB_OVERLAP, tab.y1, tab.x2, tab.y2)
        canvas.via(landing, "Metal4", "Metal5")
        wire = Box(landing.x1, landing.cy - PLATE_WIRE / 2, channel.column(bottom_net)[1], landing.cy + PLATE_WIRE / 2)
        canvas.box("Metal4", wire)
        channel.attach(bottom_net, wire, "Metal4")

        # top plate: TopMetal1 out past the bottom plate to a Metal5 island
        island = Box(plate.x2 + ISLAND_FROM, top_plate.y2 - ISLAND_SIZE, plate.x2 + ISLAND_FROM + ISLAND_SIZE,
                     top_plate.y2)
        canvas.box("TopMetal1", Box(top_plate.x2 - TAB_FROM, island.y1, island.x2, island.y2))
        canvas.via(island, "Metal5", "TopMetal1")
        canvas.via(island, "Metal4", "Metal5")
        wire = Box(island.x1, island.cy - PLATE_WIRE / 2, channel.column(top_net)[1], island.cy + PLATE_WIRE / 2)
        canvas.box("Metal4", wire)
        channel.attach(top_net, wire, "Metal4")
        left = min(left, x + bounding(shapes).x1)
        y = plate.y2 + MIM_GAP
    return left


def build(table):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(TOP)
    canvas = Canvas(layout, top)
    missing = sorted(set(NETS) - set(table))
    extra = sorted(set(table) - set(NETS))
    if missing or extra:
        raise LayoutError(f"the sizes and the layout's device list differ: missing {missing}, unknown {extra}")

    # Stacked from the bottom up. nbias goes last, above the reference group's upper band, because its NR and
    # VSS tracks end on columns that the reference group's tracks pass at their own height.
    rails = {"widths": TRACK_WIDTHS, "spaces": TRACK_SPACES}
    groups = [
        pair(canvas, table, "M1", "M2", "VSS", "ptap"),
        pair(canvas, table, "M3", "M4", "VDD", "ntap"),
        Group(canvas, "loads", [Row(sum((units_of(table, name) for name in LOADS), []), align="left")],
              tap="ptap", tap_net="VSS", shared=False, strap_reach=tie_reach("ptap"), **rails),
        Group(canvas, "pbias", filled_rows(canvas, table, P_BIAS), tap="ntap", tap_net="VDD", shared=False,
              strap_reach=tie_reach("ntap"), **rails),
        Group(canvas, "nbias", filled_rows(canvas, table, N_BIAS), tap="ptap", tap_net="VSS", shared=False,
              strap_reach=tie_reach("ptap"), **rails),
    ]

    reference = Group(canvas, "reference", [Row(sum((units_of(table, name) for name in REFERENCE), []),
                                                align="left")], tap="ptap", tap_net="VSS", shared=False,
                      strap_reach=tie_reach("ptap"), **rails)

    # every net that joins two places gets a column, RF nets nearest the groups
    count = {}
    for group in groups + [reference]:
        for net, bands in group.places.items():
            count[net] = count.get(net, 0) + len(bands)
    for name in CAPACITORS:
        for net in NETS[name]:
            count[net] = count.get(net, 0) + 1
    # Columns from the groups outwards: RF and bias nets, the nets that the reference group shares with
    # them, then its own. Tracks from the reference group come from the left and those of the other groups
    # from the right, so a left track never passes a column that a right track at its height ends on.
    order = ["INP", "INN", "G1", "G2", "G3", "G4", "VBN", "VBP"]
    own = set(reference.places)
    shared = own & {net for group in groups for net in group.places}
    joined = ([net for net in order if net in count] + sorted(net for net in count if net not in order + list(own))
              + sorted(shared, reverse=True) + sorted(own - shared))
    # Trunk nets take a channel column only to reach the capacitors or the reference group, which ties VSS
    # through the column to the nbias group.
    plated = {net for name in CAPACITORS for net in NETS[name]} | {"VSS"}
    trunked = set(OUTPUT_TRUNKS + INPUT_TRUNKS + SUPPLY_TRUNKS)
    channel = Channel(canvas, [net for net in joined if (count[net] > 1 or net in PINS)
                               and (net not in trunked or net in plated)], CHANNEL_RIGHT, TRACK_WIDTHS, TRACK_SPACES)
    no_vss = set(channel.nets) - {"VSS"}
    core = groups[:3]
    outputs = Trunk(canvas, OUTPUT_TRUNKS, max(group.reach for group in core) + TRUNK_GAP, *OUTPUT_TRUNK,
                    pad=0.7, bus=("TopMetal2",))
    inputs = Trunk(canvas, INPUT_TRUNKS, outputs.right + OUTPUT_TRUNK[1], *WIDE_TRUNK)
    supply = Trunk(canvas, SUPPLY_TRUNKS, max([inputs.right + WIDE_TRUNK[1]] + [group.reach + TRUNK_GAP
                                                                                for group in groups]), *WIDE_TRUNK)
    trunks = {net: trunk for trunk in (outputs, inputs, supply) for net in trunk.nets}

    y = 0.0
    for group in groups:
        reach = channel if group.name == "nbias" else (channel, no_vss)
        group.draw(0.0, y + (group.ring_width if group.tap else 0.0), [reach, outputs, inputs, supply])
        y = group.box.y2 + GROUP_GAP
    left = capacitor_column(canvas, channel, table, channel.left - 1.0, 0.0)
    reference.draw(left - GROUP_GAP - reference.reach, reference.ring_width, [channel])
    channel.draw()
    for trunk in (outputs, inputs, supply):
        trunk.draw()

    # pins of the trunks halfway along the core, the others at the top of their columns
    middle = (core[0].box.y1 + core[-1].box.y2) / 2
    for net in PINS:
        trunk = trunks.get(net)
        if trunk is None:
            column = channel.boxes[net]
            canvas.label("Metal3", net, Box(column.x1, max(column.y1, column.y2 - 1.0), column.x2, column.y2))
            continue
        bus = trunk.boxes[net]
        centre = (bus.y1 + bus.y2) / 2 if net in ("INP", "INN") else min(max(middle, bus.y1 + PIN_HEIGHT / 2),
                                                                         bus.y2 - PIN_HEIGHT / 2)
        canvas.label("TopMetal2", net, Box(bus.x1, centre - PIN_HEIGHT / 2, bus.x2, centre + PIN_HEIGHT / 2))
    return layout


def write(layout, path):
    folder = os.path.dirname(os.path.abspath(path))
    os.makedirs(folder, exist_ok=True)
    temporary = os.path.join(folder, f".{os.path.basename(path)}.{os.getpid()}.tmp")
    try:
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        layout.write(temporary, options)
        os.replace(temporary, path)
    finally:
        if os.path.exists(temporary):
            os.remove(temporary)


def main(sizes_path, out_path):
    if os.path.exists(out_path):
        os.remove(out_path)
    table = load_sizes(sizes_path)
    write(build(table), out_path)


if __name__ == "__main__":
    missing = [name for name in ("sizes", "out") if name not in globals()]
    if missing:
        print(f"osi_lna.py: give -rd {missing[0]}=...", file=sys.stderr)
        sys.exit(2)
    try:
        main(globals()["sizes"], globals()["out"])
    except (FlugmidError, LayoutError, OSError) as problem:
        print(f"osi_lna.py: {problem}", file=sys.stderr)
        sys.exit(1)

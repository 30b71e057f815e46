"""Rows of kit devices with their wiring: Metal1 stubs into bands of Metal2 tracks, Metal3 verticals beside them.

A group is a stack of bands and rows, band 0 at the bottom. A row that is not flipped takes its sources and drains
(or a resistor's lower end) from the band below it and its gates (or the upper end) from the band above; a
flipped row is mirrored in y. Each band packs its nets onto as few tracks as their extents allow. A net that
appears in two bands, in two groups or at a pin gets one Metal3 column in a channel, or a trunk on the top
metals, and its tracks run out to it.

A group in a tap ring may be given the farthest that any part of a row may lie from a tap (strap_reach). Where
the ring's sides are further than that from the middle of the rows, straps of tap diffusion cross the group
between a row's upper band and the next row's lower band. A strap first goes below each row that would reach
beyond the tap below it; then, from the top down, each is left out where every row still has a whole tap within
reach below or above it. The group is refused where a row still lies beyond.
"""

from layout.draw import Box, CONT, CONT_ENCLOSURE, CONT_SPACE, CONT_SPACE_ARRAY, LayoutError, snap, um, ring

MOS = ("nmos", "pmos")
RESISTORS = ("rppd", "rsil")
TRACK = 0.3           # default track and vertical width
TRACK_SPACE = 0.3     # between tracks, and between verticals
STUB = 0.16           # Metal1 stub width
EDGE = 0.35           # band edge to the first track
MOS_GAP = 0.3         # Activ to Activ between units
RES_GAP = 0.6         # bounding box to bounding box between resistors
MIXED_GAP = 1.2
BAR = (0.18, 0.48)    # gate contact bar above the Activ
STRIP = (0.20, 0.46)  # Metal1 over it


class Unit:
    """One PCell instance. nets: S, D, G for a MOS (columns alternate from S), A (lower) and B (upper) for a resistor."""

    def __init__(self, device, kind, params, nets, tie=False):
        self.device, self.kind, self.params, self.nets, self.tie = device, kind, params, nets, tie
        self.x = 0.0
        self.shapes = None

    @property
    def is_mos(self):
        return self.kind in MOS


def mos_params(size, fingers=None):
    """PCell parameters of a MOS unit with some of the device's fingers and its own finger width."""
    fingers = size["ng"] if fingers is None else fingers
    finger = size["w"] / size["ng"]
    return {"w": um(round(finger * fingers, 6)), "l": um(size["l"]), "ng": fingers}


def res_params(size, length=None):
    params = {"w": um(size["w"]), "l": um(size["l"] if length is None else length)}
    if size["model"] == "rppd":
        params["b"] = 0
    return params


class Row:
    def __init__(self, units, flip=False, align="center"):
        self.units, self.flip, self.align = units, flip, align
        self.width = 0.0
        self.height = 0.0   # device edge to gate edge
        self.y0 = 0.0

    def to_group(self, y):
        return self.y0 + (self.height - y if self.flip else y)


class Band:
    def __init__(self, index):
        self.index = index
        self.stubs = []      # (net, x1, x2, y from which the stub comes, pad width)
        self.extents = {}    # net: [x1, x2]
        self.slots = []      # [(y centre, width, [nets])]
        self.y1 = self.y2 = 0.0
        self.track = {}      # net: Box

    def need(self, net, x1, x2):
        low, high = self.extents.get(net, (x1, x2))
        self.extents[net] = (min(low, x1), max(high, x2))


class Group:
    """Rows between bands. widths: track width by net; spaces: the least space around a net's tracks."""

    def __init__(self, canvas, name, rows, tap=None, tap_net=None, widths=None, spaces=None, shared=True,
                 ring_gap=0.6, ring_width=0.6, near=None, strap_reach=None):
        self.canvas, self.name, self.rows, self.shared = canvas, name, rows, shared
        self.strap_reach = strap_reach
        self.straps = []     # (y1, y2) of each strap in the group's frame
        self.channels = []
        # band: nets whose tracks go nearest the rows, nearest first
        self.near = near or {}
        self.tap, self.tap_net = tap, tap_net
        self.widths, self.spaces = widths or {}, spaces or {}
        self.ring_gap, self.ring_width = ring_gap, ring_width
        # Shared bands serve the rows on both sides, which suits mirrored rows of one pair. Elsewhere
        # stubs from two rows could meet in one band, so each row gets a band of its own on each side.
        count = len(rows) + 1 if shared else 2 * len(rows)
        self.bands = [Band(index) for index in range(count)]
        self._measure()
        self.terminals = self._terminals()
        self.places = {}
        for band, net, *_ in self.terminals:
            self.places.setdefault(net, set()).add(band)
        if self.tap:
            # the ring reaches the rest of its net through a track in the lowest band
            self.places.setdefault(self.tap_net, set()).add(0)

    def width_of(self, net):
        return self.widths.get(net, TRACK)

    # placement in x
    def _measure(self):
        for row in self.rows:
            cursor, previous = 0.0, None
            for unit in row.units:
                unit.shapes = self.canvas.footprint(unit.kind, unit.params)
                if unit.is_mos:
                    left, right = unit.shapes["Activ"][0].x1, unit.shapes["Activ"][0].x2
                    bottom = unit.shapes["Activ"][0].y1
                    unit.edge = unit.shapes["Activ"][0].y2 + STRIP[1]
                else:
                    box = bounding(unit.shapes)
                    left, right = box.x1, box.x2
                    pads = sorted(unit.shapes["Metal1"], key=lambda b: b.y1)
                    bottom = pads[0].y1
                    unit.edge = pads[-1].y2 - bottom
                if previous is not None:
                    gap = MOS_GAP if previous.is_mos and unit.is_mos else RES_GAP if not (previous.is_mos or unit.is_mos) else MIXED_GAP
                    cursor += gap
                unit.x = snap(cursor - left)
                unit.dy = -bottom
                cursor = unit.x + right
                previous = unit
            row.width = cursor
            row.height = max(unit.edge for unit in row.units)
        self.inner = max(row.width for row in self.rows)
        for row in self.rows:
            shift = {"left": 0.0, "center": snap((self.inner - row.width) / 2), "right": self.inner - row.width}[row.align]
            for unit in row.units:
                unit.x = snap(unit.x + shift)

    def _terminals(self):
        """(band, net, x1, x2, y in row frame, pad width, row) for every stub."""
        found = []
        for index, row in enumerate(self.rows):
            below, above = self.sides(index, row)
            for unit in row.units:
                if unit.tie:
                    continue
                if unit.is_mos:
                    columns = sorted(unit.shapes["Metal1"], key=lambda b: b.x1)
                    for number, column in enumerate(columns):
                        net = unit.nets["S"] if number % 2 == 0 else unit.nets["D"]
                        found.append((below, net, unit.x + column.x1, unit.x + column.x2, 0.0, None, row))
                    bar = self.bar(unit)
                    share = self._shared(above, row)
                    x = bar.x1 + bar.width * share
                    found.append((above, unit.nets["G"], snap(x - STUB / 2), snap(x + STUB / 2), unit.edge, None, row))
                else:
                    pads = sorted(unit.shapes["Metal1"], key=lambda b: b.y1)
                    low, high = pads[0], pads[-1]
                    found.append((below, unit.nets["A"], unit.x + low.x1, unit.x + low.x2, 0.0, low.width, row))
                    found.append((above, unit.nets["B"], unit.x + high.x1, unit.x + high.x2, unit.edge, high.width, row))
        return found

    def sides(self, index, row):
        """The bands below and above a row in its own frame: sources and drains, then gates."""
        low, high = (index, index + 1) if self.shared else (2 * index, 2 * index + 1)
        return (high, low) if row.flip else (low, high)

    def _shared(self, band, row):
        """Where along its bar a gate stub goes: apart when rows on both sides of the band have gates in it."""
        users = [r for index, r in enumerate(self.rows) if self.sides(index, r)[1] == band
                 and any(u.is_mos for u in r.units)]
        if len(users) < 2:
            return 0.5
        return 0.25 if row is users[0] else 0.75

    def bar(self, unit):
        """The gate contact bar of a MOS unit in its row frame (x absolute in the group)."""
        gates = unit.shapes["GatPoly"]
        activ = unit.shapes["Activ"][0]
        x1, x2 = unit.x + gates[0].x1, unit.x + gates[-1].x2
        centre = (x1 + x2) / 2
        if x2 - x1 < 0.36:
            x1, x2 = centre - 0.18, centre + 0.18
        return Box(x1, activ.y2 + BAR[0], x2, activ.y2 + BAR[1])

    # bands and tracks
    def plan(self):
        for band, net, x1, x2, y, pad, row in self.terminals:
            self.bands[band].stubs.append((net, x1, x2, y, pad, row))
            self.bands[band].need(net, x1, x2)
        self.ring_box = Box(-self.ring_gap, 0, self.inner + self.ring_gap, 0) if self.tap else Box(0, 0, self.inner, 0)
        outer_x1 = self.ring_box.x1 - (self.ring_width if self.tap else 0)
        outer_x2 = self.ring_box.x2 + (self.ring_width if self.tap else 0)
        if self.tap:
            # the ring is tied on its right side, where the supply trunks are
            self.bands[0].need(self.tap_net, self.ring_box.x2, outer_x2)
        self.columns = {}
        for channel, allowed in self.channels:
            for net in self.places:
                if net in channel.nets and (allowed is None or net in allowed):
                    # columns are placed in the top frame, tracks in the group's own
                    x1, x2 = channel.column(net)
                    self.columns.setdefault(net, []).append((channel, (snap(x1 - self.ox), snap(x2 - self.ox))))
        reaches = [span for found in self.columns.values() for _, span in found]
        self.left_edge = min([outer_x1] + [span[0] for span in reaches])
        self.right_edge = max([outer_x2] + [span[1] for span in reaches])
        for band in self.bands:
            for net in list(band.extents):
                for _, span in self.columns.get(net, []):
                    band.need(net, *span)
            self._pack(band)

    def _pack(self, band):
        order = sorted(band.extents, key=lambda net: (band.extents[net][0], net))
        lines = []   # [[nets], right end]
        for net in order:
            x1, x2 = band.extents[net]
            for line in lines:
                if line[1] + 0.5 <= x1:
                    line[0].append(net)
                    line[1] = x2
                    break
            else:
                lines.append([[net], x2])
        order = self.near.get(band.index, [])
        if order:
            # a band below the rows has its nearest track on top, a band above them at the bottom
            rank = lambda line: min([order.index(net) for net in line[0] if net in order] or [len(order)])
            lines.sort(key=rank, reverse=band.index == 0)
        band.slots = [[0.0, max(self.width_of(net) for net in nets), nets] for nets, _ in lines]

    # placement in y
    def _place_band(self, index, band, y):
        """Track centres of a band that starts at y; returns where it ends."""
        outside = self.ring_gap if self.tap else 0.3
        y += EDGE if index > 0 else outside
        for number, slot in enumerate(band.slots):
            if number:
                y += max([TRACK_SPACE] + [self.spaces.get(net, 0.0) for net in slot[2] + band.slots[number - 1][2]])
            slot[0] = snap(y + slot[1] / 2)
            y += slot[1]
        y += EDGE if index < len(self.bands) - 1 else outside
        return snap(y)

    @property
    def side_reach(self):
        """The farthest a part of a row lies from the ring's left and right sides."""
        return self.ring_gap + self.inner / 2

    def _needs_strap(self, index, y, last_tap):
        """Whether a strap goes below band index, which starts at y: its row would reach beyond the tap below."""
        if self.strap_reach is None or self.shared or index == 0 or index % 2:
            return False
        if self.side_reach <= self.strap_reach:
            return False
        row = self.row_above(index)
        top = self._place_band(index, self.bands[index], y) + row.height
        return top - last_tap > self.strap_reach

    def arrange(self):
        """Bands, rows and straps in y. The straps first go below each row that reaches beyond the tap below
        it; then, from the top down, each is left out where every row still has a tap within reach."""
        chosen = self._place(None)
        for index in sorted(chosen, reverse=True):
            trial = chosen - {index}
            self._place(trial)
            if self._far_row() is None:
                chosen = trial
        self._place(chosen)
        far = self._far_row()
        if far is not None:
            raise LayoutError(f"{self.name}: row {far} lies more than {self.strap_reach:g} um from a tap")

    def _place(self, strap_bands):
        """Place everything with straps below the given bands, or where _needs_strap puts them (None);
        returns the bands that have a strap below them."""
        y = 0.0
        last_tap = 0.0
        self.straps = []
        chosen = set()
        for index, band in enumerate(self.bands):
            if index in strap_bands if strap_bands is not None else self._needs_strap(index, y, last_tap):
                # the strap keeps the ring's gap to the bands on both sides
                low = snap(y + self.ring_gap - EDGE)
                self.straps.append((low, snap(low + self.ring_width)))
                chosen.add(index)
                last_tap = self.straps[-1][1]
                y = snap(last_tap + self.ring_gap - EDGE)
            band.y1 = y
            y = self._place_band(index, band, y)
            band.y2 = y
            band.track = {}
            for centre, width, nets in band.slots:
                for net in nets:
                    x1, x2 = band.extents[net]
                    band.track[net] = Box(x1, centre - width / 2, x2, centre + width / 2)
            row = self.row_above(index)
            if row is not None:
                row.y0 = snap(y)
                y = snap(y + row.height)
        self.top = y
        self.ring_box = Box(self.ring_box.x1, 0.0, self.ring_box.x2, self.top)
        return chosen

    def _far_row(self):
        """The first row with no tap within strap_reach of all of it, below or above, or None."""
        if self.strap_reach is None or self.side_reach <= self.strap_reach:
            return None
        taps = [(0.0, 0.0)] + self.straps + [(self.top, self.top)]
        for number, row in enumerate(self.rows):
            low, high = row.y0, row.y0 + row.height
            below = max(y2 for _, y2 in taps if y2 <= low)
            above = min(y1 for y1, _ in taps if y1 >= high)
            if min(high - below, above - low) > self.strap_reach:
                return number
        return None

    def row_above(self, band):
        if self.shared:
            return self.rows[band] if band < len(self.rows) else None
        return self.rows[band // 2] if band % 2 == 0 else None

    # drawing
    @property
    def reach(self):
        """Right edge of the ring, or of the rows without one, in the group's frame."""
        return self.inner + (self.ring_gap + self.ring_width if self.tap else 0.0)

    def draw(self, x, y, channels):
        """Draw with the group's origin at (x, y), wired to the channels' columns; returns self in the top frame.

        An entry of channels is a channel, or a channel and the nets that may use it.
        """
        self.channels = [entry if isinstance(entry, tuple) else (entry, None) for entry in channels]
        self.ox, self.oy = snap(x), snap(y)
        self.plan()
        self.arrange()
        canvas = self.canvas
        move = lambda box: box.moved(self.ox, self.oy)
        for row in self.rows:
            for unit in row.units:
                self._draw_unit(row, unit, move)
        for band in self.bands:
            for net, box in band.track.items():
                canvas.box("Metal2", move(box))
            for net, x1, x2, y_from, pad, row in band.stubs:
                track = band.track[net]
                start = row.to_group(y_from)
                if pad is None:
                    low, high = sorted((start, track.cy))
                    if track.cy < start:
                        low = track.y1
                    else:
                        high = track.y2
                    canvas.box("Metal1", move(Box(x1, low, x2, high)))
                    grow = max(0.0, (0.21 - (x2 - x1)) / 2)
                    canvas.via(move(Box(x1 - grow, track.y1, x2 + grow, track.y2)), "Metal1", "Metal2")
                else:
                    low, high = sorted((start, track.cy))
                    low, high = min(low, track.y1), max(high, track.y2)
                    canvas.box("Metal1", move(Box(x1, low, x2, high)))
                    canvas.via(move(Box(x1, track.y1, x2, track.y2)), "Metal1", "Metal2")
        for net, found in self.columns.items():
            for band in self.bands:
                if net in band.track:
                    for channel, _ in found:
                        channel.attach(net, move(band.track[net]), "Metal2")
        if self.tap:
            self.ring_outer = ring(canvas, move(self.ring_box), self.ring_width, self.tap)
            for band in self.bands:
                track = band.track.get(self.tap_net)
                if track is not None:
                    # only sides that the track itself crosses, since another net may share its line
                    for x1, x2 in ((self.ring_box.x1 - self.ring_width, self.ring_box.x1),
                                   (self.ring_box.x2, self.ring_box.x2 + self.ring_width)):
                        if track.x1 <= x1 and x2 <= track.x2:
                            canvas.via(move(Box(x1, track.y1, x2, track.y2)), "Metal1", "Metal2")
            for low, high in self.straps:
                self._draw_strap(move(Box(self.ring_box.x1, low, self.ring_box.x2, high)))
            if self.tap == "ntap":
                canvas.box("NWell", self.ring_outer.grown(0.24 + 0.06))
        self.box = move(Box(self.left_edge, 0.0 - (self.ring_width if self.tap else 0), self.right_edge,
                            self.top + (self.ring_width if self.tap else 0)))
        return self

    def _draw_strap(self, strap):
        """Tap diffusion across the ring from side to side, joined to both sides; contacts keep clear of theirs."""
        canvas = self.canvas
        canvas.box("Activ", strap)
        canvas.box("Metal1", strap)
        inner = Box(strap.x1 + CONT_SPACE - CONT_ENCLOSURE, strap.y1, strap.x2 - CONT_SPACE + CONT_ENCLOSURE, strap.y2)
        canvas.cut_array("Cont", inner, CONT, CONT_SPACE, CONT_SPACE_ARRAY, CONT_ENCLOSURE, CONT_ENCLOSURE, large_after=4)
        if self.tap == "ptap":
            canvas.box("pSD", strap.grown(0.0, 0.03))

    def _draw_unit(self, row, unit, move):
        canvas = self.canvas
        origin_y = row.to_group(unit.dy)
        px, py = self.ox + unit.x, self.oy + origin_y
        canvas.pcell(unit.kind, unit.params, px, py, mirror=row.flip)
        if not unit.is_mos:
            return
        bar = self.bar(unit)
        activ = unit.shapes["Activ"][0]
        flat = lambda box: move(Box(box.x1, row.to_group(box.y1), box.x2, row.to_group(box.y2)))
        canvas.box("GatPoly", flat(bar))
        canvas.cut_array("Cont", flat(bar), 0.16, 0.18, 0.2, 0.07, 0.07)
        strip_box = Box(bar.x1, activ.y2 + STRIP[0], bar.x2, activ.y2 + STRIP[1])
        canvas.box("Metal1", flat(strip_box))
        if unit.tie:
            self._tie(row, unit, flat, strip_box)

    def _tie(self, row, unit, flat, strip_box):
        """A dummy: gate and every column joined in Metal1 and taken to the ring on its own side."""
        canvas = self.canvas
        columns = sorted(unit.shapes["Metal1"], key=lambda b: b.x1)
        left = unit.x + columns[0].x1 < self.inner / 2
        ring_x = self.ring_box.x1 if left else self.ring_box.x2
        below = Box(unit.x + columns[0].x1, -0.45, unit.x + columns[-1].x2, -0.2)
        for column in columns:
            canvas.box("Metal1", flat(Box(unit.x + column.x1, below.y1, unit.x + column.x2, 0.0)))
        canvas.box("Metal1", flat(Box(min(ring_x, below.x1), below.y1, max(ring_x, below.x2), below.y2)))
        canvas.box("Metal1", flat(Box(min(ring_x, strip_box.x1), strip_box.y1, max(ring_x, strip_box.x2), strip_box.y2)))


def bounding(shapes):
    box = None
    for boxes in shapes.values():
        for item in boxes:
            box = item if box is None else box.union(item)
    return box


class Channel:
    """Metal3 columns left of the groups, one per net that joins bands, groups, capacitors or a pin."""

    def __init__(self, canvas, nets, right, widths=None, spaces=None):
        self.canvas, self.nets = canvas, list(nets)
        self.widths, spaces = widths or {}, spaces or {}
        self.columns = {}
        cursor = right
        for index, net in enumerate(self.nets):
            if index:
                cursor = snap(cursor - max(TRACK_SPACE, spaces.get(net, 0.0), spaces.get(self.nets[index - 1], 0.0)))
            width = self.widths.get(net, TRACK)
            self.columns[net] = (snap(cursor - width), snap(cursor))
            cursor = snap(cursor - width)
        self.left = cursor
        self.attached = {net: [] for net in self.nets}
        self.boxes = {}

    def column(self, net):
        return self.columns[net]

    def attach(self, net, box, layer):
        self.attached[net].append((box, layer))

    def draw(self):
        for net in self.nets:
            found = self.attached[net]
            if not found:
                raise LayoutError(f"net {net} has a column but nothing reaches it")
            x1, x2 = self.columns[net]
            low = min(box.y1 for box, _ in found)
            high = max(box.y2 for box, _ in found)
            # at least the metal's minimum area
            short = max(0.0, 0.6 - (high - low)) / 2
            self.boxes[net] = self.canvas.box("Metal3", Box(x1, low - short, x2, high + short))
            for box, layer in found:
                self.canvas.via(Box(x1, box.y1, x2, box.y2), layer, "Metal3")


class Trunk:
    """Vertical buses on TopMetal1 and TopMetal2 right of the groups, one per net, for the RF and supply nets.

    Each Metal2 track that reaches a bus gets a Via2 array over the crossing and a pad of Metal3 to TopMetal1
    with full via arrays, so every change of layer has as many cuts as the crossing holds.
    """

    def __init__(self, canvas, nets, left, width, space, pad=1.0, bus=("TopMetal1", "TopMetal2")):
        self.canvas, self.nets, self.pad, self.bus = canvas, list(nets), pad, bus
        self.columns = {}
        cursor = left
        for net in self.nets:
            self.columns[net] = (snap(cursor), snap(cursor + width))
            cursor = snap(cursor + width + space)
        self.right = snap(cursor - space)
        self.attached = {net: [] for net in self.nets}
        self.boxes = {}

    def column(self, net):
        return self.columns[net]

    def attach(self, net, box, layer):
        if layer != "Metal2":
            raise LayoutError(f"a trunk takes Metal2 tracks, not {layer}")
        self.attached[net].append(box)

    def draw(self):
        for net in self.nets:
            found = self.attached[net]
            if not found:
                raise LayoutError(f"net {net} has a trunk but nothing reaches it")
            x1, x2 = self.columns[net]
            low = min(box.y1 for box in found) - self.pad
            high = max(box.y2 for box in found) + self.pad
            self.boxes[net] = Box(x1, low, x2, high)
            self.canvas.via(self.boxes[net], self.bus[0], self.bus[-1])
            for box in found:
                self.canvas.via(Box(x1, box.y1, x2, box.y2), "Metal2", "Metal3")
            # pads that would overlap are drawn as one, so that no two cut arrays overlap
            pads = []
            for box in sorted(found, key=lambda item: item.y1):
                y1, y2 = max(low, box.y1 - self.pad), min(high, box.y2 + self.pad)
                if pads and y1 <= pads[-1][1] + 1.0:
                    pads[-1][1] = max(pads[-1][1], y2)
                else:
                    pads.append([y1, y2])
            for y1, y2 in pads:
                self.canvas.via(Box(x1, y1, x2, y2), "Metal3", self.bus[0])

# Drawing of the shuteye core on the kit's PCells
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py [-rd top=CELL] [-rd out=DIR]

import math
import os
from dataclasses import dataclass, field

import klayout.db as db

LIBRARY = "SG13_dev"

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_LABEL = (8, 25)
METAL2 = (10, 0)
METAL2_LABEL = (10, 25)
PSD = (14, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)
METAL5 = (67, 0)
TOP_METAL1 = (126, 0)

GRID = 0.005
STRIP_WIDTH = 0.16
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.8
CONTACT = 0.16


# Primitives

def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*layer)).insert(
        db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def device(layout, name, params):
    """The PCell variant for these parameters, made once and reused."""
    variant = layout.create_cell(name, LIBRARY, params)
    if variant is None:
        raise RuntimeError(f"no PCell {name} in {LIBRARY}; is KLAYOUT_PATH set?")
    return variant


def place(cell, name, params, x=0.0, y=0.0, rotation=0):
    """One PCell at (x, y); returns its extent in the parent."""
    variant = device(cell.layout(), name, params)
    transform = db.DCplxTrans(1.0, rotation, False, db.DVector(snap(x), snap(y)))
    cell.insert(db.DCellInstArray(variant.cell_index(), transform))
    return variant.dbbox().transformed(transform)


def boxes(variant, layer):
    """Merged shapes of one layer in a PCell, as boxes from left to right."""
    index = variant.layout().find_layer(*layer)
    if index is None:
        return []
    region = db.Region(variant.begin_shapes_rec(index)).merged()
    found = [polygon.bbox().to_dtype(variant.layout().dbu) for polygon in region.each()]
    return sorted(found, key=lambda box: (box.left, box.bottom))


def via(cell, x, y, bottom="Metal1", top="Metal2", columns=1, rows=1):
    return place(cell, "via_stack", {"b_layer": bottom, "t_layer": top,
                                     "vn_columns": columns, "vn_rows": rows}, x, y)


def wire(cell, layer, points, width):
    """A Manhattan wire through the points, with square ends."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        rect(cell, layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def label(cell, text, x, y, layer=METAL2_LABEL):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


# Transistor rows

@dataclass
class Unit:
    letter: str
    source: float   # strip centres
    drain: float
    gate: float     # gate centre
    length: float
    bottom: float   # Activ
    top: float


@dataclass
class Row:
    units: list
    left: float
    right: float
    above: dict = field(default_factory=dict)   # net: track y
    below: dict = field(default_factory=dict)
    width: float = TRACK_WIDTH

    def extent(self):
        """The row with its tracks and joins."""
        tracks = [*self.above.values(), *self.below.values()]
        return db.DBox(self.left - 0.3 - self.width / 2, min(tracks) - self.width / 2,
                       self.right + self.width / 2, max(tracks) + self.width / 2)


def unit_row(cell, model, pattern, sizes, x, y, gap=0.5):
    """One PCell a unit, left to right as the pattern reads (A, B, ... and D for a dummy).

    sizes maps each letter to its (w, l). Every unit's Activ starts at y.
    """
    name = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}[model]
    units, left = [], x
    oxide, implant = db.DBox(), db.DBox()
    for letter in pattern:
        w, l = sizes[letter]
        params = {"w": f"{w:g}u", "l": f"{l:g}u", "ng": "1"}
        variant = device(cell.layout(), name, params)
        strips = boxes(variant, METAL1)
        gate = boxes(variant, GATPOLY)[0]
        activ = boxes(variant, ACTIV)[0]
        place(cell, name, params, left, y)
        units.append(Unit(letter, left + strips[0].center().x, left + strips[-1].center().x,
                          left + gate.center().x, gate.width(), y, y + activ.height()))
        oxide += boxes(variant, THICK_OXIDE)[0].moved(left, y)
        if name == "pmosHV":
            implant += boxes(variant, PSD)[0].moved(left, y)
        left += activ.width() + gap
    row = Row(units, x, left - gap)

    # The units' own oxide and implant boxes would sit too close (TGO.e, pSD.b), so one box covers the row.
    rect(cell, THICK_OXIDE, oxide.left, oxide.bottom, oxide.right, oxide.top)
    if name == "pmosHV":
        rect(cell, PSD, implant.left, implant.bottom, implant.right, implant.top)
    return row


def track_nets(pattern, nets):
    """Nets of the tracks above (drains and sources) and below (gates) a row, in track order."""
    above, below = [], []
    for letter in pattern:
        drain, gate, source = nets[letter]
        above += [net for net in (drain, source) if net not in above]
        below += [gate] if gate not in below else []
    return above, below


def gate_contact(cell, unit, depth=0.55):
    """Poly from the gate's lower end down to a contact; returns the contact's centre."""
    poly_bottom = unit.bottom - 0.18
    y = poly_bottom - depth
    columns = max(1, int((unit.length - 0.14 + 0.18) / 0.34))
    rect(cell, GATPOLY, unit.gate - unit.length / 2, y, unit.gate + unit.length / 2, poly_bottom)
    via(cell, unit.gate, y, "GatPoly", "Metal1", columns=columns)
    return unit.gate, y


# A supply step couples into these nets through their neighbours, so each
# keeps an empty track or column on both sides. The bias lines and the
# ramps follow vdd or hold charge at nA, and a few femtofarads to a net
# that does not follow vdd move the charging current at every step.
GUARDED = {"vbp", "icha", "ichb", "bias", "stack2"}


def track_offsets(nets):
    """Slot of each net in order, with an empty slot beside a guarded net; and the slots used."""
    slots, slot, last = {}, 0, False
    for net in nets:
        guarded = net in GUARDED
        if slots and (guarded or last):
            slot += 1
        slots[net] = slot
        slot += 1
        last = guarded
    return slots, slot


def route_row(cell, row, nets, clearance=0.6, pitch=TRACK_PITCH, width=TRACK_WIDTH):
    """M2 tracks along the row, sources and drains above and gates below.

    nets maps each letter to its (drain, gate, source). A net on both sides
    is joined by an M1 column past the right end of the row.
    """
    above, below = track_nets([unit.letter for unit in row.units], nets)
    top = max(unit.top for unit in row.units) + clearance
    bottom = min(unit.bottom for unit in row.units) - 0.18 - 0.55 - clearance
    row.above = {net: top + k * pitch for net, k in track_offsets(above)[0].items()}
    row.below = {net: bottom - k * pitch for net, k in track_offsets(below)[0].items()}
    row.width = width

    for unit in row.units:
        drain, gate, source = nets[unit.letter]
        for x, net in ((unit.source, source), (unit.drain, drain)):
            wire(cell, METAL1, [(x, unit.top), (x, row.above[net])], STRIP_WIDTH)
            via(cell, x, row.above[net])
        x, y = gate_contact(cell, unit)
        wire(cell, METAL1, [(x, y), (x, row.below[gate])], STRIP_WIDTH)
        via(cell, x, row.below[gate])

    joined = [net for net in above if net in row.below]
    end = row.right + 0.6 * (len(joined) + 1)
    for y in [*row.above.values(), *row.below.values()]:
        wire(cell, METAL2, [(row.left - 0.3, y), (end, y)], width)
    for k, net in enumerate(joined):
        x = row.right + 0.6 * (k + 1)
        wire(cell, METAL1, [(x, row.below[net]), (x, row.above[net])], STRIP_WIDTH)
        via(cell, x, row.above[net])
        via(cell, x, row.below[net])
    row.right = end
    return row


# Passives and taps

def guard_ring(cell, x1, y1, x2, y2, kind, width=0.6, pitch=0.4, bars=()):
    """Tap ring of Activ, contacts and M1 around the box; kind 'p' ties the substrate, 'n' an NWell.

    bars are the centres of tap bars across the ring, one between each pair of rows.
    """
    inner = db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
    outer = inner.enlarged(width, width)
    dbu = cell.layout().dbu

    def frame(out, within):
        region = db.Region(out.to_itype(dbu)) - db.Region(within.to_itype(dbu))
        for y in bars:
            half = (out.top - within.top) / 2
            region += db.Region(db.DBox(out.left, snap(y) - half, out.right, snap(y) + half).to_itype(dbu))
        return region.merged()

    for layer in (ACTIV, METAL1):
        cell.shapes(cell.layout().layer(*layer)).insert(frame(outer, inner))
    if kind == "p":
        cell.shapes(cell.layout().layer(*PSD)).insert(frame(outer.enlarged(0.1, 0.1), inner.enlarged(-0.1, -0.1)))
    else:
        rect(cell, NWELL, outer.left - 0.5, outer.bottom - 0.5, outer.right + 0.5, outer.top + 0.5)

    # contacts on the centre lines, each position snapped on its own so that none passes a corner
    middle = outer.enlarged(-width / 2, -width / 2)

    def contact(cx, cy):
        cx, cy = snap(cx), snap(cy)
        rect(cell, CONT, cx - CONTACT / 2, cy - CONTACT / 2, cx + CONTACT / 2, cy + CONTACT / 2)

    count = int(middle.width() / pitch)
    for k in range(count + 1):
        x = middle.left + k * middle.width() / count
        for y in (middle.bottom, middle.top, *bars):
            contact(x, y)
    lines = sorted([middle.bottom, *bars, middle.top])
    for low, high in zip(lines, lines[1:]):
        count = int((high - low) / pitch)
        for k in range(1, count):
            contact(middle.left, low + k * (high - low) / count)
            contact(middle.right, low + k * (high - low) / count)
    return outer


def tie(cell, x, y, size=1.0):
    """A substrate tap (ptap1); returns its centre."""
    box = place(cell, "ptap1", {"w": f"{size:g}u", "l": f"{size:g}u"}, x, y)
    return box.center().x, box.center().y


# Shuteye core
#
# Blocks sit in two tiers about one horizontal channel, the trim mirror above
# and the reference below. Each block brings every net it shares to its
# channel-side edge on a Metal3 column, and the channel joins them on Metal2
# lines. Columns and drops run vertically in Metal3 and lines and tracks
# horizontally in Metal2, so they cross freely.

METAL3 = (30, 0)
COLUMN_WIDTH = 0.3
COLUMN_PITCH = 0.8
BLOCK_GAP = 4.0
BAR_SPACE = 2.2   # between the tracks of two rows: clearance, a 0.6 um tap bar, clearance
BLOCK_TRACK_PITCH, BLOCK_TRACK_WIDTH = 0.5, 0.2   # minimum Metal2 tracks, the via's own pad height

CORE_PORTS = ["vdd", "vss", "en", "trim0", "trim1", "trim2", "trim3", "trim4",
              "vbp", "vbc", "vbcm", "icha", "ichb"]

# Trim mirror
# group: (units, main drain, cascode drain, cascode gate); Q is the cascode bias, which has no cascode.
MIRROR_GROUPS = {
    "B": (59, "db0", "vbp", "vbc"),
    "1": (2, "d1", "vbp", "g1"),
    "2": (4, "d2", "vbp", "g2"),
    "3": (8, "d3", "vbp", "g3"),
    "4": (16, "d4", "vbp", "g4"),
    "A": (28, "da", "icha", "vbc"),
    "a": (15, "dam", "icha", "vbcm"),
    "C": (28, "dc", "ichb", "vbc"),
    "c": (15, "dcm", "ichb", "vbcm"),
    "Q": (8, "dq", None, None),
}
MIRROR_TWINS = [("A", "C"), ("a", "c")]   # odd pairs are centred in mirrored triples
MAIN_UNIT, MAIN_ROWS = (1.0, 10.0), 13
CASCODE_UNIT, CASCODE_ROW = (1.0, 2.0), 23

# Reference resistors: bent PCells of w = 0.5 um in series, (leg length l, bends b) each
# The kit's model takes leff = (b + 1) l + b (2 weff / 1.85 + ps) for a bent
# PCell, and each piece's l is set so that leff meets the fitted straight
# length within 0.01%. Every b is odd, so both heads sit at one end.
LADDER = [(83.45, 3), (78.39, 5), (102.75, 11), (100.83, 11)]   # rppd, 336, 474, 1241 and 1218 um
LADDER_NODES = ["nin", "tap1", "tap2", "tap3", "bottom"]
FEED = [(48.16, 171)]                                            # rhigh, 8400 um
FEED_NODES = ["top", "nin"]
BRANCH = [(102.72, 105), (102.72, 105)]                          # rppd, 10965 um each
BRANCH_NODES = ["source", None, "vss"]

# cells about the centre that sum to zero, for odd twins
TRIPLES = [[(0, 2), (1, -1), (-1, -1)], [(2, 0), (-1, 2), (-1, -2)]]


@dataclass
class Block:
    cell: object
    pins: list      # (net, x) where a column meets the channel-side edge
    edge: float
    over: bool = False   # drawn over the block before it, in layers above Metal2 only


def centroid_grid(counts, rows, twins):
    """Cells of an odd-by-odd array for groups of units, with every group's centroid on the centre cell.

    Even groups take point-symmetric pairs of cells. Each pair of odd twins
    shares three pairs as two mirrored triples, each summing to zero, and one
    odd group without a twin takes the centre cell. The pairs are handed out
    from the centre outwards in proportion to what each group still needs, so
    every group spreads over the whole array. Cells left over hold dummies.
    """
    total = sum(counts.values())
    columns = 1
    while columns * rows < total:
        columns += 2
    grid = {}
    needed = dict(counts)
    for (first, second), triple in zip(twins, TRIPLES):
        for dx, dy in triple:
            grid[(dx, dy)], grid[(-dx, -dy)] = first, second
        needed[first] -= 3
        needed[second] -= 3
    single = [group for group, count in needed.items() if count % 2]
    if len(single) > 1:
        raise ValueError(f"odd groups {single} need odd twins")
    for group in single:
        grid[(0, 0)] = group
        needed[group] -= 1

    half_columns, half_rows = columns // 2, rows // 2
    pairs = [(dx, dy) for dy in range(0, half_rows + 1) for dx in range(-half_columns, half_columns + 1)
             if (dy > 0 or dx > 0) and (dx, dy) not in grid]
    pairs.sort(key=lambda p: ((p[0] / (half_columns + 0.5)) ** 2 + (p[1] / (half_rows + 0.5)) ** 2,
                              math.atan2(p[1], p[0])))
    share = {group: count // 2 for group, count in needed.items() if count}
    given = dict.fromkeys(share, 0)
    wanted = sum(share.values())
    for k, (dx, dy) in enumerate(pairs[:wanted]):
        group = max(share, key=lambda g: (share[g] * (k + 1) / wanted - given[g], share[g]))
        given[group] += 1
        grid[(dx, dy)], grid[(-dx, -dy)] = group, group
    return [[grid.get((dx, dy), "D") for dx in range(-half_columns, half_columns + 1)]
            for dy in range(-half_rows, half_rows + 1)]


def interleave(groups):
    """Letters of (group, units) spread evenly along one line."""
    total = sum(units for _, units in groups)
    placed = dict.fromkeys([group for group, _ in groups], 0)
    letters = []
    for k in range(total):
        group, _ = max(groups, key=lambda item: item[1] * (k + 1) / total - placed[item[0]])
        placed[group] += 1
        letters.append(group)
    return letters


def row_span(pattern, sizes, nets):
    """Heights of a routed row above and below its Activ bottom."""
    above, below = track_nets(pattern, nets)
    height = max(sizes[letter][0] for letter in pattern)
    above, below = track_offsets(above)[1], track_offsets(below)[1]
    return (height + 0.6 + (above - 1) * BLOCK_TRACK_PITCH + BLOCK_TRACK_WIDTH / 2,
            0.18 + 0.55 + 0.6 + (below - 1) * BLOCK_TRACK_PITCH + BLOCK_TRACK_WIDTH / 2)


def riser(cell, x, y):
    """Via stack from Metal1 to Metal3, with enough Metal2 around it for M2.d (0.144 um2)."""
    via(cell, x, y, "Metal1", "Metal3")
    rect(cell, METAL2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def column(cell, x, y1, y2):
    wire(cell, METAL3, [(x, y1), (x, y2)], COLUMN_WIDTH)


def device_block(layout, name, model, rows, sizes, nets, shared, channel_below, uniform=False):
    """Rows of units, bottom row first, in one tap ring with a bar between rows.

    A uniform block is an array: one row pitch, so that a centred pattern is
    centred in the drawing too. Every net with tracks in more than one row
    or in shared (all nets when shared is None) gets a Metal3 column right of
    the rings, and each track of it runs out on Metal2 to that column.
    """
    cell = layout.create_cell(name)
    spans = [row_span(pattern, sizes, nets) for pattern in rows]
    if uniform:
        pitch = max(up + down for up, down in spans) + BAR_SPACE
        bottoms = [max(down for _, down in spans) + k * pitch for k in range(len(rows))]
    else:
        bottoms, y = [], 0.0
        for up, down in spans:
            bottoms.append(y + down)
            y += up + down + BAR_SPACE

    placed = []
    for pattern, y in zip(rows, bottoms):
        row = unit_row(cell, model, pattern, sizes, 0.0, y)
        route_row(cell, row, nets, pitch=BLOCK_TRACK_PITCH, width=BLOCK_TRACK_WIDTH)
        placed.append(row)

    # one ring, with a tap bar between each pair of rows
    kind, rail = ("p", "vss") if model == "sg13_hv_nmos" else ("n", "vdd")
    extents = [row.extent() for row in placed]
    bars = [(low.top + high.bottom) / 2 for low, high in zip(extents, extents[1:])]
    left, right = min(box.left for box in extents), max(box.right for box in extents)
    ring = guard_ring(cell, left - 0.8, extents[0].bottom - 0.8, right + 0.8, extents[-1].top + 0.8, kind, bars=bars)
    edge = ring.bottom - 1.0 if channel_below else ring.top + 1.0

    tracks = {}
    for row in placed:
        for net, y in [*row.above.items(), *row.below.items()]:
            tracks.setdefault(net, []).append((row, y))
    shared = tracks if shared is None else shared
    leaving = [net for net in tracks if net in shared or len(tracks[net]) > 1]
    slots = track_offsets(leaving)[0]
    pins = []
    for net in leaving:
        x = ring.right + 1.0 + slots[net] * COLUMN_PITCH
        for row, y in tracks[net]:
            wire(cell, METAL2, [(row.right, y), (x, y)], BLOCK_TRACK_WIDTH)
            via(cell, x, y, "Metal2", "Metal3")
        ys = [y for _, y in tracks[net]]
        if net in shared:
            column(cell, x, max(ys) if channel_below else min(ys), edge)
            pins.append((net, x))
        else:
            column(cell, x, min(ys), max(ys))

    # the ring lands on the rail's column at its channel-side corner
    x = ring.right - 0.3
    y = ring.bottom + 0.3 if channel_below else ring.top - 0.3
    riser(cell, x, y)
    column(cell, x, y, edge)
    pins.append((rail, x))
    return Block(cell, pins, edge)


def resistor_block(layout, name, model, pieces, nodes, channel_below, gap=1.0):
    """Bent PCells side by side in series, heads towards the channel.

    pieces are (l, b) with b odd, and nodes name the first head, each join
    and the last head (None for a join that stays inside the block). Pieces
    stand 1 um apart in poly, since at the legs' own gap a neighbour's
    contact push brought its heads too close to the SalBlock (Sal.d, Sal.e).
    """
    cell = layout.create_cell(name)
    rotation = 0 if channel_below else 180
    x, points = 0.0, []
    for length, bends in pieces:
        if bends % 2 == 0:
            raise ValueError("a piece needs an odd bend count to end at its first head's side")
        params = {"w": "0.5u", "l": f"{length:g}u", "b": str(bends)}
        variant = device(layout, model, params)
        extent = variant.dbbox()
        transform = db.DCplxTrans(1.0, rotation, False, db.DVector(0.0, 0.0))
        turned = extent.transformed(transform)
        origin = db.DVector(snap(x - turned.left), 0.0)
        place(cell, model, params, origin.x, origin.y, rotation)
        heads = sorted((box.transformed(transform).moved(origin) for box in boxes(variant, METAL1)),
                       key=lambda box: box.left)
        if points:
            # one M1 box over both heads, which the contact push may leave at different heights
            join = points[-1] + heads[0]
            rect(cell, METAL1, join.left, join.bottom, join.right, join.top)
            points[-1] = join
        else:
            points.append(heads[0])
        points.append(heads[-1])
        x = turned.right + origin.x - 0.4 + gap

    box = cell.dbbox()
    edge = box.bottom - 1.0 if channel_below else box.top + 1.0
    pins = []
    for head, net in zip(points, nodes):
        if net is None:
            continue
        point = head.center()
        riser(cell, point.x, point.y)
        column(cell, point.x, point.y, edge)
        pins.append((net, point.x))
    return Block(cell, pins, edge)


def pnp_block(layout, name, emitter, ground, channel_below):
    """pnpMPA, 1 x 2 um, with its base bridged to the collector ring."""
    cell = layout.create_cell(name)
    place(cell, "pnpMPA", {"w": "1u", "l": "2u"})
    rect(cell, METAL1, 1.0, -0.2, 2.6, 0.2)   # base ring 0.91 to 1.37, collector ring from 2.4
    box = cell.dbbox()
    edge = box.bottom - 1.0 if channel_below else box.top + 1.0
    riser(cell, 0.0, 0.0)
    column(cell, 0.0, 0.0, edge)
    riser(cell, -2.0, -2.85)
    column(cell, -2.0, -2.85, edge)
    return Block(cell, [(emitter, 0.0), (ground, -2.0)], edge)


def cap_block(layout, name, caps, channel_below, size=18.3):
    """MIM capacitors in a column, (top plate net, bottom plate net) each.

    Each plate leaves on a tab of its own metal to a via stack down to Metal3,
    the bottom plate's below the capacitor and the top plate's to its right.
    Each capacitor's tabs sit further right than the last one's, so that the
    columns pass each other.
    """
    cell = layout.create_cell(name)
    pins = []
    for k, (top_net, bottom_net) in enumerate(caps):
        y = k * (size + 6.0) * (1 if channel_below else -1)
        place(cell, "cmim", {"w": f"{size:g}u", "l": f"{size:g}u"}, 0.0, y)
        tab = 2.0 + 2.0 * k
        rect(cell, METAL5, tab - 1.0, y - 3.6, tab + 1.0, y - 0.6)
        via(cell, tab, y - 2.6, "Metal3", "Metal5", 2, 2)
        rect(cell, TOP_METAL1, size - 1.0, y + size / 2 - 1.0, size + 4.0 + 2.0 * k, y + size / 2 + 1.0)
        via(cell, size + 3.0 + 2.0 * k, y + size / 2, "Metal3", "TopMetal1", 2, 2)
        pins += [(bottom_net, tab, y - 2.6), (top_net, size + 3.0 + 2.0 * k, y + size / 2)]
    box = cell.dbbox()
    edge = box.bottom - 1.0 if channel_below else box.top + 1.0
    for net, x, y in pins:
        column(cell, x, y, edge)
    return Block(cell, [(net, x) for net, x, _ in pins], edge)


def mirror_blocks(layout, shared):
    main = {group: units for group, (units, *_) in MIRROR_GROUPS.items()}
    cascode = {group: units for group, (units, _, drain, _) in MIRROR_GROUPS.items() if drain}
    twins = [pair for pair in MIRROR_TWINS if all(main[group] % 2 for group in pair)]

    main_nets = {group: (drain, "vbp", "vdd") for group, (_, drain, _, _) in MIRROR_GROUPS.items()}
    cascode_nets = {group: (drain, gate, source) for group, (_, source, drain, gate) in MIRROR_GROUPS.items()
                    if drain}
    main_nets["D"] = cascode_nets["D"] = ("vdd", "vdd", "vdd")

    grid = centroid_grid(main, MAIN_ROWS, twins)
    patterns = [["D"] * (len(grid[0]) + 2)] + [["D", *line, "D"] for line in grid] + [["D"] * (len(grid[0]) + 2)]
    array = device_block(layout, "core_mirror_main", "sg13_hv_pmos", patterns, dict.fromkeys(main_nets, MAIN_UNIT),
                         main_nets, shared, True, uniform=True)

    # The cascodes only need to carry the current, so they are grouped by
    # drain: each charging output is one short row near the channel, which
    # keeps its wiring capacitance small against the timing capacitor.
    drains = {}
    for group, units in cascode.items():
        drains.setdefault(MIRROR_GROUPS[group][2], []).append((group, units))
    patterns = []
    for drain in ("icha", "ichb", *[net for net in drains if net not in ("icha", "ichb")]):
        letters = interleave(drains[drain])
        for start in range(0, len(letters), CASCODE_ROW):
            patterns.append(["D", *letters[start:start + CASCODE_ROW], "D"])
    cascodes = device_block(layout, "core_mirror_cascode", "sg13_hv_pmos", patterns,
                            dict.fromkeys(cascode_nets, CASCODE_UNIT), cascode_nets, shared, True)

    # trim switches: on, off and inverter PMOS, and the inverter NMOS
    switches = [("trim0", "g1", "bitb1"), ("trim1", "g2", "bitb2"), ("trim2", "g3", "bitb3"),
                ("trim3", "g4", "bitb4"), ("trim4b", "vbcm", "bitbm")]
    pmos = {"E": ("vbp", "en", "vdd"), "F": ("vbc", "en", "vdd"), "M": ("trim4b", "trim4", "vdd"),
            "R": ("vbc", "vbc", "vdd")}
    nmos = {"M": ("trim4b", "trim4", "vss"), "Q": ("dq", "dq", "vss"), "R": ("vbc", "dq", "vss")}
    for k, (bit, gate, inverse) in enumerate(switches):
        pmos[f"on{k}"] = (gate, bit, "vbc")
        pmos[f"off{k}"] = (gate, inverse, "vdd")
        pmos[f"inv{k}"] = (inverse, bit, "vdd")
        nmos[f"inv{k}"] = (inverse, bit, "vss")
    rows = [[f"{kind}{k}" for k in (0, 1, 2) for kind in ("on", "off", "inv")] + ["E", "F"],
            [f"{kind}{k}" for k in (3, 4) for kind in ("on", "off", "inv")] + ["M"],
            ["R"]]
    sizes = dict.fromkeys(pmos, (0.5, 0.5))
    sizes["R"] = (1.0, 20.0)
    switches = device_block(layout, "core_mirror_switches", "sg13_hv_pmos", rows, sizes, pmos, shared, True)

    rows = [[f"inv{k}" for k in range(5)] + ["M"], ["Q", "R"]]
    sizes = dict.fromkeys(nmos, (0.5, 0.6))
    sizes.update(Q=(1.0, 20.0), R=(1.0, 20.0))
    logic = device_block(layout, "core_mirror_nmos", "sg13_hv_nmos", rows, sizes, nmos, shared, True)

    # The MIM capacitors use Metal3 and up only, so they sit over the main array.
    caps = cap_block(layout, "core_mirror_caps", [("vbp", "vdd"), ("vbc", "vdd")], True)
    caps.over = True
    return [array, caps, [cascodes, logic, switches]]


def reference_blocks(layout, shared):
    # enable and bias mirror PMOS
    nets = {"I": ("enb", "en", "vdd"), "S": ("top", "enb", "vdd"), "A": ("bias", "bias", "vdd"),
            "M": ("stack2", "bias", "vdd"), "D": ("vdd", "vdd", "vdd")}
    sizes = {"I": (0.5, 0.5), "S": (0.5, 0.5), "A": (0.5, 10.0), "M": (0.5, 10.0), "D": (0.5, 10.0)}
    pmos = device_block(layout, "core_reference_pmos", "sg13_hv_pmos", [["I", "S", "D", "A", "M", "D"]],
                        sizes, nets, shared, False)

    # M1 halves at the centre with the output halves mirrored about them, then
    # the replicas, the stack and the follower, then the cascode and enable NMOS
    nets = {"M": ("bottom", "nin", "vss"), "1": ("sum", "tap1", "vss"), "2": ("sum", "tap2", "vss"),
            "3": ("sum", "tap3", "vss"), "4": ("sum", "bottom", "vss"), "5": ("sum", "bottom", "vss"),
            "r1": ("bias", "tap1", "vss"), "r2": ("bias", "tap2", "vss"), "r3": ("bias", "tap3", "vss"),
            "r4": ("bias", "bottom", "vss"), "r5": ("bias", "bottom", "vss"),
            "S": ("stack2", "stack2", "stack1"), "F": ("vbp", "stack2", "source"),
            "C": ("vbp", "stack2", "sum"), "N": ("enb", "en", "vss"), "O": ("nin", "enb", "vss"),
            "D": ("vss", "vss", "vss"), "d": ("vss", "vss", "vss"),
            "P": ("stack2", "enb", "vss")}
    sizes = {"M": (7.0, 3.0), "1": (3.165, 3.0), "2": (3.46, 3.0), "3": (5.56, 3.0), "4": (7.36, 3.0),
             "5": (7.36, 3.0), "D": (7.0, 3.0),
             "r1": (0.85, 10.0), "r2": (1.0, 10.0), "r3": (1.65, 10.0), "r4": (2.0, 10.0), "r5": (2.0, 10.0),
             "d": (2.0, 10.0), "S": (4.0, 10.0), "F": (1.0, 10.0),
             "C": (4.0, 1.0), "N": (0.5, 0.6), "O": (0.5, 0.6), "P": (0.5, 0.6)}
    rows = [["C", "N", "O", "P"],
            ["d", "r4", "r2", "r1", "r3", "r5", "d", "S", "F"],
            ["D", "5", "4", "3", "2", "1", "M", "M", "1", "2", "3", "4", "5", "D"]]
    nmos = device_block(layout, "core_reference_nmos", "sg13_hv_nmos", rows, sizes, nets, shared, False)

    pnp = pnp_block(layout, "core_reference_pnp", "stack1", "vss", False)
    ladder = resistor_block(layout, "core_reference_ladder", "rppd", LADDER, LADDER_NODES, False)
    feed = resistor_block(layout, "core_reference_feed", "rhigh", FEED, FEED_NODES, False)
    branch = resistor_block(layout, "core_reference_branch", "rppd", BRANCH, BRANCH_NODES, False)

    # The feed is as wide as the NMOS block and stands behind it, and the
    # ladder and the branch are as tall as that stack.
    # The compensation capacitor uses Metal3 and up only, so it sits over the branch.
    compensation = cap_block(layout, "core_reference_cap", [("sum", "vdd")], False, size=14.4)
    compensation.over = True
    return [[nmos, pmos, feed], pnp, ladder, branch, compensation]


def metal3(cell):
    """Merged Metal3 of a block, as boxes."""
    index = cell.layout().find_layer(*METAL3)
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return [polygon.bbox().to_dtype(cell.layout().dbu) for polygon in region.each()]


def channel_lines(pins):
    """Metal2 lines for the channel, top line first, packed left edge first.

    pins are (net, x, from_above). Where a drop from above and one from below
    would overlap, the upper one's net must take a higher line.
    """
    spans = {}
    for net, x, _ in pins:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    higher = {net: set() for net in spans}
    for net, x, above in pins:
        for other, x_other, above_other in pins:
            if net == other or abs(x - x_other) > COLUMN_PITCH - 0.01:
                continue
            if above == above_other:
                raise ValueError(f"drops of {net} and {other} at {x:.2f} and {x_other:.2f} overlap")
            if above:
                higher[other].add(net)

    lines, done = [], set()
    while len(done) < len(spans):
        ready = sorted((net for net in spans if net not in done and higher[net] <= done), key=lambda n: spans[n])
        if not ready:
            raise ValueError("channel constraints form a cycle")
        line, end = [], -math.inf
        for net in ready:
            if spans[net][0] - 0.5 > end + 0.6:
                line.append(net)
                end = spans[net][1] + 0.5
        done.update(line)
        lines.append(line)
    return spans, lines


def core(layout):
    top = layout.create_cell("shuteye_core")

    # Nets used by more than one block are shared, and so is every port.
    net_blocks = {}
    probe = db.Layout()
    probe.dbu = layout.dbu
    for item in [*mirror_blocks(probe, None), *reference_blocks(probe, None)]:
        for block in item if isinstance(item, list) else [item]:
            for net, _ in block.pins:
                net_blocks.setdefault(net, set()).add(block.cell.name)
    shared = {net for net, names in net_blocks.items() if len(names) > 1} | set(CORE_PORTS)

    # A stack stands on the channel with its first block. Each block behind
    # is moved right until its columns, which run down over the blocks in
    # front, keep clear of their Metal3.
    tiers = [(mirror_blocks(layout, shared), True), (reference_blocks(layout, shared), False)]
    placed, pins = [], []
    for items, above in tiers:
        x = 0.0
        for item in items:
            if getattr(item, "over", False):
                box = item.cell.dbbox()
                dx = last + 10.0 - box.left
                placed.append((item, dx, above, 0.0))
                pins += [(net, pin_x + dx, above, 0.0) for net, pin_x in item.pins]
                continue
            last = x
            right, depth, taken = x, 0.0, []
            for block in item if isinstance(item, list) else [item]:
                box = block.cell.dbbox()
                dx = x - box.left
                while any(low - COLUMN_PITCH < pin_x + dx < high + COLUMN_PITCH
                          for _, pin_x in block.pins for low, high in taken):
                    dx += 0.1
                offset = depth if above else -depth
                placed.append((block, dx, above, offset))
                pins += [(net, pin_x + dx, above, offset) for net, pin_x in block.pins]
                taken += [(shape.left + dx, shape.right + dx) for shape in metal3(block.cell)]
                taken += [(pin_x + dx, pin_x + dx) for _, pin_x in block.pins]
                right = max(right, box.right + dx)
                depth += box.height() + BLOCK_GAP
            x = right + BLOCK_GAP

    spans, lines = channel_lines([(net, x, above) for net, x, above, _ in pins])
    # a line that holds a guarded net keeps an empty line on both sides
    line_y, slot, last = {}, 0, False
    for line in lines:
        guarded = any(net in GUARDED for net in line)
        if line_y and (guarded or last):
            slot += 1
        for net in line:
            line_y[net] = -1.0 - slot * TRACK_PITCH
        slot += 1
        last = guarded
    bottom = -1.0 - slot * TRACK_PITCH - 0.2

    for block, dx, above, offset in placed:
        dy = (0.0 if above else bottom) + offset - block.edge
        top.insert(db.DCellInstArray(block.cell.cell_index(), db.DTrans(db.DVector(snap(dx), snap(dy)))))
    for net, x, above, offset in pins:
        column(top, x, (0.0 if above else bottom) + offset, line_y[net])
        via(top, x, line_y[net], "Metal2", "Metal3")
    for net, (low, high) in spans.items():
        wire(top, METAL2, [(low - 0.3, line_y[net]), (high + 0.3, line_y[net])], TRACK_WIDTH)
        if net in CORE_PORTS:
            label(top, net, low, line_y[net])
    return top


CELLS = {"shuteye_core": core}


def main():
    names = [globals()["top"]] if "top" in globals() else list(CELLS)
    folder = globals().get("out", "build/layout")
    os.makedirs(folder, exist_ok=True)
    for name in names:
        if name not in CELLS:
            raise SystemExit(f"core.py draws {', '.join(CELLS)}, not {name}")
        layout = db.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        CELLS[name](layout)
        path = os.path.join(folder, f"{name}.gds")
        layout.write(path)
        print(f"wrote {path}")


main()

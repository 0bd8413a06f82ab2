# Drawing functions for the shuteye core on the kit's PCells, and the layout study cell.
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py [-rd top=CELL] [-rd out=DIR]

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

    def extent(self):
        """The row with its tracks and joins."""
        tracks = [*self.above.values(), *self.below.values()]
        return db.DBox(self.left - 0.3 - TRACK_WIDTH / 2, min(tracks) - TRACK_WIDTH / 2,
                       self.right + TRACK_WIDTH / 2, max(tracks) + TRACK_WIDTH / 2)


def unit_row(cell, model, pattern, w, l, x, y, gap=0.5):
    """One PCell a unit, left to right as the pattern reads (A, B, ... and D for a dummy)."""
    name = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}[model]
    params = {"w": f"{w:g}u", "l": f"{l:g}u", "ng": "1"}
    variant = device(cell.layout(), name, params)
    strips = boxes(variant, METAL1)
    gate = boxes(variant, GATPOLY)[0]
    activ = boxes(variant, ACTIV)[0]

    units, left = [], x
    for letter in pattern:
        place(cell, name, params, left, y)
        units.append(Unit(letter, left + strips[0].center().x, left + strips[-1].center().x,
                          left + gate.center().x, gate.width(), y, y + activ.height()))
        left += activ.width() + gap
    row = Row(units, x, left - gap)

    # The units' own oxide and implant boxes would sit too close (TGO.e, pSD.b), so one box covers the row.
    oxide = boxes(variant, THICK_OXIDE)[0]
    rect(cell, THICK_OXIDE, row.left + oxide.left, y + oxide.bottom,
         row.right + oxide.right - activ.width(), y + oxide.top)
    if name == "pmosHV":
        implant = boxes(variant, PSD)[0]
        rect(cell, PSD, row.left + implant.left, y + implant.bottom,
             row.right + implant.right - activ.width(), y + implant.top)
    return row


def gate_contact(cell, unit, depth=0.55):
    """Poly from the gate's lower end down to a contact; returns the contact's centre."""
    poly_bottom = unit.bottom - 0.18
    y = poly_bottom - depth
    columns = max(1, int((unit.length - 0.14 + 0.18) / 0.34))
    rect(cell, GATPOLY, unit.gate - unit.length / 2, y, unit.gate + unit.length / 2, poly_bottom)
    via(cell, unit.gate, y, "GatPoly", "Metal1", columns=columns)
    return unit.gate, y


def route_row(cell, row, nets, clearance=0.6):
    """M2 tracks along the row, sources and drains above and gates below.

    nets maps each letter to its (drain, gate, source). A net on both sides
    is joined by an M1 column past the right end of the row.
    """
    above, below = [], []
    for unit in row.units:
        drain, gate, source = nets[unit.letter]
        above += [net for net in (drain, source) if net not in above]
        below += [gate] if gate not in below else []

    top = max(unit.top for unit in row.units) + clearance
    bottom = min(unit.bottom for unit in row.units) - 0.18 - 0.55 - clearance
    row.above = {net: top + k * TRACK_PITCH for k, net in enumerate(above)}
    row.below = {net: bottom - k * TRACK_PITCH for k, net in enumerate(below)}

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
        wire(cell, METAL2, [(row.left - 0.3, y), (end, y)], TRACK_WIDTH)
    for k, net in enumerate(joined):
        x = row.right + 0.6 * (k + 1)
        wire(cell, METAL1, [(x, row.below[net]), (x, row.above[net])], STRIP_WIDTH)
        via(cell, x, row.above[net])
        via(cell, x, row.below[net])
    row.right = end
    return row


# Passives and taps

def serpentine(cell, model, segments, w, l, x, y, pitch=0.8):
    """Straight resistor segments side by side, joined at alternate ends in M1.

    Returns the two free heads. LVS merges the segments in series, so the
    schematic holds one resistor of the summed length. At this pitch the
    neighbours' implants and blocks merge; apart they would need 0.42 um
    (Sal.b).
    """
    params = {"w": f"{w:g}u", "l": f"{l:g}u", "b": "0"}
    low, high = boxes(device(cell.layout(), model, params), METAL1)
    heads = []
    for k in range(segments):
        left = x + k * pitch
        place(cell, model, params, left, y)
        heads.append([(left + box.center().x, y + box.center().y) for box in (low, high)])
    for k in range(segments - 1):
        end = 1 - k % 2
        (x1, y1), (x2, _) = heads[k][end], heads[k + 1][end]
        wire(cell, METAL1, [(x1, y1), (x2, y1)], (low, high)[end].height())
    return heads[0][0], heads[-1][segments % 2]


def guard_ring(cell, x1, y1, x2, y2, kind, width=0.6, pitch=0.4):
    """Tap ring of Activ, contacts and M1 around the box; kind 'p' ties the substrate, 'n' an NWell."""
    inner = db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
    outer = inner.enlarged(width, width)

    def frame(out, within):
        return db.Region(out.to_itype(cell.layout().dbu)) - db.Region(within.to_itype(cell.layout().dbu))

    for layer in (ACTIV, METAL1):
        cell.shapes(cell.layout().layer(*layer)).insert(frame(outer, inner))
    if kind == "p":
        cell.shapes(cell.layout().layer(*PSD)).insert(frame(outer.enlarged(0.1, 0.1), inner.enlarged(-0.1, -0.1)))
    else:
        rect(cell, NWELL, outer.left - 0.5, outer.bottom - 0.5, outer.right + 0.5, outer.top + 0.5)

    # contacts on the centre line, corners once
    middle = outer.enlarged(-width / 2, -width / 2)

    def contact(cx, cy):
        rect(cell, CONT, cx - CONTACT / 2, cy - CONTACT / 2, cx + CONTACT / 2, cy + CONTACT / 2)

    count = int(middle.width() / pitch)
    step = snap(middle.width() / count)
    for k in range(count + 1):
        contact(middle.left + k * step, middle.bottom)
        contact(middle.left + k * step, middle.top)
    count = int(middle.height() / pitch)
    step = snap(middle.height() / count)
    for k in range(1, count):
        contact(middle.left, middle.bottom + k * step)
        contact(middle.right, middle.bottom + k * step)
    return outer


def tie(cell, x, y, size=1.0):
    """A substrate tap (ptap1); returns its centre."""
    box = place(cell, "ptap1", {"w": f"{size:g}u", "l": f"{size:g}u"}, x, y)
    return box.center().x, box.center().y


# Layout study: one device of each kind that the core uses

STUDY_PORTS = ["vdd", "vss", "nbias", "nout", "pbias", "pout", "vbe"]


def drop(cell, x, y, channel, net):
    """M1 from (x, y) down to the net's channel line, and a via onto it."""
    wire(cell, METAL1, [(x, y), (x, channel[net])], STRIP_WIDTH)
    via(cell, x, channel[net])


def exit_track(cell, y, x_from, x_column, channel, net):
    """An M2 track out across a ring, then down in M1."""
    wire(cell, METAL2, [(x_from, y), (x_column, y)], TRACK_WIDTH)
    via(cell, x_column, y)
    drop(cell, x_column, y, channel, net)


def mirror_block(cell, model, w, l, x, y, nets, rail, outputs, channel):
    """ABBA row with dummies in its tap ring; returns the ring's outer box."""
    row = unit_row(cell, model, "DABBAD", w, l, x, y)
    route_row(cell, row, nets)
    box = row.extent().enlarged(0.8, 0.8)
    ring = guard_ring(cell, box.left, box.bottom, box.right, box.top, "p" if model == "sg13_hv_nmos" else "n")

    # The rail's track lands on the ring, which then drops to the channel.
    track = row.above[rail]
    wire(cell, METAL2, [(ring.left + 0.3, track), (row.left, track)], TRACK_WIDTH)
    via(cell, ring.left + 0.3, track)
    drop(cell, ring.left + 1.0, ring.bottom + 0.3, channel, rail)
    for k, net in enumerate(outputs):
        exit_track(cell, row.above[net], row.left, ring.left - 0.6 - 0.8 * k, channel, net)
    return ring


def study(layout):
    cell = layout.create_cell("layout_study")
    channel = {net: -1.0 - k * TRACK_PITCH for k, net in enumerate(STUDY_PORTS)}

    # NMOS and PMOS mirrors
    ring = mirror_block(cell, "sg13_hv_nmos", 2.0, 1.5, 4.0, 4.5,
                        {"A": ("nbias", "nbias", "vss"), "B": ("nout", "nbias", "vss"), "D": ("vss", "vss", "vss")},
                        "vss", ["nbias", "nout"], channel)
    ring = mirror_block(cell, "sg13_hv_pmos", 1.0, 10.0, ring.right + 5.0, 4.5,
                        {"A": ("pbias", "pbias", "vdd"), "B": ("pout", "pbias", "vdd"), "D": ("vdd", "vdd", "vdd")},
                        "vdd", ["pbias", "pout"], channel)
    right = ring.right + 0.5

    # rhigh, four equal segments, vdd to nbias
    x = right + 3.0
    drop(cell, *tie(cell, x - 2.0, 1.0), channel, "vss")
    first, last = serpentine(cell, "rhigh", 4, 0.5, 20.0, x, 2.0)
    drop(cell, *first, channel, "vdd")
    drop(cell, *last, channel, "nbias")

    # rppd, one PCell with three bends, pbias to vbe
    x = last[0] + 4.0
    drop(cell, *tie(cell, x - 2.0, 1.0), channel, "vss")
    params = {"w": "0.5u", "l": "10u", "b": "3", "ps": "0.18u"}
    place(cell, "rppd", params, x, 2.0)
    heads = boxes(device(layout, "rppd", params), METAL1)
    drop(cell, x + heads[0].center().x, 2.0 + heads[0].center().y, channel, "pbias")
    drop(cell, x + heads[-1].center().x, 2.0 + heads[-1].center().y, channel, "vbe")

    # vertical PNP, emitter on vbe, base bridged to the collector ring on vss
    x, y = x + heads[-1].right + 6.0, 5.0
    place(cell, "pnpMPA", {"w": "0.7u", "l": "2u"}, x, y)
    rect(cell, METAL1, x + 1.0, y - 0.2, x + 2.2, y + 0.2)
    via(cell, x, y)
    wire(cell, METAL2, [(x, y), (x - 3.5, y)], TRACK_WIDTH)
    via(cell, x - 3.5, y)
    drop(cell, x - 3.5, y, channel, "vbe")
    drop(cell, x, y - 2.8, channel, "vss")

    # MIM capacitor, top plate on pout, bottom plate on vss
    # Each plate leaves the MIM on a tab of its own metal to a via stack down to M1.
    x, y = x + 6.0, 3.0
    place(cell, "cmim", {"w": "10u", "l": "10u"}, x, y)
    rect(cell, METAL5, x + 1.0, y - 3.0, x + 3.0, y)
    via(cell, x + 2.0, y - 2.0, "Metal1", "Metal5", 2, 2)
    drop(cell, x + 2.0, y - 2.0, channel, "vss")
    rect(cell, TOP_METAL1, x + 9.0, y + 4.0, x + 14.0, y + 6.0)
    via(cell, x + 13.0, y + 5.0, "Metal1", "TopMetal1", 2, 2)
    drop(cell, x + 13.0, y + 5.0, channel, "pout")
    right = x + 15.0

    # channel and ports
    for net, y in channel.items():
        wire(cell, METAL2, [(-1.0, y), (right, y)], TRACK_WIDTH)
        label(cell, net, -0.8, y)
    return cell


CELLS = {"layout_study": study}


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

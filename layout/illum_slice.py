#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# illum_slice.py           Column slice layout: bitcells and their stack
# ---------------------------------------------------------------------------
# Coordinates are integer nanometres on the kit's 5 nm grid.

import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "build/gds/illum_slice.gds"

# ---------------------------------------------------------------------------
# Bitcell sizes (nm), as in cells/illum_cell13t.spice
# ---------------------------------------------------------------------------
CELL_SIZES = {
    #        type   W     L
    "P1": ("p", 150, 180),
    "P2": ("p", 150, 180),
    "P3": ("p", 300, 500),
    "P4": ("p", 300, 500),
    "P5": ("p", 150, 1000),
    "N1": ("n", 150, 130),
    "N2": ("n", 150, 130),
    "N3": ("n", 150, 130),
    "N4": ("n", 150, 130),
    "N5": ("n", 150, 1000),
    "N6": ("n", 300, 130),
    "N7": ("n", 300, 130),
    "N8": ("n", 150, 130),
}

STACK_CELLS = 4
PERIPHERY_HEIGHT = 14000   # band left free below the stack

# ---------------------------------------------------------------------------
# Layers (layer, datatype) from the kit's sg13g2.map
# ---------------------------------------------------------------------------
LAYERS = {
    "activ":   (1, 0),
    "gatpoly": (5, 0),
    "cont":    (6, 0),
    "metal1":  (8, 0),
    "via1":    (19, 0),
    "metal2":  (10, 0),
    "via2":    (29, 0),
    "metal3":  (30, 0),
    "psd":     (14, 0),
    "nwell":   (31, 0),
}
PIN_TYPE, LABEL_TYPE = 2, 25

# ---------------------------------------------------------------------------
# Design rules used (nm), from the kit's DRC deck
# ---------------------------------------------------------------------------
GRID            = 5
CONT            = 160   # Cnt.a
CONT_IN_ACTIV   = 70    # Cnt.c
CONT_IN_POLY    = 70    # Cnt.d
POLY_CONT_ACTIV = 140   # Cnt.e
CONT_TO_GATE    = 110   # Cnt.f
POLY            = 130   # Gat.a
POLY_SPACE      = 180   # Gat.b
ENDCAP          = 180   # Gat.c
POLY_TO_ACTIV   = 70    # Gat.d
TRACK           = 160   # M1.a
METAL1_SPACE    = 180   # M1.b
METAL1_ENDCAP   = 50    # M1.c1, V1.c1
VIA             = 190   # V1.a, V2.a
VIA_IN_METAL1   = 10    # V1.c
METAL_WIDTH     = 200   # M2.a, M3.a
METAL_SPACE     = 210   # M2.b, M3.b
METAL_ENDCAP    = 50    # M2.c1, M3.c1
PSD_OVER_GATE   = 300   # pSD.i
NWELL_OVER_P    = 310   # NW.c
NWELL_OVER_TAP  = 240   # NW.e

# Derived shapes
LANDING     = CONT + 2 * CONT_IN_ACTIV         # Activ under a contact
POLY_PAD    = CONT + 2 * CONT_IN_POLY
PAD         = 300                              # Metal1 on a diffusion contact, 0.09 um2 (M1.d)
VIA_PAD     = (VIA + 2 * METAL1_ENDCAP, VIA + 2 * VIA_IN_METAL1)
METAL2_PAD  = 380                              # square, 0.144 um2 (M2.d)
WORD_PAD    = 720                              # Metal2 landing 0.2 um wide, 0.144 um2
RAIL        = 300                              # M1.e spacing applies above this
TRACK_PITCH = 380                              # middle Metal1 tracks, via pads included
MARGIN      = 400                              # cell edge to Activ, over NW.c
TAP_PITCH   = 600

# A contact beside a gate narrower than LANDING sits on a widened landing,
# whose step must keep Gat.d from the gate's end cap.
DOGBONE = POLY_TO_ACTIV + CONT_IN_ACTIV


# ---------------------------------------------------------------------------
# Drawing primitives
# ---------------------------------------------------------------------------
@dataclass
class Block:
    """A drawn cell, its size and the positions of its ports."""
    cell: gdstk.Cell
    width: int
    height: int
    ports: dict = field(default_factory=dict)


def snap(value):
    return GRID * round(value / GRID)


def box(cell, layer, x0, y0, x1, y1, datatype=None):
    number, kind = LAYERS[layer]
    cell.add(gdstk.rectangle((min(x0, x1) / 1000, min(y0, y1) / 1000),
                             (max(x0, x1) / 1000, max(y0, y1) / 1000),
                             layer=number, datatype=kind if datatype is None else datatype))


def centred(cell, layer, x, y, width, height):
    box(cell, layer, x - width // 2, y - height // 2, x + width // 2, y + height // 2)


def hbar(cell, layer, y, x0, x1, width, square=False):
    """Horizontal bar; a square end reaches half the width past its end point."""
    reach = width // 2 if square else 0
    box(cell, layer, min(x0, x1) - reach, y - width // 2, max(x0, x1) + reach, y + width // 2)


def vbar(cell, layer, x, y0, y1, width, square=False):
    reach = width // 2 if square else 0
    box(cell, layer, x - width // 2, min(y0, y1) - reach, x + width // 2, max(y0, y1) + reach)


def wire(cell, layer, *points, width=TRACK):
    """Manhattan route through the points, with square ends so that corners fill."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if y0 == y1:
            hbar(cell, layer, y0, x0, x1, width, square=True)
        elif x0 == x1:
            vbar(cell, layer, x0, y0, y1, width, square=True)
        else:
            raise ValueError(f"the route from {(x0, y0)} to {(x1, y1)} is not straight")


def poly_contact(cell, x, y, along="h"):
    """Contact on a poly pad, with Metal1 whose end caps lie along the route."""
    centred(cell, "cont", x, y, CONT, CONT)
    centred(cell, "gatpoly", x, y, CONT + 2 * CONT_IN_POLY, CONT + 2 * CONT_IN_POLY)
    long, short = CONT + 2 * METAL1_ENDCAP, CONT
    centred(cell, "metal1", x, y, *((long, short) if along == "h" else (short, long)))


def via1(cell, x, y, along="v"):
    """Via1 with Metal1 end caps along the Metal1 route and a Metal2 landing along Metal2."""
    centred(cell, "via1", x, y, VIA, VIA)
    centred(cell, "metal1", x, y, *VIA_PAD)
    centred(cell, "metal2", x, y, *((METAL_WIDTH, VIA + 2 * METAL_ENDCAP) if along == "v"
                                    else (VIA + 2 * METAL_ENDCAP, METAL_WIDTH)))


def via2(cell, x, y):
    """Via2 from a vertical Metal2 landing to a horizontal Metal3 track."""
    centred(cell, "via2", x, y, VIA, VIA)
    centred(cell, "metal2", x, y, METAL_WIDTH, VIA + 2 * METAL_ENDCAP)
    centred(cell, "metal3", x, y, VIA + 2 * METAL_ENDCAP, METAL_WIDTH)


def label(cell, layer, text, x, y, pin=None):
    """Net label on the metal's label purpose, and a pin shape where given."""
    number, _ = LAYERS[layer]
    cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=LABEL_TYPE))
    if pin:
        box(cell, layer, *pin, datatype=PIN_TYPE)


# ---------------------------------------------------------------------------
# Device rows
# ---------------------------------------------------------------------------
# A plan is a list of columns, left to right, each shared by a PMOS row and
# an NMOS row:
#   ("node", name, p_net, n_net)   a contacted diffusion, None where absent
#   ("gate", p_device, n_device)   a gate column, None where absent
#   ("break", space)               the end of every chain, Activ to Activ
# Devices in one gate column are centred on it, so a shared column carries
# one poly line through both rows.

def gate_clearance(devices, sizes):
    narrow = any(sizes[name][1] < LANDING for name in devices if name)
    return DOGBONE if narrow else CONT_TO_GATE


def place(plan, sizes, x_start):
    """Centre of every node contact and gate column, and each column's width."""
    xs, widths = {}, {}
    x, after = x_start, CONT_IN_ACTIV
    for index, column in enumerate(plan):
        kind = column[0]
        if kind == "node":
            following = plan[index + 1] if index + 1 < len(plan) else ("break", 0)
            xs[column[1]] = snap(x + after + CONT // 2)
            x = xs[column[1]] + CONT // 2
            after = (gate_clearance(following[1:], sizes) if following[0] == "gate"
                     else CONT_IN_ACTIV)
        elif kind == "gate":
            width = max(sizes[name][2] for name in column[1:] if name)
            left = x + after
            for name in column[1:]:
                if name:
                    xs[name], widths[name] = snap(left + width / 2), width
            x, after = left + width, gate_clearance(column[1:], sizes)
        else:
            x, after = x + CONT_IN_ACTIV + column[1], CONT_IN_ACTIV
    return xs, widths


def draw_row(cell, plan, sizes, xs, row, y):
    """Activ, gates with end caps, contacts and pads of one row; returns its Activ extent."""
    side = 1 if row == "p" else 2
    extent = [None, None]
    for index, column in enumerate(plan):
        if column[0] == "node":
            net = column[1 + side]
            if net is None:
                continue
            x = xs[column[1]]
            neighbours = [plan[i][side] for i in (index - 1, index + 1)
                          if 0 <= i < len(plan) and plan[i][0] == "gate" and plan[i][side]]
            height = max([LANDING] + [sizes[name][1] for name in neighbours])
            centred(cell, "activ", x, y, LANDING, height)
            centred(cell, "cont", x, y, CONT, CONT)
            centred(cell, "metal1", x, y, PAD, PAD)
            extent[0] = x - LANDING // 2 if extent[0] is None else extent[0]
            extent[1] = x + LANDING // 2
        elif column[0] == "gate" and column[side]:
            name = column[side]
            kind, width, length = sizes[name]
            if kind != row:
                raise ValueError(f"{name} is not a {row}MOS device")
            sides = [plan[i] for i in (index - 1, index + 1) if 0 <= i < len(plan)]
            if len(sides) < 2 or any(column[0] != "node" or column[1 + side] is None
                                     for column in sides):
                raise ValueError(f"{name} needs a contacted node on each side in its row")
            left, right = (xs[column[1]] for column in sides)
            box(cell, "activ", left, y - width // 2, right, y + width // 2)
            centred(cell, "gatpoly", xs[name], y, length, width + 2 * ENDCAP)
    return extent


def draw_pmos_implant(cell, extent, y, height, well=False):
    """pSD over a PMOS row, and NWell for a row that has none around it."""
    box(cell, "psd", extent[0] - PSD_OVER_GATE, y - height // 2 - PSD_OVER_GATE,
        extent[1] + PSD_OVER_GATE, y + height // 2 + PSD_OVER_GATE)
    if well:
        box(cell, "nwell", extent[0] - NWELL_OVER_P, y - height // 2 - NWELL_OVER_P,
            extent[1] + NWELL_OVER_P, y + height // 2 + NWELL_OVER_P)


def row_height(plan, sizes, side):
    return max([LANDING] + [sizes[column[side]][1] for column in plan
                            if column[0] == "gate" and column[side]])


# ---------------------------------------------------------------------------
# Bitcell
# ---------------------------------------------------------------------------
CELL_PLAN = [
    ("node", "qb1", "QB1", "QB1"),
    ("gate", "P1", "N1"),
    ("node", "supply_left", "VDD", "VSS"),
    ("gate", "P3", "N3"),
    ("node", "q_left", "Q", "Q"),
    ("gate", "P4", "N4"),
    ("node", "supply_right", "VDD", "VSS"),
    ("gate", "P2", "N2"),
    ("node", "qb2", "QB2", "QB2"),
    ("break", 210),
    ("node", "a", None, "A"),
    ("gate", None, "N6"),
    ("node", "wbl", None, "WBL"),
    ("gate", None, "N7"),
    ("node", "ab", "A", "B"),
    ("gate", "P5", "N5"),
    ("node", "q_right", "Q", "Q"),
    ("gate", None, "N8"),
    ("node", "rbl", None, "RBL"),
]


def bitcell(sizes=CELL_SIZES):
    """The 13T cell between a VSS rail at y = 0 and a VDD rail at its top edge."""
    cell = gdstk.Cell("illum_cell13t")
    xs, widths = place(CELL_PLAN, sizes, MARGIN)
    high_p = row_height(CELL_PLAN, sizes, 1)
    high_n = row_height(CELL_PLAN, sizes, 2)

    # Heights
    low = max(RAIL // 2 + METAL1_SPACE + VIA_PAD[1] // 2,      # B bridge, RWL drop and track
              LANDING // 2 + POLY_CONT_ACTIV + CONT // 2,
              LANDING // 2 + POLY_TO_ACTIV + POLY_PAD // 2)
    y_n = max(low + POLY // 2 + POLY_SPACE + ENDCAP + high_n // 2,
              low + VIA_PAD[1] // 2 + METAL1_SPACE + PAD // 2)
    y_gate = y_n + max(PAD // 2 + METAL1_SPACE + TRACK // 2,     # QB1 and QB2 contacts
                       high_n // 2 + POLY_CONT_ACTIV + CONT // 2)
    y_word = y_gate + TRACK_PITCH                              # WWL bar and Metal1
    y_q = y_word + TRACK_PITCH                                 # Q across the cell
    y_p = y_q + TRACK // 2 + METAL1_SPACE + PAD // 2
    y_bridge = y_p + high_p // 2 + ENDCAP + POLY_SPACE + POLY // 2   # A bridge
    height = snap(y_bridge + VIA_PAD[1] // 2 + METAL1_SPACE + RAIL // 2)
    width = snap(xs["rbl"] + LANDING // 2 + MARGIN)

    # Devices
    extent_p = draw_row(cell, CELL_PLAN, sizes, xs, "p", y_p)
    draw_row(cell, CELL_PLAN, sizes, xs, "n", y_n)
    draw_pmos_implant(cell, extent_p, y_p, high_p)

    # Wells, taps and rails
    box(cell, "nwell", 0, y_p - high_p // 2 - NWELL_OVER_P, width,
        height + LANDING // 2 + NWELL_OVER_TAP)
    tap_end = MARGIN - LANDING // 2
    for y, implant in ((0, True), (height, False)):
        box(cell, "activ", tap_end, y - LANDING // 2, width - tap_end, y + LANDING // 2)
        hbar(cell, "metal1", y, 0, width, RAIL)
        if implant:
            box(cell, "psd", tap_end - LANDING // 2, y - PSD_OVER_GATE,
                width - tap_end + LANDING // 2, y + PSD_OVER_GATE)
        count = (width - 2 * tap_end - LANDING) // TAP_PITCH + 1
        first = (width - (count - 1) * TAP_PITCH) // 2
        for n in range(count):
            centred(cell, "cont", snap(first + TAP_PITCH * n), y, CONT, CONT)

    # Poly: shared gates through the middle
    for p_name, n_name in (("P3", "N3"), ("P4", "N4"), ("P5", "N5")):
        narrow = min(sizes[p_name][2], sizes[n_name][2])
        vbar(cell, "gatpoly", xs[p_name], y_n, y_p, narrow)

    # Poly: A bridge over the PMOS row, B bridge under the NMOS row
    a_left = xs["P1"] - widths["P1"] // 2
    hbar(cell, "gatpoly", y_bridge, a_left, xs["a"] + POLY_PAD // 2, POLY)
    for name in ("P1", "P2"):
        vbar(cell, "gatpoly", xs[name], y_p, y_bridge, sizes[name][2])
    poly_contact(cell, xs["a"], y_bridge)
    gap = (xs["qb2"] + xs["a"]) // 2
    hbar(cell, "gatpoly", low, xs["N1"] - widths["N1"] // 2, gap + POLY_PAD // 2, POLY)
    for name in ("N1", "N2"):
        vbar(cell, "gatpoly", xs[name], low, y_n, sizes[name][2])
    poly_contact(cell, gap, low)

    # Poly: WWL bar and RWL drop
    for name in ("N6", "N7"):
        vbar(cell, "gatpoly", xs[name], y_n, y_word, sizes[name][2])
    # The bar is as tall as the contact pad, which leaves no notch beside it.
    hbar(cell, "gatpoly", y_word, xs["N6"] - sizes["N6"][2] // 2,
         xs["N7"] + sizes["N7"][2] // 2, POLY_PAD)
    poly_contact(cell, xs["wbl"], y_word)
    vbar(cell, "gatpoly", xs["N8"], low, y_n, sizes["N8"][2])
    poly_contact(cell, xs["N8"], low)

    # QB1 and QB2 gate contacts, moved off the Q strap where the gate is short
    reach = TRACK // 2 + METAL1_SPACE + CONT // 2 + METAL1_ENDCAP
    qb1_contact = min(xs["P3"], xs["q_left"] - reach)
    qb2_contact = max(xs["P4"], xs["q_left"] + reach)
    g5_contact = xs["P5"] - widths["P5"] // 2 + POLY_PAD // 2
    for x in (qb1_contact, qb2_contact, g5_contact):
        poly_contact(cell, x, y_gate)

    # Metal1: supplies to the rails
    for column in ("supply_left", "supply_right"):
        vbar(cell, "metal1", xs[column], y_p, height, TRACK)
        vbar(cell, "metal1", xs[column], 0, y_n, TRACK)

    # Metal1: storage nodes
    for column in ("qb1", "q_left", "q_right"):
        vbar(cell, "metal1", xs[column], y_n, y_p, TRACK)
    wire(cell, "metal1", (xs["qb1"], y_gate), (qb1_contact, y_gate))
    wire(cell, "metal1", (xs["qb2"], y_n), (xs["qb2"], y_gate))
    wire(cell, "metal1", (qb2_contact, y_gate), (g5_contact, y_gate))
    hbar(cell, "metal1", y_q, xs["q_left"], xs["q_right"], TRACK)

    # Metal1: A and B
    wire(cell, "metal1", (xs["a"], y_bridge), (xs["ab"], y_bridge), (xs["ab"], y_p))
    wire(cell, "metal1", (gap, low), (xs["ab"], low), (xs["ab"], y_n))

    # Metal2: QB2 and A straps
    for y in (y_n, y_p):
        via1(cell, xs["qb2"], y)
    vbar(cell, "metal2", xs["qb2"], y_n, y_p, METAL_WIDTH)
    for y in (y_n, y_bridge):
        via1(cell, xs["a"], y)
    vbar(cell, "metal2", xs["a"], y_n, y_bridge, METAL_WIDTH)

    # Wordlines
    hbar(cell, "metal1", y_word, xs["supply_right"], xs["wbl"], TRACK)
    via1(cell, xs["supply_right"], y_word, along="v")
    vbar(cell, "metal2", xs["supply_right"], y_word - WORD_PAD // 2, y_word + WORD_PAD // 2,
         METAL_WIDTH)
    via2(cell, xs["supply_right"], y_word)
    hbar(cell, "metal3", y_word, 0, width, METAL_WIDTH)

    # The RWL landing sits between the shield and RBL.
    clear = METAL2_PAD // 2 + METAL_SPACE + METAL_WIDTH // 2
    rwl_pad = xs["rbl"] - clear
    shield = snap((xs["wbl"] + rwl_pad - clear) / 2)
    if shield - xs["wbl"] < METAL_WIDTH + METAL_SPACE:
        raise ValueError("no room for the shield between WBL and the RWL landing")
    hbar(cell, "metal1", low, rwl_pad, xs["N8"], TRACK)
    via1(cell, rwl_pad, low, along="h")
    centred(cell, "metal2", rwl_pad, low, METAL2_PAD, METAL2_PAD)
    via2(cell, rwl_pad, low)
    hbar(cell, "metal3", low, 0, width, METAL_WIDTH)

    # Bitlines, shield and VDD track
    for column in ("wbl", "rbl"):
        via1(cell, xs[column], y_n)
        vbar(cell, "metal2", xs[column], 0, height, METAL_WIDTH)
    vbar(cell, "metal2", shield, 0, height, METAL_WIDTH)
    via1(cell, shield, 0, along="v")
    vdd_track = xs["supply_left"]
    vbar(cell, "metal2", vdd_track, 0, height, METAL_WIDTH)
    via1(cell, vdd_track, height, along="v")

    # Ports
    middle = height // 2
    for name, x in (("WBL", xs["wbl"]), ("RBL", xs["rbl"])):
        label(cell, "metal2", name, x, middle, (x - 100, middle - 100, x + 100, middle + 100))
    for name, y in (("WWL", y_word), ("RWL", low)):
        label(cell, "metal3", name, 100, y, (0, y - 100, 200, y + 100))
    for name, y in (("VSS", 0), ("VDD", height)):
        label(cell, "metal1", name, 150, y, (0, y - 150, 300, y + 150))

    return Block(cell, width, height, {"wbl": xs["wbl"], "rbl": xs["rbl"], "word": y_word, "read": low})


# ---------------------------------------------------------------------------
# Stack of cells, odd ones flipped so that neighbours share a rail
# ---------------------------------------------------------------------------
def stack(block, count, name):
    top = gdstk.Cell(name)
    height = block.height
    for index in range(count):
        flipped = index % 2 == 1
        origin = (0, (index + 1) * height / 1000) if flipped else (0, index * height / 1000)
        top.add(gdstk.Reference(block.cell, origin, x_reflection=flipped))
    for index in range(count):
        flipped = index % 2 == 1
        base = index * height
        for port, net in (("word", "WWL"), ("read", "RWL")):
            y = base + (height - block.ports[port] if flipped else block.ports[port])
            label(top, "metal3", f"{net}{index}", 100, y, (0, y - 100, 200, y + 100))
    total = count * height
    for net in ("wbl", "rbl"):
        x = block.ports[net]
        for y in (0, total):
            pin = (x - 100, y - 200 if y else y, x + 100, y if y else y + 200)
            label(top, "metal2", net.upper(), x, y - 100 if y else 100, pin)
    for index in range(count + 1):
        net = "VSS" if index % 2 == 0 else "VDD"
        y = index * height
        label(top, "metal1", net, 150, y, (0, y - 150, 300, y + 150))
    return Block(top, block.width, total, block.ports)


# ---------------------------------------------------------------------------
# Slice: periphery band at the bottom, stack above it
# ---------------------------------------------------------------------------
# Periphery blocks are functions that return a Block. They are placed
# upward from y = 0 in this order and must fit under PERIPHERY_HEIGHT.
PERIPHERY_BLOCKS = []


def slice_cell(column):
    top = gdstk.Cell("illum_slice")
    cells, y = [], 0
    for draw in PERIPHERY_BLOCKS:
        block = draw()
        top.add(gdstk.Reference(block.cell, (0, y / 1000)))
        cells.append(block.cell)
        y += block.height
    if y > PERIPHERY_HEIGHT:
        raise ValueError(f"the periphery is {y} nm high, over {PERIPHERY_HEIGHT} nm")
    top.add(gdstk.Reference(column.cell, (0, PERIPHERY_HEIGHT / 1000)))
    for text in column.cell.labels:
        x, y = text.origin
        top.add(gdstk.Label(text.text, (x, y + PERIPHERY_HEIGHT / 1000),
                            layer=text.layer, texttype=text.texttype))
    return top, cells


def main():
    library = gdstk.Library("illum", unit=1e-6, precision=1e-9)
    cell = bitcell()
    column = stack(cell, STACK_CELLS, f"illum_stack{STACK_CELLS}")
    top, periphery = slice_cell(column)
    library.add(cell.cell, column.cell, top, *periphery)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    width, height = cell.width, cell.height
    print(f"{OUTPUT.relative_to(ROOT)}: cell {width / 1000:g} x {height / 1000:g} um")


if __name__ == "__main__":
    sys.exit(main())

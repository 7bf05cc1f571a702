#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# illum_slice.py           Column slice layout: bitcells, stack and periphery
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
    "P1": ("p", 150, 270),
    "P2": ("p", 150, 270),
    "P3": ("p", 300, 500),
    "P4": ("p", 300, 500),
    "P5": ("p", 150, 1000),
    "N1": ("n", 300, 130),
    "N2": ("n", 300, 130),
    "N3": ("n", 150, 130),
    "N4": ("n", 150, 130),
    "N5": ("n", 150, 1000),
    "N6": ("n", 300, 130),
    "N7": ("n", 300, 130),
    "N8": ("n", 150, 130),
}

STACK_CELLS = 4

# The wire loads of the generated netlists and of the clock's replicas assume
# this pitch, so the cell is drawn to it and its spare room takes up growth.
PITCH = (7760, 3600)

# ---------------------------------------------------------------------------
# Periphery sizes (nm), as in cells/illum_precharge.spice, illum_sense.spice
# and illum_wbl_driver.spice
# ---------------------------------------------------------------------------
PRECHARGE_SIZES = {
    "P1": ("p", 1000, 250),
    "P2": ("p", 1000, 250),
    "P3": ("p", 150, 2000),
    "P4": ("p", 300, 130),
}

SENSE_SIZES = {
    "P1":   ("p", 1200, 500),
    "N10":  ("n", 150, 130),
    "N11":  ("n", 600, 130),
    "N12":  ("n", 600, 130),
    "TN0":  ("n", 400, 130),
    "TN1":  ("n", 400, 130),
    "TP":   ("p", 300, 350),
    "LP":   ("p", 150, 1000),
    "LN0":  ("n", 150, 130),
    "LN1":  ("n", 150, 130),
    "FP1":  ("p", 150, 1000),
    "FP2":  ("p", 150, 1000),
    "FC":   ("n", 150, 130),
    "FD0":  ("n", 150, 130),
    "FD1":  ("n", 150, 130),
    "OP0":  ("p", 1500, 250),
    "OP1":  ("p", 1500, 250),
    "ON0":  ("n", 800, 130),
    "ON1":  ("n", 800, 130),
}

DRIVER_SIZES = {
    "P1":  ("p", 300, 250),
    "N1":  ("n", 300, 130),
    "N11": ("n", 300, 130),
    "P2":  ("p", 300, 130),
    "P3":  ("p", 300, 130),
    "N2":  ("n", 500, 130),
    "N3":  ("n", 500, 130),
    "N4":  ("n", 500, 130),
    "P4":  ("p", 300, 130),
    "P5":  ("p", 300, 130),
    "N5":  ("n", 400, 130),
    "N6":  ("n", 400, 130),
    "N7":  ("n", 400, 130),
    "P6":  ("p", 600, 250),
    "P7":  ("p", 600, 250),
    "N8":  ("n", 300, 130),
    "P8":  ("p", 2000, 250),
    "P9":  ("p", 2000, 250),
    "N9":  ("n", 800, 130),
    "N10": ("n", 800, 130),
}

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
NWELL_TO_N      = 310   # NW.d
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

# Periphery strips. Their tracks are as far apart as Metal3 lines, so that
# a control line can run over any of them.
STEP        = 410      # M3.a + M3.b
STACK_PAD   = 380      # Metal2 between Via1 and Via2, 0.144 um2 (M2.d)
TAP_TO_GATE = 600      # VSS rail to NMOS gate: tap pSD, then pSD.j
GATE_TO_TAP = 480      # PMOS gate to VDD rail: pSD.i, pSD.d1 and half a tap
WELL_TO_TAP = 390      # p-tap centre to NWell: half a tap and NW.f
ROW_TO_TRACK = POLY_CONT_ACTIV + CONT // 2
PAD_TO_TRACK = PAD // 2 + METAL1_SPACE + VIA_PAD[1] // 2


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

def landing_height(plan, sizes, index, side):
    """Activ height under a node's contact: its tallest neighbouring gate in that row."""
    neighbours = [plan[i][side] for i in (index - 1, index + 1)
                  if 0 <= i < len(plan) and plan[i][0] == "gate" and plan[i][side]]
    return max([LANDING] + [sizes[name][1] for name in neighbours])


def gate_clearance(plan, sizes, node, gate):
    """Contact to gate; a gate narrower than the landing beside it keeps Gat.d from its step."""
    for side in (1, 2):
        name = plan[gate][side]
        if name and plan[node][1 + side] and sizes[name][1] < landing_height(plan, sizes, node, side):
            return DOGBONE
    return CONT_TO_GATE


def place(plan, sizes, x_start):
    """Centre of every node contact and gate column, and each column's width."""
    xs, widths = {}, {}
    x, after = x_start, CONT_IN_ACTIV
    for index, column in enumerate(plan):
        kind = column[0]
        following = plan[index + 1] if index + 1 < len(plan) else ("break", 0)
        if kind == "node":
            xs[column[1]] = snap(x + after + CONT // 2)
            x = xs[column[1]] + CONT // 2
            after = (gate_clearance(plan, sizes, index, index + 1) if following[0] == "gate"
                     else CONT_IN_ACTIV)
        elif kind == "gate":
            width = max(sizes[name][2] for name in column[1:] if name)
            left = x + after
            for name in column[1:]:
                if name:
                    xs[name], widths[name] = snap(left + width / 2), width
            x, after = left + width, gate_clearance(plan, sizes, index + 1, index)
        else:
            x, after = x + CONT_IN_ACTIV + column[1], CONT_IN_ACTIV
    return xs, widths


def draw_row(cell, plan, sizes, xs, row, y, downward=False):
    """Activ, gates with end caps, contacts and pads of one row; returns its Activ extent.

    Shapes are centred on y, or with downward set, those taller than a landing
    keep the landing's upper edge and grow below it.
    """
    side = 1 if row == "p" else 2

    def span(height):
        if downward and height > LANDING:
            return y + LANDING // 2 - height, y + LANDING // 2
        return y - height // 2, y + height // 2

    extent = [None, None]
    for index, column in enumerate(plan):
        if column[0] == "node":
            net = column[1 + side]
            if net is None:
                continue
            x = xs[column[1]]
            height = landing_height(plan, sizes, index, side)
            box(cell, "activ", x - LANDING // 2, span(height)[0], x + LANDING // 2, span(height)[1])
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
            bottom, top = span(width)
            box(cell, "activ", left, bottom, right, top)
            box(cell, "gatpoly", xs[name] - length // 2, bottom - ENDCAP,
                xs[name] + length // 2, top + ENDCAP)
    return extent


def draw_pmos_implant(cell, extent, bottom, top, well=False):
    """pSD over a PMOS row, and NWell for a row that has none around it."""
    box(cell, "psd", extent[0] - PSD_OVER_GATE, bottom - PSD_OVER_GATE,
        extent[1] + PSD_OVER_GATE, top + PSD_OVER_GATE)
    if well:
        box(cell, "nwell", extent[0] - NWELL_OVER_P, bottom - NWELL_OVER_P,
            extent[1] + NWELL_OVER_P, top + NWELL_OVER_P)


def rail(cell, y, width, supply):
    """Metal1 rail over a tap: pSD-implanted for VSS, in the well for VDD."""
    tap_end = MARGIN - LANDING // 2
    box(cell, "activ", tap_end, y - LANDING // 2, width - tap_end, y + LANDING // 2)
    hbar(cell, "metal1", y, 0, width, RAIL)
    # The tap's pSD runs to both edges, so that it merges with the next
    # column's instead of leaving a gap under pSD.b.
    if supply == "VSS":
        box(cell, "psd", 0, y - PSD_OVER_GATE, width, y + PSD_OVER_GATE)
    count = (width - 2 * tap_end - LANDING) // TAP_PITCH + 1
    first = (width - (count - 1) * TAP_PITCH) // 2
    for n in range(count):
        centred(cell, "cont", snap(first + TAP_PITCH * n), y, CONT, CONT)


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
    high_p = row_height(CELL_PLAN, sizes, 1)
    high_n = row_height(CELL_PLAN, sizes, 2)

    # Devices centred in the pitch, with at least NW.c at either edge
    packed = place(CELL_PLAN, sizes, 0)[0]["rbl"] + LANDING // 2
    if packed + 2 * NWELL_OVER_P > PITCH[0]:
        raise ValueError(f"the cell's devices need {packed + 2 * NWELL_OVER_P} nm, "
                         f"more than its {PITCH[0]} nm width")
    xs, widths = place(CELL_PLAN, sizes, snap((PITCH[0] - packed) / 2))
    width = PITCH[0]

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
    p_top = y_p + LANDING // 2
    y_bridge = p_top + ENDCAP + POLY_SPACE + POLY // 2         # A bridge
    height = snap(y_bridge + VIA_PAD[1] // 2 + METAL1_SPACE + RAIL // 2)
    if height > PITCH[1]:
        raise ValueError(f"the cell needs {height} nm, more than its {PITCH[1]} nm height")

    # The PMOS row grows down towards the gate contacts and the NMOS row.
    p_bottom = p_top - high_p
    floor = max(y_gate + POLY_PAD // 2 + POLY_SPACE + ENDCAP,
                y_n + high_n // 2 + NWELL_TO_N + NWELL_OVER_P)
    if p_bottom < floor:
        raise ValueError(f"the PMOS row is {high_p} nm tall, {floor - p_bottom} nm more "
                         f"than the cell has room for")
    height = PITCH[1]

    # Devices
    extent_p = draw_row(cell, CELL_PLAN, sizes, xs, "p", y_p, downward=True)
    draw_row(cell, CELL_PLAN, sizes, xs, "n", y_n)
    draw_pmos_implant(cell, extent_p, p_bottom, p_top)

    # Wells, taps and rails
    box(cell, "nwell", 0, p_bottom - NWELL_OVER_P, width, height + LANDING // 2 + NWELL_OVER_TAP)
    rail(cell, 0, width, "VSS")
    rail(cell, height, width, "VDD")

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
    wire(cell, "metal1", (xs["qb2"], y_n), (xs["qb2"], y_word))
    wire(cell, "metal1", (qb2_contact, y_gate), (g5_contact, y_gate))
    hbar(cell, "metal1", y_q, xs["q_left"], xs["q_right"], TRACK)

    # Metal1: A and B
    wire(cell, "metal1", (xs["a"], y_bridge), (xs["ab"], y_bridge), (xs["ab"], y_p))
    wire(cell, "metal1", (gap, low), (xs["ab"], low), (xs["ab"], y_n))

    # Metal2: QB2 and A straps. QB2 rises in Metal1 as far as the Q bar
    # allows, so its strap runs beside A's for half the cell only.
    for y in (y_word, y_p):
        via1(cell, xs["qb2"], y)
    vbar(cell, "metal2", xs["qb2"], y_word, y_p, METAL_WIDTH)
    for y in (y_n, y_bridge):
        via1(cell, xs["a"], y)
    vbar(cell, "metal2", xs["a"], y_n, y_bridge, METAL_WIDTH)

    # Wordlines. The write wordline drops to its gate bar from the right,
    # between the shield and Q, because a drop on the left ran its Metal1
    # beside QB2 and across the QB2 and A straps, and lifted QB2 above VDD
    # in a write of 1.
    word_drop = snap((xs["ab"] + xs["q_right"]) / 2)
    hbar(cell, "metal1", y_word, xs["wbl"], word_drop, TRACK)
    via1(cell, word_drop, y_word, along="v")
    vbar(cell, "metal2", word_drop, y_word - WORD_PAD // 2, y_word + WORD_PAD // 2, METAL_WIDTH)
    via2(cell, word_drop, y_word)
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
    middle = snap(height / 2)
    for name, x in (("WBL", xs["wbl"]), ("RBL", xs["rbl"])):
        label(cell, "metal2", name, x, middle, (x - 100, middle - 100, x + 100, middle + 100))
    for name, y in (("WWL", y_word), ("RWL", low)):
        label(cell, "metal3", name, 100, y, (0, y - 100, 200, y + 100))
    for name, y in (("VSS", 0), ("VDD", height)):
        label(cell, "metal1", name, 150, y, (0, y - 150, 300, y + 150))

    return Block(cell, width, height, {"wbl": xs["wbl"], "rbl": xs["rbl"], "vdd": vdd_track,
                                       "word": y_word, "read": low})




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
    ports = dict(block.ports)
    for index in range(count):
        flipped = index % 2 == 1
        base = index * height
        for port, net in (("word", "WWL"), ("read", "RWL")):
            local = block.ports[port]
            ports[f"{net}{index}"] = base + (height - local if flipped else local)
    return Block(top, block.width, count * height, ports)


# ---------------------------------------------------------------------------
# Periphery strips
# ---------------------------------------------------------------------------
# A strip is a VSS rail, an NMOS row, Metal1 tracks, a PMOS row and a VDD
# rail, numbered from the VSS side. Flipped strips have VSS on top, so that
# neighbours share rails. Everything is drawn in slice coordinates.

@dataclass
class Strip:
    cell: gdstk.Cell
    sizes: dict
    xs: dict
    base: int
    height: int
    flipped: bool
    y_n: int
    y_p: int
    tracks: list

    def y(self, local):
        return self.base + (self.height - local if self.flipped else local)

    def track(self, index):
        return self.y(self.tracks[index])

    def row(self, kind):
        return self.y(self.y_p if kind == "p" else self.y_n)

    def rail(self, kind):
        return self.y(self.height if kind == "p" else 0)


def strip(cell, plan, sizes, x_start, tracks, base, flipped, width):
    xs, _ = place(plan, sizes, x_start)
    high_p = row_height(plan, sizes, 1)
    nmos = any(column[0] == "gate" and column[2] for column in plan)
    if nmos:
        high_n = row_height(plan, sizes, 2)
        y_n = TAP_TO_GATE + high_n // 2
        first = y_n + max(high_n // 2 + ROW_TO_TRACK, PAD_TO_TRACK)
    else:
        y_n, first = None, PAD_TO_TRACK
    ys = [first + STEP * index for index in range(tracks)]
    y_p = ys[-1] + max(high_p // 2 + ROW_TO_TRACK, PAD_TO_TRACK)
    height = snap(y_p + high_p // 2 + GATE_TO_TAP)
    well = y_p - high_p // 2 - NWELL_OVER_P
    if well < (y_n + high_n // 2 + NWELL_OVER_P if nmos else WELL_TO_TAP):
        raise ValueError("the rows are too close for the well edge between them")
    s = Strip(cell, sizes, xs, base, height, flipped, y_n, y_p, ys)

    extent = draw_row(cell, plan, sizes, xs, "p", s.row("p"))
    if nmos:
        draw_row(cell, plan, sizes, xs, "n", s.row("n"))
    draw_pmos_implant(cell, extent, s.row("p") - high_p // 2, s.row("p") + high_p // 2)
    box(cell, "nwell", 0, s.y(well), width, s.y(height + LANDING // 2 + NWELL_OVER_TAP))
    rail(cell, s.rail("n"), width, "VSS")
    rail(cell, s.rail("p"), width, "VDD")
    return s


def gate(s, name, track):
    """Poly from a gate to its own contact on a track."""
    kind, _, length = s.sizes[name]
    y = s.track(track)
    vbar(s.cell, "gatpoly", s.xs[name], s.row(kind), y, min(length, POLY_PAD))
    poly_contact(s.cell, s.xs[name], y)


def column(s, p_name, n_name, track):
    """A gate shared by both rows, contacted on a track between them."""
    length = min(s.sizes[p_name][2], s.sizes[n_name][2])
    vbar(s.cell, "gatpoly", s.xs[p_name], s.row("p"), s.row("n"), length)
    poly_contact(s.cell, s.xs[p_name], s.track(track))


def bar(s, names, track, x):
    """Poly bar on a track that joins several gates, contacted at x."""
    y = s.track(track)
    edges = []
    for name in names:
        kind, _, length = s.sizes[name]
        neck = min(length, POLY_PAD)
        vbar(s.cell, "gatpoly", s.xs[name], s.row(kind), y, neck)
        edges += [s.xs[name] - neck // 2, s.xs[name] + neck // 2]
    box(s.cell, "gatpoly", min(edges), y - POLY_PAD // 2, max(edges), y + POLY_PAD // 2)
    poly_contact(s.cell, x, y)


def run(s, track, x0, x1):
    """Metal1 on a track, as wide as a via pad so that pads leave no notch."""
    hbar(s.cell, "metal1", s.track(track), x0, x1, VIA_PAD[1])


def drop(s, node, kind, track):
    """Node pad to a track through Metal2."""
    x, y = s.xs[node], s.track(track)
    via1(s.cell, x, s.row(kind))
    via1(s.cell, x, y)
    vbar(s.cell, "metal2", x, s.row(kind), y, METAL_WIDTH)


def across(s, node):
    """Node pads of both rows joined through Metal2."""
    x = s.xs[node]
    for kind in "pn":
        via1(s.cell, x, s.row(kind))
    vbar(s.cell, "metal2", x, s.row("p"), s.row("n"), METAL_WIDTH)


def supply(s, node, kind):
    vbar(s.cell, "metal1", s.xs[node], s.row(kind), s.rail(kind), TRACK)


def via_stack(cell, x, y):
    """Via1 and Via2 on a Metal2 square, from a Metal1 track to a Metal3 line."""
    via1(cell, x, y)
    centred(cell, "metal2", x, y, STACK_PAD, STACK_PAD)
    via2(cell, x, y)


# ---------------------------------------------------------------------------
# Precharge and keeper
# ---------------------------------------------------------------------------
# Tracks: 0 WBL jog on Metal3, 1 KEEP_N, 2 SO, 3 PRE_N, 4 RBL
PRECHARGE_PLAN = [
    ("node", "vdd_left", "VDD", None),
    ("gate", "P2", None),
    ("node", "p1s", "P1S", None),
    ("gate", "P1", None),
    ("node", "rbl", "RBL", None),
    ("gate", "P3", None),
    ("node", "p3s", "P3S", None),
    ("gate", "P4", None),
    ("node", "vdd_right", "VDD", None),
]


def precharge(s, links, lines):
    cell, xs = s.cell, s.xs
    for node in ("vdd_left", "vdd_right"):
        supply(s, node, "p")

    gate(s, "P4", 1)
    run(s, 1, xs["P4"], xs["vdd_right"])
    via_stack(cell, xs["vdd_right"], s.track(1))
    lines["KEEP_N"] = s.track(1)

    gate(s, "P3", 2)
    run(s, 2, xs["P3"], links["so"])
    via1(cell, links["so"], s.track(2))

    bar(s, ["P2", "P1"], 3, xs["p1s"])
    run(s, 3, xs["vdd_left"], xs["p1s"])
    via_stack(cell, xs["vdd_left"], s.track(3))
    lines["PRE_N"] = s.track(3)

    wire(cell, "metal1", (xs["rbl"], s.row("p")), (xs["rbl"], s.track(4)),
         (links["rbl"], s.track(4)), width=VIA_PAD[1])
    via1(cell, links["rbl"], s.track(4))
    return s


# ---------------------------------------------------------------------------
# Sense stage
# ---------------------------------------------------------------------------
# Latch strip tracks: 0 Y and LAT, 1 X and SEN, 2 LAT_N, 3 RBL, 4 Y
SENSE_LATCH_PLAN = [
    ("node", "vss_left", None, "VSS"),
    ("gate", None, "FD1"),
    ("node", "fdm1", None, "FDM1"),
    ("gate", None, "FD0"),
    ("node", "fn", "VDD", "FN"),
    ("gate", "FP1", "FC"),
    ("node", "fp", "FP", "X"),
    ("gate", "FP2", "TN1"),
    ("node", "x", "X", "TNM1"),
    ("gate", "TP", "TN0"),
    ("node", "so", "SO", "SO"),
    ("gate", "P1", "N10"),
    ("node", "n10s", "VDD", "N10S"),
    ("gate", None, "N11"),
    ("node", "n11s", None, "N11S"),
    ("gate", None, "N12"),
    ("node", "vss_right", None, "VSS"),
]

# Output strip tracks: 0 Y, 1 X, 2 DOUT
SENSE_OUTPUT_PLAN = [
    ("node", "y_end", None, "Y"),
    ("gate", None, "LN0"),
    ("node", "y", "Y", "LNM1"),
    ("gate", "LP", "LN1"),
    ("node", "supply", "VDD", "VSS"),
    ("gate", "OP1", "ON1"),
    ("node", "mid", "OPM1", "ONM1"),
    ("gate", "OP0", "ON0"),
    ("node", "dout", "DOUT", "DOUT"),
]


def sense_latch(s, links, lines):
    cell, xs = s.cell, s.xs
    for node in ("vss_left", "vss_right"):
        supply(s, node, "n")
    for node in ("fn", "n10s"):
        supply(s, node, "p")

    # Y from the output strip: FD1 and FD0 on track 0, FP1 on track 4
    for name in ("FD1", "FD0"):
        gate(s, name, 0)
    gate(s, "FP1", 4)
    run(s, 0, xs["FD1"], xs["fn"])
    run(s, 4, xs["fn"], xs["FP1"])
    for track in (0, 4):
        via1(cell, xs["fn"], s.track(track))

    # LAT
    lat = xs["fp"] + METAL_WIDTH // 2 + METAL_SPACE + STACK_PAD // 2
    column(s, "FP2", "TN1", 0)
    gate(s, "TN0", 0)
    run(s, 0, lat, xs["TN0"])
    via_stack(cell, lat, s.track(0))
    lines["LAT"] = s.track(0)

    # X, on to the output strip
    drop(s, "fp", "n", 1)
    drop(s, "x", "p", 1)
    run(s, 1, xs["fp"], xs["x"])

    # SEN
    for name in ("N11", "N12"):
        gate(s, name, 1)
    run(s, 1, xs["N11"], xs["vss_right"])
    via_stack(cell, xs["vss_right"], s.track(1))
    lines["SEN"] = s.track(1)

    # LAT_N
    lat_n = xs["fp"] - METAL_WIDTH // 2 - METAL_SPACE - STACK_PAD // 2
    gate(s, "FC", 2)
    gate(s, "TP", 2)
    run(s, 2, xs["FC"], xs["TP"])
    via_stack(cell, lat_n, s.track(2))
    lines["LAT_N"] = s.track(2)

    # RBL from the precharge strip
    column(s, "P1", "N10", 3)
    run(s, 3, xs["P1"], links["rbl"])
    via1(cell, links["rbl"], s.track(3))

    # SO, on to the keeper
    across(s, "so")
    return s


def sense_output(s, links, lines):
    cell, xs = s.cell, s.xs
    supply(s, "supply", "p")
    supply(s, "supply", "n")

    # Y: the latch strip's line lands on the NMOS pad
    via1(cell, xs["y_end"], s.row("n"))
    via1(cell, xs["y_end"], s.track(0))
    drop(s, "y", "p", 0)
    run(s, 0, xs["y_end"], xs["y"])

    # X drives every gate of the strip
    contact = snap((xs["LN1"] + xs["supply"]) / 2)
    bar(s, ["LN0", "LP", "LN1", "OP1", "ON1", "OP0", "ON0"], 1, contact)
    via1(cell, links["sense_x"], s.track(1))
    run(s, 1, links["sense_x"], contact)

    # DOUT, on to the bottom edge
    across(s, "dout")
    via1(cell, xs["dout"], s.track(2))
    run(s, 2, xs["dout"], links["dout"])
    via1(cell, links["dout"], s.track(2))
    return s


# ---------------------------------------------------------------------------
# Write driver
# ---------------------------------------------------------------------------
# Output strip tracks: 0 Z, 1 Y, 2 X, 3 WBL
DRIVER_OUTPUT_PLAN = [
    ("node", "z", "Z", "Z"),
    ("gate", "P6", "N8"),
    ("node", "p6s", "P6S", "VSS"),
    ("gate", "P7", None),
    ("node", "supply", "VDD", "VSS"),
    ("gate", "P9", "N10"),
    ("node", "mid", "P8S", "N9S"),
    ("gate", "P8", "N9"),
    ("node", "wbl", "WBL", "WBL"),
]

# Logic strip tracks: 0 WEN, 1 X, 2 Y, 3 DINB, 4 DIN
DRIVER_LOGIC_PLAN = [
    ("node", "dinb", "DINB", "DINB"),
    ("gate", "P1", "N1"),
    ("node", "n1s", "VDD", "N1S"),
    ("gate", None, "N11"),
    ("node", "supply_a", "VDD", "VSS"),
    ("gate", "P3", "N4"),
    ("node", "x", "X", "N3S"),
    ("gate", "P2", "N3"),
    ("node", "supply_b", "VDD", "N2S"),
    ("gate", None, "N2"),
    ("node", "x_end", None, "X"),
    ("break", 210),
    ("node", "y", "Y", "VSS"),
    ("gate", "P5", "N7"),
    ("node", "supply_c", "VDD", "N6S"),
    ("gate", "P4", "N6"),
    ("node", "y_mid", "Y", "N5S"),
    ("gate", None, "N5"),
    ("node", "y_end", None, "Y"),
]


def driver_output(s, links, lines):
    cell, xs = s.cell, s.xs
    supply(s, "supply", "p")
    for node in ("p6s", "supply"):
        supply(s, node, "n")

    # Z
    across(s, "z")
    via1(cell, xs["z"], s.track(0))
    for name in ("N10", "N9"):
        gate(s, name, 0)
    run(s, 0, xs["z"], xs["N9"])

    # Y and X from the logic strip
    column(s, "P6", "N8", 1)
    gate(s, "P7", 1)
    run(s, 1, xs["P6"], xs["P7"])
    via1(cell, xs["p6s"], s.track(1))
    for name in ("P9", "P8"):
        gate(s, name, 2)
    run(s, 2, xs["P9"], xs["P8"])
    via1(cell, xs["mid"], s.track(2))

    # WBL from the edge line
    across(s, "wbl")
    via1(cell, xs["wbl"], s.track(3))
    run(s, 3, links["wbl"], xs["wbl"])
    via1(cell, links["wbl"], s.track(3))
    return s


def driver_logic(s, links, lines):
    cell, xs = s.cell, s.xs
    for node in ("n1s", "supply_a", "supply_b", "supply_c"):
        supply(s, node, "p")
    for node in ("supply_a", "y"):
        supply(s, node, "n")

    # WEN
    column(s, "P2", "N3", 0)
    column(s, "P4", "N6", 0)
    for name in ("N2", "N5"):
        gate(s, name, 0)
    run(s, 0, xs["P2"], xs["N5"])
    via_stack(cell, xs["supply_c"], s.track(0))
    lines["WEN"] = s.track(0)

    # X, on to the output strip
    drop(s, "x", "p", 1)
    drop(s, "x_end", "n", 1)
    run(s, 1, xs["x"], xs["x_end"])
    via1(cell, links["driver_x"], s.track(1))

    # Y, on to the output strip
    for node, kind in (("y", "p"), ("y_mid", "p"), ("y_end", "n")):
        drop(s, node, kind, 2)
    run(s, 2, links["driver_y"], xs["y_end"])
    via1(cell, links["driver_y"], s.track(2))

    # DINB
    across(s, "dinb")
    via1(cell, xs["dinb"], s.track(3))
    column(s, "P5", "N7", 3)
    run(s, 3, xs["dinb"], xs["P5"])

    # DIN from the bottom edge
    bar(s, ["P1", "N1", "N11", "P3", "N4"], 4, xs["P1"])
    run(s, 4, xs["P1"], xs["supply_a"])
    via1(cell, xs["supply_a"], s.track(4))
    return s


# ---------------------------------------------------------------------------
# Slice: periphery strips from the bottom up, the stack on top
# ---------------------------------------------------------------------------
# name, plan, sizes, first Activ edge (x), tracks, VSS on top, router
STRIPS = [
    ("driver_logic",  DRIVER_LOGIC_PLAN,  DRIVER_SIZES,    1450, 5, True,  driver_logic),
    ("driver_output", DRIVER_OUTPUT_PLAN, DRIVER_SIZES,    1730, 4, False, driver_output),
    ("sense_output",  SENSE_OUTPUT_PLAN,  SENSE_SIZES,     1740, 3, True,  sense_output),
    ("sense_latch",   SENSE_LATCH_PLAN,   SENSE_SIZES,     600,  5, False, sense_latch),
    ("precharge",     PRECHARGE_PLAN,     PRECHARGE_SIZES, 2300, 5, True,  precharge),
]

# WBL leaves the bitline grid at the top of the periphery and runs down the
# left edge, clear of the strips' own Metal2.
EDGE_LINE = 250
VSS_STRAP = 6100

CONTROLS = ["PRE_N", "KEEP_N", "SEN", "LAT", "LAT_N", "WEN"]


def slice_cell(cell):
    top = gdstk.Cell("illum_slice")
    periphery = gdstk.Cell("illum_periphery")
    width = cell.width

    strips, base = {}, 0
    for name, plan, sizes, x_start, tracks, flipped, _ in STRIPS:
        strips[name] = strip(periphery, plan, sizes, x_start, tracks, base, flipped, width)
        base += strips[name].height
    height = base
    column = stack(cell, STACK_CELLS, f"illum_stack{STACK_CELLS}")
    top.add(gdstk.Reference(column.cell, (0, height / 1000)))
    top.add(gdstk.Reference(periphery))

    driver, driven = strips["driver_logic"], strips["driver_output"]
    output, latch, pre = strips["sense_output"], strips["sense_latch"], strips["precharge"]
    links = {
        "rbl":      cell.ports["rbl"],
        "wbl":      EDGE_LINE,
        "so":       latch.xs["so"],
        "sense_y":  latch.xs["fn"],
        "sense_x":  latch.xs["fp"],
        "dout":     cell.ports["rbl"],
        "driver_y": driven.xs["p6s"],
        "driver_x": driven.xs["mid"],
        "din":      driver.xs["supply_a"],
    }
    lines = {}
    for name, *_, route in STRIPS:
        route(strips[name], links, lines)

    # Metal2 between strips: net, x, from y, to y
    spans = [
        ("RBL",  links["rbl"],      height,                 latch.track(3)),
        ("WBL",  cell.ports["wbl"], height,                 pre.track(0)),
        ("WBL",  links["wbl"],      pre.track(0),           driven.track(3)),
        ("SO",   links["so"],       latch.row("p"),         pre.track(2)),
        ("Y",    links["sense_y"],  latch.track(4),         output.track(0)),
        ("X",    links["sense_x"],  latch.track(1),         output.track(1)),
        ("DOUT", links["dout"],     output.track(2),        0),
        ("Y",    links["driver_y"], driver.track(2),        driven.track(1)),
        ("X",    links["driver_x"], driver.track(1),        driven.track(2)),
        ("DIN",  links["din"],      driver.track(4),        0),
        ("VDD",  cell.ports["vdd"], height,                 0),
        ("VSS",  VSS_STRAP,         height,                 driven.rail("n")),
    ]
    for _, x, y0, y1 in spans:
        vbar(periphery, "metal2", x, y0, y1, METAL_WIDTH)

    # Straps to the rails
    for s in (pre, output, driver):
        via1(periphery, cell.ports["vdd"], s.rail("p"))
    for s in (pre, latch, driven):
        via1(periphery, VSS_STRAP, s.rail("n"))

    # WBL jog on Metal3
    jog = pre.track(0)
    for x in (links["wbl"], cell.ports["wbl"]):
        via2(periphery, x, jog)
    hbar(periphery, "metal3", jog, links["wbl"], cell.ports["wbl"], METAL_WIDTH)

    # Control lines across the slice, as they run across the array
    for net in CONTROLS:
        hbar(periphery, "metal3", lines[net], 0, width, METAL_WIDTH)

    # Ports
    for net in CONTROLS:
        y = lines[net]
        label(top, "metal3", net, 100, y, (0, y - 100, 200, y + 100))
    for index in range(STACK_CELLS):
        for net in ("WWL", "RWL"):
            y = height + column.ports[f"{net}{index}"]
            label(top, "metal3", f"{net}{index}", 100, y, (0, y - 100, 200, y + 100))
    total = height + column.height
    for net in ("wbl", "rbl"):
        x = cell.ports[net]
        label(top, "metal2", net.upper(), x, total - 100, (x - 100, total - 200, x + 100, total))
    for net, x in (("DIN", links["din"]), ("DOUT", links["dout"])):
        label(top, "metal2", net, x, 100, (x - 100, 0, x + 100, 200))
    rails = {s.rail(kind): "VDD" if kind == "p" else "VSS" for s in strips.values() for kind in "pn"}
    for index in range(STACK_CELLS + 1):
        rails[height + index * cell.height] = "VSS" if index % 2 == 0 else "VDD"
    for y, net in sorted(rails.items()):
        label(top, "metal1", net, 150, y, (0, y - 150, 300, y + 150))
    return top, [periphery, column.cell], height


def main():
    # Shapes are centred on their devices, so a size must halve onto the grid.
    for sizes in (CELL_SIZES, PRECHARGE_SIZES, SENSE_SIZES, DRIVER_SIZES):
        for name, (_, width, length) in sizes.items():
            if width % (2 * GRID) or length % (2 * GRID):
                raise ValueError(f"{name} is {width} by {length} nm, off the {2 * GRID} nm step")

    library = gdstk.Library("illum", unit=1e-6, precision=1e-9)
    cell = bitcell()
    top, others, periphery = slice_cell(cell)
    library.add(cell.cell, top, *others)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    width, height = cell.width, periphery + STACK_CELLS * cell.height
    print(f"{OUTPUT.relative_to(ROOT)}: cell {cell.width / 1000:g} x {cell.height / 1000:g} um, "
          f"slice {width / 1000:g} x {height / 1000:g} um with {periphery / 1000:g} um of periphery")


if __name__ == "__main__":
    sys.exit(main())

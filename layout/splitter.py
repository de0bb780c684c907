#!/usr/bin/env python3
"""Layout of the splitter core (cells/splitter.spice), SKY130A, drawn with gdstk.

    python3 layout/splitter.py build/gds/splitter.gds

What is drawn (architecture.md, "Logic, model, layout"; design-review R19, R28-R30):
- The 128 pfet_01v8 units as an array of 8 rows x 16 columns in one n-well tied to IN, each unit
  UNIT_NF fingers source-drain-...-source, so its drain strips are inner ones.
- The two levels mixed in every row (R28). Each group of two or more units sits on point-mirror
  pairs of places, so its centroid is the array's centre; the groups were placed so that each group's
  mean x^2 and y^2 (a bowl) equal its level's, which takes the small groups off the centre columns.
  The four single units (T6; J, level 1's continuation, whose error every tap of level 2 shares; T12;
  TT, the termination) are each drawn as two halves of UNIT_NF / 2 fingers on a point-mirror pair of
  places about 90-98 um from the centre, where x^2 and y^2 are near the array's means: so every group,
  the singles too, has its centroid at the centre and no tap sees a linear gradient (one whole J unit
  could not be both near the centre for a linear gradient and out at the mean radius for a bowl:
  docs/failures.md, issue 11). A place holds two halves of one level: J's and T6's, or T12's and TT's.
  The script asserts the counts and the centroids, and prints each tap's error for a linear and a
  bowl V_T gradient from the drawn half-unit centres (division only; the signed-off figure, copies
  included, is layout/gradient.py's).
- A ring of dummy units around the array (gate, source and drain on IN: off, dropped by LVS).
- An n-tap strip on IN under every row (latch-up: every p-diffusion within 10 um of one, LU.3 asks
  15), and a poly gate strap (VG) under every row with a met1 line on it.
- Each row's sources and drains rise in met1 strips to met2 tracks above the row, one a net present;
  the tracks, IN's tap lines and VG's straps run left (met2) to one vertical met3 bus a net.
- The 13 readout groups (R29) in six rows under the array (RO_ROWS, from the array down: T7 T1 / T8 T2
  / T9 T3 / T10 T4 / T11 T5 / TT T12 T6), each row's group of taps 7-12 on the array's vertical centre
  line. Each group is the readout A (diode) and its copies interleaved on one diffusion, reading the
  same both ways (every device's centroid at the group's centre), with a dummy finger at each end
  (gate, source, drain on VSS, dropped by LVS as shorted): B the output cell's copy (drain Ck), C the
  ramp's copy (CR, tap 3), S the sink output's copy (CSk), P the source output's copy (CPk, taps 1-6).
  Taps 1, 2, 4, 5, 6: RO_NF_SMALL fingers a unit, P S A B B A S P; tap 3: P S C A B B A C S P; TT: A A.
  Taps 7-12: RO_NF_LARGE fingers a unit, S S S S B B B B A B B B B S S S S (A in the centre of the
  output cell's eight B units, the sink output's eight S units outside them: IS7-IS12 deliver 8 I_k,
  issue 16). Sources on VSS strips to a p-tap strip under each row; each group's gates joined by a
  poly bar above its diffusion; Tk's tracks run left to the buses, the copies' drains (C1..C12, CR,
  CS1..CS12, CP1..CP6) right to their port pads.
- A p-tap ring on VSS around the IN well, between it and the VDD guard ring, strapped to the met4
  cover (R30); a met4 cover on VSS over the whole core inside the guard ring; the kit's metal
  fill-blocking layers (the klayout layer table's cmm1..cmm5 waffleDrop, Magic's FILLOBSM1..5: 62/24,
  105/52, 107/24, 112/4, 117/4) over the array and the readouts. The diffusion and poly ones (cfom,
  cp1m: 22/24, 33/24) are not drawn: Magic's extraction lost the devices' connections under them
  (docs/failures.md). An n-well guard ring with n-tap on VDD around it all, apart from the IN well
  (nwell.2a).
How the top reaches the ports: IN, VG and T1..T12 are labelled on their met3 buses, C1..C12 and CR on
met3 pads at their tracks' right ends; over each label the cover has a window (WIN square) that holds
a via4 landing (via4 0.8 um, via4.4 met4 enclosure, m4.5ab spacing to the cover), so the top drops
met5 -> via4 -> met4 -> via3 onto the port's met3. VSS is the cover itself (met4), VDD the guard
ring's met1, outside the cover.
Coordinates are integer nanometres; every edge lies on the 5 nm grid.
"""
import math
import os
import sys

import gdstk

# --- The devices: set here only (cells/splitter.spice); every other number is derived ---
UNIT_W, UNIT_L, UNIT_NF = 40000, 4000, 4  # pfet_01v8 unit of the array
RO_W, RO_L = 30000, 6000  # nfet_01v8 readout and copy unit
RO_NF_SMALL = 4  # taps 1-6, TT: four fingers a unit, two drain strips, so A B B A ends on VSS strips
RO_NF_LARGE = 2  # taps 7-12: two fingers a unit around one drain strip; A in the centre of 8 B units

# --- The kit's rules used (sky130 periphery rules, nm) ---
GRID = 5
LICON = 170  # licon.1
LICON_SP = 170  # licon.2
LICON_GATE = 55  # licon.11: licon on diffusion to gate
DIFF_ENC_LICON = 60  # licon.5c: diffusion past licon, in one direction
TAP_ENC_LICON = 120  # licon.7: tap past licon, in one direction
POLY_ENC_LICON = 80  # licon.8a: poly past licon, in one direction
PLICON_DIFF = 190  # licon.14: poly licon to diffusion
PLICON_PDIFF = 235  # licon.9 + psdm.5a: poly licon to p-diffusion
NPC_ENC = 100  # npc past a poly licon
NPC_LICON = 90  # licon.4: licon on diffusion to npc
POLY_SP = 210  # poly.2
POLY_DIFF = 75  # poly.4: poly to diffusion
POLY_TAP = 55  # poly.5: poly to tap
POLY_EXT = 130  # poly.8: poly past the diffusion
DIFF_EXT = 250  # poly.7: diffusion past the gate
DIFF_SP = 270  # difftap.3
IMP_ENC = 125  # nsd.5a / psd.5a: implant past diffusion or tap
NSDM_SP = 380  # nsdm.1
NW_ENC = 180  # difftap.8 / difftap.10: n-well past p-diffusion or n-tap
NW_PTAP = 130  # difftap.11: p-tap to n-well
NW_W, NW_SP = 840, 1270  # nwell.1, nwell.2a
LI_ENC = 80  # li.5: li past licon, in one direction
LI_W, LI_SP = 170, 170  # li.1, li.3
MCON, MCON_SP = 170, 190  # ct.1, ct.2
M1_ENC_MCON = 30  # m1.4
M1_ENC_VIA1 = 55  # via.4a
M1_SP = 140  # m1.2
VIA1, VIA1_SP = 150, 170  # via.1a, via.2
VIA1_ENC = 85  # via.5a / m2.5: met1 and met2 past via on two adjacent edges
M2_SP = 140  # m2.2
VIA2, VIA2_SP = 200, 200  # via2.1a, via2.2
VIA2_ENC = 85  # via2.4a (met2) / via2.5 (met3) on two adjacent edges
M3_W, M3_SP = 300, 300  # m3.1, m3.2
M3_SP_WIDE = 400  # m3.3d: next to a met3 wider than 3 um
M3_AREA = 240000  # m3.6 (nm^2)
VIA3 = 200  # via3.1
VIA3_ENC = 90  # via3.5 (met3) / m4.3 (met4, 65)
VIA4, M4_ENC_VIA4 = 800, 190  # via4.1, via4.4
M4_W, M4_SP_WIDE = 300, 400  # m4.1, m4.5ab (next to a met4 wider than 3 um)
WIDE = 3000  # m4.5ab: what is wide metal
LU_REACH = 15000  # LU.2 / LU.3: diffusion to the nearest tap of the other type


def up(v):
    """Round up to the grid."""
    return int(-(-v // GRID) * GRID)


# sky130 GDS layers (layer, datatype)
NWELL, DIFF, TAP, POLY, LICON_L, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
LI, MCON_L, M1, VIA1_L, M2, VIA2_L, M3, VIA3_L, M4 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
NSDM, PSDM = (93, 44), (94, 20)
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}
FILL_BLOCK = [(62, 24), (105, 52), (107, 24), (112, 4), (117, 4)]

cell = gdstk.Cell("splitter")


def box(layer, x0, y0, x1, y1):
    assert x0 < x1 and y0 < y1, (layer, x0, y0, x1, y1)
    assert all(v % GRID == 0 for v in (x0, y0, x1, y1)), (layer, x0, y0, x1, y1)
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))


def square(layer, xc, yc, size):
    box(layer, xc - size // 2, yc - size // 2, xc + size - size // 2, yc + size - size // 2)


def cut_row(a0, a1, size, space):
    """Start of each cut of a row spread evenly between a0 and a1 (cut edges inside)."""
    n = max(1, (a1 - a0 + space) // (size + space))
    pitch = up((a1 - a0 - size) // max(1, n - 1)) if n > 1 else 0
    while n > 1 and a0 + (n - 1) * pitch + size > a1:
        n -= 1
    return [a0 + i * pitch for i in range(n)]


def cuts_y(layer, xc, y0, y1, size, space):
    """A column of cuts centred on xc, spread evenly between y0 and y1."""
    for y in cut_row(y0, y1, size, space):
        box(layer, xc - size // 2, y, xc - size // 2 + size, y + size)


def cuts_x(layer, yc, x0, x1, size, space):
    """A row of cuts centred on yc, spread evenly between x0 and x1."""
    for x in cut_row(x0, x1, size, space):
        box(layer, x, yc - size // 2, x + size, yc - size // 2 + size)


def label(layer, text, x, y):
    cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


# --- Derived: strips, pads, tracks ---
STRIP_IN = LICON + 2 * LICON_GATE  # a shared source or drain strip between two gates (licon.11)
STRIP_OUT = 2 * up((LICON_GATE + LICON + DIFF_ENC_LICON) / 2)  # an end strip (licon.11, licon.5c),
assert STRIP_IN % (2 * GRID) == 0  # even, so that each strip's centre lies on the grid
assert STRIP_OUT >= DIFF_EXT  # poly.7
M1_STRIP = VIA1 + 2 * VIA1_ENC  # met1 on a strip: holds a via1 with via.5a on both sides
TRACK_W = VIA1 + 2 * VIA1_ENC  # met2 track: holds via1 (m2.5) and via2 (via2.4a)
TRACK_PITCH = up(TRACK_W + 2 * M2_SP)  # twice the spacing rule: half the coupling between tracks
PAD = up(max(VIA3 + 2 * VIA3_ENC, math.sqrt(M3_AREA)))  # met2/met3 pad of a via stack (via3.5, m3.6)
TAP_W = LICON + 2 * TAP_ENC_LICON  # a tap strip (licon.7)
BAR_H = LICON + 2 * POLY_ENC_LICON  # a poly strap or gate bar (licon.8a)
LI_BAND = LICON  # li along a strap (li.5 taken along its length)
M1_BAND = VIA1 + 2 * VIA1_ENC  # met1 along a strap: holds its via1 (via.5a)
BUS_W = up(VIA2 + 2 * VIA2_ENC)  # met3 bus (via2.5)
BUS_PITCH = up(BUS_W + 2 * M3_SP)  # twice m3.2: half the coupling between buses
WIN = up(VIA4 + 2 * M4_ENC_VIA4 + 2 * M4_SP_WIDE)  # a window in the cover: a via4 landing for the top
WIN_PITCH = WIN + 2 * M4_W  # windows side by side leave a cover strip of twice m4.1
WIN_STAGGER = WIN + WIDE + M4_SP_WIDE  # windows over neighbouring buses, which overlap in x: the cover
# between them wide metal (Magic's met4.5a flagged 0.6 um strips between such windows)

# --- The array: unit UNIT_NF fingers of UNIT_W / UNIT_NF, strips S D S D ... S ---
FW = UNIT_W // UNIT_NF
UW = UNIT_NF * UNIT_L + (UNIT_NF - 1) * STRIP_IN + 2 * STRIP_OUT  # unit width
PX = UW + DIFF_SP  # column pitch: the units' diffusions apart by difftap.3
STRIPS = []  # (x0, x1) of each strip from the unit's left edge
x = 0
for i in range(UNIT_NF + 1):
    w = STRIP_OUT if i in (0, UNIT_NF) else STRIP_IN
    STRIPS.append((x, x + w))
    x += w + UNIT_L
GATES = [(STRIPS[i][1], STRIPS[i + 1][0]) for i in range(UNIT_NF)]
SOURCES, DRAINS = range(0, UNIT_NF + 1, 2), range(1, UNIT_NF, 2)
assert UNIT_NF % 2 == 0  # sources at both ends
COLS_A, ROWS_A = 16, 8  # active units; a dummy column and row around them
COLS, ROWS = COLS_A + 2, ROWS_A + 2

# Inside a row (y from its base): n-tap strip on IN, VG strap, diffusion, tracks.
TAP_Y = (0, TAP_W)
STRAP_Y0 = max(TAP_W + POLY_TAP,  # poly.5
               TAP_W + PLICON_DIFF - POLY_ENC_LICON,  # licon.14: the strap's licons to the tap
               TAP_W + LI_SP - POLY_ENC_LICON,  # li.3 between the tap's li and the strap's li band
               TAP_W + M1_SP + M1_BAND // 2 - POLY_ENC_LICON - LICON // 2,  # m1.2 between the tap's and the strap's met1
               TAP_W - TAP_ENC_LICON + NPC_LICON + NPC_ENC - POLY_ENC_LICON)  # licon.4: the tap's licons to npc
STRAP_Y = (STRAP_Y0, STRAP_Y0 + BAR_H)
STRAP_LICON_Y = STRAP_Y0 + POLY_ENC_LICON  # lower edge of the strap's licons
DIFF_Y0 = up(max(STRAP_LICON_Y + LICON + PLICON_PDIFF,  # licon.9 + psdm.5a
                 STRAP_Y[1] + POLY_DIFF,  # poly.4
                 STRAP_Y0 + POLY_ENC_LICON + LICON // 2 + M1_BAND // 2 + M1_SP - M1_ENC_MCON))  # m1.2 to the strips' met1
DIFF_Y = (DIFF_Y0, DIFF_Y0 + FW)
POLY_TOP = DIFF_Y[1] + POLY_EXT  # poly.8
TRACK_NETS = ["IN", "J"] + [f"T{k}" for k in range(1, 13)] + ["TT"]  # track order above a row
TRACK0 = POLY_TOP + M2_SP  # lower edge of the first track
LAST_TRACK = TRACK0 + (len(TRACK_NETS) - 1) * TRACK_PITCH + TRACK_W // 2  # centre of the top track
SLOT = up(max(LAST_TRACK + TRACK_W // 2 + M2_SP - (TAP_W - TRACK_W) // 2,  # m2.2 to the next row's IN stub
              LAST_TRACK + VIA1 // 2 + VIA1_ENC + M1_SP))  # m1.2 from the strips' met1 to the next row's tap
assert SLOT - DIFF_Y[1] < LU_REACH  # LU.3: the row above's n-tap
XR = COLS * PX - DIFF_SP  # right edge of the last column's diffusion
TAP_X = (-(VIA1 + 2 * VIA1_ENC + DIFF_SP), XR + DIFF_SP)  # the tap strips reach past the diffusion to their via
STUB_X = TAP_X[0] + VIA1 // 2 + VIA1_ENC  # where IN's and VG's met1 rise to their met2 stub
TOP = ROWS * SLOT  # base of the last n-tap strip
WELL = (TAP_X[0] - NW_ENC, -NW_ENC, TAP_X[1] + NW_ENC, TOP + TAP_W + NW_ENC)  # the IN well (difftap.10)

# --- The groups (R28): the array as drawn, top row first; upper case level 1, lower case level 2 ---
# A..F = T1..T6 (32, 16, 8, 4, 2, 1 units), J the continuation; a..f = T7..T12, t the termination TT.
# The four single units are drawn as two halves (UNIT_NF / 2 fingers each, one drain strip a half)
# on a point-mirror pair of places, two singles of one level sharing each place: P = J's half and
# T6's half, Q its mirror (T6's, then J's); p = T12's and TT's, q its mirror. Every group, the
# singles too, then has its centroid at the array's centre, so no tap sees a linear gradient.
PLAN = ["AaaDaBBcAaAACAba",
        "BaaqbaAbAAbaQCdB",
        "bcCeAcdbBaaaEBAA",
        "aAADAbCaBABaAacb",
        "bcaAaBABaCbADAAa",
        "AABEaaaBbdcAeCcb",
        "BdCPabAAbAabpaaB",
        "abACAAaAcBBaDaaA"]
GROUPS = {"A": "T1", "B": "T2", "C": "T3", "D": "T4", "E": "T5", "J": "J",
          "a": "T7", "b": "T8", "c": "T9", "d": "T10", "e": "T11",
          "P": ("T6", "J"), "Q": ("J", "T6"), "p": ("T12", "TT"), "q": ("TT", "T12")}
UNITS = {"T1": 32, "T2": 16, "T3": 8, "T4": 4, "T5": 2, "T6": 1, "J": 1,
         "T7": 32, "T8": 16, "T9": 8, "T10": 4, "T11": 2, "T12": 1, "TT": 1}


def level(letter):
    return 1 if letter.isupper() else 2


def source(letter):
    return "IN" if level(letter) == 1 else "J"


def unit_centre(r, c):
    """Twice the centre of active unit (row r from the bottom, column c) from the array's centre, nm
    (doubled, so that every centre is an integer)."""
    return (2 * c - (COLS_A - 1)) * PX, (2 * r - (ROWS_A - 1)) * SLOT


def plan_at(r, c):
    return PLAN[ROWS_A - 1 - r][c]


def halves(letter):
    """The nets of a place, one a half unit (left, right): a whole unit is its net twice."""
    g = GROUPS[letter]
    return g if isinstance(g, tuple) else (g, g)


HALF_DX = UW // 2  # a half unit's centre from the unit's centre, doubled as unit_centre's (nm)


def check_plan():
    """Counts and centroids at the centre of every group, the singles' halves too (R28); returns each
    net's half units as (doubled x, doubled y) centres, two a unit."""
    assert len(PLAN) == ROWS_A and all(len(row) == COLS_A for row in PLAN)
    assert UNIT_NF % 4 == 0  # a half unit holds UNIT_NF / 2 fingers around whole drain strips
    places = {}
    for r in range(ROWS_A):
        for c in range(COLS_A):
            x, y = unit_centre(r, c)
            left, right = halves(plan_at(r, c))
            assert level(plan_at(r, c)) == level_of(left) == level_of(right), (r, c)
            places.setdefault(left, []).append((x - HALF_DX, y))
            places.setdefault(right, []).append((x + HALF_DX, y))
    for net, n in UNITS.items():
        assert len(places[net]) == 2 * n, (net, len(places[net]) / 2, n)
        sx, sy = sum(p[0] for p in places[net]), sum(p[1] for p in places[net])
        assert sx == 0 and sy == 0, (net, "centroid off the centre", sx / n / 4, sy / n / 4)
    return places


def level_of(net):
    return 1 if net in ("T1", "T2", "T3", "T4", "T5", "T6", "J") else 2


def gradient_figure(places):
    """Each tap's error for a linear V_T gradient of 1 mV/mm (along x, along y) and a bowl of 1 mV at
    the array's corner unit, from the drawn half-unit centres. A unit's current moves by -gm/ID * dV_T;
    gm/ID at 10 uA in: level 1 ~18 /V (156 nA a unit), level 2 ~21 /V (2.4 nA, n U_T ~ 47 mV), the
    figures of cells/splitter.spice. Tap k's share is its group's mean against its level's mean, and
    level 2's taps carry J's share too. (The sign-off's figure is layout/gradient.py's, from the GDS.)"""
    gmid = {1: 18.0, 2: 21.0}
    rmax2 = max(x * x + y * y for pts in places.values() for x, y in pts)
    fields = {"x": lambda x, y: x / 2 * 1e-6, "y": lambda x, y: y / 2 * 1e-6,  # mV at (x, y)/2 nm: 1 mV/mm
              "bowl": lambda x, y: (x * x + y * y) / rmax2}
    lev = {1: ["T1", "T2", "T3", "T4", "T5", "T6", "J"], 2: ["T7", "T8", "T9", "T10", "T11", "T12", "TT"]}
    out = {}
    for name, f in fields.items():
        mean = {net: sum(f(x, y) for x, y in pts) / len(pts) for net, pts in places.items()}
        lmean = {L: sum(mean[n] * UNITS[n] for n in nets) / 64 for L, nets in lev.items()}
        for k in range(1, 13):
            net, L = f"T{k}", 1 if k <= 6 else 2
            err = -gmid[L] * (mean[net] - lmean[L]) * 1e-3 * 100  # %
            if L == 2:
                err += -gmid[1] * (mean["J"] - lmean[1]) * 1e-3 * 100
            out.setdefault(net, {})[name] = err
    return out


bus_y = {}  # net -> y of each connection to its bus
BUS_NETS = ["IN", "VG", "J"] + [f"T{k}" for k in range(1, 13)] + ["TT"]
RING_GAP = up(max(NW_PTAP, M3_SP_WIDE + (PAD - TAP_W) // 2))  # p-tap ring to the IN well: difftap.11, and
# m3.3d from the ring's via pads to the fill block's edge at the well (Magic takes the block for wide metal)
RING_X0 = WELL[0] - RING_GAP - TAP_W  # left edge of the ring's tap
BUS_X = {net: RING_X0 - M1_SP - PAD - BUS_PITCH * (i + 1) for i, net in enumerate(BUS_NETS)}
XL = min(BUS_X.values()) - BUS_W  # left end of everything inside the guard ring


def to_bus(net, y, x_from):
    """A met2 line at y from the bus of net to x_from, and the via2 onto the bus."""
    box(M2, BUS_X[net] - PAD // 2, y - TRACK_W // 2, x_from, y + TRACK_W // 2)
    square(VIA2_L, BUS_X[net], y, VIA2)
    bus_y.setdefault(net, []).append(y)


def via_stack(x, y, top):
    """From met1 at (x, y) up to met2 (top=2), met3 (3) or met4 (4)."""
    square(VIA1_L, x, y, VIA1)
    square(M2, x, y, PAD)
    if top >= 3:
        square(VIA2_L, x, y, VIA2)
        square(M3, x, y, PAD)
    if top >= 4:
        square(VIA3_L, x, y, VIA3)


def tap_strip(x0, x1, y0, ntype, m1=True):
    """A tap strip [x0, x1] x [y0, y0 + TAP_W] with licons, li, and (m1) mcons and met1."""
    yc = y0 + TAP_W // 2
    box(TAP, x0, y0, x1, y0 + TAP_W)
    box(NSDM if ntype else PSDM, x0 - IMP_ENC, y0 - IMP_ENC, x1 + IMP_ENC, y0 + TAP_W + IMP_ENC)
    box(LI, x0, yc - LI_BAND // 2 - 0, x1, yc + LI_BAND // 2)
    cuts_x(LICON_L, yc, x0 + TAP_ENC_LICON, x1 - TAP_ENC_LICON, LICON, LICON_SP)
    if m1:
        cuts_x(MCON_L, yc, x0 + TAP_ENC_LICON, x1 - TAP_ENC_LICON, MCON, MCON_SP)
        box(M1, x0, y0, x1, y0 + TAP_W)


def pfet_unit(x0, y0, drain, src, track_y):
    """One array unit at (x0, y0): diffusion, fingers, contacts. drain: the nets of its left and right
    half (the drain strips of each half go to its net); None draws a dummy on IN."""
    box(DIFF, x0, y0 + DIFF_Y[0], x0 + UW, y0 + DIFF_Y[1])
    for g0, g1 in GATES:
        box(POLY, x0 + g0, y0 + STRAP_Y[0], x0 + g1, y0 + POLY_TOP)
    lc0, lc1 = y0 + DIFF_Y[0] + DIFF_ENC_LICON, y0 + DIFF_Y[1] - DIFF_ENC_LICON
    for i, (s0, s1) in enumerate(STRIPS):
        xc = x0 + (s0 + s1) // 2
        cuts_y(LICON_L, xc, lc0, lc1, LICON, LICON_SP)
        if drain is None:  # dummy: li from the diffusion down over the strap (poly licon) to the tap
            box(LI, xc - LI_W // 2, y0 + TAP_Y[0], xc + LI_W - LI_W // 2, lc1 + LI_ENC)
            box(LICON_L, xc - LICON // 2, y0 + STRAP_LICON_Y, xc + LICON - LICON // 2, y0 + STRAP_LICON_Y + LICON)
            continue
        box(LI, xc - LI_W // 2, lc0 - LI_ENC, xc + LI_W - LI_W // 2, lc1 + LI_ENC)
        cuts_y(MCON_L, xc, lc0, lc1, MCON, MCON_SP)
        ty = track_y[(drain[0] if i < UNIT_NF // 2 else drain[1]) if i in DRAINS else src]
        box(M1, xc - M1_STRIP // 2, lc0 - M1_ENC_MCON, xc + M1_STRIP // 2, ty + VIA1 // 2 + VIA1_ENC)
        square(VIA1_L, xc, ty, VIA1)


def array():
    for row in range(ROWS + 1):  # n-tap strips on IN, one under each row and one on top
        y0 = row * SLOT
        tap_strip(TAP_X[0], TAP_X[1], y0, True)
        square(VIA1_L, STUB_X, y0 + TAP_W // 2, VIA1)
        to_bus("IN", y0 + TAP_W // 2, STUB_X + VIA1 // 2 + VIA1_ENC)
    box(NWELL, *WELL)
    for row in range(ROWS):
        y0 = row * SLOT
        box(PSDM, -IMP_ENC, y0 + DIFF_Y[0] - IMP_ENC, XR + IMP_ENC, y0 + DIFF_Y[1] + IMP_ENC)
        box(NPC, -IMP_ENC, y0 + STRAP_LICON_Y - NPC_ENC, XR + IMP_ENC, y0 + STRAP_LICON_Y + LICON + NPC_ENC)
        r = row - 1
        if not 0 <= r < ROWS_A:  # dummy row: one strap on IN under all of it
            box(POLY, 0, y0 + STRAP_Y[0], XR, y0 + STRAP_Y[1])
            for col in range(COLS):
                pfet_unit(col * PX, y0, None, None, None)
            continue
        letters = [plan_at(r, c) for c in range(COLS_A)]
        nets = set(n for ch in letters for n in halves(ch)) | set(source(ch) for ch in letters)
        track_y = {}
        for k, net in enumerate(TRACK_NETS):
            if net not in nets:
                continue
            ty = y0 + TRACK0 + TRACK_PITCH * k + TRACK_W // 2
            track_y[net] = ty
            to_bus(net, ty, (COLS - 1) * PX - DIFF_SP)
        # gate strap of the active units (VG), and the dummies' own straps (IN) at both ends
        xa0, xa1 = PX, (COLS - 1) * PX - DIFF_SP
        box(POLY, xa0, y0 + STRAP_Y[0], xa1, y0 + STRAP_Y[1])
        box(LI, xa0, y0 + STRAP_LICON_Y, xa1, y0 + STRAP_LICON_Y + LI_BAND)
        for col in range(1, COLS - 1):
            for g0, g1 in GATES:
                xc = col * PX + (g0 + g1) // 2
                square(LICON_L, xc, y0 + STRAP_LICON_Y + LICON // 2, LICON)
                square(MCON_L, xc, y0 + STRAP_LICON_Y + LICON // 2, MCON)
        ym = y0 + STRAP_LICON_Y + LICON // 2
        box(M1, STUB_X - VIA1 // 2 - VIA1_ENC, ym - M1_BAND // 2, xa1, ym + M1_BAND // 2)
        square(VIA1_L, STUB_X, ym, VIA1)
        to_bus("VG", ym, STUB_X + VIA1 // 2 + VIA1_ENC)
        for col in (0, COLS - 1):
            box(POLY, col * PX, y0 + STRAP_Y[0], col * PX + UW, y0 + STRAP_Y[1])
            pfet_unit(col * PX, y0, None, None, None)
        for c, ch in enumerate(letters):
            pfet_unit((c + 1) * PX, y0, halves(ch), source(ch), track_y)


# --- Readouts (R29): nfet_01v8 units W RO_W x L RO_L with their copies, in common centroid ---
# Each group: its units left to right (A readout, B output cell's copy, C ramp's copy), and the
# fingers of a unit: RO_NF_SMALL (taps 1-6, TT) or RO_NF_LARGE (taps 7-12).
RO_GROUPS = {f"T{k}": ("PSABBASP", RO_NF_SMALL) for k in (1, 2, 4, 5, 6)}
RO_GROUPS["T3"] = ("PSCABBACSP", RO_NF_SMALL)
RO_GROUPS["TT"] = ("AA", RO_NF_SMALL)
# Taps 7-12: the readout A (one piece) in the centre, the output cell's eight B units next to it (the
# rated pair: their bowl term is the smallest a row of 17 pieces gives them), and the sink output's
# eight S units (issue 16: 8 I_k into a receiver of eight column units, cells/rx_sink.spice) outside
# them; the row reads the same both ways, so every device's centroid is the group's centre.
RO_GROUPS.update({f"T{k}": ("SSSSBBBBABBBBSSSS", RO_NF_LARGE) for k in range(7, 13)})
# One row a group of taps 7-12, that group on the array's vertical centre line (the A-S pair half a
# piece either side of it, so a bowl's pair term stays near zero), the groups of taps 1-6 and TT beside
# it (exact common centroid wherever they lie).
RO_ROWS = [["T7", "T1"], ["T8", "T2"], ["T9", "T3"], ["T10", "T4"], ["T11", "T5"], ["TT", "T12", "T6"]]  # from the array down
MIRROR_AS = str.maketrans("AS", "SA")


def ro_drain_net(tap, unit):
    """Drain net of a unit letter in tap's group: A the readout (diode, Tk), B the output cell's copy
    Ck, C the ramp's copy CR, S the sink output's copy CSk, P the source output's copy CPk."""
    if unit == "A":
        return tap
    return {"B": "C", "S": "CS", "P": "CP"}[unit] + tap[1:] if unit != "C" else "CR"


def ro_units(tap):
    """Units of each device of a group (cells/splitter.spice): the readout A, the output cell's copy
    B (eight units on taps 7-12), the ramp's copy C on tap 3, the sink output's copy S on every tap
    (eight units on taps 7-12, issue 16),
    the source output's copy P on taps 1-6; TT has its readout only."""
    if tap == "TT":
        return {"A": 1}
    k = int(tap[1:])
    return {"A": 1, "B": 8 if k >= 7 else 1, "C": 1 if k == 3 else 0, "S": 8 if k >= 7 else 1, "P": 1 if k <= 6 else 0}


def ro_pieces(tap):
    """Drain net of each piece of the group, left to right. A piece is two fingers around one drain
    strip, so a unit of nf fingers is nf/2 pieces; the pattern lists the pieces. The pattern reads
    the same both ways (taps 7-12: with A and S exchanged), so each device's centroid is the
    group's centre (common centroid; on taps 7-12 the A-S pair's)."""
    pattern, nf = RO_GROUPS[tap]
    assert nf % 2 == 0 and (pattern == pattern[::-1] or pattern == pattern[::-1].translate(MIRROR_AS))
    for dev, n in ro_units(tap).items():
        assert pattern.count(dev) == n * nf // 2, (tap, dev)
    return [ro_drain_net(tap, u) for u in pattern]


def ro_fingers_w(tap):
    return RO_W // RO_GROUPS[tap][1]


def ro_group_len(tap):
    n = 2 * len(ro_pieces(tap)) + 2  # fingers, with a dummy at each end
    return n * RO_L + (n - 1) * STRIP_IN + 2 * STRIP_OUT


RO_TAP_Y = (0, TAP_W)  # inside a readout row, from its base
RO_DIFF_Y0 = up(max(TAP_W + POLY_TAP + POLY_ENC_LICON + LICON + PLICON_DIFF,  # dummy gate pad (poly.5, licon.14)
                    TAP_W + PLICON_PDIFF + LICON + PLICON_DIFF,  # licon.9 + psdm.5a: the pad's licon to the p-tap
                    TAP_W - TAP_ENC_LICON + NPC_LICON + NPC_ENC + LICON + PLICON_DIFF))  # licon.4
RO_GROUP_SP = up(2 * IMP_ENC + NSDM_SP + PAD)  # between groups: nsdm.1 between their implants, and a VSS via stack
BAR_GAP = POLY_EXT + POLY_SP  # a dummy finger's end (poly.8) to the gate bar (poly.2)


def ro_row_nets(taps):
    nets = list(taps)
    for t in taps:
        nets += sorted(set(ro_pieces(t)) - {t}, key=lambda n: (n == "CR", n[:2] == "CP", n[:2] == "CS", n))
    return nets


def readout_group(x0, y0, tap, track_y):
    """One group at (x0, y0) (row base): diffusion, fingers, bar, dummies, contacts and risers."""
    fw = ro_fingers_w(tap)
    pieces = ro_pieces(tap)
    d0, d1 = y0 + RO_DIFF_Y0, y0 + RO_DIFF_Y0 + fw
    n = 2 * len(pieces) + 2
    length = ro_group_len(tap)
    box(DIFF, x0, d0, x0 + length, d1)
    box(NSDM, x0 - IMP_ENC, d0 - IMP_ENC, x0 + length + IMP_ENC, d1 + IMP_ENC)
    # strips: outer, then inner between fingers, then outer
    strips = []
    x = x0
    for i in range(n + 1):
        w = STRIP_OUT if i in (0, n) else STRIP_IN
        strips.append((x, x + w))
        x += w + RO_L
    assert strips[-1][1] == x0 + length
    # strip nets: 0 VSS, 1 VSS (dummy's inner), then per piece: D, VSS; the last two VSS
    nets = ["VSS", "VSS"]
    for p in pieces:
        nets += [p, "VSS"]
    nets.append("VSS")
    assert len(nets) == n + 1
    lc0, lc1 = d0 + DIFF_ENC_LICON, d1 - DIFF_ENC_LICON
    for (s0, s1), net in zip(strips, nets):
        xc = (s0 + s1) // 2
        cuts_y(LICON_L, xc, lc0, lc1, LICON, LICON_SP)
        if net == "VSS":  # source: li down to the p-tap strip
            box(LI, xc - LI_W // 2, y0 + RO_TAP_Y[0], xc + LI_W - LI_W // 2, lc1 + LI_ENC)
        else:
            box(LI, xc - LI_W // 2, lc0 - LI_ENC, xc + LI_W - LI_W // 2, lc1 + LI_ENC)
            cuts_y(MCON_L, xc, lc0, lc1, MCON, MCON_SP)
            ty = track_y[net]
            box(M1, xc - M1_STRIP // 2, lc0 - M1_ENC_MCON, xc + M1_STRIP // 2, ty + VIA1 // 2 + VIA1_ENC)
            square(VIA1_L, xc, ty, VIA1)
    gates = [(strips[i][1], strips[i + 1][0]) for i in range(n)]
    bar0 = d1 + BAR_GAP
    # active fingers: up to the gate bar; the bar joins them; contacts at each finger's centre
    for g0, g1 in gates[1:-1]:
        box(POLY, g0, d0 - POLY_EXT, g1, bar0 + BAR_H)
    box(POLY, gates[1][0], bar0, gates[-2][1], bar0 + BAR_H)
    box(NPC, gates[1][0], bar0 + POLY_ENC_LICON - NPC_ENC, gates[-2][1], bar0 + POLY_ENC_LICON + LICON + NPC_ENC)
    yb = bar0 + POLY_ENC_LICON + LICON // 2
    box(LI, gates[1][0], yb - LI_BAND // 2, gates[-2][1], yb + LI_BAND // 2)
    for g0, g1 in gates[1:-1]:
        xc = (g0 + g1) // 2
        square(LICON_L, xc, yb, LICON)
        square(MCON_L, xc, yb, MCON)
        box(M1, xc - M1_STRIP // 2, yb - MCON // 2 - M1_ENC_MCON, xc + M1_STRIP // 2, track_y[tap] + VIA1 // 2 + VIA1_ENC)
        square(VIA1_L, xc, track_y[tap], VIA1)
    # dummy fingers: gate down to a poly licon, li to the p-tap strip (VSS)
    yp = d0 - PLICON_DIFF - LICON  # lower edge of the pad's licon (licon.14)
    for g0, g1 in (gates[0], gates[-1]):
        box(POLY, g0, yp - POLY_ENC_LICON, g1, d1 + POLY_EXT)
        xc = (g0 + g1) // 2
        box(LICON_L, xc - LICON // 2, yp, xc + LICON - LICON // 2, yp + LICON)
        box(NPC, xc - LICON // 2 - NPC_ENC, yp - NPC_ENC, xc + LICON - LICON // 2 + NPC_ENC, yp + LICON + NPC_ENC)
        box(LI, xc - LI_W // 2, y0 + RO_TAP_Y[0], xc + LI_W - LI_W // 2, yp + LICON + LI_ENC)
    return bar0 + BAR_H


def ro_row_height(taps):
    fw = max(ro_fingers_w(t) for t in taps)
    n_tracks = len(ro_row_nets(taps))
    track0 = RO_DIFF_Y0 + fw + BAR_GAP + BAR_H + M2_SP
    h = up(track0 + n_tracks * TRACK_PITCH + PAD)
    assert (h - TAP_W) // 2 < LU_REACH  # LU.2: every point of the diffusion near the p-tap strip below or above
    return h, track0


def readouts():
    """Rows of readout groups under the array (from the p-tap ring down), each group of taps 7-12
    on the array's vertical centre line; returns the lowest y drawn and the C pads' right edge."""
    xc = XR // 2
    y_top = RING_Y0 - RING_GAP  # below the ring's lower side
    y = y_top
    c_pads = []
    c_pads_rows = []
    xr_max = 0
    for taps in RO_ROWS:
        h, track0 = ro_row_height(taps)
        y0 = y - h
        total = sum(ro_group_len(t) for t in taps) + RO_GROUP_SP * (len(taps) - 1)
        # the row's group of taps 7-12 centred on the array's vertical centre line, the others beside it
        mid = [i for i, t in enumerate(taps) if RO_GROUPS[t][1] == RO_NF_LARGE]
        assert len(mid) == 1, taps
        x = up(xc - ro_group_len(taps[mid[0]]) // 2) - sum(ro_group_len(t) + RO_GROUP_SP for t in taps[:mid[0]])
        assert x >= RING_X0, taps  # right of the buses
        starts = []
        for t in taps:
            starts.append(x)
            x += ro_group_len(t) + RO_GROUP_SP
        x_end = starts[-1] + ro_group_len(taps[-1])
        xr_max = max(xr_max, x_end)
        nets = ro_row_nets(taps)
        track_y = {net: y0 + track0 + TRACK_PITCH * k + TRACK_W // 2 for k, net in enumerate(nets)}
        tap_strip(XL + BUS_W, x_end + PAD, y0, False)
        for t, x0 in zip(taps, starts):
            readout_group(x0, y0, t, track_y)
        # tracks: Tk left to its bus (from the group's right end), copies right to their pads
        for t, x0 in zip(taps, starts):
            to_bus(t, track_y[t], x0 + ro_group_len(t))
            for net in sorted(set(ro_pieces(t)) - {t}):
                c_pads.append((len(c_pads_rows), net, track_y[net], x0))
        # VSS: the p-tap strip up to the cover between the groups and at the row's ends
        for xs in [starts[0] - RO_GROUP_SP // 2] + [s - RO_GROUP_SP // 2 for s in starts[1:]] + [x_end + PAD // 2]:
            via_stack(xs, y0 + TAP_W // 2, 4)
        if y == y_top and x_end + PAD > RING[2]:
            # the first row reaches past the p-tap ring: its strip under the ring goes on (LU.2)
            tap_strip(RING[2], x_end + PAD, RING_Y0, False)
        c_pads_rows.append(taps)
        y = y0
    return y, xr_max, c_pads


def c_ports(c_pads, x_from):
    """Each copy's drain: its track right to a met3 pad under a window in the cover; the windows of
    one row's tracks side by side in x (they are one track pitch apart in y)."""
    windows = []
    xmax = x_from
    for row in sorted(set(p[0] for p in c_pads)):
        items = sorted((ty, net, x0) for r, net, ty, x0 in c_pads if r == row)
        for i, (ty, net, x0) in enumerate(items):
            xp = x_from + WIN_PITCH // 2 + i * WIN_PITCH
            box(M2, x0, ty - TRACK_W // 2, xp + PAD // 2, ty + TRACK_W // 2)
            square(VIA2_L, xp, ty, VIA2)
            square(M3, xp, ty, PAD)
            label(M3, net, xp, ty)
            windows.append((xp, ty))
            xmax = max(xmax, xp + WIN_PITCH // 2)
    return windows, xmax


RING_Y0 = WELL[1] - RING_GAP - TAP_W  # lower edge of the p-tap ring's tap
RING = (RING_X0, RING_Y0, WELL[2] + RING_GAP + TAP_W, WELL[3] + RING_GAP + TAP_W)  # outer edges


def ptap_ring():
    """p-tap ring on VSS around the IN well (R30), met1 all round, strapped to the cover."""
    x0, y0, x1, y1 = RING
    tap_strip(x0, x1, y0, False)
    tap_strip(x0, x1, y1 - TAP_W, False)
    for xs in (x0, x1 - TAP_W):  # the sides: vertical strips
        box(TAP, xs, y0, xs + TAP_W, y1)
        box(PSDM, xs - IMP_ENC, y0 - IMP_ENC, xs + TAP_W + IMP_ENC, y1 + IMP_ENC)
        box(LI, xs + TAP_W // 2 - LI_BAND // 2, y0, xs + TAP_W // 2 + LI_BAND // 2, y1)
        cuts_y(LICON_L, xs + TAP_W // 2, y0 + TAP_W + MCON_SP, y1 - TAP_W - MCON_SP, LICON, LICON_SP)
        cuts_y(MCON_L, xs + TAP_W // 2, y0 + TAP_W + MCON_SP, y1 - TAP_W - MCON_SP, MCON, MCON_SP)
        box(M1, xs, y0, xs + TAP_W, y1)
    label(M1, "VSS", x0 + TAP_W // 2, (y0 + y1) // 2)
    # straps: along the top and bottom every other column, on the sides in each row's quiet band
    # (between the IN and VG stubs and the tracks, which cross the left side in met2)
    for c in range(0, COLS + 1, 2):
        for yy in (y0 + TAP_W // 2, y1 - TAP_W // 2):
            via_stack(c * PX - DIFF_SP // 2, yy, 4)
    for row in range(ROWS):
        yy = row * SLOT + (DIFF_Y[0] + DIFF_Y[1]) // 2
        for xs in (x0, x1 - TAP_W):
            via_stack(xs + TAP_W // 2, yy, 4)


def buses(windows_y):
    for net, ys in bus_y.items():
        x = BUS_X[net]
        lo, hi = min(ys), max(ys)
        if net in windows_y:
            lo, hi = min(lo, windows_y[net]), max(hi, windows_y[net])
        box(M3, x - BUS_W // 2, lo - PAD // 2, x + BUS_W // 2, hi + PAD // 2)
        label(M3, net, x, windows_y.get(net, lo))


def guard_and_cover(inner, windows):
    """n-well guard ring on VDD around inner (x0, y0, x1, y1), the met4 cover on VSS inside it with
    its windows, and the fill-blocking layers over the same area."""
    gap = NW_SP
    w = up(max(NW_W, TAP_W + 2 * NW_ENC))
    gi = (inner[0] - gap, inner[1] - gap, inner[2] + gap, inner[3] + gap)  # inner edge of the ring's well
    go = (gi[0] - w, gi[1] - w, gi[2] + w, gi[3] + w)
    for a, b in ((gi, go),):
        box(NWELL, b[0], b[1], b[2], a[1])
        box(NWELL, b[0], a[3], b[2], b[3])
        box(NWELL, b[0], a[1], a[0], a[3])
        box(NWELL, a[2], a[1], b[2], a[3])
    t0 = (gi[0] - NW_ENC - TAP_W, gi[1] - NW_ENC - TAP_W, gi[2] + NW_ENC, gi[3] + NW_ENC)  # tap strips' lower-left
    tap_strip(t0[0], t0[2] + TAP_W, t0[1], True)
    tap_strip(t0[0], t0[2] + TAP_W, t0[3], True)
    for xs in (t0[0], t0[2]):
        box(TAP, xs, t0[1], xs + TAP_W, t0[3] + TAP_W)
        box(NSDM, xs - IMP_ENC, t0[1] - IMP_ENC, xs + TAP_W + IMP_ENC, t0[3] + TAP_W + IMP_ENC)
        box(LI, xs + TAP_W // 2 - LI_BAND // 2, t0[1], xs + TAP_W // 2 + LI_BAND // 2, t0[3] + TAP_W)
        cuts_y(LICON_L, xs + TAP_W // 2, t0[1] + TAP_W + MCON_SP, t0[3] - MCON_SP, LICON, LICON_SP)
        cuts_y(MCON_L, xs + TAP_W // 2, t0[1] + TAP_W + MCON_SP, t0[3] - MCON_SP, MCON, MCON_SP)
        box(M1, xs, t0[1], xs + TAP_W, t0[3] + TAP_W)
    label(M1, "VDD", t0[0] + TAP_W // 2, (t0[1] + t0[3]) // 2)
    cov = (gi[0], gi[1], gi[2], gi[3])
    # the cover as rectangles in horizontal bands between the windows' edges (no polygon with holes)
    wins = [(xw - WIN // 2, yw - WIN // 2, xw + WIN // 2, yw + WIN // 2) for xw, yw in windows]
    ys = sorted(set([cov[1], cov[3]] + [w[1] for w in wins] + [w[3] for w in wins]))
    for ya, yb in zip(ys, ys[1:]):
        cuts = sorted((w[0], w[2]) for w in wins if w[1] <= ya and w[3] >= yb)
        x = cov[0]
        for c0, c1 in cuts + [(cov[2], cov[2])]:
            if c0 > x:
                box(M4, x, ya, c0, yb)
            x = max(x, c1)
    return go


def fill_block(areas):
    """The kit's metal fill-blocking layers over the array and the readouts (not over the buses and
    windows: Magic reads them as obstructions, which met4's windows must not hold)."""
    for layer in FILL_BLOCK:
        for a in areas:
            box(layer, *a)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: python3 layout/splitter.py OUT.gds")
    places = check_plan()
    array()
    ptap_ring()
    y_low, xr_ro, c_pads = readouts()
    x_pads = max(xr_ro, RING[2]) + PAD
    win_c, x_right = c_ports(c_pads, x_pads)
    # windows over the buses of the ports, staggered in y along the top of the array
    windows_y = {}
    win_bus = []
    ports = ["IN", "VG"] + [f"T{k}" for k in range(1, 13)]
    for i, net in enumerate(ports):
        yw = TOP - SLOT - i * WIN_STAGGER
        windows_y[net] = yw
        win_bus.append((BUS_X[net], yw))
    buses(windows_y)
    inner = (XL, y_low, x_right, RING[3])
    guard_and_cover(inner, win_bus + win_c)
    fill_block([WELL, (WELL[0], y_low, WELL[2], RING[1])])
    lib = gdstk.Library("splitter", unit=1e-6, precision=1e-9)
    lib.add(cell)
    os.makedirs(os.path.dirname(sys.argv[1]) or ".", exist_ok=True)
    lib.write_gds(sys.argv[1])
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{sys.argv[1]}: {x1 - x0:.2f} x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um^2, {len(cell.polygons)} shapes")
    for net in ("J", "T6", "T12", "TT"):
        (ax, ay), (bx, by) = places[net]
        print(f"{net}: halves at ({ax / 2000:+.2f}, {ay / 2000:+.2f}) and ({bx / 2000:+.2f}, {by / 2000:+.2f}) um from the "
              f"array's centre, {math.hypot(ax, ay) / 2000:.1f} um out")
    fig = gradient_figure(places)
    print("tap error, % per 1 mV/mm along x, along y, per 1 mV bowl (drawn unit centres):")
    for k in range(1, 13):
        f = fig[f"T{k}"]
        print(f"  T{k:<3d} {f['x']:+.3f} {f['y']:+.3f} {f['bowl']:+.3f}")


if __name__ == "__main__":
    main()

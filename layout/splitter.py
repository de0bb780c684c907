#!/usr/bin/env python3
"""Layout of the splitter core (cells/splitter.spice), SKY130A, drawn with gdstk.

    python3 layout/splitter.py build/gds/splitter.gds

What is drawn (architecture.md, "Logic, model, layout"; design-review R19):
- The 128 pfet_01v8 units (W 40 x L 4) as an array of 8 rows x 16 columns in one n-well tied to IN.
  A unit is four fingers of W 10 x L 4, source-drain-source-drain-source, so its two drain strips are
  inner ones (half the drain junction of a lone device; tap 12's leakage at ff, 70 C).
- Level 1 on the middle array rows 2..5 and level 2 on rows 0, 1, 6, 7: both levels are centred on
  the array's centre, and level 1's single units (T6 and the continuation J, whose error every tap of
  level 2 shares) sit next to each other at the centre. Within a level, each group sits on point-symmetric pairs of places (row r, column c) and
  (mirror row, 15 - c), so every group of 2 or more units has its centroid at the centre; the single
  units T6 and J (T12 and TT on level 2) share the central pair. Groups are interleaved along each row.
- A ring of dummy units (a dummy row above and below, a dummy column at each end of every row) with
  gate, source and drain on IN: off, and dropped by LVS as shorted.
- An n-tap strip on IN under every row (every p-diffusion within 10 um of a tap contact; LU.3 asks 15).
- VG: a poly strap under each row joins the gates, with a met1 line on it.
- Each row's drains and sources rise in met1 strips to a channel of 8 met2 tracks above the row; the
  tracks run left to one vertical met3 bus a net (IN, VG, J, T1..T12, TT), where the ports are labelled.
- The 13 diode-connected nfet_01v8 readouts (one finger W 30 x L 6 each, as the schematic) in a row
  under the array, fed from the buses by a channel of 13 met2 tracks, between p-tap strips on VSS.
- A met4 cover on VSS over the whole core; an n-well guard ring with n-tap on VDD around it, 3 um or
  more from the IN well (nwell spacing 1.27 um).
Coordinates are integer nanometres; every edge lies on the 5 nm grid.
"""
import os
import sys

import gdstk

# sky130 GDS layers (layer, datatype)
NWELL, DIFF, TAP, POLY, LICON, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
LI, MCON, M1, VIA1, M2, VIA2, M3, VIA3, M4 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
NSDM, PSDM = (93, 44), (94, 20)
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}

cell = gdstk.Cell("splitter")


def box(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))


def cut(layer, xc, yc, size):
    box(layer, xc - size // 2, yc - size // 2, xc + size // 2 + size % 2, yc + size // 2 + size % 2)


def cuts_y(layer, xc, y0, y1, size=170, pitch=500):
    """A column of cuts centred on xc, first at y0 (lower edge), none past y1 (upper edge)."""
    y = y0
    while y + size <= y1:
        box(layer, xc - size // 2, y, xc - size // 2 + size, y + size)
        y += pitch


def cuts_x(layer, yc, x0, x1, size=170, pitch=500):
    x = x0
    while x + size <= x1:
        box(layer, x, yc - size // 2, x + size, yc - size // 2 + size)
        x += pitch


def label(layer, text, x, y):
    cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


# --- Unit: four fingers W 10 x L 4; strips S D S D S (x from the unit's left edge) ---
LG, WF = 4000, 10000
STRIPS = [(0, 300), (4300, 4660), (8660, 9020), (13020, 13380), (17380, 17680)]  # diffusion strips
GATES = [(300, 4300), (4660, 8660), (9020, 13020), (13380, 17380)]
SOURCES, DRAINS = (0, 2, 4), (1, 3)
UW, PX = 17680, 18500  # unit width, column pitch
COLS, ROWS = 18, 10  # with the dummy ring: columns 0 and 17, rows 0 and 9 are dummies
SLOT = 20000  # row pitch; inside a row (y from its base):
TAP_Y = (0, 500)  # n-tap strip on IN
STRAP_Y = (1200, 1800)  # poly gate strap (VG, or IN on dummies)
DIFF_Y = (2400, 12400)  # finger width W 10
POLY_TOP = 12700
TRACK0, TRACK_PITCH, TRACK_W = 13200, 800, 400  # 8 met2 tracks above the row
XR = COLS * PX - (PX - UW)  # right edge of the last column's diffusion
TAP_X = (-600, XR + 600)
TOP = ROWS * SLOT  # base of the last n-tap strip

# Buses: one met3 line a net, left of the array.
BUS_NETS = ["IN", "VG", "J"] + [f"T{k}" for k in range(1, 13)] + ["TT"]
BUS_X = {net: -3000 - 1000 * i for i, net in enumerate(BUS_NETS)}
XL = min(BUS_X.values()) - 500  # left end of the rows' met1 lines and met2 tracks
bus_y = {net: [] for net in BUS_NETS}  # y of each connection to a bus

# --- Groups in common centroid (architecture.md) ---
# Half a level: its outer row and its inner row; the other half is the point mirror (row, 15 - c).
# a..g = 32, 16, 8, 4, 2, 1 units and the continuation: 8+4+2+2 and 8+4+2+1+1 places.
OUTER = "abacabaddabacaba"
INNER = "abacabaefabacaba"  # e: the pair of 2; f: the single unit, whose mirror place is the continuation
LEVELS = {1: (["T1", "T2", "T3", "T4", "T5", "T6"], "J", "IN"), 2: (["T7", "T8", "T9", "T10", "T11", "T12"], "TT", "J")}
# array row -> (level, half-row pattern, mirrored)
ARRAY_ROWS = {2: (1, OUTER, False), 3: (1, INNER, False), 4: (1, INNER, True), 5: (1, OUTER, True),
              0: (2, OUTER, False), 1: (2, INNER, False), 6: (2, INNER, True), 7: (2, OUTER, True)}


def drain_net(level, pattern, mirrored, col):
    taps, cont, _ = LEVELS[level]
    letter = pattern[15 - col] if mirrored else pattern[col]
    if letter == "f" and mirrored:
        return cont
    return taps["abcdef".index(letter)]


def tracks(level):
    """Track nets from the row upward: the level's source, its six taps, its continuation."""
    taps, cont, source = LEVELS[level]
    return [source] + taps + [cont]


def unit(x0, y0, drain, source, track_y):
    """One unit at (x0, y0): diffusion, fingers, contacts. drain None draws a dummy tied to IN."""
    box(DIFF, x0, y0 + DIFF_Y[0], x0 + UW, y0 + DIFF_Y[1])
    for g0, g1 in GATES:
        box(POLY, x0 + g0, y0 + STRAP_Y[0], x0 + g1, y0 + POLY_TOP)
    for i, (s0, s1) in enumerate(STRIPS):
        xc = x0 + (s0 + s1) // 2
        cuts_y(LICON, xc, y0 + DIFF_Y[0] + 60, y0 + DIFF_Y[1] - 60)
        if drain is None:  # dummy: li1 from the diffusion down over the strap (poly contact) to the tap
            box(LI, xc - 85, y0 + TAP_Y[0], xc + 85, y0 + DIFF_Y[1] + 20)
            cut(LICON, xc, y0 + 1500, 170)
            continue
        box(LI, xc - 85, y0 + DIFF_Y[0] - 20, xc + 85, y0 + DIFF_Y[1] + 20)
        cuts_y(MCON, xc, y0 + DIFF_Y[0] + 60, y0 + DIFF_Y[1] - 60)
        ty = track_y[drain if i in DRAINS else source]
        box(M1, xc - 200, y0 + DIFF_Y[0] - 80, xc + 200, ty + TRACK_W // 2)
        cut(VIA1, xc, ty, 150)


def via_stack(x, y, top):
    """From a met1 line at (x, y) up to met2 (top=2), met3 (3) or met4 (4)."""
    cut(VIA1, x, y, 150)
    box(M2, x - 250, y - 250, x + 250, y + 250)
    if top >= 3:
        cut(VIA2, x, y, 200)
        box(M3, x - 250, y - 250, x + 250, y + 250)
    if top >= 4:
        cut(VIA3, x, y, 200)


def array():
    for row in range(ROWS + 1):  # n-tap strips on IN, one under each row and one on top
        y0 = row * SLOT
        box(TAP, TAP_X[0], y0 + TAP_Y[0], TAP_X[1], y0 + TAP_Y[1])
        box(NSDM, TAP_X[0] - 125, y0 + TAP_Y[0] - 125, TAP_X[1] + 125, y0 + TAP_Y[1] + 125)
        box(LI, TAP_X[0], y0 + TAP_Y[0], TAP_X[1], y0 + TAP_Y[1])
        cuts_x(LICON, y0 + 250, TAP_X[0] + 165, TAP_X[1] - 165)
        cuts_x(MCON, y0 + 250, TAP_X[0] + 165, TAP_X[1] - 165)
        box(M1, XL, y0 + TAP_Y[0], TAP_X[1], y0 + TAP_Y[1])
        via_stack(BUS_X["IN"], y0 + 250, 3)
        bus_y["IN"].append(y0 + 250)
    box(NWELL, -1000, -300, XR + 1000, TOP + 800)
    for row in range(ROWS):
        y0 = row * SLOT
        box(PSDM, -125, y0 + DIFF_Y[0] - 125, XR + 125, y0 + DIFF_Y[1] + 125)
        box(NPC, -200, y0 + STRAP_Y[0] - 100, XR + 200, y0 + STRAP_Y[1] + 100)
        arow = row - 1
        if arow not in ARRAY_ROWS:  # dummy row: one strap on IN under all of it
            box(POLY, -100, y0 + STRAP_Y[0], XR + 100, y0 + STRAP_Y[1])
            for col in range(COLS):
                unit(col * PX, y0, None, None, None)
            continue
        level, pattern, mirrored = ARRAY_ROWS[arow]
        track_y = {}
        for k, net in enumerate(tracks(level)):
            ty = y0 + TRACK0 + TRACK_PITCH * k + TRACK_W // 2
            track_y[net] = ty
            box(M2, XL, ty - TRACK_W // 2, (COLS - 1) * PX - (PX - UW), ty + TRACK_W // 2)
            cut(VIA2, BUS_X[net], ty, 200)
            bus_y[net].append(ty)
        # gate strap of the active units (VG), and the dummies' own straps (IN) at both ends
        xa0, xa1 = PX, (COLS - 2) * PX + UW
        box(POLY, xa0, y0 + STRAP_Y[0], xa1, y0 + STRAP_Y[1])
        box(LI, xa0, y0 + STRAP_Y[0] + 50, xa1, y0 + STRAP_Y[1] - 50)
        for col in range(1, COLS - 1):
            for g0, g1 in GATES:
                cut(LICON, col * PX + (g0 + g1) // 2, y0 + 1500, 170)
                cut(MCON, col * PX + (g0 + g1) // 2, y0 + 1500, 170)
        box(M1, XL, y0 + STRAP_Y[0], xa1, y0 + STRAP_Y[1])
        via_stack(BUS_X["VG"], y0 + 1500, 3)
        bus_y["VG"].append(y0 + 1500)
        for col in (0, COLS - 1):
            box(POLY, col * PX - 100, y0 + STRAP_Y[0], col * PX + UW + 100, y0 + STRAP_Y[1])
            unit(col * PX, y0, None, None, None)
        for col in range(16):
            unit((col + 1) * PX, y0, drain_net(level, pattern, mirrored, col), tracks(level)[0], track_y)


# --- Readouts: nfet_01v8 W 30 x L 6, one finger, source strip left, drain strip right ---
RO_NETS = [f"T{k}" for k in range(1, 13)] + ["TT"]
RO_X0, RO_PX = 1500, 9100
RO_DIFF = (-45000, -15000)
RO_TRACK0 = -3200  # readout channel: track r centred at RO_TRACK0 - 800 r
PTAP_Y = (-46500, -46000)


def readouts():
    xr = RO_X0 + RO_PX * len(RO_NETS)  # right edge of the last p-tap strip region
    for j in range(len(RO_NETS) + 1):  # vertical p-tap strips between the readouts (LU.2)
        x = RO_X0 - 1500 + RO_PX * j
        box(TAP, x, PTAP_Y[0], x + 500, RO_DIFF[1])
        box(PSDM, x - 125, PTAP_Y[0] - 125, x + 625, RO_DIFF[1] + 125)
        box(LI, x, PTAP_Y[0], x + 500, RO_DIFF[1])
        cuts_y(LICON, x + 250, PTAP_Y[1] + 165, RO_DIFF[1] - 165)
    # bottom p-tap strip on VSS across the whole core, with its met1 line
    box(TAP, XL, PTAP_Y[0], TAP_X[1], PTAP_Y[1])
    box(PSDM, XL - 125, PTAP_Y[0] - 125, TAP_X[1] + 125, PTAP_Y[1] + 125)
    box(LI, XL, PTAP_Y[0], TAP_X[1], PTAP_Y[1])
    cuts_x(LICON, -46250, XL + 165, TAP_X[1] - 165)
    cuts_x(MCON, -46250, XL + 165, TAP_X[1] - 165)
    box(M1, XL, PTAP_Y[0], TAP_X[1], PTAP_Y[1])
    for x in range(XL + 1500, TAP_X[1] - 1000, 20000):  # VSS up to the met4 cover
        via_stack(x, -46250, 4)
        box(M3, x - 250, -46500, x + 250, -46000)
    label(M1, "VSS", XL + 800, -46250)
    for r, net in enumerate(RO_NETS):
        x0 = RO_X0 + RO_PX * r
        box(DIFF, x0, RO_DIFF[0], x0 + 6600, RO_DIFF[1])
        box(NSDM, x0 - 125, RO_DIFF[0] - 125, x0 + 6725, RO_DIFF[1] + 125)
        box(POLY, x0 + 300, RO_DIFF[0] - 300, x0 + 6300, RO_DIFF[1] + 1400)
        # source strip: li1 down to the p-tap strip
        cuts_y(LICON, x0 + 150, RO_DIFF[0] + 60, RO_DIFF[1] - 60)
        box(LI, x0 + 65, PTAP_Y[0], x0 + 235, RO_DIFF[1] + 20)
        # drain strip: li1 up to the gate contact (diode), met1 up to the net's track
        cuts_y(LICON, x0 + 6450, RO_DIFF[0] + 60, RO_DIFF[1] - 60)
        cuts_y(MCON, x0 + 6450, RO_DIFF[0] + 60, RO_DIFF[1] - 60)
        box(LI, x0 + 6365, RO_DIFF[0] - 20, x0 + 6535, RO_DIFF[1] + 950)
        box(LI, x0 + 5920, RO_DIFF[1] + 620, x0 + 6535, RO_DIFF[1] + 950)
        box(LICON, x0 + 6000, RO_DIFF[1] + 700, x0 + 6170, RO_DIFF[1] + 870)
        box(NPC, x0 + 5900, RO_DIFF[1] + 600, x0 + 6270, RO_DIFF[1] + 970)
        ty = RO_TRACK0 - 800 * r
        box(M1, x0 + 6250, RO_DIFF[0] - 80, x0 + 6650, ty + 200)
        cut(VIA1, x0 + 6450, ty, 150)
        box(M2, BUS_X[net] - 250, ty - 200, x0 + 6650, ty + 200)
        cut(VIA2, BUS_X[net], ty, 200)
        bus_y[net].append(ty)


def buses():
    for net, ys in bus_y.items():
        x = BUS_X[net]
        box(M3, x - 250, min(ys) - 300, x + 250, max(ys) + 300)
        label(M3, net, x, min(ys))


def guard_and_cover():
    """n-well guard ring on VDD and the met4 cover on VSS."""
    ring_in = (XL - 4000, PTAP_Y[0] - 4000, TAP_X[1] + 4000, TOP + 4000)  # inner edge of the ring's well
    w = 1500
    out = (ring_in[0] - w, ring_in[1] - w, ring_in[2] + w, ring_in[3] + w)
    mid = [(ring_in[i] - 500 if i < 2 else ring_in[i] + 500) for i in range(4)]  # inner edge of its tap
    for layer, a, b in ((NWELL, ring_in, out), (TAP, mid, [m - 500 if i < 2 else m + 500 for i, m in enumerate(mid)]),
                        (LI, mid, [m - 500 if i < 2 else m + 500 for i, m in enumerate(mid)]),
                        (M1, mid, [m - 500 if i < 2 else m + 500 for i, m in enumerate(mid)]),
                        (NSDM, [m + 125 if i < 2 else m - 125 for i, m in enumerate(mid)],
                         [m - 625 if i < 2 else m + 625 for i, m in enumerate(mid)])):
        box(layer, b[0], b[1], b[2], a[1])  # bottom
        box(layer, b[0], a[3], b[2], b[3])  # top
        box(layer, b[0], a[1], a[0], a[3])  # left
        box(layer, a[2], a[1], b[2], a[3])  # right
    tap_y = mid[1] - 250
    tap_x = mid[0] - 250
    cuts_x(LICON, tap_y, mid[0] + 200, mid[2] - 200)
    cuts_x(MCON, tap_y, mid[0] + 200, mid[2] - 200)
    cuts_x(LICON, mid[3] + 250, mid[0] + 200, mid[2] - 200)
    cuts_x(MCON, mid[3] + 250, mid[0] + 200, mid[2] - 200)
    cuts_y(LICON, tap_x, mid[1] + 200, mid[3] - 200)
    cuts_y(MCON, tap_x, mid[1] + 200, mid[3] - 200)
    cuts_y(LICON, mid[2] + 250, mid[1] + 200, mid[3] - 200)
    cuts_y(MCON, mid[2] + 250, mid[1] + 200, mid[3] - 200)
    label(M1, "VDD", tap_x, (mid[1] + mid[3]) // 2)
    box(M4, out[0], out[1], out[2], out[3])


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: python3 layout/splitter.py OUT.gds")
    array()
    readouts()
    buses()
    guard_and_cover()
    lib = gdstk.Library("splitter", unit=1e-6, precision=1e-9)
    lib.add(cell)
    os.makedirs(os.path.dirname(sys.argv[1]) or ".", exist_ok=True)
    lib.write_gds(sys.argv[1])
    x0, y0 = cell.bounding_box()[0]
    x1, y1 = cell.bounding_box()[1]
    print(f"{sys.argv[1]}: {x1 - x0:.2f} x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um^2, {len(cell.polygons)} shapes")


if __name__ == "__main__":
    main()

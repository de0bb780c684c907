#!/usr/bin/env python3
"""Layout of the three output cells (cells/outcell*.spice), SKY130A, drawn with gdstk.

    python3 layout/outcells.py OUTDIR      writes OUTDIR/outcell.gds, outcell_mid.gds, outcell_low.gds

One table (SIZES) gives each device's type, unit W and L, fingers a unit, units and nets; every other
number is derived from it and from the kit's rules, named beside each constant (sky130 periphery rules,
the KLayout deck's names). What is drawn in each cell, bottom to top:
- a p-tap strip on VSS with its met1 rail (nfet bulks; latch-up: every n-diffusion within 15 um of a
  tap contact, LU.2);
- the nfet row: each device's fingers side by side, gates joined by a poly strap on the rail side and
  contacted at the device's left end; sources on VSS drop in met1 straight to the rail;
- a channel of met2 tracks, one a signal net; every other source, drain and gate rises (or falls) in
  met1 to its net's track. The ports PD, T, C and OUT are labelled on their tracks;
- the pfet row, the nfet row mirrored, in one n-well on VDD, with its n-tap strip and met1 rail on VDD
  at the top (LU.3); a finger too tall for the rail's reach (outcell's W 40 output device) gets an
  n-tap strip beside it. A device of several units (outcell_low's XMO) has a dummy finger at each end
  (gate, source and drain on VDD), so that its end units see the same neighbours as the inner ones;
- the bypass MIM XCB (cap_mim_m3_1): met3 bottom plate on VDD, tied to the VDD rail by via stacks,
  capm top plate on OUT through via3 and met4, which comes down to OUT's track through a via stack at
  the channel's right end. It sits beside or above the rows (whichever gives the smaller cell), never
  over them: its VDD plate over T (14 Mohm at tap 12) would couple supply ripple into the readout node.
The devices' source and drain strips are 0.29 um long (a licon, 0.055 um to each gate), so a strip's
junction is W x 0.29 um; the script prints every device's AS, AD, PS and PD for the schematics.
Coordinates are integer nanometres; every edge lies on the 5 nm grid.
"""
import os
import sys

import gdstk

# sky130 GDS layers (layer, datatype)
NWELL, DIFF, TAP, POLY, LICON, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
LI, MCON, M1, VIA1, M2, VIA2, M3, VIA3, M4 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
NSDM, PSDM, LVTN, CAPM = (93, 44), (94, 20), (125, 44), (89, 44)
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}

# --- The table: every device of the three schematics. type n/nl = nfet_01v8(_lvt), p/pl = pfet_01v8(_lvt);
# W and L of one unit in um; nf fingers a unit, each W/nf wide; units in parallel; nets D G S. XCB is
# the MIM's side in um. This kit's models are binned by the finger's width (docs/failures.md, issue 11):
# every finger stays in its schematic device's bin (check_bins), and the output device XMO is drawn
# in single fingers of the column reference device's own W (benches/loads.sp), so that a column, one
# such finger, copies it. A finger too tall for the rail's tap (latch-up) gets a tap beside it.
SIZES = {
    "outcell": {"XCB": 31.47, "devices": [
        # name   type  W      L    nf units  D      G      S
        ("XMK",  "nl", 40,    1,   5, 1, "OUT", "G",   "C"),
        ("XMD",  "nl", 2.5,   1,   1, 1, "G",   "G",   "S"),
        ("XR2",  "n",  1.875, 6,   1, 1, "S",   "S",   "VSS"),
        ("XMC2", "n",  1.875, 6,   1, 1, "P",   "T",   "VSS"),
        ("XN",   "n",  1.875, 6,   1, 1, "Y",   "T",   "VSS"),
        ("XCY",  "n",  2,     2,   1, 1, "VSS", "Y",   "VSS"),
        ("XYN",  "n",  0.5,   1,   1, 1, "YB",  "Y",   "VSS"),
        ("XPD",  "n",  1,     1,   1, 1, "OUT", "YB",  "VSS"),
        ("XIN",  "n",  0.5,   0.5, 1, 1, "PDB", "PD",  "VSS"),
        ("XMO",  "pl", 40,    8,   1, 1, "OUT", "OUT", "VDD"),
        ("XPU",  "p",  2,     1,   1, 1, "OUT", "PDB", "VDD"),
        ("XMB",  "pl", 2.5,   8,   1, 1, "G",   "P",   "VDD"),
        ("XMP1", "pl", 2.5,   8,   1, 1, "P",   "P",   "VDD"),
        ("XS",   "pl", 3.75,  8,   1, 1, "Y",   "OUT", "VDD"),
        ("XPY",  "p",  0.5,   1,   1, 1, "Y",   "PDB", "VDD"),
        ("XYI",  "p",  0.5,   1,   1, 1, "YB",  "Y",   "VDD"),
        ("XIP",  "p",  1,     0.5, 1, 1, "PDB", "PD",  "VDD"),
    ]},
    "outcell_mid": {"XCB": 49.85, "devices": [
        ("XMK",  "nl", 40,    1,   5, 1, "OUT", "G",   "C"),
        ("XMD",  "nl", 5,     1,   1, 1, "G",   "G",   "S"),
        ("XR2",  "n",  3.75,  6,   1, 1, "S",   "S",   "VSS"),
        ("XMC2", "n",  3.75,  6,   1, 1, "P",   "T",   "VSS"),
        ("XN",   "n",  3.75,  6,   1, 1, "Y",   "T",   "VSS"),
        ("XCY",  "n",  2,     2,   1, 1, "VSS", "Y",   "VSS"),
        ("XYN",  "n",  0.5,   1,   1, 1, "YB",  "Y",   "VSS"),
        ("XPD",  "n",  0.5,   2,   1, 1, "OUT", "YB",  "VSS"),
        ("XIN",  "n",  0.5,   0.5, 1, 1, "PDB", "PD",  "VSS"),
        ("XMO",  "pl", 10,    10,  1, 1, "OUT", "OUT", "VDD"),
        ("XPU",  "p",  1,     1,   1, 1, "OUT", "PDB", "VDD"),
        ("XMB",  "pl", 1.25,  10,  1, 1, "G",   "P",   "VDD"),
        ("XMP1", "pl", 1.25,  10,  1, 1, "P",   "P",   "VDD"),
        ("XS",   "pl", 1.875, 10,  1, 1, "Y",   "OUT", "VDD"),
        ("XPY",  "p",  0.5,   1,   1, 1, "Y",   "PDB", "VDD"),
        ("XYI",  "p",  0.5,   1,   1, 1, "YB",  "Y",   "VDD"),
        ("XIP",  "p",  1,     0.5, 1, 1, "PDB", "PD",  "VDD"),
    ]},
    "outcell_low": {"XCB": 70.56, "devices": [
        ("XMK",  "n",  10,    1,   1, 1, "OUT", "G",   "C"),
        ("XMD",  "n",  0.5,   1,   1, 1, "G",   "G",   "S"),
        ("XR2",  "n",  7.5,   6,   1, 1, "S",   "S",   "VSS"),
        ("XMC2", "n",  7.5,   6,   1, 1, "P",   "T",   "VSS"),
        ("XNK",  "n",  1.25,  1,   1, 1, "Y",   "G",   "NX"),
        ("XN",   "n",  20,    6,   2, 1, "NX",  "T",   "SN"),
        ("XSN",  "n",  1,     0.5, 1, 1, "SN",  "AEB", "VSS"),
        ("XNW",  "n",  29.4,  6,   2, 1, "NX",  "T",   "SW"),
        ("XSW",  "n",  1,     0.5, 1, 1, "SW",  "AE",  "VSS"),
        ("XAN",  "n",  0.5,   0.5, 1, 1, "AEB", "AE",  "VSS"),
        ("XB1",  "n",  5,     4,   1, 1, "NX",  "T",   "SW"),
        ("XB2",  "n",  5,     4,   1, 8, "E",   "T",   "VSS"),
        ("XE",   "n",  0.5,   1,   1, 1, "E",   "E",   "VSS"),
        ("XPD",  "n",  8,     0.5, 1, 1, "OUT", "E",   "VSS"),
        ("XIN",  "n",  0.5,   0.5, 1, 1, "PDB", "PD",  "VSS"),
        ("XMO",  "p",  12.5,  4,   1, 8, "OUT", "OUT", "VDD"),
        ("XPU",  "p",  1,     1,   1, 1, "OUT", "PDB", "VDD"),
        ("XMB",  "p",  2,     1,   1, 1, "G",   "P",   "VDD"),
        ("XMP1", "p",  2,     1,   1, 1, "P",   "P",   "VDD"),
        ("XS",   "p",  12.5,  4,   1, 1, "Y",   "OUT", "VDD"),
        ("XPY",  "p",  0.5,   1,   1, 1, "Y",   "PDB", "VDD"),
        ("XD",   "p",  0.5,   1,   1, 1, "Y",   "Y",   "VDD"),
        ("XM",   "p",  0.5,   1,   1, 8, "E",   "Y",   "VDD"),
        ("XIP",  "p",  1,     0.5, 1, 1, "PDB", "PD",  "VDD"),
        ("XAI",  "p",  1,     0.5, 1, 1, "AEB", "AE",  "VDD"),
    ]},
}
# The kit's W bins (um) of each device type, from its tt model files (lmin/lmax/wmin/wmax).
BINS = {"n": [0.36, 0.39, 0.42, 0.52, 0.54, 0.55, 0.58, 0.6, 0.61, 0.64, 0.65, 0.74, 0.84, 1, 1.26, 1.68, 2, 3, 5, 7, 100],
        "p": [0.42, 0.55, 0.64, 0.84, 1, 1.26, 1.65, 1.68, 2, 3, 5, 7, 100],
        "pl": [0.42, 0.55, 1, 3, 5, 7, 100],
        "nl": [0.42, 0.55, 0.64, 0.84, 1, 1.65, 3, 3.01, 5, 5.05, 7, 100]}
# Channel tracks from the nfet row up: nets the nfets reach low, the pfets' high.
# A cell draws the tracks of the nets its devices use, in this order (outcell and outcell_mid have no
# SN, SW, NX, E, AEB or AE; outcell_low no YB since issue 16).
TRACKS = ["C", "S", "T", "SN", "SW", "NX", "G", "P", "E", "OUT", "Y", "YB", "PDB", "PD", "AEB", "AE"]
PORTS = ["PD", "T", "C", "OUT", "AE"]  # labelled on their tracks; VDD and VSS on their rails

# --- Rules (um x 1000) and the numbers derived from them ---
SD = 290          # source/drain strip: licon 170 + 2 x 55 to the gates (licon.11), 60 enclosure at the ends (licon.5c)
CUT, CUT_PITCH = 170, 500  # licon and mcon 170 (licon.3, ct.1); pitch above 340 (licon.2) and 360 (ct.2)
ENC_DIFF = 60     # diff enclosure of licon along the strip (licon.5c)
LI_W = 170        # li over a strip's licon column (li.1); 20 past the diffusion gives li.5's 80 at the ends
M1_W = 320        # met1 over a strip: via1 150 + 2 x 85 (via.5a), mcon + 2 x 60 (m1.5)
POLY_END = 200    # poly past the diffusion (poly.8: 130)
STRAP = (-1100, -600)  # gate strap, rail side of the diffusion (600 from it; poly.4 asks 75)
GATE_X = -600     # gate contact's centre, left of the diffusion: met1 425 from the first strip's (m1.2: 140)
HEAD = 165        # poly around a poly licon: 85 + 80 (licon.8a)
RAIL = (-1900, -1400)  # tap strip and met1 rail (500 wide), from the diffusion's strap-side edge;
#                        300 from the strap (poly to tap 55, poly licon to tap 190)
LU_REACH = 14500  # tap licon centre to the farthest diffusion (LU.2, LU.3: 15 um), less 0.5 um
SIDE_TAP = (400, 900)  # a tap strip beside a finger taller than the rail's reach: 400 from the diffusion (difftap.3: 270), 500 wide
IMPLANT = 125     # nsdm / psdm around diffusion and tap (nsd.5a, psd.5a: 0.125)
LVT_ENC = 250     # lvtn around an lvt device's diffusion and gates (lvtn.4b: 180)
DEV_GAP = 1000    # diffusion to the next device's diffusion: next gate stub 600 + 160 + 140 (m1.2) + 15
TRACK_PITCH, TRACK_W = 800, 400  # met2 tracks (m2.1/m2.2 0.14; via1's 85 enclosure inside 400)
CH_GAP = 1300     # from the tallest diffusion to the first / last track (dummy heads reach 900)
NWELL_ENC = 300   # n-well around p-diffusion and n-tap (difftap.8, difftap.10: 180)
CAPM_ENC = 140    # met3 around capm (capm.3); via3 140 inside capm (capm.4)
MIM_GAP = 2000    # met3 plate to the landing's met3 island (capm.2b_a: 1200) and to the rows
VIA3_PITCH = 4000  # top-plate via3 grid (one path, no current: a few are enough)


class Cell:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((int(x0), int(x1)))
        y0, y1 = sorted((int(y0), int(y1)))
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))

    def cut(self, layer, xc, yc, size):
        self.box(layer, xc - size // 2, yc - size // 2, xc - size // 2 + size, yc - size // 2 + size)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


class Row:
    """A row of devices in a local frame: x to the right, v from the diffusions' strap-side edge toward
    the channel. The nfet row has v = y - y0; the pfet row is mirrored, v = y0 - y."""

    def __init__(self, c, y0, sign):
        self.c, self.y0, self.sign = c, y0, sign

    def y(self, v):
        return self.y0 + self.sign * v

    def box(self, layer, x0, v0, x1, v1):
        self.c.box(layer, x0, self.y(v0), x1, self.y(v1))

    def cut(self, layer, xc, vc, size):
        self.box(layer, xc - size // 2, vc - size // 2, xc - size // 2 + size, vc - size // 2 + size)


def nm(um):
    return int(round(um * 1000))


def strips(dev):
    """Nets of a device's strips and gates, left to right, with the dummy fingers if any."""
    name, kind, w, l, nf, units, d, g, s = dev
    fingers = nf * units
    nets = [s if i % 2 == 0 else d for i in range(fingers + 1)]
    gates = [g] * fingers
    supply = "VDD" if kind.startswith("p") else "VSS"
    if units > 1:  # dummies: every unit sees the same neighbours
        if nets[0] != supply or nets[-1] != supply:
            sys.exit(f"{name}: a dummy needs the supply on both end strips")
        nets = [supply] + nets + [supply]
        gates = [None] + gates + [None]
    return nets, gates


def device_length(dev):
    nets, _ = strips(dev)
    return len(nets) * SD + (len(nets) - 1) * nm(dev[3])


def side_tap(dev):
    return nm(dev[2] / dev[4]) - (RAIL[0] + RAIL[1]) // 2 > LU_REACH


def check_bins(dev):
    """The drawn finger in the kit's W bin of the schematic's device."""
    name, kind, w, l, nf = dev[:5]
    edges = BINS[kind]
    def bin_of(x):
        return next(i for i in range(len(edges) - 1) if edges[i] <= x <= edges[i + 1])
    if bin_of(w) != bin_of(w / nf):
        sys.exit(f"{name}: a finger of W {w / nf} is in another model bin than W {w}")


def junctions(dev):
    """AS, AD, PS, PD of one unit from the drawn strips (um^2, um): a strip is W_f x 0.29."""
    name, kind, w, l, nf, units, d, g, s = dev
    wf = w / nf
    nets, _ = strips(dev)
    real = nets[1:-1] if units > 1 else nets
    ns = sum(1 for i, _ in enumerate(real) if i % 2 == 0)
    nd = len(real) - ns
    a, p = wf * SD / 1000, 2 * (wf + SD / 1000)
    return ns * a / units, nd * a / units, ns * p / units, nd * p / units


def draw_device(row, x0, dev, track_v, rail_net, stubs):
    """One device at x0 in its row's local frame; met1 stubs to the tracks are recorded in stubs."""
    name, kind, w, l, nf, units, d, g, s = dev
    wf, ln = nm(w / nf), nm(l)
    nets, gates = strips(dev)
    length = device_length(dev)
    c = row.c
    row.box(DIFF, x0, 0, x0 + length, wf)
    row.box(NSDM if kind.startswith("n") else PSDM, x0 - IMPLANT, -IMPLANT, x0 + length + IMPLANT, wf + IMPLANT)
    if kind.endswith("l"):
        row.box(LVTN, x0 - LVT_ENC, -LVT_ENC, x0 + length + LVT_ENC, wf + LVT_ENC)
    # gates: real fingers down into the strap; dummies stand alone with a head on the channel side
    first = last = None
    for i, gnet in enumerate(gates):
        gx0 = x0 + SD + i * (SD + ln)
        if gnet is None:
            row.box(POLY, gx0, -POLY_END, gx0 + ln, wf + 900)
            xc, vc = gx0 + ln // 2, wf + 600
            row.cut(LICON, xc, vc, CUT)
            row.box(NPC, xc - 185, vc - 185, xc + 185, vc + 185)
            sx = x0 + SD // 2 if i == 0 else x0 + length - SD // 2  # its outer strip, on the supply
            row.box(LI, min(sx, xc) - HEAD, vc - HEAD, max(sx, xc) + HEAD, vc + HEAD)
            row.box(LI, sx - LI_W // 2, wf, sx + LI_W // 2, vc)
            continue
        row.box(POLY, gx0, STRAP[0], gx0 + ln, wf + POLY_END)
        first = gx0 if first is None else first
        last = gx0 + ln
    xg, vg = x0 + GATE_X, (STRAP[0] + STRAP[1]) // 2
    row.box(POLY, xg - HEAD, STRAP[0], last, STRAP[1])
    row.cut(LICON, xg, vg, CUT)
    row.box(NPC, xg - 185, vg - 185, xg + 185, vg + 185)
    row.box(LI, xg - HEAD, vg - HEAD, xg + HEAD, vg + HEAD)
    row.cut(MCON, xg, vg, CUT)
    tv = track_v[gates[1] if gates[0] is None else gates[0]]
    row.box(M1, xg - M1_W // 2, vg - 160, xg + M1_W // 2, tv + 160)
    row.cut(VIA1, xg, tv, 150)
    stubs.append((xg - M1_W // 2, xg + M1_W // 2, row.y(vg - 160), row.y(tv + 160)))
    # strips: licon and mcon columns, li, met1 to the rail or to the net's track
    for i, net in enumerate(nets):
        xc = x0 + i * (SD + ln) + SD // 2
        v = ENC_DIFF
        while v + CUT <= wf - ENC_DIFF:
            row.box(LICON, xc - CUT // 2, v, xc - CUT // 2 + CUT, v + CUT)
            row.box(MCON, xc - CUT // 2, v, xc - CUT // 2 + CUT, v + CUT)
            v += CUT_PITCH
        row.box(LI, xc - LI_W // 2, -20, xc + LI_W // 2, wf + 20)
        if net == rail_net:
            row.box(M1, xc - M1_W // 2, RAIL[0], xc + M1_W // 2, wf + 80)
        else:
            tv = track_v[net]
            row.box(M1, xc - M1_W // 2, -80, xc + M1_W // 2, tv + 160)
            row.cut(VIA1, xc, tv, 150)
            stubs.append((xc - M1_W // 2, xc + M1_W // 2, row.y(-80), row.y(tv + 160)))
    if not side_tap(dev):
        return x0 + length
    xt0, xt1 = x0 + length + SIDE_TAP[0], x0 + length + SIDE_TAP[1]
    row.box(TAP, xt0, 0, xt1, wf)
    row.box(PSDM if kind.startswith("n") else NSDM, xt0 - IMPLANT, -IMPLANT, xt1 + IMPLANT, wf + IMPLANT)
    row.box(LI, xt0, 0, xt1, wf)
    row.box(M1, xt0 + 90, RAIL[0], xt1 - 90, wf)
    v = ENC_DIFF
    while v + CUT <= wf - ENC_DIFF:
        row.box(LICON, (xt0 + xt1) // 2 - CUT // 2, v, (xt0 + xt1) // 2 - CUT // 2 + CUT, v + CUT)
        row.box(MCON, (xt0 + xt1) // 2 - CUT // 2, v, (xt0 + xt1) // 2 - CUT // 2 + CUT, v + CUT)
        v += CUT_PITCH
    return xt1


def rail(c, row, x0, x1, kind, net):
    """Tap strip with its implant, li, contacts and met1 rail along the row, rail side."""
    row.box(TAP, x0, RAIL[0], x1, RAIL[1])
    row.box(NSDM if kind == "n" else PSDM, x0 - IMPLANT, RAIL[0] - IMPLANT, x1 + IMPLANT, RAIL[1] + IMPLANT)
    row.box(LI, x0, RAIL[0], x1, RAIL[1])
    row.box(M1, x0, RAIL[0], x1, RAIL[1])
    vc = (RAIL[0] + RAIL[1]) // 2
    x = x0 + 165
    while x + CUT <= x1 - 165:
        row.cut(LICON, x + CUT // 2, vc, CUT)
        row.cut(MCON, x + CUT // 2, vc, CUT)
        x += CUT_PITCH
    c.label(M1, net, x0 + 400, row.y(vc))


def overlaps(a, b, space=140):
    return a[0] < b[1] + space and b[0] < a[1] + space and min(a[2], a[3]) < max(b[2], b[3]) + space and \
        min(b[2], b[3]) < max(a[2], a[3]) + space


def via_stack(c, x, y, top):
    """From met1 at (x, y) up to met3 (top=3) or met4 (top=4)."""
    c.cut(VIA1, x, y, 150)
    c.box(M2, x - 250, y - 250, x + 250, y + 250)
    c.cut(VIA2, x, y, 200)
    c.box(M3, x - 300, y - 300, x + 300, y + 300)
    if top >= 4:
        c.cut(VIA3, x, y, 200)
        c.box(M4, x - 300, y - 300, x + 300, y + 300)


def draw(name, spec, mim_beside):
    c = Cell(name)
    devs = spec["devices"]
    for d in devs:
        check_bins(d)
    nrow = [d for d in devs if d[1].startswith("n")]
    prow = [d for d in devs if d[1].startswith("p")]
    wn = max(nm(d[2] / d[4]) for d in nrow)
    wp = max(nm(d[2] / d[4]) for d in prow)
    # absolute y: VSS rail at 0..500, nfet diffusions from 1900, channel, pfet diffusions, VDD rail
    yn = -RAIL[0]
    used = {net for d in devs for net in d[6:9]}
    tracks = [net for net in TRACKS if net in used]
    track_y = {net: yn + wn + CH_GAP + TRACK_PITCH * k for k, net in enumerate(tracks)}
    yp = track_y[tracks[-1]] + CH_GAP + wp
    n_row, p_row = Row(c, yn, 1), Row(c, yp, -1)
    nv = {net: y - yn for net, y in track_y.items()}
    pv = {net: yp - y for net, y in track_y.items()}
    # nfet row left to right; each pfet then at the first place where no met1 stub meets an nfet's
    nstubs, pstubs = [], []
    x = -GATE_X + HEAD
    for d in nrow:
        x = draw_device(n_row, x, d, nv, "VSS", nstubs) + DEV_GAP
    xn_end = x - DEV_GAP
    x = -GATE_X + HEAD
    for d in prow:
        while True:
            trial = Cell("trial")
            tstubs = []
            draw_device(Row(trial, yp, -1), x, d, pv, "VDD", tstubs)
            if not any(overlaps(a, b) for a in tstubs for b in nstubs):
                break
            x += 100
        x = draw_device(p_row, x, d, pv, "VDD", pstubs) + DEV_GAP
    xp_end = x - DEV_GAP
    xr = max(xn_end, xp_end) + 600  # right end of the rails
    rail(c, n_row, 0, xr, "p", "VSS")
    rail(c, p_row, 0, xr, "n", "VDD")
    top_tap = yp - RAIL[0]
    c.box(NWELL, -NWELL_ENC, yp - wp - NWELL_ENC - 600, xr + NWELL_ENC, top_tap + NWELL_ENC)
    # tracks: each from its first to its last via, ports from the cell's left edge, OUT to the landing
    x_land = xr + 1200
    for net, y in track_y.items():
        hits = [s for s in nstubs + pstubs if y in (s[3] - 160, s[3] + 160)]
        if not hits:
            sys.exit(f"{name}: net {net} has no connection")
        xa = min(s[0] for s in hits)
        xb = max(s[1] for s in hits)
        if net in PORTS:
            xa = 0
        if net == "OUT":
            xb = x_land + 300
        c.box(M2, xa, y - TRACK_W // 2, xb, y + TRACK_W // 2)
        if net in PORTS:
            c.label(M2, net, xa + 300, y)
    # OUT landing: met2 -> met3 island -> met4
    yo = track_y["OUT"]
    c.cut(VIA2, x_land, yo, 200)
    c.box(M3, x_land - 300, yo - 300, x_land + 300, yo + 300)
    c.cut(VIA3, x_land, yo, 200)
    # MIM: beside the rows (right) or above them (main() keeps the smaller cell)
    side = nm(spec["XCB"])
    plate = side + 2 * CAPM_ENC
    y_top = top_tap + NWELL_ENC
    rail_y = yp - (RAIL[0] + RAIL[1]) // 2
    if mim_beside:
        px0 = x_land + MIM_GAP
        py1 = y_top
        py0 = py1 - plate - 2000  # the plate's top strip carries the VDD vias, outside capm
        cx0, cy0 = px0 + CAPM_ENC, py0 + CAPM_ENC
        c.box(M1, xr, rail_y - 250, px0 + plate, rail_y + 250)  # the VDD rail continued under the plate
        ym = min(max(yo, cy0 + 1000), cy0 + side - 1000)  # a height inside the top plate
        c.box(M4, x_land - 300, min(yo, ym) - 500, x_land + 700, max(yo, ym) + 500)
        c.box(M4, x_land - 300, ym - 500, cx0 + 1000, ym + 500)
    else:
        px0 = max(0, x_land + 1500 - plate)
        py0 = y_top + MIM_GAP
        py1 = py0 + plate
        cx0, cy0 = px0 + CAPM_ENC, py0 + CAPM_ENC
        py0 = rail_y - 400  # the plate reaches down over the VDD rail for its vias
        c.box(M4, x_land - 300, yo - 300, x_land + 700, cy0 + 1000)
    c.box(M3, px0, py0, px0 + plate, py1)
    c.box(CAPM, cx0, cy0, cx0 + side, cy0 + side)
    c.box(M4, cx0, cy0, cx0 + side, cy0 + side)
    n = max(2, side // VIA3_PITCH)
    step = (side - 2 * CAPM_ENC - 200) // (n - 1) // 5 * 5  # on the 5 nm grid
    for i in range(n):
        for j in range(n):
            c.box(VIA3, cx0 + CAPM_ENC + i * step, cy0 + CAPM_ENC + j * step,
                  cx0 + CAPM_ENC + i * step + 200, cy0 + CAPM_ENC + j * step + 200)
    for xv in range(px0 + 500, px0 + plate - 500, 3000):  # VDD rail up to the bottom plate
        if xv < xr or mim_beside:
            via_stack(c, xv, rail_y, 3)
    return c


def area(c):
    (x0, y0), (x1, y1) = c.cell.bounding_box()
    return (x1 - x0) * (y1 - y0)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: python3 layout/outcells.py OUTDIR")
    os.makedirs(sys.argv[1], exist_ok=True)
    for name, spec in SIZES.items():
        c = min((draw(name, spec, beside) for beside in (True, False)), key=area)
        lib = gdstk.Library(name, unit=1e-6, precision=1e-9)
        lib.add(c.cell)
        path = os.path.join(sys.argv[1], f"{name}.gds")
        lib.write_gds(path)
        (x0, y0), (x1, y1) = c.cell.bounding_box()
        print(f"{path}: {x1 - x0:.2f} x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um^2")
        for d in spec["devices"]:
            a_s, a_d, p_s, p_d = junctions(d)
            print(f"  {d[0]:5s} as={a_s:.3g} ad={a_d:.3g} ps={p_s:.4g} pd={p_d:.4g}")


if __name__ == "__main__":
    main()

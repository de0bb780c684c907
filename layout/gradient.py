#!/usr/bin/env python3
"""Command bench `gradient` (design-review R28, R31): each tap's sensitivity to threshold gradients,
read from the drawn splitter core.

    $PYTHON_EXE layout/gradient.py build/gds/splitter.gds [--corner tt] [--no-copies]

The drawing alone says where each device is and what it does: KLayout's LayoutToNetlist extracts
every MOS finger of the GDS (diff, poly, psdm/nsdm, nwell; nets through licon, li, mcon, met1..met4
and their vias, named by the port labels on 68/5..71/5), and the script sorts the fingers by their
nets, never by their place:
  level-1 units   pfet, gate VG, one side on IN (the well): the other side is their group's net
  J               the only level-1 group net that is also a side of further units
  level-2 units   pfet, gate VG, one side on J
  readouts        nfet, gate = drain = a group's net, source VSS
  copies          nfet, gate on T1..T12, drain Ck, CSk, CPk (k of the gate) or CR (gate T3), source VSS
  dummies         any finger whose two sides share a net, or whose gate sits on its bulk and one side
                  (V_GS = 0): it carries no current
Anything else, a finger of another L, a side on no net, a tap with the wrong number of units, a
missing readout or copy, stops the bench (non-zero exit, no figure). Expected: level 1 T1..T6 with
32, 16, 8, 4, 2, 1 units and J with 1; level 2 T7..T12 with the same and TT with 1 (units pfet
W 40 x L 4); 13 readouts (T1..T12, TT), copies of 1 unit on C1..C6, 8 units on C7..C12 and 1 on CR,
and the current outputs' copies (issue 12) of 1 unit on CS1..CS6 and CP1..CP6 and of 8 units on
CS7..CS12 (issue 16) (nfet W 30 x L 6); the
pair term stays the output cells' and the ramp's (the current outputs' copies are counted, not rated). Units are counted by width (fingers of one net summed over the unit's W), and
a position is the centre of each finger's gate, so a group's place is its width-weighted centroid.
--no-copies reads a drawing made before design-review R29 (no copies in the core): the pair term is
then left out, and the bench says so; sign-off never passes it. Under signoff, every MOS of the cell
in its extracted netlist ($SIGNOFF_NETLIST, Magic's) must match the fingers read here, as total W
per kind, L and port nets (a net that is no port reads as one), or there is no figure: the figures
are those of the circuit that signoff extracts.

Definitions (x, y in um, from the drawing; the centre (x_c, y_c) is the middle of the bounding box
of the 128 active units' gates, the active array):
  linear gradient in x   dVT(x, y) = g * (x - x_c), g = 1 mV/mm        (the same for y)
  bowl                   dVT(x, y) = b * (r / R)^2, b = 1 mV, r = distance from (x_c, y_c),
                         R = half the diagonal of the active array
dVT is the shift of |V_T| (both kinds alike); a device's current at a fixed gate voltage moves by
dI/I = -(gm/ID) * dVT. To first order, for a group G of units on one level (mean = width-weighted
mean over the fingers):
  level 1, k = 1..6 and J   e_k = -(gm/ID)_1 * (mean_G dVT - mean_level1 dVT)
  level 2, k = 7..12        e_k = e_J - (gm/ID)_2 * (mean_G dVT - mean_level2 dVT)
  pair (copy/readout)       p_k = -(gm/ID)_ro,k * (mean_copies_k dVT - mean_readout_k dVT)
  tap k                     E_k = e_k + p_k   (a column's bias error on tap k, in %)
  ramp's copy (XCR)         E_R = e_3 + p_R, printed beside the taps (the search trims it)
Each E_k is printed per mV/mm (gradx, grady) and per mV (bowl), with the worst magnitude of each
over k = 1..12 and the tap that sets it (gradx_worst_pct, gradx_worst_tap, ...).
gm/ID from the tables of gmid/sweep.py (build/gmid, `make gmid`) at this corner (SIGNOFF_PROCESS;
the table's temperature must be the corner's), at each device's current: level-1 units
I_IN/64 = 156 nA, level-2 units I_IN/4096 = 2.44 nA (I_IN = 10 uA), readouts and copies
I_k = 10 uA/2^k a unit (TT: I_12), each at its W and L. A length between two table lengths is read at
both, each at the same current per W/L, and interpolated in L. The tables hold V_SB = 0; level 2's
source J sits ~0.17 V under its well (IN): one ngspice operating point of a unit at 2.44 nA, tt, gave
gm/ID 24.62/V with V_SB = 0.17 V against 24.59/V without, so the tables serve level 2 as they are.
"""
import argparse
import ast
import math
import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "gmid"))
import lookup  # noqa: E402

I_IN = 10e-6
UNIT = {"PMOS": (40.0, 4.0), "NMOS": (30.0, 6.0)}  # (W, L) um of one unit
GROUPS1 = {f"T{k}": 2 ** (6 - k) for k in range(1, 7)}  # level 1: units of each tap
GROUPS2 = {f"T{k}": 2 ** (12 - k) for k in range(7, 13)}
COPIES = {**{f"C{k}": (f"T{k}", 1 if k <= 6 else 8) for k in range(1, 13)}, "CR": ("T3", 1),
          **{f"CS{k}": (f"T{k}", 1 if k <= 6 else 8) for k in range(1, 13)}, **{f"CP{k}": (f"T{k}", 1) for k in range(1, 7)}}
TAPS = [f"T{k}" for k in range(1, 13)]
G_LIN = 1e-3  # mV per um (1 mV/mm)
B_BOWL = 1.0  # mV
LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
          "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
          "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "psdm": (94, 20),
          "nsdm": (93, 44)}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}


class Unread(Exception):
    """The drawing cannot be read as the splitter core: no figure."""


def pct(value):
    """A figure to 4 decimals, with no negative zero."""
    return f"{round(value, 4) + 0.0:.4f}"


def signed(value):
    return f"{round(value, 4) + 0.0:+.4f}"


def fail(message):
    sys.exit(f"gradient: FAIL: {message} (no figure)")


# --- Extraction: every MOS finger with its nets, W, L and gate centre ---
def extract(gds):
    if not Path(gds).exists():
        raise Unread(f"there is no file {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unread(f"{gds} has {len(tops)} top cells, not one")
    top = tops[0]
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    lay = {}
    for name, (layer, datatype) in LAYERS.items():
        lay[name] = l2n.make_layer(layout.layer(layer, datatype), name)
    text = {name: l2n.make_text_layer(layout.layer(*ld), name + "_label") for name, ld in LABELS.items()}
    pdiff = lay["diff"] & lay["psdm"] & lay["nwell"]
    ndiff = (lay["diff"] & lay["nsdm"]) - lay["nwell"]
    pgate, ngate = pdiff & lay["poly"], ndiff & lay["poly"]
    psd, nsd = pdiff - pgate, ndiff - ngate
    ntap = lay["tap"] & lay["nsdm"] & lay["nwell"]
    ptap = (lay["tap"] & lay["psdm"]) - lay["nwell"]
    sub = db.Region(top.bbox()) - lay["nwell"]
    for name, region in (("pgate", pgate), ("ngate", ngate), ("psd", psd), ("nsd", nsd),
                         ("ntap", ntap), ("ptap", ptap), ("sub", sub)):
        l2n.register(region, name)
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"),
                        {"SD": psd, "G": pgate, "P": lay["poly"], "W": lay["nwell"]})
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("NMOS"),
                        {"SD": nsd, "G": ngate, "P": lay["poly"], "W": sub})
    conductors = [psd, nsd, ntap, ptap, sub] + [lay[n] for n in LAYERS if n not in ("diff", "tap", "psdm", "nsdm")]
    for region in conductors:
        l2n.connect(region)
    stack = ["li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4"]
    for lower in (psd, nsd, ntap, ptap, lay["poly"]):
        l2n.connect(lower, lay["licon"])
    l2n.connect(lay["licon"], lay["li"])
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lay[lower], lay[upper])
    l2n.connect(ntap, lay["nwell"])
    for name, label in text.items():
        l2n.connect(lay[name], label)
    l2n.connect_global(ptap, "VSS_SUBSTRATE")
    l2n.connect_global(sub, "VSS_SUBSTRATE")
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise Unread(f"no circuit extracted from {top.name}")
    gates = {"PMOS": pgate, "NMOS": ngate}
    fingers = []
    for device in circuit.each_device():
        kind = device.device_class().name
        nets = {}
        for terminal in ("S", "G", "D", "B"):
            net = device.net_for_terminal(terminal)
            if net is None:
                raise Unread(f"{kind} finger {device.expanded_name()} has no net on {terminal}")
            nets[terminal] = net.expanded_name()
        where = device.trans.disp
        probe = db.Region(db.Box(where.x - 1, where.y - 1, where.x + 1, where.y + 1) * (1 / layout.dbu))
        if probe.inside(gates[kind]).is_empty():
            print("DEBUG", device.expanded_name(), device.trans, {p.name: device.parameter(p.name) for p in device.device_class().parameter_definitions()})  # the place must be on the finger's own gate
            raise Unread(f"{kind} finger {device.expanded_name()}: its place ({where.x}, {where.y}) is off its gate")
        fingers.append({"kind": kind, "W": device.parameter("W"), "L": device.parameter("L"),
                        "x": where.x, "y": where.y, **nets})
    named = {net.expanded_name() for net in circuit.each_net()}
    gate_boxes = {kind: [p.bbox().to_dtype(layout.dbu) for p in region.each_merged()] for kind, region in gates.items()}
    return fingers, named, gate_boxes


# --- Identification: units, J, readouts, copies, dummies, by their nets ---
def units_of(width, kind, where):
    count = width / UNIT[kind][0]
    if abs(count - round(count)) > 1e-6:
        raise Unread(f"{where}: {width:g} um of {kind} width is not a whole number of {UNIT[kind][0]:g} um units")
    return round(count)


def identify(fingers, named, copies):
    missing = [port for port in ["IN", "VG", "VSS"] + TAPS if port not in named]
    if missing:
        raise Unread(f"no net labelled {', '.join(missing)} in the drawing")
    missing = [port for port in COPIES if port not in named]
    if copies and len(missing) == len(COPIES):
        raise Unread("the copies are not drawn (no net labelled C1..C12 or CR; design-review R29); "
                     "--no-copies reads a drawing made before R29, without the pair term")
    if copies and missing:
        raise Unread(f"no net labelled {', '.join(missing)} in the drawing")
    active = {"PMOS": [], "NMOS": []}
    dummies = {"PMOS": 0, "NMOS": 0}
    for f in fingers:
        if abs(f["L"] - UNIT[f["kind"]][1]) > 1e-6:
            raise Unread(f"a {f['kind']} finger of L {f['L']:g} um at ({f['x']:.2f}, {f['y']:.2f}): "
                         f"no device of the core has it")
        off = f["G"] == f["B"] and f["G"] in (f["S"], f["D"])  # gate on its source and bulk: V_GS = 0
        if f["S"] == f["D"] or off:
            dummies[f["kind"]] += 1
        else:
            active[f["kind"]].append(f)
    groups = {}  # net -> {"level", "fingers"}
    for f in active["PMOS"]:
        where = f"pfet finger at ({f['x']:.2f}, {f['y']:.2f})"
        if f["B"] != "IN":
            raise Unread(f"{where}: its well is {f['B']}, not IN")
        if f["G"] != "VG":
            raise Unread(f"{where}: its gate is {f['G']}, not VG")
    level1 = [f for f in active["PMOS"] if "IN" in (f["S"], f["D"])]
    drains1 = {f["D"] if f["S"] == "IN" else f["S"] for f in level1}
    rest = [f for f in active["PMOS"] if "IN" not in (f["S"], f["D"])]
    feeders = sorted(n for n in drains1 if any(n in (f["S"], f["D"]) for f in rest))
    if len(feeders) != 1:
        raise Unread(f"level 2's source J is not one level-1 net: {feeders or 'none'}")
    j = feeders[0]
    if j != "J" and "J" in named:
        raise Unread(f"the net that feeds level 2 is {j}, while the label J is on another net")
    for f in level1:
        groups.setdefault(f["D"] if f["S"] == "IN" else f["S"], {"level": 1, "fingers": []})["fingers"].append(f)
    for f in rest:
        if j not in (f["S"], f["D"]):
            raise Unread(f"pfet finger at ({f['x']:.2f}, {f['y']:.2f}) joins {f['S']} and {f['D']}: "
                         f"on neither level")
        net = f["D"] if f["S"] == j else f["S"]
        if net in groups and groups[net]["level"] == 1:
            raise Unread(f"net {net} is a group of both levels")
        groups.setdefault(net, {"level": 2, "fingers": []})["fingers"].append(f)
    count = {net: units_of(sum(f["W"] for f in g["fingers"]), "PMOS", f"group {net}") for net, g in groups.items()}
    # level 1: T1..T6 and J; level 2: T7..T12 and one more single unit, the termination TT
    want1 = {**GROUPS1, j: 1}
    got1 = {n: count[n] for n, g in groups.items() if g["level"] == 1}
    if got1 != want1:
        raise Unread(f"level 1 holds {got1}, not {want1}")
    got2 = {n: count[n] for n, g in groups.items() if g["level"] == 2}
    ends = [n for n in got2 if n not in GROUPS2]
    if len(ends) != 1 or ("TT" in named and ends != ["TT"]):
        raise Unread(f"level 2's termination is not one net TT: {ends}")
    tt = ends[0]
    want2 = {**GROUPS2, tt: 1}
    if got2 != want2:
        raise Unread(f"level 2 holds {got2}, not {want2}")
    readouts, copy_groups = {}, {}
    for f in active["NMOS"]:
        where = f"nfet finger at ({f['x']:.2f}, {f['y']:.2f})"
        if "VSS" not in (f["S"], f["D"]):
            raise Unread(f"{where}: no side on VSS ({f['S']}, {f['D']})")
        drain = f["D"] if f["S"] == "VSS" else f["S"]
        if f["G"] == drain:
            if drain not in TAPS + [tt]:
                raise Unread(f"{where}: a diode on {drain}, not on a tap")
            readouts.setdefault(drain, []).append(f)
        elif drain in COPIES and COPIES[drain][0] == f["G"] and copies:
            copy_groups.setdefault(drain, []).append(f)
        else:
            raise Unread(f"{where}: gate {f['G']}, drain {drain}: neither a readout nor a copy"
                         + ("" if copies else " (--no-copies)"))
    got_ro = {n: units_of(sum(f["W"] for f in fs), "NMOS", f"readout {n}") for n, fs in readouts.items()}
    want_ro = {n: 1 for n in TAPS + [tt]}
    if got_ro != want_ro:
        raise Unread(f"readouts {got_ro}, not {want_ro}")
    if copies:
        got_c = {n: units_of(sum(f["W"] for f in fs), "NMOS", f"copy {n}") for n, fs in copy_groups.items()}
        want_c = {n: units for n, (_, units) in COPIES.items()}
        if got_c != want_c:
            missing = sorted(set(want_c) - set(got_c), key=lambda n: (len(n), n))
            raise Unread(f"copies {got_c}, not {want_c}" + (f"; none drawn on {', '.join(missing)}" if missing else ""))
    return {"groups": groups, "J": j, "TT": tt, "readouts": readouts, "copies": copy_groups,
            "dummies": dummies, "units": count}


# --- The same drawing as signoff's extraction: widths per device kind and nets ---
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
MODELS = {"sky130_fd_pr__pfet_01v8": "PMOS", "sky130_fd_pr__nfet_01v8": "NMOS"}


def number(text):
    low = text.lower()
    for suffix in sorted(SUFFIX, key=len, reverse=True):
        if low.endswith(suffix):
            return float(low[: -len(suffix)]) * SUFFIX[suffix]
    return float(low)


def widths(devices, ports):
    """Total W (um) per (kind, L, gate, sides): nets that are not ports read as '*'."""
    total = {}
    for kind, length, width, gate, side1, side2 in devices:
        name = lambda net: net if net in ports else "*"  # noqa: E731
        key = (kind, round(length, 3), name(gate), tuple(sorted((name(side1), name(side2)))))
        total[key] = total.get(key, 0.0) + width
    return {key: round(value, 3) for key, value in total.items()}


def compare(fingers, netlist, cell):
    """Every MOS of the cell in the netlist (Magic's, through $SIGNOFF_NETLIST) against the fingers read
    here: the same total width on the same port nets, or no figure."""
    if not Path(netlist).exists():
        raise Unread(f"there is no netlist {netlist}")
    lines, ports, devices, inside = [], None, [], False
    for raw in Path(netlist).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
            if inside:
                ports = set(words[2:])
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or words[0][0].lower() != "x":
            continue
        params = {w.split("=")[0].lower(): w.split("=")[1] for w in words if "=" in w}
        plain = [w for w in words[1:] if "=" not in w]
        if len(plain) != 5 or plain[4] not in MODELS:
            raise Unread(f"{netlist}: a device of {cell} not read here: {line.strip()[:80]}")
        drain, gate, source, _, model = plain
        width = number(params["w"]) * number(params.get("m", "1"))
        devices.append((MODELS[model], number(params["l"]), width, gate, drain, source))
    if ports is None:
        raise Unread(f"{netlist} holds no subcircuit {cell}")
    theirs = widths(devices, ports)
    ours = widths([(f["kind"], f["L"], f["W"], f["G"], f["S"], f["D"]) for f in fingers], ports)
    if theirs != ours:
        diff = sorted(set(theirs.items()) ^ set(ours.items()))[:4]
        raise Unread(f"the drawing read here differs from {netlist} (W per kind and nets; first: {diff})")
    return len(devices)


# --- gm/ID at a device's current, from the tables ---
def table_temperature(corner):
    """The temperature at which gmid/sweep.py wrote this corner's tables (its CORNERS)."""
    tree = ast.parse((ROOT / "gmid" / "sweep.py").read_text())
    for node in tree.body:
        if isinstance(node, ast.Assign) and any(getattr(t, "id", "") == "CORNERS" for t in node.targets):
            corners = ast.literal_eval(node.value)
            if corner not in corners:
                raise Unread(f"gmid/sweep.py has no tables for corner {corner}")
            return corners[corner][1]
    raise Unread("gmid/sweep.py names no CORNERS")


def gm_id(device, corner, width, length, current):
    rows = [r for r in lookup.table(device, corner)]
    lengths = sorted({r["l_um"] for r in rows})
    below = [l for l in lengths if l <= length]
    above = [l for l in lengths if l >= length]
    if not below or not above:
        raise Unread(f"L {length} um lies outside the {device} tables")
    picks = sorted({below[-1], above[0]})
    values = []
    for lt in picks:  # the same current per W/L at the table's length
        density = current / width * length / lt
        curve = sorted((r for r in rows if r["l_um"] == lt), key=lambda r: r["id_per_w"])
        for low, high in zip(curve, curve[1:]):
            if low["id_per_w"] <= density <= high["id_per_w"] and low["id_per_w"] > 0:
                share = math.log(density / low["id_per_w"]) / math.log(high["id_per_w"] / low["id_per_w"])
                values.append(low["gm_id"] + share * (high["gm_id"] - low["gm_id"]))
                break
        else:
            raise Unread(f"{device} {corner}: {density:.3g} A/um at L {lt} lies outside the table")
    if len(picks) == 1:
        return values[0]
    return values[0] + (length - picks[0]) / (picks[1] - picks[0]) * (values[1] - values[0])


# --- The model ---
def mean(fingers, field):
    return sum(f["W"] * field(f["x"], f["y"]) for f in fingers) / sum(f["W"] for f in fingers)


def errors(found, gmid, field, copies):
    """E_k in % for one field dVT(x, y) in mV, per tap, and the ramp's copy."""
    groups, j = found["groups"], found["J"]
    lvl = {level: [f for g in groups.values() if g["level"] == level for f in g["fingers"]] for level in (1, 2)}
    ref = {level: mean(lvl[level], field) for level in (1, 2)}
    div = {}
    for net, g in groups.items():
        level = g["level"]
        div[net] = -gmid[f"unit{level}"] * (mean(g["fingers"], field) - ref[level]) * 1e-3
    for net, g in groups.items():
        if g["level"] == 2:
            div[net] += div[j]
    out = {}
    for k in range(1, 13):
        tap = f"T{k}"
        pair = 0.0
        if copies:
            pair = -gmid[tap] * (mean(found["copies"][f"C{k}"], field) - mean(found["readouts"][tap], field)) * 1e-3
        out[k] = {"div": 100 * div[tap], "pair": 100 * pair, "total": 100 * (div[tap] + pair)}
    if copies:
        pair = -gmid["T3"] * (mean(found["copies"]["CR"], field) - mean(found["readouts"]["T3"], field)) * 1e-3
        out["R"] = {"div": 100 * div["T3"], "pair": 100 * pair, "total": 100 * (div["T3"] + pair)}
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("gds")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_PROCESS", "tt"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="signoff's extracted netlist of the cell (default $SIGNOFF_NETLIST), compared device by device")
    parser.add_argument("--no-copies", action="store_true",
                        help="a drawing made before design-review R29: no copies in the core, no pair term")
    args = parser.parse_args()
    copies = not args.no_copies
    try:
        temp = table_temperature(args.corner)
        if "SIGNOFF_TEMP" in os.environ and abs(float(os.environ["SIGNOFF_TEMP"]) - temp) > 1e-6:
            raise Unread(f"the {args.corner} gm/ID tables are at {temp} C, the corner at {os.environ['SIGNOFF_TEMP']} C")
        fingers, named, gate_boxes = extract(args.gds)
        found = identify(fingers, named, copies)
        checked = compare(fingers, args.netlist, "splitter") if args.netlist else 0
        gmid = {"unit1": gm_id("pfet_01v8", args.corner, *UNIT["PMOS"], I_IN / 64),
                "unit2": gm_id("pfet_01v8", args.corner, *UNIT["PMOS"], I_IN / 4096)}
        for k in range(1, 13):
            gmid[f"T{k}"] = gm_id("nfet_01v8", args.corner, *UNIT["NMOS"], I_IN / 2 ** k)
    except Unread as why:
        fail(str(why))
    # the active array: the gates of the 128 units
    unit_fingers = [f for g in found["groups"].values() for f in g["fingers"]]
    boxes = [b for b in gate_boxes["PMOS"] if any(b.contains(db.DPoint(f["x"], f["y"])) for f in unit_fingers)]
    if len(boxes) != len(unit_fingers):
        fail(f"{len(unit_fingers)} unit fingers but {len(boxes)} gate shapes under them")
    x0, y0 = min(b.left for b in boxes), min(b.bottom for b in boxes)
    x1, y1 = max(b.right for b in boxes), max(b.top for b in boxes)
    xc, yc, radius = (x0 + x1) / 2, (y0 + y1) / 2, math.hypot(x1 - x0, y1 - y0) / 2
    fields = {"gradx": lambda x, y: G_LIN * (x - xc), "grady": lambda x, y: G_LIN * (y - yc),
              "bowl": lambda x, y: B_BOWL * ((x - xc) ** 2 + (y - yc) ** 2) / radius ** 2}
    result = {name: errors(found, gmid, field, copies) for name, field in fields.items()}

    n_units = {1: 0, 2: 0}
    for g in found["groups"].values():
        n_units[g["level"]] += round(sum(f["W"] for f in g["fingers"]) / UNIT["PMOS"][0])
    print(f"gradient: {args.gds} at {args.corner} ({temp} C tables); units {n_units[1]} + {n_units[2]}, "
          f"J = {found['J']}, TT = {found['TT']}, readouts {len(found['readouts'])}, "
          f"copies {sum(len(v) for v in found['copies'].values())} fingers on {len(found['copies'])} nets, "
          f"dummy fingers {found['dummies']['PMOS']} pfet + {found['dummies']['NMOS']} nfet")
    print(f"gradient: active array {x1 - x0:.1f} x {y1 - y0:.1f} um, centre ({xc:.2f}, {yc:.2f}) um, bowl R = {radius:.1f} um; "
          f"gm/ID level 1 {gmid['unit1']:.2f}/V, level 2 {gmid['unit2']:.2f}/V, readouts "
          + " ".join(f"{gmid[f'T{k}']:.1f}" for k in range(1, 13)))
    print(f"gradient: {'the same devices as ' + args.netlist + f' ({checked} MOS, W by kind and port nets)' if args.netlist else 'no extracted netlist to compare with (no $SIGNOFF_NETLIST)'}")
    if not copies:
        print("gradient: --no-copies: the copies are not drawn (a drawing before design-review R29); "
              "each tap's figure is its division error alone, the pair term is left out")
    print("gradient: tap units array rows | group centroid (x, y) um | readout (x, y) | copies (x, y) | "
          "gradx, grady %/(mV/mm) | bowl %/mV (division + pair)")
    levels_y = sorted({round(f["y"], 3) for f in unit_fingers})  # array row 0 at the bottom
    lines = []
    for k in range(1, 13):
        tap = f"T{k}"
        g = found["groups"][tap]["fingers"]
        cx, cy = mean(g, lambda x, y: x) - xc, mean(g, lambda x, y: y) - yc
        ro = found["readouts"][tap]
        rx, ry = mean(ro, lambda x, y: x) - xc, mean(ro, lambda x, y: y) - yc
        cp = f"({mean(found['copies'][f'C{k}'], lambda x, y: x) - xc:7.1f}, {mean(found['copies'][f'C{k}'], lambda x, y: y) - yc:7.1f})" if copies else "  (not drawn)  "
        b = result["bowl"][k]
        in_rows = ",".join(str(levels_y.index(y)) for y in sorted({round(f["y"], 3) for f in g}))
        lines.append(f"gradient: T{k:<3d} {found['units'][tap]:3d} {in_rows:>9s} | ({cx:7.1f}, {cy:7.1f}) | ({rx:7.1f}, {ry:7.1f}) | {cp} | "
                    f"{signed(result['gradx'][k]['total'])} {signed(result['grady'][k]['total'])} | "
                    f"{signed(b['total'])} ({signed(b['div'])} {signed(b['pair'])})")
    gj = found["groups"][found["J"]]["fingers"]
    j_rows = ",".join(str(levels_y.index(y)) for y in sorted({round(f["y"], 3) for f in gj}))
    lines.append(f"gradient: J      1 {j_rows:>9s} | ({mean(gj, lambda x, y: x) - xc:7.1f}, {mean(gj, lambda x, y: y) - yc:7.1f})   "
                "(level 2's source: every tap of level 2 carries its error)")
    print("\n".join(lines))
    for k in range(1, 13):
        for name in fields:
            print(f"tap{k}_{name}_pct = {pct(result[name][k]['total'])}")
    if copies:
        for name in fields:
            print(f"ramp_{name}_pct = {pct(result[name]['R']['total'])}")
    for name in fields:
        worst = max(range(1, 13), key=lambda k: (round(abs(result[name][k]["total"]), 4), -k))  # a tie: the lower tap
        print(f"{name}_worst_pct = {pct(abs(result[name][worst]['total']))}")
        print(f"{name}_worst_tap = {worst}")
    print(f"bowl_r_um = {radius:.1f}")


if __name__ == "__main__":
    main()

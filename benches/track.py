#!/usr/bin/env python3
"""Command bench `track` (design-review R27, R33; architecture.md, Operation 6, In a sensor:
Temperature, At a sensor's scale): the IP trimmed at one temperature and run at another, with the
transistors and the trim logic in the loop (benches/cal.sp's circuit: every cell through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, trim_sar in d_cosim, xdut the IP with its fine bits as ports,
top/gwadder.spice). Tracking moves the combined code K = 8 code + fine by one fine step
(1/8 of a code step) an event, with hysteresis (rtl/trim_sar.sv): following a drift of 9-18% takes
20-70 events, 15 or 30 us each, too long a transient for CI. So the walk is found in DC operating
points and the transistor loop runs its end:

  trim   at the corner's own temperature, the code C1 that the search reaches there, from the search in
         DC operating points (benches/dcsearch.inc, as the taps, noise and remote benches find it);
         K0 = 8 C1 + 7, where the search leaves K. The transistor loop's own trim at that temperature
         is the cal bench's very simulation (rows slope_trimmed, cal_cycles).
  walk   in the same DC session, at each held temperature: tracking's decision at K (SRCH low, RST and
         EN high: the ramp cell's copy current over the ramp node's capacitance against 0.1 V/us, as
         dcsearch.inc decides a bit) is monotonic in K, so the boundary b, the largest fast K, is found
         from the K that the drift at K0 predicts, one operating point a step towards it (dc_walk), and
         the walk's end follows from trim_sar's rule:
         K_dc = b where the walk goes up (K0 + 1 fast), b + 1 where it goes down (K0 - 1 slow), K0
         where it holds. The slope at K0 there is drift_dc_pct_T (the code held).
  held   at each held temperature, one transient: the comparator input of the logic forced by a bench
         mux (vfen, vfb4..vfb0, windows vw0..vw4) until half a period after DONE's edge, bit by bit, so
         that the product logic's own search lands on code Cs (checked); then the mux hands CMP back to
         the comparator and TRK strobes every 34 cycles (an event starts on the 3rd edge after TRK and
         lasts one or two 15-cycle slots: slot A at K + 1, slot B at K - 1, SRCH low). Cs = C1 where
         the walk from K0 is at most WALK_MAX events (the whole walk in transistors); otherwise the
         start Ks = 8 Cs + 7 is the code nearest K_dc that still leaves at least WALK_MIN events in
         the walk's own direction (the comparator's offset may move the transistors' end a step or
         two from K_dc). The code is read before each strobe. The last event measures: the code must
         hold through it (slot A at K + 1 not fast, slot B at K - 1 fast), and its two ramps at K + 1
         and K - 1 (0.1 V to 0.7 V) give the slope at K as their mean (the slope is 1/R, linear in K
         to (1/8 step / R)^2 ~ 3e-5): tracked_pct_T.

  settle at the trim temperature and code C1, one tracking event at the product load and the ladder's
         256 values of K at DC (benches/track_settle.py, whose docstring has the figures:
         track_step_pct, track_settle_us and theirs), between the DC session and the held runs.

Cases (the corner's temperature is the trim temperature): tt trimmed at 27 C, held at 0 and 70 C; ss
trimmed at 0 C, held at 70 C; ff trimmed at 70 C, held at 0 C. Prints code_trim, and per held
temperature T: k_dc_T, drift_dc_pct_T, k_start_T, code_tracked_T (the tracked K), tracked_pct_T,
events_T; then tracked_worst_pct (the largest |tracked_pct_T|, signed) and drift_worst_pct (from
the DC walk). A figure that a run did not measure is not printed; any failed run exits non-zero.
"""
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import blocks  # noqa: E402

# Held temperatures per corner (the trim temperature is the corner's own).
HELD = {"tt": (0.0, 70.0), "ss": (70.0,), "ff": (0.0,)}
WALK_MAX = 8         # a walk of at most this many events runs whole in the transient, from K0
WALK_MIN = 1         # otherwise the transient's walk starts at least this many events from K_dc
SPARE = 1            # strobes beyond the expected walk (the transistors' end may differ from K_dc)
SPACING_US = 34      # TRK strobes: an event starts 3 edges after TRK and is at most two 15-cycle slots
UP_US = 19           # an event that steps the code up is one slot: 15 cycles and the synchroniser's 3
UP_LAST = 2          # the last strobes of an upward walk (and the measuring one) keep SPACING_US
STROBE_US = 92.3     # the first strobe, from the first slot's edge e0: 2.3 us after DONE's edge
SLOT_US = 15
BITS = (("b4", 7), ("b3", 6), ("b2", 5), ("b1", 4), ("b0", 3), ("f2", 2), ("f1", 1), ("f0", 0))


def timing(vdd):
    """cal.sp's times (s): RST_N's release trel and the first slot's edge e0 = trel + 0.5 us."""
    t0 = 10e-6 * min(1.0, 1.62 / vdd)
    trel = math.ceil(round((t0 + 50e-6) / 1e-6, 6)) * 1e-6 + 0.5e-6
    return trel, trel + 0.5e-6


def strobe_times(e0, n, up):
    """Times of TRK's rising edges 0..n (n the measuring one), between two clock edges: every
    SPACING_US; in an upward walk, whose events take one slot, every UP_US but for the last UP_LAST
    gaps before the measuring strobe (where the walk may end with two-slot events). A strobe that
    falls inside an event is ignored by the logic, not queued: the codes read before each strobe
    show it."""
    times, t = [], e0 + STROBE_US * 1e-6
    for k in range(n + 1):
        times.append(t)
        gap = UP_US if (up and k < n - UP_LAST) else SPACING_US
        t += gap * 1e-6
    return times


def dc_trim_code(env):
    """C1: the search in DC operating points at the corner's own temperature (benches/dcsearch.inc)."""
    lines = [env.prologue("Gwadder track bench: the trim code at the trim temperature (DC search)")]
    lines += blocks._top_lines()
    lines += (ROOT / "benches" / "dcdrive.sp").read_text().splitlines()
    lines += [".control", f"option temp={env.temp:g}"]
    lines += (ROOT / "benches" / "dcsearch.inc").read_text().splitlines()
    lines += ["let im = abs(@r.xdut.xtrim.xr0.rbody[i]) * 1e6", "echo \"trk_dc $code $&im\"",
              ".endc", ".end"]
    log, _ = blocks.run_deck(env, "trim_dc", "\n".join(lines) + "\n")
    for line in log.splitlines():
        parts = line.strip().strip('"').split()
        if parts[:1] == ["trk_dc"] and len(parts) == 3:
            code, im = int(float(parts[1])), float(parts[2])
            if im < 5 or not 0 <= code <= 31:
                raise blocks.BlockError(f"trim_dc: the master is off or the code unread ({code}, {im} uA)")
            return code
    raise blocks.BlockError(f"trim_dc: no code printed (see {env.dir / 'trim_dc.log'})")


def _set_k_lines(var):
    """Control lines that set the eight bit sources from the variable $VAR (K, 0..255)."""
    out = [f"let kk = ${var}"]
    for name, bit in BITS:
        out += [f"let vbit = $vhi * (floor(kk / {2 ** bit}) - 2 * floor(kk / {2 ** (bit + 1)}))",
                f"alter v{name} dc = $&vbit"]
    return out


def _fast_lines(var, result):
    """Operating point at K = $VAR with SRCH low, RST and EN high; sets $RESULT to 1 where the ramp
    cell's copy current over the node's capacitance exceeds 0.1 V/us (dcsearch.inc's decision)."""
    return _set_k_lines(var) + [
        "op",
        "let islope = abs(@m.xdut.xramp.xmrs.msky130_fd_pr__nfet_01v8[id]) / $cval",
        "let imw = abs(@r.xdut.xtrim.xr0.rbody[i])",
        f"set {result} = 0",
        "if islope > 1e5",
        f"  set {result} = 1",
        "end",
        "if imw < 5e-6",
        f"  set {result} = -1",
        "end",
        "let spct = 100 * (islope / 1e5 - 1)",
        "set spct = \"$&spct\""]


def dc_walk(env, held):
    """One DC session: C1 (dcsearch.inc at the trim temperature), then at each held temperature the
    slope at K0 (drift) and the boundary b, the largest fast K: from the K that the drift predicts
    (slope ~ 1/R, R(K0) = (23.5 + C1) u, one step of K = u/8: K* = K0 + 8 (23.5 + C1) drift), one
    operating point there and then one a step at a time towards the boundary (a few points, against
    nine for a bisection: each costs ~7 s of gmin stepping with the output cells)."""
    lines = [env.prologue("Gwadder track bench: the trim code (DC search) and tracking's walk in DC")]
    lines += blocks._top_lines()
    lines += (ROOT / "benches" / "dcdrive.sp").read_text().splitlines()
    lines += [".control", f"option temp={env.temp:g}"]
    lines += (ROOT / "benches" / "dcsearch.inc").read_text().splitlines()
    lines += ["echo \"trk_dc $code\"",
              "let k0 = 8 * $code + 7", "set k0 = \"$&k0\"",
              "alter ven dc = $vhi", "alter vrst dc = $vhi", "alter vsrch dc = 0"]

    def walk_loop(direction):
        # direction +1: kt is fast, look above; -1: kt is slow, look below
        out = ["repeat 12", "  if $stop < 1", f"    let kn = $kt {'+' if direction > 0 else '-'} 1",
               "    set kn = \"$&kn\""]
        if direction > 0:
            out += ["    if $kn > 255", "      set b = 255", "      set stop = 1", "    end"]
        else:
            out += ["    if $kn < 0", "      set b = -1", "      set stop = 1", "    end"]
        out += ["    if $stop < 1"]
        out += ["      " + x for x in _fast_lines("kn", "fn")]
        if direction > 0:
            out += ["      if $fn > 0", "        set kt = $kn", "      else", "        set b = $kt",
                    "        set stop = 1", "      end"]
        else:
            out += ["      if $fn > 0", "        set b = $kn", "        set stop = 1", "      else",
                    "        set kt = $kn", "      end"]
        out += ["      if $fn < 0", "        set off = 1", "      end", "    end", "  end", "end"]
        return out

    for temp in held:
        tag = f"{temp:g}"
        lines += [f"option temp={temp:g}", "set off = 0", "set kt = $k0"] + _fast_lines("kt", "fk") + \
            [f"echo \"trk_drift_{tag} $spct $fk\"",
             "let kp = floor($k0 + 8 * (23.5 + $code) * $spct / 100)",
             "if kp < 0", "  let kp = 0", "end", "if kp > 255", "  let kp = 255", "end",
             "set kt = \"$&kp\""] + _fast_lines("kt", "fk") + \
            ["set stop = 0", "set b = -2", "if $fk > 0"] + ["  " + x for x in walk_loop(+1)] + \
            ["else"] + ["  " + x for x in walk_loop(-1)] + ["end",
             "if $fk < 0", "  set off = 1", "end",
             f"echo \"trk_bound_{tag} $b $off\""]
    lines += [".endc", ".end"]
    log, _ = blocks.run_deck(env, "walk_dc", "\n".join(lines) + "\n")
    vals = {}
    for line in log.splitlines():
        parts = line.strip().strip('"').split()
        if parts and parts[0].startswith("trk_"):
            vals[parts[0][4:]] = parts[1:]
    if "dc" not in vals:
        raise blocks.BlockError(f"walk_dc: no trim code printed (see {env.dir / 'walk_dc.log'})")
    c1 = int(float(vals["dc"][0]))
    out = {}
    for temp in held:
        tag = f"{temp:g}"
        if f"drift_{tag}" not in vals or f"bound_{tag}" not in vals:
            raise blocks.BlockError(f"walk_dc: at {tag} C the walk was not printed")
        drift, fk = float(vals[f"drift_{tag}"][0]), int(float(vals[f"drift_{tag}"][1]))
        lo, off = (int(float(v)) for v in vals[f"bound_{tag}"])
        if fk < 0 or off != 0:
            raise blocks.BlockError(f"walk_dc: at {tag} C the master was off at an operating point")
        if lo < -1:
            raise blocks.BlockError(f"walk_dc: at {tag} C the boundary was not found within 12 steps")
        k0 = 8 * c1 + 7
        k_dc = lo if lo >= k0 + 1 else (lo + 1 if lo <= k0 - 2 else k0)
        out[temp] = {"drift": drift, "b": lo, "k_dc": k_dc}
    return c1, out


def start_code(k0, k_dc):
    """The forced search's code Cs, the strobes before the measuring event, and whether the walk
    goes up: the whole walk from K0 where it is at most WALK_MAX events, else from the code nearest
    K_dc that leaves at least WALK_MIN events in the walk's own direction."""
    up = k_dc > k0
    if abs(k_dc - k0) <= WALK_MAX:
        return (k0 - 7) // 8, abs(k_dc - k0) + SPARE, up
    if up:
        cs = (k_dc - WALK_MIN - 7) // 8
    else:
        cs = -((-(k_dc + WALK_MIN - 7)) // 8)
    cs = min(max(cs, 0), 31)
    return cs, abs(k_dc - (8 * cs + 7)) + SPARE, up


def circuit(env, runs):
    """cal.sp's circuit lines (its includes resolved, its .tran left out), xdut with its fine bits
    (F2..F0 from the logic), and the bench's muxes."""
    lines = [env.prologue("Gwadder track bench: cal.sp's circuit, trimmed at one temperature, held at another")]
    lines += blocks._top_lines()
    body = (ROOT / "benches" / "cal.sp").read_text().splitlines()[1:]
    stop = next(i for i, line in enumerate(body) if line.strip().lower() == ".control")
    found = dict.fromkeys(("tready", "textra", "aadc", "adac", "tran"), 0)
    trel, e0 = timing(env.vdd)
    tmax_run = max(strobe_times(e0, n, up)[-1] for _, _, n, up in runs)
    textra = tmax_run - e0 - 90e-6 + 44e-6
    for line in body[:stop]:
        if line.lower().startswith(".include"):
            continue
        if re.match(r"\.param\s+tready\s*=", line):
            line, found["tready"] = ".param tready=0", found["tready"] + 1
        elif re.match(r"\.param\s+textra\s*=", line):
            line, found["textra"] = f".param textra={textra:.6g}", found["textra"] + 1
        elif line.startswith("vtrk "):
            continue  # cal.sp holds TRK low; the bench's strobes (btrk) drive it here
        elif line.startswith(".tran "):
            found["tran"] += 1
            continue
        elif line.startswith("aadc "):
            found["aadc"] += 1
            line = "aadc [clka rstna pd cmpx trk] [dclk drstn dpd dcmp dtrk] adcb"
        elif line.startswith("adac ") and " f2 f1 f0 " in line:
            found["adac"] += 1
        lines.append(line.replace("$ROOT", str(ROOT)))
    if set(found.values()) != {1}:
        raise blocks.BlockError(f"benches/cal.sp: not found once: {found}")
    vdd = env.vdd
    # The comparator mux. Slot i (B(4-i)'s trial) is decided on edge e0 + 15 (i + 1) us; window wi
    # is high from 0.3 us after the slot's first edge to 0.3 us after its decision edge. With fen high,
    # CMPX is fb4 in slot 0 ... fb0 in slot 4, then (sw, half a period after DONE's edge) CMP itself.
    lines.append("* --- track.py: the bench's muxes (forced search, TRK strobes) ---")
    for i in range(5):
        ta = e0 + (SLOT_US * i + 0.3) * 1e-6
        tb = ta + SLOT_US * 1e-6
        lines.append(f"vw{i} w{i} 0 pwl(0 0 {ta:.9g} 0 {ta + 1e-9:.9g} 1 {tb:.9g} 1 {tb + 1e-9:.9g} 0)")
        lines.append(f"vfb{4 - i} fb{4 - i} 0 0")
    tsw = e0 + 90.3e-6
    lines += ["vfen fen 0 0",
              f"vsw sw 0 pwl(0 0 {tsw:.9g} 0 {tsw + 1e-9:.9g} 1)",
              "bforce force 0 v = " + " + ".join(f"v(fb{4 - i}) * v(w{i})" for i in range(5)),
              "bmux cmpx 0 v = v(cmp) + v(fen) * (1 - v(sw)) * (v(force) - v(cmp))"]
    # TRK: strobes 1 us wide at each run's times (strobe_times), from the run's own source (vsel_i
    # high for run i), passed until tend (a time between two strobes, set per run; TRK is low there,
    # so the cut is no step).
    terms = []
    for i, (_, _, n, up) in enumerate(runs):
        pts = ["0 0"]
        for ta in strobe_times(e0, n, up):
            pts += [f"{ta:.9g} 0", f"{ta + 1e-9:.9g} {vdd:.6g}", f"{ta + 1e-6:.9g} {vdd:.6g}",
                    f"{ta + 1.001e-6:.9g} 0"]
        lines += [f"vtrkp{i} trkp{i} 0 pwl(" + " ".join(pts) + ")", f"vsel{i} sel{i} 0 0"]
        terms.append(f"v(sel{i}) * v(trkp{i})")
    lines += ["vtend tend 0 0",
              "btrk trk 0 v = (" + " + ".join(terms) + ") * (1 - u(time - v(tend)))"]
    return lines, e0


def code_lines(name, tvar, vh):
    """Control lines that read K (b4..b0, f2..f0) at $&TVAR and echo it."""
    out = ["let code = 0"]
    for node, bit in BITS:
        out += ["let vb = -1", f"meas tran vb find v({node}) at=$&{tvar}",
                f"if vb > {vh:.6g}", f"let code = code + {2 ** bit}", "end",
                "if vb < 0", "let code = -1000", "end"]
    out.append(f"echo \"trk_{name} $&code\"")
    return out


def ramp_lines(name, vh, after):
    """The slope of the first ramp whose RST falls after AFTER (a time expression)."""
    return [f"let ta = {after}", "let trl = -1", "let tv1 = -1", "let tv2 = -1",
            f"meas tran trl when v(rst)={vh:.6g} fall=1 from=$&ta",
            "meas tran tv1 when v(xdut.vramp)=0.1 rise=1 from=$&trl",
            "meas tran tv2 when v(xdut.vramp)=0.7 rise=1 from=$&trl",
            f"echo \"trk_{name} $&trl $&tv1 $&tv2\""]


def control(env, e0, runs):
    """One ngspice session: one run per held temperature, the search forced to its Cs, n strobes of
    walk and the measuring one. Each transient starts with uic: every source is 0 V at t = 0 but
    VREF, so the operating point (~25 s of gmin stepping with the output cells) is skipped; the
    figures agree with an operating-point start."""
    vh = env.vdd / 2
    out = [".control",
           "save vdd done rst srch b4 b3 b2 b1 b0 f2 f1 f0 xdut.vramp @r.xdut.xtrim.xr0.rbody[i]",
           "alter vfen dc = 1"]
    for i, (held, cs, n, up) in enumerate(runs):
        tag = f"{held:g}"
        times = strobe_times(e0, n, up)
        for bit in range(4, -1, -1):
            out.append(f"alter vfb{bit} dc = {env.vdd * ((cs >> bit) & 1):.6g}")
        out += [f"alter vsel{j} dc = {1 if j == i else 0}" for j in range(len(runs))]
        tend = times[n] + 16e-6
        tstop = times[n] + 36e-6
        out += [f"alter vtend dc = {tend:.9g}", f"option temp={held:g}", f"tran 20n {tstop:.9g} 0 1u uic",
                "let im = abs(@r.xdut.xtrim.xr0.rbody[i])",
                "let im_ua = im[length(im) - 1] * 1e6",
                f"echo \"trk_held{tag}_im $&im_ua\"",
                "let tdone = -1",
                f"meas tran tdone when v(done)={vh:.6g} rise=1",
                f"echo \"trk_held{tag}_tdone $&tdone\"",
                "let tc = tdone + 1u"] + code_lines(f"held{tag}_code", "tc", vh)
        for k in range(0, n + 1):
            out += [f"let tc = {times[k] - 0.5e-6:.9g}"] + code_lines(f"held{tag}_ev{k}", "tc", vh)
        # The measuring event: slot A at K + 1, then slot B at K - 1 (the code holds through both).
        out += ramp_lines(f"held{tag}_slota", vh, f"{times[n]:.9g}")
        out += ramp_lines(f"held{tag}_slotb", vh, "trl + 1u")
        out += [f"let tc = {tstop - 1e-6:.9g}"] + code_lines(f"held{tag}_fcode", "tc", vh)
    out += [".endc", ".end"]
    return out


def slope_pct(name, times, t_lo, t_hi):
    trl, tv1, tv2 = times
    # The ramp runs from RST's fall to its rise on the slot's decision edge, 9 us later; a slow ramp
    # crosses 0.7 V after the strobe (8 us), still before that edge.
    if not (t_lo < trl < tv1 < tv2 < min(t_hi, trl + 8.95e-6)):
        raise blocks.BlockError(f"{name}: the ramp was not measured (release {trl}, {tv1}, {tv2})")
    return 100.0 * (0.6 / (tv2 - tv1) / 1e5 - 1.0)


def main():
    env = blocks.Env()
    lib = ROOT / "build" / "cosim" / "trim_cosim.so"
    if not lib.exists():
        raise blocks.BlockError("build/cosim/trim_cosim.so is missing: make cosim")
    if env.corner not in HELD:
        raise blocks.BlockError(f"no tracking cases for corner {env.corner}")
    held = HELD[env.corner]
    c1, walk = dc_walk(env, held)
    k0 = 8 * c1 + 7
    # One tracking event at the product load, at the trim temperature and code (benches/track_settle.py:
    # track_step_pct, track_settle_us), before the held runs.
    import track_settle  # noqa: E402  (it imports this module)
    track_settle.run(env, c1)
    runs = []
    for temp in held:
        cs, n, up = start_code(k0, walk[temp]["k_dc"])
        runs.append((temp, cs, n, up))
    lines, e0 = circuit(env, runs)
    lines += control(env, e0, runs)
    log, seconds = blocks.run_deck(env, "track", "\n".join(lines) + "\n", timeout=3600)
    vals = {}
    for line in log.splitlines():
        m = re.match(r"^trk_(\w+) (.*)$", line.strip())
        if m:
            vals[m.group(1)] = [float(v) for v in m.group(2).split()]

    def get(key):
        if key not in vals:
            raise blocks.BlockError(f"{key} was not printed (see {env.dir / 'track.log'})")
        return vals[key]

    print(f"# trimmed at {env.temp:g} C: code {c1} (the search in DC operating points), K0 = {k0}")
    print(f"code_trim = {c1}")
    drifts, tracked = [], []
    for temp, cs, n, up in runs:
        times = strobe_times(e0, n, up)
        tag = f"{temp:g}"
        run = f"held{tag}"
        w = walk[temp]
        print(f"# held at {tag} C, DC: slope at K0 {w['drift']:+.4f} %, largest fast K {w['b']}, "
              f"the walk ends at K {w['k_dc']} ({w['k_dc'] - k0:+d} events)")
        print(f"k_dc_{tag} = {w['k_dc']}")
        print(f"drift_dc_pct_{tag} = {w['drift']:.5g}")
        drifts.append(w["drift"])
        im = get(f"{run}_im")[0]
        if im < 5:
            raise blocks.BlockError(f"{run}: the master is off (I_m {im:.3g} uA)")
        tdone = get(f"{run}_tdone")[0]
        if abs(tdone - (e0 + 90e-6)) > 0.2e-6:
            raise blocks.BlockError(f"{run}: DONE at {tdone:.6g} s, not on edge 91 ({e0 + 90e-6:.6g} s)")
        ks = int(get(f"{run}_code")[0])
        if ks != 8 * cs + 7:
            raise blocks.BlockError(f"{run}: the forced search left K {ks}, not {8 * cs + 7}")
        codes = [int(get(f"{run}_ev{k}")[0]) for k in range(n + 1)]
        if min(codes) < 0:
            raise blocks.BlockError(f"{run}: a code bit was not read before a TRK event")
        print(f"# held at {tag} C: the forced search at code {cs} (K {ks}); K before each of {n} TRK "
              f"events and the measuring one: {' '.join(map(str, codes))}")
        print(f"k_start_{tag} = {ks}")
        kf = int(get(f"{run}_fcode")[0])
        if kf != codes[-1]:
            print(f"# held at {tag} C: the code moved in the measuring event ({codes[-1]} -> {kf}): "
                  f"not settled after {n} events; no tracked figure")
            continue
        sa = slope_pct(f"{run} slot A", get(f"{run}_slota"), times[n], times[n] + 20e-6)
        sb = slope_pct(f"{run} slot B", get(f"{run}_slotb"), times[n] + 14e-6, times[n] + 36e-6)
        sf = 0.5 * (sa + sb)
        moved = sum(1 for a, b in zip(codes, codes[1:]) if a != b)
        print(f"# held at {tag} C: K {codes[-1]} (code {codes[-1] >> 3}, fine {codes[-1] & 7}) after "
              f"{moved} moving events; its ramps at K + 1 {sa:+.4f} % and K - 1 {sb:+.4f} %, at K {sf:+.4f} %")
        print(f"code_tracked_{tag} = {codes[-1]}")
        print(f"events_{tag} = {moved}")
        print(f"tracked_pct_{tag} = {sf:.5g}")
        tracked.append(sf)
    print(f"drift_worst_pct = {max(drifts, key=abs):.5g}")
    if len(tracked) == len(runs):
        print(f"tracked_worst_pct = {max(tracked, key=abs):.5g}")
    print(f"# one ngspice session, {seconds:.0f} s wall")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, OSError, ValueError, KeyError, StopIteration) as err:
        print(f"track: {err}", file=sys.stderr)
        sys.exit(1)

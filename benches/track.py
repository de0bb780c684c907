#!/usr/bin/env python3
"""Command bench `track` (design-review R27; architecture.md, Operation 6, In a sensor: Temperature):
the IP trimmed at one temperature and run at another, with the transistors and the trim logic in the
loop (benches/cal.sp's circuit: every cell through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, trim_sar in
d_cosim). ngspice cannot change the temperature inside one transient and trim_sar has no code-load input, so
one ngspice session (the netlist expanded once) runs one transient per temperature:

  trim   at the corner's own temperature, the code C1 that the search reaches there, from the search in
         DC operating points (benches/dcsearch.inc, as the taps, noise and remote benches find it; a
         deck of its own before the session). The transistor loop's own trim at that temperature is
         the cal bench's very simulation (rows slope_trimmed, cal_cycles): run here too, to DONE, it
         cost a third of this bench's CPU (issue 12's CI run), so it runs only there.
  held   at each held temperature, the comparator input of the logic forced by a bench mux (vfen,
         vfb4..vfb0, windows vw0..vw4) until half a period after DONE's edge, bit by bit, so that
         the product logic's own search lands on C1 (checked); its verify ramp at C1 (SRCH low) gives
         drift_pct_T. Then the mux hands CMP back to the comparator and TRK strobes every 34 cycles
         (an event starts on the 3rd edge after TRK and lasts one or two 15-cycle slots: slot A at
         c + 1, slot B at c, SRCH high), n times; the code is read before each strobe, and has
         settled when event n - 1 left it unchanged. Event n + 1 measures: the bench holds SRCH low
         (a second mux on the IP's SRCH input) from just before its strobe, so slot A at c + 1 is not
         fast and slot B runs at c with SRCH low: that ramp's slope is tracked_pct_T (measured as
         drift_pct_T is; the code during it is checked to be the settled code).

Slopes from 0.1 V to 0.7 V against 0.1 V/us, as cal.sp. Cases (the corner's temperature is the trim
temperature): tt trimmed at 27 C, held at 0 and 70 C; ss trimmed at 0 C, held at 70 C; ff trimmed
at 70 C, held at 0 C. Prints code_trim, and per held temperature T: drift_pct_T,
code_tracked_T, tracked_pct_T, then tracked_worst_pct (the largest |tracked_pct_T|, signed), and
drift_worst_pct. A figure that a run did not measure is not printed; any failed run exits non-zero.
If rtl/trim_cosim.v has no TRK input, runs 2 stop at the drift and no tracked figure is printed.
"""
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import blocks  # noqa: E402

# Held temperatures per corner (the trim temperature is the corner's own), and the TRK events before the
# measuring one at each: about the drift over the step at that code (R27: +0.25 %/K; a step is
# 1.8-4 % of the slope), and two more, the last of which must leave the code unchanged.
HELD = {"tt": ((0.0, 5), (70.0, 6)), "ss": ((70.0, 8),), "ff": ((0.0, 10),)}
SPACING_US = 34      # TRK strobes: an event starts 3 edges after TRK and is at most two 15-cycle slots
STROBE_US = 92.3     # the first strobe, from the first slot's edge e0: 2.3 us after DONE's edge
SLOT_US = 15


def has_trk():
    """trim_cosim.v's input vector carries TRK as its last bit once the tracking mode is built."""
    text = (ROOT / "rtl" / "trim_cosim.v").read_text()
    return re.search(r"input\s+logic\s*\[4:0\]\s*din", text) is not None


def timing(vdd):
    """cal.sp's times (s): RST_N's release trel and the first slot's edge e0 = trel + 0.5 us."""
    t0 = 10e-6 * min(1.0, 1.62 / vdd)
    trel = math.ceil(round((t0 + 50e-6) / 1e-6, 6)) * 1e-6 + 0.5e-6
    return trel, trel + 0.5e-6


def strobe(e0, k):
    """Time of TRK's k-th rising edge (k = 0, 1, ...), between two clock edges."""
    return e0 + (STROBE_US + SPACING_US * k) * 1e-6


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


def circuit(env, trk, nmax):
    """cal.sp's circuit lines (its includes resolved, its .tran left out) and the bench's muxes."""
    lines = [env.prologue("Gwadder track bench: cal.sp's circuit, trimmed at one temperature, held at another")]
    lines += blocks._top_lines()
    body = (ROOT / "benches" / "cal.sp").read_text().splitlines()[1:]
    stop = next(i for i, line in enumerate(body) if line.strip().lower() == ".control")
    found = dict.fromkeys(("tready", "textra", "aadc", "adac", "tran"), 0)
    textra = (SPACING_US * (nmax + 1) + 8) * 1e-6
    for line in body[:stop]:
        if line.lower().startswith(".include"):
            continue
        if re.match(r"\.param\s+tready\s*=", line):
            line, found["tready"] = ".param tready=0", found["tready"] + 1
        elif re.match(r"\.param\s+textra\s*=", line):
            line, found["textra"] = f".param textra={textra:.6g}", found["textra"] + 1
        elif line.startswith("vtrk ") and trk:
            continue  # cal.sp holds TRK low; the bench's strobes (btrk) drive it here
        elif line.startswith(".tran "):
            found["tran"] += 1
            continue
        elif line.startswith("aadc "):
            found["aadc"] += 1
            line = ("aadc [clka rstna pd cmpx" + (" trk]" if trk else "]")
                    + " [dclk drstn dpd dcmp" + (" dtrk]" if trk else "]") + " adcb")
        elif line.startswith("adut ") and trk:
            line = line.replace("[dclk drstn dpd dcmp]", "[dclk drstn dpd dcmp dtrk]")
        elif line.startswith("adac "):
            found["adac"] += 1
            line = line.replace(" srch clkc done]", " srchl clkc done]")
        lines.append(line.replace("$ROOT", str(ROOT)))
    if set(found.values()) != {1}:
        raise blocks.BlockError(f"benches/cal.sp: not found once: {found}")
    trel, e0 = timing(env.vdd)
    vdd = env.vdd
    # The comparator mux. Slot i (B(4-i)'s trial) is decided on edge e0 + 15 (i + 1) us; window wi
    # is high from 0.3 us after the slot's first edge to 0.3 us after its decision edge. With fen high,
    # CMPX is fb4 in slot 0 ... fb0 in slot 4, then (sw, half a period after DONE's edge) CMP itself.
    lines.append("* --- track.py: the bench's muxes (forced search, TRK strobes, SRCH low on the last event) ---")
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
    # TRK: strobes 1 us wide every SPACING_US cycles from STROBE_US, passed until tend (a time between
    # two strobes, set per run; TRK is low there, so the cut is no step). SRCH reaches the IP as the
    # logic drives it until tslo, low from there (SRCH is low after DONE between events: no step).
    pts = ["0 0"]
    for k in range(nmax + 1):
        ta = strobe(e0, k)
        pts += [f"{ta:.9g} 0", f"{ta + 1e-9:.9g} {vdd:.6g}", f"{ta + 1e-6:.9g} {vdd:.6g}",
                f"{ta + 1.001e-6:.9g} 0"]
    lines += ["vtrkp trkp 0 pwl(" + " ".join(pts) + ")",
              "vtend tend 0 0",
              "btrk trk 0 v = v(trkp) * (1 - u(time - v(tend)))",
              "vtslo tslo 0 1",
              "bsrch srch 0 v = v(srchl) * (1 - u(time - v(tslo)))"]
    return lines, e0


def code_lines(name, tvar, vh):
    out = ["let code = 0"]
    for bit in range(4, -1, -1):
        out += ["let vb = -1", f"meas tran vb find v(b{bit}) at=$&{tvar}",
                f"if vb > {vh:.6g}", f"let code = code + {2 ** bit}", "end",
                "if vb < 0", "let code = -100", "end"]
    out.append(f"echo \"trk_{name} $&code\"")
    return out


def ramp_lines(name, vh, after):
    """The slope of the first ramp whose RST falls after AFTER (a time expression)."""
    return [f"let ta = {after}", "let trl = -1", "let tv1 = -1", "let tv2 = -1",
            f"meas tran trl when v(rst)={vh:.6g} fall=1 from=$&ta",
            "meas tran tv1 when v(xdut.vramp)=0.1 rise=1 from=$&trl",
            "meas tran tv2 when v(xdut.vramp)=0.7 rise=1 from=$&trl",
            f"echo \"trk_{name} $&trl $&tv1 $&tv2\""]


def control(env, e0, cases, trk, c1):
    """One ngspice session: one run per held temperature, the search forced to C1. Each transient starts
    with uic: every source is 0 V at t = 0 but VREF, so the operating point (~25 s of gmin stepping
    with the output cells) is skipped; the figures agree with an operating-point start."""
    vh = env.vdd / 2
    out = [".control",
           "save vdd done rst srch b4 b3 b2 b1 b0 xdut.vramp @r.xdut.xtrim.xr0.rbody[i]"]

    def common(run):
        return ["let im = abs(@r.xdut.xtrim.xr0.rbody[i])",
                "let im_ua = im[length(im) - 1] * 1e6",
                f"echo \"trk_{run}_im $&im_ua\"",
                "let tdone = -1",
                f"meas tran tdone when v(done)={vh:.6g} rise=1",
                f"echo \"trk_{run}_tdone $&tdone\"",
                "let tc = tdone + 1u"] + code_lines(f"{run}_code", "tc", vh) + \
            ramp_lines(f"{run}_verify", vh, f"tdone - {SLOT_US}u")

    # The forced bits: the trim code C1.
    for bit in range(4, -1, -1):
        out.append(f"alter vfb{bit} dc = {env.vdd * ((c1 >> bit) & 1):.6g}")
    out.append("alter vfen dc = 1")
    for held, n in cases:
        tag = f"{held:g}"
        if trk:
            # n events, then the measuring one (SRCH held low from just before its strobe).
            tend = strobe(e0, n) + 16e-6
            tslo = strobe(e0, n) - 0.5e-6
            tstop = strobe(e0, n) + 36e-6
            out += [f"alter vtend dc = {tend:.9g}", f"alter vtslo dc = {tslo:.9g}"]
        else:
            tstop = e0 + 100e-6
        out += [f"option temp={held:g}", f"tran 20n {tstop:.9g} 0 1u uic"] + common(f"held{tag}")
        if trk:
            for k in range(1, n + 1):
                out += [f"let tc = {strobe(e0, k) - 0.5e-6:.9g}"] + code_lines(f"held{tag}_ev{k}", "tc", vh)
            # The measuring event: slot A at c + 1 (not fast with SRCH low, as it was not with SRCH
            # high), then slot B at c: its ramp, the second after the strobe, is the tracked slope.
            out += ramp_lines(f"held{tag}_slota", vh, f"{strobe(e0, n):.9g}")
            out += ramp_lines(f"held{tag}_final", vh, "trl + 1u")
            out += ["let tc = trl + 4u"] + code_lines(f"held{tag}_fcode", "tc", vh)
            out += ["let srchmax = 0", f"meas tran srchmax max v(srch) from={strobe(e0, n):.9g} to={tstop:.9g}",
                    f"echo \"trk_held{tag}_srchmax $&srchmax\""]
    out += [".endc", ".end"]
    return out


def slope_pct(name, times, t_lo, t_hi):
    trl, tv1, tv2 = times
    # The ramp runs from RST's fall to its rise on the slot's decision edge, 9 us later; a slow ramp
    # (ff held at 0 C: -17 %) crosses 0.7 V after the strobe (8 us), still before that edge.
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
    trk = has_trk()
    cases = HELD[env.corner]
    lines, e0 = circuit(env, trk, max(n for _, n in cases))
    c1 = dc_trim_code(env)
    lines += control(env, e0, cases, trk, c1)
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

    def check_run(run, temp):
        im = get(f"{run}_im")[0]
        if im < 5:
            raise blocks.BlockError(f"{run}: the master is off (I_m {im:.3g} uA)")
        tdone = get(f"{run}_tdone")[0]
        if abs(tdone - (e0 + 90e-6)) > 0.2e-6:
            raise blocks.BlockError(f"{run}: DONE at {tdone:.6g} s, not on edge 91 ({e0 + 90e-6:.6g} s)")
        code = int(get(f"{run}_code")[0])
        if code < 0:
            raise blocks.BlockError(f"{run}: a code bit was not read")
        slope = slope_pct(run, get(f"{run}_verify"), e0 + 75e-6, tdone)
        return im, code, slope

    print(f"# trimmed at {env.temp:g} C: code {c1} (the search in DC operating points)")
    print(f"code_trim = {c1}")
    drifts, tracked = [], []
    for held, n in cases:
        tag = f"{held:g}"
        run = f"held{tag}"
        im2, c2, s2 = check_run(run, held)
        if c2 != c1:
            raise blocks.BlockError(f"{run}: the forced search reached code {c2}, not {c1}")
        print(f"# held at {tag} C, code {c1}: verify slope {s2:+.4f} % (I_m at the end of the run {im2:.4g} uA)")
        print(f"drift_pct_{tag} = {s2:.5g}")
        drifts.append(s2)
        if not trk:
            print(f"# held at {tag} C: rtl/trim_cosim.v has no TRK input; no tracking")
            continue
        codes = [int(get(f"{run}_ev{k}")[0]) for k in range(1, n + 1)]
        print(f"# held at {tag} C: the code after each of {n} TRK events: {' '.join(map(str, codes))}")
        if min(codes) < 0:
            raise blocks.BlockError(f"{run}: a code bit was not read after a TRK event")
        if n < 2 or codes[-1] != codes[-2]:
            print(f"# held at {tag} C: the code has not settled after {n} events; no tracked figure")
            continue
        if get(f"{run}_srchmax")[0] > 0.1 * env.vdd:
            raise blocks.BlockError(f"{run}: SRCH was not held low on the measuring event")
        if int(get(f"{run}_fcode")[0]) != codes[-1]:
            raise blocks.BlockError(f"{run}: the measuring ramp ran at code {int(get(f'{run}_fcode')[0])},"
                                    f" not at the tracked code {codes[-1]}")
        sf = slope_pct(f"{run} final", get(f"{run}_final"), strobe(e0, n), strobe(e0, n) + 36e-6)
        print(f"# held at {tag} C: code {codes[-1]} after tracking, its ramp (SRCH low) {sf:+.4f} %")
        print(f"code_tracked_{tag} = {codes[-1]}")
        print(f"tracked_pct_{tag} = {sf:.5g}")
        tracked.append(sf)
    print(f"drift_worst_pct = {max(drifts, key=abs):.5g}")
    if trk and len(tracked) == len(cases):
        print(f"tracked_worst_pct = {max(tracked, key=abs):.5g}")
    print(f"# one ngspice session, {seconds:.0f} s wall")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, OSError, ValueError, KeyError, StopIteration) as err:
        print(f"track: {err}", file=sys.stderr)
        sys.exit(1)

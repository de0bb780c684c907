#!/usr/bin/env python3
"""The settling deck of the track bench (issue 16; design-review R33, R34; architecture.md, "At a
sensor's scale"): what one tracking event does to the columns, with the product load. benches/track.py
runs it (run()) at the trim code of its own DC session, so the two share one DC search; alone, under
signoff as a command bench, main() finds the code first.

  step   the trim code C from the search in DC operating points at the corner (benches/dcsearch.inc,
         the track bench's DC session), so K0 = 8 C + 7 (fine 111, as the search leaves it). The
         whole top as benches/fixture.sp wires it (every line with its thousand columns and 2 pF,
         every current output into its remote group), with xdut the IP with its fine bits as ports
         (top/gwadder.spice, F2..F0 after B0). Its operating point at
         the event's end code K0 - 1 gives each measured column's new current; the transient starts
         from the operating point at K0 and runs one tracking event as rtl/trim_sar.sv drives the
         bits, the event that steps the code down (two slots): from TSTART, slot A at K0 + 1 (15 us,
         RST high for 6), slot B at K0 - 1 (15 us), EN high through both, SRCH low; from the event's
         end TEND = TSTART + 30 us the code is K0 - 1, EN low, RST high. The columns of taps 3, 6
         and 12 (the measured column of each line, i(v.xloadK.vns)) are read to TEND + TTAIL.
  ladder master and trim_res alone (as the model's ladder run) at DC over all 256 values of
         K = 8 code + fine, SRCH low, at the corner's temperature: I_m, which every tap copies.

Prints:
  track_code             C, the DC search's code; track_k0 = 8 C + 7
  track_step_top_pct     the largest |change| of the three columns from K0 to K0 - 1 (the top)
  track_step_ladder_pct  the largest |change| of I_m from one step of K over 0..255 (the ladder)
  track_step_pct         the larger of the two: the largest change of the slope (and of every tap)
                         from one tracking event, which moves K by one
  track_settle_us_K      from TEND until column K stays within 0.1% of its new value (K = 3, 6, 12)
  track_settle_us        the largest of the three
A figure that a run did not measure is not printed; a failed run exits non-zero.
"""
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import track  # noqa: E402

TAPS = (3, 6, 12)
TSTART = 20e-6     # the event's first edge
SLOT = 15e-6       # a slot: RST high for 6 cycles, the ramp and the strobe, the decision edge
RST_HIGH = 6e-6
TTAIL = 1.2e-3     # read after the event's end (tap 12's line settles in ~0.4-0.5 ms)
TMAX = 2e-6        # the longest time step: the lines settle over hundreds of us
BAND = 1e-3        # within 0.1% of the new value


def bit_pwl(name, node, k_seq, bit, vdd, final):
    """A bit source: its DC value (the operating point) at the final code, its transient from K0 through
    the event's codes; each change a 1 ns edge, as the logic's dac_bridge makes it."""
    def level(k):
        return vdd * ((k >> bit) & 1)
    pts = [f"0 {level(k_seq[0][1]):.6g}"]
    prev = level(k_seq[0][1])
    for t, k in k_seq[1:]:
        lv = level(k)
        if lv != prev:
            pts += [f"{t:.9g} {prev:.6g}", f"{t + 1e-9:.9g} {lv:.6g}"]
            prev = lv
    return f"{name} {node} 0 dc {level(final):.6g} pwl({' '.join(pts)})"


def level_pwl(name, node, edges, vdd):
    """A logic level from (time, 0/1) pairs, the first at t = 0; 1 ns edges."""
    pts = [f"0 {vdd * edges[0][1]:.6g}"]
    prev = edges[0][1]
    for t, v in edges[1:]:
        if v != prev:
            pts += [f"{t:.9g} {vdd * prev:.6g}", f"{t + 1e-9:.9g} {vdd * v:.6g}"]
            prev = v
    return f"{name} {node} 0 dc {vdd * edges[-1][1]:.6g} pwl({' '.join(pts)})"


def settle_deck(env, k0):
    k1 = k0 - 1
    tend = TSTART + 2 * SLOT
    vdd = env.vdd
    k_seq = [(0.0, k0), (TSTART, min(k0 + 1, 255)), (TSTART + SLOT, max(k0 - 1, 0))]
    lines = [env.prologue("Gwadder track_settle bench: one tracking event (a fine step down) at the product load")]
    lines += blocks._top_lines()
    lines += [f"vvdd vdd 0 {vdd:.6g}", "vpd pd 0 0", "vref vref 0 0.8", "vclkc clkc 0 0", "vsrch srch 0 0"]
    # RST: high in DONE, low from edge +6 to the decision edge +15 of each slot; EN high in the event.
    lines.append(level_pwl("vrst", "rst", [(0.0, 1), (TSTART + RST_HIGH, 0), (TSTART + SLOT, 1),
                                           (TSTART + SLOT + RST_HIGH, 0), (tend, 1)], vdd))
    lines.append(level_pwl("ven", "en", [(0.0, 0), (TSTART, 1), (tend, 0)], vdd))
    for bit, name in ((7, "b4"), (6, "b3"), (5, "b2"), (4, "b1"), (3, "b0"), (2, "f2"), (1, "f1"), (0, "f0")):
        lines.append(bit_pwl(f"v{name}", name, k_seq, bit, vdd, k1))
    lines.append(".nodeset v(vn)=0.45 v(vr)=0.09")
    probes = " ".join(f"v.xload{k}.vns#branch" for k in TAPS)
    tstop = tend + TTAIL
    ctl = [".control", f"option temp={env.temp:g}",
           f"save {probes} @r.xdut.xtrim.xr0.rbody[i] v(b0) v(f0) v(en)",
           "op",
           "let imf = abs(@r.xdut.xtrim.xr0.rbody[i]) * 1e6",
           "echo \"settle_final_im $&imf\""]
    for k in TAPS:
        ctl += [f"let ik = abs(v.xload{k}.vns#branch)", f"echo \"settle_final_{k} $&ik\""]
    ctl += [f"tran 50n {tstop:.9g} 0 {TMAX:.3g}",
            "let im = abs(@r.xdut.xtrim.xr0.rbody[i]) * 1e6",
            "let im0 = im[0]",
            "echo \"settle_im0 $&im0\"",
            "set wr_singlescale", "set wr_vecnames",
            f"wrdata settle_cols.txt {probes}",
            ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n", tend


def ladder_k_deck(env):
    """Master and trim_res alone at DC, the combined code K swept over 0..255, SRCH low."""
    lines = [env.prologue("Gwadder track_settle bench: master and trim_res at all 256 values of K"),
             "vdd vdd 0 {vdd}", "vpd pd 0 0", "vsrch srch 0 0", "vk kcode 0 0", "vio iout 0 1.0"]
    for bit, name in ((7, "b4"), (6, "b3"), (5, "b2"), (4, "b1"), (3, "b0"), (2, "f2"), (1, "f1"), (0, "f0")):
        lines.append(f"b{name} {name} 0 v = {{vdd}} * (floor(floor(v(kcode) + 0.5) / {2 ** bit})"
                     f" - 2 * floor(floor(v(kcode) + 0.5) / {2 ** (bit + 1)}))")
    lines += ["xmaster vdd 0 pd vr vn vk vpg vpg iout vcp master",
              "xtrim vr 0 b4 b3 b2 b1 b0 f2 f1 f0 srch vdd trim_res",
              ".nodeset v(vn)=0.45 v(vr)=0.09",
              ".control", "option reltol=1e-6 abstol=1e-15 vntol=1e-9", f"option temp={env.temp:g}",
              "save @r.xtrim.xr0.rbody[i]", "dc vk 0 255 1",
              "set wr_singlescale", "wrdata ladder_k.txt @r.xtrim.xr0.rbody[i]", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(env, code):
    """The ladder run and the event at the product load at trim code CODE; prints the figures."""
    _, t_lad = blocks.run_deck(env, "ladder_k", ladder_k_deck(env))
    rows = [line.split() for line in (env.dir / "ladder_k.txt").read_text().splitlines() if line.strip()]
    im = [abs(float(r[1])) for r in rows if len(r) == 2]
    if len(im) != 256 or min(im) < 5e-6:
        raise blocks.BlockError("ladder_k: not every K was measured with the master running")
    steps = [100.0 * (im[k] / im[k + 1] - 1.0) for k in range(255)]
    if min(steps) <= 0:
        raise blocks.BlockError(f"ladder_k: a step of K does not lower I_m (K {steps.index(min(steps))})")
    worst_k = max(range(255), key=lambda k: steps[k])
    k0 = 8 * code + 7
    deck, tend = settle_deck(env, k0)
    log, seconds = blocks.run_deck(env, "settle", deck, timeout=3600)
    vals = {}
    for line in log.splitlines():
        m = re.match(r"^settle_(\w+) (\S+)$", line.strip().strip('"'))
        if m:
            vals[m.group(1)] = float(m.group(2))
    for key in ["final_im", "im0"] + [f"final_{k}" for k in TAPS]:
        if key not in vals:
            raise blocks.BlockError(f"settle: {key} was not printed (see {env.dir / 'settle.log'})")
    if vals["final_im"] < 5 or vals["im0"] < 5:
        raise blocks.BlockError(f"settle: the master is off ({vals['im0']}, {vals['final_im']} uA)")
    data = [line.split() for line in (env.dir / "settle_cols.txt").read_text().splitlines()[1:] if line.strip()]
    t = [float(r[0]) for r in data]
    cols = {k: [abs(float(r[1 + i])) for r in data] for i, k in enumerate(TAPS)}
    if not data or t[-1] < tend + 0.9 * TTAIL:
        raise blocks.BlockError("settle: the transient did not reach its end")
    print(f"# trim code {code} (DC search at {env.temp:g} C), K0 = {k0}: one event K0 -> K0 + 1 (slot A)"
          f" -> K0 - 1 (slot B, kept); I_m {vals['im0']:.4g} -> {vals['final_im']:.4g} uA")
    print(f"track_code = {code}")
    print(f"track_k0 = {k0}")
    step_top, settle = 0.0, {}
    for k in TAPS:
        new, old = vals[f"final_{k}"], cols[k][0]
        step = 100.0 * (new / old - 1.0)
        step_top = max(step_top, abs(step))
        out = [ti for ti, v in zip(t, cols[k]) if abs(v / new - 1.0) > BAND]
        if out and out[-1] >= t[-1]:
            raise blocks.BlockError(f"settle: column {k} is not within 0.1% at the run's end")
        last = out[-1] if out else tend
        settle[k] = max(0.0, last - tend) * 1e6
        peak = max(abs(v / new - 1.0) for ti, v in zip(t, cols[k]) if ti >= TSTART) * 100
        print(f"# column {k}: {old * 1e9:.5g} -> {new * 1e9:.5g} nA ({step:+.4f} %), largest excursion "
              f"{peak:.3f} % during and after the event, within 0.1% from {settle[k]:.1f} us after its end")
        print(f"track_settle_us_{k} = {settle[k]:.4g}")
    print(f"track_step_top_pct = {step_top:.4g}")
    print(f"# ladder: the largest step of I_m over K = 0..255 at {env.temp:g} C is {steps[worst_k]:.4f} % "
          f"(K {worst_k} -> {worst_k + 1}); at K0 {steps[min(k0, 254)]:.4f} %, at K0 - 1 {steps[k0 - 1]:.4f} %")
    print(f"track_step_ladder_pct = {steps[worst_k]:.4g}")
    print(f"track_step_pct = {max(step_top, steps[worst_k]):.4g}")
    print(f"track_settle_us = {max(settle.values()):.4g}")
    print(f"# ladder run {t_lad:.0f} s, settle run {seconds:.0f} s wall")


def main():
    """Alone (python3 benches/track_settle.py under signoff): the trim code from the DC search first.
    The track bench runs run() itself with the code of its own DC session."""
    env = blocks.Env()
    run(env, track.dc_trim_code(env))


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, OSError, ValueError, KeyError, StopIteration, IndexError) as err:
        print(f"track_settle: {err}", file=sys.stderr)
        sys.exit(1)

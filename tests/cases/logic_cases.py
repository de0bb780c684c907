#!/usr/bin/env python3
"""Writes tests/cases/logic_cases.txt, the case list of the trim logic's bench (tests/trim_sar_tb.sv).

Run from the project's root: python3 tests/cases/logic_cases.py. The list is committed; edit this
script, not the list. Times are from rst_n's release, t_rel, which lies 300 ns before a rising clock
edge: rising edge n after the release (n = 1, 2, ...) is at 300 + 1000 (n - 1) ns. Slot k (k = 0..4
the trials of B4..B0, 5 the verify ramp) starts on edge 1 + 15 k; its RST is released on edge
7 + 15 k, CLKC strobes on edge 15 + 15 k and the decision falls on edge 16 + 15 k (DONE on edge 91).
"""
import sys

OUT = "tests/cases/logic_cases.txt"

# The comparator's random band of the noisy cases: +-6 mV holds the comparator's offset (3 sigma of
# 0.7 mV) and the kickback's decision point (-2.1 to -2.9 mV, docs/failures.md) with margin, and is
# less than half a step at the strobe anywhere in the range (0.8 V / (23 + c) / 2 >= 7.4 mV at c = 31),
# so at most one trial code can fall inside it and the search ends within one code of the target.
BAND_MV = 6.0


def edge_ns(n):
    """Time of rising edge n after the release, from the release."""
    return 300 + 1000 * (n - 1)


def main():
    rows = []

    def add(name, kind, target, seed=0, band=0.0, at=0.0, width=0.0):
        rows.append((name, kind, target, seed, band, at, width))

    # Every target from code 0 to 31 and the half-code points between them, and beyond the range.
    for t2 in range(-2, 65):
        t = t2 / 2
        add(f"clean_t{t:+05.1f}", "clean", t)
    for t in (-4.0, 35.0, 3.3, 12.7, 20.25, 29.75):
        add(f"clean_t{t:+05.2f}", "clean", t)

    # A comparator that flips at random within +-BAND_MV of VREF: every half-code point (the
    # threshold falls on a trial code) with three seeds, every integer target with one.
    for t2 in range(1, 62, 2):
        for seed in (11, 23, 37):
            add(f"noisy_t{t2 / 2:04.1f}_s{seed}", "noisy", t2 / 2, seed, BAND_MV)
    for t in range(0, 32):
        add(f"noisy_t{t:04.1f}_s5", "noisy", float(t), 5, BAND_MV)
    # Targets a fifth of a code from the threshold (inside the band at every code).
    for t in (0.3, 7.7, 15.3, 15.7, 30.3):
        add(f"noisy_t{t:04.1f}_s41", "noisy", t, 41, BAND_MV)

    # PD pulses shorter than a clock period, through the search; the right code after the restart.
    pulses = [
        ("pd_idle", 100, 100, 12.0),             # before edge 1: the search has not started
        ("pd_s0_reset", 3500, 600, 12.0),        # slot 0, RST high, between edges 4 and 5
        ("pd_s0_ramp_span", 8000, 500, 3.0),     # slot 0's ramp, across edge 9
        ("pd_s1_glitch", 20000, 2, 25.0),        # slot 1, a 2 ns pulse
        ("pd_s2_ramp", 39500, 600, 7.5),         # slot 2's ramp, between edges 40 and 41
        ("pd_s2_strobe_span", 44200, 200, 17.0), # across slot 2's strobe, edge 45
        ("pd_s2_decision", 44500, 250, 30.0),    # after slot 2's strobe, before its decision
        ("pd_s3_reset", 47400, 800, 0.0),        # slot 3, RST high
        ("pd_s4_ramp", 69000, 900, 31.0),        # slot 4's ramp, across edge 70
        ("pd_s5_verify", 83500, 700, 19.5),      # the verify ramp
        ("pd_before_done", 89600, 500, 12.0),    # after the verify strobe, before DONE's edge 91
    ]
    for name, at, width, t in pulses:
        add(name, "pd_pulse", t, 0, 0.0, at, width)

    # PD held: mid-search for 150 cycles; from inside the reset through the release (as at
    # power-up with PD high) for 60 and 200 cycles; across the release and its first edge only.
    add("pd_held_mid", "pd_held", 20.0, 0, 0.0, 30500, 150000)
    add("pd_held_power", "pd_held", 9.0, 0, 0.0, -2500, 60000)
    add("pd_held_power_long", "pd_held", 26.5, 0, 0.0, -2500, 200000)
    add("pd_held_at_release", "pd_held", 14.0, 0, 0.0, -500, 1700)
    add("pd_held_verify", "pd_held", 4.0, 0, 0.0, 80100, 20000)

    # PD after DONE (edge 91, at 90300 ns): a pulse, a long hold, one just after DONE's edge.
    add("pd_done_pulse", "pd_done", 12.0, 0, 0.0, 92000, 500)
    add("pd_done_held", "pd_done", 22.0, 0, 0.0, 95000, 100000)
    add("pd_done_edge", "pd_done", 1.5, 0, 0.0, 90500, 200)

    # rst_n pulled low: in slot 0, in slot 2's ramp, while CLKC is high (slot 2's strobe, clock
    # high from 44300 to 44800 ns), in the verify ramp, and after DONE; then a clean search.
    add("rstn_s0", "rstn", 12.0, 0, 0.0, 2700, 400)
    add("rstn_s2_ramp", "rstn", 7.0, 0, 0.0, 40100, 1500)
    add("rstn_clkc_high", "rstn", 28.0, 0, 0.0, 44500, 1000)
    add("rstn_verify", "rstn", 16.0, 0, 0.0, 85000, 2000)
    add("rstn_after_done", "rstn", 0.5, 0, 0.0, 95000, 1000)

    # No stimulus within 5 ns of a clock edge (the bench samples 1 ns after each edge).
    for name, kind, t, seed, band, at, width in rows:
        for ev in (at, at + width):
            if kind in ("clean", "noisy"):
                continue
            phase = (ev - 300) % 500
            if phase < 5 or phase > 495:
                sys.exit(f"{name}: an event at {ev} ns lies within 5 ns of a clock edge")

    with open(OUT, "w") as f:
        f.write("# Case list of the trim logic's bench (tests/trim_sar_tb.sv).\n")
        f.write("# Generated by tests/cases/logic_cases.py (edit that, then run it from the project's root).\n")
        f.write("# target: the behavioural master's ideal code (tests/trim_model.sv); seed: $urandom seed of the\n")
        f.write("# comparator's random band of +-band_mv; at_ns, width_ns: the case's event from rst_n's release.\n")
        f.write("# name                     kind      target  seed  band_mv    at_ns  width_ns\n")
        for name, kind, t, seed, band, at, width in rows:
            f.write(f"{name:<26} {kind:<9} {t:6.2f} {seed:5d} {band:8.1f} {at:8.0f} {width:9.0f}\n")
    print(f"wrote {OUT}: {len(rows)} cases")


if __name__ == "__main__":
    main()

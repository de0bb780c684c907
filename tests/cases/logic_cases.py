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


TRK_HIGH = 5000   # ns: TRK's high time in the bench (tests/trim_sar_tb.sv, TRK_HIGH)
DONE_EDGE = 91    # DONE rises on rising edge 91 after the release
RESTART = 50      # the master's edges after PD falls: the search's restart, and TRK's wait (R40)
FRAMES = 110      # TRK edges of a frames case: 10 to settle, then the 100 counted
FRAME_NS = 34000  # their spacing: an event (at most 30 cycles) and the synchroniser's 3


def first_edge_after(t):
    """The first rising edge n (n >= 1) after time t (from the release)."""
    n = 1
    while edge_ns(n) <= t:
        n += 1
    return n


def fast(code, target):
    """The model's comparator with SRCH high after an 8 us ramp: VRAMP above VREF, i.e.
    S0 (23 + target + 1/2) / (23 + code) * 8 us > 0.8 V (tests/trim_model.sv)."""
    return code < target + 0.5


def search_code(target):
    code = 0
    for k in range(4, -1, -1):
        if fast(code | (1 << k), target):
            code |= 1 << k
    return code


def fast_k(k, target):
    """The model's comparator at the combined code K = 8 code + fine with SRCH low (a tracking slot):
    S0 (23 + target + 1/2) / (23 + code + 1/2 - (7 - fine)/8) * 8 us > 0.8 V, i.e. K < 8 target + 7
    (tests/trim_model.sv)."""
    return k < 8 * target + 7


def track_expect(target, target2, trk_ns, n, gap, pd_at, pd_w):
    """End code K (8 code + fine) and event count of a track case, from the rules of trim_sar's
    header: the search leaves K = 8 c + 7; an edge of TRK is seen on the 3rd rising edge after it;
    there, in DONE, with the abort flag low (PD high at the edge, or fallen after the edge three
    before) and, after a PD in DONE, on the 50th edge after PD fell or later, it starts an event:
    slot A at min(K + 1, 255), 15 edges; if not fast (SRCH low), slot B at max(K - 1, 0), 15 more;
    not fast there: K - 1, else K. PD during an event ends it on the next abort edge with K."""
    k = 8 * search_code(target) + 7
    pd_fall_edge = first_edge_after(pd_at + pd_w) - 1 if pd_w > 0 else -100
    pd_in_done = pd_w > 0 and pd_at > edge_ns(DONE_EDGE)

    def pd_high_at(e):
        return pd_w > 0 and pd_at < edge_ns(e) < pd_at + pd_w

    def abort(e):
        return pd_high_at(e) or 0 < e - pd_fall_edge <= 2

    def held(e):
        return pd_in_done and edge_ns(e) > pd_at and e - pd_fall_edge < RESTART

    free_from, events = DONE_EDGE + 1, 0
    for i in range(n):
        k0 = first_edge_after(trk_ns + i * gap) + 2
        if k0 < free_from or abort(k0) or held(k0):
            continue
        events += 1
        up = min(k + 1, 255)
        if fast_k(up, target2):
            new, end = up, k0 + 15
        else:
            down = max(k - 1, 0)
            new, end = (k if fast_k(down, target2) else down), k0 + 30
        aborted = [e for e in range(k0 + 1, end + 1) if abort(e)]
        if aborted:
            end, new = aborted[0], k
        k, free_from = new, end + 1
    return k, events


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

    # Tracking (rtl/trim_sar.sv, header; architecture.md, Operation 6): a clean search at target,
    # then the target moves to target2 on DONE's edge (edge 91, at 90300 ns) and TRK rises trk_n
    # times from trk_ns, trk_gap_ns apart (each high for 5 us); a PD pulse at at_ns for width_ns
    # when width_ns > 0. The expected end code and event count come from track_expect (the rules
    # written out here, apart from the bench's edge-by-edge reference).
    # K* = 8 target2 + 7 is the tracking threshold in the combined code (fast_k): a target whose K*
    # lies between K - 1 and K + 1 holds K; the search leaves K = 8 c + 7.
    tracks = [
        # name                    target target2  trk_ns  n    gap    pd_at  pd_w
        ("trk_up",                 12.2,  12.2,   100600, 1,     0,     0,     0),   # K* 104.6: 103 -> 104
        ("trk_down",               12.2,  11.7,   100600, 1,     0,     0,     0),   # K* 100.6: 103 -> 102
        ("trk_held",               12.2,  11.95,  100600, 1,     0,     0,     0),   # K* 102.6: 103 held
        ("trk_held_low_edge",      12.2,  11.87625, 100600, 1,   0,     0,     0),   # K* 102.01: held
        ("trk_held_high_edge",     12.2,  12.12375, 100600, 1,   0,     0,     0),   # K* 103.99: held
        ("trk_up_three_frames",     5.2,   5.45,  100600, 3, 40000,     0,     0),   # 47 -> 50
        ("trk_down_three_frames",  20.2,  19.55,  100600, 3, 40000,     0,     0),   # 167 -> 164
        ("trk_during_search",      12.2,  12.2,    30600, 1,     0,     0,     0),
        ("trk_search_held_over",    7.2,   9.2,    60600, 1,     0,     0,     0),
        ("trk_seen_on_done_edge",  14.2,  15.2,    87600, 1,     0,     0,     0),
        ("trk_seen_after_done",    14.2,  15.2,    88600, 1,     0,     0,     0),
        ("trk_under_pd",           12.2,  13.2,   100600, 1,     0, 99600,  3000),
        ("trk_at_pd_fall",         12.2,  13.2,   100600, 1,     0, 97600,  4000),
        ("trk_after_pd",           12.2,  13.2,   100600, 1,     0, 95600,  2000),   # 3 edges after: ignored
        ("trk_pd_wait_49",         12.2,  13.2,   143600, 1,     0, 95600,  2000),   # edge 49 after PD: ignored
        ("trk_pd_wait_50",         12.2,  13.2,   144600, 1,     0, 95600,  2000),   # edge 50 after PD: taken
        ("trk_pd_short_wait",      12.2,  13.2,   142600, 1,     0, 96100,   300),   # a short pulse: 49, ignored
        ("trk_pd_short_wait_50",   12.2,  13.2,   143600, 1,     0, 96100,   300),   # a short pulse: 50, taken
        ("trk_pd_aborts_slot_a",   12.2,  13.2,   100600, 1,     0,108600,   500),
        ("trk_pd_aborts_slot_b",   12.2,  11.2,   100600, 1,     0,125600,  3000),
        ("trk_pd_abort_then_wait", 12.2,  11.2,   100600, 2, 40600,125600,  3000),   # the 2nd edge 49 after
        ("trk_back_to_back",       12.2,  14.2,   100600, 2, 10000,     0,     0),
        ("trk_back_to_back_late",  12.2,  10.2,   100600, 2, 30600,     0,     0),
        ("trk_min_spacing",        12.2,  10.2,   100600, 2, 33000,     0,     0),
        ("trk_top_held",           31.3,  35.0,   100600, 1,     0,     0,     0),   # 255 saturated
        ("trk_top_down",           31.3,  29.6,   100600, 1,     0,     0,     0),
        ("trk_top_up_from_30",     30.2,  31.3,   100600, 1,     0,     0,     0),
        ("trk_bottom_held",        -1.0,  -3.0,   100600, 9, 40000,     0,     0),   # 7 -> 0, then held at 0
        ("trk_bottom_up",          -1.0,   0.8,   100600, 1,     0,     0,     0),
        ("trk_bottom_down",         1.2,  -0.7,   100600, 2, 40000,     0,     0),
    ]
    track_rows = []
    for name, t, t2, trk_ns, n, gap, pd_at, pd_w in tracks:
        code_end, events = track_expect(t, t2, trk_ns, n, gap, pd_at, pd_w)
        add(name, "track", t, 0, 0.0, pd_at, pd_w)
        track_rows.append((t2, trk_ns, n, gap, code_end, events))

    # Frames (R33): one TRK a frame (FRAME_NS apart, FRAMES of them) at a fixed temperature, the
    # comparator's decision random within +-band_mv of VREF: the bench counts the code changes in the
    # last 100 frames (track_toggles) and checks that K ends in its hold band. band: R33's +-0.3 mV
    # (the comparator's noise) and +-0.8 mV (under half a fine step at the strobe at code 31,
    # 0.8 V / 8 / 54.5 / 2 = 0.92 mV), each case with its own seed. Targets: each code boundary
    # (c + 1/2: K* = 8 c + 11, where the search itself is undecided), each carry of the fine code
    # (c + 1/8: K* = 8 (c + 1), between fine 111 of c and 000 of c + 1), and tenths of a fine step
    # across one step at code 12 (K* from 107 to 108).
    frames = []
    for c in range(31):
        frames.append((f"frm_code_t{c + 0.5:04.1f}", c + 0.5, 0.3))
        frames.append((f"frm_carry_t{c + 0.125:06.3f}", c + 0.125, 0.3))
    for j in range(11):
        frames.append((f"frm_fine_t{12.5 + j / 80:07.4f}", 12.5 + j / 80, 0.3))
    for tgt in (2.5, 12.5, 29.5, 12.125, 29.125):
        frames.append((f"frm_wide_t{tgt:06.3f}", tgt, 0.8))
    for i, (name, tgt, band) in enumerate(frames):
        add(name, "frames", tgt, 7 + i, band, 0, 0)
        track_rows.append((tgt, 100600, FRAMES, FRAME_NS, -1, -1))

    # No stimulus within 5 ns of a clock edge (the bench samples 1 ns after each edge).
    for i, (name, kind, t, seed, band, at, width) in enumerate(rows):
        evs = [at, at + width]
        if kind in ("track", "frames"):
            t2, trk_ns, n, gap, _, _ = track_rows[i - len(rows) + len(track_rows)]
            evs = ([at, at + width] if width > 0 else []) + \
                [trk_ns + k * gap + d for k in range(n) for d in (0, TRK_HIGH)]
        for ev in evs:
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
        f.write("# A track case adds target2 (the target from DONE on), TRK's first rising edge, its number of\n")
        f.write("# rising edges and their spacing, the expected end code K (8 code + fine) and number of tracking\n")
        f.write("# events; a frames case the same fields, its target2 its target, -1 for the end code and events\n")
        f.write("# (noisy: the bench checks the hold band and counts the code changes of the last 100 frames).\n")
        f.write("# name                     kind         target  seed  band_mv    at_ns  width_ns"
                "    target2   trk_ns trk_n trk_gap_ns code_end events\n")
        first_track = len(rows) - len(track_rows)
        for i, (name, kind, t, seed, band, at, width) in enumerate(rows):
            line = f"{name:<26} {kind:<9} {t:9.5f} {seed:5d} {band:8.1f} {at:8.0f} {width:9.0f}"
            if kind in ("track", "frames"):
                t2, trk_ns, n, gap, code_end, events = track_rows[i - first_track]
                line += f" {t2:9.5f} {trk_ns:8.0f} {n:5d} {gap:10.0f} {code_end:8d} {events:6d}"
            f.write(line + "\n")
    print(f"wrote {OUT}: {len(rows)} cases")


if __name__ == "__main__":
    main()

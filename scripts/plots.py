#!/usr/bin/env python3
"""Datasheet plots of Gwadder, from the run logs that `make test` and `make trim` leave under build/.

  docs/img/taps.png  tap ratio errors at the calibrated code in DC (taps bench), k = 1..12, at tt, ss, ff:
                     the tap as its reader reads it (row tap_ratio) and a column's 1:1 copy with its
                     drain at VDD/2 (row tap_nextstage), from the sign-off run (make test)
  docs/img/trim.png  master current against trim code at tt, ss, ff (trim_sweep, make trim)
  docs/img/remote.png  each current output's remote column against I_m/2^k over its remote rail's offset
                     (-50, 0, +50 mV) at tt, ss, ff (remote bench, sign-off run): the outputs' compliance
  docs/img/cal.png   the calibration transient at tt (cal bench, sign-off run): the ramp against VREF,
                     RST, the code that the search holds, DONE
Needs matplotlib (pip install matplotlib); `make plots` runs it. The PNGs are generated files: this
script is their source, and each plot's title names the runs it was read from.
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RUNS = Path("build/signoff/gwadder/spec")
TRIM = Path("build/trim/spec/trim_sweep")
CORNERS = {"tt": "tt 1.8 V 27 C", "ss": "ss 1.62 V 0 C", "ff": "ff 1.98 V 70 C"}
OUT = Path("docs/img")


def figures(path):
    if not path.exists():
        sys.exit(f"plots: {path} is missing; run make test (and make trim) first")
    found = {}
    for line in path.read_text().split("\n"):
        match = re.match(r"^(\w+) = ([-+0-9.eE]+)\s*$", line)
        if match:
            found[match[1]] = float(match[2])
    return found


def taps():
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 6), sharex=True)
    ks = list(range(1, 13))
    for corner, label in CORNERS.items():
        tap = figures(RUNS / "taps" / corner / "run.log")
        top.plot(ks, [tap[f"err{k}_pct"] for k in ks], "o-", label=f"{label}, code {int(tap['code'])}")
        bottom.plot(ks, [tap[f"nerr{k}_pct"] for k in ks], "o-", label=f"{label}, code {int(tap['code'])}")
    top.set_title("Gwadder taps, DC at the calibrated code (taps bench, sign-off run).\n"
                  "Top: the tap as its reader reads it; bottom: a column's 1:1 copy, drain at VDD/2", fontsize=9)
    for axis in (top, bottom):
        axis.axhline(5, color="r", lw=0.8)
        axis.axhline(-5, color="r", lw=0.8)
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    top.set_ylabel("I_k / (I_m / 2^k) - 1 (%)")
    bottom.set_ylabel("column copy error (%)")
    bottom.set_xlabel("tap k")
    fig.tight_layout()
    fig.savefig(OUT / "taps.png", dpi=80)


def trim():
    codes = list(range(32))
    fig, axis = plt.subplots(figsize=(6, 3.5))
    steps = []
    for corner, label in CORNERS.items():
        found = figures(TRIM / corner / "run.log")
        axis.plot(codes, [found[f"im{c}_ua"] for c in codes], "o-", ms=3,
                  label=f"{label}: target {found['itarget_ua']:.2f} uA at code {int(found['code_search'])}")
        steps.append(f"{corner} {found['step_min_lsb']:.2f}-{found['step_max_lsb']:.2f}")
    axis.set_xlabel("trim code")
    axis.set_ylabel("I_m (uA)")
    axis.set_title("Master current against code (make trim); steps in LSB of 1/I_m:\n" + ", ".join(steps),
                   fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(OUT / "trim.png", dpi=80)


def cal(corner="tt"):
    path = RUNS / "cal" / corner / "cal_wave.txt"
    if not path.exists():
        sys.exit(f"plots: {path} is missing; run make test first")
    rows = [line.split() for line in path.read_text().split("\n")[1:] if line.strip()]
    # The run goes on past DONE until the taps are up (1 ms); the plot shows the search and 10 us after.
    half = max(float(r[9]) for r in rows) / 2
    done = [float(r[0]) for r in rows if float(r[3]) > half]
    if done:
        rows = [r for r in rows if float(r[0]) <= done[0] + 10e-6]
    t = [float(r[0]) * 1e6 for r in rows]
    vdd = [float(r[9]) for r in rows]
    half = max(vdd) / 2
    code = [sum(2 ** (4 - i) for i in range(5) if float(r[4 + i]) > half) for r in rows]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True,
                                      gridspec_kw={"height_ratios": [2, 1]})
    top.plot(t, [float(r[1]) for r in rows], lw=0.8, label="VRAMP")
    top.plot(t, [float(r[2]) for r in rows], lw=0.6, alpha=0.6, label="RST")
    top.plot(t, [float(r[3]) for r in rows], lw=0.8, label="DONE")
    top.axhline(0.8, color="r", lw=0.8, ls="--", label="VREF 0.8 V")
    top.set_ylabel("V")
    top.legend(fontsize=7, loc="upper left")
    top.grid(True, alpha=0.3)
    top.set_title(f"Calibration transient at {CORNERS[corner]} (cal bench, sign-off run): five trials\n"
                  "with SRCH high, then the verify ramp; the 1 MHz clock starts the search at RST_N",
                  fontsize=9)
    bottom.step(t, code, where="post", lw=0.8)
    bottom.set_ylabel("trim code")
    bottom.set_xlabel("time (us)")
    bottom.set_ylim(-1, 32)
    bottom.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(OUT / "cal.png", dpi=80)


def remote():
    fig, (left, right) = plt.subplots(1, 2, figsize=(8, 3.6), sharey=True)
    offsets = [("m50", -50), ("0", 0), ("p50", 50)]
    for n, (corner, label) in enumerate(CORNERS.items()):
        got = figures(RUNS / "remote" / corner / "run.log")
        colour = f"C{n}"
        for axis, kind, taps in ((left, "is", range(1, 13)), (right, "ip", range(1, 7))):
            for k in taps:
                axis.plot([dv for _, dv in offsets], [got[f"{kind}{k}_{key}_pct"] for key, _ in offsets],
                          "o-", ms=2, lw=0.7, color=colour, label=label if k == 1 else None)
    left.set_title("sinks IS1..IS12 into a pfet receiver (rx_sink)", fontsize=8)
    right.set_title("sources IP1..IP6 into an nfet receiver (rx_src)", fontsize=8)
    for axis in (left, right):
        axis.axhline(5, color="r", lw=0.8)
        axis.axhline(-5, color="r", lw=0.8)
        axis.set_xlabel("remote rail - IP rail (mV)")
        axis.grid(True, alpha=0.3)
    left.set_ylabel("remote column error (%)")
    left.legend(fontsize=7)
    fig.suptitle("Gwadder current outputs: remote group's column against I_m/2^k (remote bench, sign-off run)",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(OUT / "remote.png", dpi=80)


if __name__ == "__main__":
    OUT.mkdir(parents=True, exist_ok=True)
    taps()
    trim()
    cal()
    remote()
    print("plots: wrote docs/img/taps.png, docs/img/trim.png, docs/img/cal.png and docs/img/remote.png")

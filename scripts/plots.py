#!/usr/bin/env python3
"""Datasheet plots of Gwadder, from the run logs that `make test` and `make trim` leave under build/.

  docs/img/taps.png  tap currents 1-11 us after DONE in the calibration transient (cal bench; taps 10-12
                     are still settling there: their bias lines take hundreds of us, startup bench) and
                     tap ratio errors at the calibrated code in DC (taps bench), k = 1..12, at tt, ss, ff
  docs/img/trim.png  master current against trim code at tt (trim_sweep, make trim)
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
TRIM = Path("build/trim/spec/trim_sweep/tt/run.log")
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
        cal = figures(RUNS / "cal" / corner / "run.log")
        tap = figures(RUNS / "taps" / corner / "run.log")
        top.semilogy(ks, [cal[f"tap{k}_ua"] * 1e3 for k in ks], "o-", label=f"{label}, code {int(cal['code'])}")
        bottom.plot(ks, [tap[f"err{k}_pct"] for k in ks], "o-", label=f"{label}, code {int(tap['code'])}")
    top.set_ylabel("tap current, 1-11 us after DONE (nA)")
    top.grid(True, which="both", alpha=0.3)
    top.legend(fontsize=8)
    top.set_title("Gwadder taps (signoff run). Top: cal transient, taps 10-12 still settling;\nbottom: taps bench, DC at the calibrated code", fontsize=9)
    bottom.axhline(5, color="r", lw=0.8)
    bottom.axhline(-5, color="r", lw=0.8)
    bottom.set_ylabel("I_k / (I_m / 2^k) - 1 (%)")
    bottom.set_xlabel("tap k")
    bottom.grid(True, alpha=0.3)
    bottom.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(OUT / "taps.png", dpi=80)


def trim():
    found = figures(TRIM)
    codes = list(range(32))
    fig, axis = plt.subplots(figsize=(6, 3.5))
    axis.plot(codes, [found[f"im{c}_ua"] for c in codes], "o-", ms=3)
    axis.set_xlabel("trim code")
    axis.set_ylabel("I_m (uA)")
    axis.set_title(f"Master current against code at tt (make trim): steps {found['step_min_lsb']:.3f}"
                   f"-{found['step_max_lsb']:.3f} LSB in 1/I_m", fontsize=10)
    axis.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(OUT / "trim.png", dpi=80)


if __name__ == "__main__":
    OUT.mkdir(parents=True, exist_ok=True)
    taps()
    trim()
    print("plots: wrote docs/img/taps.png and docs/img/trim.png")

#!/usr/bin/env python3
"""The datasheet's plots of the Gwadder model, from the parameter sets that make model writes
(build/model/CORNER_T.json, fits at 0, 35 and 70 C at tt, ss and ff by the bench model_fit):

  docs/img/model_sweep.png  trimmed ramp slope error over 0-70 C (5 C steps), the model's own search
                            at each temperature, at each corner
  docs/img/model_track.png  the slope error over 0-70 C after one trim at each corner's temperature:
                            the code held (drift) and tracked by TRK events (design-review R27); where
                            the track bench's runs are in build/signoff/gwadder/spec/track (a sign-off
                            run), their transistor figures are marked on it: trim, held, tracked
  docs/img/model_taps.png   each tap's ratio error 2^k I_k / I_m - 1 at each corner's temperature
  docs/img/model_trim.png   the all-code trim curve: ramp slope (SRCH low) against code at each
                            corner's temperature, with the 0.1 V/us target
  docs/img/model_noise.png  tap 3's current noise spectrum at tt, 27 C: each block's white plus
                            flicker fit and their sum
The PNGs are generated files: this script is their source; `make plots` runs it after make model.
`python3 model/plots.py --sweep DIR model_track.png` makes only the named plots, from the fits that a
model_sweep run saved (DIR/CORNER/sweep.json, the same parameter sets without every tap's noise).
"""
import json
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gwadder_model as gm  # noqa: E402

MODEL = Path("build/model")
TRACK = Path("build/signoff/gwadder/spec/track")  # the track bench's runs (transistors), if present
# (a --track DIR after --sweep DIR names another folder of the same layout, DIR/CORNER/command.log)
OUT = Path("docs/img")
CORNERS = {"tt": 27.0, "ss": 0.0, "ff": 70.0}
LABEL = {"tt": "tt 1.8 V", "ss": "ss 1.62 V", "ff": "ff 1.98 V"}
SOURCE = "make model"


def fits(corner):
    if SWEEP is not None:
        return json.loads((SWEEP / corner / "sweep.json").read_text())["fits"]
    out = []
    for temp in gm.FIT_TEMPS:
        path = MODEL / f"{corner}_{temp:g}.json"
        if not path.exists():
            sys.exit(f"plots: {path} is missing; run make model first")
        out.append(json.loads(path.read_text()))
    return out


def figure():
    fig, ax = plt.subplots(figsize=(5.0, 3.2), dpi=90)
    ax.grid(True, alpha=0.3)
    return fig, ax


def save(fig, ax, name, title):
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(OUT / name)
    plt.close(fig)
    print(f"wrote {OUT / name}")


SWEEP = None
ONLY = None


def save(fig, ax, name, title, _save=save):
    if ONLY is None or name in ONLY:
        _save(fig, ax, name, title)
    else:
        plt.close(fig)


def main():
    global SWEEP, ONLY, SOURCE
    args = sys.argv[1:]
    global TRACK
    if args[:1] == ["--sweep"]:
        SWEEP, SOURCE, args = Path(args[1]), "model_sweep", args[2:]
        if args[:1] == ["--track"]:
            TRACK, args = Path(args[1]), args[2:]
        ONLY = set(args)
    OUT.mkdir(parents=True, exist_ok=True)
    sets = {c: fits(c) for c in CORNERS}

    fig, ax = figure()
    temps = list(range(0, 71, 5))
    for c, f in sets.items():
        errs = []
        for t in temps:
            p = gm.params_at(f, t)
            errs.append(gm.trimmed_err_pct(p, gm.search(p)))
        ax.plot(temps, errs, "o-", ms=3, label=LABEL[c])
    for lim in (-3, 3):
        ax.axhline(lim, color="k", lw=0.8, ls="--")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("trimmed slope error (%)")
    save(fig, ax, "model_sweep.png", f"Model: trimmed slope over temperature ({SOURCE})")

    fig, ax = figure()
    for c, f in sets.items():
        code = gm.search(gm.params_at(f, CORNERS[c]))
        held, tracked = [], []
        for t in temps:
            p = gm.params_at(f, t)
            held.append(gm.trimmed_err_pct(p, code))
            tracked.append(gm.err_pct_k(p, gm.track(p, gm.k_of(code))[0]))
        line, = ax.plot(temps, held, "--", lw=1, label=f"{LABEL[c]}, held (trim {CORNERS[c]:g} C)")
        ax.plot(temps, tracked, "o-", ms=3, color=line.get_color(), label=f"{LABEL[c]}, tracked")
        # the track bench's transistor runs on the same axes: held (x), tracked (star); the trimmed
        # slope at the trim temperature is the cal bench's (the track bench finds the code by DC search)
        log = TRACK / c / "command.log"
        if log.exists():
            got = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", log.read_text(), re.M))
            for key, value in got.items():
                m = re.match(r"(drift|drift_dc|tracked)_pct_(\d+)$", key)
                if m:
                    ax.plot([float(m[2])], [float(value)], "*" if m[1] == "tracked" else "x", ms=7,
                            color=line.get_color())
    if TRACK.exists():
        ax.plot([], [], "x", color="k", label="track bench: held")
        ax.plot([], [], "*", color="k", label="track bench: tracked")
    for lim in (-3, 3):
        ax.axhline(lim, color="k", lw=0.8, ls=":")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("slope error, SRCH low (%)")
    save(fig, ax, "model_track.png", f"Model: one trim, code held and tracked ({SOURCE})")
    if ONLY is not None and not ONLY - {"model_sweep.png", "model_track.png"}:
        return  # the other plots need make model's fits (every tap)

    fig, ax = figure()
    for c, f in sets.items():
        p = gm.params_at(f, CORNERS[c])
        ks = list(range(1, 13))
        ax.plot(ks, [gm.tap_err_pct(p, k) for k in ks], "o-", ms=3,
                label=f"{LABEL[c]} {CORNERS[c]:g} C")
    for lim in (-5, 5):
        ax.axhline(lim, color="k", lw=0.8, ls="--")
    ax.set_xlabel("tap k (I_m / 2^k)")
    ax.set_ylabel("ratio error (%)")
    save(fig, ax, "model_taps.png", f"Model: tap ratio errors ({SOURCE})")

    fig, ax = figure()
    for c, f in sets.items():
        p = gm.params_at(f, CORNERS[c])
        codes = list(range(32))
        ax.plot(codes, [gm.slope(p, k, 0) * 1e-6 for k in codes], "o-", ms=2.5,
                label=f"{LABEL[c]} {CORNERS[c]:g} C, code {gm.search(p)}")
    ax.axhline(0.1, color="k", lw=0.8, ls="--")
    ax.set_xlabel("trim code")
    ax.set_ylabel("ramp slope, SRCH low (V/us)")
    save(fig, ax, "model_trim.png", f"Model: all-code trim curve ({SOURCE})")

    if ONLY is not None and "model_noise.png" not in ONLY:
        return
    fig, ax = figure()
    p = gm.params_at(sets["tt"], 27.0)
    freqs = [10 ** (1 + i * 0.05) for i in range(81)]
    spec = gm.tap_noise_spectrum(p, 3, freqs)
    for block, values in spec.items():
        if max(values) <= 0:
            continue
        ax.loglog(freqs, [math.sqrt(max(v, 0.0)) * 1e12 for v in values],
                  lw=2 if block == "total" else 1, ls="--" if block == "splitter" else "-",
                  label=block)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("tap 3 current noise (pA/rtHz)")
    code = gm.search(p)
    save(fig, ax, "model_noise.png", f"Model: tap 3 noise, tt 27 C, code {code}, "
         f"{gm.tap_noise_pct(p, 3, code):.3f} % ({SOURCE})")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""make query CORNER=ss TEMP=70 TAP=12: one tap's predicted ratio error and integrated noise at the
code that the model's search reaches at that corner and temperature.

Reads the parameter sets that make model writes (build/model/CORNER_T.json, fitted at 0, 35 and
70 C by the bench model_fit); between them every parameter follows the model's temperature law
(model/gwadder_model.py, params_at). TEMP may be any value from 0 to 70 C. A bad corner,
temperature or tap, or a missing fit, gives a one-line error and exit status 2.

With TRIM_TEMP (make query ... TRIM_TEMP=27, the option --trim-temp): the drift of that tap from the
trim temperature to TEMP with the code held (the model's search at TRIM_TEMP), as a current change
and as the verify slope error, and where tracking events (rtl/trim_sar.sv's TRK: one step of the fine
code each, with hysteresis) take the combined code K = 8 code + fine and the slope at TEMP.
Usage: python3 model/query.py CORNER TEMP TAP [--trim-temp T] [--dir build/model]
"""
import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gwadder_model as gm  # noqa: E402

CORNERS = ("tt", "ss", "ff")


def load_fits(folder, corner):
    fits = []
    for temp in gm.FIT_TEMPS:
        path = Path(folder) / f"{corner}_{temp:g}.json"
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing: run make model first")
        fits.append(json.loads(path.read_text()))
    return fits


def fail(message):
    print(f"query: {message}", file=sys.stderr)
    sys.exit(2)


def temperature(text, what):
    """A temperature argument in C, within the model's 0..70 C."""
    try:
        value = float(text)
    except ValueError:
        fail(f"{what} '{text}' is not a number (C)")
    if not 0.0 <= value <= 70.0:
        fail(f"{what} {text} C is outside 0..70 C")
    return value


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("corner")
    ap.add_argument("temp")
    ap.add_argument("tap")
    ap.add_argument("--trim-temp", default=None)
    ap.add_argument("--dir", default="build/model")
    args = ap.parse_args()
    if args.corner not in CORNERS:
        fail(f"corner '{args.corner}' is not one of {', '.join(CORNERS)}")
    temp = temperature(args.temp, "temperature")
    try:
        tap = int(args.tap)
    except ValueError:
        fail(f"tap '{args.tap}' is not a whole number")
    if not 1 <= tap <= 12:
        fail(f"tap {args.tap} is not one of 1..12")
    trim_temp = None
    if args.trim_temp not in (None, ""):
        trim_temp = temperature(args.trim_temp, "trim temperature")
    try:
        fits = load_fits(args.dir, args.corner)
    except (OSError, ValueError) as err:
        fail(str(err))
    p = gm.params_at(fits, temp)
    code = gm.search(p)
    i_k = gm.im(p, code, 0) * p["taps"]["r"][tap - 1]
    print(f"corner {args.corner}, {temp:g} C, tap {tap} (I_m/2^{tap}): search code {code}, "
          f"I_m {gm.im(p, code, 0) * 1e6:.4g} uA, I_{tap} {i_k * 1e9:.4g} nA, "
          f"ratio error {gm.tap_err_pct(p, tap):+.3f} %, noise {gm.tap_noise_pct(p, tap, code):.4f} % "
          f"(10 Hz - 100 kHz), trimmed slope {gm.trimmed_err_pct(p, code):+.3f} %")
    if trim_temp is not None:
        p0 = gm.params_at(fits, trim_temp)
        c0 = gm.search(p0)
        i0 = gm.im(p0, c0, 0) * p0["taps"]["r"][tap - 1]
        i1 = gm.im(p, c0, 0) * p["taps"]["r"][tap - 1]
        k2, events = gm.track(p, gm.k_of(c0))
        i2 = gm.im(p, k2 >> 3, 0, k2 & 7) * p["taps"]["r"][tap - 1]
        print(f"trimmed at {trim_temp:g} C (code {c0}, I_{tap} {i0 * 1e9:.4g} nA, slope "
              f"{gm.trimmed_err_pct(p0, c0):+.3f} %), held at {temp:g} C: I_{tap} {i1 * 1e9:.4g} nA, "
              f"drift {100 * (i1 / i0 - 1):+.3f} %, slope {gm.trimmed_err_pct(p, c0):+.3f} %; tracked: "
              f"K {k2} (code {k2 >> 3}, fine {k2 & 7}) after {events} events of one fine step, "
              f"I_{tap} {i2 * 1e9:.4g} nA ({100 * (i2 / i0 - 1):+.3f} % from the trim), slope "
              f"{gm.err_pct_k(p, k2):+.3f} %")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""make query CORNER=ss TEMP=70 TAP=12: one tap's predicted ratio error and integrated noise at the
code that the model's search reaches at that corner and temperature.

Reads the parameter sets that make model writes (build/model/CORNER_T.json, fitted at 0, 35 and
70 C by the bench model_fit); between them every parameter follows the model's temperature law
(model/gwadder_model.py, params_at). TEMP may be any value from 0 to 70 C. A bad corner,
temperature or tap, or a missing fit, gives a one-line error and exit status 2.
Usage: python3 model/query.py CORNER TEMP TAP [--dir build/model]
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


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("corner")
    ap.add_argument("temp")
    ap.add_argument("tap")
    ap.add_argument("--dir", default="build/model")
    args = ap.parse_args()
    if args.corner not in CORNERS:
        fail(f"corner '{args.corner}' is not one of {', '.join(CORNERS)}")
    try:
        temp = float(args.temp)
    except ValueError:
        fail(f"temperature '{args.temp}' is not a number (C)")
    if not 0.0 <= temp <= 70.0:
        fail(f"temperature {args.temp} C is outside 0..70 C")
    try:
        tap = int(args.tap)
    except ValueError:
        fail(f"tap '{args.tap}' is not a whole number")
    if not 1 <= tap <= 12:
        fail(f"tap {args.tap} is not one of 1..12")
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


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Command bench `model` (architecture.md, Benches; design-review R1; row model_agree).

Runs the model's block runs at this corner (model/fit.py: all 32 codes of master and trim_res with the
splitter's readouts, the ramp cell, tap 3's noise), fits the model (model/gwadder_model.py), lets the
model's own search calibrate, then runs the whole top in transistors at that code with SRCH low (the
verify ramp's conditions, model/blocks.py ramp_top_deck: one ramp from the DC operating point), and
prints:
  slope_diff_pct     the model's calibrated slope (its own search's code, SRCH low, no delta) against
                     the transistors' slope at the same code, in %
  model_code         the code of the model's own search (the transistor loop's code is the cal bench's;
                     one flipped decision puts them a code apart, design-review R1)
  tr_slope_err_pct   the transistors' slope at model_code against 0.1 V/us
  model_err_pct      the model's trimmed error at its own code
  model_tap3_noise_pct  tap 3's noise from the model's blocks, 10 Hz - 100 kHz, % of I_3
  ladder_resid_pct, master_resid_pct, readout_resid_pct  the fits' worst residuals (R, V_R,
                     r_ro,3), in %
  blocks_s, ramp_s   wall time of the block runs and of the transistor ramp
The cal deck (the transistor loop with trim_sar in d_cosim) ran here once too, to DONE, for the loop's
code: the cal bench's own simulation a second time, 60% of this bench's CPU (issue 12's CI run).
Exits non-zero when a simulation fails or a figure is not measured. Writes params.json.
"""
import json
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import fit  # noqa: E402
import gwadder_model as gm  # noqa: E402


def main():
    env = blocks.Env()
    start = time.perf_counter()
    p, _ = fit.fit_temperature(env, env.temp, noise_taps=(3,), log=lambda s: print("# " + s))
    blocks_s = time.perf_counter() - start
    (env.dir / "params.json").write_text(json.dumps(p, indent=1))
    tr_err, ramp_s = blocks.run_ramp_top(env, p["code"])
    verify = gm.SLOPE_TARGET * (1.0 + tr_err / 100.0)
    diff = 100.0 * (gm.slope(p, p["code"], 0) / verify - 1.0)
    print(f"slope_diff_pct = {diff:.5g}")
    print(f"model_code = {p['code']}")
    print(f"tr_slope_err_pct = {tr_err:.5g}")
    print(f"model_err_pct = {gm.trimmed_err_pct(p, p['code']):.5g}")
    print(f"model_tap3_noise_pct = {gm.tap_noise_pct(p, 3, p['code']):.5g}")
    print(f"ladder_resid_pct = {p['fit']['ladder_resid_pct']:.4g}")
    print(f"master_resid_pct = {p['fit']['master_resid_pct']:.4g}")
    print(f"readout_resid_pct = {p['fit']['readout_resid_pct']:.4g}")
    print(f"blocks_s = {blocks_s:.1f}")
    print(f"ramp_s = {ramp_s:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, OSError, ValueError, KeyError) as err:
        print(f"model: {err}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Command bench `model` (architecture.md, Benches; design-review R1; row model_agree).

Runs the model's block runs at this corner (model/fit.py: all 32 codes of master and trim_res with the
splitter's readouts, the ramp cell, tap 3's noise), fits the model (model/gwadder_model.py), then runs
the cal deck (benches/cal.sp: the transistor loop with trim_sar in d_cosim) in the same bench, and
prints:
  slope_diff_pct     the model's slope at the transistor loop's final code, SRCH low (no delta),
                     against the cal deck's verify slope 0.1 V/us (1 + slope_err_pct/100), in %
  model_code         the code of the model's own search (reported; one flipped decision puts it a
                     code from the loop's, design-review R1)
  loop_code          the transistor loop's final code
  model_err_pct      the model's trimmed error at its own code
  model_tap3_noise_pct  tap 3's noise from the model's blocks, 10 Hz - 100 kHz, % of I_3
  ladder_resid_pct, master_resid_pct, readout_resid_pct  the fits' worst residuals (R, V_R,
                     r_ro,3), in %
  blocks_s, cal_s    wall time of the block runs and of the cal deck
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
    cal = blocks.run_cal(env)
    loop_code = int(round(cal["code"]))
    verify = gm.SLOPE_TARGET * (1.0 + cal["slope_err_pct"] / 100.0)
    diff = 100.0 * (gm.slope(p, loop_code, 0) / verify - 1.0)
    print(f"slope_diff_pct = {diff:.5g}")
    print(f"model_code = {p['code']}")
    print(f"loop_code = {loop_code}")
    print(f"model_err_pct = {gm.trimmed_err_pct(p, p['code']):.5g}")
    print(f"model_tap3_noise_pct = {gm.tap_noise_pct(p, 3, p['code']):.5g}")
    print(f"ladder_resid_pct = {p['fit']['ladder_resid_pct']:.4g}")
    print(f"master_resid_pct = {p['fit']['master_resid_pct']:.4g}")
    print(f"readout_resid_pct = {p['fit']['readout_resid_pct']:.4g}")
    print(f"blocks_s = {blocks_s:.1f}")
    print(f"cal_s = {cal['seconds']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, OSError, ValueError, KeyError) as err:
        print(f"model: {err}", file=sys.stderr)
        sys.exit(1)

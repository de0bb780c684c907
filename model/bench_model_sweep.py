#!/usr/bin/env python3
"""Command bench `model_sweep` (architecture.md, Benches; design-review R10): the model's block runs
at this corner's process, supply and parasitics, repeated at 0, 35 and 70 C (model/fit.py), then the
model alone (model/gwadder_model.py):

  step_min_lsb, step_max_lsb  all 32 codes at the corner's temperature: the smallest and largest code
                     step of the trim resistor R (SRCH low), in nominal LSB. The nominal LSB is the
                     whole code range's mean step, (R(31) - R(0)) / 31: one unit u of the ladder less
                     its switch's share. A segment a unit short gives a repeated code, a step near 0.
  sweep_worst_pct    the 5 C sweep from 0 to 70 C, the model trimmed at each temperature (its own
                     search, then the verify slope with SRCH low): the trimmed slope error of largest
                     magnitude, in %; sweep_code_min and sweep_code_max, the codes reached
  drift_worst_pct    the same sweep with the code held: the model's search at the corner's own
                     temperature (the trim temperature), then that code at every temperature: the
                     verify slope error of largest magnitude (design-review R27)
  tracked_worst_pct  from that held code (K = 8 code + 7), tracking events (gwadder_model.track: one
                     fine step each, the hysteresis of rtl/trim_sar.sv) until the code holds, at
                     every temperature: the slope error at the tracked K (SRCH low) of largest
                     magnitude; track_events_max, the most events that moved the code
  fine_step_max_pct  the largest step of I_m (every tap) from one step of the combined code K over
                     all 256 values, at the corner's temperature (issue 16; the model's figure beside
                     the transistor bench's track_step_pct)
  speed_ratio        the model's speed against the transistors': the wall time of the transistor
                     ladder run at 35 C (one ngspice run, its kit models loaded, 64 operating points:
                     the all-code curve from which the search follows) over the wall time of the model
                     doing the same at 35 C (the parameters taken at 35 C, the 64 currents, the
                     search), the latter averaged over 50 repetitions
  ladder_resid_pct, master_resid_pct, readout_resid_pct  the fits' worst residuals over the three
                     temperatures
Exits non-zero when a simulation fails. Writes sweep.json (the parameter sets and the sweep).
"""
import json
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import fit  # noqa: E402
import gwadder_model as gm  # noqa: E402


def model_at(fits, temp):
    """What the transistor ladder run gives at one temperature: all 64 currents, and the search."""
    p = gm.params_at(fits, temp)
    r = [gm.ladder_r(p, c, s) for s in (0, 1) for c in range(32)]
    currents = gm.master_current(p, r, temp)
    return p, currents, gm.search(p)


def main():
    env = blocks.Env()
    fits, seconds = [], {}
    for temp in gm.FIT_TEMPS:
        p, seconds[temp] = fit.fit_temperature(env, temp, log=lambda s: print("# " + s))
        fits.append(p)
    at_corner = gm.params_at(fits, env.temp)
    steps = gm.steps_lsb(at_corner)
    sweep = []
    for temp in range(0, 71, 5):
        p = gm.params_at(fits, temp)
        code = gm.search(p)
        sweep.append({"temp": temp, "code": code, "err_pct": gm.trimmed_err_pct(p, code)})
    worst = max(sweep, key=lambda s: abs(s["err_pct"]))
    code_trim = gm.search(at_corner)
    for s in sweep:
        p = gm.params_at(fits, s["temp"])
        s["drift_pct"] = gm.trimmed_err_pct(p, code_trim)
        s["tracked_k"], s["events"] = gm.track(p, gm.k_of(code_trim))
        s["tracked_pct"] = gm.err_pct_k(p, s["tracked_k"])
    reps = 50
    start = time.perf_counter()
    for _ in range(reps):
        model_at(fits, gm.T_MID)
    t_model = (time.perf_counter() - start) / reps
    (env.dir / "sweep.json").write_text(json.dumps({"fits": fits, "sweep": sweep}, indent=1))
    for s in sweep:
        print(f"# {s['temp']:2d} C: code {s['code']:2d}, trimmed {s['err_pct']:+.3f} %; held at code "
              f"{code_trim} (trimmed at {env.temp:g} C) {s['drift_pct']:+.3f} %, tracked to K "
              f"{s['tracked_k']:3d} (code {s['tracked_k'] >> 3}, fine {s['tracked_k'] & 7}) in "
              f"{s['events']} events {s['tracked_pct']:+.3f} %")
    print(f"step_min_lsb = {min(steps):.5g}")
    print(f"step_max_lsb = {max(steps):.5g}")
    print(f"sweep_worst_pct = {worst['err_pct']:.5g}")
    print(f"sweep_code_min = {min(s['code'] for s in sweep)}")
    print(f"sweep_code_max = {max(s['code'] for s in sweep)}")
    print(f"drift_worst_pct = {max((s['drift_pct'] for s in sweep), key=abs):.5g}")
    print(f"tracked_worst_pct = {max((s['tracked_pct'] for s in sweep), key=abs):.5g}")
    print(f"track_events_max = {max(s['events'] for s in sweep)}")
    print(f"fine_step_max_pct = {max(gm.fine_steps_pct(at_corner)):.4g}")
    print(f"speed_ratio = {seconds[gm.T_MID] / t_model:.4g}")
    print(f"ladder_resid_pct = {max(f['fit']['ladder_resid_pct'] for f in fits):.4g}")
    print(f"master_resid_pct = {max(f['fit']['master_resid_pct'] for f in fits):.4g}")
    print(f"readout_resid_pct = {max(f['fit']['readout_resid_pct'] for f in fits):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, OSError, ValueError, KeyError) as err:
        print(f"model_sweep: {err}", file=sys.stderr)
        sys.exit(1)

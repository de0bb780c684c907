#!/usr/bin/env python3
"""Command bench `model_fit` (make model): the model's block runs at this corner and temperature
(`--at temp=...` sets it), with every tap's noise, fitted and saved to params.json in the run folder;
make model copies it to build/model/CORNER_TEMP.json for make query and model/plots.py.
Prints model_code (the model's search at this temperature) and model_err_pct (its trimmed error).
Exits non-zero when a simulation fails."""
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import fit  # noqa: E402
import gwadder_model as gm  # noqa: E402


def main():
    env = blocks.Env()
    p, _ = fit.fit_temperature(env, env.temp, noise_taps=tuple(blocks.TAPS),
                               log=lambda s: print("# " + s))
    (env.dir / "params.json").write_text(json.dumps(p, indent=1))
    print(f"model_code = {p['code']}")
    print(f"model_err_pct = {gm.trimmed_err_pct(p, p['code']):.5g}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, OSError, ValueError, KeyError) as err:
        print(f"model_fit: {err}", file=sys.stderr)
        sys.exit(1)

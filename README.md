# Gwadder

Gwadder is a bias generator IP for the column readout of a CMOS image sensor, on SKY130, for 1.62 to
1.98 V and 0 to 70 C. A bootstrapped weak-inversion master makes 10 uA. At power-up a SystemVerilog
successive-approximation search trims the master's 5-bit resistor so that the 1.25 uA tap ramps a
12.5 pF MIM capacitor at 0.1 V/us against the 1 MHz clock. A splitter of saturated unit pfets then
gives twelve octave taps, I_m/2^k for k = 1 to 12, from 5 uA down to 2.44 nA, and output cells give
the biases VBP1 to VBP12. Every column shares them, so accuracy comes first, then current noise.

The splitter is two binary-weighted levels of 64 identical saturated pfet_01v8 units with a common
gate and one n-well, not the R-2R ladder of Delbrueck and van Schaik: the ladder's series units work
in triode, and in this kit's BSIM4 pfet model a triode unit carries 1.2 to 1.5 times the current that
the ladder's division assumes, so every R-2R ladder tried read tap 12 at least 26% high (the best of
48, at tt, ss and ff; the first cut's own ladder +159%). Saturated units that share source, gate and
well divide exactly in any region (`docs/failures.md`, `cells/splitter.spice`).

```
 VDD ─┬──────────────────┬───────────────────────┬────────────────────────────────────┐
      │ master           │ IOUT (I_m copy, lvt)  │                                    │
 PD ─►│  VN VK VPD─VPG   ├────────► splitter (drawn core) ─ T1..T12 ─► outcell ×12 ─► VBP1..VBP12
      │  VCP             │          2 levels × 64 saturated units       │ T3            VCP
      │  VR              │          + nfet readouts                     ▼               ▼
      └──┬───────────────┘                   ramp: its own copy of readout T3 (not the column line VBP3)
         │ VR                                                 RST EN        │ VRAMP → 12.5 pF MIM
      trim_res ◄── B[4:0], SRCH (half an LSB out while searching)           ▼
                     ▲                             VREF 0.8 V ─► comparator (StrongARM) ◄─ CLKC
                     │                                                         │ CMP
                     └───────────── trim_sar (SystemVerilog) ◄─────────────────┘
                                     CLK 1 MHz, RST_N, PD ─► DONE
```

## Results

The table below is `spec/table.md` as `signoff run signoff/gwadder.toml` wrote it in the last run of
issue 2, at its last commit (verdict SIGNOFF OPEN: what failed is on `signoff/pending`). Every cell was
simulated from its schematic; no layout is drawn yet. Corners: tt (1.8 V, 27 C); ss (slow MOS, high R,
high C, 1.62 V, 0 C); ff (fast MOS, low R, low C, 1.98 V, 70 C). "Where" names the corner of the worst
figure. The trim logic runs inside ngspice through d_cosim in the calibration rows. The model, logic
bench, reset test and flow rows are not built yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Ramp slope of the 1.25 uA tap after trim, error from 0.1 V/us | at least -3, at most 3 | -1.8902 | % | tt | -1.8902 | -0.72635 | met on the schematic |
| Ramp slope error before trim (reported only) | no limit | -11.668 | % | tt | -36.47 | 30.042 | measured on the schematic (stretch) |
| Calibration done, in 1 MHz clock cycles from reset release | at most 100 | 98 | cycles | tt | 98 | 98 | met on the schematic |
| Supply current after calibration, from the transient | at most 100 | 54.626 | uA | tt | 54.626 | 54.626 | met on the schematic |
| Comparator input offset, sigma under mismatch (reported only) | no limit | 0.66512 | mV | tt, sigma of 30 samples | 0.66512 | 0.66512 | measured on the schematic (stretch) |
| Worst \|I_k / (I_m / 2^k) - 1\| over the taps k = 1..12, nominal devices, each tap loaded by its next stage | at most 5 | 2.4479 | % | ff | 0.97653 | 2.4479 | met on the schematic |
| Sigma of the 2.44 nA tap's ratio error under mismatch, readouts included | at most 3 | 1.0743 | % | tt, sigma of 30 samples | 1.0743 | 1.0743 | met on the schematic |
| Current noise of the 1.25 uA tap, 10 Hz to 100 kHz, as a share of the tap current | at most 0.25 | 0.041269 | % | ff | 0.039023 | 0.041269 | met on the schematic |
| Stretch: the same noise at most 0.1% | at most 0.1 | 0.041269 | % | ff | 0.039023 | 0.041269 | met on the schematic (stretch) |
| Master within 1% of final, from the supply reaching 1.62 V through a ramp of tramp | at most 50 | 0.50803 | us | ss tramp=10u | 0 | 0.50803 | met on the schematic |
| Master current at the end of the start-up run: never locked at zero | at least 1 | 7.2057 | uA | ss tramp=10u | 7.2057 | 11.54 | met on the schematic |
| Master within 1% of final, from the power-down pin's release | at most 50 | 6.3483 | us | ss | 2.4351 | 6.3483 | met on the schematic |
| Open-loop DC sweep of the injected start-up current: operating points found | at least 1, at most 1 | 1 | crossings | tt | 1 | 1 | met on the schematic |
| Peak-to-peak master current ripple after settling, with cvr added at V_R | at most 1 | 5.2528e-08 | % | ff cvr=0.5p | 1.2304e-08 | 5.2528e-08 | met on the schematic |
| Stretch: supply current in power-down at 70 C | at most 100 | 40.06 | nA | ff temp=70 | 6.2507 | 40.06 | met on the schematic (stretch) |
| Model's calibrated ramp slope against the transistors', same corner | at least -1, at most 1 |  | % |  |  |  | not measured |
| Self-checking SystemVerilog bench of the trim search, around the model | at most 0 |  | failures |  |  |  | not measured |
| Outputs still unknown after reset, in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| Routing and antenna violations after the stock OpenROAD flow | at most 0 |  | violations |  |  |  | not measured |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Trimmed ramp slope at typical, while the corners of slope_trimmed are open | at least -3, at most 3 | -1.8902 | % | tt | -1.8902 | -1.8902 | met on the schematic |
| Kick-start current left at the operating point with VK at VDD, share of I_m (design-review R4) | at most 0.1 | 0.0037629 | % | ff | 2.5454e-07 | 0.0037629 | met on the schematic |
| Worst Vds - Vdsat of the signal path at the calibrated code (design-review R2; second review, case 2) | at least 0 | 4.3979 | mV | ff | 4.3979 | 120.13 | met on the schematic |
| Slope error from tap 3 settling after a code step, worst search ramp (second review, case 1; budget line 0.1%) | at most 0.1 | 0.067676 | % | ff | 0.020109 | 0.067676 | met on the schematic |
| Trim logic in ngspice: converges to the ideal ramp's code, and a 0.8 us PD pulse mid-search restarts it (second review, case 3) | at most 0 | 0 | failures | tt | 0 | 0 | met on the schematic |

## Use

    make typ     # the whole circuit at typical: start-up, the trim search in ngspice (d_cosim, Verilator), every tap loaded
    make test    # builds everything, runs `signoff run` whole on each configuration in signoff/, prints signoff/pending

Also: `make gmid` (gm/ID tables of the kit devices, under build/gmid), `make trim` (the all-code DC sweep of
master and trim resistor at tt, ss and ff), `make cal-pd` (the cal bench with a PD pulse in the middle of
the search), `make core` (draws the splitter core with `layout/splitter.py` and signs it off alone,
`signoff/core.toml`), `make corners` (every row bench at tt, ss and ff, no mismatch, with a table),
`make mc` (200 fixed-seed mismatch samples of taps and comp at tt, and `make cal-mc`: 10 samples of the
calibration at ss and ff), `make cal-slow` (the calibration at ff with a 1 ms supply ramp), `make plots`
and `make layout-png` (the datasheet's pictures; need matplotlib), `make model` (the Python model of
`model/` fitted at tt, ss and ff, each at 0, 35 and 70 C, from its block runs) and `make query CORNER=ss
TEMP=70 TAP=12` (one tap's predicted ratio error and integrated noise at the code the model's search
reaches there).

The project needs `signoff`, the sign-off tool of this workplace, on the PATH, with ngspice 45,
Verilator, Magic, netgen, KLayout and the SKY130 kit under `$PDK_ROOT`, and gdstk from PyPI (`.ci/run`
installs it). `signoff run` ends with one verdict line: only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the pending list,
`signoff/pending`, which `make test` prints: the figures not yet met and the parts not built yet.

## Layout of the repository

| Folder | What it holds |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a file: master, trim_res, splitter, outcell, outcell_mid, outcell_low, ramp, comparator |
| `top/gwadder.spice` | wires the cells; holds no device |
| `rtl/` | `trim_sar.sv`, the trim search; `trim_cosim.v`, its wrapper for ngspice's d_cosim |
| `benches/` | plain ngspice decks, one a bench, and the next-stage fixture `loads.sp` |
| `gmid/` | the gm/ID sweeps of the kit devices and their look-up |
| `signoff/` | `gwadder.toml` (the sign-off configuration, the splitter from its extracted layout), `core.toml` (the drawn splitter alone: drc, lvs, pex, one row), the locked limits' copy, `pending` |
| `layout/` | `splitter.py`, the gdstk script that draws the splitter core (GDS under build/, never committed); `png.py`, its picture |
| `tests/faults/` | the planted faults, patches that signoff's faults check applies to a copy |
| `docs/` | `datasheet.md` (pins, figures, plots in `img/`), `failures.md` (design failures: cause, fix), `review.md` (the design review's findings, closed or open, and where the build departs from the plan) |
| `scripts/` | `build_cosim.sh` (the Verilator library for d_cosim), `plots.py` (the datasheet's plots) |

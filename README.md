# Gwadder

Gwadder is a bias generator IP for the column readout of a CMOS image sensor, on SKY130, for 1.62 to
1.98 V and 0 to 70 C: a trimmed 10 uA master and twelve octave taps I_m/2^k, 5 uA down to 2.44 nA,
given as bias lines VBP1..VBP12 and as current outputs (sinks IS1..IS12, sources IP1..IP6, each into a
receiver cell beside a remote column group). At power-up a SystemVerilog search trims the master so
that the 1.25 uA tap ramps 12.5 pF at 0.1 V/us against the 1 MHz clock; a frame strobe (TRK) then
tracks the slope in fine steps of about 0.5% as the die warms.

```
 VDD ─┬──────────────────┬─────────────────────┬────────────────────────────────────────┐
      │ master           │ IOUT (I_m copy)     │                                        │
 PD ─►│  VN VK VPD─VPG   ├──────► splitter (drawn core) ─ T1..T12 ─┬─► outcell ×12 ─► VBP1..VBP12
      │  VCP             │        2 levels × 64 saturated units    ├─► curout ×12 ─► IS1..IS12 ─► rx_sink
      │  VR              │        nfet readouts + their copies     ├─► cursrc ×6 ──► IP1..IP6 ──► rx_src
      └──┬───────────────┘        boost ─► T7..T12 at start-up     │ T3 (the ramp's own copy)
         │ VR                                                      ▼        RST EN
      trim_res ◄── B[4:0], F[2:0] (tracking's fine step),         ramp: VRAMP → 12.5 pF MIM
                   SRCH (half an LSB out while searching)           │
                     ▲                             VREF 0.8 V ─► comparator (StrongARM) ◄─ CLKC
                     │                                              │ CMP
                     └───────────── trim_sar (SystemVerilog) ◄──────┘
                                     CLK 1 MHz, RST_N, PD, TRK ─► DONE
```

## Results
`make test` on a clean clone, issue 16: core and output cells SIGNOFF PASS, `signoff/gwadder.toml` SIGNOFF OPEN (4 of 39 rows open, on `signoff/pending`); CPU 11,429 s, over the 9,000 s budget.
`signoff/gwadder.toml` (every locked row and the project's own; the run's details follow the tables):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Ramp slope of the 1.25 uA tap after trim, error from 0.1 V/us | at least -3, at most 3 | -1.3077 | % | ss | -1.3077 | -0.40006 | met on the schematic |
| Ramp slope error before trim (reported only) | no limit | -9.9347 | % | tt | -35.47 | 33.523 | measured on the schematic (stretch) |
| Calibration done, in 1 MHz clock cycles from reset release | at most 100 | 91 | cycles | tt | 91 | 91 | met on the schematic |
| Supply current after calibration, from the transient | at most 100 | 73.025 | uA | tt | 73.025 | 73.025 | met on the schematic |
| Comparator input offset, sigma under mismatch (reported only) | no limit | 0.6522 | mV | tt, sigma of 30 samples | 0.6522 | 0.6522 | measured on the schematic (stretch) |
| Worst \|I_k / (I_m / 2^k) - 1\| over the taps k = 1..12, nominal devices, each tap loaded by its next stage | at most 5 | 1.8785 | % | ff | 0.88826 | 1.8785 | met on the schematic |
| Sigma of the 2.44 nA tap's ratio error under mismatch, readouts included | at most 3 | 1.41 | % | tt, sigma of 30 samples | 1.41 | 1.41 | met on the schematic |
| Current noise of the 1.25 uA tap, 10 Hz to 100 kHz, as a share of the tap current | at most 0.25 | 0.017528 | % | ss | 0.015384 | 0.017528 | met on the schematic |
| Stretch: the same noise at most 0.1% | at most 0.1 | 0.017528 | % | ss | 0.015384 | 0.017528 | met on the schematic (stretch) |
| Master within 1% of final, from the supply reaching 1.62 V through a ramp of tramp | at most 50 | 0.48395 | us | ss tramp=10u | 0 | 0.48395 | met on the schematic |
| Master current at the end of the start-up run: never locked at zero | at least 1 | 7.1971 | uA | ss tramp=10u | 7.1971 | 11.527 | met on the schematic |
| Master within 1% of final, from the power-down pin's release | at most 50 | 6.581 | us | ss | 2.414 | 6.581 | met on the schematic |
| Open-loop DC sweep of the injected start-up current: operating points found | at least 1, at most 1 | 1 | crossings | tt | 1 | 1 | met on the schematic |
| Peak-to-peak master current ripple after settling, with cvr added at V_R | at most 1 | 1.9995e-06 | % | ff cvr=0.5p | 3.0691e-07 | 1.9995e-06 | met on the schematic |
| Stretch: supply current in power-down at 70 C | at most 100 | 70.903 | nA | ff temp=70 | 2.85 | 70.903 | met on the schematic (stretch) |
| Model's calibrated ramp slope against the transistors', same corner | at least -1, at most 1 | -0.041822 | % | ss | -0.041822 | -0.0068434 | met on the schematic |
| Self-checking SystemVerilog bench of the trim search, around the model | at most 0 | 0 | failures | tt | 0 | 0 | met |
| Outputs still unknown after reset, in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Routing and antenna violations after the stock OpenROAD flow | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 | 5.8408 | ns | tt | 5.8408 | 5.8408 | met |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.1085 | ns | tt | 0.1085 | 0.1085 | met |
| Kick-start current left at the operating point with VK at VDD, share of I_m (design-review R4) | at most 0.1 | 0.0037675 | % | ff | 2.5486e-07 | 0.0037675 | met on the schematic |
| Worst Vds - Vdsat of the signal path at the calibrated code (design-review R2; second review, case 2) | at least 0 | 44.425 | mV | ss | 44.425 | 171.52 | met on the schematic |
| Worst measured column (the column reference device of benches/loads.sp, one of the product load's ncol columns, drain at VDD/2) against I_m/2^k over the taps (design-review R14) | at most 5 | 3.7221 | % | ff | 1.4707 | 3.7221 | met on the schematic |
| Slope error from tap 3 settling after a code step, worst search ramp, at the product load (the ramp copies readout T3, never the line: second review, case 1; design-review R15, R32; budget line 0.1%) | at most 0.1 | 0.02396 | % | ss | 0.009171 | 0.02396 | met on the schematic |
| Master within 1% of final after power-down release, at both ends of the trim range (codes 0 and 31 bound every calibrated code); short runs, the 20 us pulse at 200 us | at most 50 | 7.023 | us | ss code=31 tp2=200u trun=80u | 1.7934 | 7.023 | met on the schematic |
| Taps ready: every measured column within 1% of its final current, from the supply reaching 1.62 V through a ramp of tramp, product load (design-review R18, R23, R25) | at most 1000 |  | us |  |  |  | not measured |
| Taps ready as taps_ready at the small load (one column and the 2 pF line on every tap), 10 us supply ramp (design-review R25) | at most 1000 | 2052.6 | us | ss ncol=1 | 767 | 2052.6 | missed on the schematic |
| Taps ready after a 20 us power-down pulse, from its release, product load; the taps were in use when PD rose (design-review R24) | at most 1000 |  | us |  |  |  | not measured |
| The boost's off-state current into each of readout nodes T7..T12 (the channel and drain-junction leaks of its diode's and its source's switches and the junctions of its charge dummy, each by magnitude), worst share of I_k, at the calibrated operating point (cells/boost.spice; design-review R36) | at most 0.1 | 0.078165 | % | ff | 0.048844 | 0.078165 | met on the schematic |
| Worst measured column against I_m/2^k over the taps with every column's drain at vcol_lo = 0.6 V and at vcol_hi = VDD - 0.5 V, the ends of the datasheet's drain range (design-review R26) | at most 5 | 4.7192 | % | ff | 1.8769 | 4.7192 | met on the schematic |
| Worst remote column (the IP's receiver and a thousand columns of the group's column device, the measured one's drain at VDD/2 from its group's rail) against I_m/2^k over IS1..IS12 and IP1..IP6, the group's rail (IS) or VSS (IP) at -50, 0, +50 mV from the IP's; project aim 2.5% (issues 12 and 16, design-review R26, R35) | at most 5 | 3.8994 | % | ss | 1.5975 | 3.8994 | met on the schematic |
| Remote groups ready: every remote column (a receiver and a thousand columns on each of IS1..IS12, IP1..IP6) within 1% of its final current, from the supply reaching 1.62 V through a ramp of tramp; project aim 500 us (issue 16, design-review R35) | at most 1000 |  | us |  |  |  | not measured |
| Every remote column's current 100 us after PD rises, as a share of its running current; the receivers pull their lines to the group's rail (issue 16, design-review R35) | at most 0.1 | 0.070892 | % | ff | 0.042097 | 0.070892 | met on the schematic |
| Worst remote column's current change per volt, 10 Hz to 100 kHz, with the group's own rail (VDDR, or VSSR for the sources' groups) rippling and, separately, the IP's VDD (issue 16, design-review R35) | at most 10 | 7.8022 | %/V | ss | 3.368 | 7.8022 | met on the schematic |
| Trim logic in ngspice: converges to the ideal ramp's code, and a 0.8 us PD pulse mid-search restarts it (second review, case 3) | at most 0 | 0 | failures | tt | 0 | 0 | met on the schematic |
| Most code changes in 100 frames (one TRK a frame, fixed temperature) over the logic bench's frames cases: the target on each code boundary, each carry of the fine code and at fine offsets across one step, with the comparator's noisy band (design-review R33) | at most 1 | 0 | changes | tt | 0 | 0 | met |
| Ramp slope error after a trim at one temperature and tracking (TRK strobes) at another, worst case: tt 27 -> 0 and 70 C, ss 0 -> 70 C, ff 70 -> 0 C (design-review R27) | at least -3, at most 3 | -0.12344 | % | tt | -0.12344 | 0.11841 | met on the schematic |
| Largest change of the slope (every tap) from one tracking event: one step of the fine code, the larger of the top's columns at the trimmed code and the ladder's worst step over all 256 codes; project aim 0.5% (issue 16, design-review R34) | at most 1 | 0.543 | % | ss | 0.5312 | 0.543 | met on the schematic |
| Columns of taps 3, 6 and 12 within 0.1% of their new value after a tracking event's end (a fine step down, two slots), product load; project aim 500 us (issue 16, design-review R34) | at most 1000 | 649.5 | us | ss | 543.3 | 649.5 | met on the schematic |
| Smallest code step of the trim resistor in the model's all-code sweep, in nominal LSB (the mean step); a repeated code reads near 0 (design-review R10) | at least 0.5 | 0.98386 | LSB | ss | 0.98386 | 0.98567 | met on the schematic |
| Largest code step of the trim resistor in the model's all-code sweep, in nominal LSB (design-review R10) | at most 1.5 | 1.001 | LSB | ss | 1.0009 | 1.001 | met on the schematic |
| Worst trimmed slope error of the model over 0-70 C in 5 C steps, trimmed by the model's search at each temperature | at least -3, at most 3 | -1.6085 | % | ss | -1.6085 | 1.3544 | met on the schematic |

The power-down stretch row is met on the VDD pin alone and missed at ff, 70 C with the receivers counted.

`signoff/core.toml` (the drawn splitter core alone: drc, lvs, pex capacitance only, the placement figures from the GDS):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Worst \|I_k / (I_IN / 2^k) - 1\| of the splitter alone over k = 1..12, I_IN = 10 uA, extracted core | at most 5 | 0.84721 | % | ss | 0.57564 | 0.84721 | met |
| Worst \|error\| of a tap (division and copy/readout pair) per mV/mm of a linear V_T gradient in x, over taps 1-12, from the drawn core (project aim, design-review R28) | at most 0.05 | 0 | %/(mV/mm) | tt | 0 | 0 | met |
| As grad_x, for a gradient in y | at most 0.05 | 0 | %/(mV/mm) | tt | 0 | 0 | met |
| Worst \|error\| of a tap per mV of a bowl dVT = b (r/R)^2 centred on the active array, R its half-diagonal (project aim, design-review R28) | at most 0.2 | 0.1265 | %/mV | ss | 0.1074 | 0.1265 | met |

`signoff/outcell.toml` (the three drawn output cells alone: drc, lvs, pex capacitance only):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Worst \|I_col / I_k - 1\| of a column's copy at VDD/2 on each drawn cell alone (taps 3, 6, 12 on an ideal readout), extracted cells | at most 3 | 1.8957 | % | ff | 0.52477 | 1.8957 | met |

### The run

The tables are the `spec/table.md` files that `signoff run` wrote in the **sign-off run** of issue 16:
`.ci/run` on a clean clone of the project with `shared/` beside it, on 8 cores with an empty HOME
(`make test` 2,657 s of wall time, 11,429 s of CPU time: user 11,216 s + sys 213 s, OVER the
2.5-hour budget that a 2-core machine pays in wall time). Verdicts: `signoff/core.toml` SIGNOFF PASS; `signoff/outcell.toml` SIGNOFF PASS; `signoff/gwadder.toml` SIGNOFF OPEN, 35 of 39 rows met: taps_ready, taps_ready_small, taps_ready_pd and remote_ready are open (at ss tap 12 and IS12's group are not ready within the runs, so no figure is printed there). Every row still missed
is on `signoff/pending` with its figure; every locked row is met. Corners: tt (1.8 V, 27 C); ss (slow
MOS, high R, high C, 1.62 V, 0 C); ff (fast MOS, low R, low C, 1.98 V, 70 C). "Where" names the corner
of the worst figure. In `signoff/gwadder.toml` the splitter core and the three output cells are
simulated from their drawn and extracted layouts (capacitance only), every other cell (master,
trim_res, boost, curout, cursrc, the receivers, ramp, comparator) from its schematic; signoff's status
"on the schematic" says that some cells of the bench are schematics. A tap is read by a nominal column
unit at its output device's own bias (`benches/readers.sp`). Every line carries the product load (a
thousand columns of its reference copy device and 2 pF, `benches/loads.sp`), with the column rail and
drains following the supply, and every current output feeds a remote group (its receiver and a
thousand columns on the group's own rail). The trim logic runs inside ngspice through d_cosim in the
calibration and tracking rows. Planted faults: fault_outcell_copy (caught by tap_ratio), fault_curout_copy (remote_worst), fault_receiver_pd (remote_pd), fault_logic_bit and fault_track_dir (logic_bench), fault_track_hyst (track_toggles) and fault_trim_step (step_min_lsb) in `signoff/gwadder.toml`, fault_layout_tap (lvs) and fault_layout_place (grad_bowl) in `signoff/core.toml`: all caught.

## How it works

- **Master and trim.** A bootstrapped weak-inversion master makes I_m = 10 uA. At power-up
  `rtl/trim_sar.sv` searches the master's 5-bit resistor (91 clock cycles) so that the 1.25 uA tap
  ramps 12.5 pF at 0.1 V/us against the 1 MHz clock.
- **Tracking** (TRK, a frame strobe from the sensor's timing): after DONE each TRK edge ramps the
  slope at the combined code K = 8 code + fine plus one and minus one fine step (hysteresis of one
  fine step between the up and the down decision) and moves K by at most one fine step, about 0.5% of
  every tap; a fine segment of three sub-LSB bits in `cells/trim_res.spice`, which only tracking
  moves, makes the step. A code on a boundary holds: the logic bench's noisy comparator gives no code
  change in 100 frames on any boundary. TRK is ignored until 50 clock edges after PD falls.
- **Splitter.** Two binary-weighted levels of 64 identical saturated pfet_01v8 units with a common
  gate and one n-well, not the R-2R ladder of Delbrueck and van Schaik: the ladder's series units work
  in triode, and in this kit's BSIM4 pfet model a triode unit carries 1.2 to 1.5 times the current that
  the ladder's division assumes, so every R-2R ladder tried read tap 12 at least 26% high (the best of
  48, at tt, ss and ff; the first cut's own ladder +159%). Saturated units that share source, gate and
  well divide exactly in any region (`docs/failures.md`, `cells/splitter.spice`).
- **Outputs.** Output cells give the lines VBP1..VBP12 that every column copies; sink outputs
  IS1..IS12 and source outputs IP1..IP6 give the taps as currents to remote column groups, each into a
  receiver cell (`cells/rx_sink.spice`, `rx_sink_lvt.spice`, `rx_src.spice`) that the integrator places
  beside the group, on the group's own rail; IS7..IS12 deliver 8 I_k into an eight-unit receiver.
- **Taps ready.** A boost (`cells/boost.spice`) charges readout nodes T7..T12 at about 24-32 times
  their own current while the master comes up and lets go at a landing point set by matched units;
  outcell_low's aid pulls its line in proportion to the missing current during a second window.

## Use

    make typ     # the whole circuit at typical, one run: start-up, the trim search in ngspice (d_cosim, Verilator),
                 # every tap loaded; builds what it needs (the d_cosim library, every GDS that a layout key of
                 # signoff/gwadder.toml names) and prints
                 # the slope error, code, cycles, taps 1-6 and the supply current once the taps are up
    make test    # builds everything, runs `signoff run` whole on each configuration in signoff/ on the machine's
                 # cores (nproc), prints signoff/pending

`make typ` on a fresh clone took 2 min 28 s on one core (issue 16, a clean clone of this branch before its merges). `make test` is CI's command
(`.ci/run`, which prints its wall and CPU time); its CPU time, user plus system, must stay under 2.5 hours
so that a 2-core CI machine finishes within its 120 minutes. Issue 16's clean-clone run took 11,429 CPU-s
(3.17 h), over that budget; `docs/review.md`, R37, has its CPU bench by bench.

Also: `make gmid` (gm/ID tables of the kit devices, under build/gmid), `make trim` (the all-code DC sweep of
master and trim resistor at tt, ss and ff), `make cal-pd` (the cal bench with a PD pulse in the middle of
the search), `make core` (draws the splitter core with `layout/splitter.py` and signs it off alone,
`signoff/core.toml`), `make outcells` (draws the three output cells with `layout/outcells.py` and signs
them off alone, `signoff/outcell.toml`), `make gradient` (each tap's error per mV/mm of a linear threshold gradient and per mV
of a bowl, read from the drawn core by `layout/gradient.py`; design-review R28, R31), `make corners` (every row bench at tt, ss and ff, no mismatch, with a table),
`make mc` (200 fixed-seed mismatch samples of taps and comp at tt, and `make cal-mc`: 10 samples of the
calibration at ss and ff), `make cal-slow` (the calibration at ff with a 1 ms supply ramp), `make logic` (the trim logic in Icarus: the
self-checking bench around a behavioural master, ramp and comparator, with the tracking cases whose
master drifts after DONE, and the reset test with TRK toggling), `make plots`
`make layout-png`, `make outcells-png` and `make outcells-plot` (the datasheet's pictures; need matplotlib), `make flow` (the trim logic through the
stock OpenROAD flow with sky130_fd_sc_hd: violations, worst setup and hold slack at ss and ff) and
`make flow-png` (its routed block's picture), `make model` (the Python model of
`model/` fitted at tt, ss and ff, each at 0, 35 and 70 C, from its block runs) and `make query CORNER=ss
TEMP=70 TAP=12` (one tap's predicted ratio error and integrated noise at the code the model's search
reaches there).

The project needs `signoff`, the sign-off tool that every configuration in `signoff/` is written for, on the PATH, with ngspice 45,
Verilator, Magic, netgen, KLayout and the SKY130 kit under `$PDK_ROOT`, and gdstk from PyPI (`.ci/run`
installs it). `signoff run` ends with one verdict line: only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the pending list,
`signoff/pending`, which `make test` prints: the figures not yet met and the parts not built yet.

## Layout of the repository

| Folder | What it holds |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a file: master, trim_res (with tracking's fine segment), splitter, outcell, outcell_mid, outcell_low, boost (start-up charge of T7..T12, schematic), curout and cursrc (the current outputs, schematic), rx_sink, rx_sink_lvt and rx_src (the receivers a remote group places beside its columns, schematic), ramp, comparator |
| `top/gwadder.spice` | wires the cells; holds no device |
| `rtl/` | `trim_sar.sv`, the trim search and its tracking mode (TRK); `trim_cosim.v`, its wrapper for ngspice's d_cosim (inputs {clk, rst_n, pd, cmp, trk}; outputs the code B4..B0 and the fine code F2..F0 among them) |
| `benches/` | plain ngspice decks, one a bench (`track.py` and `track_settle.py`, the tracking bench and its settling deck, are command benches), and the next-stage fixture `loads.sp` (the product load and the remote groups: a receiver and a thousand columns on every current output); `readers.sp` (a nominal column unit on each line, how the benches read a tap of the drawn output cells) and `twins.sp` (nominal twins of the signal path's drawn devices, set to their terminals' voltages, for the headroom figure) |
| `gmid/` | the gm/ID sweeps of the kit devices and their look-up |
| `signoff/` | `gwadder.toml` (the sign-off configuration, the splitter from its extracted layout), `core.toml` (the drawn splitter alone: drc, lvs, pex, one row), `outcell.toml` (the three drawn output cells alone: drc, lvs, pex, one row), the locked limits' copy, `pending` |
| `layout/` | `splitter.py` and `outcells.py`, the gdstk scripts that draw the splitter core and the three output cells (GDS under build/, never committed); `png.py` and `outcells_png.py`, their pictures |
| `tests/` | the trim logic's Icarus benches: `trim_sar_tb.sv` (self-checking, around the behavioural master, ramp and comparator of `trim_model.sv`), `trim_sar_reset_tb.sv` (the reset test), `logic.sh` (runs either in signoff's run folder); `cases/logic_cases.txt`, the bench's case list, written by `cases/logic_cases.py` |
| `tests/faults/` | the planted faults, patches that signoff's faults check applies to a copy |
| `docs/` | `datasheet.md` (pins, figures, plots in `img/`), `failures.md` (design failures: cause, fix), `review.md` (the design review's findings, closed or open, and where the build departs from the plan) |
| `flow/` | `run.sh` (trim_sar through the stock OpenROAD flow scripts in `$FLOW_HOME`, then OpenSTA at the slow and fast Liberty corners), `config.mk`, `trim_sar.sdc`, `sta.tcl`, `png.py` (the routed block's picture) |
| `scripts/` | `build_cosim.sh` (the Verilator library for d_cosim), `plots.py` (the datasheet's plots) |

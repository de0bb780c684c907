# Review table

Each finding of the design review (`design-review.md` of the project's shared documents, R1-R40) and
each case of the second review of the plan (issue 4, cases 1-3), with the test or run that shows it
closed, and its state. "Sign-off run" is `.ci/run` (`make test`: `signoff run` of both configurations)
on a clean clone at the end of issue 6, whose tables are the README's; "first-cut run" is `signoff run
signoff/gwadder.toml` at the last commit of issue 2 (every cell from its schematic), kept as the first
cut's record; "corners run" is `make corners` (every row bench at tt, ss and ff, no mismatch) at the
design of issue 6. In the sign-off and corners runs the splitter is simulated from its extracted
layout and every other cell from its schematic. Other runs are named where
they are cited; they were run once and are not rerun by CI unless the row says so.

## Design review, R1-R13

| ID | Finding | Shown by | State |
|---|---|---|---|
| R1 | model_agree compared two quantized searches; the model lacked the ramp cell's C and gain | the model bench (evaluates the model at the transistor loop's final code, without delta, against the verify slope) | closed: the model bench (`model/bench_model.py`) runs its block runs and the cal deck at the same corner and prints `slope_diff_pct` (row model_agree, ±1%): -0.026% tt, -0.037% ss, +0.013% ff; the model's own code equals the loop's (12, 2, 29). Runs: `signoff sim signoff/gwadder.toml model --corner C -j 1` at each corner, issue 7 |
| R2 | headroom at ss, 0 C, 1.62 V | `taps.headroom_mv` at every corner, at the calibrated code, project row `tap_headroom` (>= 0): 120 mV tt, 118 mV ss, 4.4 mV ff (first-cut run). Every pfet outside the splitter is lvt; the splitter's common gate is VSS | closed: issue 6 (R14) counts saturation from max(V_dsat, 4 U_T) and gives taps 7-12 a pfet_01v8 output device; `tap_headroom` 186 mV tt, 76 mV ss, 89 mV ff (corners run) |
| R3 | the capacitive kick-start does nothing at DC: DC benches may settle at zero current | every DC and .noise bench sets `.nodeset` on VN and VR (`benches/dcdrive.sp`) and prints nothing unless I_m >= 5 uA. Recorded run, VN's nodeset at 0 V: `signoff sim signoff/gwadder.toml taps --corner tt --samples 0 --at vn_start=0 --at vr_start=0` printed im_ua = 9.80 (code 12): the operating point found the running master, and the figures equal the ordinary run's | closed |
| R4 | the open-loop sweep could not see the kick-start | `openloop.crossings` with VK forced to VSS: 1 at tt, ss, ff; `openloop.kick_leak_pct` with VK at VDD, project row `kick_leak` (<= 0.1%): 3.5e-5 % tt, 2.5e-7 % ss, 0.0038 % ff (sign-off run) | closed |
| R5 | pd_settle and vr_limit_cycle passed a master that never restarts | pdrelease settles toward I_m before the pulses and prints only while I_m >= 5 uA at the end; limitcycle likewise. Recorded run with PD never released: `signoff sim signoff/gwadder.toml pdrelease --corner tt --at hold=1` printed im_ua = 0.0004 and no settle_us; the row was "not measured" | closed |
| R6 | RST_N released too early; delta's settling under load | the cal bench releases RST_N 50 us after VDD reaches 1.62 V (`trel`); delta is taken from T9, the readout, not VBP9. startup prints tap 3's and tap 9's 0.1% settling from t0 (sign-off run): tap 3 18.2 / 22.4 / 15.7 us (10 us ramp, tt/ss/ff), 102 / 2.4 / 184 us (1 ms ramp); tap 9's output 600 / 987 / 305 us and 255 / 662 / 321 us (the low taps slew their bypass at their own current: R18) | closed for the search (tap 3 settles well inside the 50 us); tap 9's output at VBP9 (next-stage load) takes up to 317 us, which the search does not use |
| R7 | PD during calibration cleared every bit | trim_sar aborts on PD before DONE and restarts 50 cycles after PD falls (`rtl/trim_sar.sv`). Recorded transistor run, `make cal-pd` at the end of issue 6 (tt, a 0.8 us PD pulse between two clock edges in the MSB ramp, 2 pF and 50 pF line): code 12 and slope -1.124%, equal to the uninterrupted run's (sign-off run), DONE 149 cycles after RST_N with the restart; the project row `pd_glitch` (cosim_check, three corners) checks the same with an ideal ramp | closed; the logic bench (`make logic`, build/logic) holds eleven sub-cycle PD pulses through the search, PD held mid-search and through rst_n's release, and PD after DONE: 0 failures of 227 cases |
| R8 | `when v(vdd)=1.62` may never fire at ss | startup and cal take t0 = tramp*min(1, 1.62/vdd) from their own parameters | closed (ss runs in the sign-off run) |
| R9 | tap 12 mismatch allocated too close to 3% | sizes aim at <= 2.3%; `tap12_sigma` runs its 30 samples in CI: sigma 1.55% at tt, 30 samples (sign-off run, the splitter extracted); splitter_dc alone gave 1.86% (30 samples, splitter and readout pair, a block run of this issue) | closed; `make mc` runs 200 fixed-seed samples of taps and comp at tt (R14-R22 table below) |
| R10 | the planted trim-step fault moved no figure | the model's all-code sweep with step_min_lsb / step_max_lsb rows | closed: `model_sweep` prints step_min_lsb and step_max_lsb (project rows, 0.5-1.5 LSB): 0.986-1.001 tt, 0.984-1.001 ss, 0.985-1.001 ff; the planted fault `fault_trim_step` (segment B4 one unit short) reads step_min_lsb = -0.042 tt, -0.042 ss, -0.048 ff (the patch applied to a copy by hand, `signoff sim ... model_sweep --corner C`), issue 7 |
| R11 | limit-cycle window inside the start-up tail | limitcycle measures 200-300 us of a 300 us run: ripple <= 2.5e-7 % at both cvr, three corners (sign-off run) | closed |
| R12 | two definitions of a tap | one definition: the output device's drain current (taps) and its gm times the noise of VBP3 (noise); `taps.nextstage_worst_pct` printed beside: 5.5% tt, 2.7% ss, 29.5% ff (first-cut run) | closed; the next stage is a project row since issue 6 (R14) |
| R13 | trim switches with R_on near the step | each switch sized with its segment's weight (~8 Ohm a unit of weight, u/36). Recorded run, `make trim` at the end of issue 6 (trim_sweep, SRCH low): at tt I_m from 14.81 uA (code 0) to 6.42 uA (code 31), code 16 8.86 uA; steps in 1/I_m (linear in R) 0.988-1.009 LSB at tt, 0.986-1.010 at ss, 0.987-1.009 at ff; the ideal search's code 11 tt, 2 ss, 28 ff | closed: the DC sweep, and model_sweep's all-code steps at tt, ss, ff (R10) |

## Review of the first cut, R14-R22 (issue 6)

| ID | Finding | Shown by | State |
|---|---|---|---|
| R14 | a column's copy at VDD/2 missed the low taps by up to 29.5% (ff): tap 12's lvt diode sat in triode while Vds - Vdsat passed | three output cells by tap current, each column copying that cell's device (datasheet, pins); `benches/loads.sp` copies the same device; `headroom.inc` counts saturation from max(V_dsat, 4 U_T). Project row `tap_nextstage` (<= 5%): 2.22% tt, 1.27% ss, 3.88% ff; `tap_headroom` 186 / 76 / 89 mV (corners run) | closed |
| R15 | the ramp copied the column line VBP3: line load in the search, EN kicked the columns | the ramp's own cascoded copy of readout T3 and its own diode (`cells/ramp.spice`); `cline` is a parameter of `benches/loads.sp` (2 pF); row `tap3_settle` at cline 2p and 50p: 0.0059 / 0.0062% tt, 0.0070 / 0.0084% ss, 0.0097 / 0.0097% ff (corners run); tap3_err_pct read 30 us after DONE: +0.59% tt, +0.88% ss, +0.79% ff | closed |
| R16 | the fixed delta centred only the ss step | delta is a half-unit segment of trim_res shorted while SRCH is high; B4's trial is the first ramp; row `slope_trimmed`: -1.12% tt, -1.29% ss, -0.40% ff, codes 12, 2, 29, `cal_cycles` 91 (corners run). Recorded 10-sample fixed-seed mismatch runs of cal at ss and ff (`make cal-mc`, seeds 10001-10010): ss codes 1-2, slope errors -1.71, +0.92, -1.58, -1.71, +1.66, -1.45, +1.00, -1.37, -1.53, -1.47%; ff codes 28-29, -0.82, -0.06, -0.75, -0.83, +0.62, -0.54, +0.00, -0.44, -0.64, -0.68% | closed |
| R17 | extracted devices are renamed: probes into the splitter void or pass stale | benches probe only ports and schematic cells; the splitter's own figures come from `benches/split.sp` (ports and labelled nets) in core.toml. Recorded run with the output cell probe renamed (`xmc` to `xmcx` in headroom.inc, `signoff sim signoff/gwadder.toml taps --corner tt --samples 0`): ngspice "no such device", rows tap_ratio and tap_headroom "not measured". tap_ratio and tap12_sigma on the extracted core: sign-off run | closed |
| R18 | no figure said when the biases can be used | `startup.taps_ready_us` (every column copy within 1% of its final current, from the supply reaching 1.62 V), 10 us / 1 ms supply ramp, 2 pF line: 3096 / 2780 us tt, 5656 / 5322 us ss, 1228 / 548 us ff (corners run); 50 pF line (`signoff sim signoff/gwadder.toml startup --corner tt,ss,ff --at cline=50p --at trun=40m`): 4792 / 5076 us tt, 5420 / 5833 us ss, 4025 / 4222 us ff | closed; the datasheet gives both |
| R19 | the layout plan no longer fitted the splitter | `layout/splitter.py`: 8 x 16 units in one n-well on IN, each group in common centroid over its level, a dummy ring, 13 readouts beside, VSS met4 cover, VDD guard ring apart from the IN well; `make core` (signoff/core.toml): drc, lvs and pex pass, split_ratio 0.57-0.85% at tt, ss, ff on the extracted core, area 93,287 um^2; planted fault fault_layout_tap caught by lvs | closed |
| R20 | supply 54.6 uA: VCN's unused branch, replica stacks at ~I_k | VCN and its branch removed from master and outcell; replica stacks at I_k/8. `supply_current`: 42.8 uA tt, 47.9 uA ss, 38.2 uA ff (corners run) | closed (aim <= 45 uA at tt met) |
| R21 | the search never ran on a slow supply | recorded run `make cal-slow` (ff, tramp = 1 ms, RST_N released 50 us after VDD reaches 1.62 V): code 29, slope error -0.60%, as the 10 us ramp's code 29 (-0.40%, corners run) | closed: the code does not move, so the integration rule stays at 50 us after 1.62 V (datasheet) |
| R22 | supply ripple reached every column through the lines | a MIM bypass from each VBPk to VDD in every output cell (outcell 2.0 pF, outcell_mid 5.0 pF, outcell_low 10.0 pF); the bench's line to VDD (`cline`) and the datasheet's routing rule; `benches/psr.sp` (AC, 10 Hz-100 kHz, the column's drain following VDD): worst tap 7.2 %/V tt, 7.4 %/V ss, 6.8 %/V ff (tap 12; tap 3 3.4 / 6.0 / 2.3 %/V) (corners run). Recorded run with 5 pF of a 50 pF line to VSS (`signoff sim signoff/gwadder.toml psr --corner tt,ss,ff --at cline=50p --at cline_vss=5p`): tap 12 270 / 258 / 278 %/V, tap 3 97 / 100 / 91 %/V | closed; the routing rule is binding (datasheet) |
| Lesser | stale comments, R2's state, pdrelease only at code 10000, spare range | VCP comments (ramp, ramp_tr) say ~0.9 V; R2's row above; project row `pd_settle_codes` (codes 0 and 31, three corners): at most 6.9 us (corners run); trim_res leaves 2.2 codes below the ss target and 2.7 above the ff one (`make trim`); "lead", "helper" and "session" gone from project files | closed |

## Review of the built IP, R23-R32 (issue 10)

| ID | Finding | Shown by | State |
|---|---|---|---|
| R23 | the start-up benches hid the real start: the column rail and drains were DC sources at full VDD from t = 0; on a rail that follows the supply the taps were ready only after 5.9 ms (tt), and VBP1-VBP6 sat at VDD for 0.2-4 ms (a dead state of outcell and outcell_mid) | project rows on taps ready at power-up (10 us and 1 ms ramps) and after PD's release, at the product load, tt, ss, ff | partly closed, rows open on signoff/pending: every output cell feeds its replica stack from T (no dead state) and has a slew aid that pulls its line to within ~15 mV of its final V_SG and lets go (`cells/outcell*.spice`); the column rail and drains follow the supply in every bench (`benches/fixture.sp`). taps_ready, corners run of issue 10 (datasheet): 1996 / 1596 / 1441 us (10 us ramp, tt / ss / ff), 481 / 1482 / 1003 us (1 ms ramp), against 5.9 ms (tt) and over 10 ms (ss) before; every tap but 12 within ~1.1 ms; tap 12's readout node sets the rest (four recorded attempts, docs/failures.md) |
| R24 | power-down left the lines floating: columns decayed only as C n U_T / t, back within 1% 0.85-1.8 ms after a release | PD current with the product load's columns counted; taps ready after PD's release | partly closed: in PD every VBPk is pulled to VDD by its output cell (columns at V_SG = 0); pd_current 8.5 / 2.1 / 53 nA at 70 C with the IP's own supply, and the 12,000 columns' leakage printed beside it, 0.56 / 0.09 / 3.8 uA (`pdown.idd_cols_na`, corners run); taps_ready_pd 1512 / 1834 / 1207 us after a 20 us pulse (open, signoff/pending) |
| R25 | the benches' load was not a sensor's: a thousand columns put 0.7-6.4 nF on a line, where tap 12 alone slewed for about 0.2 s | the taps-ready rows at the product load and at a small load | partly closed: the product load (a thousand columns of the column reference device and 2 pF on every line, `benches/loads.sp`) is every bench's default; the column copies are 320, 100 and 50 um^2 of gate (1.0-1.5, 0.3-0.4 and 0.1-0.17 nF a line), taps 7-12 at a copy ratio of 8; the datasheet's "In a sensor" names the load; taps_ready_small 968 / 1248 / 683 us (open at ss) |
| R26 | a column sees the bias through its own rail and drain: 1 mV of rail difference moved tap 12 by -2.6%; at 0.3 V of drain at ff tap 6 read +5.6% | a row on the compliance range at three corners; the rail figure printed | closed for the bias lines: tap_compliance over the datasheet's drain range 0.6 V to VDD - 0.5 V, 2.86 / 1.88 / 4.71% (corners run; 5.22% at 0.4 V at ff); taps prints each column's change per mV of rail difference (worst -2.15 %/mV, tap 12) and the datasheet allows 0.9 mV. Issue 12: sink outputs IS1..IS12 and source outputs IP1..IP6 (their copies drawn in the core beside each readout, cells/curout.spice and cells/cursrc.spice as schematics) for remote groups on their own rails: row remote_worst (each output into its remote diode on a rail up to ±50 mV from the IP's, the remote column's copy against I_m/2^k) 2.22 / 1.41 / 3.88% at tt / ss / ff (`signoff sim signoff/gwadder.toml remote --corner tt,ss,ff`, issue 12; max 5%, aim 2.5% missed at ff); planted fault fault_curout_copy caught by it; the taps' rows hold with every output loaded | closed (the current outputs' cascode cells not drawn: signoff/pending) |
| R27 | the trimmed slope drifts after the power-up trim: +0.25%/K at a fixed code, so 11 K of warming leaves ±3% | drift figures printed; the slope held over 0-70 C after one trim, by tracking | closed (issue 12): trim_sar's tracking mode (input TRK: after DONE each frame edge re-verifies the slope at the kept code with the search's half-LSB offset and moves the code by at most one step; logic bench cases, reset test, flow rerun, planted fault fault_track_dir caught by logic_bench); the `track` bench trims at one temperature with the transistors and the logic in the loop and holds, then tracks, at another: drift -8.56 / +10.29% (tt 27 -> 0 / 70 C), +18.69% (ss 0 -> 70 C), -18.08% (ff 70 -> 0 C); tracked -0.13 / -0.65 / -0.28 / -0.66%, row slope_tracked (±3%) met (`signoff sim signoff/gwadder.toml track`, issue 12's runs); the model's sweep prints drift and tracked slope over 0-70 C |
| R32 | `make typ` failed on a fresh clone (no splitter GDS) and ran cal three times; CI needed about 3 CPU-hours, past a 2-core machine's 120 minutes; the plain cal run and its cline = 2p run were the same run | `make typ` on a fresh clone; make test's CPU time | closed: `make typ` builds the d_cosim library and `build/gds/splitter.gds` and runs cal once: `scripts/one_run.py` pins every variant that rows on cal ask for to the deck's defaults and the recipe fails unless exactly one run was made. On a fresh clone of this branch (`git clone -b ci`, `make typ`): one run (`build/typ/spec/cal/tt_cline_2p`), slope -1.127%, code 12, 91 cycles, idd 42.86 uA, 84 s of wall and CPU time. `make test` runs `signoff run -j $(nproc)`; `.ci/run` prints its CPU time. CPU cut without weakening a check (table below): cal's clock stops after the search and its steps follow the clock's edges (200 s a run to 94 s, including a run 1 ms long for the supply current), comp's steps 2 ns (43 s a sample to 21 s), the model bench's cal run ends after DONE (181 s to 134 s), and tap3_settle's `at` is dropped on the benches branch (cal 9 runs to 3). Projection from single tt runs: 2.47 h before, 1.52 h after |
| Lesser (R23-R32), in part | VREF had no accuracy or noise requirement though the slope is ratiometric to it; res_high_po has no flicker noise in the model; cal took the supply current 30 us after DONE, before taps 1-6 are up on a real rail | the datasheet; the cal bench | closed for these three: the datasheet gives VREF ±0.3% at calibration and at most 0.2 mV rms to 200 kHz ("VREF: accuracy and noise") and says the model's res_high_po makes no 1/f ("Resistor noise in the model"; the run under "Checks done once"); `benches/cal.sp` reads idd_ua over the last 10 us of a run that ends 1 ms after VDD reaches 1.62 V, printed only with taps 1-6 within 5% of I_m/2^k (with main's output cells and the product load, merged in a scratch clone: 44.56 uA at tt). Open, for their owners: the datasheet's start-up figures from the R23 fixture, the layout script's literal unit, the splitter's AS/AD comment, the core's fill-block layer and ports under the cover, the size of a column copy of taps 1-3 |

## The drawn signal path, R28-R31 (issue 11)

"Core run" is `signoff run signoff/core.toml -j 3` at the end of issue 11 (SIGNOFF PASS), "cells run"
`signoff run signoff/outcell.toml -j 3` (SIGNOFF PASS), "mc run" `signoff sim signoff/gwadder.toml taps
--corner tt --samples 200` (`make mc`'s taps part) on the redrawn core and drawn output cells; the
clean-clone sign-off run is the README's.

| ID | Finding | Shown by | State |
|---|---|---|---|
| R28 | tap 12's two single units 40 um apart and the small groups at the centre: a 1 mV bowl moved tap 12 by about 1.2% | `layout/splitter.py` mixes both levels in every row; every group of two or more units on point-mirror pairs placed so that its mean x^2 and y^2 equal its level's; the four single units (J, T6, T12, TT) each as two mirrored halves 90-98 um out, so every centroid is the centre (the script asserts counts and centroids). The core's `gradient` bench (`layout/gradient.py`, from the GDS): worst tap 0.000 %/(mV/mm) in x and y, bowl 0.127 %/mV (tap 7, ss), tap 12 -0.030 %/mV, against 0.016 / 0.106 / 1.24 on issue 10's core (core run) | closed |
| R29 | the readouts could not be matched to their copies, which sat in cells not drawn | the copies (output cells' XMC, ramp's XRC) moved into `cells/splitter.spice` (XCk, XCR; drain ports C1..C12, CR); each readout drawn with its copies on one diffusion in common centroid with end dummies; lvs matches (core run). As drawn since issue 16 (`layout/splitter.py`, RO_GROUPS and RO_ROWS; the current outputs' copies S and P added in issue 12, taps 7-12's eight sink units in issue 16): six rows under the array (T7 T1 / T8 T2 / T9 T3 / T10 T4 / T11 T5 / TT T12 T6), P S A B B A S P on taps 1, 2, 4, 5, 6, P S C A B B A C S P on tap 3, S S S S B B B B A B B B B S S S S on taps 7-12 (A the readout, B the output cell's copy, C the ramp's, S the sink output's, P the source output's). The copy/readout pair adds nothing to a linear gradient and -0.10 to -0.13 %/mV to the bowl on taps 7-12 (core run). tap12_sigma: see the note below the table | closed |
| R30 | no substrate ring around the IN well | a p-tap ring on VSS between the IN well and the VDD guard ring, strapped to the met4 cover; metal fill-block layers over array and readouts; windows in the cover over every port; drc and lvs pass (core run); the datasheet states the substrate coupling (the ring, and what no bench can show: the extraction ties the substrate to VSS). The diffusion and poly fill blocks are not drawn (Magic's extraction lost the devices under them: docs/failures.md) | closed, the diffusion and poly fill blocks open |
| R31 | the sign-off could not see placement | core.toml's rows grad_x, grad_y (at most 0.05 %/(mV/mm)) and grad_bowl (at most 0.2 %/mV) on the `gradient` bench, met at tt, ss, ff; planted fault fault_layout_place (the place of T12's half drawn at its row's end, lvs still matches) caught by grad_bowl (0.54 %/mV at ss; grad_x 0.065 on it) (core run) | closed |
| The output cells drawn (issue 11, part 3) | the output cells were schematics | `layout/outcells.py` draws outcell, outcell_mid and outcell_low from one table of sizes, each with its bypass MIM; drc, lvs, pex pass; row copy_err (a column's copy of each drawn cell alone) 1.21 / 0.52 / 1.90% at tt / ss / ff (cells run); every gwadder bench simulates the extracted core and output cells, reading them through ports and named nets only (`benches/readers.sp`, `benches/twins.sp`) | closed |

Tap 12's sigma (mc run, 200 samples at tt): 1.76% (row tap12_sigma, at most 3%: met), against 1.73%
on issue 10's core (issue 7's mc run) and an aim of 1.5% for the redrawn core, which is not reached.
The two figures are not read alike: the output cells are now drawn, so a tap is read by a nominal
column unit at its output device's own bias (`benches/readers.sp`), which carries the output device's
own V_T draw as every column does (tap 12's eight units, 400 um^2: about 0.64%); issue 7's figure was
the output device's drain current, which does not see that draw. What remains is the splitter's own:
T12's unit in weak inversion (0.46 mV on 160 um^2 at gm/ID 24.6: about 1.1%), J's unit (about 0.8%)
and the readout and its copies (about 0.66%); 1.5% needs larger units (about twice the array's
area), not placement. A gradient adds nothing to it: the gradient figures above.

**CPU budget of `make test`** (R32). Each bench that `signoff run` runs, with its variants (a row's `at`
values, samples; a [[fault]] reruns its row at every corner), the CPU time (user + sys, `/usr/bin/time -f
'%U %S'`) of one run at tt through `signoff sim signoff/gwadder.toml BENCH --corner tt -j 1` (signoff's
own extraction of the splitter, about 5 s, counted in each), and the projection: runs times CPU a run,
every corner taken as tt. Before: this project at the end of issue 7. After: this branch merged in a
scratch clone with main (the output cells of issue 10) and the benches branch (product load, rows of
R23-R26, tap3_settle at the product load alone, pd_settle_codes on short runs). The runs were made two
at a time on a shared 8-core machine (issue 10). Core and build: `signoff run signoff/core.toml --only
drc,lvs,pex`, `signoff sim signoff/core.toml split`, `make gmid` on two cores, `scripts/build_cosim.sh`,
`layout/splitter.py`.

| Bench | Runs before | CPU s a run | Total before | Runs after | CPU s a run | Total after |
|---|---|---|---|---|---|---|
| cal | 9: plain, cline=2p, cline=50p; x3 corners | 200 | 1799 | 3: one run a corner (tap3_settle's at dropped); x3 | 94 | 282 |
| comp | 30: 30 samples at tt | 43 | 1284 | 30: 30 samples at tt, 2 ns steps | 21 | 620 |
| taps | 33: plain x3 corners + 30 samples at tt | 46 | 1525 | 33: plain x3 + 30 samples at tt | 33 | 1086 |
| noise | 3: x3 | 46 | 136 | 3: x3 | 36 | 107 |
| startup | 3: tramp=10u, 1m; x3 | 215 | 646 | 3: tramp=10u, 1m, ncol=1; x3 | 230 | 690 |
| pdrelease | 9: code 16, 0, 31; x3 | 132 | 1192 | 3: code 16; code 0, 31 short (80 us); x3 | 148 | 444 |
| openloop | 3: x3 | 17 | 50 | 3: x3 | 17 | 50 |
| limitcycle | 6: cvr=0.5p, 2p; x3 | 139 | 834 | 6: cvr=0.5p, 2p; x3 | 156 | 938 |
| pdown | 3: temp=70; x3 | 29 | 86 | 3: temp=70; x3 | 37 | 110 |
| cosim_check | 3: x3 | 26 | 78 | 3: x3 | 25 | 74 |
| model | 3: x3 | 181 | 543 | 3: x3 (its cal run ends after DONE) | 134 | 403 |
| model_sweep | 3: x3 | 42 | 125 | 3: x3 | 42 | 127 |
| logic, logic_reset | 1: 1 each | 4 | 4 | 1: 1 each | 4 | 4 |
| flow | 1: 1 (2 cores) | 160 | 160 | 1: 1 (2 cores) | 160 | 160 |
| fault_outcell_copy | 3: taps (tap_ratio) x3 | 46 | 139 | 3: taps (tap_ratio) x3 | 34 | 101 |
| fault_trim_step | 3: model_sweep x3 | 42 | 125 | 3: model_sweep x3 | 42 | 127 |
| fault_logic_bit | 1: logic x1 | 2 | 2 | 1: logic x1 | 2 | 2 |
| core.toml | 1: drc+lvs+pex, split x3, fault_layout_tap (lvs) | 77 | 77 | 1: drc+lvs+pex, split x3, fault_layout_tap (lvs) | 77 | 77 |
| build | 1: gmid, cosim, gds | 78 | 78 | 1: gmid, cosim, gds | 78 | 78 |
| **total** | | | **8882 s = 2.47 h** | | | **5479 s = 1.52 h** |

A 2-core machine then needs about 46 minutes of wall time (5,479 s on two cores, the flow's own two
cores included), within its 120 minutes; if the ss and ff runs cost more than tt's, as the 3 CPU-hours
of issue 7's sign-off run against this table's 2.47 h suggest (a factor of about 1.2), about 1.8 h of
CPU and 55 minutes. What remains largest: the 30 mismatch samples of taps (locked, 984 s), limitcycle
(6 runs of 300 us at 20 ns steps, 938 s), startup (690 s), comp (620 s).

## The modes at a sensor's scale, R33-R40 (issue 16)

"Sign-off run" here is issue 16's clean-clone run (`.ci/run`, the README's tables: `signoff/gwadder.toml`
SIGNOFF OPEN, 35 of 39 rows met, core and output cells SIGNOFF PASS, all nine planted faults caught).
"Before" figures are the review's own runs (design-review R33-R40).

| ID | Finding | Shown by | State |
|---|---|---|---|
| R33 | tracking toggled on a code boundary: 29 code changes in 60 frames (one comparison for up and down) | trim_sar tracks the combined code K = 8 code + fine (a fine segment of three sub-LSB bits in `cells/trim_res.spice`, reached only by tracking); an event ramps at K + 1 and K - 1 (SRCH low), so the up and the down decision are one fine step apart (1.8-4 mV at the strobe against ~0.3 mV of comparator noise). The logic bench's 78 frames cases (every code boundary, every fine carry, tenths of a step across one step, the noisy band ±0.3 mV and ±0.8 mV, 110 TRK strobes, the last 100 counted): `track_toggles` 0 (row at most 1, sign-off run); fault_track_hyst (slot B at K: one threshold) caught in the sign-off run, track_toggles 62 | closed |
| R34 | each tracking step moved every tap by one LSB (2.7-4.0%); tap 12's column needed 1,067 us (tt) to settle within 0.1% | a fine step of 1/8 LSB: `track_step_pct` 0.539 / 0.543 / 0.531% (tt / ss / ff; row at most 1%; aim 0.5% met from code 2 up, 0.54% at codes 0-1); the columns of taps 3, 6 and 12 within 0.1% of their new value after an event at the product load, `track_settle_us` 600 / 650 / 543 us (row at most 1,000 us; aim 500 us missed, `track_aims` on signoff/pending); slope_tracked -0.12 / +0.12 / -0.07% (sign-off run, track bench and its settling deck `benches/track_settle.py`) | closed; aims open |
| R35 | a remote group of a thousand columns on IS12 still off 30 ms after power-up, 26% of its current 5 ms into PD, 210 %/V of its rail's ripple at 100 kHz | receiver cells `cells/rx_sink.spice`, `rx_sink_lvt.spice`, `rx_src.spice` (a K-unit diode on the group's rail, its bypass MIM to that rail, a slew aid, a PD pull-up, PD as a logic input); IS7-IS12 deliver 8 I_k from eight copy units a tap in the core (drawn, core.toml SIGNOFF PASS). Sign-off run: remote_pd 0.042 / 0.047 / 0.071% (row at most 0.1%); remote_psrr 3.6 / 7.8 / 3.4 %/V (row at most 10 %/V); remote_worst 1.60 / 3.90 / 3.11% (row 5%, aim 2.5% missed at ss and ff); remote_ready 1,094 / 472 us (tt, 10 us / 1 ms ramp), 1,720 / 1,697 us (ff), not reached at ss within the run (row 1,000 us: open); fault_receiver_pd caught by remote_pd | open: remote_ready |
| R36 | tap 12 ready 1,388 (tt) to 1,951 us (ss) after power-up, 1,427 us after a PD pulse | `cells/boost.spice` charges T7-T12 at ~24-32 I_k through matched diode and source units during a start-up window and lets go (boost_leak 0.049 / 0.051 / 0.078% of I_12, row at most 0.1%); outcell_low's aid mirrors the missing current onto the line during a second window (redrawn, outcell.toml SIGNOFF PASS). Sign-off run: taps_ready 617 us (tt, 10 us ramp), 890 us (ff), 1,211 / 1,985 / 1,071 us with the 1 ms ramp, not reached at ss with the 10 us ramp; taps_ready_small 1,034 / 2,053 / 767 us; taps_ready_pd 1,001 us (tt), 962 us (ff), not reached at ss | open: the three rows at ss and in part at tt and ff |
| R37 | `make typ` failed on a fresh clone; README's table after 4,400 characters; remote.png not committed; docs described an earlier core; stale figures; CI 10,192 CPU-s | `make typ` builds every GDS that a layout key of `signoff/gwadder.toml` names (Makefile LAYOUT_GDS; a fresh clone: one cal run, 148 s, before the parts merged); the README opens with what the IP is, its diagram and its table (five lines between them); `docs/img/remote.png` committed from the sign-off run's remote bench; the core's section, `layout/splitter.py`'s docstring and R29 describe the six readout rows as drawn; curout's XPG comment against the I_k/16 replica; the README names `signoff` as a tool the project needs. CI: the model bench no longer reruns cal (440 to 54 CPU-s a corner) and the track bench no longer runs the power-up search; but `make test` took 11,429 CPU-s (3.17 h) in the sign-off run, over the 9,000 s budget: taps 2,568 (33 runs of ~80 s: each runs about 11 operating points with gmin stepping, the receivers and remote groups in the fixture add ~20%), track 2,012, startup 1,217, pdrelease 990, comp ~600, cal 598, limitcycle 304, psr 272, remote 260, noise 217, the seven faults of gwadder.toml 339 s of wall (a process sampler; the first ~3 minutes, comp's and the builds', not sampled) | open: CI's CPU budget (`ci_cpu_budget` on signoff/pending) |
| R38 | the copies of taps 7-12 not matched to their readouts in two dimensions | not in this issue: taps 7-12's groups are now palindromes (S S S S B B B B A B B B B S S S S), the output copies' bowl term -0.114 to -0.123 %/mV (was -0.15 to -0.16), the sink copies' -0.66 to -0.71 %/mV at tt (counted, not rated; was 0), from the receivers' core run (`signoff run signoff/core.toml`, issue 16) | open, for the issue that draws the rest |
| R39 | the IP cannot be placed: most blocks are schematics, the core's ports not at its edge | not in this issue (the boost and the receivers are schematics too: `boost_cell_drawn`, `receivers_drawn` on signoff/pending) | open, for the issue that draws the rest |
| R40 | a TRK edge accepted three cycles after PD falls | TRK ignored until the 50th clock edge after PD falls (`rtl/trim_sar.sv`); logic bench cases: the 49th edge ignored, the 50th taken; the reset test's scenario with PD after DONE (logic_bench 0 failures, logic_reset 0 unknowns, sign-off run) | closed |

## Second review of the plan (issue 4)

| Case | What was found | Shown by | State |
|---|---|---|---|
| 1. Tap 3 does not settle in one reset cycle after a code step | Held: tap 3's gate line carries the output device, the ramp's copy and the next stage (~2,000 um^2 each) and 2 pF, ~50 pF, tau ~1.3 us. With four reset cycles the search ramps lost 0.16% (tt) to 0.28% (ff) of slope | trim_sar holds RST six cycles before each ramp that follows a code step, two before the plain ramp and the B4 trial (98 cycles to DONE; four, then five everywhere left 0.28%, then 0.145% at ff); the cal bench prints `tap3_settle_pct`, the slope error that tap 3's settling causes over each search ramp, project row `tap3_settle` (<= 0.1%, the budget line): 0.023% tt, 0.020% ss, 0.068% ff (sign-off run) | fixed |
| 2. Tap accuracy, headroom and noise judged at the untrimmed code | Held for the plan: the calibrated I_m differs from the code-10000 one by up to ~40% at the extremes | taps and noise run the trim search in DC operating points first (`benches/dcsearch.inc`) and are judged at its code: 12 tt, 1 ss, 31 ff (the cal bench reaches 12, 1, 30: within one step); project row `tap_headroom` on the calibrated code | fixed |
| 3. A PD pulse between two clock edges corrupts the search | Held for the plan: a synchronous PD input misses a sub-cycle pulse | PD sets trim_sar's abort flag asynchronously, released through two flops; project row `pd_glitch` (cosim_check at tt, ss, ff: 0 failures, restart 50 edges after PD falls, same code) and `make cal-pd` (transistors, tt: same code) | fixed; the logic bench (row logic_bench, `make logic`, build/logic) holds eleven PD pulses shorter than a clock period, from before slot 0 to just before DONE's edge: each restarts on the 50th edge after PD falls and ends on the right code (0 failures of 227 cases) |

## Where the build departs from architecture.md

- **Splitter**: not an R-2R ladder. In this kit's pfet_01v8 model the R-2R divides wrongly by ~8% an
  octave (tap 12 +159% at tt; docs/failures.md). The splitter is two binary-weighted levels of 64
  saturated unit devices (W 40 x L 4, one n-well tied to IN, common gate at VSS), drawn as an 8 x 16
  array with a ring of dummies and 13 readouts beside it (R19).
- **Output cells**: three, by tap current (design-review R14): outcell (pfet_01v8_lvt W 100 x L 20) on
  taps 1-3, outcell_mid (pfet_01v8_lvt W 20 x L 20) on taps 4-6, outcell_low (pfet_01v8 W 100 x L 4)
  on taps 7-12. Each cascode gate comes from a replica stack at I_k/8 in the cell, not from VCN, which
  is gone (R20); outcell_low feeds its replica from T, the others from OUT. Each cell bypasses VBPk to
  VDD with a MIM (R22).
- **Ramp**: its own copy of readout T3, cascoded, into its own diode (R15); it no longer takes VBP3 or
  T9. The search's delta is a half-unit segment of trim_res, shorted while SRCH is high (R16).
- **trim_res** has two more ports than the plan: VDD, for the inverters that drive its switches (bit high =
  segment in), and SRCH, which shorts the half-unit segment (R16).
- **Comparator**: INN reaches its input device through 100 kOhm into a copy of the ramp's MIM (kickback
  matched).
- **Trim search**: no plain ramp; B4's trial (code 10000, SRCH high) is the first ramp and gives the
  untrimmed slope; six reset cycles before each of the six ramps: DONE on edge 91 (R16).
- **VCP** sits ~0.9 V below VDD, not 0.75 V.
- **Wrapper** `rtl/trim_cosim.v`, not `.sv`: vlnggen names the library after its `.v` argument.

## Checks done once

- Poly resistors make thermal noise in `.noise`: a res_high_po of ~2.35 kOhm gave 6.10 nV/sqrt(Hz)
  against 6.24 for 4kTR from its nominal sheet resistance (a scratch deck at tt, issue 2).
- The kit's res_high_po makes no flicker noise in `.noise`: one res_high_po alone (w 0.35 x l 109 um,
  109.4 kOhm at tt) with 3.8 uA through it from 0.8 V into a noiseless 100 kOhm load reads
  20.34 nV/sqrt(Hz) at the output at 1 Hz and at 100 kHz alike, equal to its 4kTR through the divider
  (a scratch deck through `signoff sim` at tt, issue 10). Its model is ngspice `r` with no `kf`.

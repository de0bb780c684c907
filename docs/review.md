# Review table

Each finding of the design review (`design-review.md` of the project's shared documents, R1-R13) and
each case of the second review of the plan (issue 4, cases 1-3), with the test or run that shows it
closed, and its state. "Sign-off run" below is `signoff run signoff/gwadder.toml` of issue 2's last
commit (SIGNOFF OPEN; every cell from its schematic, no layout drawn yet); its figures are in the
README's results table. Other runs are named where they are cited; their figures were read from the
run logs of that session and are not rerun by CI unless the row says so.

## Design review, R1-R13

| ID | Finding | Shown by | State |
|---|---|---|---|
| R1 | model_agree compared two quantized searches; the model lacked the ramp cell's C and gain | the model bench (evaluates the model at the transistor loop's final code, without delta, against the verify slope) | **open**: the model is not built (signoff/pending: model_agree, model) |
| R2 | headroom at ss, 0 C, 1.62 V | `taps.headroom_mv` at every corner, at the calibrated code, project row `tap_headroom` (>= 0): 120 mV tt, 118 mV ss, 4.4 mV ff (sign-off run). Every pfet outside the splitter is lvt; the splitter's common gate is VSS | closed at ss; **thin at ff**: tap 12's output device (lvt, W/L 5) carries 2.44 nA at V_SG ~ 50 mV at 70 C, near triode; its own current is the row's and is within 2.4%, but a next stage at VDD/2 receives +29% (`nextstage_worst_pct`, datasheet only, R12). Taken up with the corners |
| R3 | the capacitive kick-start does nothing at DC: DC benches may settle at zero current | every DC and .noise bench sets `.nodeset` on VN and VR (`benches/dcdrive.sp`) and prints nothing unless I_m >= 5 uA. Recorded run, VN's nodeset at 0 V: `signoff sim signoff/gwadder.toml taps --corner tt --samples 0 --at vn_start=0 --at vr_start=0` printed im_ua = 9.80 (code 12): the operating point found the running master, and the figures equal the ordinary run's | closed |
| R4 | the open-loop sweep could not see the kick-start | `openloop.crossings` with VK forced to VSS: 1 at tt, ss, ff; `openloop.kick_leak_pct` with VK at VDD, project row `kick_leak` (<= 0.1%): 3.5e-5 % tt, 2.5e-7 % ss, 0.0038 % ff (sign-off run) | closed |
| R5 | pd_settle and vr_limit_cycle passed a master that never restarts | pdrelease settles toward I_m before the pulses and prints only while I_m >= 5 uA at the end; limitcycle likewise. Recorded run with PD never released: `signoff sim signoff/gwadder.toml pdrelease --corner tt --at hold=1` printed im_ua = 0.0004 and no settle_us; the row was "not measured" | closed |
| R6 | RST_N released too early; delta's settling under load | the cal bench releases RST_N 50 us after VDD reaches 1.62 V (`trel`); delta is taken from T9, the readout, not VBP9. startup prints tap 3's and tap 9's 0.1% settling from t0 (sign-off run): tap 3 13.7 / 17.5 / 10.6 us (10 us ramp, tt/ss/ff), 103 / 2.9 / 185 us (1 ms ramp); tap 9's output 162 / 190 / 139 us and 257 / 172 / 317 us | closed for the search (tap 3 settles well inside the 50 us); tap 9's output at VBP9 (next-stage load) takes up to 317 us, which the search does not use |
| R7 | PD during calibration cleared every bit | trim_sar aborts on PD before DONE and restarts 50 cycles after PD falls (`rtl/trim_sar.sv`). Recorded transistor run, `make cal-pd` (tt, a 0.8 us PD pulse between two clock edges in the MSB ramp): code 12 and slope -1.895%, equal to the uninterrupted run's; the project row `pd_glitch` (cosim_check, three corners) checks the same with an ideal ramp | closed (the self-checking logic bench is still to come: signoff/pending) |
| R8 | `when v(vdd)=1.62` may never fire at ss | startup and cal take t0 = tramp*min(1, 1.62/vdd) from their own parameters | closed (ss runs in the sign-off run) |
| R9 | tap 12 mismatch allocated too close to 3% | sizes aim at <= 2.3%; `tap12_sigma` runs its 30 samples in CI: sigma 1.07% at tt (sign-off run); splitter_dc alone gave 1.86% (30 samples, splitter and readout pair, a block run of this issue) | closed for the row; the 200-sample `make mc` is not built (signoff/pending: make_corners_mc) |
| R10 | the planted trim-step fault moved no figure | the model's all-code sweep with step_min_lsb / step_max_lsb rows | **open**: model_sweep and the fault are not built (signoff/pending) |
| R11 | limit-cycle window inside the start-up tail | limitcycle measures 200-300 us of a 300 us run: ripple <= 5.3e-8 % at both cvr, three corners (sign-off run) | closed |
| R12 | two definitions of a tap | one definition: the output device's drain current (taps) and its gm times the noise of VBP3 (noise); `taps.nextstage_worst_pct` printed beside: 5.5% tt, 2.7% ss, 29.5% ff (sign-off run) | closed; the ff next-stage figure is the datasheet's (see R2) |
| R13 | trim switches with R_on near the step | each switch sized with its segment's weight (~8 Ohm a unit of weight, u/36). Recorded run, `make trim` (trim_sweep at tt): I_m from 14.25 uA (code 0) to 6.53 uA (code 31), code 16 8.87 uA; steps in 1/I_m (linear in R) from 0.972 to 1.009 LSB; the tt target (10.04 uA for the kit's 12.5 pF MIM) at code 11. Block runs of the master's helper at ss and ff: 0.985-1.051 and 0.963-1.009 LSB | closed for the DC sweep; model_sweep is open |

## Second review of the plan (issue 4)

| Case | What was found | Shown by | State |
|---|---|---|---|
| 1. Tap 3 does not settle in one reset cycle after a code step | Held: tap 3's gate line carries the output device, the ramp's copy and the next stage (~2,000 um^2 each) and 2 pF, ~50 pF, tau ~1.3 us. With four reset cycles the search ramps lost 0.16% (tt) to 0.28% (ff) of slope | trim_sar holds RST six cycles before each ramp that follows a code step, two before the plain ramp and the B4 trial (98 cycles to DONE; four, then five everywhere left 0.28%, then 0.145% at ff); the cal bench prints `tap3_settle_pct`, the slope error that tap 3's settling causes over each search ramp, project row `tap3_settle` (<= 0.1%, the budget line): 0.023% tt, 0.020% ss, 0.068% ff (sign-off run) | fixed |
| 2. Tap accuracy, headroom and noise judged at the untrimmed code | Held for the plan: the calibrated I_m differs from the code-10000 one by up to ~40% at the extremes | taps and noise run the trim search in DC operating points first (`benches/dcsearch.inc`) and are judged at its code: 12 tt, 1 ss, 31 ff (the cal bench reaches 12, 1, 30: within one step); project row `tap_headroom` on the calibrated code | fixed |
| 3. A PD pulse between two clock edges corrupts the search | Held for the plan: a synchronous PD input misses a sub-cycle pulse | PD sets trim_sar's abort flag asynchronously, released through two flops; project row `pd_glitch` (cosim_check at tt, ss, ff: 0 failures, restart 50 edges after PD falls, same code) and `make cal-pd` (transistors, tt: same code) | fixed; the logic bench's sub-cycle PD case comes with the logic bench (signoff/pending: logic_bench) |

## Where the build departs from architecture.md

- **Splitter**: not an R-2R ladder. In this kit's pfet_01v8 model the R-2R divides wrongly by ~8% an
  octave (tap 12 +159% at tt; docs/failures.md). The splitter is two binary-weighted levels of 64
  saturated unit devices (W 40 x L 4, one n-well tied to IN, common gate at VSS). The layout plan's
  "units in one row" grows to 128 units and 13 readouts.
- **Output cell**: its cascode gate comes from a replica stack in the cell, not from VCN (a fixed VCN
  could not hold the copy's V_DS at the readout's over 5 uA to 2.44 nA). VCN is still a port of master
  and outcell and still made by the master (~2 uA), but no device uses it: for the next issue.
- **trim_res** has an eighth port, VDD, for the inverters that drive its switches (bit high = segment in).
- **Comparator**: INN reaches its input device through 100 kOhm into a copy of the ramp's MIM (kickback
  matched).
- **Trim search**: six reset cycles before a ramp that follows a code step, two before the plain ramp and
  the B4 trial (second review case 1 asked four everywhere): 98 cycles.
- **VCP** sits ~0.9 V below VDD, not 0.75 V.
- **Wrapper** `rtl/trim_cosim.v`, not `.sv`: vlnggen names the library after its `.v` argument.

## Checks done once

- Poly resistors make thermal noise in `.noise`: a res_high_po of ~2.35 kOhm gave 6.10 nV/sqrt(Hz)
  against 6.24 for 4kTR from its nominal sheet resistance (a scratch deck at tt, this issue).

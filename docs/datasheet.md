# Gwadder datasheet

Bias generator IP for CMOS image sensor column readout, SKY130 (`$PDK_ROOT/sky130A`), 1.62-1.98 V,
0-70 C. Corners: tt 1.8 V 27 C; ss slow MOS, high R, high C, 1.62 V, 0 C; ff fast MOS, low R, low C,
1.98 V, 70 C. Every figure names the run that made it:

- **corners run**: `make corners` (every row bench at tt, ss, ff through `signoff sim`, no mismatch) at
  the design of issue 10 (the output cells for a sensor, the product load of `benches/loads.sp` on every
  line, the column rail and drains following the supply);
- **sign-off run**: `make test` (`signoff run` of `signoff/gwadder.toml` and `signoff/core.toml`; its
  table is the README's);
- **mc run**: `make mc` (200 fixed-seed mismatch samples at tt of taps and comp; 10 of cal at ss and ff),
  at the design of issues 6 and 7 unless said otherwise;
- recorded single runs, named where they are cited.

In every run the splitter core is simulated from its drawn and extracted layout (`layout/splitter.py`,
capacitance only); the other cells from their schematics.

## Pins (`top/gwadder.spice`, subcircuit `gwadder`)

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62-1.98 V |
| PD | in | power-down, high = off; before DONE it aborts the trim search, which restarts 50 cycles after PD falls; after DONE it keeps the code and aborts a tracking event |
| VREF | in | 0.8 V comparator reference (the system supplies it) |
| CLKC, RST, EN, SRCH, B4..B0 | in | from the trim logic `rtl/trim_sar.sv` (strobe, ramp reset, ramp enable, half-LSB search offset, code) |
| CMP | out | comparator decision, to the trim logic |
| VBP1..VBP3 | out | bias gates of taps 1-3 (5, 2.5, 1.25 uA): a column copies with a pfet_01v8_lvt W 40 x L 8, source on VDD (1:1 with the output device) |
| VBP4..VBP6 | out | bias gates of taps 4-6 (625, 312, 156 nA): a column copies with a pfet_01v8_lvt W 10 x L 10, source on VDD (1:1) |
| VBP7..VBP12 | out | bias gates of taps 7-12 (78 nA to 2.44 nA): a column copies with a pfet_01v8 W 12.5 x L 4, source on VDD (the output device is 8 of these units at 8 I_k) |
| VCP | out | cascode bias of the calibration ramp (~0.9 V below VDD) |
| VN, VR | test | compensation and test pins, open in use |
| IS1..IS12 | out (sink) | current outputs, sinking I_m/2^k (5 uA to 2.44 nA) from a remote group's own pfet diode on its own rail; open if unused (see "Current outputs") |
| IP1..IP6 | out (source) | current outputs of taps 1-6, sourcing I_m/2^k (5 uA to 156 nA) from VDD into a remote group's own nfet diode on its own VSS; open if unused |

A column's copy is one unit of the tap's own output device (1:1 on taps 1-6, 1:8 on taps 7-12, the
column reference devices of `benches/loads.sp`); the figures below are for that copy with its drain at
VDD/2 unless a drain range is named. Another device is the column designer's own mirror error. In
power-down every VBPk is pulled to VDD, so every column is off.

## Integration rules

- **Reset**: release RST_N of `trim_sar` (clk 1 MHz) no earlier than 50 us after VDD reaches 1.62 V or
  PD falls, and release it synchronously with CLK, 1 to 100 ns after a falling edge (trim_sar has no
  synchroniser on RST_N; its timing at the pins is below, "The trim logic, placed and routed"). DONE
  rises on the 91st clock edge. With a 1 ms supply ramp at ff (recorded run,
  `make cal-slow`) the search reaches code 29, as with a 10 us ramp (corners run), slope error -0.60%
  against -0.40%: releasing RST_N 50 us after 1.62 V is enough; the rule need not wait for VDD's
  final value.
- **Tracking (TRK)**: after DONE, each rising edge of `trim_sar`'s TRK input (a frame boundary from the
  sensor's timing, asynchronous to CLK; TRK low for the search alone) re-verifies the slope at the kept
  code c with the search's own slot and half-LSB offset (SRCH high) and moves the code by at most one
  step: a ramp at c + 1 (15 cycles); still fast there: c + 1; else a ramp at c (15 more); no longer fast
  there: c - 1; else c kept (saturating at 0 and 31). The event starts on the 3rd CLK rising edge after
  TRK rises (two synchronising registers and an edge detector) and lasts 15 or 30 cycles; DONE stays
  high throughout. TRK edges at least 33 us apart each start an event; an edge during an event, during
  the search or while PD is high (or in the two cycles after PD falls) is ignored, not queued. PD during
  an event aborts it and keeps c. **What the taps do**: a one-step change moves the master's current, so
  every tap at once, by one LSB of the ladder, 1/(23.5 + c) of the current: 2.8% at tt's code 12 (4.3%
  at code 0, 1.8% at code 31; the ladder's steps are 0.98-1.00 nominal LSB at three corners, model_sweep).
  While the event's ramps run, B4..B0 and SRCH drive the ladder: the master's current sits about half
  an LSB low (ramp at c + 1, SRCH high) and then half an LSB high (ramp at c) for 15 us each, and each
  line follows with its own time constant; so place TRK's edge where the columns do not read (the frame's
  blanking), not inside a row's conversion. One step per frame follows a drift of up to one LSB a frame;
  at +0.25%/K (design-review R27) one LSB is about 11 K.
- **Taps ready**: the taps are usable once every column copy is within 1% of its final current; see
  "In a sensor" for the figures (0.34-0.66 ms after 1.62 V at the product load at tt and ss, up to
  1.05 ms at ff and 1.5 ms with one column on a line: issue 16's runs). Tap 3,
  which the calibration uses, reaches the ramp through its own copy of readout T3 and never through
  its line.
- **Bias lines shielded by VDD**: each VBPk is bypassed to VDD inside its output cell (2, 5 and 10 pF
  MIM for taps 1-3, 4-6 and 7-12), so that V_SG, and with it every column's current, follows the
  supply. Route each line with its capacitance to VDD (a VDD shield or a VDD-referenced neighbour),
  not over substrate or beside VSS. With the line to VDD and the product load, a column copy's current
  moves at most 3.6 / 6.2 / 2.5 %/V of supply at tt / ss / ff over 10 Hz-100 kHz, worst at 10 Hz
  (`benches/psr.sp`, corners run; the thousand columns' gates to their rail shield the line above
  that). With 2 pF lines and 5 pF of a 50 pF line to VSS instead (design of issue 6, recorded run `signoff sim signoff/gwadder.toml psr
  --corner tt,ss,ff --at cline=50p --at cline_vss=5p`) tap 12 moves up to 278 %/V and tap 3 up to
  100 %/V at high frequency.
- **Line capacitance**: the figures hold with the product load (a thousand columns and 2 pF of line) and
  with one column and 2 pF (`taps_ready_small`); `tap3_settle` does not depend on the line.

## VREF: accuracy and noise

VREF (0.8 V, from the system) sets the trimmed slope. The search ends where the ramp reaches VREF in
eight clock periods, so after trim slope = VREF / 8 us: an error of VREF at the time of calibration is
an error of the slope one for one (+1% of VREF, +8 mV, is +1% of slope). After DONE the code is held
and VREF no longer acts until the next calibration. Every slope figure of this datasheet is for an
ideal 0.8 V (the benches' own source).

- **Accuracy**: 0.8 V within ±0.3% (±2.4 mV) at calibration, over supply and temperature. The slope
  budget (architecture.md, "Trim quantization") stacks its own lines to ±2.66% worst case against the
  ±3% of slope_trimmed, which leaves VREF ±0.34%.
- **Noise**: at most 0.2 mV rms, integrated up to 200 kHz. Each bit is one comparison of the ramp with
  VREF at the strobe, on the 8th clock edge of its ramp. VREF reaches the comparator's input device
  through XRM into XCM (about 109 kOhm and 12.5 pF, `cells/comparator.spice`), a low-pass whose noise
  bandwidth 1/(4RC) is about 200 kHz. VREF's noise in that band moves a decision as the comparator's
  offset does. The budget's comparator line (3 sigma = 0.26% of slope, sigma <= 0.7 mV) has room for
  sigma_n <= sqrt(0.7^2 - 0.652^2) = 0.25 mV beside the comparator's own 0.652 mV (comp_offset, 30
  samples, sign-off run), so 0.2 mV keeps the line. For white noise this is about 0.45 uV/sqrt(Hz).
  Noise slower than the search (below about 10 kHz; the search takes 91 us) shifts every decision
  alike and counts against the accuracy above.

## Resistor noise in the model

The kit's res_high_po carries no flicker noise in the model: its body and heads are ngspice `r` models
with a sheet resistance and temperature coefficients only, no `kf` or `af`. Checked once (issue 10):
a `.noise` run of one res_high_po alone at tt (w 0.35 x l 109 um, as the comparator's XRM: 109.4 kOhm,
3.8 uA through it from 0.8 V into a noiseless 100 kOhm load; a scratch deck through `signoff sim`)
reads 20.34 nV/sqrt(Hz) at the output at 1 Hz and at 100 kHz alike, its thermal noise 4kTR through the
divider (20.34 nV/sqrt(Hz)): no 1/f. The thermal noise is there (also checked in issue 2, "Checks done
once" of `docs/review.md`). The noise figures of this datasheet (tap 3 noise, noise bench and model)
therefore hold no 1/f noise of the trim resistor, which carries I_m; poly resistors in silicon have
some, rising with current density, and a measurement of tap 3's noise on silicon must look for it.

## In a sensor

The benches describe a sensor (design-review R23-R26): the columns' rail and drains follow the IP's
supply from 0 V (one rail on a chip), and every line carries the **product load**.

- **Product load**: a thousand columns of the line's reference copy device plus 2 pF of line, to the
  column rail. A column's gate (BSIM cgg at its operating point, `taps.colcggK`, corners run) is
  1.02-1.47 pF on taps 1-3, 0.28-0.41 pF on taps 4-6 and 0.10-0.17 pF on taps 7-12, so a thousand
  columns are 1.0-1.5 nF, 0.3-0.4 nF and 0.1-0.17 nF of line. The earlier copies (W 100 x L 20,
  W 20 x L 20, W 100 x L 4) put 6.4, 1.2 and 0.74 nF there. Fewer columns or a smaller line only
  shorten the settling.
- **Column match**: the smaller copies cost column-to-column matching. Kit Pelgrom figures: sigma_VT
  of a column device 0.61 mV (taps 1-3), 1.1 mV (taps 4-6), 0.83 mV (taps 7-12), about 0.7%, 2% and 2.3%
  of current; recorded run `signoff sim signoff/gwadder.toml taps --corner tt --samples 200 -j 2`:
  tap 12's column copy sigma 2.66% (range -8.1 .. +7.2%), tap 12's own ratio (row tap12_sigma)
  sigma 1.67%.
- **Rail difference**: a column copies from its own rail; 1 mV of rail below the IP's VDD moves a
  column by -0.8 to -1.5%/mV on taps 1-6 and -1.6 to -2.15%/mV on taps 7-12 (`taps.railK_pct_per_mv`,
  corners run; worst -2.15%/mV, tap 12). With the worst nominal column error of 3.7% (tap 6, ff) every
  column holds ±5% for a rail difference of at most **0.9 mV** (DC, rail against the IP's VDD, at the
  drain range below); column groups that cannot hold it take the IP's current outputs ("Current outputs").
- **Drain range**: every column copy holds ±5% of I_m/2^k with its drain anywhere from **0.6 V to
  VDD - 0.5 V** (row tap_compliance, corners run): worst 2.86% tt, 1.88% ss, 4.71% ff (tap 6 at 0.6 V);
  at 0.4 V tap 6 reads 5.22% at ff. Under mismatch the column's own device adds to this (200-sample
  mc run of issue 10: 109 of 200 samples exceeded 5% at the range's ends; the mismatch samples of
  `benches/taps.sp` no longer run the compliance points).
- **Taps ready** (every column copy within 1% of its final current, rows taps_ready,
  taps_ready_small, taps_ready_pd; limit 1 ms, aim 0.5 ms), with the boost and the proportional aid of
  issue 16 (design-review R36), drawn core and output cells, boost schematic (run `signoff sim
  signoff/gwadder.toml startup --corner tt,ss,ff -j 2` and `signoff sim signoff/gwadder.toml
  pdrelease --corner tt,ss,ff -j 2` of issue 16; issue 12's sign-off run, before the boost, in brackets):

  | Case | tt | ss | ff |
  |---|---|---|---|
  | from VDD = 1.62 V, 10 us ramp, product load | 618 us, tap 6 (1388) | 661 us, tap 6 (1951) | **1051 us**, tap 12 (1363) |
  | from VDD = 1.62 V, 1 ms ramp, product load | 536 us, tap 12 (1084) | 341 us, tap 12 (1645) | 403 us, tap 6 (1080) |
  | from 1.62 V, 10 us ramp, one column and 2 pF | **1042 us**, tap 11 (1027) | **1512 us**, tap 11 (1476) | 778 us, tap 12 (756) |
  | from the release of a 20 us PD pulse, product load | 618 us, tap 6 (1550) | 652 us (1884) | **1072 us**, tap 12 (1238) |

  Bold: over the 1 ms limit (signoff/pending). How the low taps come up:
  - **Boost** (`cells/boost.spice`, schematic): during a window timed from the master's start (EN,
    ~0.36 ms at tt) each readout node T7..T12 gets a diode of ~8 I_k and a matched source referenced
    to T7 (T6 for tap 7), so it charges at several times its own current and lands within about 1 mV
    of its final voltage (T12 in ~0.25 ms instead of ~0.9 ms). EN ends on a fast edge and charge
    dummies take back the switches' charge. Off-state leak into each node at most 0.078% of I_k at
    ff, 70 C (row boost_leak, taps bench).
  - **Aid** (`cells/outcell_low.spice`): during a second, longer window (AE, ~1 ms at tt) the aid
    pulls each line towards 0.975-0.996 of the current its readout node sets (a mirror of the missing
    current, gain 140-210), so the line follows T as it rises; after AE its threshold is 2/3 I_k, idle
    in operation. Tap 12's line still goes a few % past the threshold at tt and the diode brings it
    back.
  - **What is left**: at AE's end the aid's sense devices are switched and the step on T delays taps
    7-12 to the window's end where the line does not hide it (one column; ff with the 10 us ramp);
    tap 6 (outcell_mid, no boost, the earlier dead-band aid) is the last tap at tt and ss, ~0.6 ms
    (docs/failures.md, issue 16).
  Until a tap is ready a column's current is not its bias: the aid can take a low tap's column a few %
  past its current for a few hundred microseconds.
- **Power-down**: the IP draws 10.4 / 2.8 / 62 nA at 70 C (tt / ss / ff, row pd_current, issue 16's run
  `signoff sim signoff/gwadder.toml pdown --corner tt,ss,ff -j 2`, with the boost; 8.5 / 2.1 / 53 nA before);
  the thousand columns on each of the twelve lines, off with V_SG = 0, leak 0.56 / 0.09 / 3.8 uA in all
  (`pdown.idd_cols_na`, mostly the lvt copies of taps 1-3).
- **Supply current** after calibration, read 1 ms after 1.62 V with taps 1-6 within 5% (taps 7-12, under 1 uA
  together at 8 I_k, still settle): 44.6 / 49.7 /
  39.9 uA (tt / ss / ff, corners run; taps 7-12 run at 8 I_k in their output cells).

## Current outputs (issue 12)

Both polarities from the same drawn core: each output is one more W 30 x L 6 unit of its tap's readout,
drawn in the readout's common-centroid group (`layout/splitter.py`, section "Readouts (R29)"), cascoded
by a schematic cell whose cascode gate comes from a replica stack fed from the tap's readout node
(`cells/curout.spice`, `cells/cursrc.spice`; these two cells are **schematic only** in this issue, the
copies in the core are drawn and signed off with it).

- **ISk (sink, every tap)**: the copy XCSk and an nfet_01v8_lvt W 40 x L 1 cascode; the pin sinks I_k
  from the remote group's pfet diode. Compliance: V(ISk) from V(Tk) + 0.15 V (0.8 V on tap 1 at ss, less
  on the lower taps) up to VDD + 50 mV. Run (`benches/remote.sp`): each remote diode one column
  reference device of its tap group (`benches/loads.sp`), its rail 50 mV below to 50 mV above the IP's
  VDD, V(ISk) spans 0.80-1.33 V at tt, 0.55-1.02 V at ss, 1.08-1.68 V at ff over the twelve taps (`remote.is_vout_lo_v`, `is_vout_hi_v`).
- **IPk (source, taps 1-6)**: the copy XCPk, the same nfet cascode into a local pfet_01v8_lvt W 40 x L 8
  diode, and its twin W 40 x L 8 as the output, cascoded by a pfet_01v8_lvt W 40 x L 1 whose gate comes
  from a second replica, so the output device's V_SD equals the diode's at any output voltage.
  Compliance: V(IPk) from the remote VSS - 50 mV up to VDD - V_SG(diode) - 0.1 V (about 0.73 V on tap
  1 at ss, 1.62 V; more on the lower taps). Run: the remote nfet diodes (W 30 x L 6 on tap 1, W 10 x L 10
  on tap 2, W 4 x L 8 on taps 3-4, W 2 x L 16 on taps 5-6: a longer, narrower device keeps its copy's
  output resistance at low current) on a VSS 50 mV below to 50 mV above the IP's; V(IPk) spans 0.56-0.73 V at tt, 0.59-0.77 V at ss, 0.51-0.68 V at ff (`remote.ip_vout_lo_v`, `ip_vout_hi_v`).
- **Accuracy** (row remote_worst: the remote group's own column, drain at VDD/2, against I_m/2^k, every
  output at the three rail offsets): worst 2.22% at tt (IP1, rail -50 mV), 1.41% at ss (IS7, rail -50 mV), 3.88% at ff (IS6, rail +50 mV) against the 5% row; the 2.5% aim is missed at ff, where the taps themselves read +1.3 to +1.9% (tap_ratio) and the lvt column device at VDD/2 adds its own +2% (as tap 6's line column, `taps.nerr6_pct` 3.7%). At tt, rail at the IP's: IS1..IS12 +0.80, +1.14, +1.54, +1.23, +1.60, +2.05, -0.20, -0.06, +0.08, +0.22, +0.36, +0.52%; IP1..IP6 +1.97, +1.40, +1.44, +1.98, +1.54, +2.02% (`signoff sim signoff/gwadder.toml remote taps --corner tt,ss,ff --samples 0 -j 3`, drawn core, schematic output cells for curout and cursrc). The figure includes the remote column's own copy
  error at VDD/2 (up to 2% on the lvt column devices of taps 1-6, as on the lines).
- **Unused outputs** may be left open: an open sink's cascode and copy collapse (its copy's drain falls
  to under 0.03 mV), an open source's output pair goes to triode at VDD; the readouts and every tap stay
  (the taps' readers and columns move by under 3e-5% with every output open against every output in use).
  Taps ready (every column within 1% at power-up) was slower with the outputs in use: 1388 us at tt
  with the product load, 1027 us with one column (tap 12; 905 and 967 us without them), as the sink's
  copy loads readout node T12; the boost of issue 16 charges T7..T12 past that ("In a sensor").
  The taps' own rows are met with every output in use (the fixture loads each with its remote diode):
  tap_ratio 0.89 / 1.24 / 1.88%, tap_nextstage 2.02 / 1.47 / 3.72%, tap_compliance 2.87 / 1.88 / 4.72%, tap_headroom 172 / 44 / 69 mV (tt / ss / ff, the same run): the same figures as before the outputs were added.
- **Supply**: each sink's replicas draw I_k/8 from VDD (1.2 uA for the twelve), each source I_k for its
  local diode, 3 I_k/4 for its replicas and I_k out of the pin (about 27 uA for the six when all are in
  use); a sink's own I_k comes from the remote rail. An open source still draws its local diode's and
  replicas' current. Measured: supply_current 76.7 uA at tt with every output in use (cal bench, sinks'
  replicas then at 1/4; 44.6 uA without the outputs), under the 100 uA row.
- **Power-down**: PD pulls every cascode gate to VSS and every source's diode node to VDD; with the
  master off the readouts carry nothing.

**Application: a VBPk line or a current output.** A column copies its bias from its own rail, and in
weak inversion 1 mV of rail difference moves a copy by about 1/(n U_T) (about 2.6%/mV on tap 12 at
tt, design-review R26; -2.15%/mV measured, "In a sensor"). Take the **VBPk line** for columns near the IP
whose pfet copies sit on the IP's own rail, within the 0.9 mV of rail difference above. Take a **current
output** for a column group far away or on its own rail: route ISk (or IPk for nfet column loads) to
the group, and draw there the group's own diode (the column reference device diode-connected, on the
group's rail or VSS), so the group's columns copy from the same rail as their diode and no rail
difference enters; the current line itself tolerates any IR drop within its compliance. The group's
diode and its columns' matching are then the group designer's (a column's copy error at its drain as
on the lines: "Drain range").

Each output's remote column over its remote rail's offset, at tt, ss and ff (the remote bench of the
clean-clone sign-off run of issue 12; `make plots`):

![current outputs: remote column over the remote rail's offset](img/remote.png)

## Tracking

At a fixed code the ramp slope (and every tap) follows I_m = U_T ln(M_eff) / R: +0.25 %/K at tt (the
PTAT master against poly's +514 ppm/K; design-review R27). The power-up trim holds the slope only at
the temperature where it ran; TRK events (Pins, Integration rules) re-verify it at the kept code and
move the code by at most one step each, until it holds. Slope error of the verify ramp (SRCH low,
0.1 V to 0.7 V, against 0.1 V/us), trimmed at the corner's temperature:

| Corner, trim -> held | Code trimmed -> tracked | Drift, code held | Tracked | Model: drift / tracked |
|---|---|---|---|---|
| tt, 27 -> 0 C | 12 -> 9 (3 events) | -8.56% | -0.13% | -8.56% / -0.14% |
| tt, 27 -> 70 C | 12 -> 16 (4 events) | +10.29% | -0.65% | +10.28% / -0.66% |
| ss, 0 -> 70 C | 2 -> 7 (5 events) | +18.69% | -0.28% | +18.64% / -0.31% |
| ff, 70 -> 0 C | 29 -> 20 (9 events) | -18.08% | -0.66% | -17.68% / -0.63% |

Transistor figures: bench `track` (`benches/track.py`; `signoff sim signoff/gwadder.toml track
--corner tt,ss,ff -j 3`, issue 12; row slope_tracked, limit ±3%, worst -0.66% at ff, met at tt, ss and ff; CPU 941 s tt, 591 s ss, 686 s ff, one core each). The bench trims
with the whole circuit and trim_sar in d_cosim at the corner's temperature, then, in the same ngspice
session at the held temperature, forces the logic's comparator input until DONE so that the product
logic's own search lands on the trimmed code (drift: its verify ramp), hands CMP back to the
comparator and strobes TRK every 34 cycles; the tracked slope is read on slot B of one more event,
at the settled code, with the bench holding SRCH low. Model figures: `model_sweep` at the same corners
(issue 12), the model's own search at the trim temperature, then the code held (drift) and the
tracking rule (gwadder_model.track) until it holds. Over 0-70 C in 5 C steps the model's worst
figures are drift +10.28% (tt), +18.64% (ss), -17.68% (ff) and tracked +1.35% (tt), -1.61% (ss),
+1.02% (ff), the same as a re-trim at each temperature (`model_sweep.drift_worst_pct`,
`tracked_worst_pct`; up to 9 events, at ff from 70 to 0 C).

- A step is 1.8-4% of the slope (code 29 to code 2), so a held code leaves ±3% after 7-17 K.
- Each event runs one ramp (the code moves up: 15 cycles) or two (30 cycles); the taps move with the
  trial codes during an event (Pins, TRK). Strobe TRK no more often than every 33 cycles (an earlier edge is ignored), and often enough that
  the die moves less than about 7 K between events.
- `make query CORNER=tt TEMP=70 TAP=12 TRIM_TEMP=27` prints a tap's drift from the trim temperature
  with the code held, and the tracked code and slope (after `make model`).

![model: slope over temperature, held and tracked](img/model_track.png)

## Figures

"Sign-off run" is issue 11's clean-clone run (the README's tables; the splitter core and the output
cells drawn and extracted); "corners run" is `make corners` at issue 10's design (the output cells
then schematics), kept for the two benches that no row runs.

| Figure | tt | ss | ff | Run, bench |
|---|---|---|---|---|
| Trimmed ramp slope error (limit ±3%) | -1.13% | -1.30% | -0.40% | sign-off run, cal |
| Untrimmed slope error (B4's trial at code 10000) | -9.9% | -35.4% | +33.5% | sign-off run, cal |
| Final trim code | 12 | 2 | 29 | sign-off run, cal |
| Cycles to DONE (limit 100) | 91 | 91 | 91 | sign-off run, cal |
| Slope error from tap 3's settling, product load (limit 0.1%) | 0.010% | 0.007% | 0.009% | sign-off run, cal |
| Tap 3's measured column (drain at VDD/2), 1 ms after 1.62 V, against C x 0.1 V/us | +1.45% | +1.15% | +2.28% | sign-off run, cal |
| Supply current after calibration, 1 ms after 1.62 V, taps 1-6 up (limit 100 uA) | 44.6 uA | 49.8 uA | 39.9 uA | sign-off run, cal |
| Worst tap ratio error, read by a nominal column unit at the output device's bias, k = 1..12 (limit 5%) | 0.89% | 1.24% | 1.88% | sign-off run, taps |
| Worst column copy error, drain at VDD/2, k = 1..12 (limit 5%) | 2.02% | 1.47% | 3.72% | sign-off run, taps |
| Worst column copy error, drain at 0.6 V and at VDD - 0.5 V (limit 5%) | 2.87% | 1.88% | 4.72% | sign-off run, taps |
| Worst rail sensitivity of a column copy | -2.15 %/mV | -2.10 %/mV | -2.15 %/mV | sign-off run, taps |
| Worst headroom, V_DS - max(V_dsat, 4 U_T), signal path (twins of the drawn devices) | 172 mV | 44 mV | 69 mV | sign-off run, taps |
| Tap 3 current noise, 10 Hz-100 kHz, product load (limit 0.25%, stretch 0.1%) | 0.017% | 0.018% | 0.015% | sign-off run, noise |
| Column copy supply sensitivity, worst tap, 10 Hz-100 kHz | 3.6 %/V | 6.2 %/V | 2.5 %/V | corners run, psr |
| Master settling from VDD = 1.62 V, 10 us / 1 ms ramp (limit 50 us) | 0 / 0 us | 0.47 / 0 us | 0 / 0 us | sign-off run, startup |
| Master settling after PD release, worst of two pulses, code 16 / 0 / 31 (limit 50 us) | 3.2 / 2.7 / 3.8 us | 6.6 / 5.8 / 7.0 us | 2.5 / 1.8 / 3.0 us | issue 16's pdrelease run (code 16), sign-off run (0, 31) |
| Taps ready at the product load, 10 us / 1 ms ramp; after PD (limit 1 ms) | 0.62 / 0.54; 0.62 ms | 0.66 / 0.34; 0.65 ms | 1.05 / 0.40; 1.07 ms | issue 16's startup and pdrelease runs |
| Power-down current at 70 C (stretch 100 nA) | 10.4 nA | 2.8 nA | 62 nA | issue 16's pdown run |
| Master current I_m at code 10000 | 8.86 uA | 7.20 uA | 11.53 uA | sign-off run, startup |
| Comparator decision point from VREF, nominal devices | -0.32 mV | +0.53 mV | -2.13 mV | corners run, comp |

"0 us" settling: the master was within 1% before the supply reached 1.62 V.

## Mismatch

**mc run** (the taps part of `make mc` on issue 11's drawn core and output cells: `signoff sim
signoff/gwadder.toml taps --corner tt --samples 200`, signoff's fixed seeds, the splitter and the output
cells from their extracted layouts, the kit's mismatch on every device instance, the column copies of
`benches/loads.sp` too). A tap is read by a nominal column unit at the output device's own bias
(`benches/readers.sp`), so it carries the output device's own V_T draw as every column does:

| Figure, 200 samples at tt | Sigma | Range |
|---|---|---|
| Tap 12 (2.44 nA) ratio error (row tap12_sigma: sigma at most 3%) | 1.76% | -4.85 .. +4.62% |
| Tap 12, a column's copy at VDD/2 (its own device a draw too) | 2.45% | -5.71 .. +7.49% |
| Tap 3 (1.25 uA) ratio error | 1.25% | -3.84 .. +4.98% |
| Worst tap ratio error over k = 1..12 | 0.92% | 1.31 .. 6.43% |
| Worst column copy error over k = 1..12 | 1.31% | 1.55 .. 9.26% |
| Trim code that the DC search reaches | 0.49 codes | 11 .. 13 |
| Worst headroom, signal path | 10.4 mV | 149 .. 198 mV |

The tap rows tap_ratio and tap_nextstage are judged, as the specification reads them, on nominal
devices. Under mismatch a tap's worst error over the twelve reaches 6.43% in the worst of 200 samples,
and a column's copy, whose own device is a draw too, 9.26%: the column device's own mismatch adds to the
tap's, and a column that needs better matching sizes its copy device larger than the output cell's
unit. Tap 12's sigma is 1.76%, against 1.73% on issue 10's core (issue 7's mc run, which read the output
device's drain current and so missed the output device's own draw, about 0.64% on tap 12): the
splitter's own share is what remains (T12's unit in weak inversion about 1.1%, J's about 0.8%, the
readout and its copies about 0.66%); the aim of 1.5% needs larger units, not placement. The figures
in this table are the sigma (n) and range over the 200 samples' logs (`build/mc/spec/taps/*/run.log`);
signoff's own sigma of tap 12 is 1.764%. The comparator was not rerun here: issue 7's mc run gave it
a sigma of 0.634 mV (-2.32 .. +1.19 mV), and the sign-off run's 30 samples 0.652 mV.

**cal-mc run** (`make cal-mc`: the cal bench, 10 fixed-seed mismatch samples, seeds 10001-10010, at the
design of issue 6): ss codes 1-2, trimmed slope errors -1.71, +0.92, -1.58, -1.71, +1.66, -1.45, +1.00,
-1.37, -1.53, -1.47%; ff codes 28-29, -0.82, -0.06, -0.75, -0.83, +0.62, -0.54, +0.00, -0.44, -0.64,
-0.68%. Every sample within the ±3% of slope_trimmed.

## The drawn splitter core

`layout/splitter.py` draws the splitter as 8 x 16 units of pfet_01v8 W 40 x L 4 (four fingers of
W 10) in one n-well on IN with a ring of dummy units. Both levels share every row; each group of two
or more units sits on point-mirror pairs about the array's centre, placed so that its mean x^2 and
y^2 equal its level's (design-review R28). The four single units (T6, J: level 1's continuation, T12,
TT: the termination) are each drawn as two halves of two fingers on a point-mirror pair of places,
J's half beside T6's and T12's beside TT's: J's halves at (-75.3, -50.4) and (+75.3, +50.4) um from
the centre (90.6 um out), T12's at (+75.3, -50.4) and (-75.3, +50.4) um, T6 and TT 97.9 um out. Each
readout is drawn with its copies on one diffusion in common centroid, with a dummy finger on VSS at
each end (R29): taps 1-6 as A B B A (tap 3 A B C C B A with the ramp's copy), taps 7-12 with the
readout in the centre of the output cell's eight copy units; four rows under the array, each centred
on it (T7 T1 T8 / T9 T2 T10 / T11 T6 T12 / T4 T3 T5 TT). A p-tap ring on VSS around the IN well
strapped to the met4 cover on VSS, the kit's metal fill-blocking layers over array and readouts (the
diffusion and poly fill blocks are not drawn: Magic's extraction lost the devices under them,
docs/failures.md), windows in the cover over every port, an n-well guard ring on VDD apart from the
IN well (R30). How the top reaches the ports: each port's met3 (IN, VG, T1..T12 on their buses,
C1..C12, CR, CS1..CS12 and CP1..CP6 on pads) lies under a window in the cover that holds a via4 landing, so the top drops
met5 -> via4 -> met4 -> via3 onto it; VSS is the cover itself (met4), VDD the guard ring's met1.
`signoff run signoff/core.toml -j 3` (issue 11's final run, before the clean-clone run): drc clean,
lvs match, area 100,867 um^2 (352.6 x 286.1 um; 93,287 um^2 before, without the copies); the
splitter alone (`benches/split.sp`, 10 uA in, read through the core's own copies) divides within
0.76% (tt), 0.85% (ss), 0.58% (ff) on every tap.

Substrate coupling (design-review R30): the IN well's junction to the substrate (~8.3 pF) is now
ringed by p-taps on VSS strapped to the cover, so substrate noise reaches IN only through the ring's
resistance; the extraction ties the substrate to VSS, so no bench puts a figure on the rest. Without
the ring, 1 mV of substrate noise at 100 kHz injected 5.2 nA into IN, 0.05% of every tap at once.

The script prints a hand figure of the division alone from its planned half-unit centres (gm/ID 18
and 21 /V). The signed-off figure is the core's `gradient` bench (`layout/gradient.py`, `make
gradient`; design-review R28, R31): it reads the GDS, finds every unit, readout, copy and dummy by
its nets (KLayout's MOS extraction, checked device by device against signoff's extracted netlist) and
gives each tap's error, division plus copy/readout pair, per mV/mm of a linear V_T gradient and per mV
of a bowl b (r/R)^2 centred on the active array (R = 160.1 um, its half-diagonal), from each device's
drawn place and its gm/ID at its current (`signoff run signoff/core.toml -j 3`, issue 11's final
run):

| Worst tap's error | tt | ss | ff | Row (project aim) |
|---|---|---|---|---|
| Linear gradient in x, %/(mV/mm) | 0.000 | 0.000 | 0.000 | grad_x ≤ 0.05: met |
| Linear gradient in y, %/(mV/mm) | 0.000 | 0.000 | 0.000 | grad_y ≤ 0.05: met |
| Bowl, %/mV | 0.118 (tap 7) | 0.127 (tap 7) | 0.107 (tap 5) | grad_bowl ≤ 0.2: met |
| Tap 12: bowl, %/mV | -0.020 | -0.030 | -0.009 | |

**Issue 12** (the current outputs' copies CS1..CS12 and CP1..CP6 added to the readout groups, one row
per group of taps 7-12; `signoff run signoff/core.toml -j 3`: SIGNOFF PASS): area 137,691 um^2
(406.2 x 339.0 um); split_ratio 0.76 / 0.85 / 0.58% (tt / ss / ff); grad_x 0.017 / 0.018 / 0.015
%/(mV/mm) (tap 12), grad_y 0.000; grad_bowl 0.156 / 0.168 / 0.138 %/mV (tap 7). On taps 7-12 the
readout and the sink's copy are one piece each and sit side by side at the group's centre, half a
piece off it each, so the output cells' copies see the readout half a piece away: the small x figure.

Every group's centroid, the single units' too, is the array's centre, and every copy's centroid its
readout's, so no tap sees a linear gradient. In the bowl the copies add -0.10 to -0.13 %/mV on taps
7-12 (eight copy units spread about their readout), and J's radius sets every level-2 tap's term:
with J's half on the outer side of its place (97.9 um) tap 7 read -0.226 %/mV at ss. The planted
fault `fault_layout_place` (the place of T12's half drawn at the end of its row) moves tap 12 to
0.54 %/mV, and grad_bowl catches it. Before the redraw (issue 10's core: no copies drawn, division
only, read by the same bench): bowl 1.24 %/mV (taps 11 and 12), y 0.106 (tap 12), x 0.016 %/(mV/mm)
at tt, as design-review R28 found; after the first redraw with whole single units: x 0.138, y 0.089,
bowl 0.164 at tt.

![gradient](img/gradient.png)

![layout](img/layout.png)

## The drawn output cells

`layout/outcells.py` draws the three output cells from one table of sizes: an nfet row over a p-tap
strip on VSS, a channel of met2 tracks (one a net; the ports PD, T, C and OUT are labelled on theirs),
the pfet row in one n-well with its n-tap on VDD, and the bypass MIM (cap_mim_m3_1, met3 bottom plate
on VDD, top plate on OUT) above the rows, not over them, so that its VDD plate stays off the readout
node T. Each output device is drawn in single fingers of its column's own W (W 40, W 10 and W 12.5:
the kit bins its models by finger width); outcell_low's eight units sit in one row between two dummy
fingers on VDD. `make outcells` (`signoff/outcell.toml`, sign-off run): drc clean in KLayout and Magic,
lvs match, on the extracted cells:

| Cell (taps) | Size | Area | Extracted wiring capacitance |
|---|---|---|---|
| outcell (1-3) | 54.4 x 95.8 um | 5,211 um^2 | 533 fF |
| outcell_mid (4-6) | 59.9 x 84.2 um | 5,041 um^2 | 466 fF |
| outcell_low (7-12) | 189.0 x 72.8 um | 13,766 um^2 | 999 fF |

The twelve cells take 113,400 um^2, the bypass capacitors 36% of it (outcell_low grew with issue 16's
aid, whose MIM now sits beside its rows; its port AE, the boost's aid window, is labelled on its track). A column's copy of each drawn cell
alone (`benches/outcell_copy.sp`: an ideal readout fed with I_k, the copy beside it, one column
reference device at VDD/2 and 2 pF on the line), current against I_k, extracted (schematic):

| Tap (cell, I_k) | tt | ss | ff |
|---|---|---|---|
| 3 (outcell, 1.25 uA) | +0.90% (+0.90%) | +0.34% (+0.34%) | +1.46% (+1.46%) |
| 6 (outcell_mid, 156 nA) | +1.21% (+1.21%) | +0.52% (+0.53%) | +1.90% (+1.89%) |
| 12 (outcell_low, 2.44 nA) | +0.02% (not rerun) | -0.13% (not rerun) | +0.27% (not rerun) |

Row copy_err (the worst of the three, at most 3%) is met at tt, ss and ff. Over the column's drain
voltage (`make outcells-plot`):

![output cells: a column's copy over its drain](img/outcell_copy.png)

![output cells: layout](img/outcells.png)

## Model

`model/gwadder_model.py` holds the model's equations (master current from Delbrueck and van Schaik,
"Bias Current Generators with Wide Dynamic Range", sec. 2.1, eq. 1, with the pair's effective ratio
from the EKV interpolation; the ladder segment by segment; taps, ramp, the search of
`rtl/trim_sar.sv`; white plus flicker noise per block); its parameters come from block runs at the
same corner (`model/blocks.py`, `model/fit.py`). Figures of issue 7, one `signoff sim` run a corner
(`model` and `model_sweep`, `-j 1`):

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Model's slope at the loop's code against the loop's verify slope (limit ±1%) | -0.026% | -0.037% | +0.013% | model |
| Model's own code / the transistor loop's | 12 / 12 | 2 / 2 | 29 / 29 | model |
| Model's trimmed slope error at its code | -1.15% | -1.33% | -0.38% | model |
| Tap 3 noise from the model's blocks, 10 Hz-100 kHz | 0.041% | 0.040% | 0.042% | model |
| Smallest / largest trim step (nominal LSB, rows 0.5 / 1.5) | 0.986 / 1.001 | 0.984 / 1.001 | 0.985 / 1.001 | model_sweep |
| Worst trimmed slope error over 0-70 C in 5 C steps (row ±3%) | +1.35% | -1.61% | +1.02% | model_sweep |
| Codes reached over 0-70 C | 9-16 | 2-7 | 20-29 | model_sweep |
| Wall time of the bench (one core) | 194 s | 188 s | 186 s | model |
| Wall time of the bench (one core) | 42 s | 42 s | 42 s | model_sweep |

In issue 11's sign-off run (the core and output cells drawn; each readout read through the core's own
copy) the model's slope at the loop's code agrees within -0.019% (tt), -0.027% (ss), +0.015% (ff), the
codes are equal (12, 2, 29), the model's trimmed slope error is -1.15 / -1.33 / -0.38% and its worst
over 0-70 C +1.35 / -1.61 / +1.02%.

`make model` fits tt, ss and ff at 0, 35 and 70 C with every tap's noise (build/model); `make query
CORNER=ss TEMP=70 TAP=12` prints one tap's ratio error and noise at the code the model's search
reaches there.

## Plots

![taps](img/taps.png)

![trim](img/trim.png)

![model: trimmed slope over temperature](img/model_sweep.png)

![model: all-code trim curve](img/model_trim.png)

![model: tap ratio errors](img/model_taps.png)

![model: tap 3 noise](img/model_noise.png)

`make plots` remakes the first two from the logs of `make test` and `make trim` (`scripts/plots.py`)
and the model's four from make model (`model/plots.py`);
`make layout-png` remakes the layout picture (`layout/png.py`); `make outcells-png` and `make
outcells-plot` the output cells' picture and curve.

## The trim logic, placed and routed

`make flow` (`flow/run.sh`, signoff's bench `flow`) takes `rtl/trim_sar.sv` through the stock
OpenROAD flow scripts with sky130_fd_sc_hd (`flow/config.mk`, `flow/trim_sar.sdc`): RTL to the final
routed design on two cores, then OpenSTA on it, one Liberty corner a session, with the extracted
parasitics and a 5% derate (early 0.95, late 1.05). The corners are the kit's slowest and fastest
views around 0-70 C: ss_n40C_1v60 (at 1.60 V the cells are slower cold than hot) and ff_n40C_1v95
(the shortest register clock-to-Q, the main part of a hold path). Figures of the **flow run** with
the tracking mode (issue 12; `signoff sim signoff/gwadder.toml flow --corner tt`, wall time 149 s on
two cores at nice 10):

| Figure | ss_n40C_1v60 | ff_n40C_1v95 | Limit |
|---|---|---|---|
| Routing DRC and antenna violations | 0 (DRC 0, antenna 0) | | 0 |
| Worst setup-type slack (setup, recovery, data checks, outputs) | 5.809 ns (code[4] at its pin, 10 ns budget) | 8.655 ns | >= 0 |
| Worst hold-type slack (hold, removal, data checks, outputs) | 0.606 ns (TRK's synchroniser, trk_q[0] to trk_q[1]) | 0.112 ns (the same pair) | >= 0 |
| CLKC's gate: enable against clk at the gate, setup / hold | 498.6 / 0.86 ns | 499.5 / 0.20 ns | >= 0 |

The figures before the tracking mode (setup 6.397 / 8.826 ns, hold 0.327 / 0.184 ns; the other two
views, ss_100C_1v60 and ff_100C_1v95, bounded nothing tighter then) were on 29 registers.

Block: 90 x 90 um die, 70 x 70 um core; 39 registers after synthesis (TRK's three and the kept code's
five added, and a third state bit), 2,290 um^2 of cells from synthesis; 215 other cells in the
routed block (buffers included); 16 pins. OpenSTA's
check_setup lists PD and TRK as inputs with no delay and trk_q[0]'s D as unconstrained: both are false
paths by design (below).

Timing at the pins (`flow/trim_sar.sdc`), for the integration:

- **CLK**: 1 MHz. **CLKC** = CLK gated by an enable registered on CLK's falling edge: a generated
  clock, its edges on CLK's, with no glitch (the enable changes only while CLK is low at the gate).
- **CMP**: taken on the CLK edge after CLKC's strobe; the comparator's decision must reach CMP between
  2 ns and 300 ns after the strobe.
- **B4..B0, RST, EN, SRCH, DONE**: at their pins within 10 ns of CLK's rising edge, 50 fF each.
- **RST_N**: asserted at any time; **released synchronously**, 1 to 100 ns after a falling edge of
  CLK (as the cal bench does, half a period after a rising edge). trim_sar has no synchroniser on
  RST_N: a release near a rising edge can let some registers leave reset an edge before others.
- **PD**: asynchronous at any time; its release is resynchronised inside (two registers), so no path
  from PD is timed.
- **TRK**: asynchronous at any time (a false path): two registers synchronise it and a third detects
  its rise on CLK. Keep it high and low for at least 2 us each (two CLK periods, so each level is
  sampled), and its rising edges at least 33 us apart to start an event each (above, Integration
  rules).

![routed trim_sar](img/flow_routed.png)

`make flow-png` remakes the picture from the flow run (`flow/png.py`, from the image of the routed
block that the flow's final report saves).

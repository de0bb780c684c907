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
| PD | in | power-down, high = off; before DONE it aborts the trim search, which restarts 50 cycles after PD falls; after DONE it keeps the code, aborts a tracking event, and TRK is ignored until 50 cycles after PD falls |
| VREF | in | 0.8 V comparator reference (the system supplies it) |
| CLKC, RST, EN, SRCH, B4..B0, F2..F0 | in | from the trim logic `rtl/trim_sar.sv` (strobe, ramp reset, ramp enable, half-LSB search offset, code, fine code of tracking: 111 from reset through the search) |
| CMP | out | comparator decision, to the trim logic |
| VBP1..VBP3 | out | bias gates of taps 1-3 (5, 2.5, 1.25 uA): a column copies with a pfet_01v8_lvt W 40 x L 8, source on VDD (1:1 with the output device) |
| VBP4..VBP6 | out | bias gates of taps 4-6 (625, 312, 156 nA): a column copies with a pfet_01v8_lvt W 10 x L 10, source on VDD (1:1) |
| VBP7..VBP12 | out | bias gates of taps 7-12 (78 nA to 2.44 nA): a column copies with a pfet_01v8 W 12.5 x L 4, source on VDD (the output device is 8 of these units at 8 I_k) |
| VCP | out | cascode bias of the calibration ramp (~0.9 V below VDD) |
| VN, VR | test | compensation and test pins, open in use |
| IS1..IS12 | out (sink) | current outputs: IS1..IS6 sink I_m/2^k (5 uA to 156 nA), IS7..IS12 sink 8 I_m/2^k (625 nA to 19.5 nA), each from the IP's receiver at a remote group, on the group's own rail (cells/rx_sink_lvt.spice, rx_sink.spice); open if unused (see "Current outputs", "Receivers") |
| IP1..IP6 | out (source) | current outputs of taps 1-6, sourcing I_m/2^k (5 uA to 156 nA) from VDD into the IP's receiver at a remote group, on the group's own VSS (cells/rx_src.spice); open if unused |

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
  sensor's timing, asynchronous to CLK; TRK low for the search alone) re-verifies the slope one fine
  step either side of the kept code and moves it by at most one fine step (issue 16; design-review
  R33, R34). Tracking moves the combined code K = 8 code + fine (B4..B0 and F2..F0, 0 to 255): the
  fine bits switch trim_res's fine segment, whose step is 1/8 of a code step, so one step moves every
  tap by 1/(8 (23.5 + code)) of its current: 0.35% at tt's code 12, 0.49% at ss's code 2, 0.24% at ff's
  code 29, 0.54% at most (K 0; Tracking, below). The search leaves fine at 111 (K = 8 code + 7),
  where trim_res is the 5-bit ladder. An event: a ramp at K + 1 with SRCH low (15 cycles); still fast
  there: K + 1; else a ramp at K - 1 (15 more); not fast there: K - 1; else K kept (saturating at 0
  and 255). So the code moves up from K only where K + 1 is still fast, and back down from K + 1 only
  where K is slow: the two decisions lie one fine step apart (hysteresis; 1.8 to 4 mV of the ramp at
  the strobe, against the comparator's noise of about 0.3 mV), and a temperature that sits on a
  boundary holds one code (logic bench: at most 0 code changes in 100 frames over 78 cases on every
  code boundary, every fine carry and fine offsets across one step, row track_toggles). The event
  starts on the 3rd CLK rising edge after TRK rises (two synchronising registers and an edge detector)
  and lasts 15 or 30 cycles; DONE stays high throughout. TRK edges at least 33 us apart each start an
  event; an edge during an event, during the search, while PD is high or within 50 cycles after PD
  falls (the master's settling, as the search's restart; design-review R40) is ignored, not queued.
  PD during an event aborts it and keeps K. **What the taps do**: while the event's ramps run, the code
  and fine bits drive the ladder, so every tap sits one fine step low (ramp at K + 1) and then one
  fine step high (ramp at K - 1) for 15 us each, and each line follows with its own time constant;
  after an event that steps the code, the columns of taps 3, 6 and 12 are within 0.1% of their new
  value 600 / 650 / 543 us (tt / ss / ff, tap 12 last; taps 3 and 6 within 75-80 and 143-162 us) after
  the event's end (issue 16's sign-off run, row track_settle_us, limit 1,000 us; taps 3 and 6 from
  issue 24's CI run, the same tap 12 figures; the 500 us aim is missed on tap 12 at every corner): place
  TRK's edge in the frame's blanking. One step per frame follows
  a drift of up to one fine step a frame (at +0.25%/K, design-review R27, about 1.4 K a frame at tt).
- **Taps ready**: the taps are usable once every column copy is within 1% of its final current; see
  "In a sensor" for the figures (0.34-0.66 ms after 1.62 V at the product load at tt and ss, up to
  1.05 ms at ff and 1.5 ms with one column on a line: issue 16's runs). Tap 3,
  which the calibration uses, reaches the ramp through its own copy of readout T3 and never through
  its line.
- **Bias lines shielded by VDD**: each VBPk is bypassed to VDD inside its output cell (2, 5 and 10 pF
  MIM for taps 1-3, 4-6 and 7-12), so that V_SG, and with it every column's current, follows the
  supply. Route each line with its capacitance to VDD (a VDD shield or a VDD-referenced neighbour),
  not over substrate or beside VSS. With the line to VDD and the product load, a column copy's current
  moves 3.6 / 6.2 / 2.5 %/V of supply at tt / ss / ff at 10 Hz, with every column's drain following the
  whole supply (its V_SD fixed) (`benches/psr.sp`, corners run). Column drains that do not follow the
  supply couple it into the line through the columns' gate-drain capacitance, and the columns of taps
  7-12 then move several times more above about 1 kHz. With 2 pF lines and 5 pF of a 50 pF line to VSS instead (design of issue 6, recorded run `signoff sim signoff/gwadder.toml psr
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
- **Power-down**: the VDD pin, PD from power-up (reset code), draws 11.5 / 2.8 / 71 nA at 70 C (tt / ss /
  ff, row pd_current, issue 16's sign-off run, pdown). PD after calibration keeps the calibrated code,
  which at ff draws more than the reset code. The receivers draw from their groups' rails in power-down
  as well; this figure leaves them out, and with them counted the IP misses the stretch row's 100 nA at
  ff, 70 C. The thousand columns on each of the twelve lines, off with V_SG = 0, leak 0.56 / 0.09 / 3.8 uA in all
  (`pdown.idd_cols_na`, corners run; mostly the lvt copies of taps 1-3).
- **Supply current** after calibration, read 1 ms after 1.62 V with taps 1-6 within 5% (taps 7-12, under 1 uA
  together at 8 I_k, still settle): 73.0 uA at tt with every current output in use and the boost in
  (issue 16's sign-off run, cal; the row is judged at tt only; taps 7-12 run at 8 I_k in their output
  cells).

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
  with the product load and 1027 us with one column (issue 12's sign-off run, tap 12), as the sink's
  copies load readout node T12; the boost of issue 16 charges T7..T12 past that: 617 us and 1034 us at
  tt in issue 16's sign-off run ("In a sensor").
  The taps' own rows are met with every output in use (the fixture loads each with its remote diode):
  tap_ratio 0.89 / 1.24 / 1.88%, tap_nextstage 2.02 / 1.47 / 3.72%, tap_compliance 2.87 / 1.88 / 4.72%, tap_headroom 172 / 44 / 69 mV (tt / ss / ff, the same run): the same figures as before the outputs were added.
- **Supply**: each sink's replicas draw I_k/8 from VDD (1.2 uA for the twelve), each source I_k for its
  local diode, 3 I_k/4 for its replicas and I_k out of the pin (about 27 uA for the six when all are in
  use); a sink's own I_k comes from the remote rail. An open source still draws its local diode's and
  replicas' current. Measured: supply_current 76.7 uA at tt with every output in use (cal bench, sinks'
  replicas then at 1/4; issue 12's run), 73.0 uA at tt in issue 16's sign-off run, under the 100 uA row.
- **Power-down**: PD pulls every cascode gate to VSS and every source's diode node to VDD; with the
  master off the readouts carry nothing.

**Application: a VBPk line or a current output.** A column copies its bias from its own rail, and in
weak inversion 1 mV of rail difference moves a copy by about 1/(n U_T) (about 2.6%/mV on tap 12 at
tt, design-review R26; -2.15%/mV measured, "In a sensor"). Take the **VBPk line** for columns near the IP
whose pfet copies sit on the IP's own rail, within the 0.9 mV of rail difference above. Take a **current
output** for a column group far away or on its own rail: route ISk (or IPk for nfet column loads) to
the group, and place there the IP's receiver (next section: a diode of the group's column device on
the group's rail or VSS, with its bypass, slew aid and power-down pull-up), so the group's columns
copy from the same rail as their diode and no rail difference enters; the current line itself
tolerates any IR drop within its compliance. The group's column device and its columns' matching are
then the group designer's (a column's copy error at its drain as on the lines: "Drain range").

The figures of this section (accuracy, compliance, unused outputs) are issue 12's, with a bare diode
of one column device as each remote group; with the receivers and a thousand columns a group, see the
next section. Each output's remote column over its remote rail's offset, at tt, ss and ff (the remote
bench of the clean-clone sign-off run of issue 12, before the receivers; `make plots`):

![current outputs: remote column over the remote rail's offset](img/remote.png)

## Receivers for the current outputs (issue 16)

A current output serves a remote column group only through a receiver beside the group (design-review
R35). The IP delivers three receiver cells, each a `.subckt` of its own, placed by the integrator at
the group, on the group's own rails. **Schematic only in this issue** (not drawn; pending
`receivers_drawn`).

| Cell | For | Ports | Diode XD (K units of the group's column device) |
|---|---|---|---|
| `cells/rx_sink.spice` (`rx_sink`, k = 8) | IS7..IS12 (8 I_k, 625 nA to 19.5 nA) | VDDR VSS PD IN OUT | 8 x pfet_01v8 W 12.5 x L 4 (colref_low), each column one unit: I_k |
| `cells/rx_sink_lvt.spice` (`rx_sink_lvt`, w, l, k = 1) | IS1..IS6 (I_k, 5 uA to 156 nA) | VDDR VSS PD IN OUT | 1 x pfet_01v8_lvt W w x L l: W 40 x L 8 on taps 1-3, W 10 x L 10 on tap 4, W 4 x L 10 on tap 5, W 2 x L 10 on tap 6 |
| `cells/rx_src.spice` (`rx_src`, w, l, k = 1) | IP1..IP6 (I_k, 5 uA to 156 nA) | VDDR VSSR PD IN OUT | 1 x nfet_01v8 W w x L l: W 30 x L 6 on tap 1, W 10 x L 10 on tap 2, W 4 x L 8 on taps 3-4, W 2 x L 16 on taps 5-6 |

Ports: VDDR the group's supply (the sinks' columns' rail; for rx_src the aid's supply), VSS / VSSR the
group's ground (VSSR the rail rx_src's columns copy from), PD power-down (a logic input at the group's
levels, high = off), IN from the IP's ISk or IPk, OUT the group's bias line (every column's gate).

Each receiver (the cell files give each size's reason): the diode XD, gates on OUT and drains on IN;
two opposed diodes, XRF (W 0.42 x L 8) and XRR (W 4 x L 1), which hold V(IN) = V(OUT) to a few U_T at
DC at tt and ff (0.26 V at ss: below), so XD is a diode; the slew aid XA (W 4 x L 2), a current mirror of XRF of gain 38: while the line
is far from its final V_SG the line's charging current I_s - I_XD runs through XRF, and XA pulls the
line by 38 times that, letting go as XD's current reaches I_s (no threshold, no offset, nothing left on
in operation but its own leakage); the power-down pull-up XPU to VDDR (rx_src: XPD to VSSR), W 1 x L 1
through an inverter of PD (rx_src's nfet directly); a 10 pF MIM bypass XCB from OUT to VDDR (rx_src:
to VSSR), the rail the columns copy from. In the sink receivers XRF, XRR and XA are pfet_01v8_lvt, XRF
and XA in wells on VDDR (a shared body effect keeps the mirror matched and XA's leakage small), XRR in
a well on IN; in rx_src XRF and XA are nfet_01v8, XRR nfet_01v8_lvt, bulks on VSSR. Four earlier cuts
failed on body effect, leakage or the sink's compliance (`docs/failures.md`, issue 16).

**Placement rules.**
- Place the receiver inside or beside the group's column array, its XD units drawn as the group's
  column devices (same W, L, orientation, fingers), interleaved with the columns or at the array's
  centre with dummies, on the same rail strap as the columns: XD and each column must match as a
  copy pair.
- VDDR (VSSR for rx_src) is the rail the group's columns copy from: connect XD's source, XPU, XCB and
  every column source to one strap of it. The group's rail may differ from the IP's VDD by up to
  +-50 mV (the benches' range; the IP's sink compliance below sets the limit).
- Route OUT only to the group's column gates, shielded by VDDR (VSSR); route IN from the IP's output
  as a current line (an IR drop on it costs nothing within the compliance below).
- PD: the group's power-down input, at the group's logic levels; tie it to the IP's PD (as the benches
  do) so that the group is off whenever the IP is.
- Compliance at the IP's pin in operation (V(IN), the group's V_SG below VDDR; the remote bench,
  every output and rail offset; runs remote_tt6, remote_ss5, remote_ff5): V(ISk) 0.79-1.30 V at tt,
  0.29-0.76 V at ss, 1.08-1.64 V at ff; V(IPk) 0.79-0.98 V (tt), 0.91-1.10 V (ss), 0.65-0.82 V (ff).
  At ss the sink receivers' IN sits ~0.26 V under OUT (leakage into the line from the diffusions in
  wells on VDDR, carried only by the body-effected XRF: `docs/failures.md`, issue 16), which puts the
  IP's sinks of taps 7-8 at the edge of their compliance (IS7 -3.9% at a rail 50 mV low). While a
  line slews, IN leaves OUT by the aid's V_SG and may leave the compliance for that while (the aid
  carries the line).

**Figures** (a receiver and a thousand columns of the group's column device on every output; the
measured column's drain at VDD/2 from its group's rail; `signoff sim signoff/gwadder.toml BENCH
--corner C -j 1 --out build/rcv/RUN` on branch i16-rcv, drawn core, schematic receivers, curout and
cursrc):

| Row | Figure | tt | ss | ff | Runs |
|---|---|---|---|---|---|
| remote_worst (at most 5%, aim 2.5%) | worst remote column against I_m/2^k, rail -50/0/+50 mV | 1.60% (IS3, +50 mV) | 3.88% (IS7, -50 mV) | 3.11% (IP6, +50 mV) | remote_tt6, remote_ss5, remote_ff5 |
| remote_pd (at most 0.1%) | every remote column 100 us into PD, share of its running current | 0.042% (IS12) | 0.047% (IS12) | 0.071% (IS3) | rxpd_tt6, rxpd_ss6, rxpd_ff6 |
| remote_psrr (at most 10 %/V) | worst remote column, 10 Hz-100 kHz: IP's VDD / group's VDDR / group's VSSR | 3.95 / 2.66 / 0.07 %/V | 7.80 / 5.32 / 2.52 %/V | 2.42 / 3.97 / 0.79 %/V | psr_tt6, psr_ss6, psr_ff6 |
| remote_ready (at most 1,000 us, aim 500 us) | every remote column within 1% after 1.62 V, 10 us / 1 ms ramp | not printed: IS12 not flat within 5 ms (IS11 1,730 / 1,394 us) | not printed: ten sink groups not flat within 5 ms (the ss offset above) | 2,251 / 1,921 us (IS12; tap 12's line 1,850 / 1,436 us) | startup_tt6, startup_ss6, startup_ff6 |

At tt, rail at the IP's: IS1..IS12 +0.80, +1.14, +1.53, +1.22, +1.28, +1.41, -0.20, -0.07, +0.07,
+0.21, +0.34, +0.49%; IP1..IP6 +0.75, +0.52, +0.60, +0.94, +0.79, +1.09% (run remote_tt6). A rail
offset of +-50 mV moves a remote column by at most 0.13% at tt and ff (the group copies from its own
rail), 1.3% at ss (IS7, at its sink's compliance edge). At ff the taps themselves read +1.3 to +1.9%
and the lvt columns at VDD/2 add their own output conductance. The worst psrr at ss is IP5's group
against the IP's VDD (7.80 %/V) and IS8's against its own rail (5.32 %/V). In power-down a column's
remaining current is its own device's leakage with its gate at its source (the pull-up holds the line
within 0.1 mV of VDDR): on an lvt column 207 pA at ff, 70 C for W 10 x L 10, 0.11% of tap 6's
current, hence the narrower devices on the groups of taps 5-6. The remote bench's `open_shift_pct`
(every output open against every output in use) stays under 1e-5%.

**Readiness.** Each receiver follows its IP output. At tt after the 10 us ramp (run startup_tt6, tramp
= 10u) the remote groups of taps 1-6 are ready within 76-142 us (IS1..IS6) and 12-57 us (IP1..IP6),
those of taps 7-11 with their own lines VBP7..VBP11 (IS11 1,730 us, its line 1,742 us); with the 1 ms
ramp 44-76 us on taps 1-6 and IS11 1,394 us. IS12's group, like tap 12's line, is not flat within the
run's 5 ms, so remote_ready is not printed at tt: the readout node T12 sets it. At ff every group is
read: IS12's 2,251 us (10 us ramp) and 1,921 us (1 ms), 400-500 us after tap 12's own line (run
startup_ff6). At ss nine sink groups still drift by 0.1-0.6% over the run's last 1.7 ms and IS12's is far
from its final current (run startup_ss6): the offset of IN under OUT at ss (above) settles through
fA of leakage. K = 8 puts seven
more readout units (~11 pF) on each of T7..T12, which the splitter charges at I_k (taps_ready_small
1027 us before, 2521 us with the first receivers, run startup_tt). With the boost of branch i16-boost
merged in a scratch copy (a boost sized for T12's 5.4 pF), taps_ready 2187 us and remote_ready 1643 us
at tt (run startup_merge_tt, first receivers). After a 20 us PD pulse at tt the sink groups of taps
1-11 are back within 72-1,556 us of PD's release and the source groups within 9-54 us (run
pdrelease_tt6, printed as rreadypdsK_us and rreadypdpK_us; remote_ready_pd_us is not printed: IS12). Pending: `gwadder:spec:remote_ready`.

## Tracking

At a fixed code the ramp slope (and every tap) follows I_m = U_T ln(M_eff) / R: +0.25 %/K at tt (the
PTAT master against poly's +514 ppm/K; design-review R27). The power-up trim holds the slope only at
the temperature where it ran; TRK events (Pins, Integration rules) re-verify it one fine step either
side of the kept code and move the combined code K = 8 code + fine by at most one fine step each
(1/8 of a code step; issue 16), with a hysteresis of one fine step, until it holds.

**Fine segment** (`cells/trim_res.spice`): each fine bit shunts one unit of the base string by a string
of 2^k - 1 units and 2^(4-k) unit switches (k = 1, 2, 3 for F2, F1, F0), so it takes exactly (u - r)/2^k
off R (u the unit, r the coarse switches' R_on per unit of weight; R_on enters at second order), and
fine 111, the search's value, leaves the 5-bit ladder as it was. The ladder at DC over all 256 K
(the track bench's settling deck, `benches/track_settle.py`): every step of K is 0.90-1.02 of an eighth of a code step, the mean of each
fine weight 0.999-1.008; the largest step of I_m is 0.539 / 0.543 / 0.531% at tt / ss / ff, at K 0
(code 0, fine 0), 0.50% from code 2 on.

**One event at the product load** (the track bench's settling deck, `benches/track_settle.py`, at the
trim code of the bench's DC session; rows track_step_pct, limit 1%, and track_settle_us, limit 1,000 us;
every figure of the table from issue 24's clean-clone CI run (`.ci/run`, 8 cores), the track bench's
`settle.log` at each corner, whose rows track_step_pct and track_settle_us give the same figures as
issue 16's sign-off run): the whole top at the corner's trimmed code, an event that steps K down (slot A at K + 1, slot
B at K - 1, 15 us each, then K - 1), the measured column of each line:

| Corner (code, K0) | Step of taps 3, 6, 12 | Largest step, all K | Tap 3 within 0.1% | Tap 6 | Tap 12 |
|---|---|---|---|---|---|
| tt (12, 103) | +0.348 / +0.347 / +0.350% | 0.539% (K 0) | 80 us | 160 us | 600 us |
| ss (2, 23) | +0.484 / +0.484 / +0.485% | 0.543% (K 0) | 80 us | 162 us | 650 us |
| ff (29, 239) | +0.234 / +0.234 / +0.236% | 0.531% (K 0) | 75 us | 143 us | 543 us |

Times from the event's end; track_settle_us is the largest of the three, tap 12's. The project's aims
are missed: 0.5% a step at K 0-15 (0.50-0.54%, codes below ss's trim), and the 500 us aim is missed on
tap 12 at every corner.

**Trimmed at one temperature, tracked at another** (bench `track`): slope error against 0.1 V/us,
trimmed at the corner's temperature:

| Corner, trim -> held | Trim code, K0 | DC walk's end (events from K0) | Transistor loop: start -> tracked K (events) | Drift, code held (DC) | Tracked | Model: K, drift / tracked |
|---|---|---|---|---|---|---|
| tt, 27 -> 0 C | 12, 103 | 79 (-24) | 87 -> 79 (8) | -8.55% | -0.12% | 79, -8.56% / -0.14% |
| tt, 27 -> 70 C | 12, 103 | 132 (+29) | 127 -> 133 (6) | +10.29% | -0.02% | 132, +10.28% / +0.28% |
| ss, 0 -> 70 C | 2, 23 | 62 (+39) | 55 -> 62 (7) | +18.71% | +0.12% | 62, +18.64% / +0.09% |
| ff, 70 -> 0 C | 29, 239 | 165 (-74) | 167 -> 165 (2) | -17.76% | -0.07% | 165, -17.68% / -0.06% |

Transistor figures: bench `track` (`signoff sim signoff/gwadder.toml track --corner tt|ss|ff --out
build/trk/track3_*`, issue 16; row slope_tracked, limit ±3%, aim ±1.5%, worst -0.12% at tt, met at tt,
ss and ff; issue 12's coarse tracking read -0.66% at worst). At tt, 70 C the loop ends one fine step
above the DC walk (the comparator decides "fast" a little early: its kickback and offset), within the
hold band.

The bench (`benches/track.py`) takes the trim code C1 at the corner's temperature from the search in
DC operating points (`benches/dcsearch.inc`; the transistor loop's own trim at that temperature is the
cal bench's run, rows slope_trimmed and cal_cycles), K0 = 8 C1 + 7. A walk of one fine step an event
over a drift of 9-18% is 20-70 events, too long a transient for CI (about 1.1 CPU-s per us of the
whole circuit), so the walk is found in DC operating points at the held temperature (tracking's
decision at K is monotonic in K: its boundary from a few points near the K that the drift predicts),
and the transistor loop with the product logic in d_cosim runs the walk's last events: the logic's
comparator input is forced until DONE so that its own search lands on the code just short of the
DC walk's end (or on C1 where the whole walk is at most 8 events), then the comparator decides, TRK
strobes (every 34 cycles; every 19 in an upward walk's one-slot events, but for the last two gaps),
and the code must hold through a last, measuring event, whose two ramps at K + 1 and K - 1 give the
slope at K as their mean. Drift: the DC operating point's slope at K0 at the held temperature. Model
figures: `model_sweep` at the same corners (issue 16), the model's own search at the trim temperature,
then the code held (drift) and the tracking rule (gwadder_model.track, one fine step an event with the
hysteresis) until it holds; over 0-70 C in 5 C steps the model's worst figures are drift +10.28% (tt), +18.64% (ss), -17.68% (ff) and tracked +0.32% (tt), -0.36% (ss), -0.22% (ff), within one fine step of the target, against +1.35 / -1.61 / +1.02% with issue 12's one-LSB steps (`model_sweep.drift_worst_pct`, `tracked_worst_pct`; up to 29 / 39 / 74 events, `track_events_max`; `signoff sim signoff/gwadder.toml model_sweep --corner tt|ss|ff --out build/trk/model_sweep_*`).

- A fine step is 0.23-0.54% of the slope (code 31 to code 0), so one event a frame follows a drift of
  up to about 1 K a frame; a held code leaves ±3% after 7-17 K.
- Each event runs one ramp (the code moves up: 15 cycles) or two (30 cycles); the taps move by one
  fine step with the trial codes during an event (Pins, TRK). Strobe TRK no more often than every 33
  cycles (an earlier edge is ignored).
- `make query CORNER=tt TEMP=70 TAP=12 TRIM_TEMP=27` prints a tap's drift from the trim temperature
  with the code held, and the tracked K and slope (after `make model`).

![model: slope over temperature, held and tracked](img/model_track.png)

## Figures

"Sign-off run" is issue 11's clean-clone run and "issue 16's sign-off run" the clean-clone run of issue 16 (the README's tables; the splitter core and the output
cells drawn and extracted); "corners run" is `make corners` at issue 10's design (the output cells
then schematics), kept for the two benches that no row runs.

| Figure | tt | ss | ff | Run, bench |
|---|---|---|---|---|
| Trimmed ramp slope error (limit ±3%) | -1.14% | -1.31% | -0.40% | issue 16's sign-off run, cal |
| Untrimmed slope error (B4's trial at code 10000) | -9.9% | -35.4% | +33.5% | sign-off run, cal |
| Final trim code | 12 | 2 | 29 | sign-off run, cal |
| Cycles to DONE (limit 100) | 91 | 91 | 91 | sign-off run, cal |
| Slope error from tap 3's settling, product load (limit 0.1%) | 0.010% | 0.007% | 0.009% | sign-off run, cal |
| Tap 3's measured column (drain at VDD/2), 1 ms after 1.62 V, against C x 0.1 V/us | +1.45% | +1.15% | +2.28% | sign-off run, cal |
| Supply current after calibration, 1 ms after 1.62 V, taps 1-6 up (limit 100 uA; judged at tt) | 73.0 uA | - | - | issue 16's sign-off run, cal |
| Worst tap ratio error, read by a nominal column unit at the output device's bias, k = 1..12 (limit 5%) | 0.89% | 1.24% | 1.88% | sign-off run, taps |
| Worst column copy error, drain at VDD/2, k = 1..12 (limit 5%) | 2.02% | 1.47% | 3.72% | sign-off run, taps |
| Worst column copy error, drain at 0.6 V and at VDD - 0.5 V (limit 5%) | 2.87% | 1.88% | 4.72% | sign-off run, taps |
| Worst rail sensitivity of a column copy | -2.15 %/mV | -2.10 %/mV | -2.15 %/mV | sign-off run, taps |
| Worst headroom, V_DS - max(V_dsat, 4 U_T), signal path (twins of the drawn devices) | 172 mV | 44 mV | 69 mV | sign-off run, taps |
| Tap 3 current noise, 10 Hz-100 kHz, product load (limit 0.25%, stretch 0.1%) | 0.017% | 0.018% | 0.015% | sign-off run, noise |
| Column copy supply sensitivity, worst tap, at 10 Hz, drains following the supply | 3.6 %/V | 6.2 %/V | 2.5 %/V | corners run, psr |
| Master settling from VDD = 1.62 V, 10 us / 1 ms ramp (limit 50 us) | 0 / 0 us | 0.47 / 0 us | 0 / 0 us | sign-off run, startup |
| Master settling after PD release, worst of two pulses, code 16 / 0 / 31 (limit 50 us) | 3.2 / 2.7 / 3.8 us | 6.6 / 5.8 / 7.0 us | 2.5 / 1.8 / 3.0 us | issue 16's pdrelease run (code 16), sign-off run (0, 31) |
| Taps ready at the product load, 10 us / 1 ms ramp; after PD (limit 1 ms) | 0.62 / 1.21; 1.00 ms | not reached / 1.99; not reached | 0.89 / 1.07; 0.96 ms | issue 16's sign-off run, startup and pdrelease (the boost's own branch, before the sink copies were merged: 0.62 / 0.54; 0.62, 0.66 / 0.34; 0.65, 1.05 / 0.40; 1.07 ms) |
| Power-down current at 70 C, the VDD pin, PD from power-up (reset code) (stretch 100 nA) | 11.5 nA | 2.8 nA | 71 nA | issue 16's sign-off run, pdown |
| Tracked slope error, trimmed at one temperature, held at another (limit ±3%) | -0.12% | +0.12% | -0.07% | issue 16's sign-off run, track |
| Largest slope step of one tracking event (limit 1%, aim 0.5%) | 0.539% | 0.543% | 0.531% | issue 16's sign-off run, track |
| Columns of taps 3, 6, 12 within 0.1% after a tracking event, product load (limit 1 ms, aim 0.5 ms) | 600 us | 650 us | 543 us | issue 16's sign-off run, track (track_settle) |
| Code changes in 100 frames, target on a boundary, noisy comparator (limit 1) | 0 | - | - | issue 16's sign-off run, logic |
| Remote groups ready (a receiver and a thousand columns), 10 us / 1 ms ramp (limit 1 ms) | 1.09 / 0.47 ms | not reached | 1.72 / 1.70 ms | issue 16's sign-off run, startup |
| Remote columns 100 us after PD rises, share of their current (limit 0.1%) | 0.042% | 0.047% | 0.071% | issue 16's sign-off run, rxpd |
| Remote column's rail rejection, 10 Hz-100 kHz, own rail and IP's VDD (limit 10 %/V) | 3.6 %/V | 7.8 %/V | 3.4 %/V | issue 16's sign-off run, psr |
| Worst remote column against I_m/2^k (limit 5%, aim 2.5%) | 1.60% | 3.90% | 3.11% | issue 16's sign-off run, remote |
| Boost's leak into T12 when off, share of I_12 (limit 0.1%) | 0.049% | 0.051% | 0.078% | issue 16's sign-off run, taps |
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
each end (R29), in six rows under the array (from the array down: T7 T1 / T8 T2 / T9 T3 / T10 T4 /
T11 T5 / TT T12 T6), each row's group of taps 7-12 on the array's vertical centre line. With A the
readout, B the output cell's copy, C the ramp's, S the sink output's and P the source output's: taps
1, 2, 4, 5, 6 as P S A B B A S P, tap 3 as P S C A B B A C S P, TT as A A, and taps 7-12 as
S S S S B B B B A B B B B S S S S (the output cell's eight copy units beside the readout, the sink
output's eight outside them: IS7-IS12 deliver 8 I_k into a receiver of eight units, issue 16); every
group reads the same both ways, so each device's centroid is the group's centre. A p-tap ring on VSS around the IN well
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

**Issue 16** (the sink outputs of taps 7-12 at 8 I_k: eight copy units CSk on each of T7..T12; each
group of taps 7-12 one row S S S S B B B B A B B B B S S S S, the readout in the centre, the output
cell's copies next to it, the sink's outside; `signoff run signoff/core.toml -j 1` on branch i16-rcv:
SIGNOFF PASS, drc clean, lvs match, faults caught): area 152,591 um^2 (450.2 x 339.0 um); split_ratio
0.85% (ss, worst); grad_x 0.000, grad_y 0.000 %/(mV/mm) (every row now reads the same both ways);
grad_bowl 0.127 %/mV (ss, tap 7; 0.107 to 0.127 over the corners). Pair terms of taps 7-12 per mV of
bowl (a scratch read of the same GDS with `layout/gradient.py`'s functions): the output cells'
copies -0.114 to -0.123 (tt), -0.124 to -0.135 (ss) %/mV, from -0.152 to -0.164 (tt) and -0.166 to
-0.180 (ss) in issue 12's drawing, and 0.000 for a gradient in x (from -0.015); the sink outputs'
copies (counted, not rated) -0.66 to -0.71 (tt), -0.72 to -0.78 (ss) %/mV, from 0.000 (their x term
from -0.031 to 0.000). A row of one readout piece and sixteen copy pieces cannot give both copies the
readout's mean r^2: the rated pair keeps the inner places, the sink's copies the outer; the
two-dimensional groups of design-review R38 are the repair (not made in this issue).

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
the fine code of tracking (issue 16; `signoff sim signoff/gwadder.toml flow --corner tt --out
build/trk/flow`, 115 s of wall time, 154 CPU-s, on two cores):

| Figure | ss_n40C_1v60 | ff_n40C_1v95 | Limit |
|---|---|---|---|
| Routing DRC and antenna violations | 0 (DRC 0, antenna 0) | | 0 |
| Worst setup-type slack (setup, recovery, data checks, outputs) | 5.841 ns | 8.665 ns | >= 0 |
| Worst hold-type slack (hold, removal, data checks, outputs) | 0.596 ns | 0.109 ns | >= 0 |
| CLKC's gate: enable against clk at the gate, setup / hold (issue 12's run) | 498.6 / 0.86 ns | 499.5 / 0.20 ns | >= 0 |

Issue 12's run, before the fine code: setup 5.809 / 8.655 ns, hold 0.606 / 0.112 ns (TRK's synchroniser,
trk_q[0] to trk_q[1]). The figures before the tracking mode (setup 6.397 / 8.826 ns, hold 0.327 / 0.184 ns; the other two
views, ss_100C_1v60 and ff_100C_1v95, bounded nothing tighter then) were on 29 registers.

Block: 90 x 90 um die, 70 x 70 um core; 45 registers after synthesis in the run of issue 16 (39 in
issue 12's: TRK's three and the kept code's five added, and a third state bit; issue 16 adds the three
fine bits, three more of the kept code and the hold after PD), 2,848 um^2 of cells from synthesis
(2,290 in issue 12's); 19 pins (16 before the fine bits). OpenSTA's
check_setup lists PD and TRK as inputs with no delay and trk_q[0]'s D as unconstrained: both are false
paths by design (below).

Timing at the pins (`flow/trim_sar.sdc`), for the integration:

- **CLK**: 1 MHz. **CLKC** = CLK gated by an enable registered on CLK's falling edge: a generated
  clock, its edges on CLK's, with no glitch (the enable changes only while CLK is low at the gate).
- **CMP**: taken on the CLK edge after CLKC's strobe; the comparator's decision must reach CMP between
  2 ns and 300 ns after the strobe.
- **B4..B0, F2..F0, RST, EN, SRCH, DONE**: at their pins within 10 ns of CLK's rising edge, 50 fF each.
- **RST_N**: asserted at any time; **released synchronously**, 1 to 100 ns after a falling edge of
  CLK (as the cal bench does, half a period after a rising edge). trim_sar has no synchroniser on
  RST_N: a release near a rising edge can let some registers leave reset an edge before others.
- **PD**: asynchronous at any time; its release is resynchronised inside (two registers), so no path
  from PD is timed.
- **TRK**: asynchronous at any time (a false path): two registers synchronise it and a third detects
  its rise on CLK. Keep it high and low for at least 2 us each (two CLK periods, so each level is
  sampled), and its rising edges at least 33 us apart to start an event each, and from the 50th CLK
  rising edge after PD falls on (above, Integration rules).

![routed trim_sar](img/flow_routed.png)

`make flow-png` remakes the picture from the flow run (`flow/png.py`, from the image of the routed
block that the flow's final report saves).

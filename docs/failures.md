# Design failures

Each failure met while building Gwadder: what failed, its cause, its fix. Newest last.

## Issue 2: first cut

- **pfet gm/ID tables at the wrong bias.** The sweep's drain source of the pfets copied V_GS with the sign
  applied twice, so the drain sat above the source and the pfet tables described a reverse-biased
  device. Cause: the voltage-controlled source that tracks V_GS/2 carried the polarity that V_GS
  already had. Fix: the gain is +0.5 for both kinds (`gmid/sweep.py`); the tables were made again.
- **Trim code direction impossible with seven ports.** "Bit high = segment in" needs each nfet switch
  driven by the inverted bit, and an inverter needs a supply; a passive network cannot raise its
  resistance when a switch turns on. Fix: trim_res has an eighth port, VDD, and one inverter a bit
  (architecture.md's port table lists seven; the top wires the eighth).
- **IOUT 1.4% below I_m at ff.** The power-down pull-up MPU (lvt, L 0.35) leaked 0.16 uA into VPD at
  70 C. Fix: MPU at L 2, W 1; the copy error at ff is then +0.49% (master_op).
- **Power-down current 774 nA at ff, 70 C.** Short-L lvt pfets of the PD inverter and the trim bit
  inverters (L 0.35) leaked at V_GS = 0. Fix: inverter pfets at L 1, nfets at L 0.5; 16 nA (operating point).
- **First ladder missed the corner targets** (tt at code 20, ff beyond 31). Cause: the range was set from
  the ideal U_T ln 32 / R, while MN2 runs at gm/ID 23 (moderate inversion) and V_R is 109 mV at tt, not
  90 mV. Fix: unit raised from 243 to 290 Ohm and the base set to 26 units from the all-code sweeps
  (trim_sweep: tt lands at code 11, ss at 1, ff at 29).
- **R-2R splitter divided wrongly by about 8% an octave** (tap 12 +159% at tt; +146% with the well at
  VDD, +61% with 2R legs of two series units). Cause: in the kit's BSIM4 pfet_01v8 a unit's triode
  current at V_DS = 20 mV is 1.2-1.5 times I_sat(V_S) - I_sat(V_D) between 1 nA and 200 nA (gate slope
  n = 1.80, source slope 1.46 instead of 1), so the ladder's series units conduct too much, at every L
  from 1 to 16 and for the lvt and hvt variants too. Fix: the splitter divides with saturated unit
  devices only, in two binary-weighted levels of 64 units (32/16/8/4/2/1 and one unit that carries
  I/64 on to the second level); every tap within ±0.9% at tt, ss, ff and 7-12 uA (splitter_dc).
- **Fixed-VCN cascode put the output-cell copy -1.8% (tap 1) to +3.2% (tap 12) off its readout at tt.**
  Cause: nfet_01v8 changes its current by ~12%/V of V_DS in weak inversion (5%/V at 5 uA), longer L does
  not help, and a fixed VCN makes the copy's V_DS fall with current while the readout's rises. Fix: the
  cascode gate comes from a replica stack in each output cell (a copy of the cascode on a copy of the
  readout), so the copy's drain follows V(T) at every current; tap 12 at tt went from +3.2% to -0.2%.
  VCN is no longer used by the output cells.
- **ss run stopped with "Pclm = -0.0043 is not positive".** The kit's nfet_01v8 W 0.42 x L 20 bin fails
  its own parameter check at ss. Fix: the output cell's start-up clamp is W 1 x L 20.
- **A failed operating point still printed worst_err_pct = 0** in splitter_dc. Cause: the summary
  variables start at 0. Fix: each run destroys old plots and prints nothing unless V(IN) came from its
  own operating point.
- **Output cell start-up clamp with its gate on VCN sank 3.2 nA into the cascode gate at ff, tap 12**,
  more than the tap's current. Fix: its gate is on T, so it is off in operation.
- **delta came out 2.40% instead of 1.95%.** Cause: DIBL of the T9 copy at V_DS 1.47 V against 0.45 V on
  the readout (+10%), and channel-length modulation of the 5/4 mirror's outputs (+11%). Fix: an nfet and
  a pfet cascode in the delta path, both on VCP (ramp_tr: 2.03% tt, 1.93% ss, 2.19% ff).
- **Comparator: +0.55 mV of systematic offset.** Cause: the NAND SR latch loaded P and Q differently with
  its state. Fix: P and Q buffered by identical inverters into a NOR latch.
- **Comparator bench decided wrongly (-2.3 mV) at a 5-20 ns time step.** Cause: ngspice's step control
  missed the latch's regeneration. Fix: the comp bench runs with a 1 ns maximum step.
- **lvt leakage at ff, 70 C: the comparator drew 1.5 uA with its clock stopped, the ramp 146 nA with EN
  low.** Cause: an off lvt pfet at L 0.35 leaks ~270 nA/um. Fix: static-logic pfets at L 2, EN switch W 200 x L 2.
- **Comparator drew 56 uA static in its set state.** Cause: an internal node `sb` was the same net as
  the port-side `SB`, since SPICE ignores case. Fix: internal nodes renamed `nsa`/`nsb`. (A scratch
  transient that started from an operating point at full supply still showed 48 uA at ff, 70 C: the
  operating point puts the symmetric SR latch at its metastable solution. With the supply ramped from
  0 V, as in every bench, the comparator draws 2.9 nA there; power-up capacitors on the latch, tried
  for it, changed neither figure and were taken out.)
- **The untrimmed slope was not measured at ss.** The plain ramp reaches only ~0.66 V at ss before RST
  rises, so a 0.1-0.7 V window never closed. Fix: the untrimmed slope (a reported row) is taken over
  0.1-0.5 V; the trimmed one keeps 0.1-0.7 V.
- **cosim_check expected code 12 and got 11.** Cause: the expected code assumed an ideal 12.5 pF while
  the comparator's gate adds ~0.17 pF. Fix: the expected code comes from the plain ramp's measured slope.
- **The comp bench missed samples.** Cause: its OUT measure caught the SR latch's first, power-up
  transition. Fix: decisions are read only at the strobes, and the first must be low.
- **Ramp slope 1.2% low at tt.** Cause: the comparator's gate adds 0.16 pF to the ramp node. Fix: the MIM
  is 12.32 pF, so the node carries 12.5 pF.
- **Ramp copy 1.1% (tt) to 3% (ss) low against tap 3's output device.** Cause: VCP at VDD - 0.75 V left
  the copy only 0.2-0.35 V of V_SD under its cascode. Fix: the master's VCP diode MPCP at W 1.5
  (V_SG ~ 0.95 V); VCP is then 0.87-0.96 V below VDD over the corners (master_op).
- **The trim search at ss stopped at code 0 and verified at +2.6%, and every corner came out high.**
  Cause: comparator kickback. At CLK's rise the input pair draws its channel charge from its gates and
  the latch kicks back as it regenerates: on the 12.5 pF ramp node a -15 mV (ss) to -18 mV (ff) step at
  every strobe, while the bench's ideal VREF took none, so the decision point sat ~7 mV (0.9%) above
  VREF. The comp bench, with both inputs ideal sources, showed 0.08 mV and hid it. Tried: dummy devices
  switched by CLK (cancelled the step but put a 0.8 pF voltage-dependent load on the ramp, moving the
  verify slope by 3%); a weak tail (slow decision: the ramp rose ~7 mV during it). Fix: INN reaches its
  input device through 100 kOhm into a copy of the ramp's MIM, so both gates see the same capacitance
  and the same kick; the decision point is now -2.1..-2.9 mV (the ramp's own rise during ~25 ns), and
  the comp bench drives INP from a current into 12.5 pF as the ramp does.
- **Tap 3 not settled after a code step** (second review, case 1): with four reset cycles before every
  ramp, the search ramps lost 0.16% (tt) to 0.28% (ff) of slope to tap 3's settling
  (cal.tap3_settle_pct), against the 0.1% budget line; with five, 0.145% at ff (99 cycles), and six
  everywhere would overrun the 100-cycle row. Cause: tap 3's gate line carries its output device, the
  ramp's copy and the next stage (~2,000 um^2 each) and 2 pF, ~50 pF on a gm of ~35 uS: tau ~ 1.3 us.
  Fix: the reset is long only where the code has just changed: two cycles before the plain ramp and
  the B4 trial (whose code is the start code), six before the later trials and the verify ramp; 98
  cycles to DONE, and 0.023% tt, 0.020% ss, 0.068% ff.
- **Power-down current read 140-196 nA at 70 C.** Cause: the measure, not the circuit: at 100 us the
  bias lines (output devices, next-stage gates and 2 pF each) were still drifting up to VDD on
  leakage, and that charging current was read as supply current. Fix: pdown runs 2 ms and averages
  over 1.8-2 ms: 9.6 nA tt, 6.3 nA ss, 40 nA ff (stretch limit 100 nA). Before that, a real one:
  **14-27 uA in power-down** when PD was high from power-up: VK had never been charged, so the kick
  device MK2 drove into VC against MPD. Fix: MKU holds VK at VDD while PD is high.

## Issue 6: usable taps at every corner and line load, the drawn core

- **The ramp's own copy stayed dead after EN rose.** The cell's cascode start-up device XCL had its gate
  on T3 and lifted the cascode gate only to V(T3) - V_th (~0.13 V): the branch carried nothing for tens
  of microseconds. Fix: XCL's gate on the cell's diode VBR, which sits ~1.6 V above G in the dead state
  and at most 0.2 V above it in operation (cells/ramp.spice).
- **Tap 12's column copy rang between 1.4 and 3.1 nA from step to step** in the startup bench, so no
  settling figure could be read. Cause: trapezoidal integration on nA currents into pF nodes. Fix:
  `.option method=gear` in startup.
- **A column's copy of the low taps read up to +27% at ff** (design-review R14) with outcell's
  pfet_01v8_lvt W 100 x L 20 on every tap: at 2.44 nA and 70 C its diode sat at V_SD = 43 mV (1.5 U_T),
  in triode, while the column's copy sits at VDD/2. Fix: three output cells by tap current; taps 7-12
  take a pfet_01v8 W 100 x L 4 (V_SG 0.57-0.93 V, gm/gds 1,300-1,800), taps 4-6 a pfet_01v8_lvt
  W 20 x L 20 (moderate inversion). This kit's pfet_01v8 reads 1-3% worse at L 8 and L 20 than at L 4.
- **The lvt replica diode sat at the edge of saturation at 2.44 nA, ff, 70 C** (V_GS 0.13 V, 4.3 U_T).
  Fix: outcell_low's cascode and its replica are nfet_01v8, ~0.2 V higher.
- **Taps 7-12 took milliseconds to start** (taps 9 and 12 still dead 4 ms after the supply ramp, and in
  the cal bench). Cause: with the replica's feed XMB gated by OUT, the replica is off while XMO is, and
  the start-up device XCL, gated by T, lifted G only to T - V_th: XMK passed 1-3% of I_k into the 12 pF
  on OUT. Tried: XCL as nfet_01v8_lvt, W 1 x L 20, W 10 x L 2 and W 10 x L 1 (1.7 ms for tap 9, tap 12
  not started in 4 ms). Fix: outcell_low feeds its replica from T (XMC2, a 1/8 copy of the readout,
  into the pfet mirror XMP1/XMB), so G is right as soon as T is and OUT slews at the full I_k: taps
  ready 3.1 ms after the supply at tt (startup).
- **The DC search reached another code than the loop at ff.** Cause: the DC search's ramp capacitance
  left out the comparator's input and the junctions on the ramp node. Fix: benches/dcsearch.inc takes
  them in.
- **tap3_err_pct read the kick that EN's fall gives T3** through the ramp's own copy. Fix: tap 3 and the
  supply current are read 30 us after DONE.

## Issue 7, part 2: the logic bench and the reset test

- **trim_sar started the search for one cycle with PD held through rst_n's release** (logic bench,
  cases pd_held_power, pd_held_power_long and pd_held_at_release: on the first rising edge after the
  release EN and SRCH rose, and only the next edge aborted). Cause: rst_n holds the abort flag clear
  even while PD is high, and only PD's rising edge sets it, so after the release the flag stayed low
  until the first edge had already started slot 0; a gate-level flop whose set is a level would
  have aborted at once, so RTL and gates also disagreed. Fix: PD itself joins the flag
  (`abort = abort_q[1] | pd`); nothing changes while PD is low, so cal and cosim_check keep their
  timing (cosim_check at tt: code 11, 91 cycles, restart on edge 50, failures 0).

## Issue 7, part 3: the trim logic through the OpenROAD flow

- **Yosys's slang front end refused `rtl/trim_sar.sv`**: "multiple asynchronous loads unsupported" at
  the abort flag (`always_ff @(posedge clk or negedge rst_n or posedge pd)`: rst_n clears it, pd sets
  it). Fix: the flow reads the RTL with Yosys's own front end (`read_verilog -sv`, ORFS's default with
  SYNTH_HDL_FRONTEND empty), which maps the flag to sky130_fd_sc_hd__dfbbp_1 with rst_n first; the RTL
  is unchanged (`flow/config.mk`).
- **CLKC's clock gate had no timing check.** OpenSTA infers no clock gating check at a gate whose
  output reaches only a port: a report through the gate's enable found no path, so a glitch on CLKC
  (the enable changing while clk is high at the gate) would have passed. Fix: a data check from the
  gate's clock pin to its enable pin in `flow/trim_sar.sdc`. Its first form read -501 ns: OpenSTA takes
  a data check as zero-cycle, against the rising edge before the launching fall; a setup multicycle of
  1 and a hold multicycle of -1 put the checks on the next rising edge and on the launching falling
  edge (slack 498.6 ns and 0.83 ns at ss, 499.5 ns and 0.19 ns at ff, flow run). `flow/sta.tcl` stops
  if the check is missing.

## Issue 7: the model

- **The model's ladder run took ~8 s an operating point** (master, trim_res, splitter and the twelve
  output cells, 64 points a temperature): with the output cells every operating point failed plain
  Newton and dynamic gmin stepping and ended in true gmin stepping. Cause: the output cells and their
  next stages (nA taps behind cascodes and replica stacks). Fix: the ladder run leaves them out (at DC
  they only load T_k with gates); the taps' ratios come from the noise run's operating point of the top.
- **With the drawn splitter a DC sweep still needed gmin stepping at every point** (~1 s a point, ~50 s a
  temperature), and so did separate operating points. Fix: I_m and V_R at all 64 points come from
  master and trim_res alone (I_m does not depend on MP3's load; ~3 s); the readouts are read at five
  codes, and tap 3's readout ratio follows r_ro,3 = a + b ln(I_m / 10 uA) (MP3's copy error moves with
  ln I_m, 0.4% over the code range at tt; residual 0.011% at tt). model_sweep went from 4.9 min to 43 s
  at tt.
- **A fitted ladder of one unit u and one switch resistance could not show a segment drawn a unit
  short**: the least-squares fit spreads it over all codes. Fix: one step D_w per segment, fitted from
  all 64 points; the planted fault fault_trim_step then reads step_min_lsb = -0.042 at tt (0.986 clean).
- **Every tap's noise fit in make model held tap 1's spectrum.** Cause: each `.noise` in one ngspice
  run makes a new pair of plots (noise3, noise4, ...), and the deck wrote `noise1.all` after each. Fix:
  `destroy all` after each tap's spectrum is written, so the next one is noise1 again. The model
  bench's single tap-3 run was not affected.

## Issue 10: taps that start, stop and hold in a sensor

Runs named here are single-bench runs at the corner given, on the cells of this issue, with a
development fixture of the product load (a thousand columns of the reference copy on every line, rail and
drain following the supply) before the benches' own fixture (`benches/loads.sp`) took it over.

- **Taps 1-6 rested in a dead state** (design-review R23): their cascode's replica was fed from OUT, so
  with a line at VDD it carried nothing and G rested low; the start-up device lifted G only to
  T - V_th. Fix: every output cell feeds its replica from T, as outcell_low did (XMC2 into the diode
  XMP1, mirrored by XMB); the start-up devices XCL are gone.
- **A wide device is not eight units.** pfet_01v8 W 100 x L 4 carried 9% less than 8 x W 12.5 x L 4 at
  the same V_SG (tt, one operating point): the kit's threshold depends on W within one bin. Fix: the
  output device of taps 7-12 is 8 units of the column's own copy device (`m=8 mult=8`: m multiplies the
  device, mult gives each unit's own mismatch draw).
- **A thousand columns on a diode-connected output device**: a line at VDD after power-up is pulled
  down only by the tap current (tap 12 on the earlier W 100 x L 4 copies: 0.74 nF at 2.44 nA, ~0.3 s of
  slewing, then a 10 ms time constant). Fix: smaller column copies (320, 100 and 50 um^2 of gate),
  taps 7-12 at a ratio of 8 (8 I_k in the output cell, 1/8 in each column), and a slew aid in every
  output cell that pulls the line down while its V_SG is more than ~15 mV short of the final one.
- **The first slew aid lost its drive where it was needed** (attempt 1): a pfet pull-down from OUT to
  VSS with its gate on the comparator node Y weakened as OUT fell towards its final level, and Y rode up
  with VDD through the pfet drains, so the aid started only once T was up (block run, tap 12 alone on
  an ideal readout feed: ready 1.88 ms at tt). Fix: Y is inverted and drives an nfet pull-down from VSS.
- **The aid overshot and fired again as T rose** (attempt 2): with a 20 fF gate on Y (to start the aid
  during the supply ramp) and a strong pull-down (nfet W 0.42 x L 8, ~1 uA), Y's turn-off at a few nA took
  microseconds and the line went tens of mV past its final value, then the aid fired again while T was
  still rising (tap 12 ready 2.2 ms at tt, whole top, schematic splitter). Fix on taps 7-12: no gate
  on Y, the pull-down at W 0.5 x L 20 (~0.4 uA).
- **The cascode's replica was too slow at tap 12** (attempt 3): at I_k/8 (0.3 nA) it charged XMK's
  W 40 x L 1 gate and the W 12.5 x L 4 replica diodes over hundreds of microseconds, so the line drifted
  back up while T rose. Fix: the replica of taps 7-12 at I_k/4 with small gates (XMP1, XMB W 2 x L 1;
  XMK W 10 x L 1): tap 12 ready 1.63 ms at tt (schematic splitter), 1.92 / 1.18 / 1.45 ms at tt / ss / ff
  with the splitter extracted.
- **Tap 12 is limited by its readout node** (recorded, not cured): T12 carries the readout, the 8 units
  of XMC, the aid's sense device and the replica's feed, ~5.4 pF that 2.44 nA charges in ~0.9 ms
  (whole top, tt); a copy ratio of 16 would double that load, and 1:8 columns of half the gate (W 6.25 x
  L 4) gave 1.41 / 1.33 / 1.10 ms at tt / ss / ff for a worse column match (3.3% sigma against 2.3%), so
  they were not kept. The readout units (W 30 x L 6, sized for tap 12's mismatch) set this floor.
- **A narrower dead band moved the misses between corners** (attempt 4): the aid's sense device XN at
  W 24 (dead band ~5 mV, so the diode's own tail would start nearer its final value) gave tap 12 ready
  0.94 / 2.10 / 1.35 ms at tt / ss / ff against 1.92 / 1.18 / 1.45 ms at W 20: at ss the aid fired late
  (as T12 finished rising), overshot by 28% and left the tail to the line's time constant (~0.35 ms).
  Kept at W 20 (the smaller worst case); the slew aid cannot shorten the tail below a few time
  constants, since it must let go outside the pair's mismatch.
- **The kit's W 0.42 bin again**: the aid's first inverters and pull-down at W 0.42 made the start-up
  run's operating point fail at ss (NaN at t = 0). Fix: W 0.5.
- **A ramp start 33 ns late flipped a decision** (cal with the clock stopped after the search; code 11,
  +1.72%, at tt). Cause: ngspice asks for a pulse source's next breakpoint at the previous one, and
  rounding sometimes took the rise's start for the end of a period, so the 1 ns rise's end was never a
  time point and the adc_bridge saw the edge only at the next step (the old deck, at 20 ns steps, also
  missed 15 of its 104 rise ends, each late by at most ~2 ns). Fix: a 0 V pulse `vedge` puts a time
  point at the end of every rising clock edge (`benches/cal.sp`).
- **A digital clock (`d_osc`) with 1 us steps lost edges** (cycles 90, code 16). Cause: XSPICE handles
  digital events ahead of the analog time, and d_cosim cannot step back when the analog step is then
  cut. Fix: the analog clock through the adc_bridge is kept.
- **comp at coarser steps moved some offsets by one 0.5 mV period** (3 of 30 samples at 10 ns steps, 2 at
  5 ns). Cause: the latch's regeneration needs short steps. Fix: 2 ns steps (no sample moved against 1 ns).
- **signoff refused `--at tready=...`** ("never uses {tready}"): the parameter was used only inside
  another `.param`, and signoff looks for it in circuit lines. Fix: the expressions are written out in
  the lines that use them.
- **The small load (ncol = 1) through `.if` or `m = 0`**: an `.if` around the columns' second instance
  made ngspice evaluate every `.param` of the kit's model files and stop on undefined capacitor
  parameters; `m = 0` left the device's internal body nodes singular. Fix: that instance stays at
  m = 1e-6, a millionth of a column (`benches/loads.sp`).
- **A taps-ready check that a dead line passed**: the old measure compared one point of the tail with
  the run's end, so a line stuck at VDD, or ringing, counted as ready. Fix: every column must stay within
  0.1% of its final current over the whole last third of the run and carry at least half of I_m/2^k.
- **PD pulse on taps not yet in use**: the 20 us pulse at 200 us hit lines still settling under a
  thousand columns, so "ready after release" read a mixed history. Fix: the pulse at 3 ms and a
  precondition that every column was within 1% of its final current when PD rose.
- **psr with drains at a fixed fraction of VDD**: the drains took half the AC stimulus, and the column's
  own drain conductance would have read as supply rejection. Fix: the drains follow the whole supply
  (gain 1 and a DC offset source) in `benches/psr.sp`.
- **ngspice control traps in taps.sp**: vectors vanish with each new `op`, and `$ic{$tap}`-style
  names are not supported. Fix: `set` variables and the base plot's name.

## Issue 11: the core redrawn

- **Fill-blocking diffusion and poly killed the extraction**: with the kit's cfom and cp1m waffleDrop
  layers (22/24, 33/24) over the array, Magic extracted no device at all (both layers), or the devices
  with 941 broken nets (22/24 alone). Cause: Magic reads them as obstruction types (obsactive) that
  take the place of the devices' layers. Fix: only the metal fill-blocking layers (62/24, 105/52,
  107/24, 112/4, 117/4).
- **The metal fill block read as wide metal**: drawn over the whole core, Magic flagged met1.3b next to
  the guard ring's met1 and met4.5a in the cover's windows (FILLOBSM4 fills a window). Fix: the block
  over the IN well and the readouts only, and the p-tap ring m3.3d (0.4 um) from its edge: a ring
  at difftap.11's 0.13 um gave met1.3b, met2.3b, met3.3d and psdm.1 errors.
- **Windows 0.6 um apart**: the windows over neighbouring buses (0.97 um apart, so the windows overlap
  in x) staggered by one window and 0.6 um gave met4.5a. Fix: the cover between two such windows is
  wide metal (a stagger of the window plus 3.4 um).
- **licon.14 counts taps**: the gate strap's poly licons sat 0.185 um from the IN n-tap strip (798
  errors), and the readouts' dummy gate licons 0.135 um from their p-tap strip (licon.9 + psdm.5a,
  0.235 um). Fix: both distances taken from those rules when the rows are laid out.
- **IN and VG shorted at the bus stubs**: via pads of one size at one x overlapped (met2.2 in drc, before
  lvs saw it), and the strap's met1 of an mcon's width could not hold a via1 (via.5a). Fix: stubs as
  met2 tracks one above the other, the strap's met1 as wide as a via1 with via.5a.
- **A row's top strips reached the next row's tap**: the slot was sized for met2 only; the met1 strips
  up to the top track ended 95 nm from the next n-tap strip (m1.2). Fix: the slot from both spacings.
- **The guard ring's n-well 0.77 um wide** (nwell.1 0.84). Fix: its width from nwell.1.
- **The placement table copied upside down**: the optimiser's rows were pasted in the wrong order, which
  keeps every count but not the mirror pairs; the script's assert on J and T12 caught it.

## Issue 11: the output cells drawn

- **Fingers in another model bin moved the columns by up to -14%** (first drawing, `signoff run
  signoff/outcell.toml`, row copy_err on the extracted cells): tap 12 read -13.8% (tt), tap 6 -11.3%,
  tap 3 +2.0% against +0.01%, +1.21% and +0.90% on the schematics; lvs matched, since it merges
  fingers. Cause: this kit bins its transistor models by the finger's width (pfet_01v8 and
  pfet_01v8_lvt: 5-7 um, 7-100 um), and the output devices were drawn in fingers of W 6.25 (outcell_low's
  unit of W 12.5 as two), W 5 (outcell_mid's W 10) and W 10 (outcell's W 40, the same bin but its
  narrow-width terms four times over), while a column's copy is one finger of the unit's W
  (`benches/loads.sp`). Fix: the output device drawn in single fingers of the column's own W, with an
  n-tap beside outcell's W 40 finger (latch-up, LU.3: 15 um); every other finger kept in its schematic
  device's bin (XMK 5 x W 8, XN 2 x W 10), and `layout/outcells.py` refuses a finger in another bin.
  The extracted cells now read within 0.01 points of their schematics at every corner.
- **The MIM's via3 grid off the 5 nm grid** (outcell_mid, KLayout x.1b, 540 vertices): the via pitch
  was the plate's side split evenly, 49.85 um into steps of odd nanometres. Fix: the step rounded
  down to 5 nm.

## Issue 11: placement as a figure

- **signoff refused the first gradient bench** ("the command of bench gradient never read
  $SIGNOFF_NETLIST, so its figures are not this circuit's"): it read only the GDS. Cause: nothing tied
  the drawing it read to the circuit that signoff extracts and signs off. Fix: `layout/gradient.py`
  compares its own reading, finger by finger, with the cell in `$SIGNOFF_NETLIST` (Magic's extraction):
  the same total W per device kind, L and port nets, or no figure.
- **The array's centre sat 0.3 um off, its size read 294.0 um for 294.6** (first run on today's core).
  Cause: a KLayout `Box` scaled by the database unit stays an integer box, so each gate's outline was
  rounded to whole microns; the finger-place check built its probe box the same way (±1 um, not ±1 nm)
  and rejected a 0.5 um gate. Fix: `to_dtype` and `DBox(...).to_itype` in database units.
- **A test drawing with copies shorted every tap to VSS** (not committed; copies stacked under the
  readouts to try the bench's copy path). Cause: the copies' poly crossed the p-tap strip, whose licon
  cuts run along its whole length. The bench stopped with no figure (the net had the labels
  `T1,...,T12,VSS` and no plain VSS), as it must; the test drawing took the gate up on met2 instead.
- **grad_x and grad_y missed on the redrawn core** (0.149 and 0.095 %/(mV/mm) at ss against 0.05;
  grad_bowl met at 0.176 %/mV). Cause: level 1's single units J and T6 sit 79.6 um either side of the
  centre in x and 50.4 um below it; a single unit has no centroid but its own place, and J's error is
  every level-2 tap's, so taps 6-11 carry (gm/ID)_1 x 79.6 um x 1 mV/mm = 0.14%. One J cannot meet
  both aims: the linear ones want it within ~29 um of the centre, the bowl wants it where r^2 is the
  array's mean (75-107 um out). Fix (not made here; the core's layout): J and T6 in common centroid,
  e.g. each as two mirrored parts, or a level of more units; the rows stay pending with the figures.
- **The planted fault first aimed at grad_x**, which fails on the clean core too: signoff answered "fails
  without the fault too, so it can catch nothing". Fix: `fails = "spec:grad_bowl"`, the row that the
  clean core meets (0.176 %/mV at ss) and the fault breaks (tap 12 -1.21 %/mV).
- **A fault in the plan cannot be built**: the redrawn script asserts that J and T12 are point mirrors
  (`check_plan`), so moving T12 in PLAN stops the build, and a crash is no catch. Fix: the patch draws
  T12 at the end of its row in `array()`, after the checked plan: the slip that the script's own
  printed figure (read from the plan) cannot see, and the gradient bench (read from the GDS) does.
- **The fix for grad_x and grad_y, first try: the bowl broke.** The four single units drawn as two
  halves of two fingers on a point-mirror pair of places (J's half with T6's in one place, T12's with
  TT's in another; `layout/splitter.py`, PLAN letters P, Q, p, q): every centroid at the centre, grad_x
  and grad_y 0.000 at tt, ss, ff. But with J's half on the outer side of its place (97.9 um out) level 2
  read -0.226 %/mV at ss on tap 7 (grad_bowl, aim 0.2). Cause: J's radius sets every level-2 tap's bowl
  term, and the copies add -0.10 to -0.13 on taps 7-12. Fix: J's half on the inner side (90.6 um out,
  T6's outer): grad_bowl 0.127 %/mV at ss (tap 7), tap 12 -0.030; grad_x, grad_y 0 (`signoff run
  signoff/core.toml`, SIGNOFF PASS). The planted fault now moves the place of T12's half to its row's
  end: grad_bowl 0.54 %/mV at ss, grad_x 0.065.
- **model_agree broke at ss on the redrawn core** (3.36%: the model's search chose code 3, the loop
  code 2). Cause: the model read each readout's current through a bench replica, one finger of W 30 x
  L 6, at the readout's bias; the redrawn core draws the readouts as four fingers of W 7.5 (the same
  model bin, not the same current density), so the replica no longer carried the readout's current.
  Fix: the model's readout run reads each readout through the core's own copy (drawn finger for finger
  alike, its drain held at V(Tk)): slope_diff_pct -0.027 (ss), -0.019 (tt), +0.015% (ff), the codes
  equal (`signoff sim signoff/gwadder.toml model --corner ss,tt,ff`).
- **Tap 12's sigma aim (1.5%) not reached on the redrawn core**: 1.76% over 200 samples at tt (`make
  mc`'s taps part). Cause: placement moves gradients, not random mismatch; the sigma is the units' own
  area (T12's unit in weak inversion about 1.1%, J's about 0.8%, the readout and its copies about
  0.66%, the output device's own draw about 0.64%, which the drawn cells' reading now includes). Fix
  (not made): larger splitter units, about twice the array's area; the locked row (3%) is met.

## Issue 12: tracking in the logic

- **Expected tracking events miscounted in the case list** (trk_pd_aborts_slot_a and _b listed 0
  events, the bench would have seen 1). Cause: `tests/cases/logic_cases.py` took the abort flag as
  high on every edge up to two after PD's fall, so a PD pulse that comes after TRK's edge also
  "aborted" the edge that started the event. Fix: the flag is high only on the two edges after the
  fall (0 < k - fall <= 2), as in trim_sar; seen by reading the list before the bench ran.
- **"A TRK edge during the search is ignored" holds at the synchroniser, not at the pin**: a TRK edge
  2.4 us before DONE's edge (trk_ns 88.6 us) is seen on the 3rd clock edge after it, one edge after
  DONE, and starts an event. Cause: the two synchronising registers delay every edge by two to three
  cycles. Fix: none in the logic (a frame boundary that close to DONE is a real frame boundary); the
  header and the datasheet state the rule on the synchronised edge, and two cases pin the boundary
  (trk_seen_on_done_edge: ignored; trk_seen_after_done: one event).
- **`make flow-png` failed** ("Not a directory": it handed `flow/png.py` the picture's path where the
  script takes the flow's work folder). Cause: the Makefile's rule passed
  `.../final_routing.webp.png` instead of `.../orfs`. Fix: the rule passes `$(FLOW_RUN)/orfs`; the
  routed picture is remade from the tracking mode's flow run.

## Issue 12: current outputs

- **The readout rows overran the buses**: with a sink and a source copy beside each readout, the
  readout rows (three groups each, centred under the array) reached 44 um left of the array, over the
  met3 buses: lvs found VDD shorted to T4, T7 and T9. Fix: rows placed from their group of taps 7-12.
- **The first row lost its p-tap beyond the ring** (drc LU.2, ten n-diffusions more than 15 um from a
  p-tap): the row reached past the p-tap ring, whose lower side had served as its upper tap. Fix: the
  ring's lower strip goes on under the row (`readouts()`); a first try overlapped the ring's cuts
  (mcon.2), so the strip starts at the ring's outer edge.
- **grad_bowl broke (0.349 %/mV at ss, tap 8)**: on taps 7-12 the readout and the sink's copy are one
  piece each, so the group cannot read the same both ways; the readout sat half a piece off the group's
  centre, and in groups 130-170 um from the array's centre a bowl's slope turned that into a pair
  error. A second cause: ABPSSPBA put the readout at the group's ends, where a bowl's curvature
  differs from its copy's. Fix: one row per group of taps 7-12, that group on the array's vertical
  centre line (the A-S pair half a piece either side of it), and the readout next to its copy in the
  middle of every group (PSABBASP, PSCABBACSP for tap 3): grad_bowl 0.168 %/mV at ss (tap 7).
- **The source outputs read +10.4% (IP6, tt)** with an uncascoded lvt output device and the readout's
  unit as the remote nfet diode. Cause, two parts, measured in scratch runs at 156 nA: the lvt pfet at L
  8 gains 4.1% for 0.9 V more V_SD than its diode (gm/ID 27 against gm/gds ~450), and the nfet W 30 x L 6
  copy gains 4.8% at a drain of 0.9 V against 0.45 V (weak inversion, short for its current). Fix: the
  output cascoded by a pfet whose gate comes from a replica branch of its own (the output's V_SD equals
  the diode's), and a remote nfet chosen for its current (W 10 x L 10 on tap 2, W 4 x L 8 on taps 3-4,
  W 2 x L 16 on taps 5-6): the worst source output 2.70% at tt (IP2, then with the W 30 x L 6 diode;
  now W 10 x L 10).
- **The fault of the layout tap no longer shorted** after the rows moved: its met2 piece sat where only
  one of the two tracks ran (the tracks run left from their group's right end). Fix: the piece sits left
  of both groups of the row that holds T6 and T12; lvs catches it again.
- **Taps ready lost at tt** (not fixed): with every current output in use, taps_ready at tt (10 us
  ramp) went from 905 to 1491 us and taps_ready_small from 967 to 1081 us (tap 12 last; taps 10-11 moved
  too). Cause: the sink's copy XCS12 (180 um^2) and its cascode replica (90 um^2 at 1/4) hang on readout
  node T12, which rises at 2.44 nA; the slower rise also reaches the slew aids of taps 11-12. Partial
  fix: the sink's replica at 1/16 (22 um^2, as outcell's): 1388 and 1027 us. The copy itself cannot
  shrink (it must be the readout's unit); what is left is the readout node's own start-up (already
  pending since issue 10): a charge aid on T7..T12 while the master starts, or a faster low-tap readout.

## Issue 12: the track bench and the model

- **The track bench's three runs cost 7.5 CPU-minutes at tt without a single TRK event** (437 s: trim
  at 27 C, held at 0 and 70 C, each ngspice run separate). Cause: of each run, ~37 s is netlist
  expansion and parsing (the extracted core and output cells, 1144 devices) and ~25 s the operating
  point with gmin stepping; an active clock cycle of the search costs ~1 s. KLU instead of Sparse
  changed nothing (145 s for the trim run either way). Fix: one ngspice session per corner (the
  netlist expanded once; the held runs are further `tran` commands after `option temp` and `alter` of
  the bench's DC sources) and `uic` (every source is 0 V at t = 0 but VREF; I_m at 20 us equal to the
  operating-point start to six digits). The clock cycles of the searches and the TRK events remain
  the cost.
- **The track bench's first run with TRK failed at once** ("singular matrix: check node
  vtrk#branch"). Cause: the merge of `trk` gave cal.sp its own `vtrk trk 0 0`, and the bench drove
  TRK with a second source. Fix: the bench drops cal.sp's vtrk line when it drives TRK; ngspice's
  failure made the bench exit non-zero, no figure printed.
- **The tracked slope was read on the wrong ramp** (the measuring event's check read code 16, the
  search's first trial, at ss). Cause: `ramp_lines` cleared `trl` before evaluating its start time
  `trl + 1u`, so the slot-B ramp was searched from t = 0. Fix: the start time is taken before the
  measures are cleared; the bench's check that the measured ramp runs at the tracked code caught it,
  and no figure was printed.
- **The track bench misses its CPU aim** (about 15 CPU-minutes for three corners): 941 s at tt (three
  searches, 9 TRK events and 2 measuring events), 591 s at ss, 686 s at ff (37 minutes in all). Cause: about 1 s of CPU per
  active clock cycle of the whole circuit (the extracted core and output cells, every tap loaded);
  each held temperature costs a forced search (91 cycles) and up to 30 cycles per event. Fix (not
  made): fewer events per case (the counts in `HELD` keep one spare at tt, two at ss and none at ff, where event 10 only confirms code 20), or a shorter slot in a
  bench-only build; the cases and the circuit stay as the brief sets them.

## Issue 12: CI over its CPU budget

- **`make test` took 9,557 CPU-s on a clean clone, over its 9,000 s** (issue 12's clean-clone run).
  Cause: two benches ran a simulation that another bench already runs. The model bench ran the cal
  deck to DONE (the transistor loop with the logic, cal's own simulation) to compare the model with
  the loop's slope: 75-80% of its ~440 CPU-s a corner. The track bench ran the power-up search at the
  trim temperature (the cal bench's simulation at the same corner and temperature) before its held
  runs. Fix: the model bench compares the model's slope at the model's own search code with one ramp
  of the whole top in transistors at that code (`model/blocks.py` ramp_top_deck: from the DC
  operating point, SRCH low, 10 us): 53 CPU-s at tt, slope_diff_pct -0.037% (`signoff sim
  signoff/gwadder.toml model --corner tt`); the track bench takes its trim code from the DC search
  (`benches/dcsearch.inc`), code 12 at tt as cal's, figures unchanged (drift -8.56 / +10.29%, tracked
  -0.13 / -0.65%), 808 CPU-s at tt against 941 s (`signoff sim signoff/gwadder.toml track --corner tt`).

## Issue 16: receivers for the current outputs

Runs: `signoff sim signoff/gwadder.toml BENCH --corner C --out build/rcv/...` on this branch (drawn
core, schematic receivers, curout and cursrc); the run folder named with each note.

- **The first receivers' diode was no diode** (remote_worst 3.80% at tt, from 2.22% with the bare
  diodes of issue 12, run remote_tt; at ff, 70 C the IS6 group's column carried 12.6% more than its
  receiver, an operating point of the rxpd deck). Cause: the opposed diodes that join the sink's node
  IN to the line OUT were nfet_01v8_lvt with their bulk on VSS while their sources sat 1.3-1.6 V up
  (|V_T| 0.66 V): at DC they carried 2-13 pA at 0.27 V, less than the leakages on OUT, so IN floated
  0.25-0.27 V above OUT and XD (drain on IN) ran at V_SD 0.11 V, out of saturation, while its columns
  sat at VDD/2. Fix: pfet diodes, each in a well on its own source (the nfet receiver: nfet diodes on
  VSSR, the rail its line sits 0.4-0.7 V above).
- **Wells on VDDR instead** (remote_worst 5.33% at ss, IS7 -5.3%, V(IS) down to 0.19 V; run
  remote_ss). Cause: at ss the sink receivers' lines sit ~1.1 V under VDDR, so diodes in wells on VDDR
  had the same body effect; IN fell 0.3 V under OUT and the IP's sink left its compliance. Fix: wells
  on the sources (XRF and the aid XA in one well on OUT, XRR in one on IN): 1.34% at ss (remote_ss2).
- **An lvt aid leaked at ff** (remote_worst 13.1% at ff, IS12 +13.0%, IS11 +7.2%; run remote_ff).
  Cause: XA (pfet_01v8_lvt W 4 x L 1, no body effect once in its own well) leaked ~3 nA off the line
  at V_SG = 0, 70 C, which the receiver's diode XD then carried on top of IS12's 22.5 nA. Fix: XA and
  its mirror's input XRF pfet_01v8 (nfet_01v8 in the source receiver); the overshoot pull-up XB, whose
  leakage ran into the line against the equalising pair, left out: 3.11% at ff (remote_ff2).
- **The voltage-mode aid fought the power-down pull-up** (remote_pd 0.169% at ff, IS6; run rxpd_ff).
  Cause: in PD the IP's sink leaks and pulls IN down; the first aid turned on with V(OUT) - V(IN) and
  held tap 6's line 23.5 mV under VDDR after 100 us (deck build/rcv/dbg). Fix: the aid as a current
  mirror of XRF (gain 38), so it carries 38 times the sink's leak and the pull-up wins (the line 78 uV
  from VDDR): 0.112% (rxpd_ff2).
- **An lvt column is not off at V_SG = 0 at ff, 70 C** (remote_pd 0.112% at ff, IS6; run rxpd_ff2).
  Cause: the group's column device of taps 4-6 (pfet_01v8_lvt W 10 x L 10) leaks 207 pA with its gate
  at its source, 0.11% of tap 6's 180 nA; no pull-up to the group's own rail can do better. Fix: the
  groups of taps 5 and 6 use W 4 x L 10 and W 2 x L 10 (their current at a higher V_SG, so the leak is
  a smaller share; `benches/loads.sp`): IS6 0.039%, worst 0.071% (IS3) at ff (rxpd_ff3).
- **Taps ready and remote ready missed** (not fixed here): the sink outputs of taps 7-12 deliver 8 I_k
  from eight readout units in the core, seven more gates (~11 pF) on each readout node T7..T12, which
  the splitter charges at I_k: taps_ready_small 2521 us at tt (1027 us before), tap 12 at the product
  load not flat within 5 ms, IS12's remote group ready after 2822 us (run startup_tt; the receivers
  themselves follow their tap within 10-60 us). With the boost of branch i16-boost merged in a scratch
  copy (sized for T12's 5.4 pF): taps_ready 2187 us and remote_ready 1643 us at tt (run
  startup_merge_tt). The boost must charge the larger nodes, or K be smaller.
- **The sink copies of taps 7-12 lost their bowl match** (not fixed; R38): eight S units in the row of
  each group of taps 7-12 (S S S S B B B B A B B B B S S S S) put them 5-8 pieces from the readout, so
  their pair term per mV of bowl went from 0.000 to -0.66..-0.71 %/mV at tt (-0.72..-0.78 at ss),
  while the rated output cells' copies improved from -0.15..-0.16 to -0.11..-0.12 (read from the GDS of
  `signoff run signoff/core.toml`, SIGNOFF PASS). Cause: one row of one readout piece and sixteen copy
  pieces cannot give two copies the readout's mean r^2; with the S units inside, grad_bowl (the rated
  pair) would read about -0.66 %/mV and fail its 0.2 aim. Fix: two-dimensional readout groups
  (design-review R38), a later issue.
- **A standard-V_T aid slewed the high taps' lines slowly** (taps 1-3's remote groups ready after
  380-500 us at tt, 14-30 us before; IS3's not flat within 5 ms; run startup_tt3). Cause: XRF as a
  pfet_01v8 diode needs ~1 V of V_SG to carry the uA of a high tap's charging current, and IN cannot
  fall that far within the sink's compliance, so the sink and the aid both starved. Fix: the sink
  receivers' XRF and XA back to pfet_01v8_lvt, both in wells on VDDR (their shared body effect cuts
  XA's leakage, L 2 more), XRR in its own well on IN: taps 1-6's groups ready after 76-142 us, taps
  7-11's with their own lines (scratch run build/rcv/su5 of startup's deck with these cells), and
  remote_worst 3.11% at ff (IS12 +2.58%; run remote_ff5).
- **With the aid's well on VDDR, IN sits 0.26 V under OUT at ss** (open; the row is met, its aim
  not): remote_worst 3.88% at ss (IS7 -3.9% at a rail 50 mV low, V(IS) down to 0.29 V; run
  remote_ss5), and at ss most remote groups are not flat within startup's 5 ms (run startup_ss6: the
  offset settles through fA). Cause: the line's p+ diffusions in wells on VDDR (XA's and XRF's
  sources, XPU's drain) leak ~1-3 pA into OUT at ss; XRR (W 4 x L 1), which carries that in reverse,
  saturates at its own off-current, 2.65 pA, and the rest must pass the body-effected XRF (|V_T| 0.81
  V, fA), so OUT's balance sets IN 0.26 V low (an operating-point deck, build/rcv/dbg3). Tried: XRR W 8
  x L 1 (0.27 V, build/rcv/dbg4); W 1 x L 0.35, whose off-current is tens of pA at ss: IN within
  50-65 mV (build/rcv/dbg5) and remote_worst 1.60% at ss (remote_ss7), but at ff its nA of
  off-current bypassed the mirror and the groups of taps 10-11 came ready 1442 / 2668 us after the
  10 us ramp against 526 / 1071 us (startup_ff7, startup_ff6); W 1 x L 1 4.49% at ss (remote_ss8).
  Kept W 4 x L 1 (readiness is the row, 2.5% the aim). Repair for a later cut: no p+ on OUT in a VDDR
  well (the aid and its mirror in a well on OUT need standard-V_T devices against their leakage, and
  those starve the high taps: the notes above), or an XRF sized per tap.


## Issue 16: tracking

- **Tracking flickered on a code boundary** (design-review R33: 29 code changes in 60 frames at
  12 <-> 13 with the comparator's ±0.3 mV of noise). Cause: the decision that moved the code up from c
  (slot A at c + 1, SRCH high) and the one that moved it back down from c + 1 (slot B at c + 1) were
  one comparison on one threshold, and each step was a whole LSB (2.7-4.0% of every tap). Fix: a fine
  segment in trim_res (three sub-LSB bits F2..F0, shunts of three base units: one step is 1/8 of a
  code step, 0.23-0.54% of every tap) that only tracking moves, and tracking slots one fine step
  either side of the kept code with SRCH low (slot A at K + 1, slot B at K - 1): the two thresholds
  lie one fine step apart (1.8-4 mV at the strobe). Logic bench (`signoff sim signoff/gwadder.toml
  logic --corner tt --out build/trk/logic_sim`): 0 code changes in the last 100 of 110 frames over 78
  cases (every code boundary, every fine carry, tenths of a step across one step, ±0.3 and ±0.8 mV);
  with the planted fault fault_track_hyst (slot B at K: one threshold) 62.
- **A TRK edge was taken three cycles after PD fell** (design-review R40, read). Cause: only the
  abort flag's two-flop release gated TRK in DONE. Fix: PD in DONE or in an event sets a hold that
  the master's 50 edges clear (the search's restart count); logic cases trk_after_pd,
  trk_pd_wait_49 / _50, trk_pd_short_wait / _50 and trk_pd_abort_then_wait show the 49th edge
  ignored and the 50th taken.
- **The logic bench crashed Icarus 13 at start-up** (vvp segmentation fault, no figure). Cause: a
  queue (`logic [7:0] k_frame[$]`) declared inside the automatic task run_case. Fix: a fixed array of
  512 entries at module level, its fill count checked.
- **The settling bench's first run printed nothing** (ngspice: "&im[0]: no such variable", run
  build/trk/settle_tt). Cause: `$&vector[index]` is not expanded by echo. Fix: the element is taken
  into its own vector first; signoff voided the run, no figure was printed.
- **The track bench would need 20-70 TRK events a case with the fine step** (drift 9-18% at
  0.23-0.49% a step; at about 1.1 CPU-s per us of the whole circuit, 2,000-3,000 CPU-s a corner).
  Cause: one fine step per event. Fix: the walk is found in DC operating points at the held
  temperature (tracking's decision at K is monotonic in K, so its boundary follows from a few points
  near the K that the drift predicts), and the transistor loop with the product logic runs the
  walk's last 1 to 8 events from the search code just short of the boundary, then the measuring
  event. The first cut of that DC walk bisected over the whole range: 9 operating points a held
  temperature, each ~7 s of gmin stepping with the output cells (about 190 CPU-s of DC at tt, run
  build/trk/track_tt); the prediction from the drift needs 2-3.
- **The track bench and the settling bench together missed their CPU aim at tt** (about 900 CPU-s a
  corner): track 867 CPU-s (DC session and two transients: 87 -> 79 at 0 C in 8 two-slot events, 127
  -> 133 at 70 C in 6 one-slot events, each after a forced search of 91 cycles) and track_settle 101
  CPU-s as a bench of its own, 968 in all (runs build/trk/track_tt2, build/trk/settle_tt). Cause: each
  bench ran the same DC search of the whole top at the trim temperature (7 operating points, ~55 CPU-s
  of gmin stepping with the output cells). Fix: the track bench runs the settling deck at the code of
  its own DC session (benches/track_settle.py, run()), and the rows read the track bench: 868 CPU-s at
  tt, 434 at ss, 347 at ff, the figures unchanged (runs build/trk/track3_tt, _ss, _ff).
- **The transistor loop ended one fine step beyond the DC walk** at tt, 70 C (K 133 against 132, run
  build/trk/track_tt2): not a failure of the row (-0.02%), but it used the one spare strobe. Cause:
  the comparator's kickback and offset make the loop decide "fast" about 1 mV early, one fine step at
  tt. A run whose code still moves in the measuring event prints no tracked figure (the row then
  fails, never passes).

## Issue 16: taps ready

Runs named here are development runs of the whole top at tt, 10 us supply ramp, product load (the deck
of `signoff sim signoff/gwadder.toml startup --corner tt --at tramp=10u`, with the boost added and the
readout nodes and lines saved, 1.2-1.5 ms long); the splitter core and the output cells extracted.

- **What limits tap 12, measured** (before any change): T12 reached its final 0.2824 V within 1 mV only
  after ~900 us; the slew aid fired at ~400 us on a T12 still rising and drove the line to +58% at
  500 us and -3.8% at 900 us; from there the line's own time constant finishes. From the lines' tails
  (line voltage against its final value, 100 us apart): tap 11 2.07 -> 1.31 -> 0.74 -> 0.41 mV, tau
  ~175 us; tap 12 1.49 -> 1.14 -> 0.85 -> 0.62 -> 0.45 mV, tau ~350 us (C n U_T / 8 I_12 with ~100 pF of
  line). From the aid's hand-over at 2/3 of the current (its dead band) the diode alone needs ~3.9 tau
  (1.4 ms) to reach 1%; within 1 ms the hand-over must be within ~5%, closer than the aid's sense pair
  (XS against XN, sigma ~2.5% of current) may safely go in operation.
- **Boost, first cut: a chain of references** (v1): each node Tk got a diode and a source referenced to
  T(k-1) (a unit on T(k-1) through a 2:1 mirror, diode W 16 x L 2). T12 no faster (tap 12 ready 1232
  against 1388 us), taps 9-11 slower (tap 10 602 against 402 us). Cause: each stage's source waited for
  the stage above, and the W 16 x L 2 diode carried ~1.6 I_12 at T12's final voltage, not the 8 I_12
  intended (the window, 190 us, closed before T12 was up). Fix: every level-2 reference on T7 (up
  within 30 us), tap 7's on T6, the diode 20 units of W 4 x L 2.
- **A time-gated proportional aid** (schematic trial of outcell_low, not kept): the aid's inverter and
  pull-down replaced by a pfet diode on Y mirrored 8x into an nfet diode mirrored 32x onto OUT (drive
  K (I_XN - I_XS), no overshoot by construction), XN at the readout's W 30 (hand-over at the final
  current) and the aid enabled only during the boost's window. The aid never acted on taps 11 and 12:
  the window closed at ~290 us, before T12 was up, and the gated aid then left the line to the 8 I_k
  copy alone (tap 11's line at 0.5 of its 0.79 V of V_SG after 1.2 ms). Cause: a proportional drive
  that starts from I_XN is weak until T is up (0.6 uA at tap 12 only at the end), and a gate by time
  couples two timings. Not kept: the drawn aid stays as it was.
- **The boost landed the nodes above their final voltages** (v3, 20-unit diode): T12 +5.1 mV, T11
  +5.3, T10 +4.7, T9 +4.4, T7 +2.6 mV at 200 us (+13% of current); the lines followed and the aid
  overshot to +360% on tap 12: taps_ready 1342 us, taps 10 and 11 slower than without the boost. Cause:
  the reference units' drains sit near 1.2 V and the diode's at V(Tk) (drain-induced barrier lowering at
  L 2), and the mirror's output works at V_SD ~1.5 V against its diode's V_SG. Fix: the diode 24 units
  (21 on tap 7): T12 then landed 1.4 mV below its final voltage at 200 us (from ~900 us without the
  boost), T11 1.8 mV, T9 2.5 mV below.
- **The window's end pulled T7 down by 10 mV** (v4): EN's fall coupled through the diode switches'
  gate-drain overlap (24 x W 4 x L 0.5) into the diode's source, which then drew current from T7; tap 7
  ready at 348 us (115 us before). Fix: the switches W 1 x L 0.5 a unit (a quarter of the overlap).
- **Taps ready not met with the boost** (v4): tap 12 ready 1325 us at tt against 1388 us without it,
  though T12 is within 1.4 mV of its final voltage at 200 us. Cause: the aid's overshoot, not the
  readout node: with T12 up early the aid drives the line to +340% of its current at 200 us (Y, charged
  by nA, turns the 0.4 uA pull-down off tens of microseconds late), and the diode brings the line back
  with its 350 us time constant. Fix (not made in this issue): an aid that hands over at the final
  current without overshoot and without an offset, which the dead-band comparator cannot do; the line
  itself must settle faster than C n U_T / 8 I_k, e.g. an exact servo during start-up (XMO's drain
  separated from OUT, the current difference at the drain amplified onto the line, the diode
  reconnected at the window's end), which changes the drawn output cell.
- **A proportional aid whose threshold moved with the supply** (v5, the aid of `cells/outcell_low.spice`
  as a 256x current mirror of the missing current, threshold 0.9 I_k during the boost's window; run
  `signoff sim signoff/gwadder.toml startup --corner tt,ss --at tramp=10u`): taps_ready 921 us at tt
  and 1191 us at ss (tap 12). In a DC bench of the cell alone the threshold read 0.967 / 1.001 /
  1.033 I_k at ss / tt / ff, and the line was held 3.7% above its final current at ff. Cause: the sense
  device XN had its drain on Y, which follows VDD (1.0 / 1.25 / 1.54 V), and at L 6 its current moves
  ~10%/V with the drain (drain-induced barrier lowering). Fix: a cascode XNK from the replica's gate G
  holds the sense devices' drain at about V(T), the readout's own V_DS, and the window's sense device
  XNW is drawn in the readout's finger width (W 15 class): 0.991 / 0.993 / 0.994 I_k at ss / tt / ff.
- **The window's slow end pulled T12 3 mV down** (v5): EN fell over tens of microseconds as VW
  ramped through the NOR gate, and for part of it the diode's switch still conducted while the
  source's had opened. Fix: two inverters after the gate, a fast edge. With the fast edge T11 and
  T12 still fell 2.2-3 mV (development run v6 at tt): the switches' channel charge and the diode's
  drain falling from V(Tk) to VSS through its gate-drain overlap (~14 fC on ~6 pF). Fix: a dummy on
  each of T8-T12 (nfet, drain and source on Tk, gate ENB): at W 1 x L 1.5 half the step was left, at
  W 0.5 x L 9 T12 rose 1 mV, at W 0.5 x L 6 (kept) a few tenths of a mV either way. With 24 diode
  units the nodes landed 1.5-1.8 mV low; 23 units land them within ~0.2 mV.
- **The aid went on pulling past its threshold** (v6-v8): tap 12's line reached +4% (v6, mirrors XD
  W 0.5 x L 4 to XM W 1 x L 0.5 16x, XE W 0.5 x L 8 to XPD W 4 x L 4 16x), and +8% with a stronger
  first mirror. Cause: near the threshold the aid's current, and with it the conductance of its inner
  nodes Y and E, falls to zero, so their poles slow down just where the line must stop (the charge on
  E's 20 um^2 of gate alone, mirrored onto the line, is a few mV of V_SG). Shrinking the gates alone
  left the aid too weak (a gain of ~85: L 0.5 pfets mirror an L 2 diode at 20x, not the 64x of their
  W/L; tap 12's line still 0.2 V high at 0.8 ms). Fix: a standing bias, I_k/4 added to XD during the
  window (XB1) and taken back at E by eight units of it (XB2), the mirrors drawn from one finger shape
  so the ratio holds, and XPD W 8 x L 0.5 (a gain of 140-210): tap 12's line still rises ~5% past the
  threshold at tt (E is starved as the aid's current ends) and comes back with the diode's time
  constant; taps_ready 619 us at tt, tap 12 477 us (below).
- **boost_leak 0.108% at ff** (taps bench at ff, the diode's switch XSDk W 0.5 x L 1; 0.111% at L 2 with
  the dummy's junctions added): cause, the switch's channel leak at V_GS = 0 and V_DS = V(Tk), 1.1 pA of
  the 2.4 pA at tap 12. Fix: L 4; 0.078% at ff.
- **The boost landed T12 1.9 mV low at ss and 0.2 mV low at tt** (23 diode units; runs
  `signoff sim signoff/gwadder.toml startup --corner tt,ss --at tramp=10u` and their development decks
  with the nodes saved): taps_ready 619 us at tt but 1197 us at ss, tap 12 still 4% low when the aid's
  window closed. Cause: the reference units' drains sat near 1.2 V and the diode's at V(Tk), and their
  drain-induced barrier lowering at L 2 differs with the corner. Fix: a cascode on each reference (gate
  on T1) holds its drain near the diode's V_DS; the landing then read 4.5 mV low with 20 units at tt and
  ss alike, and 18 units land T8-T12 within ~0.5 mV: ss 669 us (tap 11), tt 618 us (tap 6).
- **The 1 ms supply ramp closed the aid's window too early** (v11, AE on the boost's timer VW at
  ~1 V; run `signoff sim signoff/gwadder.toml startup --corner tt,ss,ff -j 2`): taps_ready 1203 us at
  tt and 1525 us at ff with tramp = 1 ms (tap 12), 593 / 658 / 554 us with the 10 us ramp. Cause:
  with the slow ramp the master starts ~0.45 ms into it and T12 comes up only near its end; AE fell
  ~0.5 ms after the master's start with tap 12's line still 30% short. Fix: AE on a second timer at
  half the rate (two timer units in series on a capacitor of its own), ~1 ms at tt.
- **The slower window's end drove taps 7-9 past their current** (v12, AE straight from its NOR gate
  on the slower timer; same run): taps 7-9 ready only at 1.0-1.6 ms, as AE fell. Cause: AE fell over
  ~100 us, and in outcell_low the window's sense device (switched by AE) and the operating one
  (switched by AE's inverse) conducted together, a threshold of ~1.6 I_k. Fix: two inverters after
  the gate, as for EN.
- **Every low tap at the small load waited for the aid's window to end** (v13, the same run): with one
  column and 2 pF, taps 7-12 were ready only at ~1,000 us at tt and ~1,500 us at ss, as AE fell (at the
  product load the lines' own capacitance hid it). Cause: the sense devices were switched in their
  sources; each switching moved their sources under ~1,500 um^2 of gate on T, and the coupled charge
  stepped T (and every line follows T). Tried: the switches in the drains, the sense devices' sources
  on VSS (v14, run `signoff sim signoff/gwadder.toml startup --corner tt,ss,ff -j 2`): worse, taps
  7-12 ready only at 1.0-2.4 ms at every load, since at AE's fall the operating sense device's drain,
  discharged to VSS during the window, shared its charge with the cascode's source NX and fired the
  aid. Not kept (v13 stands).
- **A handover that switches only the window's extra width was no better** (v15: XN always on, a
  W 9.6 device and the bias switched in their drain; the same run): taps 7-12 ready at 1.0-1.9 ms at
  tt and ss, product and small load alike. Cause, read from the figures only (no waveform run): the
  window's drain node, discharged while off, still shares its charge with NX at the window's start,
  and its drain overlap steps T at the end. Not kept (v13 stands). taps_ready (ff, 10 us ramp, 1051
  us) and taps_ready_small (tt 1042 us, ss 1512 us) stay on signoff/pending after these attempts; a
  handover without a switched node on the sense side (e.g. the window's threshold made by the aid's
  own XS side, or the aid's gain faded instead of its threshold moved) is the next step.
- Runs of the kept design (v13) for the other rows: `signoff sim signoff/gwadder.toml taps --corner
  tt,ss,ff --samples 0 -j 2` (tap_ratio 0.89 / 1.88% worst ff, tap_nextstage 3.72%, tap_compliance
  4.72%, tap_headroom 44 mV at ss, boost_leak 0.049 / 0.051 / 0.078% at tt / ss / ff: met) and
  `... pdown --corner tt,ss,ff -j 2` (pd_current 10.4 / 2.8 / 62 nA at 70 C: met). Not rerun with the
  boost: tap12_sigma (30 mismatch samples), noise, psr, cal (supply_current), remote, limitcycle.
- **CPU of startup and pdrelease**: on this machine (shared with three other runs) the pre-boost
  startup took 85 CPU-s a variant at tt (run of afdb9bf, tramp = 10 us, product and small load); with
  the boost 94-136 s a variant (9 variants 1,117 CPU-s, `-j 2`). Development runs show where it goes:
  a 0.8-0.9 ms run costs 70-95 s of the ~100 s of the 5 ms run, so the stop time is worth ~5 s a
  millisecond; a trun of 2.5 ms left tap 12's tail unflat (taps_ready unprinted at tt), and a 2 us
  maximum step (1 us breakpoints over the master's window) cost more (144 CPU-s) and moved readyK by
  up to 90 us. Kept: startup as it was; pdrelease's 20 us pulse at 2 ms instead of
  3 ms (9 variants 649 CPU-s). The goal of half is not met: the cost is the first millisecond's
  solution, not the tails.

## Issue 16: the three parts merged

- **Taps ready fell back to 1,721 us at tt once the receivers' core met the boost** (tap 12 last; 618 us
  on the boost's own branch; `signoff sim signoff/gwadder.toml startup --corner tt --at tramp=10u` on
  the merged tree). Cause: IS7-IS12 deliver 8 I_k from eight copy units a tap in the core, which about
  tripled the gate load of readout nodes T7-T12 (~16.6 pF on T12) that the boost was sized for (M ~ 8,
  18.5 diode units): T12 rose at ~0.6 mV/us and was still 1.7 mV low when the window closed at
  ~380 us (a development copy of that run with T11, T12, EN, AE and tap 12's column saved). Fix: the
  boost's diode and reference units scaled with the load, 3x on taps 8-11 (M ~ 24) and 4x on tap 12
  (the ratio of source to diode units kept at 20/18.5, so the landing point is unchanged): T12 within
  0.05 mV of its final voltage at 350 us. Attempts at tt, 10 us ramp, product load (taps_ready /
  taps_ready_small / remote_ready, us): 1x 1,721 / 1,230 / 1,525; 3x everywhere 1,183 / 1,038 / 850;
  3x and 5x on tap 12 881 / 1,021 / 1,264; 3x and 4x on tap 12 (kept) 617 / 1,034 / 1,094. At one
  column per line taps 10-12 wait for the aid's window AE to end (~1 ms), as on the boost's branch.
  Not fixed: at ss tap 12 is not ready within the run's 5 ms with 1x or 4x (taps 7-11 ready within
  0.75-1.1 ms), nor taps_ready_small (2,225 us with 1x, 2,053 us with 4x); the receivers' offset at ss
  and the larger node are the suspects, not yet separated.

## Issue 16: CI over its CPU budget again

- **`make test` took 11,429 CPU-s on a clean clone** (issue 16's sign-off run: user 11,216 s + sys 213 s,
  2,657 s of wall time on 8 cores), over its 9,000 s, though issue 12's repair cut the model bench from
  ~440 to 54 CPU-s a corner and the track bench's power-up search. Cause, from a process sampler over
  the run (the first ~3 minutes not sampled): the receivers and a thousand columns on every current
  output, in the fixture of every bench of the top, add ~20% to each (taps 2,568 s for 33 runs, cal
  598 s, psr 272 s, remote 260 s); the new rows' runs (track with its settling deck 2,012 s, rxpd
  51 s, the boost in startup 1,217 s and pdrelease 990 s); seven faults of gwadder.toml, 339 s of wall.
  Fix (not made in this issue): the taps bench's ~11 operating points a run, each with gmin stepping
  from zero (its 30 mismatch samples read one figure, tap12_sigma), the track bench's DC walk (~7 s an
  operating point), and startup's first ~0.8 ms, which costs 70-95 s of each run (the boost's notes).

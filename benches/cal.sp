* Gwadder calibration: the whole generator in transistors, every tap loaded by its next stage, and the
* trim search (rtl/trim_sar.sv) running inside ngspice through d_cosim (Verilator). The supply ramps
* 0 -> vdd in tramp; RST_N is released 50 us after VDD reaches 1.62 V (t0 = tramp min(1, 1.62/vdd);
* architecture.md, Operation, integration rule; design-review R6, R21), half a period after a clock
* edge; the clock is 1 MHz with rising edges on whole microseconds. The search (rtl/trim_sar.sv):
* six ramps of 15 cycles from the first edge after RST_N (RST high 6 cycles, ramp 8, decision 1):
* B4..B0 with SRCH high, then the verify ramp with SRCH low; DONE on edge 91. The clock stops after
* the edge on which DONE rises (below), and the run goes on, with no clock, until every tap is up:
* it ends twin after t0 + tready (tready = 1 ms: the taps are to be ready within 1 ms of VDD reaching
* 1.62 V), and the supply current and the taps are read over that last twin. Prints (architecture.md,
* Benches):
*   untrimmed_err_pct  slope of the first ramp (B4's trial, code 10000, SRCH high: half an LSB fast),
*                      0.1 -> 0.5 V (at ss the untrimmed ramp stops near 0.66 V), against 0.1 V/us
*   slope_err_pct      slope of the verify ramp (the last release of RST before DONE), 0.1 -> 0.7 V
*   cycles             rising clock edges from RST_N's release to DONE; code, the final code
*   tapK_ua            taps 1-6's currents as a column receives them (the measured column of each
*                      line, i(v.xloadK.vns): the output cells are drawn), mean over the last twin of the run
*   idd_ua             mean supply current over the same window (the next stages have their own
*                      supply), printed only if taps 1-6 are up there: each within 5% (tap_ratio's
*                      limit) of I_m/2^k. Taps 1-6 carry 97% of the taps' current; taps 7-12 together
*                      carry 0.16 uA (0.4% of idd), so a low tap still settling moves idd by less
*   tap3_err_pct       tap 3's current over the same window against C * 0.1 V/us, C the ramp's MIM
*                      capacitor (the search trims the ramp's copy, not tap 3)
*   tap3_settle_pct    worst slope error, over the six ramps (search and verify), that the settling of
*                      the ramp's copy after a code step or an SRCH edge causes: the copy's charge over
*                      the ramp against its value at the strobe times 8 us (second review, case 1).
*                      The copy is the ramp's own diode XRO (design-review R15), whose current XMR
*                      copies into the MIM, so VRAMP does not enter
* Nothing is printed unless the master runs (I_m >= 5 uA) at the end.
.include fixture.sp

.param tramp=10u
.param t0={tramp*min(1, 1.62/vdd)}
.param trel={ceil((t0 + 50u) / 1u) * 1u + 0.5u}
.param textra=0
* The reading window: twin long, from t0 + tready (and never before the 101st edge after RST_N's
* release, cal_cycles' limit and one: make cal-pd's restart, or a bench that sets tready=0, still
* reads after DONE). The run ends with the window. (Written out in the lines that use them, where
* signoff looks for the parameters that a run sets.)
.param tready=1m
.param twin=10u
* A PD pulse of width wpd at tpd (make cal-pd, design-review R7, second review case 3): none here;
* textra lengthens the run for the restart that such a pulse causes.
.param tpd=1
.param wpd=0

vvdd vdd 0 pwl(0 0 {tramp} {vdd})
vpd pd 0 pwl(0 0 {tpd} 0 {tpd+1n} {vdd} {tpd+wpd} {vdd} {tpd+wpd+1n} 0)
vref vref 0 0.8
* The 1 MHz clock, rising edges on whole microseconds. trim_sar takes its reset on a first edge at
* 1 us (vreset); the running clock (vclk) starts 2 us before the edge that RST_N's release follows,
* since in reset no edge changes anything and each costs the solver a burst of short steps. vclk stops
* after ncyc pulses, past the 101st rising edge after RST_N's release (cal_cycles' limit of 100, and
* one; textra more with make cal-pd's restart): DONE has risen by then in any run that meets
* cal_cycles, and the logic is idle after DONE (trim_sar holds its code and DONE; RST, EN, SRCH and CLKC
* stay put), so with no clock edge left the solver takes long steps (up to tmax) to the end of the run.
* A run whose DONE has not risen by then prints no cycles, code or slope.
* vedge (zero volts) makes a time point at the end of each of vclk's rising edges: ngspice requests a
* pulse's next breakpoint at the previous one and misses the end of some 1 ns edges by rounding, so the
* adc_bridge saw such an edge only at the next time point; with long steps that moved a ramp's start by
* 33 ns and flipped a decision (docs/failures.md). vedge's own edges, 1 ns later, are requested during
* the clock's long low phase, where the rounding cannot mislead it.
.param tclk={floor(trel / 1u) * 1u - 2u}
.param ncyc={104 + floor(textra / 1u)}
vreset clka clkb pwl(0 0 1u 0 {1u + 1n} {vdd} 1.5u {vdd} {1.5u + 1n} 0)
vclk clkb 0 pulse(0 {vdd} {tclk} 1n 1n 499n 1u {ncyc})
vedge edge 0 pulse(0 0 {tclk + 1n} 1n 1n 499n 1u {ncyc})
vrstn rstna 0 pwl(0 0 {trel} 0 {trel+1n} {vdd})
vtrel treln 0 {trel}
vtw twn 0 {max(t0 + tready, trel + textra + 101u)}

* The trim logic: rtl/trim_cosim.v built by scripts/build_cosim.sh. TRK (the tracking strobe) held
* low: the search alone, as at power-up. The fine code f2..f0 (tracking's, issue 16) goes to the IP's
* F2..F0 as the product's logic drives it: 111 from reset through the search.
vtrk trk 0 0
aadc [clka rstna pd cmp trk] [dclk drstn dpd dcmp dtrk] adcb
.model adcb adc_bridge(in_low={vdd/2} in_high={vdd/2})
adut [dclk drstn dpd dcmp dtrk] [dc4 dc3 dc2 dc1 dc0 df2 df1 df0 drst den dsrch dclkc ddone] trimsar
.model trimsar d_cosim simulation="$ROOT/build/cosim/trim_cosim.so"
adac [dc4 dc3 dc2 dc1 dc0 df2 df1 df0 drst den dsrch dclkc ddone] [b4 b3 b2 b1 b0 f2 f1 f0 rst en srch clkc done] dacb
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* Steps of at most tmax = 1 us: the clock's edges, the dac_bridge's 1 ns transitions (breakpoints) and
* the truncation error set the steps during the search; after DONE the taps settle slowly. Against
* 20 ns steps at tt (the same deck, issue 10): slope_err_pct -1.1272 against -1.1239%,
* untrimmed_err_pct -9.9379 against -9.9357%, tap3_settle_pct 0.0058 against 0.0059%; code, cycles,
* taps 1-6 and idd_ua the same; 119 s of CPU against 653 s.
.param tmax=1u
.tran 20n {max(t0 + tready, trel + textra + 101u) + twin} 0 {tmax}

.control
save vdd twn done rst clkc cmp b4 b3 b2 b1 b0 treln xdut.vramp i(vvdd) @r.xdut.xtrim.xr0.rbody[i]
+ @m.xdut.xramp.xro.msky130_fd_pr__pfet_01v8_lvt[id]
+ v.xload1.vns#branch v.xload2.vns#branch v.xload3.vns#branch v.xload4.vns#branch v.xload5.vns#branch
+ v.xload6.vns#branch
run
* The calibration transient for the datasheet's plot (scripts/plots.py), in the run's folder: the
* ramp, RST, the code bits, DONE and the supply.
set wr_singlescale
set wr_vecnames
wrdata cal_wave.txt v(xdut.vramp) v(rst) v(done) v(b4) v(b3) v(b2) v(b1) v(b0) v(vdd)
let vhalf = v(vdd)[length(v(vdd)) - 1] / 2
let im = abs(@r.xdut.xtrim.xr0.rbody[i])
let n = length(im) - 1
let im_ua = im[n] * 1e6
echo "im_ua = $&im_ua"
if im[n] > 5e-6
  let trel = v(treln)[0]
  let tdone = -1
  let tu1 = -1
  let tu2 = -1
  let trl = -1
  let tv1 = -1
  let tv2 = -1
  meas tran tdone when v(done)=vhalf rise=1
  meas tran tu1 when v(xdut.vramp)=0.1 rise=1 from=$&trel
  meas tran tu2 when v(xdut.vramp)=0.5 rise=1 from=$&trel
  if tu2 > tu1
    if tu1 > 0
      let untrimmed_err_pct = 100 * (0.4 / (tu2 - tu1) / 1e5 - 1)
      echo "untrimmed_err_pct = $&untrimmed_err_pct"
    end
  end
  if tdone > trel
    * Cycles: clock edges at whole microseconds, RST_N released half a period after one.
    let cycles = floor(tdone * 1e6 + 0.01) - floor(trel * 1e6)
    echo "cycles = $&cycles"
    meas tran trl when v(rst)=vhalf fall=last to=$&tdone
    let code = 0
    let unread = 0
    let tc = tdone + 1u
    foreach bit 4 3 2 1 0
      let vb = -1
      meas tran vb find v(b$bit) at=$&tc
      if vb < 0
        let unread = unread + 1
      end
      if vb > vhalf
        let code = code + 2^$bit
      end
    end
    if unread = 0
      echo "code = $&code"
    end
    if trl > 0
      meas tran tv1 when v(xdut.vramp)=0.1 rise=1 from=$&trl
      meas tran tv2 when v(xdut.vramp)=0.7 rise=1 from=$&trl
      if tv2 > tv1
        if tv1 > 0
          if tv2 < tdone
            let slope_err_pct = 100 * (0.6 / (tv2 - tv1) / 1e5 - 1)
            echo "slope_err_pct = $&slope_err_pct"
          end
        end
      end
    end
    * Once every tap is up: taps 1-6, tap 3's error and the supply current, averaged over the window
    * that ends the run.
    let ta = v(twn)[0]
    let tb = time[length(time) - 1]
    let imw = 0
    meas tran imw avg im from=$&ta to=$&tb
    let cval = @c.xdut.xramp.xc1.c1[capacitance]
    let i3m = 0
    meas tran i3m avg v.xload3.vns#branch from=$&ta to=$&tb
    if abs(i3m) > 0
      let tap3_err_pct = 100 * (abs(i3m) / (cval * 1e5) - 1)
      echo "tap3_err_pct = $&tap3_err_pct"
    end
    set ua = "_ua"
    let up = 0
    foreach tap 1 2 3 4 5 6
      let itap = 0
      meas tran itap avg v.xload{$tap}.vns#branch from=$&ta to=$&tb
      if abs(itap) > 0
        let itap_ua = abs(itap) * 1e6
        echo tap$tap$ua = $&itap_ua
        if abs(abs(itap) * 2^$tap / imw - 1) < 0.05
          let up = up + 1
        end
      end
    end
    let iddm = 1
    meas tran iddm avg i(vvdd) from=$&ta to=$&tb
    if up = 6
      if iddm < 0
        let idd_ua = -iddm * 1e6
        echo "idd_ua = $&idd_ua"
      end
    end
    * Settling after each code step or SRCH edge (second review, case 1): over each of the six ramps,
    * the charge that the ramp's copy delivers against what its value at the strobe would deliver in
    * the same 8 us: the slope error that an unsettled master, tap 3 or copy causes.
    let icopy = abs(@m.xdut.xramp.xro.msky130_fd_pr__pfet_01v8_lvt[id])
    let settle = 0
    foreach ramp 1 2 3 4 5 6
      let tf = -1
      let ib = -1
      let qr = -1
      meas tran tf when v(rst)=vhalf fall=$ramp from=$&trel
      if tf > 0
        let tb2 = tf + 8u
        meas tran ib find icopy at=$&tb2
        meas tran qr integ icopy from=$&tf to=$&tb2
      end
      * A ramp whose measures failed makes the figure unprinted, never smaller.
      if ib > 0
        if qr > 0
          if abs(qr / (ib * 8u) - 1) > settle
            let settle = abs(qr / (ib * 8u) - 1)
          end
        else
          let unread = unread + 1
        end
      else
        let unread = unread + 1
      end
    end
    let tap3_settle_pct = 100 * settle
    if unread = 0
      echo "tap3_settle_pct = $&tap3_settle_pct"
    end
  end
end
.endc
.end

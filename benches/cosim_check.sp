Gwadder trim logic in ngspice: trim_sar through d_cosim, an ideal ramp and the transistor comparator
* The logic (rtl/trim_sar.sv in rtl/trim_cosim.v, built by scripts/build_cosim.sh into
* build/cosim/trim_cosim.so) runs against an ideal ramp: an ideal current into 12.5 pF, reset by
* an ideal switch while RST is high, of slope
*   slope(code, SRCH) = s16 (base + 16) / (base + code + (1 - SRCH) / 2)
* the ladder of cells/trim_res.spice in units (base string of 23 units, binary segments, and the
* half-unit segment that SRCH leaves out: the search's delta is half an LSB at every code); s16 is
* the slope of B4's trial (code 10000, SRCH high), the first ramp. The transistor comparator
* (cells/comparator.spice) compares it with VREF = 0.8 V.
* Slot timing (rtl/trim_sar.sv): slot k starts on the (1 + 15 k)-th rising edge after RST_N rises,
* RST falls 6 edges later and CLKC strobes 8 edges after that; slots 0..4 are B4..B0 (SRCH high),
* slot 5 the verify ramp (SRCH low); DONE on edge 91.
* Run 1: RST_N released at 2.2 us (clock edges at 0.5 us + k us: slot 0 from 2.5 us, RST falls at
* 8.5 us, strobe at 16.5 us); the search must end on the code that the ideal slope implies: the
* largest code whose slope with SRCH high reaches 0.8 V in 8 us.
* Run 2: RST_N low at 110 us, released at 112.2 us (slot 0 from 112.5 us, RST falls at 118.5 us,
* strobe at 126.5 us); a PD pulse of 0.8 us between two rising edges (120.6-121.4 us) during that
* first ramp must abort the search, which restarts from 10000 on the 50th rising edge after PD falls
* (170.5 us) and ends at the same code.
* Prints: code, code_expected, margin_mv, cycles (rising clock edges from RST_N release to DONE), code_pd,
* cycles_pd (rising edges from PD falling to DONE), restart_edges (rising edges from PD falling to
* EN rising again), abort_ok (EN low on the first edge after the PD pulse), failures (the count of
* those that are not as expected: 0 is a pass).
.include ../cells/comparator.spice

* s16 puts the expected code (11) in the middle of its step, so the comparator's offset and
* kickback (a few mV) stay far from the decision margin (margin_mv ~ 10 mV).
.param s16 = 0.0897
.param base = 23
.param cramp = 12.5p
vdd vdd 0 {vdd}
* the ladder's base, read by the control block
vbase nbase 0 {base}
vref vref 0 0.8
vclk clk 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
vrstn rstn 0 pwl(0 0 2.2u 0 2.201u {vdd} 110u {vdd} 110.001u 0 112.2u 0 112.201u {vdd})
vpd pd 0 pwl(0 0 120.6u 0 120.601u {vdd} 121.4u {vdd} 121.401u 0)

* --- the logic (TRK, the tracking strobe, held low; the fine code f2..f0 stays 111 and drives nothing) ---
vtrk trk 0 0
aadc [clk rstn pd cmp trk] [dclk drstn dpd dcmp dtrk] adcb
.model adcb adc_bridge in_low={vdd/2} in_high={vdd/2}
adut [dclk drstn dpd dcmp dtrk] [dc4 dc3 dc2 dc1 dc0 df2 df1 df0 drst den dsrch dclkc ddone] trim
.model trim d_cosim simulation="$ROOT/build/cosim/trim_cosim.so"
adac [dc4 dc3 dc2 dc1 dc0 df2 df1 df0 drst den dsrch dclkc ddone] [c4 c3 c2 c1 c0 f2 f1 f0 rst en srch clkc done] dacb
.model dacb dac_bridge out_low=0 out_high={vdd}

* --- ideal ramp ---
bramp 0 vramp i = {cramp * 1e6 * s16 * (base + 16)}
+ / ({base} + (16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0) + 0.5 * ({vdd} - v(srch))) / {vdd})
+ * v(en) / {vdd}
cramp vramp 0 {cramp}
srst vramp 0 rst 0 swreset
.model swreset sw vt={vdd/2} vh=0 ron=1 roff=1e12

* --- transistor comparator ---
xcomp vdd 0 vramp vref clkc cmp comparator

.control
set num_threads=1
save v(nbase) v(clk) v(rstn) v(pd) v(cmp) v(vramp) v(c4) v(c3) v(c2) v(c1) v(c0) v(rst) v(en) v(srch) v(clkc) v(done)
tran 0.5n 300u 0 2n
let fails = 0
* expected code: the largest code whose ramp with SRCH high passes 0.8 V in 8 us (SAR, monotone),
* from the first ramp's own slope (B4's trial, code 16, SRCH high: VRAMP at its strobe, 16.5 us,
* over 8 us): the comparator's gate adds ~0.17 pF to the ideal 12.5 pF. margin_mv: the smallest
* distance from 0.8 V of the strobe voltages that decide the expected code (codes cexp and cexp + 1).
let base = v(nbase)[0]
let v0 = -1
meas tran v0 find v(vramp) at=16.495u
let s16e = v0 / 8
let cexp = 0
let c = 0
while c < 32
  let s = s16e * (base + 16) / (base + c)
  if s * 8 > 0.8
    let cexp = c
  end
  let c = c + 1
end
* the distance that matters is at cexp and cexp + 1 only
let s = s16e * (base + 16) / (base + cexp)
let m1 = s * 8 - 0.8
let s = s16e * (base + 16) / (base + cexp + 1)
let m2 = 0.8 - s * 8
let marg = 1000 * m1
if m2 < m1
  let marg = 1000 * m2
end
if v0 < 0
  let fails = fails + 1
end
echo "margin_mv = $&marg"
echo "code_expected = $&cexp"
* run 1
let td1 = -1
meas tran td1 when v(done)=0.9 rise=1
if td1 > 2.2u
  let cyc = floor((td1 - 0.5u) / 1u + 1e-6) - floor((2.2u - 0.5u) / 1u)
  echo "cycles = $&cyc"
  let tc = td1 + 0.5u
  let b4 = -1
  let b3 = -1
  let b2 = -1
  let b1 = -1
  let b0 = -1
  meas tran b4 find v(c4) at=$&tc
  meas tran b3 find v(c3) at=$&tc
  meas tran b2 find v(c2) at=$&tc
  meas tran b1 find v(c1) at=$&tc
  meas tran b0 find v(c0) at=$&tc
  if b4 > -1
    let code = 16*(b4 gt 0.9) + 8*(b3 gt 0.9) + 4*(b2 gt 0.9) + 2*(b1 gt 0.9) + (b0 gt 0.9)
    echo "code = $&code"
    if code <> cexp
      let fails = fails + 1
    end
  else
    let fails = fails + 1
  end
  if cyc > 100
    let fails = fails + 1
  end
else
  let fails = fails + 1
end
* run 2: abort, restart, same code
let ena = -1
meas tran ena find v(en) at=121.6u
if ena > -1
  let abok = (ena lt 0.9)
  echo "abort_ok = $&abok"
  if ena > 0.9
    let fails = fails + 1
  end
else
  let fails = fails + 1
end
let ten2 = -1
meas tran ten2 when v(en)=0.9 rise=1 from=121.6u
if ten2 > 121.6u
  let redges = floor((ten2 - 0.5u) / 1u + 1e-6) - floor((121.4u - 0.5u) / 1u)
  echo "restart_edges = $&redges"
  if redges <> 50
    let fails = fails + 1
  end
else
  let fails = fails + 1
end
let td2 = -1
meas tran td2 when v(done)=0.9 rise=1 from=112.2u
if td2 > 121.4u
  let cyc2 = floor((td2 - 0.5u) / 1u + 1e-6) - floor((121.4u - 0.5u) / 1u)
  echo "cycles_pd = $&cyc2"
  let tc2 = td2 + 0.5u
  let b4 = -1
  let b3 = -1
  let b2 = -1
  let b1 = -1
  let b0 = -1
  meas tran b4 find v(c4) at=$&tc2
  meas tran b3 find v(c3) at=$&tc2
  meas tran b2 find v(c2) at=$&tc2
  meas tran b1 find v(c1) at=$&tc2
  meas tran b0 find v(c0) at=$&tc2
  if b4 > -1
    let code2 = 16*(b4 gt 0.9) + 8*(b3 gt 0.9) + 4*(b2 gt 0.9) + 2*(b1 gt 0.9) + (b0 gt 0.9)
    echo "code_pd = $&code2"
    if code2 <> cexp
      let fails = fails + 1
    end
  else
    let fails = fails + 1
  end
else
  let fails = fails + 1
end
echo "failures = $&fails"
.endc
.end

Gwadder comparator: decision offset against VREF with the ramp node as its input (row comp_offset)
* The comparator sees, as in the top, INP on the ramp node (a current into 12.5 pF, reset between
* ramps) and INN on an ideal 0.8 V VREF, so its kickback and the ramp's rise during a decision are part
* of the offset (docs/failures.md). Each 10 us period is timed as a search ramp: reset 1 us (the ideal
* switch empties 12.5 pF in under a nanosecond), then a ramp of exactly 8 us to the strobe (CLK's rising
* edge), then 1 us to the next reset. The ramp's current steps from period to period so that V(INP) at
* the strobe runs from VREF - 8 mV to VREF + 8 mV in 0.5 mV steps: the offset's nominal -2.1..+0.6 mV
* over the corners (make corners) with more than 8 of its 0.65 mV sigma (30 samples at tt) to spare on
* either side. offset_mv is V(INP) - V(INN) just before the strobe, interpolated between the last
* period that decided low and the first that decided high. Nothing is printed unless every strobe
* was read, the first decision is low and a later one is high. Time step at most tmax = 2 ns: the
* latch's regeneration needs short steps. At tt, 30 mismatch samples (issue 10) against 1 ns steps: with
* 10 ns, 3 samples decided one period differently (0.5 mV); with 5 ns, 2; with 2 ns every offset agrees
* within 0.001 mV (sigma 0.6522 against 0.6521 mV) at half the CPU time (20 s a sample against 42 s).
.include ../cells/comparator.spice

.param cramp=12.5p
.param per=10u
* Strobe of period k (k = 0..32) at k*per + 9u; V(INP) there ~ 0.8 + (k - 16) * 0.5 mV.
vdd vdd 0 {vdd}
vinn inn 0 0.8
vclk clk 0 pulse(0 {vdd} 9u 1n 1n 499n {per})
* Reset: high from 0 to 1 us of each period (an ideal switch: the ramp cell's own is in its bench).
vrst rst 0 pulse({vdd} 0 1u 1n 1n {per - 1u - 2n} {per})
srst inp 0 rst 0 swreset
.model swreset sw vt={vdd/2} vh=0 ron=10 roff=1e12
* The current is 1.3% above C * V / 8 us: the comparator's own input capacitance (~0.16 pF) is on the node too.
bramp 0 inp i = {1.013 * cramp} * (0.8 + (floor(time / per) - 16) * 0.5m) / 8u
cinp inp 0 {cramp}
* a 20 fF load on OUT (an XSPICE bridge's input, or a gate)
cout out 0 20f

xdut vdd 0 inp inn clk out comparator

.param tmax=2n
.tran 1n 330u 0 {tmax}

.control
save v(out) v(inp) v(clk)
run
let first = -1
let hi = -1
let unread = 0
* decisions: OUT sampled 0.5 us after each strobe
let k = 0
let vprev = 0
while k < 33
  let ts = k * 10u + 9u - 1n
  let to = k * 10u + 9.5u
  let vs = -1
  let vo = -1
  meas tran vs find v(inp) at=$&ts
  meas tran vo find v(out) at=$&to
  if vs < 0
    let unread = unread + 1
  end
  if vo < -0.5
    let unread = unread + 1
  end
  let dv = 1e3 * (vs - 0.8)
  if k = 0
    let first = vo
  end
  if hi < 0
    if vo > 0.9
      if k > 0
        let hi = k
        let offset_mv = (vprev + dv) / 2
      end
    end
  end
  let vprev = dv
  let k = k + 1
end
if unread = 0
  if first < 0.9
    if hi > 0
      echo "offset_mv = $&offset_mv"
    end
  end
end
.endc
.end

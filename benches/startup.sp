* Gwadder start-up: the supply ramps 0 -> vdd over tramp; the master must settle within 1% in 50 us
* of the supply reaching 1.62 V, and never lock at zero (rows start_settle, start_nonzero).
* t0 = tramp*min(1, 1.62/vdd) is taken from the deck's own parameters (design-review R8): at ss the
* supply ends at exactly 1.62 V, where a 'when v(vdd)=1.62' measure may never fire.
* Also prints the 0.1% settling of taps 3 and 9 (design-review R6), from the same t0, and
* taps_ready_us (design-review R18): from t0 until every column's copy (the next stage of
* benches/loads.sp, i(v.xloadK.vns)) is within 1% of its final current. The final current is the
* run's last value, and counts only where the run has ended flat: each copy moved by less than 0.1%
* over the last tail of the run; otherwise taps_ready_us is not printed. The lowest taps settle on
* their line and bypass capacitance at a few nA: the run is tramp + trun long (10 ms by default,
* enough with the default 2 pF line; with --at cline=50p give a longer trun).
.include fixture.sp

.param tramp=10u
.param t0={tramp*min(1, 1.62/vdd)}
.param trun=10m
.param tstop={tramp + trun}
.param ttail={trun / 10}

vvdd vdd 0 pwl(0 0 {tramp} {vdd})
vpd pd 0 0
.include hold.sp
* t0 as a node, so the control block can read it.
vt0 t0n 0 {t0}
vtt ttn 0 {tstop - ttail}

* Steps of at most 1 us: the master's 1% settling (limit 50 us) is read to about a microsecond, and
* the 10 ms that the lowest taps take stay affordable (200 ns steps took 5.7 minutes at tt). Gear
* integration: with the trapezoidal rule the nA currents of the low taps' copies rang from step to
* step (1.4 and 3.1 nA on alternate points on tap 12), which no settling figure survives.
.option method=gear
.tran 20n {tstop} 0 1u

.control
save vdd t0n ttn @r.xdut.xtrim.xr0.rbody[i] @m.xdut.xout3.xmo.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xout9.xmo.msky130_fd_pr__pfet_01v8[id]
+ v.xload1.vns#branch v.xload2.vns#branch v.xload3.vns#branch v.xload4.vns#branch v.xload5.vns#branch
+ v.xload6.vns#branch v.xload7.vns#branch v.xload8.vns#branch v.xload9.vns#branch v.xload10.vns#branch
+ v.xload11.vns#branch v.xload12.vns#branch
run
let t0 = v(t0n)[0]
let ttail = v(ttn)[0]
let im = abs(@r.xdut.xtrim.xr0.rbody[i])
let i3 = abs(@m.xdut.xout3.xmo.msky130_fd_pr__pfet_01v8_lvt[id])
let i9 = abs(@m.xdut.xout9.xmo.msky130_fd_pr__pfet_01v8[id])
let n = length(im) - 1
let imf = im[n]
let i3f = i3[n]
let i9f = i9[n]
* I_m at the end of the run: never locked at zero.
let im_ua = imf * 1e6
echo "im_ua = $&im_ua"
if imf > 5e-6
  let err = abs(im / imf - 1)
  let err3 = abs(i3 / i3f - 1)
  let err9 = abs(i9 / i9f - 1)
  let tsm = -1
  let ts3 = -1
  let ts9 = -1
  meas tran tsm when err=0.01 cross=last
  meas tran ts3 when err3=0.001 cross=last
  meas tran ts9 when err9=0.001 cross=last
  if tsm > 0
    let settle_us = (tsm - t0) * 1e6
    if settle_us < 0
      let settle_us = 0
    end
    echo "settle_us = $&settle_us"
  end
  if ts3 > 0
    let tap3_settle_us = (ts3 - t0) * 1e6
    echo "tap3_settle_us = $&tap3_settle_us"
  end
  if ts9 > 0
    let tap9_settle_us = (ts9 - t0) * 1e6
    echo "tap9_settle_us = $&tap9_settle_us"
  end
  * Taps ready (R18): the last time any column copy is outside 1% of its final current.
  let tready = t0
  let unread = 0
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12
    let icol = abs(i(v.xload{$k}.vns))
    let icf = icol[n]
    let ica = -1
    meas tran ica find icol at=$&ttail
    if ica > 0
      if abs(ica / icf - 1) > 0.001
        let unread = unread + 1
      end
    else
      let unread = unread + 1
    end
    let ecol = abs(icol / icf - 1)
    let tk = -1
    meas tran tk when ecol=0.01 cross=last
    if tk > tready
      let tready = tk
    end
  end
  if unread = 0
    let taps_ready_us = (tready - t0) * 1e6
    echo "taps_ready_us = $&taps_ready_us"
  end
end
.endc
.end

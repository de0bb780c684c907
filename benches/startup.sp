* Gwadder start-up: the supply ramps 0 -> vdd over tramp; the master must settle within 1% in 50 us
* of the supply reaching 1.62 V, and never lock at zero (rows start_settle, start_nonzero).
* t0 = tramp*min(1, 1.62/vdd) is taken from the deck's own parameters (design-review R8): at ss the
* supply ends at exactly 1.62 V, where a 'when v(vdd)=1.62' measure may never fire.
* The column rail VDDL and the columns' drains follow the supply from 0 (benches/fixture.sp: one rail
* on a chip, design-review R23), and every line carries the product load (benches/loads.sp: ncol
* columns and cline; the small load is ncol = 1).
* Also prints the 0.1% settling of taps 3 and 9 (design-review R6), from the same t0, read on their
* measured columns (i(v.xloadK.vns): the output cells are drawn), and taps_ready_us (rows taps_ready and
* taps_ready_small; design-review R18, R23, R25): from t0 until every measured column (i(v.xloadK.vns))
* is within 1% of its final current. The final current is the run's last value, and counts only where
* the run has ended flat (each column within 0.1% of it over the whole last third of the run, ttail)
* and the column runs (at least half of I_m / 2^k: a dead line is flat too); otherwise taps_ready_us is
* not printed. readyK_us gives each tap's own time; tap 3's and tap 9's 0.1% settling counts only
* before the tail. The aim is ready within 1 ms; tap 12 takes ~1.4-2 ms at the product load (its
* readout node, docs/failures.md), so the run is tramp + trun long with trun = 5 ms by default and the
* flat tail is its last 1.7 ms: with 3 ms tap 12 still moved 0.94% (tt) in the last ms and nothing was
* printed. A column still drifting by 0.1% over the tail leaves the figure unprinted.
.include fixture.sp

.param tramp=10u
.param t0={tramp*min(1, 1.62/vdd)}
.param trun=5m
.param tstop={tramp + trun}
.param ttail={trun / 3}

vvdd vdd 0 pwl(0 0 {tramp} {vdd})
vpd pd 0 0
.include hold.sp
* t0 as a node, so the control block can read it.
vt0 t0n 0 {t0}
vtt ttn 0 {tstop - ttail}

* Steps of at most 1 us: the master's 1% settling (limit 50 us) is read to about a microsecond, and
* the milliseconds that the lowest taps take stay affordable (200 ns steps took 5.7 minutes at tt for
* 10 ms). Gear integration: with the trapezoidal rule the nA currents of the low taps' copies rang from
* step to step (1.4 and 3.1 nA on alternate points on tap 12), which no settling figure survives.
.option method=gear
.tran 20n {tstop} 0 1u

.control
save vdd t0n ttn @r.xdut.xtrim.xr0.rbody[i]
+ v.xload1.vns#branch v.xload2.vns#branch v.xload3.vns#branch v.xload4.vns#branch v.xload5.vns#branch
+ v.xload6.vns#branch v.xload7.vns#branch v.xload8.vns#branch v.xload9.vns#branch v.xload10.vns#branch
+ v.xload11.vns#branch v.xload12.vns#branch
* Remote groups (issue 16, row remote_ready): every remote column, the sinks' and the sources'.
+ v.xrs1.vns#branch v.xrs2.vns#branch v.xrs3.vns#branch v.xrs4.vns#branch v.xrs5.vns#branch
+ v.xrs6.vns#branch v.xrs7.vns#branch v.xrs8.vns#branch v.xrs9.vns#branch v.xrs10.vns#branch
+ v.xrs11.vns#branch v.xrs12.vns#branch v.xrp1.vns#branch v.xrp2.vns#branch v.xrp3.vns#branch
+ v.xrp4.vns#branch v.xrp5.vns#branch v.xrp6.vns#branch
run
let t0 = v(t0n)[0]
let ttail = v(ttn)[0]
let im = abs(@r.xdut.xtrim.xr0.rbody[i])
* Taps 3 and 9 as their measured columns receive them.
let i3 = abs(v.xload3.vns#branch)
let i9 = abs(v.xload9.vns#branch)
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
  * A tap whose last 0.1% crossing lies in the tail is still settling: no figure.
  if ts3 > 0 and ts3 < ttail
    let tap3_settle_us = (max(ts3, t0) - t0) * 1e6
    echo "tap3_settle_us = $&tap3_settle_us"
  end
  if ts9 > 0 and ts9 < ttail
    let tap9_settle_us = (max(ts9, t0) - t0) * 1e6
    echo "tap9_settle_us = $&tap9_settle_us"
  end
  * Taps ready (R18, R23): the last time any measured column is outside 1% of its final current.
  * A column counts only where it ended flat (within 0.1% of its final current over the whole tail)
  * and running (at least half of I_m / 2^k: a line left dead at VDD is flat too, design-review R23);
  * unread counts the others, and any of them leaves taps_ready_us unprinted. readyK_us: each tap's own.
  let tready = t0
  let unread = 0
  set us = "_us"
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12
    let icol = abs(i(v.xload{$k}.vns))
    let icf = icol[n]
    let ecol = abs(icol / icf - 1)
    let ica = 1
    meas tran ica max ecol from=$&ttail
    let tk = -1
    meas tran tk when ecol=0.01 cross=last
    if ica < 0.001 and icf > 0.5 * imf / 2^$k and tk > 0
      let readyk_us = (max(tk, t0) - t0) * 1e6
      echo ready$k$us = $&readyk_us
      if tk > tready
        let tready = tk
      end
    else
      let unread = unread + 1
    end
  end
  if unread = 0
    let taps_ready_us = (tready - t0) * 1e6
    echo "taps_ready_us = $&taps_ready_us"
  end
  * --- Remote groups ready (issue 16; row remote_ready; design-review R35): the measure of
  * taps_ready_us on every remote column, i(v.xrsK.vns) (ISk, k = 1..12) and i(v.xrpK.vns) (IPk,
  * k = 1..6), each group a receiver and a thousand columns (benches/fixture.sp, loads.sp), from t0;
  * a column counts only where it ended flat and running; rreadysK_us, rreadypK_us: each group's own.
  let rready = t0
  let runread = 0
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12
    let icol = abs(v.xrs{$k}.vns#branch)
    let icf = icol[n]
    let ecol = abs(icol / icf - 1)
    let ica = 1
    meas tran ica max ecol from=$&ttail
    let tk = -1
    meas tran tk when ecol=0.01 cross=last
    if ica < 0.001 and icf > 0.5 * imf / 2^$k and tk > 0
      let readyk_us = (max(tk, t0) - t0) * 1e6
      echo rreadys$k$us = $&readyk_us
      if tk > rready
        let rready = tk
      end
    else
      let runread = runread + 1
    end
  end
  foreach k 1 2 3 4 5 6
    let icol = abs(v.xrp{$k}.vns#branch)
    let icf = icol[n]
    let ecol = abs(icol / icf - 1)
    let ica = 1
    meas tran ica max ecol from=$&ttail
    let tk = -1
    meas tran tk when ecol=0.01 cross=last
    if ica < 0.001 and icf > 0.5 * imf / 2^$k and tk > 0
      let readyk_us = (max(tk, t0) - t0) * 1e6
      echo rreadyp$k$us = $&readyk_us
      if tk > rready
        let rready = tk
      end
    else
      let runread = runread + 1
    end
  end
  if runread = 0
    let remote_ready_us = (rready - t0) * 1e6
    echo "remote_ready_us = $&remote_ready_us"
  end
end
.endc
.end

* Gwadder power-down release: from a running state, PD pulses of 1 us (at tp1) and of 20 us (at tp2);
* after each release the master must come back within 1% of its expected running value in 50 us
* (rows pd_settle, pd_settle_codes). The expected value is I_m just before the first pulse
* (design-review R5: not the run's own end, so a master that never restarts prints nothing). Nothing is
* printed unless I_m >= 5 uA at the end.
* Also taps_ready_pd_us (row taps_ready_pd; design-review R24): from the 20 us pulse's release until
* every measured column (i(v.xloadK.vns), the product load of benches/loads.sp, rail and drains
* following the supply) is within 1% of its final current, the measure of startup.sp: a column counts
* only where it ended flat (within 0.1% of its final current over the last third of the run after the
* release, ttail), running (at least half of I_m / 2^k), and where it was already within 1% of that
* final current when PD rose, so the pulse starts from taps in use and they come back to the same
* currents. tp2 = 2 ms lies past the taps' readiness after power-up at the product load (row
* taps_ready, at most ~0.7 ms after 1.62 V with the boost, issue 16) and past the end of the output
* cells' aid window AE (cells/boost.spice, ~1 ms at tt, ~1.4 ms at ss), so PD rises on taps in use
* (before the boost tp2 was 3 ms: tap 12 took ~2 ms, and at tp2 = 1.2 ms it was still 2.6% from its
* final current); the run goes on trun = 5 ms after the release (the flat tail is the last 1.67 ms; with
* 4 ms tap 12 still moved 0.105% over it at ss before the boost). The rows at
* codes 0 and 31 judge the master alone, on short runs (tp2 = 200 us, trun = 80 us), where
* taps_ready_pd_us is not printed.
.include fixture.sp

.param tramp=10u
* Running before the pulses; the 1 us pulse at tp1, the 20 us pulse at tp2.
.param tp1=100u
.param tp2=2m
.param trun=5m
.param tstop={tp2 + 20u + trun}
.param ttail={trun / 3}
.param pdlevel={vdd}
* hold=1 keeps PD high from the first pulse on, never released (design-review R5: nothing may be printed).
.param hold=0

vvdd vdd 0 pwl(0 0 {tramp} {vdd})
vpulse pdp 0 pwl(0 0 {tp1} 0 {tp1+1n} {pdlevel} {tp1+1u} {pdlevel} {tp1+1u+1n} 0
+ {tp2} 0 {tp2+1n} {pdlevel} {tp2+20u} {pdlevel} {tp2+20u+1n} 0)
bpd pd 0 v = max(v(pdp), {hold * pdlevel} * u(time - {tp1}))
.include hold.sp
* The pulses' times, as nodes for the control block.
vr1 tr1n 0 {tp1+1u}
vp2 tp2n 0 {tp2}
vr2 tr2n 0 {tp2+20u}
vtt ttn 0 {tstop - ttail}

* Steps of at most 1 us, Gear integration: as startup.sp (the master's 1% read to about a
* microsecond; the low taps' nA columns do not ring from step to step).
.option method=gear
.tran 20n {tstop} 0 1u

.control
save vdd pd tr1n tp2n tr2n ttn @r.xdut.xtrim.xr0.rbody[i]
+ v.xload1.vns#branch v.xload2.vns#branch v.xload3.vns#branch v.xload4.vns#branch v.xload5.vns#branch
+ v.xload6.vns#branch v.xload7.vns#branch v.xload8.vns#branch v.xload9.vns#branch v.xload10.vns#branch
+ v.xload11.vns#branch v.xload12.vns#branch
* Remote groups (issue 16): every remote column, the sinks' and the sources'.
+ v.xrs1.vns#branch v.xrs2.vns#branch v.xrs3.vns#branch v.xrs4.vns#branch v.xrs5.vns#branch
+ v.xrs6.vns#branch v.xrs7.vns#branch v.xrs8.vns#branch v.xrs9.vns#branch v.xrs10.vns#branch
+ v.xrs11.vns#branch v.xrs12.vns#branch v.xrp1.vns#branch v.xrp2.vns#branch v.xrp3.vns#branch
+ v.xrp4.vns#branch v.xrp5.vns#branch v.xrp6.vns#branch
run
let im = abs(@r.xdut.xtrim.xr0.rbody[i])
let n = length(im) - 1
let tr1 = v(tr1n)[0]
let tp2 = v(tp2n)[0]
let tr2 = v(tr2n)[0]
let ttail = v(ttn)[0]
let tb1 = tp2 - 1u
* Expected running value: I_m averaged over the 10 us before the first pulse.
let iexp = -1
meas tran iexp avg im from=90u to=100u
let imend = im[n]
let im_ua = imend * 1e6
echo "im_ua = $&im_ua"
if imend > 5e-6
  if iexp > 5e-6
    let err = abs(im / iexp - 1)
    * The last time I_m is outside 1% of the expected value before the next pulse, and at the end.
    let ts1 = -1
    let ts2 = -1
    let e1 = 1
    meas tran ts1 when err=0.01 cross=last from=100u to=$&tb1
    meas tran ts2 when err=0.01 cross=last from=$&tp2
    meas tran e1 find err at=$&tb1
    let e2 = err[n]
    * A settling time counts only where I_m is back within 1% before the next pulse (or the end).
    if ts1 > 0
      if e1 < 0.01
        let settle1_us = (ts1 - tr1) * 1e6
        echo "settle_us = $&settle1_us"
      end
    end
    if ts2 > 0
      if e2 < 0.01
        let settle2_us = (ts2 - tr2) * 1e6
        echo "settle_us = $&settle2_us"
      end
    end
  end
  * Taps ready after the 20 us pulse (R24); readypdK_us: each tap's own.
  let tready = tr2
  let unread = 0
  set us = "_us"
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12
    let icol = abs(i(v.xload{$k}.vns))
    let icf = icol[n]
    let ecol = abs(icol / icf - 1)
    let ica = 1
    let ebef = 1
    let eaft = 1
    let tk = -1
    meas tran ica max ecol from=$&ttail
    meas tran ebef find ecol at=$&tp2
    meas tran eaft max ecol from=$&tr2
    if eaft < 0.01
      let tk = tr2
    else
      meas tran tk when ecol=0.01 cross=last from=$&tr2
    end
    if ica < 0.001 and ebef < 0.01 and icf > 0.5 * imend / 2^$k and tk >= tr2
      let readyk_us = (tk - tr2) * 1e6
      echo readypd$k$us = $&readyk_us
      if tk > tready
        let tready = tk
      end
    else
      let unread = unread + 1
    end
  end
  if unread = 0
    let taps_ready_pd_us = (tready - tr2) * 1e6
    echo "taps_ready_pd_us = $&taps_ready_pd_us"
  end
  * --- Remote groups ready after the 20 us pulse (issue 16; design-review R35): the measure above on
  * every remote column, i(v.xrsK.vns) (ISk) and i(v.xrpK.vns) (IPk), each group a receiver and a
  * thousand columns (benches/fixture.sp, loads.sp), its PD input the bench's PD: remote_ready_pd_us,
  * and each group's own rreadypdsK_us, rreadypdpK_us. A printed figure (no row).
  let rready = tr2
  let runread = 0
  set g = s
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12
    let icol = abs(v.xr{$g}{$k}.vns#branch)
    let icf = icol[n]
    let ecol = abs(icol / icf - 1)
    let ica = 1
    let ebef = 1
    let eaft = 1
    let tk = -1
    meas tran ica max ecol from=$&ttail
    meas tran ebef find ecol at=$&tp2
    meas tran eaft max ecol from=$&tr2
    if eaft < 0.01
      let tk = tr2
    else
      meas tran tk when ecol=0.01 cross=last from=$&tr2
    end
    if ica < 0.001 and ebef < 0.01 and icf > 0.5 * imend / 2^$k and tk >= tr2
      let readyk_us = (tk - tr2) * 1e6
      echo rreadypd$g$k$us = $&readyk_us
      if tk > rready
        let rready = tk
      end
    else
      let runread = runread + 1
    end
  end
  set g = p
  foreach k 1 2 3 4 5 6
    let icol = abs(v.xr{$g}{$k}.vns#branch)
    let icf = icol[n]
    let ecol = abs(icol / icf - 1)
    let ica = 1
    let ebef = 1
    let eaft = 1
    let tk = -1
    meas tran ica max ecol from=$&ttail
    meas tran ebef find ecol at=$&tp2
    meas tran eaft max ecol from=$&tr2
    if eaft < 0.01
      let tk = tr2
    else
      meas tran tk when ecol=0.01 cross=last from=$&tr2
    end
    if ica < 0.001 and ebef < 0.01 and icf > 0.5 * imend / 2^$k and tk >= tr2
      let readyk_us = (tk - tr2) * 1e6
      echo rreadypd$g$k$us = $&readyk_us
      if tk > rready
        let rready = tk
      end
    else
      let runread = runread + 1
    end
  end
  if runread = 0
    let remote_ready_pd_us = (rready - tr2) * 1e6
    echo "remote_ready_pd_us = $&remote_ready_pd_us"
  end
end
.endc
.end

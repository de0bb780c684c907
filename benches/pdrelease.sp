* Gwadder power-down release: from a running state, PD pulses of 1 us and of 20 us; after each
* release the master must come back within 1% of its expected running value in 50 us (row pd_settle).
* The expected value is I_m just before the first pulse (design-review R5: not the run's own end, so a
* master that never restarts prints nothing). Nothing is printed unless I_m >= 5 uA at the end.
.include fixture.sp

.param tramp=10u
* Running before the pulses; the first pulse at 100 us, the second at 200 us.
.param tp1=100u
.param tp2=200u
.param tstop=300u
.param pdlevel={vdd}
* hold=1 keeps PD high from the first pulse on, never released (design-review R5: nothing may be printed).
.param hold=0

vvdd vdd 0 pwl(0 0 {tramp} {vdd})
vpulse pdp 0 pwl(0 0 {tp1} 0 {tp1+1n} {pdlevel} {tp1+1u} {pdlevel} {tp1+1u+1n} 0
+ {tp2} 0 {tp2+1n} {pdlevel} {tp2+20u} {pdlevel} {tp2+20u+1n} 0)
bpd pd 0 v = max(v(pdp), {hold * pdlevel} * u(time - {tp1}))
.include hold.sp
* The release times, as nodes for the control block.
vr1 tr1n 0 {tp1+1u}
vr2 tr2n 0 {tp2+20u}

.tran 20n {tstop}

.control
save vdd pd tr1n tr2n @r.xdut.xtrim.xr0.rbody[i]
run
let im = abs(@r.xdut.xtrim.xr0.rbody[i])
let n = length(im) - 1
let tr1 = v(tr1n)[0]
let tr2 = v(tr2n)[0]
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
    meas tran ts1 when err=0.01 cross=last from=100u to=199u
    meas tran ts2 when err=0.01 cross=last from=200u to=300u
    meas tran e1 find err at=199u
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
end
.endc
.end

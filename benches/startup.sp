* Gwadder start-up: the supply ramps 0 -> vdd over tramp; the master must settle within 1% in 50 us
* of the supply reaching 1.62 V, and never lock at zero (rows start_settle, start_nonzero).
* t0 = tramp*min(1, 1.62/vdd) is taken from the deck's own parameters (design-review R8): at ss the
* supply ends at exactly 1.62 V, where a 'when v(vdd)=1.62' measure may never fire.
* Also prints the 0.1% settling of taps 3 and 9 (design-review R6), from the same t0.
.include fixture.sp

.param tramp=10u
.param t0={tramp*min(1, 1.62/vdd)}
.param tstop={tramp + 200u}

vvdd vdd 0 pwl(0 0 {tramp} {vdd})
vpd pd 0 0
.include hold.sp
* t0 as a node, so the control block can read it.
vt0 t0n 0 {t0}

.tran 20n {tstop}

.control
save vdd t0n @r.xdut.xtrim.xr0.rbody[i] @m.xdut.xout3.xmo.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xout9.xmo.msky130_fd_pr__pfet_01v8_lvt[id]
run
let t0 = v(t0n)[0]
let im = abs(@r.xdut.xtrim.xr0.rbody[i])
let i3 = abs(@m.xdut.xout3.xmo.msky130_fd_pr__pfet_01v8_lvt[id])
let i9 = abs(@m.xdut.xout9.xmo.msky130_fd_pr__pfet_01v8_lvt[id])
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
end
.endc
.end

* Gwadder taps: DC operating points of the whole generator, every VBPk loaded by its next stage.
* The code is the one the trim search reaches at this corner (benches/dcsearch.inc; second review,
* case 2), so accuracy and headroom are judged at the calibrated current. Prints, for k = 1..12,
* errk_pct = I_k / (I_m / 2^k) - 1 with I_k the drain current of tap k's output device and I_m the trim
* resistor's current; worst_err_pct (row tap_ratio), err12_pct (row tap12_sigma under mismatch);
* nerrk_pct, the same for the current that tap k's next stage receives (a 1:1 copy of the tap's output
* device, drain at VDD/2, benches/loads.sp), and nextstage_worst_pct, its worst (row tap_nextstage,
* design-review R12, R14); headroom_mv (worst Vds - max(Vdsat, 4 U_T) of the signal path, R2, R14:
* benches/headroom.inc), im_ua and code.
* Output devices by tap (top/gwadder.spice): pfet_01v8_lvt on taps 1-6, pfet_01v8 on taps 7-12.
* The kick-start is capacitive and does nothing at DC: VN and VR get a .nodeset near the running point,
* and nothing is printed unless I_m >= 5 uA (design-review R3).
.include fixture.sp

.include dcdrive.sp

* U_T at the run's temperature, for the headroom's weak-inversion limit 4 U_T (benches/headroom.inc).
but ut 0 v = (temper + 273.15) * 8.617333e-5
rut ut 0 1meg

.control
.include dcsearch.inc
let im = abs(@r.xdut.xtrim.xr0.rbody[i])
let im_ua = im * 1e6
echo "im_ua = $&im_ua"
if im > 5e-6
  echo "code = $code"
  let worst = 0
  let nworst = 0
  set pct = "_pct"
  foreach tap 1 2 3 4 5 6 7 8 9 10 11 12
    set mo = pfet_01v8_lvt
    if $tap > 6
      set mo = pfet_01v8
    end
    let ik = abs(@m.xdut.xout{$tap}.xmo.msky130_fd_pr__{$mo}[id])
    let ink = abs(i(v.xload{$tap}.vns))
    let ideal = im / 2^$tap
    let err = 100 * (ik / ideal - 1)
    let nerr = 100 * (ink / ideal - 1)
    echo err$tap$pct = $&err
    echo nerr$tap$pct = $&nerr
    if abs(err) > worst
      let worst = abs(err)
    end
    if abs(nerr) > nworst
      let nworst = abs(nerr)
    end
  end
  echo "worst_err_pct = $&worst"
  echo "nextstage_worst_pct = $&nworst"
  .include headroom.inc
  echo "headroom_mv = $&headroom_mv"
end
.endc
.end

* Gwadder remote groups in power-down (issue 16; design-review R35): the whole generator running at the
* reset code (benches/hold.sp: a PD share does not depend on the code), every current output into its
* remote group (a receiver and a thousand columns, benches/fixture.sp and loads.sp), from the running
* operating point (DC, nodesets on the master's running branch as benches/dcdrive.sp); PD rises at
* tpd and stays high. For every remote column (i(v.xrsK.vns), k = 1..12, i(v.xrpK.vns), k = 1..6):
*   rxpdK_pct, rxpdpK_pct  its current tpd + 100 us, as a share of its running current (at t = 0)
*   remote_pd_pct          the largest share (row remote_pd: every remote column off, at most 0.1%)
* The receivers pull their lines to their rails in PD (cells/rx_sink.spice XPU, rx_src.spice XPD); a
* group whose pull-up is missing floats, and its columns decay as C n U_T / t. A column counts only where
* it ran (at least half of I_m / 2^k at t = 0) and its figure was measured; otherwise nothing is
* printed for remote_pd_pct. Nothing is printed unless I_m >= 5 uA at t = 0. A short run: 110 us
* after one operating point (the PD figure needs no start-up; benches/pdrelease.sp runs 8 ms).
.include fixture.sp

.param tpd=5u
.param tstop={tpd + 110u}
vvdd vdd 0 {vdd}
vpd pd 0 pwl(0 0 {tpd} 0 {tpd + 1n} {vdd})
.include hold.sp
.param vn_start=0.45
.param vr_start=0.09
.nodeset v(vn)={vn_start} v(vr)={vr_start}
vtm tmn 0 {tpd + 100u}

.option method=gear
.tran 20n {tstop} 0 1u

.control
save tmn @r.xdut.xtrim.xr0.rbody[i]
+ v.xrs1.vns#branch v.xrs2.vns#branch v.xrs3.vns#branch v.xrs4.vns#branch v.xrs5.vns#branch
+ v.xrs6.vns#branch v.xrs7.vns#branch v.xrs8.vns#branch v.xrs9.vns#branch v.xrs10.vns#branch
+ v.xrs11.vns#branch v.xrs12.vns#branch v.xrp1.vns#branch v.xrp2.vns#branch v.xrp3.vns#branch
+ v.xrp4.vns#branch v.xrp5.vns#branch v.xrp6.vns#branch
run
let tm = v(tmn)[0]
let im = abs(@r.xdut.xtrim.xr0.rbody[i])
let im0 = im[0]
let im_ua = im0 * 1e6
echo "im_ua = $&im_ua"
if im0 > 5e-6
  let worst = 0
  let unread = 0
  set pct = "_pct"
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12
    let icol = abs(v.xrs{$k}.vns#branch)
    let i0 = icol[0]
    let ipd = -1
    meas tran ipd find icol at=$&tm
    if i0 > 0.5 * im0 / 2^$k and ipd >= 0
      let share = 100 * ipd / i0
      echo rxpd$k$pct = $&share
      if share > worst
        let worst = share
      end
    else
      let unread = unread + 1
    end
  end
  foreach k 1 2 3 4 5 6
    let icol = abs(v.xrp{$k}.vns#branch)
    let i0 = icol[0]
    let ipd = -1
    meas tran ipd find icol at=$&tm
    if i0 > 0.5 * im0 / 2^$k and ipd >= 0
      let share = 100 * ipd / i0
      echo rxpdp$k$pct = $&share
      if share > worst
        let worst = share
      end
    else
      let unread = unread + 1
    end
  end
  if unread = 0
    echo "remote_pd_pct = $&worst"
  end
end
.endc
.end

* Gwadder taps: DC operating points of the whole generator, every VBPk carrying the product load.
* The code is the one the trim search reaches at this corner (benches/dcsearch.inc; second review,
* case 2), so accuracy and headroom are judged at the calibrated current. Prints, for k = 1..12,
* errk_pct = I_k / (I_m / 2^k) - 1 with I_k what tap k's reader carries (benches/readers.sp: a nominal
* column unit at the output device's own V_SG and V_SD, so at nominal the output device's current
* over kout; under mismatch it also carries the output device's own V_T draw, as every column does)
* and I_m the trim resistor's current; worst_err_pct (row tap_ratio),
* err12_pct (row tap12_sigma under mismatch); nerrk_pct, the same for the current that tap k's
* measured column receives (a column reference device of benches/loads.sp, drain at vcol = VDD/2, one
* of ncol on the line), and nextstage_worst_pct, its worst (row tap_nextstage, design-review R12, R14);
* headroom_mv (worst Vds - max(Vdsat, 4 U_T) of the signal path, R2, R14: benches/headroom.inc), im_ua
* and code; colcggK, the measured column's gate capacitance (fF, BSIM cgg at its operating point);
* boostleakK_pct and boost_leak_pct, the boost's off-state current into readout node Tk against I_k
* (cells/boost.spice; row boost_leak).
* Then, at the same code (design-review R26; nominal runs only, not mismatch samples):
*   railk_pct_per_mv   the measured column's change per mV of column rail below the IP's VDD: an
*                      operating point at dvcol + 1 mV against the one above (dvcol = 0 by default);
*                      rail_worst_pct_per_mv, the largest magnitude over the taps, with its sign
*   complok_pct,       the measured column's error against I_m / 2^k with every column's drain at
*   comphik_pct        vcol_lo (0.6 V) and at vcol_hi (VDD - 0.5 V), the datasheet's drain range (at
*                      0.4 V tap 6 read 5.22% at ff, at 0.5 V 4.97%); compliance_worst_pct, the worst
*                      magnitude over both ends and every tap (row tap_compliance: the drain range
*                      over which every column holds +-5%); vcol_lo_v and vcol_hi_v, the two ends
* Output devices by tap (top/gwadder.spice): pfet_01v8_lvt on taps 1-6, pfet_01v8 on taps 7-12.
* The kick-start is capacitive and does nothing at DC: VN and VR get a .nodeset near the running point,
* and nothing is printed unless I_m >= 5 uA (design-review R3); an operating point of the rail or drain
* figures whose master does not run leaves that figure unprinted.
.include fixture.sp

.include dcdrive.sp
.include readers.sp
.include twins.sp

* A mismatch sample (MC_MM_SWITCH = 1 in signoff's header) skips the rail and compliance operating
* points: no row reads them from samples (tap12_sigma reads err12_pct), and they are three of the
* run's eleven operating points.
.csparam mcsw={MC_MM_SWITCH}

.param vcol_lo=0.6
.param vcol_hi={vdd - 0.5}
.csparam vcol_lo={vcol_lo}
.csparam vcol_hi={vcol_hi}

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
    let ik = abs(i(v.xrd{$tap}.vm))
    let ink = abs(i(v.xload{$tap}.vns))
    let ideal = im / 2^$tap
    let err = 100 * (ik / ideal - 1)
    let nerr = 100 * (ink / ideal - 1)
    echo err$tap$pct = $&err
    echo nerr$tap$pct = $&nerr
    * The measured column's gate capacitance at its operating point (BSIM cgg, for the datasheet's
    * product load: a line carries ncol of these, its own cline and the cell's bypass).
    let cgg = abs(@m.xload{$tap}.xmc.xm.msky130_fd_pr__{$mo}[cgg]) * 1e15
    echo colcgg$tap = $&cgg
    if abs(err) > worst
      let worst = abs(err)
    end
    if abs(nerr) > nworst
      let nworst = abs(nerr)
    end
  end
  echo "worst_err_pct = $&worst"
  echo "nextstage_worst_pct = $&nworst"
  * The boost's off state (cells/boost.spice; design-review R36): at this operating point its window is
  * over, and what it still passes into readout node Tk is the leak of its two switches on Tk, XSDk (the
  * diode's) and XSNk (the source's): each one's channel current and its drain junction's (the
  * terminal on Tk), and on taps 8-12 the junctions of the charge dummy XCk (both terminals on Tk),
  * each counted by magnitude, so that none hides another. boostleakK_pct against I_m / 2^k;
  * boost_leak_pct, the worst (row boost_leak).
  let bworst = -1
  set bpct = "_pct"
  foreach tap 7 8 9 10 11 12
    let bld = abs(@m.xdut.xboost.xsd{$tap}.msky130_fd_pr__nfet_01v8[id])
    let bldj = abs(@m.xdut.xboost.xsd{$tap}.msky130_fd_pr__nfet_01v8[ibd])
    let bls = abs(@m.xdut.xboost.xsn{$tap}.msky130_fd_pr__nfet_01v8[id])
    let blsj = abs(@m.xdut.xboost.xsn{$tap}.msky130_fd_pr__nfet_01v8[ibd])
    let blc = 0
    if $tap > 7
      let blc = abs(@m.xdut.xboost.xc{$tap}.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xdut.xboost.xc{$tap}.msky130_fd_pr__nfet_01v8[ibs])
    end
    let bl = 100 * (bld + bldj + bls + blsj + blc) / (im / 2^$tap)
    echo boostleak$tap$bpct = $&bl
    if bl > bworst
      let bworst = bl
    end
  end
  echo "boost_leak_pct = $&bworst"
  .include headroom.inc
  echo "headroom_mv = $&headroom_mv"
  * This operating point's plot, for its column currents after the next ones. Each op makes a new
  * plot: what crosses operating points is kept in variables ($dv0, $g0, $vhi, $cworst ...).
  set opplot = $curplot
  let vhi = v(vdd)
  set vhi = "$&vhi"
  let g0 = @ecold[gain]
  set g0 = "$&g0"
  let dv0 = @vddl[dc]
  set dv0 = "$&dv0"

  if mcsw = 0
  * Rail sensitivity: the column rail 1 mV further below VDD.
  let dv1 = $dv0 + 1m
  alter vddl dc = $&dv1
  op
  let im1 = abs(@r.xdut.xtrim.xr0.rbody[i])
  if im1 > 5e-6
    set rpct = "_pct_per_mv"
    let rworst = 0
    foreach tap 1 2 3 4 5 6 7 8 9 10 11 12
      let i0 = abs({$opplot}.v.xload{$tap}.vns#branch)
      let rail = 100 * (abs(i(v.xload{$tap}.vns)) / i0 - 1)
      echo rail$tap$rpct = $&rail
      if abs(rail) > abs(rworst)
        let rworst = rail
      end
    end
    echo "rail_worst_pct_per_mv = $&rworst"
  end
  alter vddl dc = $dv0

  * Compliance: every column's drain at vcol_lo, then at vcol_hi (ecold's gain, benches/fixture.sp).
  echo "vcol_lo_v = $&vcol_lo"
  echo "vcol_hi_v = $&vcol_hi"
  set cworst = 0
  set cunread = 0
  foreach end 0 1
    set ename = lo
    let vc = vcol_lo
    if $end > 0
      set ename = hi
      let vc = vcol_hi
    end
    let g = vc / $vhi
    alter ecold gain = $&g
    op
    let imc = abs(@r.xdut.xtrim.xr0.rbody[i])
    if imc > 5e-6
      set cpct = "_pct"
      foreach tap 1 2 3 4 5 6 7 8 9 10 11 12
        let ideal = imc / 2^$tap
        let cerr = 100 * (abs(i(v.xload{$tap}.vns)) / ideal - 1)
        echo comp$ename$tap$cpct = $&cerr
        let cw = max(abs(cerr), $cworst)
        set cworst = "$&cw"
      end
    else
      let cu = $cunread + 1
      set cunread = "$&cu"
    end
  end
  alter ecold gain = $g0
  if $cunread = 0
    echo "compliance_worst_pct = $cworst"
  end
  end
end
.endc
.end

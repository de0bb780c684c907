* Gwadder supply rejection of the column copies (design-review R22): the whole top at the calibrated
* code (benches/dcsearch.inc, as the taps and noise benches), every VBPk carrying the product load
* (benches/loads.sp: ncol columns, the measured one through VNS, the line's cline to VDDL and cline_vss
* of it to VSS). An AC analysis with a unit stimulus on the IP's supply VDD, which the column rail VDDL
* follows through its controlled source (benches/fixture.sp: one rail in use), and on every logic
* input held high (RST and the code bits that are 1: the logic runs from the same VDD). The columns'
* drains follow the whole supply here: ecold's gain is 1 and vcold takes VDD - vcol off, so the drains
* sit at vcol at DC as in every bench, and a column's V_SD and its drain junction's voltage stay fixed:
* i(v.xloadK.vns) is the channel current that the bias line VBPk sets, not the column's own output
* conductance or drain capacitance (with half the stimulus on the drain, the first cut's tap 12
* column, a W 100 drain junction, passed 12 nA at 100 kHz through 0.5 V across ~40 fF, five times the
* tap current: the column's own matter). VREF carries none.
* Prints, for k = 1..12, psrk_pct_per_v = max over 10 Hz-100 kHz of |d I_col,k / d VDD| / I_col,k in %/V,
* I_col,k the measured column's DC current (i(v.xloadK.vns)); psrk_10hz_pct_per_v at 10 Hz; the worst
* over all taps, psr_worst_pct_per_v; im_ua and code. Printed figures, no row. Nothing is printed
* unless I_m >= 5 uA (design-review R3).
.include fixture.sp

.include dcdrive.sp

.csparam psr_vdd={vdd}
.csparam psr_vcol={vcol}

.control
* The columns' drains follow the whole supply, at vcol at DC (before the search's operating points).
alter ecold gain = 1
let vdrop = psr_vdd - psr_vcol
alter vcold dc = $&vdrop
.include dcsearch.inc
let im = abs(@r.xdut.xtrim.xr0.rbody[i])
let im_ua = im * 1e6
echo "im_ua = $&im_ua"
if im > 5e-6
  echo "code = $code"
* The DC currents of the column copies are read from this operating point's plot after the AC run.
  set opplot = $curplot
* The stimulus: VDD carries 1 V, and with it VDDL and the columns' drains; every input held at
* VDD too; VREF none.
  alter @vvdd[acmag] = 1
  alter @vref[acmag] = 0
  foreach src vrst vb4 vb3 vb2 vb1 vb0
    let vdc = @{$src}[dc]
    if vdc > 0.5
      alter @{$src}[acmag] = 1
    end
  end
  ac dec 20 10 100k
  let worst = 0
  set pct = "_pct_per_v"
  set pct10 = "_10hz_pct_per_v"
  foreach tap 1 2 3 4 5 6 7 8 9 10 11 12
    let icol = abs({$opplot}.v.xload{$tap}.vns#branch)
    let rej = 100 * mag(i(v.xload{$tap}.vns)) / icol
    let rmax = vecmax(rej)
    let r10 = rej[0]
    echo psr$tap$pct = $&rmax
    echo psr$tap$pct10 = $&r10
    if rmax > worst
      let worst = rmax
    end
  end
  echo "psr_worst_pct_per_v = $&worst"
end
.endc
.end

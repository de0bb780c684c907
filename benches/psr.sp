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
* Remote groups (issue 16; row remote_psrr; design-review R35): every current output into its receiver
* and a thousand columns (benches/fixture.sp), each remote column's drain at vcol from its own group's
* rail (fixture's gds, ods, gdp, odp), three more AC runs from the same operating point, each with one
* stimulus alone: the IP's VDD (and its logic inputs) with the groups' rails quiet (vddr carries -1 V
* against erem's copy of VDD); the groups' own rail VDDR (the sinks' columns' rail, the source
* receivers' supply); the sources' groups' own ground VSSR. For each run, the largest |d I_col / d V| /
* I_col over 10 Hz-100 kHz of every remote column (i(v.xrsK.vns), k = 1..12; i(v.xrpK.vns), k = 1..6):
* rpsr_vdd_pct_per_v, rpsr_vddr_pct_per_v, rpsr_vssr_pct_per_v, with the output that sets it
* (rpsr_vdd_out: k for ISk, 100 + k for IPk), and remote_psrr_pct_per_v, the largest of the three.
.include fixture.sp

.include dcdrive.sp

.csparam psr_vdd={vdd}
.csparam psr_vcol={vcol}

.control
* The columns' drains follow the whole supply, at vcol at DC (before the search's operating points).
alter ecold gain = 1
let vdrop = psr_vdd - psr_vcol
alter vcold dc = $&vdrop
* The remote columns' drains at vcol from their own group's rail (benches/fixture.sp).
alter vgds dc = 1
let vodr = psr_vcol - psr_vdd
alter vods dc = $&vodr
alter vgdp dc = 0
let vodp = psr_vcol
alter vodp dc = $&vodp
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
  * --- Remote groups (issue 16): one stimulus at a time ---
  set rall = 0
  set sfxo = "_out"
  foreach r 1 2 3
    set run = vdd
    if $r = 2
      set run = vddr
    end
    if $r = 3
      set run = vssr
    end
    alter @vvdd[acmag] = 0
    alter @vddr[acmag] = 0
    alter @vddr[acphase] = 0
    alter @vssr[acmag] = 0
    foreach src vrst vb4 vb3 vb2 vb1 vb0
      alter @{$src}[acmag] = 0
    end
    if $r = 1
      alter @vvdd[acmag] = 1
      foreach src vrst vb4 vb3 vb2 vb1 vb0
        let vdc = @{$src}[dc]
        if vdc > 0.5
          alter @{$src}[acmag] = 1
        end
      end
      alter @vddr[acmag] = 1
      alter @vddr[acphase] = 180
    end
    if $r = 2
      alter @vddr[acmag] = 1
    end
    if $r = 3
      alter @vssr[acmag] = 1
    end
    ac dec 20 10 100k
    let rworst = 0
    let rout = 0
    foreach k 1 2 3 4 5 6 7 8 9 10 11 12
      let icol = abs({$opplot}.v.xrs{$k}.vns#branch)
      let rmax = vecmax(100 * mag(i(v.xrs{$k}.vns)) / icol)
      if rmax > rworst
        let rworst = rmax
        let rout = $k
      end
    end
    foreach k 1 2 3 4 5 6
      let icol = abs({$opplot}.v.xrp{$k}.vns#branch)
      let rmax = vecmax(100 * mag(i(v.xrp{$k}.vns)) / icol)
      if rmax > rworst
        let rworst = rmax
        let rout = 100 + $k
      end
    end
    echo rpsr_$run$pct = $&rworst
    echo rpsr_$run$sfxo = $&rout
    let w = max(rworst, $rall)
    set rall = "$&w"
  end
  echo "remote_psrr_pct_per_v = $rall"
end
.endc
.end

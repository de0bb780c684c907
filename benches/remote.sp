* Gwadder remote: every current output into its remote group, the IP's receiver and a thousand columns
* of the group's column device (issue 12; issue 16; design-review R26, R35; architecture.md, In a sensor
* and At a sensor's scale). The whole generator at the code the trim search reaches at this corner
* (benches/dcsearch.inc), DC with nodesets, every VBPk with its product load and every ISk/IPk with its
* remote group (benches/fixture.sp, benches/loads.sp). At each remote-rail offset dv in -50, 0, +50 mV
* (the sinks' group rail VDDR at VDD + dv, the sources' group VSSR at VSS + dv), for each output:
*   isk_m50_pct, isk_0_pct, isk_p50_pct (k = 1..12), ipk_... (k = 1..6)   the remote group's measured
*        column against I_m/2^k at dv = -50, 0, +50 mV (its drain at vcol from its group's rail:
*        benches/fixture.sp vcds, vcdp)
*   remote_worst_pct   the largest magnitude over every output and offset (row remote_worst)
*   is_vout_lo_v, is_vout_hi_v   the span of V(ISk) over the taps and offsets (the sink's compliance
*        as used: from the lowest to the highest receiver input voltage); ip_vout_lo_v, ip_vout_hi_v alike
* Then every current output open (each group's RC altered to 1 TOhm: an unused output):
*   open_shift_pct     the largest change of a tap's reader (benches/readers.sp) or measured column
*                      against the loaded run (the readouts and the taps must not move)
*   open_cs_max_mv     the highest drain of an open sink's copy V(csk): the sinks' cascodes and copies
*                      collapse (an open source's XPO and XPK collapse; its copy and local diode run on)
* Nothing is printed unless I_m >= 5 uA (design-review R3).
.include fixture.sp

.include dcdrive.sp
.include readers.sp

.control
.include dcsearch.inc
let im = abs(@r.xdut.xtrim.xr0.rbody[i])
let im_ua = im * 1e6
echo "im_ua = $&im_ua"
if im > 5e-6
  echo "code = $code"
  * the loaded run at dv = 0 (dcsearch's last operating point), kept for the open test
  set opplot = $curplot
  set worst = 0
  set islo = 9
  set ishi = -9
  set iplo = 9
  set iphi = -9
  set unread = 0
  foreach j 0 1 2
    let dv = 0.05 * ($j - 1)
    set sfx = "_m50_pct"
    if $j = 1
      set sfx = "_0_pct"
    end
    if $j = 2
      set sfx = "_p50_pct"
    end
    alter vddr dc = $&dv
    alter vssr dc = $&dv
    op
    let imr = abs(@r.xdut.xtrim.xr0.rbody[i])
    if imr > 5e-6
      foreach k 1 2 3 4 5 6 7 8 9 10 11 12
        let e = 100 * (abs(i(v.xrs{$k}.vns)) / (imr / 2^$k) - 1)
        echo is$k$sfx = $&e
        let w = max(abs(e), $worst)
        set worst = "$&w"
        let vo = v(is{$k})
        let lo = min(vo, $islo)
        let hi = max(vo, $ishi)
        set islo = "$&lo"
        set ishi = "$&hi"
      end
      foreach k 1 2 3 4 5 6
        let e = 100 * (abs(i(v.xrp{$k}.vns)) / (imr / 2^$k) - 1)
        echo ip$k$sfx = $&e
        let w = max(abs(e), $worst)
        set worst = "$&w"
        let vo = v(ip{$k})
        let lo = min(vo, $iplo)
        let hi = max(vo, $iphi)
        set iplo = "$&lo"
        set iphi = "$&hi"
      end
    else
      let u = $unread + 1
      set unread = "$&u"
    end
  end
  alter vddr dc = 0
  alter vssr dc = 0
  if $unread = 0
    echo "remote_worst_pct = $worst"
    echo "is_vout_lo_v = $islo"
    echo "is_vout_hi_v = $ishi"
    echo "ip_vout_lo_v = $iplo"
    echo "ip_vout_hi_v = $iphi"
  end

  * Every output open: the copies collapse, the readouts and the taps stay.
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12
    alter r.xrs{$k}.rc = 1e12
  end
  foreach k 1 2 3 4 5 6
    alter r.xrp{$k}.rc = 1e12
  end
  op
  let imo = abs(@r.xdut.xtrim.xr0.rbody[i])
  if imo > 5e-6
    set shift = 0
    set csmax = 0
    foreach tap 1 2 3 4 5 6 7 8 9 10 11 12
      let d1 = 100 * abs(abs(i(v.xrd{$tap}.vm)) / abs({$opplot}.v.xrd{$tap}.vm#branch) - 1)
      let d2 = 100 * abs(abs(i(v.xload{$tap}.vns)) / abs({$opplot}.v.xload{$tap}.vns#branch) - 1)
      let sh = max(max(d1, d2), $shift)
      set shift = "$&sh"
      let cm = max(v(xdut.cs{$tap}), $csmax)
      set csmax = "$&cm"
    end
    let csmv = $csmax * 1000
    echo "open_shift_pct = $shift"
    echo "open_cs_max_mv = $&csmv"
  end
end
.endc
.end

* splitter_dc: the octave splitter and twelve output cells at DC, fed by an ideal input current.
* A design aid for cells/splitter.spice and cells/outcell.spice (no row uses it). The splitter's gate
* VG is at VSS as in the top; IN takes an ideal current {iin} from VDD (I_m's copy, 7-12 uA over
* corners and trim codes); every VBPk drives its next stage (benches/loads.sp).
* A run whose operating point fails prints nothing (old plots are destroyed before each op).
* The splitter's units are xsplit.xp1_NN and xsplit.xp2_NN (schematic names; an extracted splitter
* renumbers them, so run this bench with --schematic).
* Prints, at iin (default 10 uA):
*   err1_pct .. err12_pct  I_k / (I_IN / 2^k) - 1, in %, I_k = drain current of tap k's XMO over its
*                          copy ratio kout (benches/loads.sp)
*                          (pfet_01v8_lvt on taps 1-6, pfet_01v8 on taps 7-12)
*   worst_err_pct          the largest |errk_pct|
*   nextstage_worst_pct    the same with the next stage's current (drain at VDD/2), for the datasheet
*   headroom_mv            the worst Vds - Vdsat over the splitter's 128 units, readouts, copies,
*                          cascodes, output devices and the cascode's replica stack
*   vin                    V(IN), what the master's copy MP3 must leave room for
* and again at 7 uA and 12 uA as worst_err_pct_i7, nextstage_worst_pct_i7, headroom_mv_i7, vin_i7,
* err12_pct_i7 (and _i12).
.include ../cells/splitter.spice
.include ../cells/outcell.spice
.include ../cells/outcell_mid.spice
.include ../cells/outcell_low.spice
.include loads.sp

.param iin=10u

vvdd vdd 0 {vdd}
iin vdd inm {iin}
* 0 V source: reads the input current as it is, whatever iin was altered to
vmin inm in 0

xsplit vdd 0 in 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12
+ c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 cr
+ cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cp1 cp2 cp3 cp4 cp5 cp6 splitter
* the current outputs' copies (cs1..cs12, cp1..cp6) left open, as unused outputs: they carry nothing
* the ramp's copy of T3: its drain held at V(T3), as the ramp's cascode holds it
ecr cr 0 t3 0 1
* Output cells as in top/gwadder.spice: outcell on taps 1-3, outcell_mid on 4-6, outcell_low on 7-12;
* PD (the third port) at VSS: running.
xout1 vdd 0 0 t1 c1 vbp1 outcell
xout2 vdd 0 0 t2 c2 vbp2 outcell
xout3 vdd 0 0 t3 c3 vbp3 outcell
xout4 vdd 0 0 t4 c4 vbp4 outcell_mid
xout5 vdd 0 0 t5 c5 vbp5 outcell_mid
xout6 vdd 0 0 t6 c6 vbp6 outcell_mid
xout7 vdd 0 0 t7 c7 vbp7 0 outcell_low
xout8 vdd 0 0 t8 c8 vbp8 0 outcell_low
xout9 vdd 0 0 t9 c9 vbp9 0 outcell_low
xout10 vdd 0 0 t10 c10 vbp10 0 outcell_low
xout11 vdd 0 0 t11 c11 vbp11 0 outcell_low
xout12 vdd 0 0 t12 c12 vbp12 0 outcell_low

* Next stages on a separate supply, drains at VDD/2.
vddl vddl 0 {vdd}
vhalf vhalf 0 {vdd/2}
xload1 vddl 0 vbp1 vhalf nextstage
xload2 vddl 0 vbp2 vhalf nextstage
xload3 vddl 0 vbp3 vhalf nextstage
xload4 vddl 0 vbp4 vhalf nextstage_mid
xload5 vddl 0 vbp5 vhalf nextstage_mid
xload6 vddl 0 vbp6 vhalf nextstage_mid
xload7 vddl 0 vbp7 vhalf nextstage_low
xload8 vddl 0 vbp8 vhalf nextstage_low
xload9 vddl 0 vbp9 vhalf nextstage_low
xload10 vddl 0 vbp10 vhalf nextstage_low
xload11 vddl 0 vbp11 vhalf nextstage_low
xload12 vddl 0 vbp12 vhalf nextstage_low

.control
* Three operating points: the default iin (names without a suffix), then 7 uA and 12 uA (_i7, _i12).
foreach run 0 7 12
  if $run > 0
    alterparam iin = {$run}u
    reset
  end
  destroy all
* vinchk stays 0 (in the const plot) unless this op succeeds; a valid V(IN) is 0.8-1.0 V.
  let vinchk = 0
  op
  let vinchk = v(in)
  if vinchk < 0.3
    echo "splitter_dc: the operating point failed (iin run $run); nothing printed"
    continue
  end
  let iinv = abs(vmin#branch)
  let worst = 0
  let nsworst = 0
  let err12 = 0
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12
    set mo = pfet_01v8_lvt
    let kout = kout_hi
    if $k > 3
      let kout = kout_mid
    end
    if $k > 6
      set mo = pfet_01v8
      let kout = kout_low
    end
    let ideal = iinv / 2^$k
    let ik = abs(@m.xout{$k}.xmo.msky130_fd_pr__{$mo}[id]) / kout
    let ink = abs(i(v.xload{$k}.vns))
    let errk = 100 * (ik / ideal - 1)
    let nsk = 100 * (ink / ideal - 1)
    if abs(errk) > abs(worst)
      let worst = abs(errk)
    end
    if abs(nsk) > abs(nsworst)
      let nsworst = abs(nsk)
    end
    if $run eq 0
      echo "err{$k}_pct = $&errk"
    end
    let err12 = errk
  end
* Headroom: Vds - Vdsat of every device that must stay saturated (diodes included).
  let hr = 10
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12
    set mo = pfet_01v8_lvt
    set mk = nfet_01v8_lvt
    if $k > 6
      set mo = pfet_01v8
      set mk = nfet_01v8
    end
    let h = abs(@m.xsplit.xro{$k}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsplit.xro{$k}.msky130_fd_pr__nfet_01v8[vdsat])
    let hr = min(hr, h)
    set cu = xc{$k}
    if $k > 6
      set cu = xc{$k}_1
    end
    let h = abs(@m.xsplit.{$cu}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsplit.{$cu}.msky130_fd_pr__nfet_01v8[vdsat])
    let hr = min(hr, h)
    let h = abs(@m.xout{$k}.xmk.msky130_fd_pr__{$mk}[vds]) - abs(@m.xout{$k}.xmk.msky130_fd_pr__{$mk}[vdsat])
    let hr = min(hr, h)
    let h = abs(@m.xout{$k}.xmb.msky130_fd_pr__{$mo}[vds]) - abs(@m.xout{$k}.xmb.msky130_fd_pr__{$mo}[vdsat])
    let hr = min(hr, h)
    let h = abs(@m.xout{$k}.xmd.msky130_fd_pr__{$mk}[vds]) - abs(@m.xout{$k}.xmd.msky130_fd_pr__{$mk}[vdsat])
    let hr = min(hr, h)
    let h = abs(@m.xout{$k}.xr2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xout{$k}.xr2.msky130_fd_pr__nfet_01v8[vdsat])
    let hr = min(hr, h)
    let h = abs(@m.xout{$k}.xmo.msky130_fd_pr__{$mo}[vds]) - abs(@m.xout{$k}.xmo.msky130_fd_pr__{$mo}[vdsat])
    let hr = min(hr, h)
  end
  foreach u 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64
    let h = abs(@m.xsplit.xp1_{$u}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsplit.xp1_{$u}.msky130_fd_pr__pfet_01v8[vdsat])
    let hr = min(hr, h)
    let h = abs(@m.xsplit.xp2_{$u}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsplit.xp2_{$u}.msky130_fd_pr__pfet_01v8[vdsat])
    let hr = min(hr, h)
  end
  let hr_mv = 1000 * hr
  let vinv = v(in)
  if $run eq 0
    echo "worst_err_pct = $&worst"
    echo "nextstage_worst_pct = $&nsworst"
    echo "headroom_mv = $&hr_mv"
    echo "vin = $&vinv"
  else
    echo "worst_err_pct_i{$run} = $&worst"
    echo "err12_pct_i{$run} = $&err12"
    echo "nextstage_worst_pct_i{$run} = $&nsworst"
    echo "headroom_mv_i{$run} = $&hr_mv"
    echo "vin_i{$run} = $&vinv"
  end
end
.endc
.end

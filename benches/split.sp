* split: the splitter core alone at DC (row split_ratio of signoff/core.toml), fed by an ideal current.
* IN takes {iin} from VDD (I_m's copy: 7-12 uA over corners and trim codes), VG sits at VSS as in the
* top, VDD (the guard ring's rail) is on the supply. The splitter may be its schematic or its extracted
* layout, whose devices are renumbered (design-review R17): this bench probes only ports and the
* labelled nets J and TT, never a device.
* Tap k's current is read through its port: outside the splitter a matched copy of its readout
* (nfet_01v8 W 30 x L 6, one finger as drawn, gate on Tk) has its drain held at V(Tk) by an E source
* in series with a 0 V ammeter, so it carries the readout's current.
* Prints, at iin (default 10 uA):
*   err1_pct .. err12_pct  I_k / (I_IN / 2^k) - 1, in %
*   worst_err_pct          the largest |errk_pct| (row split_ratio, max 5 %)
*   vin                    V(IN), what the master's copy MP3 must leave room for
*   vsd1_min_mv            level 1's smallest source-drain voltage, V(IN) - V(Tk), k = 1..6, and V(IN) - V(J)
*   vsd2_min_mv            level 2's smallest, V(J) - V(Tk), k = 7..12, and V(J) - V(TT)
* and at 7 uA and 12 uA: worst_err_pct_i7, err12_pct_i7, vin_i7, vsd2_min_mv_i7 (and _i12).
* A run whose operating point fails prints nothing.
.include ../cells/splitter.spice

.param iin=10u

vvdd vdd 0 {vdd}
iin vdd inm {iin}
* 0 V source: reads the input current as it is, whatever iin was altered to
vmin inm in 0

xsplit vdd 0 in 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 splitter

* Readout copies: drain held at V(Tk), current read by vak.
e1 d1 0 t1 0 1
va1 d1 da1 0
xc1 da1 t1 0 0 sky130_fd_pr__nfet_01v8 w=30 l=6 as=9 ad=9 ps=60.6 pd=60.6
e2 d2 0 t2 0 1
va2 d2 da2 0
xc2 da2 t2 0 0 sky130_fd_pr__nfet_01v8 w=30 l=6 as=9 ad=9 ps=60.6 pd=60.6
e3 d3 0 t3 0 1
va3 d3 da3 0
xc3 da3 t3 0 0 sky130_fd_pr__nfet_01v8 w=30 l=6 as=9 ad=9 ps=60.6 pd=60.6
e4 d4 0 t4 0 1
va4 d4 da4 0
xc4 da4 t4 0 0 sky130_fd_pr__nfet_01v8 w=30 l=6 as=9 ad=9 ps=60.6 pd=60.6
e5 d5 0 t5 0 1
va5 d5 da5 0
xc5 da5 t5 0 0 sky130_fd_pr__nfet_01v8 w=30 l=6 as=9 ad=9 ps=60.6 pd=60.6
e6 d6 0 t6 0 1
va6 d6 da6 0
xc6 da6 t6 0 0 sky130_fd_pr__nfet_01v8 w=30 l=6 as=9 ad=9 ps=60.6 pd=60.6
e7 d7 0 t7 0 1
va7 d7 da7 0
xc7 da7 t7 0 0 sky130_fd_pr__nfet_01v8 w=30 l=6 as=9 ad=9 ps=60.6 pd=60.6
e8 d8 0 t8 0 1
va8 d8 da8 0
xc8 da8 t8 0 0 sky130_fd_pr__nfet_01v8 w=30 l=6 as=9 ad=9 ps=60.6 pd=60.6
e9 d9 0 t9 0 1
va9 d9 da9 0
xc9 da9 t9 0 0 sky130_fd_pr__nfet_01v8 w=30 l=6 as=9 ad=9 ps=60.6 pd=60.6
e10 d10 0 t10 0 1
va10 d10 da10 0
xc10 da10 t10 0 0 sky130_fd_pr__nfet_01v8 w=30 l=6 as=9 ad=9 ps=60.6 pd=60.6
e11 d11 0 t11 0 1
va11 d11 da11 0
xc11 da11 t11 0 0 sky130_fd_pr__nfet_01v8 w=30 l=6 as=9 ad=9 ps=60.6 pd=60.6
e12 d12 0 t12 0 1
va12 d12 da12 0
xc12 da12 t12 0 0 sky130_fd_pr__nfet_01v8 w=30 l=6 as=9 ad=9 ps=60.6 pd=60.6

.control
foreach run 0 7 12
  if $run > 0
    alterparam iin = {$run}u
    reset
  end
  destroy all
* vinchk stays 0 (in the const plot) unless this op succeeds; a valid V(IN) is 0.6-1.2 V.
  let vinchk = 0
  op
  let vinchk = v(in)
  if vinchk < 0.3
    echo "split: the operating point failed (iin run $run); nothing printed"
    continue
  end
  let iinv = i(vmin)
  let worst = 0
  let err12 = 0
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12
    let ideal = iinv / 2^$k
    let errk = 100 * (i(va{$k}) / ideal - 1)
    if abs(errk) > worst
      let worst = abs(errk)
    end
    if $run eq 0
      echo "err{$k}_pct = $&errk"
    end
    let err12 = errk
  end
  let vj = v(xsplit.j)
  let vsd1 = v(in) - vj
  foreach k 1 2 3 4 5 6
    let vsd1 = min(vsd1, v(in) - v(t{$k}))
  end
  let vsd2 = vj - v(xsplit.tt)
  foreach k 7 8 9 10 11 12
    let vsd2 = min(vsd2, vj - v(t{$k}))
  end
  let vsd1_mv = 1000 * vsd1
  let vsd2_mv = 1000 * vsd2
  let vinv = v(in)
  if $run eq 0
    echo "worst_err_pct = $&worst"
    echo "vin = $&vinv"
    echo "vsd1_min_mv = $&vsd1_mv"
    echo "vsd2_min_mv = $&vsd2_mv"
  else
    echo "worst_err_pct_i{$run} = $&worst"
    echo "err12_pct_i{$run} = $&err12"
    echo "vin_i{$run} = $&vinv"
    echo "vsd2_min_mv_i{$run} = $&vsd2_mv"
  end
end
.endc
.end

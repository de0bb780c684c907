* outcell_copy: the three drawn output cells alone, each driven as in the product (row copy_err of
* signoff/outcell.toml). The cells may be their schematics or their extracted layouts, whose devices are
* renamed (design-review R17): this bench probes only ports and its own devices.
* For each cell, an ideal readout: a diode-connected nfet_01v8 W 30 x L 6 on T fed with I_k from VDD,
* and the readout's copy as a bench device beside it (in the product it lives in the splitter core,
* cells/splitter.spice XCk): nfet_01v8 W 30 x L 6, gate on T, drain on the cell's port C (outcell_low:
* 8 such units, each its own instance, since its output device carries 8 I_k). PD low. OUT is loaded
* by one column reference device of benches/loads.sp (source and bulk on VDD, drain at vcol, VDD/2
* unless a run sets it, through the 0 V ammeter vmK) and the 2 pF line, shielded by VDD
* (design-review R22).
*   outcell      tap 3,  I_3  = 10 uA / 2^3  = 1.25 uA,  column colref_hi  (1:1 with XMO)
*   outcell_mid  tap 6,  I_6  = 10 uA / 2^6  = 156 nA,   column colref_mid (1:1 with XMO)
*   outcell_low  tap 12, I_12 = 10 uA / 2^12 = 2.44 nA,  column colref_low (one of XMO's 8 units)
* Prints, at DC (make outcells-plot sweeps vcol for the datasheet's curve):
*   err3_pct, err6_pct, err12_pct   the column's current against I_k, I_col / I_k - 1, in %
*   worst_err_pct                   the largest |errK_pct| (row copy_err)
*   vsg3, vsg6, vsg12               the line's V_SG, VDD - V(OUT), in V
*   vds3_mv, vds6_mv, vds12_mv      the copy's V_DS against the readout's, V(C) - V(T), in mV
* A run whose operating point fails prints nothing.
.include ../cells/outcell.spice
.include ../cells/outcell_mid.spice
.include ../cells/outcell_low.spice
.include loads.sp

.param i3=1.25u i6=156.25n i12=2.44140625n
.param vcol={vdd/2}

vvdd vdd 0 {vdd}
vpd pd 0 0
* the columns' drain
vcd cd 0 {vcol}

* --- tap 3: outcell ---
iin3 vdd t3 {i3}
xro3 t3 t3 0 0 sky130_fd_pr__nfet_01v8 w=30 l=6 as=8.7 ad=8.7 ps=60.58 pd=60.58
xcp3 c3 t3 0 0 sky130_fd_pr__nfet_01v8 w=30 l=6 as=8.7 ad=8.7 ps=60.58 pd=60.58
xout3 vdd 0 pd t3 c3 vbp3 outcell
xcol3 n3 vbp3 vdd colref_hi
vm3 n3 cd 0
cl3 vbp3 vdd 2p

* --- tap 6: outcell_mid ---
iin6 vdd t6 {i6}
xro6 t6 t6 0 0 sky130_fd_pr__nfet_01v8 w=30 l=6 as=8.7 ad=8.7 ps=60.58 pd=60.58
xcp6 c6 t6 0 0 sky130_fd_pr__nfet_01v8 w=30 l=6 as=8.7 ad=8.7 ps=60.58 pd=60.58
xout6 vdd 0 pd t6 c6 vbp6 outcell_mid
xcol6 n6 vbp6 vdd colref_mid
vm6 n6 cd 0
cl6 vbp6 vdd 2p

* --- tap 12: outcell_low, its copy 8 units ---
iin12 vdd t12 {i12}
xro12 t12 t12 0 0 sky130_fd_pr__nfet_01v8 w=30 l=6 as=8.7 ad=8.7 ps=60.58 pd=60.58
xcp12_1 c12 t12 0 0 sky130_fd_pr__nfet_01v8 w=30 l=6 as=8.7 ad=8.7 ps=60.58 pd=60.58
xcp12_2 c12 t12 0 0 sky130_fd_pr__nfet_01v8 w=30 l=6 as=8.7 ad=8.7 ps=60.58 pd=60.58
xcp12_3 c12 t12 0 0 sky130_fd_pr__nfet_01v8 w=30 l=6 as=8.7 ad=8.7 ps=60.58 pd=60.58
xcp12_4 c12 t12 0 0 sky130_fd_pr__nfet_01v8 w=30 l=6 as=8.7 ad=8.7 ps=60.58 pd=60.58
xcp12_5 c12 t12 0 0 sky130_fd_pr__nfet_01v8 w=30 l=6 as=8.7 ad=8.7 ps=60.58 pd=60.58
xcp12_6 c12 t12 0 0 sky130_fd_pr__nfet_01v8 w=30 l=6 as=8.7 ad=8.7 ps=60.58 pd=60.58
xcp12_7 c12 t12 0 0 sky130_fd_pr__nfet_01v8 w=30 l=6 as=8.7 ad=8.7 ps=60.58 pd=60.58
xcp12_8 c12 t12 0 0 sky130_fd_pr__nfet_01v8 w=30 l=6 as=8.7 ad=8.7 ps=60.58 pd=60.58
xout12 vdd 0 pd t12 c12 vbp12 0 outcell_low
xcol12 n12 vbp12 vdd colref_low
vm12 n12 cd 0
cl12 vbp12 vdd 2p

.control
* okchk stays 0 (in the const plot) unless this op succeeds; a valid V(T3) is 0.3-0.9 V.
let okchk = 0
op
let okchk = v(t3)
if okchk < 0.2
  echo "outcell_copy: the operating point failed; nothing printed"
  quit
end
let e3 = 100 * (i(vm3) / 1.25e-6 - 1)
let e6 = 100 * (i(vm6) / 156.25e-9 - 1)
let e12 = 100 * (i(vm12) / 2.44140625e-9 - 1)
let worst = max(abs(e3), max(abs(e6), abs(e12)))
let vsg3 = v(vdd) - v(vbp3)
let vsg6 = v(vdd) - v(vbp6)
let vsg12 = v(vdd) - v(vbp12)
let vds3 = 1000 * (v(c3) - v(t3))
let vds6 = 1000 * (v(c6) - v(t6))
let vds12 = 1000 * (v(c12) - v(t12))
echo "err3_pct = $&e3"
echo "err6_pct = $&e6"
echo "err12_pct = $&e12"
echo "worst_err_pct = $&worst"
echo "vsg3 = $&vsg3"
echo "vsg6 = $&vsg6"
echo "vsg12 = $&vsg12"
echo "vds3_mv = $&vds3"
echo "vds6_mv = $&vds6"
echo "vds12_mv = $&vds12"
.endc
.end

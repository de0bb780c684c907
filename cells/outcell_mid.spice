* outcell_mid: the output cell of taps 4-6 (625 nA, 312 nA, 156 nA). The circuit of cells/outcell.spice
* (readout copy XMC, cascode XMK with its replica stack at I_k/8, diode XMO, start-up XCL, bypass XCB);
* only the output device and its replica differ. A column copies XMO: pfet_01v8_lvt W 20 x L 20.
* Delbrueck & van Schaik, "Bias Current Generators with Wide Dynamic Range", section 2.2.
*
* Why W 20 x L 20 (design-review R14): a column's copy at VDD/2 errs by (VDD/2 - V_SG) * (gm/ID) /
* (gm/gds). outcell's W 100 x L 20 runs here at gm/ID 15-25 with V_SG down to 0.25 V at ff (70 C),
* +2.7% (tap 5) to +3.5% (tap 6) before the splitter's own +2%. At W/L 1 the device sits in moderate
* inversion (gm/ID 10-16, V_SG 0.35-0.75 V): <= 1.8% at tt, ss, ff. pfet_01v8 (outcell_low) would leave
* tap 4's cascode no room at ss: V_SG ~1.1 V + V(T4) 0.55 V > 1.62 V.
* Headroom (ss, 1.62 V, 0 C): VBP4 = 1.62 - 0.76 V leaves XMK 0.31 V above V(T4) = 0.55 V.
* Bulks: nfets on VSS, pfets on VDD.
.subckt outcell_mid VDD VSS T OUT
* XMC, readout copy: W 30 x L 6, exactly the splitter's readout XROk.
XMC nc T VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=8.7 ad=8.7 ps=60.58 pd=60.58
* XMK, cascode: nfet_01v8_lvt W 40 x L 1, as outcell (weak inversion, V_dsat < 0.1 V).
XMK OUT G nc VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58
* XMO, output device: pfet_01v8_lvt W 20 x L 20 = 400 um^2 (sigma_VT 10.9/20 = 0.55 mV; gm/gds 440-510
* at L 20, tables).
XMO OUT OUT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
* Replica stack at I_k/8: XMB pfet_01v8_lvt W 2.5 x L 20 (1/8 of XMO); XMD, XR2 as outcell.
XMB G OUT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=20 as=0.73 ad=0.73 ps=5.58 pd=5.58
XMD G G S VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
XR2 S S VSS VSS sky130_fd_pr__nfet_01v8 w=3.75 l=6 as=1.09 ad=1.09 ps=8.08 pd=8.08
* XCL, start-up: as outcell (nfet_01v8 W 1 x L 20, gate on T, off in operation).
XCL VDD T G VSS sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
* XCB, bypass of OUT to VDD (design-review R22): MIM, top plate on OUT, bottom plate on VDD; sized as in
* cells/outcell_low.spice.
XCB OUT VDD sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
.ends outcell_mid

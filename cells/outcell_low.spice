* outcell_low: the output cell of taps 7-12 (78 nA down to 2.44 nA). The circuit of cells/outcell.spice
* (readout copy XMC, cascode XMK with its replica stack at I_k/8, diode XMO, bypass XCB) with a
* pfet_01v8 output device, and a replica stack fed from T rather than from OUT (no start-up device).
* A column copies XMO: pfet_01v8 W 100 x L 4.
* Delbrueck & van Schaik, "Bias Current Generators with Wide Dynamic Range", section 2.2.
*
* Why pfet_01v8 W 100 x L 4 (design-review R14): with outcell's lvt device, tap 12's diode sat at
* V_SD = 43 mV (1.5 U_T, triode) at ff, 70 C, and a column copy at VDD/2 read +27%. pfet_01v8 has the
* higher threshold: V_SG 0.57-0.93 V over taps 7-12 and the corners, near VDD/2, every diode many U_T
* into saturation; and at L 4 its gm/gds is 1,300-1,800 (gm/ID tables, gm/ID 18-27), against 300-500
* for the lvt device at L 20: the column's copy errs by (VDD/2 - V_SG) * (gm/ID) / (gm/gds) <= 0.5%.
* (At L 8 and L 20 this kit's pfet_01v8 reads 1-3%; L 3-4 is its best length, checked at 3.5, 3.9,
* 4.1 and 4.5.) W/L 25 for headroom: VBP7 = 1.62 - 1.00 V leaves XMK 0.24 V above V(T7) = 0.47 V at
* ss, 0 C; tap 6 would have 0.17 V, tap 5 0.11 V, so taps 4-6 take outcell_mid.
* Bulks: nfets on VSS, pfets on VDD.
.subckt outcell_low VDD VSS T OUT
* XMC, readout copy: W 30 x L 6, exactly the splitter's readout XROk.
XMC nc T VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=8.7 ad=8.7 ps=60.58 pd=60.58
* XMK, cascode: nfet_01v8 W 40 x L 1 (weak inversion, V_dsat < 0.1 V). Not lvt as in outcell: at
* 2.44 nA and ff, 70 C the lvt replica diode XMD sat at V_GS = 0.13 V ~ 4.3 U_T, at the edge of
* saturation; nfet_01v8's higher threshold puts it ~0.2 V higher. G = V(T) + V_GS(XMK) stays far below
* VDD here (XMB, a pfet_01v8 at V_SG ~ 1 V, keeps > 0.5 V of V_SD).
XMK OUT G nc VSS sky130_fd_pr__nfet_01v8 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58
* XMO, output device: pfet_01v8 W 100 x L 4 = 400 um^2 (sigma_VT 5.86/20 = 0.29 mV).
XMO OUT OUT VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=4 as=29 ad=29 ps=200.58 pd=200.58
* Replica stack at I_k/8, fed from T: XMC2 (the readout at 1/8 of its width, gate on T) sinks I_k/8
* from the pfet diode XMP1, and XMB (XMP1's twin) sources it into XMD (1/8 of XMK) on XR2 (1/8 of the
* readout), so G = V(T) + V_GS(XMK) as in outcell. Why not XMB on OUT as in outcell: with its gate on
* OUT the replica is off while XMO is, G rests at VSS, and a start-up device gated by T (XCL, nfet_01v8
* or nfet_01v8_lvt, up to W 10 x L 1) lifted G only to T - V_th: XMK then passed 1-3% of I_k into the
* 12 pF on OUT, and taps 7-12 took milliseconds to leave VDD (taps 9 and 12 not started 4 ms after the
* supply ramp). Fed from T, G is right as soon as T is, and OUT slews at the full I_k (XMC's).
* XMC2's V_DS (~1 V against the readout's V(T)) moves its current by ~12%: G moves n U_T ln 1.12 = 4 mV,
* which shifts XMC's V_DS, not its current, by that much (0.05% by its output conductance).
* XMC2 nfet_01v8 W 3.75 x L 6; XMP1, XMB pfet_01v8 W 12.5 x L 4 (V_SG 0.5-0.8 V at 0.3-10 nA: XMC2
* and XMB keep > 0.7 V of V_DS); XMD nfet_01v8 W 5 x L 1; XR2 nfet_01v8 W 3.75 x L 6.
XMC2 P T VSS VSS sky130_fd_pr__nfet_01v8 w=3.75 l=6 as=1.09 ad=1.09 ps=8.08 pd=8.08
XMP1 P P VDD VDD sky130_fd_pr__pfet_01v8 w=12.5 l=4 as=3.63 ad=3.63 ps=25.58 pd=25.58
XMB G P VDD VDD sky130_fd_pr__pfet_01v8 w=12.5 l=4 as=3.63 ad=3.63 ps=25.58 pd=25.58
XMD G G S VSS sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
XR2 S S VSS VSS sky130_fd_pr__nfet_01v8 w=3.75 l=6 as=1.09 ad=1.09 ps=8.08 pd=8.08
* XCB, bypass of OUT to VDD (design-review R22): MIM, top plate on OUT, bottom plate on VDD. Sizing rule:
* above the diode's pole (gm/C, ~1 Hz here) V_SG follows VDD by C_vss / (C_vss + C_vdd), and a column's
* copy moves by gm/ID times that. The cell's own capacitance from OUT to VSS (XMK's drain junction and
* overlap) is some tens of fF; 10 pF (4,980 um^2, 2 fF/um^2) keeps the ratio near 0.3%, ~8%/V at gm/ID
* 25 (psr bench: tap 12 at most 7.4%/V over 10 Hz-100 kHz, three corners, line to VDD). A line to VSS
* adds its own C_vss: hence the datasheet's rule that the line is shielded by VDD.
XCB OUT VDD sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
.ends outcell_low

* outcell_low: the output cell of taps 7-12 (78 nA down to 2.44 nA). A cascoded copy of the tap's
* readout into a diode-connected output device XMO, whose gate OUT = VBPk is the bias a column copies.
* Delbrueck & van Schaik, "Bias Current Generators with Wide Dynamic Range", section 2.2 and Figure 2
* (a cascoded copy of the readout into a diode-connected transistor; each bias bypassed to the rail its
* users copy from).
*
* Ratio 8 (design-review R23, R25). A column copies one unit of XMO, pfet_01v8 W 12.5 x L 4; XMO is 8
* of those units and carries 8 I_k from 8 readout units (XMC), so a column receives I_k. A line with a
* thousand columns is charged by 8 I_k and loads the diode with a thousand gates of 50 um^2 (0.09 pF
* each): its time constant C n U_T / (8 I_k) is 1/64 of what a 1:1 cell with the earlier W 100 x L 4
* copy had (tap 12: 10.9 ms -> 0.17 ms). The ratio costs 7 sum(I_7..I_12) = 1.1 uA of supply.
* Units, not a wider device: this kit's pfet_01v8 bins by W, and W 100 x L 4 carries 9% less than
* 8 x W 12.5 x L 4 at the same V_SG (bench run, tt). m with mult gives each unit's mismatch
* (mult scales the kit's sigma; m alone shares one draw).
* Why pfet_01v8 at L 4 (design-review R14): its higher threshold puts every diode many U_T into
* saturation (V_SG 0.6-1.0 V), and at L 4 its gm/gds is 1,400-1,700 (gm/ID tables, gm/ID 20-25), the
* kit's best length; a column at VDD/2 errs by (VDD/2 - V_SG) (gm/ID) / (gm/gds) <= 0.5%.
*
* Replica stack (fed from T, so no state in which the cell rests off: design-review R23): XMC2 (the
* readout at 1/4) sinks I_k/4 from the diode XMP1; XMB, XMP1's twin, sources it into XMD (XMK at about the
* same current density) on XR2 (the readout at 1/4): G = V(T) + V_GS(XMK), so XMC's drain sits at V(T),
* the readout's V_DS.
*
* Slew aid (design-review R23): at power-up and after power-down a line sits at VDD (V_SG = 0) and
* XMC alone would pull a thousand gates down at 8 I_k (tap 12: 4 ms). XS (2 units of XMO, gate on
* OUT) against XN (one readout unit, I_k) compares the line with its final V_SG: while V_SG(OUT) is more
* than n U_T ln 2 (~25 mV) short of it, XS sources less than XN sinks, Y falls and XPD pulls OUT down.
* Inside the dead band Y sits at VDD (XS in triode) and XPD is off with V_SG = -(V_SG of the line):
* in operation the aid carries no current and adds no offset; the last settling is the diode's own.
*
* Power-down (design-review R24): PD high pulls OUT to VDD through XPU (every column firmly off) and
* Y to VDD through XPY (the aid off); T is at VSS with the master off, so XMC and the replicas carry
* nothing.
* Bulks: nfets on VSS, pfets on VDD.
* Layout (layout/outcells.py, one table of sizes): XMO's 8 units as 8 single fingers of W 12.5 in one
* row, sharing their strips, between two dummy fingers on VDD, so every unit sees the same neighbours;
* a unit is drawn as the column's copy is (the kit bins its models by the finger's width: two fingers
* of W 6.25 a unit read -14% at the column). XN two fingers of W 10 (the bin of W 20); every other
* device one finger. AS, AD, PS, PD are the drawn strips' (0.29 um long, W x 0.29 um a strip), per
* unit for XMO.
.subckt outcell_low VDD VSS PD T C OUT AE
* The readout's copy (XMC in the notes above) is drawn in the splitter core beside its readout (design-review
* R29, cells/splitter.spice XCk): its drain arrives on port C, the cascode's source.
* XMK, cascode: nfet_01v8 W 10 x L 1, weak inversion at 8 I_k (20-625 nA), V_dsat < 0.1 V; small, so
* that the replica charges its gate G in tens of us at tap 12; not lvt: at 2.44 nA and ff, 70 C an lvt
* replica diode sat at the edge of saturation.
XMK OUT G C VSS sky130_fd_pr__nfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
* XMO, output device: 8 units of pfet_01v8 W 12.5 x L 4, the column's copy device.
XMO OUT OUT VDD VDD sky130_fd_pr__pfet_01v8 w=12.5 l=4 m=8 mult=8 as=2.266 ad=1.812 ps=15.99 pd=12.79
* Replica stack at I_k/4: XMC2 nfet_01v8 W 7.5 x L 6 (readout/4); XMP1, XMB pfet_01v8 W 2 x L 1 (small
* gates: P settles in microseconds at 0.6 nA; V_SG 0.7-0.9 V leaves XMC2 and XMB > 0.5 V of V_DS);
* XMD nfet_01v8 W 0.5 x L 1 (0.62 times XMK's current density at 8 I_k: V_GS ~10 mV below XMK's, which
* moves XMC's V_DS, not its current, by that much); XR2 nfet_01v8 W 7.5 x L 6 (readout/4).
* Every replica node is charged at I_k/4 or more: fed from T, G is right as soon as T is.
XMC2 P T VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=6 as=2.175 ad=2.175 ps=15.58 pd=15.58
XMP1 P P VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB G P VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMD G G S VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
XR2 S S VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=6 as=2.175 ad=2.175 ps=15.58 pd=15.58
* Slew aid (issue 16, design-review R36): XS, one unit of XMO (gate OUT), sources I_S, the current a
* column takes at the line's V_SG, into Y; from Y the cascode XNK (gate G, the replica's cascode bias:
* W 1.25 x L 1, XMK's current density at I_k) holds node NX at about V(T), the readout's V_DS, so the
* sense devices below it read T as the readout does (without it, XN's drain at Y moved its current by
* ~10%/V, and Y follows VDD: the threshold spread 0.96-1.03 I_k over the corners, docs/failures.md).
* Below NX one of two sense devices (gate T) sinks the threshold current I_N:
*   XN   nfet W 20 x L 6 (two fingers of W 10), 2/3 I_k, in operation (AEB high, switch XSN);
*   XNW  nfet W 29.4 x L 6 (two fingers of W 14.7, the readout's W 15 fingers), 0.98 I_k, during the
*        boost's start-up window (AE high, switch XSW; cells/boost.spice).
* While I_N exceeds I_S, the difference flows in the pfet diode XD on Y and is mirrored 8x by XM into
* node E, where XB2 takes 8 x I_k/4 = 2 I_k and the nfet diode XE the rest, which XPD mirrors onto OUT:
* the pull-down is 140-210 times the missing current (DC bench of the cell at ss / tt / ff; 0.4 uA at
* tap 12 from a line at VDD, ~15 uA for microseconds at tap 7) and falls to zero as the line's current
* reaches the threshold, with no comparator to turn off late (the inverter and fixed 0.4 uA pull-down it
* replaces drove tap 12's line to +58%, and to +340% once T12 came up early: docs/failures.md, issue
* 16). A standing bias keeps the loop's inner poles from collapsing near the threshold: during the
* window XB1 (gate T) adds I_k/4 to XD's current, and XB2 (gate T, 8 units of XB1) takes it back at E,
* so Y and E always carry a current of order I_k and follow the line (without it the aid went on pulling
* for ~20 us past the threshold and took tap 12's line 4% above it, docs/failures.md). The threshold is
* then I_N, as long as XM/XD and XB2/XB1 hold their ratio of 8: each pair is drawn from one finger shape
* (W 0.5 x L 1 pfets, W 5 x L 4 nfets), and a 5% error of either moves the threshold by 1.2% of I_k. XNW
* is set so that the threshold reads 0.985-0.993 I_k at ss / tt / ff (DC bench of the cell, taps 7 and
* 12). The bias keeps Y's pole but not E's from collapsing: near the threshold E carries only the aid's
* own current, and tap 12's line still goes ~5% past the threshold at tt before the diode brings it
* back. In the window the aid takes the line to ~0.99 of its final current and follows T as it rises;
* the diode finishes the last 1% and brings back what the aid overshot, with its own time constant
* (C n U_T / 8 I_k). After the window the threshold is 2/3 I_k (XB1 off with XNW), a
* dead band of n U_T ln 1.5 ~ 15 mV far outside the pair's mismatch (sigma ~2.5% of current), so in
* operation Y sits near VDD (XS in triode), XD and XM carry nothing, and XB2 holds E at VSS, so XPD is
* off with V_GS = 0. XD pfet W 0.5 x L 1, XM 8 units of it (m = 8); XE nfet W 0.5 x L 1, XPD W 8 x L 0.5
* (32x in W/L, half the gate of W 16 x L 1 on E; its gain need not be exact). XB1 nfet W 5 x L 4 (W/L
* 1/4 of the readout's W 30 x L 6), XB2 8 units of it; on T they add 9 x 20 um^2 of gate, one readout
* unit. XSN, XSW nfet W 1 x L 0.5, switches in the sources (V_DS of millivolts at nA). AEB = NOT(AE):
* XAI pfet W 1 x L 0.5, XAN nfet W 0.5 x L 0.5, a logic level.
XS Y OUT VDD VDD sky130_fd_pr__pfet_01v8 w=12.5 l=4 as=3.625 ad=3.625 ps=25.58 pd=25.58
XNK Y G NX VSS sky130_fd_pr__nfet_01v8 w=1.25 l=1 as=0.3625 ad=0.3625 ps=3.08 pd=3.08
XN NX T SN VSS sky130_fd_pr__nfet_01v8 w=20 l=6 as=5.8 ad=2.9 ps=41.16 pd=20.58
XSN SN AEB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNW NX T SW VSS sky130_fd_pr__nfet_01v8 w=29.4 l=6 as=8.526 ad=4.263 ps=59.96 pd=29.98
XB1 NX T SW VSS sky130_fd_pr__nfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XSW SW AE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XAI AEB AE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XAN AEB AE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XD Y Y VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM E Y VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 m=8 mult=8 as=0.0906 ad=0.0725 ps=0.9875 pd=0.79
XB2 E T VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 m=8 mult=8 as=0.906 ad=0.725 ps=6.612 pd=5.29
XE E E VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
XPD OUT E VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
* Power-down: inverter XIP/XIN makes PDB (pfet_01v8 W 1 x L 0.5, nfet W 0.5 x L 0.5: a logic level
* only; not lvt, so it leaks little); XPU (pfet_01v8 W 1 x L 1: OUT to VDD in microseconds, and
* at V_SG = 0 in operation it leaks < 1 pA at ff, 70 C, < 0.01% of 8 I_12) and XPY (Y to VDD, so XD,
* XM and XPD are off; W 0.5 x L 1, a switch on a node of a few tens of fF).
XIP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XIN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XPU OUT PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPY Y PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
* XCB, bypass of OUT to VDD (design-review R22): MIM, top plate (c0) on OUT, bottom plate (met3, c1)
* on VDD. Above the diode's pole V_SG follows VDD by C_vss / (C_vss + C_vdd); 10 pF keeps the cell's
* own tens of fF to VSS near 0.3% of it (psr bench), whatever line the cell drives.
XCB OUT VDD sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
.ends outcell_low

* curout: a sink current output ISk (issue 12; architecture.md, In a sensor; design-review R26). The
* readout's copy XCSk, one W 30 x L 6 unit drawn in the splitter core beside readout Tk (port C, its
* drain), cascoded here by XMK; ISk (OUT) sinks I_k = I_m/2^k from a remote column group's own pfet
* diode on that group's own rail, so the group's columns copy from their own rail and no rail
* difference between the IP and the group enters (in weak inversion 1 mV of rail is ~2.6% on tap 12).
* Schematic only in this issue (not drawn; the copy in the core is drawn).
* Delbrueck & van Schaik, "Bias Current Generators with Wide Dynamic Range", section 2.2 (a cascoded
* copy of the readout M_ro delivers the current itself).
*
* How it works: as cells/outcell.spice without the output device. XCSk has the readout's W and L and its
* gate on T, so it carries the readout's current at any inversion level while its V_DS equals V(T). The
* cascode's gate G = V(T) + V_GS(XMK) comes from a replica stack fed from T (design-review R23: no
* state in which the cell rests off): XMC2 (the readout at 1/16) sinks I_k/16 from the diode XMP1, XMB
* (XMP1's twin) sources it into XMD (XMK at 1/16) on XR2 (the readout at 1/16), so V(C) = V(T). The
* replica is small because its gates load the readout node T, which on tap 12 rises at 2.44 nA at
* power-up (taps_ready; docs/failures.md, issue 12). One size
* at every tap (5 uA down to 2.44 nA): the replica follows the tap's current by itself.
*
* Compliance: OUT from V(T) + V_dsat(XMK) + 4 U_T up to VDD + 50 mV (the remote diode's V_SG below its
* rail; benches/remote.sp runs the rail 50 mV either side of the IP's VDD). Open OUT: XMK and the copy
* collapse (C falls to VSS, no current); T, the readout and every other tap are untouched (a gate only).
* Power-down: PD high pulls G to VSS through XPG (the output off); T is at VSS with the master off.
* Bulks: nfets on VSS, pfets on VDD.
.subckt curout VDD VSS PD T C OUT k=1
* XMK, cascode: nfet_01v8_lvt W 40 x L 1 (W/L 40; outcell's XMK): weak to moderate inversion at every
* tap, V_GS ~0.45 V at 5 uA (gm/ID tables), V_dsat < 0.1 V, so tap 1 sinks from 0.75 V at ss.
* k units (issue 16): taps 7-12 deliver k I_k = 8 I_k from k copy units in the core (cells/splitter.spice
* XCSk_1..8) into a receiver of k column units (cells/rx_sink.spice); XMK is k units, so each carries
* I_k at the replica's current density and V(C) = V(T) still holds.
XMK OUT G C VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 m={k} as=6.96 ad=6.96 ps=49.74 pd=49.74
* Replica stack at I_k/16 (outcell's): XMC2 nfet_01v8 W 1.875 x L 6 (readout/16); XMP1, XMB
* pfet_01v8_lvt W 2.5 x L 8 (V_SG <= 0.7 V at 0.31 uA, ss: XMC2 and XMB keep > 0.3 V); XMD
* nfet_01v8_lvt W 2.5 x L 1 (XMK/16, the same current density, so V_GS(XMD) = V_GS(XMK)); XR2 nfet_01v8
* W 1.875 x L 6 (readout/16).
XMC2 P T VSS VSS sky130_fd_pr__nfet_01v8 w=1.875 l=6 as=0.5437 ad=0.5437 ps=4.33 pd=4.33
XMP1 P P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=8 as=0.725 ad=0.725 ps=5.58 pd=5.58
XMB G P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=8 as=0.725 ad=0.725 ps=5.58 pd=5.58
XMD G G S VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 as=0.725 ad=0.725 ps=5.58 pd=5.58
XR2 S S VSS VSS sky130_fd_pr__nfet_01v8 w=1.875 l=6 as=0.5437 ad=0.5437 ps=4.33 pd=4.33
* Power-down: XPG nfet_01v8 W 0.5 x L 1 pulls G to VSS (a switch on a node of ~0.1 pF; not lvt: off at
* V_DS 0.7 V it leaks 0.75 pA at tt 27 C, 3.1 pA at ff 70 C (a one-device deck, issue 16), 2% of the
* replica's I_k/16 on tap 12, 0.15 nA, and nothing of the copy's current: it moves G alone).
XPG G PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
.ends curout

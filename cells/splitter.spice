* splitter: octave current splitter of unit pfet_01v8 devices with a common gate, and nfet readouts.
* Delbrueck & van Schaik, "Bias Current Generators with Wide Dynamic Range", section 2.2: unit
* transistors only ("we strongly recommend the use of unit transistors"), common gate, one well, and
* diode-connected readouts M_ro; here the division is done by saturated units alone (no triode
* element), in two binary-weighted levels of 64 units.
*
* How it works. Identical saturated pfets that share source, gate and bulk carry equal currents in
* every region of operation, so a group of m of the n units that share a source takes m/n of the
* current entering it, exactly but for the small drain-voltage dependence of a long saturated unit.
*   Level 1: IN feeds 64 units (gate VG, bulk IN): 32 -> T1, 16 -> T2, 8 -> T3, 4 -> T4, 2 -> T5,
*            1 -> T6, and 1 -> J, which carries I_IN/64 on to level 2.
*   Level 2: J feeds 64 units: 32 -> T7, 16 -> T8, 8 -> T9, 4 -> T10, 2 -> T11, 1 -> T12, and 1 ->
*            the termination TT (a dummy readout).
* so tap k receives I_IN/2^k, k = 1..12. J sits n*U_T*ln(64) ~ 0.17 V below IN, which keeps the
* continuation unit saturated (its Vds is the smallest in the cell; its lower Vds makes level 2
* read ~0.8% low at tt, the cell's largest systematic error).
* Why not the R-2R ladder of section 2.2: its series units work in triode, and it divides exactly only
* for a channel law I = S*(F(V_S) - F(V_D)). The kit's BSIM4 pfet_01v8 breaks that law in weak and
* moderate inversion (a unit's triode current at Vds = 20 mV is 1.2-1.5 times I_sat(V_S) - I_sat(V_D)
* between 1 nA and 200 nA), so the kit's ladder drifts about +8% an octave: tap 12 read +159% at tt
* (W 50 x L 5 units, well at IN; +146% with the well at VDD, +61% with 2R legs of two series units).
*
* N-well (every unit's bulk) tied to IN, not VDD: the division needs only a common gate and a common
* bulk, and with the well at IN the level-1 units see no body bias, which lowers V(IN) (more room
* for the master's copy MP3). IN is the highest node of the cell, so every p+ junction stays
* reversed, and supply noise does not couple into the units through the well. The well's junction to
* the substrate is taken from I_IN ahead of the division: a common factor on every tap.
*
* Ports: VDD (no device; kept for the top's wiring and the layout's guard bars), VSS, IN (input
* current from the master's MP3), VG (common gate; VSS in the top), T1..T12 (readout nodes),
* C1..C12 (drains of the output cells' copies of each readout), CR (drain of the ramp's copy of T3),
* CS1..CS12 (drains of the sink outputs' copies, cells/curout.spice), CP1..CP6 (drains of the source
* outputs' copies, cells/cursrc.spice).
.subckt splitter VDD VSS IN VG T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12
+ C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 CR
+ CS1 CS2 CS3 CS4 CS5 CS6 CS7 CS8 CS9 CS10 CS11 CS12 CP1 CP2 CP3 CP4 CP5 CP6
* Unit: W 40 x L 4 = 160 um^2, W/L = 10. Mismatch (architecture.md, splitter 1.8% on tap 12):
* sigma_VT = 5.86/sqrt(160) = 0.46 mV a unit; tap 12 is one unit out of 64 twice: level 2 in weak
* inversion (2.44 nA a unit, n*U_T ~ 47 mV in the kit) ~1.0%, level 1 at 156 nA a unit (gm/ID ~ 18)
* ~0.8%, ~1.3% together. Headroom: 64 units in parallel put V(IN) near 0.99 V at ss, 0 C, 10 uA.
* L = 4 (not longer at this area): a wider W/L keeps the continuation unit further into saturation;
* longer, narrower units read worse on level 2 (-2.5% at W 20 x L 8). Junctions as drawn
* (layout/splitter.py): four fingers of W 10, strips S D S D S, the drains the two inner strips
* (0.28 um wide), so AD = 2 x 0.28 x 10 = 5.6 um^2, half a lone device's, for tap 12's junction
* leakage at ff, 70 C; the sources one inner strip and the two end strips (0.29 um): AS = 8.6 um^2.
* Perimeters as Magic extracts them (gate edges counted): PD = 41.12, PS = 61.72 um.
* XP1: 32 unit(s) from IN to T1
XP1_01 T1 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_02 T1 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_03 T1 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_04 T1 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_05 T1 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_06 T1 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_07 T1 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_08 T1 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_09 T1 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_10 T1 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_11 T1 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_12 T1 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_13 T1 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_14 T1 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_15 T1 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_16 T1 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_17 T1 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_18 T1 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_19 T1 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_20 T1 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_21 T1 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_22 T1 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_23 T1 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_24 T1 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_25 T1 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_26 T1 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_27 T1 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_28 T1 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_29 T1 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_30 T1 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_31 T1 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_32 T1 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
* XP1: 16 unit(s) from IN to T2
XP1_33 T2 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_34 T2 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_35 T2 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_36 T2 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_37 T2 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_38 T2 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_39 T2 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_40 T2 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_41 T2 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_42 T2 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_43 T2 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_44 T2 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_45 T2 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_46 T2 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_47 T2 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_48 T2 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
* XP1: 8 unit(s) from IN to T3
XP1_49 T3 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_50 T3 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_51 T3 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_52 T3 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_53 T3 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_54 T3 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_55 T3 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_56 T3 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
* XP1: 4 unit(s) from IN to T4
XP1_57 T4 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_58 T4 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_59 T4 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_60 T4 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
* XP1: 2 unit(s) from IN to T5
XP1_61 T5 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP1_62 T5 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
* XP1: 1 unit(s) from IN to T6
XP1_63 T6 VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
* XP1: 1 unit from IN to J
XP1_64 J VG IN IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
* XP2: 32 unit(s) from J to T7
XP2_01 T7 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_02 T7 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_03 T7 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_04 T7 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_05 T7 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_06 T7 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_07 T7 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_08 T7 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_09 T7 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_10 T7 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_11 T7 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_12 T7 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_13 T7 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_14 T7 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_15 T7 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_16 T7 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_17 T7 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_18 T7 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_19 T7 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_20 T7 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_21 T7 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_22 T7 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_23 T7 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_24 T7 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_25 T7 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_26 T7 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_27 T7 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_28 T7 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_29 T7 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_30 T7 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_31 T7 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_32 T7 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
* XP2: 16 unit(s) from J to T8
XP2_33 T8 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_34 T8 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_35 T8 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_36 T8 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_37 T8 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_38 T8 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_39 T8 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_40 T8 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_41 T8 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_42 T8 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_43 T8 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_44 T8 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_45 T8 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_46 T8 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_47 T8 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_48 T8 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
* XP2: 8 unit(s) from J to T9
XP2_49 T9 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_50 T9 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_51 T9 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_52 T9 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_53 T9 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_54 T9 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_55 T9 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_56 T9 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
* XP2: 4 unit(s) from J to T10
XP2_57 T10 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_58 T10 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_59 T10 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_60 T10 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
* XP2: 2 unit(s) from J to T11
XP2_61 T11 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
XP2_62 T11 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
* XP2: 1 unit(s) from J to T12
XP2_63 T12 VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
* XP2: 1 unit from J to TT
XP2_64 TT VG J IN sky130_fd_pr__pfet_01v8 w=40 l=4 as=8.6 ad=5.6 ps=61.72 pd=41.12
* Readouts (Delbrueck 2.2, M_ro): diode nfet_01v8, W 30 x L 6 = 180 um^2 (architecture.md,
* Mismatch: readout pair 1.05% on tap 12 in weak inversion, sigma_VT = 3.36/sqrt(180) = 0.25 mV each).
* W/L 5: V_GS 0.61 V at tap 1's 5 uA (tt; gm/ID 17, V_dsat 0.11 V) keeps every tap unit saturated
* (V(IN) - T1 > 0.3 V); L 6 for the copy's Vds error in outcell and for flicker noise. One size at
* every tap: outcell's copy matches it at any current, weak to strong inversion.
* Junctions as drawn (layout/splitter.py, R29), each readout on one diffusion with its copies:
* taps 1-6, TT: four fingers of W 7.5 around two drain strips (0.28 um), AD = 2 x 0.28 x 7.5 = 4.2 um^2,
* PD = 31.12 um; taps 7-12: two fingers of W 15 around one drain strip, AD = 0.28 x 15 = 4.2 um^2,
* PD = 30.56 um; the source strips are shared with the neighbouring units, half each (AS = AD).
XRO1 T1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=31.12 pd=31.12
XRO2 T2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=31.12 pd=31.12
XRO3 T3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=31.12 pd=31.12
XRO4 T4 T4 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=31.12 pd=31.12
XRO5 T5 T5 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=31.12 pd=31.12
XRO6 T6 T6 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=31.12 pd=31.12
XRO7 T7 T7 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XRO8 T8 T8 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XRO9 T9 T9 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XRO10 T10 T10 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XRO11 T11 T11 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XRO12 T12 T12 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
* Termination: a dummy readout, so the last unit's drain sits where tap 12's does.
XROT TT TT VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=31.12 pd=31.12
* Copies of the readouts (design-review R29): the output cells' nfet copies and the ramp's copy live
* here, beside the readout they copy, so that the pair (the largest term of tap 12's mismatch) is drawn
* together; the cascode that holds each copy's drain at V(Tk) stays in its cell (cells/outcell*.spice,
* cells/ramp.spice), which takes the drain as its port C (C3 and CR for tap 3).
* Each copy unit has the readout's W and L (W 30 x L 6) and fingers, so it carries the readout's current
* at any inversion level when its Vds equals V(Tk). Taps 1-6: one unit (outcell, outcell_mid copy 1:1).
* Taps 7-12: eight units in parallel (outcell_low's output device carries 8 I_k, design-review R23:
* the low lines' slew); each unit is its own instance, so each draws its own mismatch.
* XCR: the ramp's copy of T3 (cells/ramp.spice), one unit.
XC1 C1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=31.12 pd=31.12
XC2 C2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=31.12 pd=31.12
XC3 C3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=31.12 pd=31.12
XC4 C4 T4 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=31.12 pd=31.12
XC5 C5 T5 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=31.12 pd=31.12
XC6 C6 T6 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=31.12 pd=31.12
XC7_1 C7 T7 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC7_2 C7 T7 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC7_3 C7 T7 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC7_4 C7 T7 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC7_5 C7 T7 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC7_6 C7 T7 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC7_7 C7 T7 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC7_8 C7 T7 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC8_1 C8 T8 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC8_2 C8 T8 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC8_3 C8 T8 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC8_4 C8 T8 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC8_5 C8 T8 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC8_6 C8 T8 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC8_7 C8 T8 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC8_8 C8 T8 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC9_1 C9 T9 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC9_2 C9 T9 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC9_3 C9 T9 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC9_4 C9 T9 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC9_5 C9 T9 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC9_6 C9 T9 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC9_7 C9 T9 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC9_8 C9 T9 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC10_1 C10 T10 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC10_2 C10 T10 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC10_3 C10 T10 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC10_4 C10 T10 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC10_5 C10 T10 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC10_6 C10 T10 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC10_7 C10 T10 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC10_8 C10 T10 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC11_1 C11 T11 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC11_2 C11 T11 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC11_3 C11 T11 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC11_4 C11 T11 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC11_5 C11 T11 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC11_6 C11 T11 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC11_7 C11 T11 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC11_8 C11 T11 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC12_1 C12 T12 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC12_2 C12 T12 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC12_3 C12 T12 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC12_4 C12 T12 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC12_5 C12 T12 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC12_6 C12 T12 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC12_7 C12 T12 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XC12_8 C12 T12 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCR CR T3 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=31.12 pd=31.12
* Current outputs (issue 12; architecture.md, In a sensor): one more unit of the readout beside each
* readout, in its common-centroid group (layout/splitter.py), so that each output copies its readout
* as the output cells' copies do. XCSk: the sink output ISk's copy (one unit: I_k, cells/curout.spice;
* on taps 7-12 eight units XCSk_1..8: 8 I_k into a receiver of eight column units, cells/rx_sink.spice,
* issue 16);
* XCPk: the source output IPk's copy on taps 1-6 (one unit, into cells/cursrc.spice's local diode).
* Junctions as the neighbouring units' (taps 1-6: four fingers of W 7.5; taps 7-12: two of W 15).
XCS1 CS1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=31.12 pd=31.12
XCS2 CS2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=31.12 pd=31.12
XCS3 CS3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=31.12 pd=31.12
XCS4 CS4 T4 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=31.12 pd=31.12
XCS5 CS5 T5 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=31.12 pd=31.12
XCS6 CS6 T6 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=31.12 pd=31.12
XCS7_1 CS7 T7 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS7_2 CS7 T7 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS7_3 CS7 T7 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS7_4 CS7 T7 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS7_5 CS7 T7 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS7_6 CS7 T7 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS7_7 CS7 T7 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS7_8 CS7 T7 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS8_1 CS8 T8 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS8_2 CS8 T8 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS8_3 CS8 T8 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS8_4 CS8 T8 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS8_5 CS8 T8 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS8_6 CS8 T8 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS8_7 CS8 T8 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS8_8 CS8 T8 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS9_1 CS9 T9 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS9_2 CS9 T9 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS9_3 CS9 T9 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS9_4 CS9 T9 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS9_5 CS9 T9 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS9_6 CS9 T9 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS9_7 CS9 T9 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS9_8 CS9 T9 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS10_1 CS10 T10 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS10_2 CS10 T10 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS10_3 CS10 T10 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS10_4 CS10 T10 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS10_5 CS10 T10 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS10_6 CS10 T10 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS10_7 CS10 T10 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS10_8 CS10 T10 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS11_1 CS11 T11 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS11_2 CS11 T11 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS11_3 CS11 T11 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS11_4 CS11 T11 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS11_5 CS11 T11 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS11_6 CS11 T11 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS11_7 CS11 T11 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS11_8 CS11 T11 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS12_1 CS12 T12 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS12_2 CS12 T12 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS12_3 CS12 T12 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS12_4 CS12 T12 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS12_5 CS12 T12 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS12_6 CS12 T12 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS12_7 CS12 T12 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCS12_8 CS12 T12 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=30.56 pd=30.56
XCP1 CP1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=31.12 pd=31.12
XCP2 CP2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=31.12 pd=31.12
XCP3 CP3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=31.12 pd=31.12
XCP4 CP4 T4 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=31.12 pd=31.12
XCP5 CP5 T5 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=31.12 pd=31.12
XCP6 CP6 T6 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=4.2 ad=4.2 ps=31.12 pd=31.12
.ends splitter

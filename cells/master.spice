* master: the master bias of Gwadder, a bootstrapped weak-inversion current reference
* (Delbrueck and van Schaik, "Bias Current Generators with Wide Dynamic Range", sec. 2.1).
*
* How it works. MN2 (diode, source at VSS) and MN1 (M = 32 unit copies of MN2, source on VR) share
* the gate VN. The pfet mirror MP1 (diode, node VPD) / MP2 forces equal currents into both; in weak
* inversion that needs V_GS(MN2) - V_GS(MN1) = U_T ln(M) across the trim resistor R (port VR, cell
* trim_res), so I_m = U_T ln(M) / R (eq. 1), PTAT and free of V_T. MC1 cascodes MN1; its gate VC is
* the diode MC2 stacked on MN2, so MN1's drain sits at VN like MN2's (equal V_DS, DIBL cancels).
* MP3, gate VPG, copies I_m to IOUT (the splitter's input). The loop comes out once: MP1's diode node
* is VPD, the gates it drives (MP2, MP3, MK1) are VPG; the top joins them, the
* open-loop bench (Han Lei et al., "A simple and effective method to achieve the successful start-up
* of a current reference", sec. 3) holds VPD at V(VPG) and reads the holding current.
* Compensation: C_n at VN (MN1's gate plus the MIM CN) is several times V_R's parasitic with 2 pF
* added (sec. 2.1: too much capacitance at V_R makes a large-signal limit cycle).
* Start-up and power-down (sec. 2.1.1): at power-up CK2 holds VK at PD (= VSS) and CK1 with the
* mirror gates holds VPG at VDD, so MK1 is off and MK2 injects into VC (the MN2 branch) until the
* loop runs; then VPG falls, MK1 charges VK to VDD and MK2 turns off (leftover: MK2's leakage).
* PD high: MPD pulls VC to VSS (MC1, MC2 off), MPN pulls VN to VSS, MPU pulls VPD to VDD (every
* pfet copy off: IOUT and VCP branches at zero); MKU holds VK at VDD (MK2 off, no current in MPD).
* PD falling yanks VK low through CK2, and the kick restarts the loop as at power-up.
* Bias branch: VCP ~ VDD - 0.95 V (MPCP, one diode: its W moves the level), ~2 uA, off in
* power-down. (The first cut's VCN branch had no user and went: design-review R20.)
*
* Sizes from the gm/ID tables (gmid/lookup.py; every row at V_DS = V_GS/2 + 0.2 V, see
* gmid/sweep.py). Diffusions are plain unshared: as=ad=0.29*w, ps=pd=2*(w+0.29).
.subckt master VDD VSS PD VR VN VK VPD VPG IOUT VCP

* --- pfet mirror (pfet_01v8_lvt for headroom, architecture.md Headroom) ---
* L = 8: gm/gds ~ 450 (V_A ~ 40 V at tt, 45 at ss, 30 at ff) keeps MP3's copy error from its
* 0.1-0.45 V V_SD difference against MP1 under 1%; W = 160 (1,280 um^2): 10 uA at gm/ID ~ 11
* (moderate inversion, V_SG 0.64 tt / 0.79 ss), MP3:MP1 sigma = 10.9 mV*um * sqrt(2/1280) * 11 = 0.47%.
XMP1 VPD VPD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=8 as=46.4 ad=46.4 ps=320.6 pd=320.6
XMP2 VC VPG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=8 as=46.4 ad=46.4 ps=320.6 pd=320.6
XMP3 IOUT VPG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=8 as=46.4 ad=46.4 ps=320.6 pd=320.6

* --- cascodes: gm/ID ~ 21 at 10 uA (W/L 40), V_dsat ~ 0.1 V; MC2 sets VC = VN + V_GS(MC2) ---
XMC1 VPD VC XA VSS sky130_fd_pr__nfet_01v8 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58
XMC2 VC VC VN VSS sky130_fd_pr__nfet_01v8 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58

* --- weak-inversion pair: MN2 W/L = 200 at 10 uA, gm/ID ~ 23 at tt (IC ~ 0.1-0.2, eq. 1 holds) ---
XMN2 VN VN VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=1 as=58 ad=58 ps=400.6 pd=400.6
* MN1: M = 32 separate unit copies of MN2 (one mismatch draw each); their sources are most of V_R's
* parasitic (32 x 58 um^2 of n+ junction).
XMN1_1 XA VN VR VSS sky130_fd_pr__nfet_01v8 w=200 l=1 as=58 ad=58 ps=400.6 pd=400.6
XMN1_2 XA VN VR VSS sky130_fd_pr__nfet_01v8 w=200 l=1 as=58 ad=58 ps=400.6 pd=400.6
XMN1_3 XA VN VR VSS sky130_fd_pr__nfet_01v8 w=200 l=1 as=58 ad=58 ps=400.6 pd=400.6
XMN1_4 XA VN VR VSS sky130_fd_pr__nfet_01v8 w=200 l=1 as=58 ad=58 ps=400.6 pd=400.6
XMN1_5 XA VN VR VSS sky130_fd_pr__nfet_01v8 w=200 l=1 as=58 ad=58 ps=400.6 pd=400.6
XMN1_6 XA VN VR VSS sky130_fd_pr__nfet_01v8 w=200 l=1 as=58 ad=58 ps=400.6 pd=400.6
XMN1_7 XA VN VR VSS sky130_fd_pr__nfet_01v8 w=200 l=1 as=58 ad=58 ps=400.6 pd=400.6
XMN1_8 XA VN VR VSS sky130_fd_pr__nfet_01v8 w=200 l=1 as=58 ad=58 ps=400.6 pd=400.6
XMN1_9 XA VN VR VSS sky130_fd_pr__nfet_01v8 w=200 l=1 as=58 ad=58 ps=400.6 pd=400.6
XMN1_10 XA VN VR VSS sky130_fd_pr__nfet_01v8 w=200 l=1 as=58 ad=58 ps=400.6 pd=400.6
XMN1_11 XA VN VR VSS sky130_fd_pr__nfet_01v8 w=200 l=1 as=58 ad=58 ps=400.6 pd=400.6
XMN1_12 XA VN VR VSS sky130_fd_pr__nfet_01v8 w=200 l=1 as=58 ad=58 ps=400.6 pd=400.6
XMN1_13 XA VN VR VSS sky130_fd_pr__nfet_01v8 w=200 l=1 as=58 ad=58 ps=400.6 pd=400.6
XMN1_14 XA VN VR VSS sky130_fd_pr__nfet_01v8 w=200 l=1 as=58 ad=58 ps=400.6 pd=400.6
XMN1_15 XA VN VR VSS sky130_fd_pr__nfet_01v8 w=200 l=1 as=58 ad=58 ps=400.6 pd=400.6
XMN1_16 XA VN VR VSS sky130_fd_pr__nfet_01v8 w=200 l=1 as=58 ad=58 ps=400.6 pd=400.6
XMN1_17 XA VN VR VSS sky130_fd_pr__nfet_01v8 w=200 l=1 as=58 ad=58 ps=400.6 pd=400.6
XMN1_18 XA VN VR VSS sky130_fd_pr__nfet_01v8 w=200 l=1 as=58 ad=58 ps=400.6 pd=400.6
XMN1_19 XA VN VR VSS sky130_fd_pr__nfet_01v8 w=200 l=1 as=58 ad=58 ps=400.6 pd=400.6
XMN1_20 XA VN VR VSS sky130_fd_pr__nfet_01v8 w=200 l=1 as=58 ad=58 ps=400.6 pd=400.6
XMN1_21 XA VN VR VSS sky130_fd_pr__nfet_01v8 w=200 l=1 as=58 ad=58 ps=400.6 pd=400.6
XMN1_22 XA VN VR VSS sky130_fd_pr__nfet_01v8 w=200 l=1 as=58 ad=58 ps=400.6 pd=400.6
XMN1_23 XA VN VR VSS sky130_fd_pr__nfet_01v8 w=200 l=1 as=58 ad=58 ps=400.6 pd=400.6
XMN1_24 XA VN VR VSS sky130_fd_pr__nfet_01v8 w=200 l=1 as=58 ad=58 ps=400.6 pd=400.6
XMN1_25 XA VN VR VSS sky130_fd_pr__nfet_01v8 w=200 l=1 as=58 ad=58 ps=400.6 pd=400.6
XMN1_26 XA VN VR VSS sky130_fd_pr__nfet_01v8 w=200 l=1 as=58 ad=58 ps=400.6 pd=400.6
XMN1_27 XA VN VR VSS sky130_fd_pr__nfet_01v8 w=200 l=1 as=58 ad=58 ps=400.6 pd=400.6
XMN1_28 XA VN VR VSS sky130_fd_pr__nfet_01v8 w=200 l=1 as=58 ad=58 ps=400.6 pd=400.6
XMN1_29 XA VN VR VSS sky130_fd_pr__nfet_01v8 w=200 l=1 as=58 ad=58 ps=400.6 pd=400.6
XMN1_30 XA VN VR VSS sky130_fd_pr__nfet_01v8 w=200 l=1 as=58 ad=58 ps=400.6 pd=400.6
XMN1_31 XA VN VR VSS sky130_fd_pr__nfet_01v8 w=200 l=1 as=58 ad=58 ps=400.6 pd=400.6
XMN1_32 XA VN VR VSS sky130_fd_pr__nfet_01v8 w=200 l=1 as=58 ad=58 ps=400.6 pd=400.6

* --- compensation C_n at VN: MIM (2 fF/um^2, no bias dependence) beside MN1's gate ---
* C_n = 32 x 0.58 pF (MN1 gates, tt op) + 0.8 pF (MN2) + 3.2 pF (CN) ~ 23 pF, against V_R's ~4 pF
* (MN1 source junctions, 32 x 0.125 pF) + 2 pF added: ~3.8x; no limit cycle with 0.5 or 2 pF at VR.
XCN VN VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* --- kick-start and power-down (sec. 2.1.1) ---
* MK1: charges VK to VDD once the loop runs (~0.5 uA at W/L 1 against MP1's W/L 20); L = 2 keeps its
* leakage at V_SG = 0 low, so VK stays low until the loop has started.
XMK1 VK VPG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* MK2: the kick, ~10-30 uA into VC while VK is low; W/L 0.5 at L = 2 holds its leakage at VK = VDD
* to 4e-5 of I_m at ff 70 C (openloop kick_leak_pct 0.0038).
XMK2 VC VK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
* CK1: pfet MOS capacitor VPG to VDD (inverted once VPG is low), ~0.8 pF beside the mirror gates.
XCK1 VDD VPG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 as=2.9 ad=2.9 ps=20.58 pd=20.58
* CK2: nfet MOS capacitor VK (gate) to PD (source/drain), ~1.7 pF inverted while VK is above PD:
* holds VK at VSS at power-up and yanks it down when PD falls. 40x the coupling of MK2's gate to VDD.
XCK2 PD VK PD VSS sky130_fd_pr__nfet_01v8 w=20 l=10 as=5.8 ad=5.8 ps=40.58 pd=40.58
* MPD: pulls VC (cascode gates) to VSS in power-down; off while PD is low.
XMPD VC PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* MPN: pulls VN to VSS in power-down (a known restart state, and the VCP sink firmly off).
XMPN VN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* PD inverter and MPU: VPD pulled to VDD in power-down, so every pfet copy is off at once. MPU has
* L = 2: at L = 0.35 its leakage at ff 70 C (0.16 uA) went into VPD and cost IOUT 1.4% against I_m.
XIPP PDB PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XIPN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.15 ad=0.15 ps=1.58 pd=1.58
XMPU VPD PDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
* MKU: holds VK at VDD in power-down, so MK2 is off there whatever VK held before. Without it, PD high
* from power-up left VK at VSS and MK2 drove 14-27 uA into VC against MPD (pdown, docs/failures.md).
* Off while PD is low; L = 4 keeps its leakage into VK (which would end the kick early on a slow
* supply ramp) below MK1's.
XMKU VK PDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* --- bias branches ---
* VCP: MNCP copies MN2 by W 40/200 (I_m/5) out of the lvt diode MPCP. W/L 1.5/4 puts V_SG near
* 0.95 V (V_ov ~ 0.5 V): the ramp's copy XMR then keeps ~0.5 V of V_SD under its cascode, and its
* current is 0.5% (tt) and 1.4% (ss) below its reference in ramp_tr at VDD - 0.95 V, against 1.1%
* and 3% at VDD - 0.75 V.
* To move VCP, change MPCP's W (wider = VCP closer to VDD).
XMNCP VCP VN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58
XMPCP VCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=4 as=0.435 ad=0.435 ps=3.58 pd=3.58
.ends master

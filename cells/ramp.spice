* ramp: the calibration ramp of Gwadder (architecture.md, Operation 2-3; Budgets: Trim
* quantization, From ramp to taps, Headroom).
* A 1:1 copy XMR of tap 3's output device (gate on VBP3), cascoded by XMCS (gate on VCP), charges
* 12.5 pF on OUT (the MIM XC1, 12.32 pF, plus the comparator's gate and the junctions):
* slope = I_3 / C = 1.25 uA / 12.5 pF = 0.1 V/us, 8 us x 0.1 V/us = VREF.
* RST high shorts XC1 through XMRS (the copy's current then flows to VSS, so XMR stays biased and the
* ramp starts at full current on the edge that releases RST).
* EN low opens XMEN between VDD and the copy's source, and XMEND on the delta branch: no current
* flows with EN low (budget: ramp 0 uA after calibration); the delta mirror's gate is then held
* at VSS by XMDPD, which also leaves the T9 copy at V_DS = 0 (no current).
* SRCH high adds delta = 1.25 x I_9 = 1.25 x I_3/64 = 1.953% of the slope (architecture.md,
* Trim quantization: delta centres the worst trim step): XMD9, a copy of tap 9's readout (gate on
* T9), sinks I_9 from the diode of a 4:5 pfet_01v8_lvt unit mirror (XMDA1-4 : XMDB1-5). Its output is
* steered, not switched: to OUT through XMSO while SRCH is high, to VSS through XMSD while SRCH
* is low, so the mirror stays settled across SRCH edges (it settles once, while EN rises and
* the plain ramp runs).
* Copy, readout and output-device topology after "Bias Current Generators with Wide Dynamic
* Range" (Delbrueck, van Schaik), section 2 (readouts and output cells).
* Headroom (ss, 1.62 V): the copy and its cascode share VDD - VRAMP = 0.82 V at VRAMP = 0.8 V.
* The cascode's source sits at VCP + Vsg(XMCS); the cascode stays saturated while
* VRAMP < VCP + Vsg(XMCS) - Vdsat(XMCS): the copy current is 0.5% down at VRAMP = 1.26 V (ss),
* 1.53 V (tt), 1.65 V (ff) with VCP = VDD - 0.75 V (ramp_tr bench, vramp_sat_v).
.subckt ramp VDD VSS VBP3 T9 VCP RST EN SRCH OUT

* --- control inverters (static current 0) ---
* small CMOS inverters; pfet L 2: an off lvt pfet leaks 270 nA/um at L 0.35, 0.56 nA/um at L 2
* (ff 70 C)
XMIEN enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMIEP enb EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMISN srchb SRCH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMISP srchb SRCH VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* --- the tap-3 copy ---
* EN switch: W/L 100, R_on ~ 100 ohm at tt: 0.13 mV drop at 1.25 uA, x gm/ID ~ 11 of XMR = 0.15%
* (a fixed part of the copy gain; the search trims the ramp itself); L 2 for low leakage with EN
* low (at L 0.5 it let 146 nA through XMR at ff 70 C)
XMEN vs enb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=2 as=58 ad=58 ps=400.58 pd=400.58
* Copy: W and L MUST equal cells/outcell.spice's XMO (tap 3's output device), a 1:1 copy.
* W 100 x L 20 = 2,000 um^2: sigma(VT) = 10.9/sqrt(2000) = 0.24 mV; at gm/ID ~ 11 (moderate
* inversion, ID/W 12.5 nA/um) 0.27% per device, 0.38% for the pair (budget From ramp to taps: 0.7%)
XMR vc VBP3 vs VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=20 as=29 ad=29 ps=200.58 pd=200.58
* Cascode: wide and short, weak inversion (ID/W 31 nA/um, gm/ID ~ 20): lowest Vsg, so XMR keeps
* Vsd = VCP + Vsg(XMCS) below VDD (0.35 V tt, 0.2 V ss with VCP = VDD - 0.75); Vdsat ~ 0.1 V
XMCS OUT VCP vc VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58

* --- the ramp capacitor and its reset ---
* 12.32 pF = 2 fF/um^2 x (78.35 + 0.15)^2 um^2 (kit: sw_cap_mim_ca 2 fF/um^2, sw_cap_mim_dw 0.15 um):
* with this cell's junctions (0.02 pF) and the comparator's input (0.16 pF, CLK low), OUT carries
* 12.5 pF at tt (ramp_tr bench: slope 0.0987 V/us at 1.236 uA); the MIM sets the ramp's C.
* c0 (capm, top plate) on OUT, c1 (met3, bottom plate) on VSS
XC1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=78.35 l=78.35
* Reset: R_on ~ 100 ohm (W/L 27 at VGS = VDD): pedestal I_3 x R_on ~ 0.13 mV; channel charge
* W L Cox (VDD - VT) ~ 7 fF, half of it into 12.5 pF ~ -0.3 mV at release (budget: <= 1.2 mV)
XMRS OUT RST VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* --- delta = 1.25 x I_9 while SRCH is high ---
* T9 copy: W and L MUST equal tap 9's readout in cells/splitter.spice (XRO9, W 30 x L 6 = 180 um^2;
* weak inversion at 19.5 nA): 1:1 with I_9 = I_3/64; sigma(VT) 0.25 mV / 34 mV = 0.7% of delta,
* 0.014% of the slope
XMD9 d9 T9 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=6 as=8.7 ad=8.7 ps=60.58 pd=60.58
* Its cascode (gate on VCP): holds XMD9's V_DS near the readout's (0.4-0.9 V against 0.4-0.5 V)
* instead of VDD - 0.35 V, where DIBL raised the copy by 10% (first cut, uncascoded).
* Weak inversion (ID/W 2 nA/um): lowest Vgs, so XMD9 keeps V_DS > 4 U_T at ss
XMC9 dg VCP d9 VSS sky130_fd_pr__nfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
* EN low: the mirror's gate to VSS (no current: XMEND open, XMD9 at V_DS = 0)
XMDPD dg enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* delta branch EN switch: 44 nA, drop < 0.1 mV
XMEND vsd enb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 4:5 mirror (diode XMDA1-4, output XMDB1-5) of unit lvt devices W 2 x L 4 (8 um^2 each, weak inversion at 4.9 nA, gm/ID ~ 25):
* sigma(VT) 3.9 mV per unit, ratio sigma ~ 6% of delta = 0.12% of the slope; small units keep the
* gate node at ~0.4 pF so the mirror settles while the plain ramp runs
XMDA1 dg dg vsd VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMDA2 dg dg vsd VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMDA3 dg dg vsd VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMDA4 dg dg vsd VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMDB1 dc dg vsd VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMDB2 dc dg vsd VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMDB3 dc dg vsd VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMDB4 dc dg vsd VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMDB5 dc dg vsd VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
* Output cascode (gate on VCP): the output units' Vsd = VDD - VCP - Vsg ~ 0.4 V, as the diode's
* 0.35 V, instead of VDD - VRAMP ~ 1.3 V, where the channel-length modulation raised delta by 11%;
* weak inversion at 24 nA (W/L 4), Vdsat ~ 0.1 V: VRAMP may reach VDD - 0.5 V
XMDC dd VCP dc VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* Steering: to OUT by a pfet (conducts at any VRAMP up to VDD - Vdsat), to VSS by an nfet;
* small: they carry 24 nA and switch only while RST holds OUT at VSS
XMSO OUT srchb dd VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMSD dd srchb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends ramp

* boost: charges the readout nodes T7..T12 of the splitter core at several times their own current while
* the master comes up (after power-up and after PD's release), then lets go (design-review R36;
* architecture.md, "At a sensor's scale: Taps ready"). A schematic in this issue (not drawn).
*
* Why. A level-2 readout node Tk carries the readout, the output cell's 8 copies, the current output's
* copy and the output cell's replica and aid gates (about 5.4 pF on T12), and its splitter unit charges
* it with I_k alone: T12 (2.44 nA at tt) took about 0.9 ms to rise, the last of every tap.
*
* How it works. For each tap k = 7..12 a DC-neutral pair is added to node Tk during a start-up window:
*   XDk   a diode on Tk (gate on Tk, drain on Tk through its switch XSDk) of nfet_01v8 W 4 x L 2 units
*         (XDk) and half units (XDHk, W 2 x L 2): 18 on tap 7, 3 x 18.5 on taps 8-11, 4 x 18.5 on tap
*         12, which at Tk's final voltage carry M I_k with M ~ 24 (32 on tap 12; its gm adds to the
*         readout's). M was ~8 (18.5 units) until the sink outputs' eight copy units a tap (issue 16,
*         IS7-IS12 at 8 I_k) tripled the nodes' gate load, ~16.6 pF on T12: with M ~ 8 T12 was still
*         1.7 mV low when the window closed and tap 12 ready after 1,721 us at tt (docs/failures.md),
*   XOk   a pfet source into Tk (through its switch XSNk) of the current that XDk carries at Tk's final
*         voltage, read from a higher tap: XRk, units of the same nfet with their gate on T7 (T6 for
*         k = 7), sinks from the pfet diode XPk (mr units) and XOk (one unit) mirrors it by 1/mr.
* In weak inversion a unit's current at V(T7) is 2^(k-7) times its current at V(Tk) (the splitter's
* octaves are n U_T ln 2 apart on the readouts), so with nref reference units and a mirror of 1/mr,
* XOk sources nref 2^(k-7) / mr units' current at V(Tk), 20/18.5 of the diode's units on every tap:
*   nref / mr:  tap 7 10/1 (on T6; 20 units), tap 8 30/1, tap 9 15/1, tap 10 15/2, tap 11 15/4 (60
*   units), tap 12 20/8 (80 units); the switches XSRk follow nref, one a reference unit.
* XKk, a cascode (nfet W 4 x L 1, gate on T1, ~0.6 V), holds XRk's drain near 0.15-0.2 V, close to the
* diode's own V_DS (V(Tk), 0.28-0.45 V): without it XRk's drain sat near 1.2 V, and drain-induced
* barrier lowering at L 2 moved the landing with the corner (T12 0.2 mV low at tt, 1.9 mV low at ss with
* 23 diode units: docs/failures.md). With the cascode the landing is the same at tt and ss, and 18.5
* units (the boost's units share the readouts' slope factor only to first order: with 20 the nodes
* landed ~4.5 mV low at tt and ss alike, with 18 T12 landed 1.7 mV high) land T8-T12 within ~1 mV of
* their final voltages (18 on tap 7, whose node settles in microseconds). Below that
* point XOk (fed from T7, up within 30 us) sources more than XDk sinks, so Tk charges at up to ~M I_k;
* above it XDk sinks the excess. No current is left in Tk when the window closes.
* The window: XTW (a copy of the master's mirror, gate VPG) charges XCW from the moment the master
* runs; while VW is below the NOR gate's threshold and PD is low, EN is high and the switches XSRk,
* XSNk, XSDk (nfet, gate EN) conduct. VW crosses after about 0.36 ms at tt (C/I, I proportional to
* I_m, so the window follows the tap currents over the corners). PD high resets XCW through XTR and
* holds EN and AE low; PD's release restarts both windows with the master.
* Letting go. EN falls in nanoseconds (two inverters after the NOR gate), so both switches on Tk open
* together; the charge their channels and XDk's drain overlap leave on Tk (~2.4 mV on T12, docs/
* failures.md) is taken back by the dummy XCk on taps 8-12 (nfet W 0.5, drain and source on Tk, gate
* ENB, which rises as EN falls; L 8 / 8 / 7 / 7 / 6.4 on taps 8-12, as each node's step was measured):
* a residue of a few tenths of a mV at tt and up to ~1 mV at ss, where the channels hold less charge.
* Tap 7 needs none: T7 carries 78 nA and settles in microseconds.
* Off state (after the window, in operation): EN low. XOk's gate is at VDD through the diode XPk with
* no current and XSNk is off; XDk's drain DXk sits near VSS, with XSDk off (V_GS = 0) between it and
* Tk. The leak into each Tk is the taps bench's boost_leak_pct: the channel and drain-junction leaks
* of XSDk and XSNk and the dummy's junctions (against I_k, row boost_leak: at most 0.1%).
* Bulks: nfets on VSS, pfets on VDD. Diffusions unshared: as = ad = 0.29 W, ps = pd = 2 (W + 0.29).
.subckt boost VDD VSS PD VPG T1 T6 T7 T8 T9 T10 T11 T12 AE
* --- window timer ---
* XTW: pfet_01v8_lvt (the master mirror's type) W 0.42 x L 16 on VPG: about I_m / 500, ~20 nA at tt;
* long L so that it is a current source over VW's whole swing.
XTW VW VPG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 as=0.122 ad=0.122 ps=1.42 pd=1.42
* XCW: MIM 68 x 68 um (~9 pF): VW ramps at ~2 mV/us at tt; the windows are C * V_sw / I.
XCW VW VSS sky130_fd_pr__cap_mim_m3_1 w=68 l=68
* XTR: resets VW in power-down (a switch on a 9 pF node, microseconds).
XTR VW PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* EN0 = NOR(VW, PD), the boost's own window: its nfet on VW strong (W 2 x L 0.5) against two weak pfets
* in series (W 0.5 x L 4), so EN0 falls as VW passes ~0.5 V, about a third of AE's window: the pairs let
* go while the output cells' aids still hold their lines to the final current (AE, below). EN0 falls
* over tens of microseconds as VW ramps through the gate; two inverters (XB1, XB2: pfet W 1 x L 0.5,
* nfet W 0.5 x L 0.5, logic levels) make EN's edge a few nanoseconds, so that the source's switch (off
* once EN is below V(Tk) + V_T) and the diode's (off below V_T) open together: with EN0 driving them
* directly the diode alone pulled T12 ~3 mV down during the slow edge (docs/failures.md, issue 16).
XN1P A VW VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 as=0.145 ad=0.145 ps=1.58 pd=1.58
XN2P EN0 PD A VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 as=0.145 ad=0.145 ps=1.58 pd=1.58
XN1N EN0 VW VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XN2N EN0 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XB1P ENB EN0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XB1N ENB EN0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XB2P EN ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XB2N EN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
* AE, the aids' window (port AE, to outcell_low's AE on taps 7-12), runs on a second timer:
* XTW2A/B (two units of XTW in series, half its current; the kit's lvt pfet has no model at L 32) charge
* XCW2 (as XCW) and XTR2 resets it in power-down, so VW2 ramps at half VW's rate. Two pfets W 2 x L 0.5
* in series against an nfet W 0.5 x L 2 on VW2: AE falls as VW2 passes ~1 V, ~1 ms after the master
* starts at tt (L 2 on VW2's input limits the crowbar current while VW2 ramps slowly through it). On VW,
* AE fell at ~0.5 ms: with the 1 ms supply ramp the master starts ~0.45 ms into the ramp and T12 comes
* up only near its end, and the window closed with tap 12's line still 30% short of its current
* (docs/failures.md). A longer aid window costs nothing: once a line is at its threshold the aid is
* idle.
XTW2A W2 VPG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 as=0.122 ad=0.122 ps=1.42 pd=1.42
XTW2B VW2 VPG W2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 as=0.122 ad=0.122 ps=1.42 pd=1.42
XCW2 VW2 VSS sky130_fd_pr__cap_mim_m3_1 w=68 l=68
XTR2 VW2 PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* AE0 = NOR(VW2, PD), buffered by two inverters (XC1, XC2, as XB1, XB2) into AE: a fast edge, so that
* in outcell_low the window's sense device and the operating one never conduct together (with AE0
* itself, falling over ~100 us on the slower VW2, both did, the threshold rose to ~1.6 I_k, and taps
* 7-9 were driven far past their current at the window's end, docs/failures.md).
XA1P B VW2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XA2P AE0 PD B VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XA1N AE0 VW2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.145 ad=0.145 ps=1.58 pd=1.58
XA2N AE0 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XC1P AEB0 AE0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XC1N AEB0 AE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XC2P AE AEB0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XC2N AE AEB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
* --- one pair a tap ---
* XRk: reference units, nfet_01v8 W 4 x L 2 (the boost's unit: 9x the readout's current per gate area at
* L 2 against L 6, so the 18.5 units of XDk add ~0.8 readout units of gate to Tk, not 8). XSRk: nfet
* W 1 x L 0.5 a unit beside each reference unit (V_DS of millivolts; at W 4 the fall of EN coupled
* through their gate-drain overlap and pulled T7 10 mV down at the window's end, docs/failures.md).
* XPk, XOk: pfet_01v8 W 4 x L 4 units (up to 0.6 uA on tap 7 at V_SG ~ 0.6 V). XSNk: nfet W 0.5 x L 1
* (passes V(Tk), 0.2-0.5 V, with EN at VDD). XSDk: nfet W 0.5 x L 4 (V_DS of millivolts in the window;
* at L 1 and L 2 its off-state channel leak made boost_leak 0.108% and 0.111% of I_12 at ff, 70 C).
* Tap 7: reference T6, nref 10, mr 1.
XK7 P7 T1 RK7 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XR7 RK7 T6 SR7 VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=10 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSR7 SR7 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=10 as=0.29 ad=0.29 ps=2.58 pd=2.58
XP7 P7 P7 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 m=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XO7 Q7 P7 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSN7 T7 EN Q7 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
XD7 DX7 T7 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=18 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSD7 T7 EN DX7 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 as=0.145 ad=0.145 ps=1.58 pd=1.58
* Tap 8: reference T7, nref 10, mr 1.
XK8 P8 T1 RK8 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XR8 RK8 T7 SR8 VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=30 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSR8 SR8 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=30 as=0.29 ad=0.29 ps=2.58 pd=2.58
XP8 P8 P8 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 m=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XO8 Q8 P8 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSN8 T8 EN Q8 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
XD8 DX8 T8 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=54 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDH8 DX8 T8 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSD8 T8 EN DX8 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 as=0.145 ad=0.145 ps=1.58 pd=1.58
XC8 T8 ENB T8 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 as=0.145 ad=0.145 ps=1.58 pd=1.58
* Tap 9: reference T7, nref 5, mr 1.
XK9 P9 T1 RK9 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XR9 RK9 T7 SR9 VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSR9 SR9 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XP9 P9 P9 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 m=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XO9 Q9 P9 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSN9 T9 EN Q9 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
XD9 DX9 T9 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=54 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDH9 DX9 T9 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSD9 T9 EN DX9 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 as=0.145 ad=0.145 ps=1.58 pd=1.58
XC9 T9 ENB T9 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 as=0.145 ad=0.145 ps=1.58 pd=1.58
* Tap 10: reference T7, nref 5, mr 2.
XK10 P10 T1 RK10 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XR10 RK10 T7 SR10 VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSR10 SR10 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XP10 P10 P10 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 m=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XO10 Q10 P10 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSN10 T10 EN Q10 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
XD10 DX10 T10 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=54 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDH10 DX10 T10 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSD10 T10 EN DX10 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 as=0.145 ad=0.145 ps=1.58 pd=1.58
XC10 T10 ENB T10 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=7 as=0.145 ad=0.145 ps=1.58 pd=1.58
* Tap 11: reference T7, nref 5, mr 4.
XK11 P11 T1 RK11 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XR11 RK11 T7 SR11 VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSR11 SR11 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XP11 P11 P11 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 m=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XO11 Q11 P11 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSN11 T11 EN Q11 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
XD11 DX11 T11 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=54 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDH11 DX11 T11 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSD11 T11 EN DX11 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 as=0.145 ad=0.145 ps=1.58 pd=1.58
XC11 T11 ENB T11 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=7 as=0.145 ad=0.145 ps=1.58 pd=1.58
* Tap 12: reference T7, nref 5, mr 8.
XK12 P12 T1 RK12 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XR12 RK12 T7 SR12 VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSR12 SR12 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XP12 P12 P12 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 m=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
XO12 Q12 P12 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSN12 T12 EN Q12 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
XD12 DX12 T12 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=72 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDH12 DX12 T12 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSD12 T12 EN DX12 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 as=0.145 ad=0.145 ps=1.58 pd=1.58
XC12 T12 ENB T12 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=6.4 as=0.145 ad=0.145 ps=1.58 pd=1.58
.ends boost

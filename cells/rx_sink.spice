* rx_sink: the receiver that a remote column group places beside its columns for a sink current
* output ISk of taps 7-12 (issue 16; architecture.md, At a sensor's scale; design-review R35). It
* turns the IP's sink current I_s = K I_k into the group's own bias line OUT on the group's own rail
* VDDR: a diode of K units of the group's column device (benches/loads.sp colref_low, pfet_01v8 W 12.5 x
* L 4), so that each column, one unit, receives I_k. Schematic only in this issue (pending
* receivers_drawn).
* Delbrueck & van Schaik, "Bias Current Generators with Wide Dynamic Range", section 2.2 (a diode-
* connected output device copied by its users, bypassed to the rail they copy from).
*
* K = 8, as outcell_low: the group's line (a thousand 50 um^2 gates, ~100 pF with XCB) settles with the
* diode's own time constant C n U_T / (K I_k), 0.27 ms for tap 12 at tt (scratch deck, a step of the
* sink current, 1% from 30%: 3.4 tau); every unit of K is one more readout unit drawn in the core on
* T_k (cells/splitter.spice XCSk_1..8), whose gate the readout node charges at start-up (~1.6 pF a
* unit), so K = 16 would double both.
*
* How it works. The K units XD have their gates on the line OUT and their drains on IN, where the sink
* pulls I_s; two opposed pfet_01v8_lvt diodes join IN to OUT: XRF (source on OUT, gate and drain on
* IN) and XRR (source on IN, gate and drain on OUT). At DC only the columns' gates and pA of leakage
* hang on OUT, so V(IN) = V(OUT) to within a few U_T: XD is a diode of K units, the columns copy it,
* and nothing else sets the line. While the line is far off (V_SG short of its final value) XD carries
* less than I_s and the rest, the line's charging current I_R = I_s - I_XD, flows from OUT through
* XRF. The slew aid XA (source on OUT, gate on IN, drain on VSS) sees XRF's own V_SG: XA and XRF are a
* current mirror of gain A = 38 (W/L 2 against 0.0525; both in wells on VDDR, so they share their body
* effect), so the line is pulled down by (1 + A) I_R: hard while it is far, nothing once XD carries
* I_s; no comparator, no threshold, no offset. In the line's last settling I_R = I_s - I_XD, and as I_R
* falls the mirror's input node IN slows (its conductance is I_R / n U_T), so the aid hands over to the
* diode's own rate (C dV/dt = I_s - I_XD). After an overshoot (XD carrying more than I_s) IN rises
* above OUT and XRR carries the excess into the line.
* In operation OUT's leakages are pA: XA's channel leaks out of it, and the p+ diffusions on OUT in
* wells on VDDR (XA's and XRF's sources, XPU's drain) leak into it. XRR (W/L 4, in a well of its own on
* IN: no body effect) carries an outward net leak at a few U_T of V(IN) - V(OUT), an inward one in
* reverse up to its own off-current: at tt and ff IN sits within tens of mV of OUT, at ss (fA-level
* off-currents, ~1-3 pA in) it sits 0.26 V under OUT, where the sinks of taps 7-8 reach the edge of
* their compliance (remote_worst 3.88% at ss; docs/failures.md, issue 16). A short XRR (W 1 x L 0.35)
* held IN within 65 mV at ss but its off-current at ff (nA) bypassed the mirror and slowed the low taps'
* lines by ~1.5 ms: the rows rank readiness first. XD carries I_s plus OUT's net leak. XA's leakage is the one
* error the aid leaves: its well on VDDR (V_SB = the line's V_SG) and L 2 keep it to ~0.1% of IS12's
* 22.5 nA at ff, 70 C (remote_worst's IS12 +2.58% at ff against +2.50% with a standard-V_T aid).
* Failed cuts (docs/failures.md, issue 16): nfet diodes on VSS (sources 1.3-1.6 V up) let IN float
* 0.27 V above OUT and XD left saturation; the equalising pair in wells on VDDR with an nfet overshoot
* pull-up leaking into OUT let IN fall 0.3 V under OUT at ss, out of the sink's compliance; an lvt aid
* in a well on OUT leaked ~3 nA at ff (IS12 +13%); a standard-V_T aid and diode slewed the lines of
* taps 1-3 in 380-500 us (IN cannot fall the ~1 V the diode needed within the sink's compliance);
* XRR of W 1 x L 0.35 and of W 1 x L 1 (above and below this one's off-current) traded ss accuracy
* against ff readiness.
*
* Power-down (PD, a logic input at the group's rail, high = down): XPU pulls OUT to VDDR, every column
* off; the IP's sink is off in PD too (cells/curout.spice XPG); its leakage pulls IN down through XRF,
* and XA mirrors it against XPU (nA against a strong pull-up: mV). After PD falls (or at power-up) the
* sink pulls IN down and XA slews the line.
* Compliance: the sink's OUT sits at V(OUT) in operation (the group's V_SG below VDDR); while the line
* slews, IN falls by V_SG(XRF) below it and the sink may leave its compliance for a while (it carries
* less, the aid carries the line). Bulks: XD, XPU, XIP, XRF, XA on VDDR; XRR in a well on IN; nfets
* on VSS. No overshoot pull-up: the first cut's nfet XB (drain VDDR, gate IN, source OUT) leaked into
* OUT against the equalising pair.
* Ports: VDDR (the group's rail), VSS (the group's ground), PD, IN (from the IP's ISk), OUT (the
* group's bias line, every column's gate). Parameter k: the number of units (8 for taps 7-12).
.subckt rx_sink VDDR VSS PD IN OUT k=8
* XD: K units of the column device, pfet_01v8 W 12.5 x L 4 (colref_low): gm/ID 16-22, gm/gds
* 1,250-1,570 at taps 7-12 (gm/ID tables, L 4): V_SG 0.67-1.02 V. Units with mult: each its own draw.
XD IN OUT VDDR VDDR sky130_fd_pr__pfet_01v8 w=12.5 l=4 m={k} mult={k} as=3.63 ad=3.63 ps=25.58 pd=25.58
* XRF: pfet_01v8_lvt W 0.42 x L 8, the mirror's input: V_SG 0.3-0.7 V at I_R of tap 12 while the line
* slews (IN stays near the sink's compliance). XRR: pfet_01v8_lvt W 4 x L 1 in a well on IN (see above:
* its off-current sets IN's offset at ss; W 1 x L 1 read 4.49% at ss, W 1 x L 0.35 1.60%).
XRF IN IN OUT VDDR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 as=0.122 ad=0.122 ps=1.42 pd=1.42
XRR OUT OUT IN IN sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* XA: pfet_01v8_lvt W 4 x L 2, the aid, XRF's mirror (A = 38): (1 + A) I_R, up to 0.76 uA on tap 12 at
* tt, slews a thousand columns' line (0.1-0.45 nF of gates) by its ~0.8 V in 0.1-0.5 ms.
XA VSS IN OUT VDDR sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
* Power-down: XIP/XIN make PDB (a logic level only); XPU pfet_01v8 W 1 x L 1 pulls OUT to VDDR in
* microseconds and leaks < 1 pA at V_SG = 0 in operation (outcell_low's XPU).
XIP PDB PD VDDR VDDR sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XIN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XPU OUT PDB VDDR VDDR sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* XCB: bypass of OUT to the group's rail (design-review R22), MIM 10 pF (outcell_low's): the line follows
* VDDR above the diode's pole by C_to_VDDR / C_total; the columns' gates add ~90 pF to the rail side.
XCB OUT VDDR sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
.ends rx_sink

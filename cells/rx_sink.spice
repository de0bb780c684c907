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
* pulls I_s; two opposed diodes XRF, XRR (nfet_01v8_lvt, drain and gate on one side) join IN to OUT. At
* DC only the columns' gates hang on OUT, so XRF and XRR carry nothing and V(IN) = V(OUT): XD is a
* diode of K units, the columns copy it, and nothing else sets the line. While the line is far off
* (V_SG short of its final value) XD carries less than I_s and the rest, the line's charging current
* I_R = I_s - I_XD, flows from OUT through XRF: IN sits V_GS(XRF, I_R) below OUT, a logarithmic
* measure of how far the line is (0.3-0.6 V while it slews, a few tens of mV when I_R is 1 pA). That is
* the slew aid's comparison of the line with its final V_SG: XA (pfet_01v8_lvt, source on OUT, gate on
* IN, drain on VSS) pulls OUT down with V_SG = V(OUT) - V(IN), so it pulls hard while the line is far
* and lets go as XD's current reaches I_s; XB (nfet_01v8_lvt, source on OUT, gate on IN) is its mirror
* image for an overshoot (XD carrying more than I_s lifts IN above OUT) and pulls OUT up. In operation
* V(IN) = V(OUT): XA and XB sit at V_GS = 0 (their leakage, like any current off OUT, lifts IN through
* XRR until it is carried: the line's unit current moves by leakage / I_s, 0.6% at ff, 70 C on tap 12
* with the columns' own gate leakage); the aid carries nothing and adds no offset. In the line's last
* settling the current through XRF is I_s - I_XD exactly, whatever XRF's size, so the line settles at
* the diode's own rate (C dV/dt = I_s - I_XD): the gate diodes cost no time.
*
* Power-down (PD, a logic input at the group's rail, high = down): XPU pulls OUT to VDDR, every column
* off; the IP's sink is off in PD too (cells/curout.spice XPG), so IN follows OUT through XRF, XRR and
* XA, XB sit at V_GS ~ 0. After PD falls (or at power-up) the sink pulls IN down and XA slews the line.
* Compliance: the sink's OUT sits at V(OUT) in operation (the group's V_SG below VDDR); while the line
* slews, IN falls by V_GS(XRF) below it and the sink may leave its compliance for a while (it carries
* less, the aid carries the line). Bulks: XD, XPU, XIP on VDDR; XA in a well of its own on OUT (no body
* effect: with the well on VDDR the aid started 0.2 V later and tap 12 took 1.4 ms at ss); nfets on VSS.
* Ports: VDDR (the group's rail), VSS (the group's ground), PD, IN (from the IP's ISk), OUT (the
* group's bias line, every column's gate). Parameter k: the number of units (8 for taps 7-12).
.subckt rx_sink VDDR VSS PD IN OUT k=8
* XD: K units of the column device, pfet_01v8 W 12.5 x L 4 (colref_low): gm/ID 16-22, gm/gds
* 1,250-1,570 at taps 7-12 (gm/ID tables, L 4): V_SG 0.67-1.02 V. Units with mult: each its own draw.
XD IN OUT VDDR VDDR sky130_fd_pr__pfet_01v8 w=12.5 l=4 m={k} mult={k} as=3.63 ad=3.63 ps=25.58 pd=25.58
* XRF, XRR: nfet_01v8_lvt W 0.42 x L 4, each a diode from one side to the other: V_GS ~0.3-0.45 V at
* I_s of tap 12 (19.5 nA), so IN falls far enough to drive XA while the line slews, and stays inside
* the sink's compliance near the end (L 20 read the same; a W 1 x L 1 pair overshot more, ss 0.9 ms).
XRF OUT OUT IN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42
XRR IN IN OUT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42
* XA: pfet_01v8_lvt W 4 x L 1, the aid: at V_SG 0.4-0.6 V it sinks 0.1-2.4 uA at tt (gm/ID tables,
* L 1), 6.7-360 nA at ss, so the line slews by its ~0.8 V in tens to hundreds of us; W 1 took 1.4 ms at
* ss for tap 12 (scratch decks, docs/failures.md).
XA VSS IN OUT OUT sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* XB: nfet_01v8_lvt W 1 x L 1, the overshoot's pull-up (tap 12's tail at ff after an overshoot: 682 ->
* 167 us with it; W 0.42 x L 4: 391 us).
XB VDDR IN OUT VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* Power-down: XIP/XIN make PDB (a logic level only); XPU pfet_01v8 W 1 x L 1 pulls OUT to VDDR in
* microseconds and leaks < 1 pA at V_SG = 0 in operation (outcell_low's XPU).
XIP PDB PD VDDR VDDR sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XIN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XPU OUT PDB VDDR VDDR sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* XCB: bypass of OUT to the group's rail (design-review R22), MIM 10 pF (outcell_low's): the line follows
* VDDR above the diode's pole by C_to_VDDR / C_total; the columns' gates add ~90 pF to the rail side.
XCB OUT VDDR sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
.ends rx_sink

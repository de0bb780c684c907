* rx_src: the receiver that a remote column group places beside its columns for a source current
* output IPk (taps 1-6; issue 16; architecture.md, At a sensor's scale; design-review R35): the mirror
* image of cells/rx_sink.spice (read the notes there). The IP sources I_k into IN; a diode of k units of
* the group's nfet column device XD (benches/loads.sp remote groups: nfet_01v8 W 30 x L 6 on tap 1,
* W 10 x L 10 on tap 2, W 4 x L 8 on taps 3-4, W 2 x L 16 on taps 5-6) on the group's own ground VSSR
* makes the group's line OUT: gates on OUT, drains on IN, joined by the opposed nfet diodes XRF (drain
* and gate on IN, source on OUT) and XRR (drain and gate on OUT, source on IN), bulks on VSSR (the line
* sits 0.4-0.7 V up; pfet diodes in wells on VDDR would see 1.2 V of body effect), so V(IN) = V(OUT)
* and XD is a diode. While the line is far below its final V_GS the line's charging current I_R flows
* from IN to OUT through XRF, and the aid XA (drain on VDDR, gate on IN, source on OUT), XRF's mirror
* (W/L 4 against 0.105, both nfet_01v8), pulls the line up by (1 + 38) I_R until XD carries I_k. In
* operation the net leakage of OUT is inward (XA's from VDDR, at V_GS = 0): it leaves through XRR
* (nfet_01v8_lvt, XA's W/L) at a few U_T of V(OUT) - V(IN), so XD stays saturated and carries I_k plus
* that leakage (pA). No overshoot pull-down: the first cut's pfet XB (source OUT, drain VSSR) leaked
* out of OUT against the equalising pair. Power-down (PD, logic, high = down): XPD pulls OUT to VSSR,
* every column off (the IP's source is off in PD, cells/cursrc.spice).
* K = 1: IP1..IP6 deliver I_k itself (156 nA to 5 uA, fast enough on a thousand columns: K is the
* sinks' matter, taps 7-12). Schematic only (pending receivers_drawn).
* Parameters: w, l (the column device), k (units, 1). Ports: VDDR (the group's supply, for the aid),
* VSSR (the group's ground, the rail its columns copy from), PD, IN (from the IP's IPk), OUT (the
* group's line).
.subckt rx_src VDDR VSSR PD IN OUT w=30 l=6 k=1
* XD: k units of the group's column device, nfet_01v8.
XD IN OUT VSSR VSSR sky130_fd_pr__nfet_01v8 w={w} l={l} m={k} mult={k} as={w * 0.29} ad={w * 0.29} ps={2 * (w + 0.29)} pd={2 * (w + 0.29)}
* XRF: nfet_01v8 W 0.42 x L 4, the mirror's input; XRR: nfet_01v8_lvt W 4 x L 1, XA's W/L and lvt
* (rx_sink's pair mirrored; XRF and XA share their source OUT and bulk VSSR, so they match).
XRF IN IN OUT VSSR sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42
XRR OUT OUT IN VSSR sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* XA: nfet_01v8 W 4 x L 1, the aid, XRF's mirror (A = 38): pulls the line up by (1 + A) I_R.
XA VDDR IN OUT VSSR sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* Power-down: XPD nfet_01v8 W 1 x L 1 pulls OUT to VSSR (PD is high in power-down: no inverter).
XPD OUT PD VSSR VSSR sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* XCB: bypass of OUT to VSSR, the rail the columns copy from, MIM 10 pF.
XCB OUT VSSR sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
.ends rx_src

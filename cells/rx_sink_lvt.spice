* rx_sink_lvt: the receiver of a sink current output ISk of taps 1-6 (5 uA down to 156 nA; issue 16;
* architecture.md, At a sensor's scale; design-review R35): cells/rx_sink.spice with the group's column
* device of those taps, pfet_01v8_lvt (benches/loads.sp: colref_hi W 40 x L 8 on taps 1-3; on taps
* 4-6 W 10 x L 10, W 4 x L 10, W 2 x L 10: a narrower device runs its current at a higher V_SG, so its
* leakage in power-down is a smaller share), K = 1 (the IP delivers I_k itself on IS1..IS6). One cell
* a model: SPICE cannot pass a device type, so the lvt diode is this cell and the pfet_01v8 one is
* rx_sink. Every other device, its size and its reason are rx_sink's (read the notes there): XD's
* gates on the line OUT and drains on IN, the opposed pfet_01v8_lvt diodes XRF (W 0.42 x L 8, well on
* VDDR) and XRR (W 4 x L 1, well on IN), the aid XA (W 4 x L 2, well on VDDR: XRF's mirror, pulls OUT
* down with 38 times the line's charging current), the PD pull-up XPU and the bypass XCB. Schematic only (pending receivers_drawn).
* Parameters: w, l (the column device), k (units, 1).
* Ports: VDDR (the group's rail), VSS, PD (logic, high = down), IN (from the IP's ISk), OUT (the line).
.subckt rx_sink_lvt VDDR VSS PD IN OUT w=40 l=8 k=1
* XD: k units of the column device (colref_hi: gm/ID 8-15, gm/gds 270-505 at L 8; colref_mid: gm/ID
* 9-16, gm/gds 305-510 at W/L 1: benches/loads.sp).
XD IN OUT VDDR VDDR sky130_fd_pr__pfet_01v8_lvt w={w} l={l} m={k} mult={k} as={w * 0.29} ad={w * 0.29} ps={2 * (w + 0.29)} pd={2 * (w + 0.29)}
XRF IN IN OUT VDDR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 as=0.122 ad=0.122 ps=1.42 pd=1.42
XRR OUT OUT IN IN sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XA VSS IN OUT VDDR sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XIP PDB PD VDDR VDDR sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XIN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XPU OUT PDB VDDR VDDR sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCB OUT VDDR sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
.ends rx_sink_lvt

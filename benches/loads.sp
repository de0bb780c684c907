* loads.sp: the product load on every bias line VBPk of the benches (design-review R25): ncol
* columns, each a pfet copy of the line (gate on VBPk, source and bulk on the column rail VDDL), and
* the line's own capacitance. Used by benches/fixture.sp, which makes the rail and the column drain.
*
* Each line's load (subcircuits nextstage, nextstage_mid, nextstage_low; ports VDDL VSS VBP VCD):
*   XMC  the measured column: one column reference device, its drain on VCD through the 0 V source
*        VNS, so i(v.xloadK.vns) is the current that one column receives from tap k;
*   XMR  the other ncol - 1 columns: the same device and size as one instance with m = ncol - 1, gate
*        on the line, drain on VCD, so the line carries the columns' real, nonlinear gate capacitance;
*   the line capacitance cline (the whole line, routed shielded by VDD: design-review R22) from VBP to
*   VDDL, cline_vss of it to VSS instead (zero unless a run sets it, --at cline_vss=...).
* The small load is ncol = 1 (one column and the 2 pF line). ngspice rejects m = 0 (the device's body
* nodes go singular), so XMR then stays at m = 1e-6: a millionth of a column, ~2 aF of gate.
.param ncol=1000
.param mrest={max(ncol - 1, 1e-6)}
.param cline=2p
.param cline_vss=0

* --- Column reference devices: the unit each column copies, one table for the whole project ---
* The output cells are drawn to this table; change a size here and there together.
*   colref_hi   taps 1-3 (5, 2.5, 1.25 uA): pfet_01v8_lvt W 40 x L 8 (W/L 5), 1:1 with the output device.
*               gm/ID tables at L 8: V_SG 0.55-0.68 V (tt), 0.68-0.80 V (ss), 0.40-0.54 V (ff), gm/ID
*               8-15, gm/gds 270-505: at a drain of VDD/2 a copy errs by (VDD/2 - V_SG)(gm/ID)/(gm/gds),
*               at most ~2% (tap 3, ff). 320 um^2 of gate, a sixth of the first cut's W 100 x L 20.
*   colref_mid  taps 4-6 (625, 312, 156 nA): pfet_01v8_lvt W 10 x L 10 (W/L 1), 1:1 with the output
*               device. Tables at W/L 1 (L 8 and L 16 agree within 1 mV): V_SG 0.52-0.63 V (tt),
*               0.65-0.75 V (ss), 0.36-0.49 V (ff), gm/ID 9-16, gm/gds 305-510: at most ~2.4% at
*               VDD/2 (tap 6, ff). 100 um^2 of gate.
*   colref_low  taps 7-12 (78 nA down to 2.44 nA): pfet_01v8 W 12.5 x L 4 (W/L 3.1). The output device
*               is 8 of these units (m = 8), so a column receives 1/8 of its current. Tables at L 4:
*               V_SG 0.67-1.02 V, gm/ID 16-22, gm/gds 1,250-1,570 (the kit's best pfet_01v8 length,
*               cells/outcell_low.spice): at most ~0.5% at VDD/2. 50 um^2 of gate.
* Junction areas: W x 0.29 um (AS, AD) and 2 (W + 0.29) um (PS, PD), as in the cells. m = n copies the
* device n times; mult = n scales the kit's mismatch to n averaged units (m alone shares one draw); q
* (1 for a column) divides the mismatch further by sqrt(q): the tap readers below use q = 1e8, a
* nominal device with no draw of its own.
.subckt colref_hi D G S n=1 q=1
XM D G S S sky130_fd_pr__pfet_01v8_lvt w=40 l=8 as=11.6 ad=11.6 ps=80.58 pd=80.58 m={n} mult={max(n, 1) * q}
.ends colref_hi
.subckt colref_mid D G S n=1 q=1
XM D G S S sky130_fd_pr__pfet_01v8_lvt w=10 l=10 as=2.9 ad=2.9 ps=20.58 pd=20.58 m={n} mult={max(n, 1) * q}
.ends colref_mid
.subckt colref_low D G S n=1 q=1
XM D G S S sky130_fd_pr__pfet_01v8 w=12.5 l=4 as=3.63 ad=3.63 ps=25.58 pd=25.58 m={n} mult={max(n, 1) * q}
.ends colref_low
* Copy ratios: a tap's output device is kout column reference devices, so a column receives the
* output device's current over kout; .csparam makes them vectors for the control blocks.
.param kout_hi=1 kout_mid=1 kout_low=8
.csparam kout_hi={kout_hi}
.csparam kout_mid={kout_mid}
.csparam kout_low={kout_low}

* --- One line's load, by tap group ---
.subckt nextstage VDDL VSS VBP VCD
XMC nd VBP VDDL colref_hi
VNS nd VCD 0
XMR VCD VBP VDDL colref_hi n={mrest}
CLINE VBP VDDL {cline - cline_vss}
CLVSS VBP VSS {cline_vss}
.ends nextstage
.subckt nextstage_mid VDDL VSS VBP VCD
XMC nd VBP VDDL colref_mid
VNS nd VCD 0
XMR VCD VBP VDDL colref_mid n={mrest}
CLINE VBP VDDL {cline - cline_vss}
CLVSS VBP VSS {cline_vss}
.ends nextstage_mid
.subckt nextstage_low VDDL VSS VBP VCD
XMC nd VBP VDDL colref_low
VNS nd VCD 0
XMR VCD VBP VDDL colref_low n={mrest}
CLINE VBP VDDL {cline - cline_vss}
CLVSS VBP VSS {cline_vss}
.ends nextstage_low

* --- Tap readers (benches taps, noise and the model's noise run) ---
* The output cells are drawn and extracted, so their devices cannot be probed (tool notes; design-review
* R17). A reader reads the tap as a column's nominal copy would, at the output device's own bias: one
* column reference unit with no mismatch draw of its own (q = 1e8), its gate on the line VBP, its
* source and bulk on a copy of the IP's V(VDD) (ES: its current stays off the IP's supply and off the
* column rail), its drain held at V(VBP) by ED through the 0 V ammeter VM, so that its V_SD equals the
* output device's (diode-connected: V_SD = V_SG). At nominal it carries exactly the output device's
* current over kout; under mismatch it also carries the output device's own V_T draw, which moves V_SG
* and so every column's copy. i(v.xrdK.vm) is negative (the current leaves the drain into VM's - node).
* Its gate adds one column's capacitance to the line (one of a thousand in the product load).
.subckt tapread_hi VDD VBP
ES s 0 VDD 0 1
ED d 0 VBP 0 1
VM d dm 0
XR dm VBP s colref_hi q=1e8
.ends tapread_hi
.subckt tapread_mid VDD VBP
ES s 0 VDD 0 1
ED d 0 VBP 0 1
VM d dm 0
XR dm VBP s colref_mid q=1e8
.ends tapread_mid
.subckt tapread_low VDD VBP
ES s 0 VDD 0 1
ED d 0 VBP 0 1
VM d dm 0
XR dm VBP s colref_low q=1e8
.ends tapread_low

* --- Remote groups of the current outputs (issue 12; issue 16: receivers; benches/fixture.sp,
* benches/remote.sp) ---
* A remote column group turns a current output into its own bias with the IP's receiver cell, placed
* beside its columns on its own rail (cells/rx_sink.spice, rx_sink_lvt.spice, rx_src.spice; design-review
* R35), and loads the receiver's line with ncolr columns of its column device (a thousand, the lines'
* product load): one measured column XMC (drain on VCD through the 0 V source VNS: i(v.xrsK.vns) is what
* a remote column receives from ISk, i(v.xrpK.vns) from IPk) and the other ncolr - 1 as one instance
* XMR with m (the columns' real, nonlinear gate capacitance on the line). PD is the group's power-down
* input (the bench's PD, routed to the group).
*   remote_sink_hi/_mid   ISk of taps 1-3 / 4-6: rx_sink_lvt (K = 1) of colref_hi columns / of the
*        group's pfet_01v8_lvt column device colref_p (W w x L l): colref_mid's W 10 x L 10 on tap 4, W 4 x
*        L 10 on tap 5, W 2 x L 10 on tap 6. In power-down a column at V_SG = 0 still carries the lvt
*        device's leakage: at ff, 70 C colref_mid's is 0.11% of tap 6's current (benches/rxpd.sp, over the
*        0.1% row); a narrower device runs its current at a higher V_SG, so its leakage is a smaller
*        share (I_off / I_on ~ exp(-V_SG / n U_T); docs/failures.md, issue 16).
*   remote_sink_low       ISk of taps 7-12: rx_sink (K = 8 units of colref_low); the IP delivers 8 I_k
*   remote_src            IPk (taps 1-6): rx_src of the group's nfet column device colref_n (nfet_01v8 W w
*        x L l), on the group's own VSSR; the group picks its device for its current (scratch runs, drain
*        0.9 V against the diode's V_GS): W 30 x L 6 (the readout's unit) on tap 1 (V_GS 0.57-0.64 V at
*        5 uA, copy +1.5%), W 10 x L 10 on tap 2 (+0.45% at 5 uA, V_GS 0.70-0.73 V), W 4 x L 8 on taps
*        3-4 (+0.15% at 5 uA, +2.3% at 156 nA), W 2 x L 16 on taps 5-6 (+1.0% at 156 nA, V_GS 0.63 V): in
*        weak inversion the nfet's copy loses output resistance, a narrower, longer device runs nearer
*        moderate inversion.
*   A group is connected through RC (1 mOhm), which benches/remote.sp alters to 1 TOhm for an unused,
*   open output. ncolr = 1 leaves one column on the line (XMR at a millionth of a column, as mrest).
.include ../cells/rx_sink.spice
.include ../cells/rx_sink_lvt.spice
.include ../cells/rx_src.spice
.param ncolr=1000
.param mrestr={max(ncolr - 1, 1e-6)}
.subckt colref_n D G S w=30 l=6 n=1
XM D G S S sky130_fd_pr__nfet_01v8 w={w} l={l} m={n} mult={max(n, 1)} as={w * 0.29} ad={w * 0.29} ps={2 * (w + 0.29)} pd={2 * (w + 0.29)}
.ends colref_n
.subckt remote_sink_hi VDDR VSS PD OUT VCD
RC OUT o 1m
XRX VDDR VSS PD o line rx_sink_lvt w=40 l=8 k=1
XMC nd line VDDR colref_hi
VNS nd VCD 0
XMR VCD line VDDR colref_hi n={mrestr}
.ends remote_sink_hi
.subckt colref_p D G S w=10 l=10 n=1
XM D G S S sky130_fd_pr__pfet_01v8_lvt w={w} l={l} m={n} mult={max(n, 1)} as={w * 0.29} ad={w * 0.29} ps={2 * (w + 0.29)} pd={2 * (w + 0.29)}
.ends colref_p
.subckt remote_sink_mid VDDR VSS PD OUT VCD w=10 l=10
RC OUT o 1m
XRX VDDR VSS PD o line rx_sink_lvt w={w} l={l} k=1
XMC nd line VDDR colref_p w={w} l={l}
VNS nd VCD 0
XMR VCD line VDDR colref_p w={w} l={l} n={mrestr}
.ends remote_sink_mid
.subckt remote_sink_low VDDR VSS PD OUT VCD
RC OUT o 1m
XRX VDDR VSS PD o line rx_sink k=8
XMC nd line VDDR colref_low
VNS nd VCD 0
XMR VCD line VDDR colref_low n={mrestr}
.ends remote_sink_low
.subckt remote_src VDDR VSSR PD OUT VCD w=30 l=6
RC OUT o 1m
XRX VDDR VSSR PD o line rx_src w={w} l={l} k=1
XMC nd line VSSR colref_n w={w} l={l}
VNS VCD nd 0
XMR VCD line VSSR colref_n w={w} l={l} n={mrestr}
.ends remote_src

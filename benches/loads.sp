* loads.sp: the next-stage fixture for every VBPk of the benches.
* It models what one tap drives in use: a column's pfet bias copy, a 1:1 copy of that tap's output
* device XMO (the very device and size a column copies, design-review R14: nextstage on taps 1-3,
* pfet_01v8_lvt W 100 x L 20 as outcell; nextstage_mid on taps 4-6, pfet_01v8_lvt W 20 x L 20 as
* outcell_mid; nextstage_low on taps 7-12, pfet_01v8 W 100 x L 4 as outcell_low). Its source is on VDDL,
* a separate bench supply (the same rail in use), so that its current stays out of the IP's supply
* figure; its gate is on the bias line VBP; its drain is held at VDD/2 (VHALF, a bench source) through
* the 0 V source VNS that measures the current the next stage receives (i(v.xloadK.vns)).
* The bias line: cline is the whole line capacitance, routed shielded by VDD (the datasheet's routing
* rule, design-review R22), so it runs from VBP to VDDL, the rail the column's pfet copies from;
* cline_vss is the part of it that sees VSS instead (a line over substrate or beside VSS), zero unless
* a run sets it (--at cline_vss=...). Benches and rows set cline from 2p to 50p (--at cline=50p).
.param cline=2p
.param cline_vss=0
.subckt nextstage VDDL VSS VBP VHALF
XMN nd VBP VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=100 l=20 as=29 ad=29 ps=200.58 pd=200.58
VNS nd VHALF 0
CLINE VBP VDDL {cline - cline_vss}
CLVSS VBP VSS {cline_vss}
.ends nextstage
.subckt nextstage_mid VDDL VSS VBP VHALF
XMN nd VBP VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
VNS nd VHALF 0
CLINE VBP VDDL {cline - cline_vss}
CLVSS VBP VSS {cline_vss}
.ends nextstage_mid
.subckt nextstage_low VDDL VSS VBP VHALF
XMN nd VBP VDDL VDDL sky130_fd_pr__pfet_01v8 w=100 l=4 as=29 ad=29 ps=200.58 pd=200.58
VNS nd VHALF 0
CLINE VBP VDDL {cline - cline_vss}
CLVSS VBP VSS {cline_vss}
.ends nextstage_low

* loads.sp: the next-stage fixture for every VBPk of the benches.
* It models what one tap drives in use: a column's pfet bias copy, a 1:1 pfet_01v8_lvt copy of the
* output cell's XMO (same W and L; source on VDDL, a separate bench supply so that its current stays
* out of the IP's supply figure; gate on the bias line VBP), its drain held at VDD/2 (VHALF, a bench
* source) through the 0 V source VNS that measures the current the next stage receives
* (i(v.xloadK.vns)), and 2 pF from VBP to VSS for the column bias line.
.subckt nextstage VDDL VSS VBP VHALF
XMN nd VBP VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=100 l=20 as=29 ad=29 ps=200.58 pd=200.58
VNS nd VHALF 0
CLINE VBP VSS 2p
.ends nextstage

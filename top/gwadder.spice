* Gwadder top level: wires the six leaf cells of architecture.md, and holds no device of its own.
* Benches .include this file; signoff supplies each leaf (schematic or extracted) in its place.
.include ../cells/master.spice
.include ../cells/trim_res.spice
.include ../cells/splitter.spice
.include ../cells/outcell.spice
.include ../cells/ramp.spice
.include ../cells/comparator.spice

* VN and VR are test and compensation pins, open in use (Delbrueck 2.1 brings V_n out likewise).
.subckt gwadder VDD VSS PD VREF CLKC RST EN SRCH B4 B3 B2 B1 B0 CMP
+ VBP1 VBP2 VBP3 VBP4 VBP5 VBP6 VBP7 VBP8 VBP9 VBP10 VBP11 VBP12 VCP VN VR
* Master: the loop comes out once; VPD (MP1's diode) and VPG (the gates it drives) are joined here.
xmaster VDD VSS PD VR VN vk vpg vpg iout VCN VCP master
* trim_res has a VDD port beyond architecture.md: its nfet switches need the inverted bit (docs/review.md).
xtrim VR VSS B4 B3 B2 B1 B0 VDD trim_res
* Splitter: common gate VG at VSS (architecture.md, Headroom).
xsplit VDD VSS iout VSS t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 splitter
xout1 VDD VSS t1 VCN VBP1 outcell
xout2 VDD VSS t2 VCN VBP2 outcell
xout3 VDD VSS t3 VCN VBP3 outcell
xout4 VDD VSS t4 VCN VBP4 outcell
xout5 VDD VSS t5 VCN VBP5 outcell
xout6 VDD VSS t6 VCN VBP6 outcell
xout7 VDD VSS t7 VCN VBP7 outcell
xout8 VDD VSS t8 VCN VBP8 outcell
xout9 VDD VSS t9 VCN VBP9 outcell
xout10 VDD VSS t10 VCN VBP10 outcell
xout11 VDD VSS t11 VCN VBP11 outcell
xout12 VDD VSS t12 VCN VBP12 outcell
* Calibration ramp on tap 3's copy (delta from T9 during the search) and its comparator.
xramp VDD VSS VBP3 t9 VCP RST EN SRCH vramp ramp
xcomp VDD VSS vramp VREF CLKC CMP comparator
.ends gwadder

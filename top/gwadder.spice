* Gwadder top level: wires the leaf cells of architecture.md, and holds no device of its own.
* Benches .include this file; signoff supplies each leaf (schematic or extracted) in its place.
.include ../cells/master.spice
.include ../cells/trim_res.spice
.include ../cells/splitter.spice
.include ../cells/outcell.spice
.include ../cells/outcell_mid.spice
.include ../cells/outcell_low.spice
.include ../cells/curout.spice
.include ../cells/cursrc.spice
.include ../cells/ramp.spice
.include ../cells/comparator.spice
.include ../cells/boost.spice

* F2..F0 are the tracking's fine code (issue 16), after B0: trim_sar drives them (111 from reset and
* through the search); benches that run no logic drive them at 111 (benches/dcdrive.sp, hold.sp).
* VN and VR are test and compensation pins, open in use (Delbrueck 2.1 brings V_n out likewise).
.subckt gwadder VDD VSS PD VREF CLKC RST EN SRCH B4 B3 B2 B1 B0 F2 F1 F0 CMP
+ VBP1 VBP2 VBP3 VBP4 VBP5 VBP6 VBP7 VBP8 VBP9 VBP10 VBP11 VBP12 VCP VN VR
+ IS1 IS2 IS3 IS4 IS5 IS6 IS7 IS8 IS9 IS10 IS11 IS12 IP1 IP2 IP3 IP4 IP5 IP6
* Master: the loop comes out once; VPD (MP1's diode) and VPG (the gates it drives) are joined here.
xmaster VDD VSS PD VR VN vk vpg vpg iout VCP master
* trim_res: SRCH shorts its half-unit segment during the search (the search's delta, design-review R16);
* F2..F0 are its fine bits, which only tracking moves (issue 16; 111 from reset and through the search);
* VDD feeds the inverters of its switches (bit high = segment in).
xtrim VR VSS B4 B3 B2 B1 B0 F2 F1 F0 SRCH VDD trim_res
* Splitter: common gate VG at VSS (architecture.md, Headroom). It holds each readout's copies
* (design-review R29): ck, the drain of the output cell's copy of tap k; cr, the ramp's copy of tap 3;
* csk and cpk, the current outputs' copies (issue 12).
xsplit VDD VSS iout VSS t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12
+ c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 cr
+ cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cp1 cp2 cp3 cp4 cp5 cp6 splitter
* Boost (design-review R36): a start-up window after power-up and after PD's release in which each
* level-2 readout node t7..t12 gets a diode and a matched source referenced to t6/t7 (t1 biases the
* references' cascodes), so it charges at several times its own current; off in operation
* (cells/boost.spice). Its second, longer window ae
* sets the aids of outcell_low to hand over at the final current (cells/outcell_low.spice).
xboost VDD VSS PD vpg t1 t6 t7 t8 t9 t10 t11 t12 ae boost
* Output cells (design-review R14, R23-R25): a column copies each tap's output device, whose type and
* size follow the tap current: outcell (pfet_01v8_lvt W 40 x L 8, 1:1) on taps 1-3, outcell_mid
* (pfet_01v8_lvt W 10 x L 10, 1:1) on taps 4-6, outcell_low (8 units of pfet_01v8 W 12.5 x L 4 at 8 I_k;
* a column copies one unit) on taps 7-12. PD pulls every line to VDD (R24).
xout1 VDD VSS PD t1 c1 VBP1 outcell
xout2 VDD VSS PD t2 c2 VBP2 outcell
xout3 VDD VSS PD t3 c3 VBP3 outcell
xout4 VDD VSS PD t4 c4 VBP4 outcell_mid
xout5 VDD VSS PD t5 c5 VBP5 outcell_mid
xout6 VDD VSS PD t6 c6 VBP6 outcell_mid
xout7 VDD VSS PD t7 c7 VBP7 ae outcell_low
xout8 VDD VSS PD t8 c8 VBP8 ae outcell_low
xout9 VDD VSS PD t9 c9 VBP9 ae outcell_low
xout10 VDD VSS PD t10 c10 VBP10 ae outcell_low
xout11 VDD VSS PD t11 c11 VBP11 ae outcell_low
xout12 VDD VSS PD t12 c12 VBP12 ae outcell_low
* Current outputs (issue 12; design-review R26): ISk sinks I_m/2^k from a remote group's own pfet diode
* (curout, every tap), IPk sources it into a remote group's own nfet diode (cursrc, taps 1-6). Each
* copies its readout through its own unit in the core. An unused output may be left open. PD turns
* them off.
xis1 VDD VSS PD t1 cs1 IS1 curout
xis2 VDD VSS PD t2 cs2 IS2 curout
xis3 VDD VSS PD t3 cs3 IS3 curout
xis4 VDD VSS PD t4 cs4 IS4 curout
xis5 VDD VSS PD t5 cs5 IS5 curout
xis6 VDD VSS PD t6 cs6 IS6 curout
xis7 VDD VSS PD t7 cs7 IS7 curout
xis8 VDD VSS PD t8 cs8 IS8 curout
xis9 VDD VSS PD t9 cs9 IS9 curout
xis10 VDD VSS PD t10 cs10 IS10 curout
xis11 VDD VSS PD t11 cs11 IS11 curout
xis12 VDD VSS PD t12 cs12 IS12 curout
xip1 VDD VSS PD t1 cp1 IP1 cursrc
xip2 VDD VSS PD t2 cp2 IP2 cursrc
xip3 VDD VSS PD t3 cp3 IP3 cursrc
xip4 VDD VSS PD t4 cp4 IP4 cursrc
xip5 VDD VSS PD t5 cp5 IP5 cursrc
xip6 VDD VSS PD t6 cp6 IP6 cursrc
* Calibration ramp: its own copy of tap 3's readout t3, never the column line VBP3 (design-review R15).
xramp VDD VSS t3 cr VCP RST EN vramp ramp
xcomp VDD VSS vramp VREF CLKC CMP comparator
.ends gwadder

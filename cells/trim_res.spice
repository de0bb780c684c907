* trim_res: 5-bit binary trim resistor of the master bias (architecture.md, Budgets: Trim range and
* Trim quantization; design-review R13, R16).
* The master sets I_m = U_T ln(M) / R (Delbrueck and van Schaik, "Bias Current Generators with Wide
* Dynamic Range", sec. 2.1, eq. 1), so R is the trim: code up = R up = I_m down = ramp slope down.
* R = a fixed base string of 23 units from VR, then segments of 16, 8, 4, 2 and 1 units, then a
* half-unit segment, toward VSS: R = (23 + code + 1/2) u with SRCH low, (23 + code) u with SRCH high.
* Every unit u is one res_high_po instance of the same size (w=5.73 l=4.16: 325 ohm/sq body over
* (l+0.247)/w = 0.77 sq + 346 ohm*um head / 5.89 um: 0.250 + 0.059 = 0.31 kohm, 308 ohm in ngspice
* at tt; the wide body holds the head (contact) share to a fifth).
* Range: the cal bench put the target (the R whose verify slope is 0.1 V/us) at 26.75, 37.3 and
* 55.7 units of the first cut's 290 ohm at ss, tt and ff: 2.08:1, 29 codes of 31. The unit went up
* 6.4% (l 3.83 -> 4.16) and the base down from 26 to 23 units, so the same targets sit at 25.1, 35.1
* and 52.3 units of 308 ohm: codes 2 (ss), 12 (tt), 29 (ff) in cal with SRCH's half unit, which
* leaves 2.2 codes (8.6% of slope) below the ss target and 2.7 codes (5.2%) above the ff one for
* mismatch (a code's window reaches half a code beyond it).
* The worst step is then the ss one, u / 25 u = 4.0% (+-2.0% after the centred search).
* Each segment has an nfet_01v8 switch across it, driven by an inverter of its bit: bit high = switch
* off = segment in. Design-review R13: the switch of the segment of weight w is made of 16/w parallel
* unit switches, so its R_on is w * R_on(unit) / 16, proportional to the weight (R_on <= u/20 at the
* LSB): every step is then w * (u - R_on(unit)/16), binary-exact whatever the corner does to R_on.
* Fine segment (issue 16; design-review R33, R34): three sub-LSB bits F2..F0 that only tracking moves
* (the search leaves them at 111, their power-up value: R is then exactly the 5-bit ladder's). A
* tracking step of one LSB moved every tap by 2.7-4.0%; one step of the fine code moves it by 1/8 of
* that, 0.23-0.50%, inside the 1% limit (aim 0.5%) at every corner. Each fine bit shunts one unit of
* the base string (XR20, XR21, XR22) by a string of units and a switch: bit low = switch on = that
* unit paralleled, R lower; bit high = switch off = R as without the fine segment. The shunt of the
* bit of weight 1/2^k (k = 1, 2, 3) is 2^k - 1 units in series with 2^(4-k) unit switches in parallel,
* i.e. (2^k - 1) u + 2^k r with r = R_on(unit switch)/16, the R_on per unit of weight of every coarse
* switch. A unit u paralleled by it loses u^2 / (u + (2^k - 1) u + 2^k r) = u^2 / (2^k (u + r)), and a
* coarse step is u - r, so each fine weight is (u - r) / 2^k times 1 / (1 - (r/u)^2) = 1.0007 at r = 8
* ohm, u = 308 ohm: the fine steps are binary in the coarse step whatever the corner does to R_on
* (R_on enters at second order), and the carry (fine 111 -> 000, code + 1) is a fine step, not a jump.
* With the combined code K = 8 code + fine (0..255): R = (23 + code + 1/2 - (7 - fine)/8) u, SRCH low.
* XR0 is the unit that touches VR: I_m = @r.<path>.xr0.rbody[i].
* Ports: VR (top of the ladder), VSS, B4..B0 (logic levels 0 / VDD), F2..F0 (the fine bits, logic
* levels; 111 at power-up), SRCH (high during the search: the half-unit segment shorted), VDD (the
* inverters' supply).
.subckt trim_res VR VSS B4 B3 B2 B1 B0 F2 F1 F0 SRCH VDD
* Base string: 23 units from VR (with the unit and the 31 binary units below it, the calibrated
* code sits near 2 at ss, 12 at tt and 29 at ff: about two codes spare at each end, see the header).
XR0 VR nb1 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR1 nb1 nb2 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR2 nb2 nb3 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR3 nb3 nb4 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR4 nb4 nb5 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR5 nb5 nb6 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR6 nb6 nb7 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR7 nb7 nb8 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR8 nb8 nb9 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR9 nb9 nb10 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR10 nb10 nb11 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR11 nb11 nb12 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR12 nb12 nb13 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR13 nb13 nb14 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR14 nb14 nb15 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR15 nb15 nb16 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR16 nb16 nb17 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR17 nb17 nb18 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR18 nb18 nb19 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR19 nb19 nb20 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR20 nb20 nb21 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR21 nb21 nb22 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR22 nb22 s16 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
* Segment of 16 unit(s) between s16 and s8, bit B4.
XR23 s16 s16_1 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR24 s16_1 s16_2 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR25 s16_2 s16_3 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR26 s16_3 s16_4 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR27 s16_4 s16_5 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR28 s16_5 s16_6 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR29 s16_6 s16_7 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR30 s16_7 s16_8 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR31 s16_8 s16_9 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR32 s16_9 s16_10 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR33 s16_10 s16_11 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR34 s16_11 s16_12 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR35 s16_12 s16_13 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR36 s16_13 s16_14 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR37 s16_14 s16_15 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR38 s16_15 s8 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
* Segment of 8 unit(s) between s8 and s4, bit B3.
XR39 s8 s8_1 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR40 s8_1 s8_2 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR41 s8_2 s8_3 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR42 s8_3 s8_4 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR43 s8_4 s8_5 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR44 s8_5 s8_6 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR45 s8_6 s8_7 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR46 s8_7 s4 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
* Segment of 4 unit(s) between s4 and s2, bit B2.
XR47 s4 s4_1 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR48 s4_1 s4_2 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR49 s4_2 s4_3 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR50 s4_3 s2 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
* Segment of 2 unit(s) between s2 and s1, bit B1.
XR51 s2 s2_1 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XR52 s2_1 s1 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
* Segment of 1 unit(s) between s1 and sh, bit B0.
XR53 s1 sh VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
* Half-unit segment between sh and VSS (two units in parallel), shorted while SRCH is high: during
* the search R is half an LSB lower at every code, so the search decides on the slope half a step
* above the verify ramp's, which centres the final error in the step (design-review R16).
XRH0 sh VSS VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XRH1 sh VSS VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
* Switch of bit B4 (weight 16): 1 unit switch(es) in parallel, R_on = 16/16 of a unit's.
* Unit switch w=15 l=0.5: R_on ~ 130 ohm at V_GS = VDD (tt), so ~8 ohm per unit of weight = u/38.
XS4_0 s16 gb4 s8 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
* Switch of bit B3 (weight 8): 2 unit switch(es) in parallel, R_on = 8/16 of a unit's.
XS3_0 s8 gb3 s4 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XS3_1 s8 gb3 s4 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
* Switch of bit B2 (weight 4): 4 unit switch(es) in parallel, R_on = 4/16 of a unit's.
XS2_0 s4 gb2 s2 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XS2_1 s4 gb2 s2 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XS2_2 s4 gb2 s2 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XS2_3 s4 gb2 s2 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
* Switch of bit B1 (weight 2): 8 unit switch(es) in parallel, R_on = 2/16 of a unit's.
XS1_0 s2 gb1 s1 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XS1_1 s2 gb1 s1 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XS1_2 s2 gb1 s1 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XS1_3 s2 gb1 s1 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XS1_4 s2 gb1 s1 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XS1_5 s2 gb1 s1 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XS1_6 s2 gb1 s1 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XS1_7 s2 gb1 s1 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
* Switch of bit B0 (weight 1): 16 unit switch(es) in parallel, R_on = 1/16 of a unit's.
XS0_0 s1 gb0 sh VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XS0_1 s1 gb0 sh VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XS0_2 s1 gb0 sh VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XS0_3 s1 gb0 sh VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XS0_4 s1 gb0 sh VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XS0_5 s1 gb0 sh VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XS0_6 s1 gb0 sh VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XS0_7 s1 gb0 sh VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XS0_8 s1 gb0 sh VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XS0_9 s1 gb0 sh VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XS0_10 s1 gb0 sh VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XS0_11 s1 gb0 sh VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XS0_12 s1 gb0 sh VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XS0_13 s1 gb0 sh VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XS0_14 s1 gb0 sh VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XS0_15 s1 gb0 sh VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
* Switch of the half-unit segment (weight 1/2): 32 unit switches in parallel, R_on = 1/32 of a unit's,
* so the half step is (u - R_on(unit)/16)/2, exactly half of every binary step (as above).
XSH_0 sh gsh VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XSH_1 sh gsh VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XSH_2 sh gsh VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XSH_3 sh gsh VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XSH_4 sh gsh VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XSH_5 sh gsh VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XSH_6 sh gsh VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XSH_7 sh gsh VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XSH_8 sh gsh VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XSH_9 sh gsh VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XSH_10 sh gsh VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XSH_11 sh gsh VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XSH_12 sh gsh VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XSH_13 sh gsh VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XSH_14 sh gsh VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XSH_15 sh gsh VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XSH_16 sh gsh VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XSH_17 sh gsh VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XSH_18 sh gsh VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XSH_19 sh gsh VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XSH_20 sh gsh VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XSH_21 sh gsh VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XSH_22 sh gsh VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XSH_23 sh gsh VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XSH_24 sh gsh VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XSH_25 sh gsh VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XSH_26 sh gsh VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XSH_27 sh gsh VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XSH_28 sh gsh VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XSH_29 sh gsh VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XSH_30 sh gsh VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XSH_31 sh gsh VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
* Fine segment (header): shunts across the last three base units, whose nodes sit near V_R (<= 0.1 V),
* so every shunt switch sees V_GS >= VDD - 0.1 V when on, as the coarse switches do. The shunt units
* are the ladder's own unit (same res_high_po size), so a fine weight follows the coarse step over
* temperature and corner; the switch counts keep R_on at 2^k r (header), exact in proportion to the
* shunt's units as every coarse switch is to its weight. Off, a switch leaks into a node pair that
* differs by one unit's drop (about 3 mV): nothing the master can see.
* F2 (weight 1/2 of the step): XR22 paralleled by one unit and 8 unit switches (R_on/8 = 2r).
XRF2_0 nb22 nf2 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XSF2_0 nf2 gf2 s16 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XSF2_1 nf2 gf2 s16 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XSF2_2 nf2 gf2 s16 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XSF2_3 nf2 gf2 s16 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XSF2_4 nf2 gf2 s16 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XSF2_5 nf2 gf2 s16 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XSF2_6 nf2 gf2 s16 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XSF2_7 nf2 gf2 s16 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
* F1 (weight 1/4): XR21 paralleled by three units in series and 4 unit switches (R_on/4 = 4r).
XRF1_0 nb21 nf1_1 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XRF1_1 nf1_1 nf1_2 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XRF1_2 nf1_2 nf1 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XSF1_0 nf1 gf1 nb22 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XSF1_1 nf1 gf1 nb22 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XSF1_2 nf1 gf1 nb22 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XSF1_3 nf1 gf1 nb22 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
* F0 (weight 1/8): XR20 paralleled by seven units in series and 2 unit switches (R_on/2 = 8r).
XRF0_0 nb20 nf0_1 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XRF0_1 nf0_1 nf0_2 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XRF0_2 nf0_2 nf0_3 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XRF0_3 nf0_3 nf0_4 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XRF0_4 nf0_4 nf0_5 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XRF0_5 nf0_5 nf0_6 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XRF0_6 nf0_6 nf0 VSS sky130_fd_pr__res_high_po w=5.73 l=4.16
XSF0_0 nf0 gf0 nb21 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XSF0_1 nf0 gf0 nb21 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
* Fine bit inverters (switch gate = NOT bit), as the coarse bits' (F2's 8 switches are B1's load).
XIF2P gf2 F2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XIF2N gf2 F2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XIF1P gf1 F1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XIF1N gf1 F1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XIF0P gf0 F0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XIF0N gf0 F0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* SRCH buffer (two inverters, the same as the bit inverters): gsh = SRCH, driven from VDD.
XIHP nsh SRCH VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XIHN nsh SRCH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XIGP gsh nsh VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XIGN gsh nsh VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* Bit inverters (switch gate = NOT bit): L = 1 pfet and L = 0.5 nfet hold the off device's leakage
* at ff 70 C to ~1 nA (power-down current); they charge the largest switch gate (~1 pF) in ~50 ns.
XI4P gb4 B4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XI4N gb4 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XI3P gb3 B3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XI3N gb3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XI2P gb2 B2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XI2N gb2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XI1P gb1 B1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XI1N gb1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XI0P gb0 B0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XI0N gb0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends trim_res

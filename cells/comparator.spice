* comparator: the calibration comparator of Gwadder (architecture.md, Operation 2; Budgets: Trim
* quantization, comparator offset 3 sigma 0.26% of VREF = 0.8 V, so sigma <= 0.7 mV).
* A StrongARM latch with an nfet input pair (common mode VREF = 0.8 V); its outputs P and Q, each
* buffered by an inverter, drive a NOR SR latch that holds the decision for the whole clock: OUT
* goes high when INP > INN at the rising edge of CLK and stays until the next decision.
* CLK low: XMT off (no path from VDD to VSS), XMR1-XMR4 precharge the latch outputs P, Q and the
* pair's drains X, Y to VDD; the SR latch sees PB = QB = 0 and holds. Static current 0.
* CLK high: XMT pulls the common source down, the pair discharges X and Y at rates set by INP and
* INN; when the faster side passes V_tn the cross-coupled pairs regenerate. INP > INN: X falls
* first, so P (above X) falls to VSS and Q stays at VDD: PB rises and sets the SR latch.
* Headroom (ss, 1.62 V, 0 C): the pair sees V_GS = 0.8 V at the start of evaluation against
* V_tn ~ 0.65 V with L 6; the decision is slower there but takes < 50 ns of the 500 ns high phase.
.subckt comparator VDD VSS INP INN CLK OUT

* --- StrongARM latch ---
* Tail: a switch (triode once CLK is high); W/L 4 sets the evaluation current of ~ 20-40 uA
XMT cs CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* Input pair: 90 um^2 each, sigma(VT) = 3.36/sqrt(90) = 0.35 mV, 0.50 mV for the pair; W 15 x L 6
* (its kickback on the ramp node is made common mode by XRM and XCM below)
XMI1 X INP cs VSS sky130_fd_pr__nfet_01v8 w=15 l=6 as=4.35 ad=4.35 ps=30.58 pd=30.58
XMI2 Y inm cs VSS sky130_fd_pr__nfet_01v8 w=15 l=6 as=4.35 ad=4.35 ps=30.58 pd=30.58
* Latch nfets: 20 um^2 each, sigma(VT) 0.75 mV, divided by the pair's gain during integration
* (~ gm/ID x V_tn / 2 ~ 3) before it reaches the input: 0.25 mV each
XMN1 P Q X VSS sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMN2 Q P Y VSS sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
* Latch pfets (lvt): 20 um^2 each, sigma(VT) 2.4 mV; they conduct only once P or Q has fallen
* by |V_tp|, by when the imbalance is ~ 10 times the input's: 0.24 mV each
XMP1 P Q VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMP2 Q P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
* Precharge switches (lvt, off while CLK is high): small, their mismatch ends with the precharge
XMR1 P CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMR2 Q CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMR3 X CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMR4 Y CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

* --- P and Q buffered by identical inverters, then a NOR SR latch ---
* The inverters give P and Q the same load whatever the latch holds (a NAND latch read directly
* loaded them by its state and gave +0.55 mV of systematic offset); their inputs are high while
* CLK is low, so PB = QB = 0 and the latch holds. P low (INP > INN) sets OUT.
XIPN PB P VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XIPP PB P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XIQN QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XIQP QB Q VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
* S = NOR(QB, SB): high once set, SB = NOR(PB, S); minimum nfets. Every static-logic pfet has
* L 2: an off lvt pfet of L 0.35 leaks 270 nA/um at ff 70 C, of L 2 0.56 nA/um (clock stopped: ~0).
* Internal series nodes are nsa, nsb: SPICE names ignore case, so 'sb' would be SB itself.
XSA1 S QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XSA2 S SB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XSA3 nsa QB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSA4 S SB nsa VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSB1 SB PB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XSB2 SB S VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XSB3 nsb PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSB4 SB S nsb VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* Output buffer: two inverters (OUT = S), so the load on OUT does not reach the latch
XBA1 so S VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XBA2 so S VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XBB1 OUT so VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XBB2 OUT so VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* Matched input impedance (docs/failures.md). At CLK's rise the input pair turns on and draws its
* channel charge from the gates, and the latch kicks back through them as it regenerates: on the
* 12.5 pF ramp node that was a -15..-18 mV step at each strobe, while the bench's ideal VREF took none,
* so the decision point sat +7 mV above VREF (~0.9% of the slope). INN now reaches its device through
* XRM into XCM, a copy of the ramp's MIM: both gates see the same capacitance and the same kick, which
* becomes common mode. XRM*XCM = 1.2 us: still for the ~30 ns of a decision, settled (to 1e-5)
* in the 13 us between strobes. What is left is the ramp's own rise during the decision,
* -2.1..-2.9 mV at ss..ff (a scratch strobe test: ideal 1.25 uA into 12.5 pF).
XRM INN inm VSS sky130_fd_pr__res_high_po w=0.35 l=109
XCM inm VSS sky130_fd_pr__cap_mim_m3_1 w=78.35 l=78.35
.ends comparator

* Gwadder bench fixture: the whole generator as xdut, every tap loaded by the product load.
* Included by the benches of the top (cal, taps, noise, psr, startup, pdrelease, limitcycle, pdown).
* A bench that includes it drives: vdd (the IP's supply), pd, vref, clkc, rst, en, srch, b4..b0,
* and reads cmp, vbp1..vbp12, vcp, vn, vr. The columns draw from the column rail VDDL, not from vdd,
* so the IP's supply current is the current of the bench's vdd source alone.
.include ../top/gwadder.spice
.include loads.sp

xdut vdd 0 pd vref clkc rst en srch b4 b3 b2 b1 b0 cmp
+ vbp1 vbp2 vbp3 vbp4 vbp5 vbp6 vbp7 vbp8 vbp9 vbp10 vbp11 vbp12 vcp vn vr gwadder

* The column rail VDDL follows the IP's supply in every bench (one rail on a chip: design-review R23),
* dvcol below it (design-review R26; 0 unless a run sets it). ecolr copies V(VDD) without loading it;
* the source vddl takes dvcol off, and its current i(vddl) is what the columns draw from their rail.
.param dvcol=0
ecolr colr 0 vdd 0 1
vddl colr vddl {dvcol}
* The columns' drains: vcol at full VDD (VDD/2 unless a run sets it), in proportion to V(VDD) while
* the supply ramps. The 0 V source vcold carries every column's drain current; psr.sp and taps.sp
* alter ecold's gain and vcold's level.
.param vcol={vdd/2}
ecold cdr 0 vdd 0 {vcol/vdd}
vcold cdr vcd 0

* The product load of each line (benches/loads.sp): ncol columns of the column reference device of
* the tap's group (one of them measured, i(v.xloadK.vns)) and the line capacitance cline.
xload1 vddl 0 vbp1 vcd nextstage
xload2 vddl 0 vbp2 vcd nextstage
xload3 vddl 0 vbp3 vcd nextstage
xload4 vddl 0 vbp4 vcd nextstage_mid
xload5 vddl 0 vbp5 vcd nextstage_mid
xload6 vddl 0 vbp6 vcd nextstage_mid
xload7 vddl 0 vbp7 vcd nextstage_low
xload8 vddl 0 vbp8 vcd nextstage_low
xload9 vddl 0 vbp9 vcd nextstage_low
xload10 vddl 0 vbp10 vcd nextstage_low
xload11 vddl 0 vbp11 vcd nextstage_low
xload12 vddl 0 vbp12 vcd nextstage_low

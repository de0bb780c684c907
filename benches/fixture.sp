* Gwadder bench fixture: the whole generator as xdut, every tap loaded by the product load.
* Included by the benches of the top (cal, taps, noise, psr, startup, pdrelease, limitcycle, pdown).
* A bench that includes it drives: vdd (the IP's supply), pd, vref, clkc, rst, en, srch, b4..b0, f2..f0,
* and reads cmp, vbp1..vbp12, vcp, vn, vr; the current outputs is1..is12 and ip1..ip6 each feed a remote
* group's own diode (benches/loads.sp, xrs1..xrs12 and xrp1..xrp6). The columns draw from the column rail VDDL, not from vdd,
* so the IP's supply current is the current of the bench's vdd source alone.
.include ../top/gwadder.spice
.include loads.sp

xdut vdd 0 pd vref clkc rst en srch b4 b3 b2 b1 b0 f2 f1 f0 cmp
+ vbp1 vbp2 vbp3 vbp4 vbp5 vbp6 vbp7 vbp8 vbp9 vbp10 vbp11 vbp12 vcp vn vr
+ is1 is2 is3 is4 is5 is6 is7 is8 is9 is10 is11 is12 ip1 ip2 ip3 ip4 ip5 ip6 gwadder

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

* Every current output in use (issue 12): each into a remote group of a thousand columns through the
* IP's receiver (issue 16; benches/loads.sp), the sinks' groups on their own rail VDDR (dvr above the
* IP's VDD, following it), the sources' on their own VSSR (dvs above the IP's VSS; their receivers' upper
* rail is VDDR); dvr and dvs are 0 unless a run sets them (benches/remote.sp alters vddr and vssr to
* +-50 mV). Each group's PD input is the bench's PD. The remote columns' drains follow their own group's
* rails: the sinks' pfet columns' drains vcds at vcol/vdd of VDDR (V(vcds) = vcol at dvr = 0, and in
* proportion while the supply ramps), the sources' nfet columns' drains vcdp the same share of VDDR - VSSR
* above VSSR; benches/psr.sp sets gds = 1, ods = vcol - vdd, gdp = 0, odp = vcol (the drains at vcol
* from their group's rail, so a ripple of that rail leaves each column's V_DS fixed: i(v.xrsK.vns) is
* the current that the receiver's line sets).
.param dvr=0 dvs=0
erem remr 0 vdd 0 1
vddr vddr remr {dvr}
vssr vssr 0 {dvs}
vgds gdsn 0 {vcol/vdd}
vods odsn 0 0
vgdp gdpn 0 {vcol/vdd}
vodp odpn 0 0
bcds vcds 0 v = v(gdsn) * v(vddr) + v(odsn)
bcdp vcdp 0 v = v(vssr) + v(gdpn) * (v(vddr) - v(vssr)) + v(odpn)
xrs1 vddr 0 pd is1 vcds remote_sink_hi
xrs2 vddr 0 pd is2 vcds remote_sink_hi
xrs3 vddr 0 pd is3 vcds remote_sink_hi
xrs4 vddr 0 pd is4 vcds remote_sink_mid
xrs5 vddr 0 pd is5 vcds remote_sink_mid w=4 l=10
xrs6 vddr 0 pd is6 vcds remote_sink_mid w=2 l=10
xrs7 vddr 0 pd is7 vcds remote_sink_low
xrs8 vddr 0 pd is8 vcds remote_sink_low
xrs9 vddr 0 pd is9 vcds remote_sink_low
xrs10 vddr 0 pd is10 vcds remote_sink_low
xrs11 vddr 0 pd is11 vcds remote_sink_low
xrs12 vddr 0 pd is12 vcds remote_sink_low
xrp1 vddr vssr pd ip1 vcdp remote_src w=30 l=6
xrp2 vddr vssr pd ip2 vcdp remote_src w=10 l=10
xrp3 vddr vssr pd ip3 vcdp remote_src w=4 l=8
xrp4 vddr vssr pd ip4 vcdp remote_src w=4 l=8
xrp5 vddr vssr pd ip5 vcdp remote_src w=2 l=16
xrp6 vddr vssr pd ip6 vcdp remote_src w=2 l=16

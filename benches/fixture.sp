* Gwadder bench fixture: the whole generator as xdut, every tap loaded by its next stage.
* Included by the benches of the top (cal, taps, noise, startup, pdrelease, limitcycle, pdown).
* A bench that includes it drives: vdd (the IP's supply), pd, vref, clkc, rst, en, srch, b4..b0,
* and reads cmp, vbp1..vbp12, vcp, vn, vr. The next stages draw from their own supply vddl,
* so the IP's supply current is the current of the bench's vdd source alone.
.include ../top/gwadder.spice
.include loads.sp

xdut vdd 0 pd vref clkc rst en srch b4 b3 b2 b1 b0 cmp
+ vbp1 vbp2 vbp3 vbp4 vbp5 vbp6 vbp7 vbp8 vbp9 vbp10 vbp11 vbp12 vcp vn vr gwadder

* Next stages (benches/loads.sp): a 1:1 copy of each tap's output device with its drain at VDD/2, and the
* bias line (cline, 2 pF unless a run sets it, to VDDL; cline_vss of it to VSS).
vddl vddl 0 {vdd}
vhalf vhalf 0 {vdd/2}
xload1 vddl 0 vbp1 vhalf nextstage
xload2 vddl 0 vbp2 vhalf nextstage
xload3 vddl 0 vbp3 vhalf nextstage
xload4 vddl 0 vbp4 vhalf nextstage_mid
xload5 vddl 0 vbp5 vhalf nextstage_mid
xload6 vddl 0 vbp6 vhalf nextstage_mid
xload7 vddl 0 vbp7 vhalf nextstage_low
xload8 vddl 0 vbp8 vhalf nextstage_low
xload9 vddl 0 vbp9 vhalf nextstage_low
xload10 vddl 0 vbp10 vhalf nextstage_low
xload11 vddl 0 vbp11 vhalf nextstage_low
xload12 vddl 0 vbp12 vhalf nextstage_low

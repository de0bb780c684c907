* Gwadder bench fixture: the DC drives of the taps, noise and psr benches, as sources that
* benches/dcsearch.inc alters (code B4..B0, RST, EN, SRCH), and the nodesets that put the master's
* operating point on its running branch (the kick-start does nothing at DC: design-review R3).
* vn_start and vr_start are parameters, so that one run can start from VN = 0 (R3's recorded run).
* VREF carries the AC unit that .noise needs of its input source.
* The fine bits of tracking (F2..F0, issue 16) at 111, their power-up value and their value through
* the search (benches/track.py alters them to walk the fine code).
vvdd vdd 0 {vdd}
vpd pd 0 0
vref vref 0 0.8 ac 1
vclkc clkc 0 0
vrst rst 0 {vdd}
ven en 0 0
vsrch srch 0 0
vb4 b4 0 {vdd}
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vf2 f2 0 {vdd}
vf1 f1 0 {vdd}
vf0 f0 0 {vdd}

.param vn_start=0.45
.param vr_start=0.09
.nodeset v(vn)={vn_start} v(vr)={vr_start}

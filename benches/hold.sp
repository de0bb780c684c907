* Gwadder bench fixture: the trim logic's outputs as they stand before calibration (its reset state),
* for the benches of the master's start-up and stability that run no search. The levels follow the
* supply: RST high, code 10000, EN, SRCH and CLKC low; VREF at 0.8 V. PD is the bench's own.
vref vref 0 0.8
vclkc clkc 0 0
erst rst 0 vdd 0 1
ven en 0 0
vsrch srch 0 0
eb4 b4 0 vdd 0 1
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

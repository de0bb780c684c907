* Gwadder bench fixture: the trim logic's outputs as they stand before calibration (its reset state),
* for the benches of the master's start-up and stability that run no search. The levels follow the
* supply: RST high, code {code} (10000 = 16, the reset code, by default), EN, SRCH and CLKC low; VREF at
* 0.8 V. PD is the bench's own. A run may set another code (--at code=N): pdrelease runs at the two
* ends of the trim range too, which bound every code the search can reach.
* The fine bits of tracking (F2..F0, issue 16) at 111, their value from reset and through the search,
* following the supply as the logic's outputs would.
.param code=16
vref vref 0 0.8
vclkc clkc 0 0
erst rst 0 vdd 0 1
ven en 0 0
vsrch srch 0 0
eb4 b4 0 vdd 0 {floor(code / 16) - 2 * floor(code / 32)}
eb3 b3 0 vdd 0 {floor(code / 8) - 2 * floor(code / 16)}
eb2 b2 0 vdd 0 {floor(code / 4) - 2 * floor(code / 8)}
eb1 b1 0 vdd 0 {floor(code / 2) - 2 * floor(code / 4)}
eb0 b0 0 vdd 0 {code - 2 * floor(code / 2)}
ef2 f2 0 vdd 0 1
ef1 f1 0 vdd 0 1
ef0 f0 0 vdd 0 1

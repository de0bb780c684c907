* Gwadder power-down current: PD high from the start, supply up in 10 us; idd_na is the mean current of
* the IP's supply (the vdd source alone) over 1.8-2 ms (stretch row pd_current, judged at 70 C). The run
* is long because a bias line that nothing pulls up drifts to VDD on leakage currents only: at 100 us
* the first cut's lines still read ~150 nA. idd_cols_na is the mean current over the same window that
* the product load's columns draw from their rail (i(vddl): ncol columns on every line, benches/loads.sp;
* design-review R24), which the IP's supply does not carry: in power-down every column should be off.
.include fixture.sp

.param tramp=10u

vvdd vdd 0 pwl(0 0 {tramp} {vdd})
epd pd 0 vdd 0 1
.include hold.sp

.tran 1u 2m

.control
save vdd i(vvdd) i(vddl)
run
meas tran idd avg i(vvdd) from=1.8m to=2m
let idd_na = -idd * 1e9
echo "idd_na = $&idd_na"
meas tran icols avg i(vddl) from=1.8m to=2m
let idd_cols_na = icols * 1e9
echo "idd_cols_na = $&idd_cols_na"
.endc
.end

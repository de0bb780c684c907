* Gwadder power-down current: PD high from the start, supply up in 10 us; idd_na is the mean current of
* the IP's supply over 1.8-2 ms (stretch row pd_current, judged at 70 C). The run is long because the
* bias lines (output devices, next-stage gates and 2 pF each) drift up to VDD on leakage currents: at
* 100 us that charging still read ~150 nA. The next stages draw from their own supply and are not counted.
.include fixture.sp

.param tramp=10u

vvdd vdd 0 pwl(0 0 {tramp} {vdd})
epd pd 0 vdd 0 1
.include hold.sp

.tran 1u 2m

.control
save vdd i(vvdd)
run
meas tran idd avg i(vvdd) from=1.8m to=2m
let idd_na = -idd * 1e9
echo "idd_na = $&idd_na"
.endc
.end

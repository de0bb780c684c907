* Gwadder power-down current: PD high from the start, supply up in 10 us; idd_na is the mean current of
* the IP's supply over 80-100 us (stretch row pd_current, judged at 70 C). The next stages draw from
* their own supply and are not counted.
.include fixture.sp

.param tramp=10u

vvdd vdd 0 pwl(0 0 {tramp} {vdd})
epd pd 0 vdd 0 1
.include hold.sp

.tran 100n 100u

.control
save vdd i(vvdd)
run
meas tran idd avg i(vvdd) from=80u to=100u
let idd_na = -idd * 1e9
echo "idd_na = $&idd_na"
.endc
.end

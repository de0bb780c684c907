# Design failures

Each failure met while building Gwadder: what failed, its cause, its fix. Newest last.

## Issue 2: first cut

- **pfet gm/ID tables at the wrong bias.** The sweep's drain source of the pfets copied V_GS with the sign
  applied twice, so the drain sat above the source and the pfet tables described a reverse-biased
  device. Cause: the voltage-controlled source that tracks V_GS/2 carried the polarity that V_GS
  already had. Fix: the gain is +0.5 for both kinds (`gmid/sweep.py`); the tables were made again.
- **Trim code direction impossible with seven ports.** "Bit high = segment in" needs each nfet switch
  driven by the inverted bit, and an inverter needs a supply; a passive network cannot raise its
  resistance when a switch turns on. Fix: trim_res has an eighth port, VDD, and one inverter a bit
  (architecture.md's port table lists seven; the top wires the eighth).
- **IOUT 1.4% below I_m at ff.** The power-down pull-up MPU (lvt, L 0.35) leaked 0.16 uA into VPD at
  70 C. Fix: MPU at L 2, W 1; the copy error at ff is then +0.49% (master_op).
- **Power-down current 774 nA at ff, 70 C.** Short-L lvt pfets of the PD inverter and the trim bit
  inverters (L 0.35) leaked at V_GS = 0. Fix: inverter pfets at L 1, nfets at L 0.5; 16 nA (operating point).
- **First ladder missed the corner targets** (tt at code 20, ff beyond 31). Cause: the range was set from
  the ideal U_T ln 32 / R, while MN2 runs at gm/ID 23 (moderate inversion) and V_R is 109 mV at tt, not
  90 mV. Fix: unit raised from 243 to 290 Ohm and the base set to 26 units from the all-code sweeps
  (trim_sweep: tt lands at code 11, ss at 1, ff at 29).

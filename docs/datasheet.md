# Gwadder datasheet (first cut)

Bias generator IP for CMOS image sensor column readout, SKY130 (`$PDK_ROOT/sky130A`), 1.62-1.98 V,
0-70 C. Every figure below comes from the sign-off run of issue 2 (`signoff run
signoff/gwadder.toml`, verdict SIGNOFF OPEN, every cell from its schematic; no layout yet) unless it
names another run. Corners: tt 1.8 V 27 C; ss slow MOS, high R, high C, 1.62 V, 0 C; ff fast MOS,
low R, low C, 1.98 V, 70 C.

## Pins (`top/gwadder.spice`, subcircuit `gwadder`)

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62-1.98 V |
| PD | in | power-down, high = off; before DONE it aborts the trim search, which restarts 50 cycles after PD falls |
| VREF | in | 0.8 V comparator reference (the system supplies it) |
| CLKC, RST, EN, SRCH, B4..B0 | in | from the trim logic `rtl/trim_sar.sv` (strobe, ramp reset, ramp enable, delta, code) |
| CMP | out | comparator decision, to the trim logic |
| VBP1..VBP12 | out | bias gates: a column's pfet_01v8_lvt W 100 x L 20, source on VDD, copies I_m/2^k |
| VCP | out | cascode bias of the calibration ramp |
| VN, VR | test | compensation and test pins, open in use |

Trim logic `trim_sar` (clk 1 MHz, rst_n, pd, cmp -> code[4:0], rst, en, srch, clkc, done). Release rst_n
no earlier than 50 us after VDD reaches 1.62 V or PD falls; DONE rises 98 clock edges later.

## Figures

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Trimmed ramp slope error (limit ±3%) | -1.89% | -1.13% | -0.73% | cal |
| Untrimmed slope error | -11.7% | -36.5% | +30.0% | cal |
| Final trim code | 12 | 1 | 30 | cal |
| Cycles to DONE (limit 100) | 98 | 98 | 98 | cal |
| Supply current after calibration (limit 100 uA, tt) | 54.6 uA | 60.6 uA | 49.8 uA | cal |
| Worst tap ratio error, k = 1..12 (limit 5%) | 0.98% | 1.12% | 2.45% | taps |
| Tap 12 ratio error sigma, 30 samples (limit 3%) | 1.07% | | | taps |
| Next stage at VDD/2, worst error against I_m/2^k | 5.5% | 2.7% | 29.5% | taps |
| Tap 3 current noise, 10 Hz-100 kHz (limit 0.25%, stretch 0.1%) | 0.040% | 0.039% | 0.041% | noise |
| Master settling from VDD = 1.62 V, 10 us / 1 ms ramp (limit 50 us) | 0 / 0 us | 0.51 / 0 us | 0 / 0 us | startup |
| Master settling after PD release (limit 50 us) | 3.3 us | 6.3 us | 2.5 us | pdrelease |
| Power-down current at 70 C (stretch 100 nA) | 9.6 nA | 6.3 nA | 40 nA | pdown |
| Comparator decision offset sigma, 30 samples | 0.67 mV | | | comp |
| Master current I_m, code 10000 | 8.87 uA | 7.21 uA | 11.54 uA | startup |

"0 us" settling: the master was within 1% before the supply reached 1.62 V. The next-stage figure is for
the column designer: at ff, 70 C, tap 12's output device runs near triode (V_SG ~ 50 mV at 2.44 nA), so
a column copy at VDD/2 takes up to 29.5% more than the tap's own current; the tap's own current (the
specification's figure) is within 2.5%. Taps 10-12 reach their final current only hundreds of
microseconds after power-up (their bias lines carry ~20 pF each): tap 9 settles to 0.1% in 139-317 us.

![taps](img/taps.png)

![trim](img/trim.png)

`make plots` remakes both pictures from the logs of `make test` and `make trim` (`scripts/plots.py`).

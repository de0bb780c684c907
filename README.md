# Gwadder

Gwadder is a bias generator IP for the column readout of a CMOS image sensor, on SKY130, for 1.62 to
1.98 V and 0 to 70 C. A bootstrapped weak-inversion master makes 10 uA. At power-up a SystemVerilog
successive-approximation search trims the master's 5-bit resistor so that the 1.25 uA tap ramps a
12.5 pF MIM capacitor at 0.1 V/us against the 1 MHz clock. An R-2R MOS splitter then gives twelve
octave taps, I_m/2^k for k = 1 to 12, from 5 uA down to 2.44 nA, and output cells give the biases
VBP1 to VBP12. Every column shares them, so accuracy comes first, then current noise.

```
 VDD ─┬──────────────────┬───────────────────────┬────────────────────────────────────┐
      │ master           │ IOUT (I_m copy, lvt)  │                                    │
 PD ─►│  VN VK VPD─VPG   ├────────► splitter ─ T1..T12 ─► outcell ×12 ─► VBP1..VBP12
      │  VCN VCP         │          VG = VSS, 12 octaves                │ VBP3    T9   VCP
      │  VR              │          + nfet readouts                     ▼         ▼
      └──┬───────────────┘                             ramp: lvt copy of tap 3 (+δ from T9 in search)
         │ VR                                                 RST EN SRCH   │ VRAMP → 12.5 pF MIM
      trim_res ◄── B[4:0]                                                   ▼
                     ▲                             VREF 0.8 V ─► comparator (StrongARM) ◄─ CLKC
                     │                                                         │ CMP
                     └───────────── trim_sar (SystemVerilog) ◄─────────────────┘
                                     CLK 1 MHz, RST_N, PD ─► DONE
```

## Results

RESULTS_TABLE

## Use

    make typ     # the whole circuit at typical: start-up, the trim search in ngspice (d_cosim, Verilator), every tap loaded
    make test    # builds everything, runs `signoff run` whole on each configuration in signoff/, prints signoff/pending

Also: `make gmid` (gm/ID tables of the kit devices, under build/gmid), `make trim` (the all-code DC sweep of
master and trim resistor at tt), `make cal-pd` (the cal bench with a PD pulse in the middle of the search).

The project needs `signoff`, the sign-off tool of this workplace, on the PATH, with ngspice 45,
Verilator and the SKY130 kit under `$PDK_ROOT`. `signoff run` ends with one verdict line: only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the pending list,
`signoff/pending`, which `make test` prints: the figures not yet met and the parts not built yet.

## Layout of the repository

| Folder | What it holds |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a file: master, trim_res, splitter, outcell, ramp, comparator |
| `top/gwadder.spice` | wires the six cells; holds no device |
| `rtl/` | `trim_sar.sv`, the trim search; `trim_cosim.v`, its wrapper for ngspice's d_cosim |
| `benches/` | plain ngspice decks, one a bench, and the next-stage fixture `loads.sp` |
| `gmid/` | the gm/ID sweeps of the kit devices and their look-up |
| `signoff/` | `gwadder.toml` (the sign-off configuration), the locked limits' copy, `pending` |
| `docs/` | `failures.md` (design failures: cause, fix), `review.md` (the design review's findings, closed or open) |

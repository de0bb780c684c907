Gwadder comparator alone: input offset from a slow ramp around VREF = 0.8 V
* INN sits at 0.8 V; INP ramps linearly (fixed PWL, no noise) from 0.8 - 4.5 mV to 0.8 + 4.5 mV over
* 60 clock periods of 1 MHz: 0.15 mV a decision. OUT must be low after the first decisions; the
* first decision that sets OUT high gives offset_mv = V(INP) - V(INN) at that decision's rising CLK
* edge (the strobe before OUT's rise, found from the clock's own parameters). Nothing is printed
* if OUT never flips, or if it was already high at 10.9 us (INP = 0.8 - 2.9 mV). The .control
* block repeats the clock timing (first edge 0.5 us, period 1 us) and tend (60 us) as numbers.
.include ../cells/comparator.spice

.param per = 1u
.param tclk0 = 0.5u
.param span = 4.5m
.param tend = 60u
vdd vdd 0 {vdd}
vinn inn 0 0.8
vinp inp 0 pwl(0 {0.8 - span} {tend} {0.8 + span})
vclk clk 0 pulse(0 {vdd} {tclk0} 1n 1n {per/2 - 1n} {per})
* time step at most 1 ns: coarser steps (5-20 ns) let the latch resolve wrongly in ngspice
* a 20 fF load on OUT (an XSPICE bridge's input, or a gate)
cout out 0 20f

xdut vdd 0 inp inn clk out comparator

.control
set num_threads=1
save v(out) v(inp) v(inn) v(clk)
tran 0.5n 60u 0 1n
let tflip = -1
let vearly = -1
meas tran vearly find v(out) at=10.9u
meas tran tflip when v(out)=0.9 rise=1
if tflip > 10.9u
  if vearly > -1
    if vearly < 0.9
      let nedge = floor((tflip - 0.5u) / 1u)
      let tstrobe = 0.5u + nedge * 1u + 0.5n
      let vp = -1
      let vn = -1
      meas tran vp find v(inp) at=$&tstrobe
      meas tran vn find v(inn) at=$&tstrobe
      if vp > 0
        if vn > 0
          let off = 1e3 * (vp - vn)
          echo "offset_mv = $&off"
        end
      end
    end
  end
end
.endc
.end

* Gwadder: the trim search in DC operating points, as control commands (included inside a .control
* block by the taps and noise benches). It finds the code that the transistor search of the cal bench
* reaches at the same corner (second review, case 2: taps and noise are judged at the calibrated code,
* not at the untrimmed 10000). Each trial code is an operating point with RST, EN and SRCH high: the ramp
* cell's charging current (its copy of tap 3) then flows in its reset switch, and SRCH high leaves
* trim_res's half-unit segment out, as in the search (design-review R16); a bit is kept where that
* current over the ramp node's capacitance exceeds 0.1 V/us, as the comparator keeps it where
* VRAMP > VREF at the strobe. The node's capacitance is the MIM (read from the instance, so it follows
* the corner) plus cnode_extra, the comparator's input and the cell's junctions (0.18 pF,
* cells/ramp.spice): with the MIM alone the search read the slope 1.5% fast and ended one code above
* the transistor loop at ff. The final code is then set with SRCH and EN low. No comparator offset,
* pedestal or settling enters here: those are the cal bench's.
* Each op makes a new plot, so values that cross operating points are kept in variables ($code ...).
* Expects: sources vb4..vb0, vrst, ven, vsrch, node vdd. Leaves the final code set with SRCH and EN low
* and RST high (the state after DONE), and the variables code, cval (the ramp node's C, F), im0
* (I_m at 10000, SRCH low, A).
op
let vhi = v(vdd)
set vhi = "$&vhi"
let im0 = abs(@r.xdut.xtrim.xr0.rbody[i])
set im0 = "$&im0"
* the ramp node's capacitance: MIM plus the comparator's input and the junctions (cnode_extra)
let cnode_extra = 0.18e-12
let cval = @c.xdut.xramp.xc1.c1[capacitance] + cnode_extra
set cval = "$&cval"
alter ven dc = $vhi
alter vsrch dc = $vhi
alter vrst dc = $vhi
set code = 0
foreach weight 16 8 4 2 1 0
  if $weight > 0
    let trial = $code + $weight
  else
    let trial = $code
    alter vsrch dc = 0
    alter ven dc = 0
  end
  let v4 = $vhi * (floor(trial / 16) - 2 * floor(trial / 32))
  let v3 = $vhi * (floor(trial / 8) - 2 * floor(trial / 16))
  let v2 = $vhi * (floor(trial / 4) - 2 * floor(trial / 8))
  let v1 = $vhi * (floor(trial / 2) - 2 * floor(trial / 4))
  let v0 = $vhi * (trial - 2 * floor(trial / 2))
  alter vb4 dc = $&v4
  alter vb3 dc = $&v3
  alter vb2 dc = $&v2
  alter vb1 dc = $&v1
  alter vb0 dc = $&v0
  set trial = "$&trial"
  op
  if $weight > 0
    let slope = abs(@m.xdut.xramp.xmrs.msky130_fd_pr__nfet_01v8[id]) / $cval
    if slope > 1e5
      set code = $trial
    end
  end
end

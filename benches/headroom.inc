* Gwadder: the headroom of the signal path, as control commands (included in a .control block after an
* operating point): the worst V_DS - max(V_dsat, 4 U_T) over the master's copy MP3 and, in each output
* cell, the copy, the cascode, its replica stack and the output device. In weak inversion BSIM's V_dsat
* reads a few tens of mV while the drain current still depends on V_DS up to ~4 U_T, so a device is
* counted saturated only from max(V_dsat, 4 U_T) (design-review R2, R14; U_T from the run's temperature:
* node ut, k T / q, of the including bench). Only schematic cells are probed: the splitter is drawn, and an
* extracted cell's devices are renamed (design-review R17), so the splitter's own headroom (its units and
* readouts) is printed by the splitter-only benches instead.
* Output devices and their replica pfets: pfet_01v8_lvt on taps 1-6, pfet_01v8 on taps 7-12; cascodes
* and their replicas: nfet_01v8_lvt on taps 1-6, nfet_01v8 on taps 7-12; in every cell also the
* replica's feed XMC2 (nfet_01v8, fed from T). The replica's diode XMP1 and the slew aid (off in
* operation) are not in the signal path.
* Leaves headroom_mv.
let sat = 4 * v(ut)
let hr = abs(@m.xdut.xmaster.xmp3.msky130_fd_pr__pfet_01v8_lvt[vds]) - max(abs(@m.xdut.xmaster.xmp3.msky130_fd_pr__pfet_01v8_lvt[vdsat]), sat)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12
  set mo = pfet_01v8_lvt
  set mk = nfet_01v8_lvt
  if $k > 6
    set mo = pfet_01v8
    set mk = nfet_01v8
  end
  let h = abs(@m.xdut.xout{$k}.xmc.msky130_fd_pr__nfet_01v8[vds]) - max(abs(@m.xdut.xout{$k}.xmc.msky130_fd_pr__nfet_01v8[vdsat]), sat)
  let hr = min(hr, h)
  let h = abs(@m.xdut.xout{$k}.xmk.msky130_fd_pr__{$mk}[vds]) - max(abs(@m.xdut.xout{$k}.xmk.msky130_fd_pr__{$mk}[vdsat]), sat)
  let hr = min(hr, h)
  let h = abs(@m.xdut.xout{$k}.xmb.msky130_fd_pr__{$mo}[vds]) - max(abs(@m.xdut.xout{$k}.xmb.msky130_fd_pr__{$mo}[vdsat]), sat)
  let hr = min(hr, h)
  let h = abs(@m.xdut.xout{$k}.xmd.msky130_fd_pr__{$mk}[vds]) - max(abs(@m.xdut.xout{$k}.xmd.msky130_fd_pr__{$mk}[vdsat]), sat)
  let hr = min(hr, h)
  let h = abs(@m.xdut.xout{$k}.xr2.msky130_fd_pr__nfet_01v8[vds]) - max(abs(@m.xdut.xout{$k}.xr2.msky130_fd_pr__nfet_01v8[vdsat]), sat)
  let hr = min(hr, h)
  let h = abs(@m.xdut.xout{$k}.xmo.msky130_fd_pr__{$mo}[vds]) - max(abs(@m.xdut.xout{$k}.xmo.msky130_fd_pr__{$mo}[vdsat]), sat)
  let hr = min(hr, h)
  let h = abs(@m.xdut.xout{$k}.xmc2.msky130_fd_pr__nfet_01v8[vds]) - max(abs(@m.xdut.xout{$k}.xmc2.msky130_fd_pr__nfet_01v8[vdsat]), sat)
  let hr = min(hr, h)
end
let headroom_mv = 1000 * hr

* Gwadder: the worst Vds - Vdsat of the signal path, as control commands (included in a .control
* block after an operating point): the master's copy MP3 and, in each output cell, the copy, the
* cascode, its replica stack and the output device (design-review R2). Only schematic cells are probed:
* the splitter is drawn, and an extracted cell's devices are renamed (design-review R17), so the
* splitter's own headroom (its units and readouts) is printed by the splitter-only benches instead.
* Leaves headroom_mv.
let hr = abs(@m.xdut.xmaster.xmp3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmaster.xmp3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
foreach k 1 2 3 4 5 6 7 8 9 10 11 12
  let h = abs(@m.xdut.xout{$k}.xmc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xout{$k}.xmc.msky130_fd_pr__nfet_01v8[vdsat])
  let hr = min(hr, h)
  let h = abs(@m.xdut.xout{$k}.xmk.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xout{$k}.xmk.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let hr = min(hr, h)
  let h = abs(@m.xdut.xout{$k}.xmb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xout{$k}.xmb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let hr = min(hr, h)
  let h = abs(@m.xdut.xout{$k}.xmd.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xout{$k}.xmd.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let hr = min(hr, h)
  let h = abs(@m.xdut.xout{$k}.xr2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xout{$k}.xr2.msky130_fd_pr__nfet_01v8[vdsat])
  let hr = min(hr, h)
  let h = abs(@m.xdut.xout{$k}.xmo.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xout{$k}.xmo.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let hr = min(hr, h)
end
let headroom_mv = 1000 * hr

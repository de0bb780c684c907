* Gwadder: the worst Vds - Vdsat of the signal path, as control commands (included in a .control
* block after an operating point): the master's copy MP3, every splitter unit, every readout, and in each
* output cell the copy, the cascode, its replica stack and the output device (design-review R2).
* Leaves headroom_mv.
let hr = abs(@m.xdut.xmaster.xmp3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmaster.xmp3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
foreach k 1 2 3 4 5 6 7 8 9 10 11 12
  let h = abs(@m.xdut.xsplit.xro{$k}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xsplit.xro{$k}.msky130_fd_pr__nfet_01v8[vdsat])
  let hr = min(hr, h)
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
foreach u 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64
  let h = abs(@m.xdut.xsplit.xp1_{$u}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xsplit.xp1_{$u}.msky130_fd_pr__pfet_01v8[vdsat])
  let hr = min(hr, h)
  let h = abs(@m.xdut.xsplit.xp2_{$u}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xsplit.xp2_{$u}.msky130_fd_pr__pfet_01v8[vdsat])
  let hr = min(hr, h)
end
let headroom_mv = 1000 * hr

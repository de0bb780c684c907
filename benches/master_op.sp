Gwadder master_op: DC operating point of the master bias with its trim resistor at code 10000
* master and trim_res directly (VN, VR are bench nodes), code 10000 from sources at {vdd}/0,
* IOUT into a 0 V source whose other side sits at 1.25 V (the splitter input, architecture.md
* Headroom), VCP unloaded. The kick-start is capacitive and does nothing at DC, so VN and
* VR get a .nodeset (architecture.md Start-up, design-review R3); figures print only while the
* trim resistor carries I_m >= 5 uA.
* Prints im_ua (XR0's current), iout_ua, copy_err_pct (IOUT against I_m), vn, vr, vcp,
* headroom_mv (worst V_DS - V_dsat of the master's saturated devices), idd_ua.
.include ../cells/master.spice
.include ../cells/trim_res.spice

vdd vdd 0 {vdd}
vpd pd 0 0
vb4 b4 0 {vdd}
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
xmaster vdd 0 pd vr vn vk vpg vpg iout vcp master
xtrim vr 0 b4 b3 b2 b1 b0 vdd vdd vdd 0 vdd trim_res
vio iout ioh 0
vioh ioh 0 1.25
.nodeset v(vn)=0.5 v(vr)=0.1 v(vpg)={vdd-0.65}

.control
set num_threads=1
save v(vn) v(vr) v(vcp) v(vpg) i(vio) i(vdd) @r.xtrim.xr0.rbody[i]
+ @m.xmaster.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xmaster.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xmaster.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xmaster.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xmaster.xmp3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xmaster.xmp3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xmaster.xmpcn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xmaster.xmpcn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xmaster.xmc1.msky130_fd_pr__nfet_01v8[vds] @m.xmaster.xmc1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xmaster.xmn1_1.msky130_fd_pr__nfet_01v8[vds] @m.xmaster.xmn1_1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xmaster.xmn2.msky130_fd_pr__nfet_01v8[vds] @m.xmaster.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xmaster.xmncp.msky130_fd_pr__nfet_01v8[vds] @m.xmaster.xmncp.msky130_fd_pr__nfet_01v8[vdsat]
op
let im = @r.xtrim.xr0.rbody[i]
if im >= 5e-6
  let h = vector(8)
  let h[0] = abs(@m.xmaster.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xmaster.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let h[1] = abs(@m.xmaster.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xmaster.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let h[2] = abs(@m.xmaster.xmp3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xmaster.xmp3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let h[3] = abs(@m.xmaster.xmpcn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xmaster.xmpcn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let h[4] = @m.xmaster.xmc1.msky130_fd_pr__nfet_01v8[vds] - @m.xmaster.xmc1.msky130_fd_pr__nfet_01v8[vdsat]
  let h[5] = @m.xmaster.xmn1_1.msky130_fd_pr__nfet_01v8[vds] - @m.xmaster.xmn1_1.msky130_fd_pr__nfet_01v8[vdsat]
  let h[6] = @m.xmaster.xmn2.msky130_fd_pr__nfet_01v8[vds] - @m.xmaster.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
  let h[7] = @m.xmaster.xmncp.msky130_fd_pr__nfet_01v8[vds] - @m.xmaster.xmncp.msky130_fd_pr__nfet_01v8[vdsat]
  let im_ua = im * 1e6
  let iout_ua = i(vio) * 1e6
  let copy_err_pct = 100 * (i(vio) / im - 1)
  let vn = v(vn)
  let vr = v(vr)
  let vcp = v(vcp)
  let headroom_mv = 1000 * vecmin(h)
  let idd_ua = -i(vdd) * 1e6
  echo "im_ua = $&im_ua"
  echo "iout_ua = $&iout_ua"
  echo "copy_err_pct = $&copy_err_pct"
  echo "vn = $&vn"
  echo "vr = $&vr"
  echo "vcp = $&vcp"
  echo "headroom_mv = $&headroom_mv"
  echo "idd_ua = $&idd_ua"
else
  echo "master_op: I_m below 5 uA (zero-current state), no figure printed"
end
.endc
.end

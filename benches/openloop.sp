Gwadder openloop: open-loop DC sweep of the master bias loop (start-up crossings and kick-start leakage)
* Han Lei et al., "A simple and effective method to achieve the successful start-up of a current
* reference", sec. 3: open the loop, sweep it, and hold the far side with a voltage-controlled source;
* every zero of that source's current is an operating point. Here (architecture.md Benches, Start-up;
* design-review R4) the loop opens at VPD/VPG: VPG (the gates of MP2, MP3 and MK1) is
* swept, and epd holds VPD (MP1's diode) at V(VPG); its current is I_A - I_MP1, the holding current,
* I_A being the current the MN1 branch draws from VPD. Steps of 1 mV in VPG are steps of ~3% in the
* loop current where the mirror is in weak inversion; the crossings are counted where MP1 carries
* 1 pA .. 100 uA, as sign changes of the holding current between neighbouring points.
* Run 1, VK forced to VSS (the state right after power-up, the kick on): crossings = N (exactly one).
* Run 2, VK at VDD (the kick done): kick_leak_pct = MK2's current at the operating point over I_m.
* Trim code 10000 (the search's start). Nothing is printed for a run whose sweep did not complete.
.include ../cells/master.spice
.include ../cells/trim_res.spice

vdd vdd 0 {vdd}
vpd pd 0 0
vb4 b4 0 {vdd}
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
xmaster vdd 0 pd vr vn vk vpdn vpg iout vcp master
xtrim vr 0 b4 b3 b2 b1 b0 vdd vdd vdd 0 vdd trim_res
vio iout ioh 0
vioh ioh 0 1.25
vk vk 0 0
vpg vpg 0 {vdd}
epd vpdn 0 vpg 0 1

.control
set num_threads=1
save v(vdd) v(vpg) i(epd) @m.xmaster.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xmaster.xmk2.msky130_fd_pr__pfet_01v8_lvt[id] @r.xtrim.xr0.rbody[i]
op
let vdd_val = v(vdd)
set vddv = $&vdd_val
let npts = floor(($vddv - 0.2) / 0.001 + 0.5) + 1
set nptsv = $&npts
* ---- run 1: VK at VSS ----
alter vk dc = 0
dc vpg 0.2 $vddv 0.001
if length(v(vpg)) = $nptsv
  let hold = i(epd)
  let imp1 = abs(@m.xmaster.xmp1.msky130_fd_pr__pfet_01v8_lvt[id])
  let crossings = 0
  let k = 0
  while k < length(hold) - 1
    if imp1[k] >= 1e-12 & imp1[k] <= 1e-4 & imp1[k+1] >= 1e-12 & imp1[k+1] <= 1e-4
      if hold[k] * hold[k+1] <= 0
        let crossings = crossings + 1
      end
    end
    let k = k + 1
  end
  let lo = vecmin(imp1)
  let hi = vecmax(imp1)
  if lo <= 1e-12 & hi >= 1e-4
    echo "crossings = $&crossings"
  else
    echo "openloop: the sweep did not span 1 pA .. 100 uA in MP1, no crossings printed"
  end
else
  echo "openloop: sweep with VK at VSS failed, no figure printed"
end
* ---- run 2: VK at VDD ----
alter vk dc = $vddv
dc vpg 0.2 $vddv 0.001
if length(v(vpg)) = $nptsv
  let hold = i(epd)
  let imp1 = abs(@m.xmaster.xmp1.msky130_fd_pr__pfet_01v8_lvt[id])
  let ik2 = abs(@m.xmaster.xmk2.msky130_fd_pr__pfet_01v8_lvt[id])
  let ir = @r.xtrim.xr0.rbody[i]
  let found = 0
  let k = 0
  while k < length(hold) - 1
    if imp1[k] >= 1e-12 & imp1[k] <= 1e-4 & imp1[k+1] >= 1e-12 & imp1[k+1] <= 1e-4
      if hold[k] * hold[k+1] <= 0 & ir[k] >= 5e-6
        let a = abs(hold[k]) / (abs(hold[k]) + abs(hold[k+1]))
        let leak = ik2[k] + a * (ik2[k+1] - ik2[k])
        let imop = ir[k] + a * (ir[k+1] - ir[k])
        let found = found + 1
      end
    end
    let k = k + 1
  end
  if found = 1
    let kick_leak_pct = 100 * leak / imop
    let im_op_ua = imop * 1e6
    echo "kick_leak_pct = $&kick_leak_pct"
    echo "im_op_ua = $&im_op_ua"
  else
    echo "openloop: VK at VDD gave $&found operating points with I_m >= 5 uA, no kick_leak printed"
  end
else
  echo "openloop: sweep with VK at VDD failed, no figure printed"
end
.endc
.end

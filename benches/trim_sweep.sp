Gwadder trim_sweep: master bias current at all 32 trim codes (design-review R13, make trim)
* master and trim_res directly, DC at each code (the code sources are altered in the loop), with a
* .nodeset on VN and VR at each point (the kick-start does nothing at DC, architecture.md Start-up).
* Prints im0_ua .. im31_ua (XR0's current), step_min_lsb and step_max_lsb, and code_target.
* Steps are taken on 1/I_m, which is linear in R (I_m = U_T ln(M)/R, Delbrueck and van Schaik,
* "Bias Current Generators with Wide Dynamic Range", sec. 2.1, eq. 1): each code step of 1/I_m over
* the mean step (1/I_31 - 1/I_0)/31. A repeated code gives a step near 0.
* Target: the slope is I_3/C = I_m/(8 C) (architecture.md Slope), so the corner's target is
* I_m = 8 * C_ramp * 0.1 V/us with C_ramp the ramp's 12.5 pF MIM at this corner, read here from an
* equal cap_mim_m3_1 instance (xcref, 79.06 um square, 12.5 pF nominal). code_target is the code whose
* I_m is nearest it; itarget_ua is printed beside.
* Nothing is printed unless every code gives I_m >= 5 uA.
.include ../cells/master.spice
.include ../cells/trim_res.spice

vdd vdd 0 {vdd}
vpd pd 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
xmaster vdd 0 pd vr vn vk vpg vpg iout vcp master
xtrim vr 0 b4 b3 b2 b1 b0 0 vdd trim_res
vio iout ioh 0
vioh ioh 0 1.25
.nodeset v(vn)=0.5 v(vr)=0.1 v(vpg)={vdd-0.65}
* reference MIM of the ramp's size, for the corner's target current
xcref cref 0 sky130_fd_pr__cap_mim_m3_1 w=79.06 l=79.06
vcref cref 0 0

.control
set num_threads=1
save @r.xtrim.xr0.rbody[i] v(vdd)
op
let vdd_val = v(vdd)
set vddv = $&vdd_val
let cref_val = @c.xcref.c1[capacitance]
set crefv = $&cref_val
setplot const
let im = vector(32)
let code = 0
while code < 32
  let v4 = $vddv * floor(code / 16)
  let v3 = $vddv * (floor(code / 8) - 2 * floor(code / 16))
  let v2 = $vddv * (floor(code / 4) - 2 * floor(code / 8))
  let v1 = $vddv * (floor(code / 2) - 2 * floor(code / 4))
  let v0 = $vddv * (code - 2 * floor(code / 2))
  alter vb4 dc = $&v4
  alter vb3 dc = $&v3
  alter vb2 dc = $&v2
  alter vb1 dc = $&v1
  alter vb0 dc = $&v0
  op
  let val = @r.xtrim.xr0.rbody[i]
  set imv = $&val
  setplot const
  let im[code] = $imv
  let code = code + 1
end
* figures: only when every code kept the loop running (I_m >= 5 uA)
if vecmin(im) >= 5e-6
  let inv = 1 / im
  let mean_step = (inv[31] - inv[0]) / 31
  let steps = vector(31)
  let k = 0
  while k < 31
    let steps[k] = (inv[k+1] - inv[k]) / mean_step
    let k = k + 1
  end
  let step_min_lsb = vecmin(steps)
  let step_max_lsb = vecmax(steps)
  let itarget = 8 * $crefv * 1e5
  let dist = abs(im - itarget)
  let code_target = 0
  let k = 0
  while k < 32
    if dist[k] < dist[code_target]
      let code_target = k
    end
    let k = k + 1
  end
  let k = 0
  while k < 32
    let iu = im[k] * 1e6
    set kk = $&k
    echo "im{$kk}_ua = $&iu"
    let k = k + 1
  end
  let itarget_ua = itarget * 1e6
  echo "step_min_lsb = $&step_min_lsb"
  echo "step_max_lsb = $&step_max_lsb"
  echo "itarget_ua = $&itarget_ua"
  echo "code_target = $&code_target"
else
  echo "trim_sweep: some code left I_m below 5 uA (zero-current state), no figure printed"
end
.endc
.end

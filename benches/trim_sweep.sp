Gwadder trim_sweep: master bias current at all 32 trim codes, SRCH low and high (design-review R13, R16; make trim)
* master and trim_res directly, DC at each code and SRCH level (the sources are altered in the loop),
* with a .nodeset on VN and VR (the kick-start does nothing at DC, architecture.md Start-up).
* Steps are taken on 1/I_m, which is linear in R (I_m = U_T ln(M)/R, Delbrueck and van Schaik,
* "Bias Current Generators with Wide Dynamic Range", sec. 2.1, eq. 1), in LSB: the mean code step
* of 1/I_m with SRCH low, (1/I_31 - 1/I_0)/31.
* Prints:
*   im0_ua .. im31_ua      I_m (XR0's current) at each code, SRCH low (the verify ramp's and DONE's R)
*   step_min_lsb, step_max_lsb  smallest and largest code step, SRCH low (a repeated code gives ~0)
*   half_min_lsb, half_max_lsb  smallest and largest half step, 1/I(c, SRCH low) - 1/I(c, SRCH high),
*                          over the 32 codes, in mean LSB
*   half_ratio_min, half_ratio_max  the half step at each code over that code's own step (the mean of
*                          the steps on either side; one step at codes 0 and 31): 0.5 when delta is
*                          exactly half of every binary step
*   itarget_ua             the corner's target I_m = 8 C 0.1 V/us (slope = I_3/C = I_m/(8C),
*                          architecture.md Slope), C from an equal cap_mim_m3_1 instance (xcref,
*                          79.06 um square, 12.5 pF nominal), so the target follows the corner's MIM
*   code_target            the code whose I_m (SRCH low) is nearest the target
*   code_search            the code an ideal search reaches: the largest code whose I_m with SRCH high
*                          reaches the target (a bit is kept while the trial ramp is too fast)
*   err_search_pct         I_m at code_search, SRCH low, against the target (the trimmed error of an
*                          ideal search, copy gain, comparator and ramp not included)
*   spare_low, spare_high  codes left below and above code_search
* Nothing is printed unless every point gives I_m >= 5 uA.
.include ../cells/master.spice
.include ../cells/trim_res.spice

vdd vdd 0 {vdd}
vpd pd 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vsrch srch 0 0
xmaster vdd 0 pd vr vn vk vpg vpg iout vcp master
xtrim vr 0 b4 b3 b2 b1 b0 vdd vdd vdd srch vdd trim_res
vio iout ioh 0
vioh ioh 0 1.25
.nodeset v(vn)=0.5 v(vr)=0.1 v(vpg)={vdd-0.65}
* reference MIM of the ramp's size, for the corner's target current
xcref cref 0 sky130_fd_pr__cap_mim_m3_1 w=79.06 l=79.06
vcref cref 0 0

.control
set num_threads=1
* reltol 1e-3 (the default) leaves ~0.1% of I_m in each operating point, ~0.04 LSB of noise on a step
option reltol=1e-6 abstol=1e-15 vntol=1e-9
save @r.xtrim.xr0.rbody[i] v(vdd)
op
let vdd_val = v(vdd)
set vddv = $&vdd_val
let cref_val = @c.xcref.c1[capacitance]
set crefv = $&cref_val
setplot const
let im = vector(32)
let imh = vector(32)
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
  alter vsrch dc = 0
  op
  let val = @r.xtrim.xr0.rbody[i]
  set imv = $&val
  alter vsrch dc = $vddv
  op
  let val = @r.xtrim.xr0.rbody[i]
  set imhv = $&val
  setplot const
  let im[code] = abs($imv)
  let imh[code] = abs($imhv)
  let code = code + 1
end
* figures: only when every point kept the loop running (I_m >= 5 uA)
if vecmin(im) >= 5e-6 & vecmin(imh) >= 5e-6
  let inv = 1 / im
  let invh = 1 / imh
  let mean_step = (inv[31] - inv[0]) / 31
  let steps = vector(31)
  let k = 0
  while k < 31
    let steps[k] = (inv[k+1] - inv[k]) / mean_step
    let k = k + 1
  end
  let halves = (inv - invh) / mean_step
  let step_min_lsb = vecmin(steps)
  let step_max_lsb = vecmax(steps)
  let ratios = vector(32)
  let ratios[0] = halves[0] / steps[0]
  let ratios[31] = halves[31] / steps[30]
  let k = 1
  while k < 31
    let ratios[k] = 2 * halves[k] / (steps[k-1] + steps[k])
    let k = k + 1
  end
  let half_ratio_min = vecmin(ratios)
  let half_ratio_max = vecmax(ratios)
  let half_min_lsb = vecmin(halves)
  let half_max_lsb = vecmax(halves)
  let itarget = 8 * $crefv * 1e5
  let dist = abs(im - itarget)
  let code_target = 0
  let code_search = 0
  let k = 0
  while k < 32
    if dist[k] < dist[code_target]
      let code_target = k
    end
    if imh[k] >= itarget
      let code_search = k
    end
    let k = k + 1
  end
  let err_search_pct = 100 * (im[code_search] / itarget - 1)
  let spare_low = code_search
  let spare_high = 31 - code_search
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
  echo "half_min_lsb = $&half_min_lsb"
  echo "half_max_lsb = $&half_max_lsb"
  echo "half_ratio_min = $&half_ratio_min"
  echo "half_ratio_max = $&half_ratio_max"
  echo "itarget_ua = $&itarget_ua"
  echo "code_target = $&code_target"
  echo "code_search = $&code_search"
  echo "err_search_pct = $&err_search_pct"
  echo "spare_low = $&spare_low"
  echo "spare_high = $&spare_high"
else
  echo "trim_sweep: some point left I_m below 5 uA (zero-current state), no figure printed"
end
.endc
.end

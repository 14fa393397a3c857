TALRO ring stage and tap delay spread
* ==============================================================================
* ring_array.sp  Stage and tap delay mismatch over many ring units
* ==============================================================================

.include $ROOT/circuits/ring.spice

* Every unit draws its own mismatch, so one run gives 32 samples of each delay.

.param tedge = 1n
.param tback = 3n
.param tstop = 5n
.csparam tedge  = {tedge}
.csparam tback  = {tback}
.csparam supply = {vdd}
.csparam units  = 32

vsupply vdd 0 pwl(0 0 0.3n {vdd})

* shared edge through kit buffers, each unit reshapes it with its own stage
vin  in_src 0 pwl(0 0 {tedge} 0 {tedge + 100p} {vdd} {tback} {vdd} {tback + 100p} 0)
rin  in_src in_r 100
xin0 in_n in_r vdd 0 sg13g2_inv_4
xin1 in   in_n vdd 0 sg13g2_inv_16

* ------------------------------------------------------------------------------
* Ring unit
* ------------------------------------------------------------------------------

* One ring node with its neighbours: the stage before it, the stage under
* test, the next stage, and the tap with its two edge bank samplers, a TOT
* bank sampler and a load gate. Wire loads as in the channel top.
.subckt ring_unit in a y t vdd vss
xpre  in  vdd a  vdd vss ring_stage
xpt   a   pt     vdd vss ring_tap
cpt   pt  vss 10f
ca    a   vss 0.5f
xdut  a   vdd y  vdd vss ring_stage
cy    y   vss 0.5f
xnext y   vdd z  vdd vss ring_stage
xzt   z   zt     vdd vss ring_tap
czt   zt  vss 10f
cz    z   vss 0.5f
xtap  y   t      vdd vss ring_tap
xsa   t   vss qa vdd vss tspc
xsb   t   vss qb vdd vss tspc
xst   t   vss qt vdd vss tspc
xload t   l      vdd vss ring_load
ct    t   vss 5f
cqa   qa  vss 5f
cqb   qb  vss 5f
cqt   qt  vss 5f
.ends ring_unit

xu0   in a0   y0   t0   vdd 0 ring_unit
xu1   in a1   y1   t1   vdd 0 ring_unit
xu2   in a2   y2   t2   vdd 0 ring_unit
xu3   in a3   y3   t3   vdd 0 ring_unit
xu4   in a4   y4   t4   vdd 0 ring_unit
xu5   in a5   y5   t5   vdd 0 ring_unit
xu6   in a6   y6   t6   vdd 0 ring_unit
xu7   in a7   y7   t7   vdd 0 ring_unit
xu8   in a8   y8   t8   vdd 0 ring_unit
xu9   in a9   y9   t9   vdd 0 ring_unit
xu10  in a10  y10  t10  vdd 0 ring_unit
xu11  in a11  y11  t11  vdd 0 ring_unit
xu12  in a12  y12  t12  vdd 0 ring_unit
xu13  in a13  y13  t13  vdd 0 ring_unit
xu14  in a14  y14  t14  vdd 0 ring_unit
xu15  in a15  y15  t15  vdd 0 ring_unit
xu16  in a16  y16  t16  vdd 0 ring_unit
xu17  in a17  y17  t17  vdd 0 ring_unit
xu18  in a18  y18  t18  vdd 0 ring_unit
xu19  in a19  y19  t19  vdd 0 ring_unit
xu20  in a20  y20  t20  vdd 0 ring_unit
xu21  in a21  y21  t21  vdd 0 ring_unit
xu22  in a22  y22  t22  vdd 0 ring_unit
xu23  in a23  y23  t23  vdd 0 ring_unit
xu24  in a24  y24  t24  vdd 0 ring_unit
xu25  in a25  y25  t25  vdd 0 ring_unit
xu26  in a26  y26  t26  vdd 0 ring_unit
xu27  in a27  y27  t27  vdd 0 ring_unit
xu28  in a28  y28  t28  vdd 0 ring_unit
xu29  in a29  y29  t29  vdd 0 ring_unit
xu30  in a30  y30  t30  vdd 0 ring_unit
xu31  in a31  y31  t31  vdd 0 ring_unit

.tran 2p {tstop}

* ------------------------------------------------------------------------------
* Delays and their spread
* ------------------------------------------------------------------------------

* The bin between two taps is the later stage's delay plus the difference of
* the two tap delays, one rising and one falling, so its sigma is that of the
* stage and of both tap directions together.
.control
set num_threads=1
run
let half = supply / 2
let stage_rise = vector(units) * 0
let stage_fall = vector(units) * 0
let tap_rise = vector(units) * 0
let tap_fall = vector(units) * 0
let k = 0
while k < units
  set a = a$&k
  set y = y$&k
  set t = t$&k
  meas tran a_fall when v($a)=$&half fall=1 from=$&tedge > /dev/null
  meas tran y_rise when v($y)=$&half rise=1 from=$&tedge > /dev/null
  meas tran t_fall when v($t)=$&half fall=1 from=$&tedge > /dev/null
  meas tran a_rise when v($a)=$&half rise=1 from=$&tback > /dev/null
  meas tran y_fall when v($y)=$&half fall=1 from=$&tback > /dev/null
  meas tran t_rise when v($t)=$&half rise=1 from=$&tback > /dev/null
  let stage_rise[k] = (y_rise - a_fall) * 1e12
  let stage_fall[k] = (y_fall - a_rise) * 1e12
  let tap_fall[k] = (t_fall - y_rise) * 1e12
  let tap_rise[k] = (t_rise - y_fall) * 1e12
  let k = k + 1
end

let stage_ps = mean(stage_rise + stage_fall) / 2
let tap_rise_ps = mean(tap_rise)
let tap_fall_ps = mean(tap_fall)
let stage_rise_sigma_ps = sqrt(mean((stage_rise - mean(stage_rise))^2))
let stage_fall_sigma_ps = sqrt(mean((stage_fall - mean(stage_fall))^2))
let tap_rise_sigma_ps = sqrt(mean((tap_rise - tap_rise_ps)^2))
let tap_fall_sigma_ps = sqrt(mean((tap_fall - tap_fall_ps)^2))
let stage_variance = (stage_rise_sigma_ps^2 + stage_fall_sigma_ps^2) / 2
let bin_sigma_ps = sqrt(stage_variance + tap_rise_sigma_ps^2 + tap_fall_sigma_ps^2)
let bin_sigma_lsb = bin_sigma_ps / stage_ps
print stage_ps tap_rise_ps tap_fall_ps stage_rise_sigma_ps stage_fall_sigma_ps
print tap_rise_sigma_ps tap_fall_sigma_ps bin_sigma_ps bin_sigma_lsb
.endc

Model block run: ring stage and tap delays
* ==============================================================================
* stage.sp  Drawn ring stage and tap delays over 16 units
* ==============================================================================

* The model bench puts the cell netlists and model_stage14 and model_stage15,
* an even and an odd stage of the extracted ring with their taps, load gates
* and wiring, ahead of this line. Every unit draws its own mismatch.

.param tedge = 0.6n
.param tback = 1.6n
.param tstop = 2.6n
.csparam tedge  = {tedge}
.csparam tback  = {tback}
.csparam supply = {vdd}
.csparam units  = 16

vsupply vdd 0 pwl(0 0 0.3n {vdd})

vin  in_src 0 pwl(0 0 {tedge} 0 {tedge + 100p} {vdd} {tback} {vdd} {tback + 100p} 0)
rin  in_src in_r 100
xin0 in_n in_r vdd 0 sg13g2_inv_4
xin1 in   in_n vdd 0 sg13g2_inv_16

* ------------------------------------------------------------------------------
* Ring units
* ------------------------------------------------------------------------------

* The stage under test sits between two stages of the other parity, so that
* its input edge and its load are a ring's. Its tap carries the edge banks'
* samplers, the TOT bank's sampler on an even tap (an odd one holds its dummy)
* and the channel's tap wire. The neighbours' taps carry sampler inputs
* (ring_dummy) in place of samplers. Units 0 to 7 test an even stage, 8 to 15
* an odd one.
.subckt model_unit_even in a y t vdd vss
xpre  in  a  pt vdd vss model_stage15
xpa   pt  pa    vdd vss ring_dummy
xpb   pt  pb    vdd vss ring_dummy
cpt   pt  vss 5f
xdut  a   y  t  vdd vss model_stage14
xsa   t   vss qa vdd vss tspc
xsb   t   vss qb vdd vss tspc
xst   t   vss qt vdd vss tspc
ct    t   vss 5f
cqa   qa  vss 5f
cqb   qb  vss 5f
cqt   qt  vss 5f
xnext y   z  zt vdd vss model_stage15
xza   zt  za    vdd vss ring_dummy
xzb   zt  zb    vdd vss ring_dummy
czt   zt  vss 5f
xend  z   zz zzt vdd vss model_stage14
.ends model_unit_even

.subckt model_unit_odd in a y t vdd vss
xpre  in  a  pt vdd vss model_stage14
xpa   pt  pa    vdd vss ring_dummy
xpb   pt  pb    vdd vss ring_dummy
xpt   pt  pc    vdd vss ring_dummy
cpt   pt  vss 5f
xdut  a   y  t  vdd vss model_stage15
xsa   t   vss qa vdd vss tspc
xsb   t   vss qb vdd vss tspc
ct    t   vss 5f
cqa   qa  vss 5f
cqb   qb  vss 5f
xnext y   z  zt vdd vss model_stage14
xza   zt  za    vdd vss ring_dummy
xzb   zt  zb    vdd vss ring_dummy
xzc   zt  zc    vdd vss ring_dummy
czt   zt  vss 5f
xend  z   zz zzt vdd vss model_stage15
.ends model_unit_odd

xu0   in a0   y0   t0   vdd 0 model_unit_even
xu1   in a1   y1   t1   vdd 0 model_unit_even
xu2   in a2   y2   t2   vdd 0 model_unit_even
xu3   in a3   y3   t3   vdd 0 model_unit_even
xu4   in a4   y4   t4   vdd 0 model_unit_even
xu5   in a5   y5   t5   vdd 0 model_unit_even
xu6   in a6   y6   t6   vdd 0 model_unit_even
xu7   in a7   y7   t7   vdd 0 model_unit_even
xu8   in a8   y8   t8   vdd 0 model_unit_odd
xu9   in a9   y9   t9   vdd 0 model_unit_odd
xu10  in a10  y10  t10  vdd 0 model_unit_odd
xu11  in a11  y11  t11  vdd 0 model_unit_odd
xu12  in a12  y12  t12  vdd 0 model_unit_odd
xu13  in a13  y13  t13  vdd 0 model_unit_odd
xu14  in a14  y14  t14  vdd 0 model_unit_odd
xu15  in a15  y15  t15  vdd 0 model_unit_odd

.tran 2p {tstop}

* ------------------------------------------------------------------------------
* Delays of every unit
* ------------------------------------------------------------------------------

* A failed measure keeps its old value, so each is cleared first and the
* model bench rejects a delay that is not positive.

.control
set num_threads=1
save a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 y0 y1 y2 y3 y4 y5 y6 y7 y8 y9 y10 y11 y12 y13 y14 y15 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
run
let half = supply / 2
let k = 0
while k < units
  set a = a$&k
  set y = y$&k
  set t = t$&k
  let a_fall = 0
  let y_rise = 0
  let t_fall = 0
  let a_rise = 0
  let y_fall = 0
  let t_rise = 0
  meas tran a_fall when v($a)=$&half fall=1 from=$&tedge > /dev/null
  meas tran y_rise when v($y)=$&half rise=1 from=$&tedge > /dev/null
  meas tran t_fall when v($t)=$&half fall=1 from=$&tedge > /dev/null
  meas tran a_rise when v($a)=$&half rise=1 from=$&tback > /dev/null
  meas tran y_fall when v($y)=$&half fall=1 from=$&tback > /dev/null
  meas tran t_rise when v($t)=$&half rise=1 from=$&tback > /dev/null
  let stage_rise = (y_rise - a_fall) * 1e12
  let stage_fall = (y_fall - a_rise) * 1e12
  let tap_fall = (t_fall - y_rise) * 1e12
  let tap_rise = (t_rise - y_fall) * 1e12
  echo unit $&k stage_rise $&stage_rise stage_fall $&stage_fall tap_rise $&tap_rise tap_fall $&tap_fall
  let k = k + 1
end
.endc

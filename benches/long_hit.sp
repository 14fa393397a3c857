TALRO channel, a hit still high at re-arm
* ==============================================================================
* long_hit.sp  Whole channel: a hit that outlasts its read-out
* ==============================================================================

* Hit 0 is an ordinary 5 ns hit. Hit 1 rises 200 ps before a clock edge and
* stays high for 25 ns, so the token re-arms the channel while it is still
* high: its TOA and calibration stamps are good, bank T still holds hit 0's
* stamp, and tot_valid must be low when the pixel takes the stamps. Hit 2
* comes after hit 1 has fallen and must be measured in full.

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

.param tper  = 6.25n
.param tramp = 20n
.param tc0   = 21n
.param k0    = 6
.param tend  = {tc0 + (k0 + 16)*tper + 1n}

* hits after a rising clock edge
.param d0 = 1.300n  w0 = 5.0n
.param d1 = 6.050n  w1 = 25.0n
.param d2 = 3.100n  w2 = 3.0n
.param h0 = {tc0 + 50p + (k0 + 0)*tper + d0}
.param h1 = {tc0 + 50p + (k0 + 5)*tper + d1}
.param h2 = {tc0 + 50p + (k0 + 11)*tper + d2}

* ------------------------------------------------------------------------------
* Supply and sources
* ------------------------------------------------------------------------------

* ngspice's parameter substitution renames a node called vdd on an instance
* line of about a hundred nodes, because vdd is also a parameter. The supply
* net is called supply at this level for that reason.
vsupply supply 0 pwl(0 0 {tramp} {vdd})

* clock and hit drivers, 100 ps edges through 100 ohm into the pad wiring
vclk clk_src 0 pulse(0 {vdd} {tc0} 100p 100p {tper/2 - 100p} {tper})
rclk clk_src clk 100
cclk clk 0 20f
vhit hit_src 0 pwl(0 0
+ {h0-50p} 0 {h0+50p} {vdd} {h0+w0-50p} {vdd} {h0+w0+50p} 0
+ {h1-50p} 0 {h1+50p} {vdd} {h1+w1-50p} {vdd} {h1+w1+50p} 0
+ {h2-50p} 0 {h2+50p} {vdd} {h2+w2-50p} {vdd} {h2+w2+50p} 0)
rhit hit_src hit 100
chit hit 0 20f
vtest test_src 0 0
rtest test_src test_mode 100

* self-test logic held in reset, so its ring_run output is low
xtie ring_run supply 0 sg13g2_tielo
ca0   a0   0 2f
clclk lclk 0 2f

* ------------------------------------------------------------------------------
* Channel
* ------------------------------------------------------------------------------

.include $ROOT/circuits/bank_edge.spice
.include $ROOT/circuits/bank_tot.spice
.include $ROOT/circuits/talro.spice

xtalro hit clk test_mode ring_run a0 lclk toa_tap0 toa_tap1 toa_tap2 toa_tap3
+ toa_tap4 toa_tap5 toa_tap6 toa_tap7 toa_tap8 toa_tap9 toa_tap10 toa_tap11
+ toa_tap12 toa_tap13 toa_tap14 toa_tap15 toa_tap16 toa_tap17 toa_tap18
+ toa_tap19 toa_tap20 toa_tap21 toa_tap22 toa_tap23 toa_tap24 toa_tap25
+ toa_tap26 toa_tap27 toa_tap28 toa_tap29 toa_tap30 toa_count0 toa_count1
+ toa_count2 toa_count3 toa_count4 toa_count5 toa_count6 toa_count7 toa_count8
+ toa_count9 cal_tap0 cal_tap1 cal_tap2 cal_tap3 cal_tap4 cal_tap5 cal_tap6
+ cal_tap7 cal_tap8 cal_tap9 cal_tap10 cal_tap11 cal_tap12 cal_tap13 cal_tap14
+ cal_tap15 cal_tap16 cal_tap17 cal_tap18 cal_tap19 cal_tap20 cal_tap21
+ cal_tap22 cal_tap23 cal_tap24 cal_tap25 cal_tap26 cal_tap27 cal_tap28
+ cal_tap29 cal_tap30 cal_count0 cal_count1 cal_count2 cal_count3 cal_count4
+ cal_count5 cal_count6 cal_count7 cal_count8 cal_count9 tot_tap0 tot_tap1
+ tot_tap2 tot_tap3 tot_tap4 tot_tap5 tot_tap6 tot_tap7 tot_tap8 tot_tap9
+ tot_tap10 tot_tap11 tot_tap12 tot_tap13 tot_tap14 tot_tap15 tot_count0
+ tot_count1 tot_count2 tot_count3 tot_count4 tot_count5 tot_count6 tot_count7
+ tot_count8 tot_count9 valid tot_valid supply 0 talro

* pixel register inputs and wiring
cl_toa_tap0 toa_tap0 0 5f
cl_toa_tap1 toa_tap1 0 5f
cl_toa_tap2 toa_tap2 0 5f
cl_toa_tap3 toa_tap3 0 5f
cl_toa_tap4 toa_tap4 0 5f
cl_toa_tap5 toa_tap5 0 5f
cl_toa_tap6 toa_tap6 0 5f
cl_toa_tap7 toa_tap7 0 5f
cl_toa_tap8 toa_tap8 0 5f
cl_toa_tap9 toa_tap9 0 5f
cl_toa_tap10 toa_tap10 0 5f
cl_toa_tap11 toa_tap11 0 5f
cl_toa_tap12 toa_tap12 0 5f
cl_toa_tap13 toa_tap13 0 5f
cl_toa_tap14 toa_tap14 0 5f
cl_toa_tap15 toa_tap15 0 5f
cl_toa_tap16 toa_tap16 0 5f
cl_toa_tap17 toa_tap17 0 5f
cl_toa_tap18 toa_tap18 0 5f
cl_toa_tap19 toa_tap19 0 5f
cl_toa_tap20 toa_tap20 0 5f
cl_toa_tap21 toa_tap21 0 5f
cl_toa_tap22 toa_tap22 0 5f
cl_toa_tap23 toa_tap23 0 5f
cl_toa_tap24 toa_tap24 0 5f
cl_toa_tap25 toa_tap25 0 5f
cl_toa_tap26 toa_tap26 0 5f
cl_toa_tap27 toa_tap27 0 5f
cl_toa_tap28 toa_tap28 0 5f
cl_toa_tap29 toa_tap29 0 5f
cl_toa_tap30 toa_tap30 0 5f
cl_toa_count0 toa_count0 0 5f
cl_toa_count1 toa_count1 0 5f
cl_toa_count2 toa_count2 0 5f
cl_toa_count3 toa_count3 0 5f
cl_toa_count4 toa_count4 0 5f
cl_toa_count5 toa_count5 0 5f
cl_toa_count6 toa_count6 0 5f
cl_toa_count7 toa_count7 0 5f
cl_toa_count8 toa_count8 0 5f
cl_toa_count9 toa_count9 0 5f
cl_cal_tap0 cal_tap0 0 5f
cl_cal_tap1 cal_tap1 0 5f
cl_cal_tap2 cal_tap2 0 5f
cl_cal_tap3 cal_tap3 0 5f
cl_cal_tap4 cal_tap4 0 5f
cl_cal_tap5 cal_tap5 0 5f
cl_cal_tap6 cal_tap6 0 5f
cl_cal_tap7 cal_tap7 0 5f
cl_cal_tap8 cal_tap8 0 5f
cl_cal_tap9 cal_tap9 0 5f
cl_cal_tap10 cal_tap10 0 5f
cl_cal_tap11 cal_tap11 0 5f
cl_cal_tap12 cal_tap12 0 5f
cl_cal_tap13 cal_tap13 0 5f
cl_cal_tap14 cal_tap14 0 5f
cl_cal_tap15 cal_tap15 0 5f
cl_cal_tap16 cal_tap16 0 5f
cl_cal_tap17 cal_tap17 0 5f
cl_cal_tap18 cal_tap18 0 5f
cl_cal_tap19 cal_tap19 0 5f
cl_cal_tap20 cal_tap20 0 5f
cl_cal_tap21 cal_tap21 0 5f
cl_cal_tap22 cal_tap22 0 5f
cl_cal_tap23 cal_tap23 0 5f
cl_cal_tap24 cal_tap24 0 5f
cl_cal_tap25 cal_tap25 0 5f
cl_cal_tap26 cal_tap26 0 5f
cl_cal_tap27 cal_tap27 0 5f
cl_cal_tap28 cal_tap28 0 5f
cl_cal_tap29 cal_tap29 0 5f
cl_cal_tap30 cal_tap30 0 5f
cl_cal_count0 cal_count0 0 5f
cl_cal_count1 cal_count1 0 5f
cl_cal_count2 cal_count2 0 5f
cl_cal_count3 cal_count3 0 5f
cl_cal_count4 cal_count4 0 5f
cl_cal_count5 cal_count5 0 5f
cl_cal_count6 cal_count6 0 5f
cl_cal_count7 cal_count7 0 5f
cl_cal_count8 cal_count8 0 5f
cl_cal_count9 cal_count9 0 5f
cl_tot_tap0 tot_tap0 0 5f
cl_tot_tap1 tot_tap1 0 5f
cl_tot_tap2 tot_tap2 0 5f
cl_tot_tap3 tot_tap3 0 5f
cl_tot_tap4 tot_tap4 0 5f
cl_tot_tap5 tot_tap5 0 5f
cl_tot_tap6 tot_tap6 0 5f
cl_tot_tap7 tot_tap7 0 5f
cl_tot_tap8 tot_tap8 0 5f
cl_tot_tap9 tot_tap9 0 5f
cl_tot_tap10 tot_tap10 0 5f
cl_tot_tap11 tot_tap11 0 5f
cl_tot_tap12 tot_tap12 0 5f
cl_tot_tap13 tot_tap13 0 5f
cl_tot_tap14 tot_tap14 0 5f
cl_tot_tap15 tot_tap15 0 5f
cl_tot_count0 tot_count0 0 5f
cl_tot_count1 tot_count1 0 5f
cl_tot_count2 tot_count2 0 5f
cl_tot_count3 tot_count3 0 5f
cl_tot_count4 tot_count4 0 5f
cl_tot_count5 tot_count5 0 5f
cl_tot_count6 tot_count6 0 5f
cl_tot_count7 tot_count7 0 5f
cl_tot_count8 tot_count8 0 5f
cl_tot_count9 tot_count9 0 5f
cl_valid valid 0 5f
cl_tot_valid tot_valid 0 5f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.tran 20p {tend}
.csparam tper={tper}
.csparam tramp={tramp}
.csparam tc0={tc0}

.control
set num_threads=1
save v(hit) v(clk) v(supply) i(vsupply) v(xtalro.clk_a) v(xtalro.rearm_b) v(xtalro.xreceiver.start) v(toa_tap0) v(toa_tap1) v(toa_tap2) v(toa_tap3) v(toa_tap4) v(toa_tap5) v(toa_tap6) v(toa_tap7) v(toa_tap8) v(toa_tap9) v(toa_tap10) v(toa_tap11) v(toa_tap12) v(toa_tap13) v(toa_tap14) v(toa_tap15) v(toa_tap16) v(toa_tap17) v(toa_tap18) v(toa_tap19) v(toa_tap20) v(toa_tap21) v(toa_tap22) v(toa_tap23) v(toa_tap24) v(toa_tap25) v(toa_tap26) v(toa_tap27) v(toa_tap28) v(toa_tap29) v(toa_tap30) v(toa_count0) v(toa_count1) v(toa_count2) v(toa_count3) v(toa_count4) v(toa_count5) v(toa_count6) v(toa_count7) v(toa_count8) v(toa_count9) v(cal_tap0) v(cal_tap1) v(cal_tap2) v(cal_tap3) v(cal_tap4) v(cal_tap5) v(cal_tap6) v(cal_tap7) v(cal_tap8) v(cal_tap9) v(cal_tap10) v(cal_tap11) v(cal_tap12) v(cal_tap13) v(cal_tap14) v(cal_tap15) v(cal_tap16) v(cal_tap17) v(cal_tap18) v(cal_tap19) v(cal_tap20) v(cal_tap21) v(cal_tap22) v(cal_tap23) v(cal_tap24) v(cal_tap25) v(cal_tap26) v(cal_tap27) v(cal_tap28) v(cal_tap29) v(cal_tap30) v(cal_count0) v(cal_count1) v(cal_count2) v(cal_count3) v(cal_count4) v(cal_count5) v(cal_count6) v(cal_count7) v(cal_count8) v(cal_count9) v(tot_tap0) v(tot_tap1) v(tot_tap2) v(tot_tap3) v(tot_tap4) v(tot_tap5) v(tot_tap6) v(tot_tap7) v(tot_tap8) v(tot_tap9) v(tot_tap10) v(tot_tap11) v(tot_tap12) v(tot_tap13) v(tot_tap14) v(tot_tap15) v(tot_count0) v(tot_count1) v(tot_count2) v(tot_count3) v(tot_count4) v(tot_count5) v(tot_count6) v(tot_count7) v(tot_count8) v(tot_count9) v(valid) v(tot_valid)
run

let half = v(supply)[length(v(supply)) - 1] / 2
echo vdd $&half >> long_hit.txt

let p = -v(supply)*i(vsupply)

* hits, each with the time at which the token re-arms the channel after it
let k = 0
while k < 3
  let edge = k + 1
  meas tran t_rise when v(hit)=$&half rise=$&edge > /dev/null
  meas tran t_fall when v(hit)=$&half fall=$&edge > /dev/null
  meas tran t_bank when v(xtalro.clk_a)=$&half rise=1 from=$&t_rise > /dev/null
  let t_edge = tc0 + 50p + tper * floor((t_bank - tc0) / tper)
  let t_take = t_edge + 3 * tper - 250p
  let t_from = t_rise - 1n
  let t_to = t_rise - 1n + 5 * tper
  meas tran e_hit integ p from=$&t_from to=$&t_to > /dev/null
  meas tran t_rearm when v(xtalro.rearm_b)=$&half fall=1 from=$&t_rise > /dev/null
  echo hit $&k rise $&t_rise fall $&t_fall edge $&t_edge take $&t_take energy $&e_hit $&t_from $&t_to >> long_hit.txt
  echo rearm $&k $&t_rearm >> long_hit.txt
  foreach node toa_tap0 toa_tap1 toa_tap2 toa_tap3 toa_tap4 toa_tap5 toa_tap6 toa_tap7 toa_tap8 toa_tap9 toa_tap10 toa_tap11 toa_tap12 toa_tap13 toa_tap14 toa_tap15 toa_tap16 toa_tap17 toa_tap18 toa_tap19 toa_tap20 toa_tap21 toa_tap22 toa_tap23 toa_tap24 toa_tap25 toa_tap26 toa_tap27 toa_tap28 toa_tap29 toa_tap30 toa_count0 toa_count1 toa_count2 toa_count3 toa_count4 toa_count5 toa_count6 toa_count7 toa_count8 toa_count9 cal_tap0 cal_tap1 cal_tap2 cal_tap3 cal_tap4 cal_tap5 cal_tap6 cal_tap7 cal_tap8 cal_tap9 cal_tap10 cal_tap11 cal_tap12 cal_tap13 cal_tap14 cal_tap15 cal_tap16 cal_tap17 cal_tap18 cal_tap19 cal_tap20 cal_tap21 cal_tap22 cal_tap23 cal_tap24 cal_tap25 cal_tap26 cal_tap27 cal_tap28 cal_tap29 cal_tap30 cal_count0 cal_count1 cal_count2 cal_count3 cal_count4 cal_count5 cal_count6 cal_count7 cal_count8 cal_count9 tot_tap0 tot_tap1 tot_tap2 tot_tap3 tot_tap4 tot_tap5 tot_tap6 tot_tap7 tot_tap8 tot_tap9 tot_tap10 tot_tap11 tot_tap12 tot_tap13 tot_tap14 tot_tap15 tot_count0 tot_count1 tot_count2 tot_count3 tot_count4 tot_count5 tot_count6 tot_count7 tot_count8 tot_count9 valid tot_valid
    meas tran level find v($node) at=$&t_take > /dev/null
    echo level $&k $node $&level >> long_hit.txt
  end
  let k = k + 1
end
.endc

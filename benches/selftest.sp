TALRO self-test in test mode with the logic co-simulated
* ==============================================================================
* selftest.sp  Production self-test of the whole channel, then a hit
* ==============================================================================

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

.param tper   = 6.25n
.param tramp  = 20n
.param tc0    = 21n
.param tmode  = {tc0 + 4.5*tper}
.param tsweep = {tmode + 13*tper}
.param sweeps = 5
.param toff   = {tsweep + sweeps*tper}
.param thit   = {toff + 2n}
.param whit   = 4n
.param tend   = {tc0 + 26*tper + 1n}

* The logic's clock rises half a period after test_mode, the count is taken
* 12 periods later, and the pass flag follows one period after that. From
* tsweep the window [w, w + 2] steps once a period, w going from three below
* the count that the logic reports to one above it, so that the window lies
* above the count, around it with the count at its top, middle and bottom,
* and below it. Window changes fall midway between clock edges. test_mode
* falls at toff, and a hit follows 2 ns later, which must find the counter
* cleared of the self-test's count.
.func window(t, count) {max(0, count - 3 + max(0, min(sweeps - 1, floor((t - tsweep) / tper))))}
.func bit(value, place) {floor(value / pow(2, place)) - 2 * floor(value / pow(2, place + 1))}
.func logic1(x) {u(x - vdd/2)}

* ------------------------------------------------------------------------------
* Supply and sources
* ------------------------------------------------------------------------------

vsupply supply 0 pwl(0 0 {tramp} {vdd})

vclk clk_src 0 pulse(0 {vdd} {tc0} 100p 100p {tper/2 - 100p} {tper})
rclk clk_src clk 100
cclk clk 0 20f
vhit hit_src 0 pwl(0 0 {thit - 50p} 0 {thit + 50p} {vdd} {thit + whit - 50p} {vdd} {thit + whit + 50p} 0)
rhit hit_src hit 100
chit hit 0 20f
vtest test_src 0 pwl(0 0 {tmode} 0 {tmode + 100p} {vdd} {toff} {vdd} {toff + 100p} 0)
rtest test_src test_mode 100
ctest test_mode 0 20f

* count that the logic reports, for the window registers of the pixel
bcount count_a 0 v = 32*logic1(v(st_count5)) + 16*logic1(v(st_count4)) + 8*logic1(v(st_count3))
+                  + 4*logic1(v(st_count2)) + 2*logic1(v(st_count1)) + logic1(v(st_count0))
blow5  low5_a  0 v = {vdd} * bit(window(time, v(count_a)), 5)
blow4  low4_a  0 v = {vdd} * bit(window(time, v(count_a)), 4)
blow3  low3_a  0 v = {vdd} * bit(window(time, v(count_a)), 3)
blow2  low2_a  0 v = {vdd} * bit(window(time, v(count_a)), 2)
blow1  low1_a  0 v = {vdd} * bit(window(time, v(count_a)), 1)
blow0  low0_a  0 v = {vdd} * bit(window(time, v(count_a)), 0)
bhigh5 high5_a 0 v = {vdd} * bit(window(time, v(count_a)) + 2, 5)
bhigh4 high4_a 0 v = {vdd} * bit(window(time, v(count_a)) + 2, 4)
bhigh3 high3_a 0 v = {vdd} * bit(window(time, v(count_a)) + 2, 3)
bhigh2 high2_a 0 v = {vdd} * bit(window(time, v(count_a)) + 2, 2)
bhigh1 high1_a 0 v = {vdd} * bit(window(time, v(count_a)) + 2, 1)
bhigh0 high0_a 0 v = {vdd} * bit(window(time, v(count_a)) + 2, 0)

* ------------------------------------------------------------------------------
* Channel
* ------------------------------------------------------------------------------

.include $ROOT/circuits/bank_edge.spice
.include $ROOT/circuits/bank_tot.spice
.include $ROOT/circuits/talro.spice
.include $ROOT/benches/pixel.spice

xpixel hit clk test_mode ring_run a0 lclk supply 0 talro_pixel

* ------------------------------------------------------------------------------
* Self-test logic
* ------------------------------------------------------------------------------

.model selftest   d_cosim simulation="$ROOT/build/cosim/selftest_cosim.so" delay=50p
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_analog  dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+                            t_rise=50p t_fall=50p)

abridge_in [lclk test_mode a0 low5_a low4_a low3_a low2_a low1_a low0_a
+           high5_a high4_a high3_a high2_a high1_a high0_a]
+          [lclk_d test_mode_d a0_d low5 low4 low3 low2 low1 low0
+           high5 high4 high3 high2 high1 high0] to_digital
aselftest [lclk_d test_mode_d a0_d low5 low4 low3 low2 low1 low0
+          high5 high4 high3 high2 high1 high0]
+         [ring_run_d count5 count4 count3 count2 count1 count0 pass_d] selftest
abridge_out [ring_run_d count5 count4 count3 count2 count1 count0 pass_d]
+           [ring_run_l st_count5 st_count4 st_count3 st_count2 st_count1 st_count0
+            st_pass] to_analog

* the logic's output driver into the receiver
xdrive ring_run ring_run_l supply 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* Trapezoidal integration at reltol 1e-3 takes half the CPU time of the
* project's gear at 1e-4 here, with the ring period within 0.6% and the bank
* clocks within 4 ps of it (two-hit probe of the channel deck at typical,
* schematic).
.option method=trap reltol=1e-3
.tran 20p {tend}
.csparam tper={tper}
.csparam tsweep={tsweep}
.csparam sweeps={sweeps}
.csparam supply_level={vdd}
.csparam tc0={tc0}

.control
set num_threads=1
save v(ring_run) v(xpixel.xtalro.t0) v(st_pass) v(st_count5) v(st_count4) v(st_count3) v(st_count2) v(st_count1) v(st_count0)
+ v(low5_a) v(low4_a) v(low3_a) v(low2_a) v(low1_a) v(low0_a)
+ v(high5_a) v(high4_a) v(high3_a) v(high2_a) v(high1_a) v(high0_a)
+ v(hit) v(supply) i(vsupply) v(xpixel.xtalro.clk_a) v(xpixel.xtalro.rearm_b)
+ v(xpixel.toa_tap0) v(xpixel.toa_tap1) v(xpixel.toa_tap2) v(xpixel.toa_tap3) v(xpixel.toa_tap4) v(xpixel.toa_tap5) v(xpixel.toa_tap6) v(xpixel.toa_tap7) v(xpixel.toa_tap8) v(xpixel.toa_tap9) v(xpixel.toa_tap10) v(xpixel.toa_tap11) v(xpixel.toa_tap12) v(xpixel.toa_tap13) v(xpixel.toa_tap14) v(xpixel.toa_tap15) v(xpixel.toa_tap16) v(xpixel.toa_tap17) v(xpixel.toa_tap18) v(xpixel.toa_tap19) v(xpixel.toa_tap20) v(xpixel.toa_tap21) v(xpixel.toa_tap22) v(xpixel.toa_tap23) v(xpixel.toa_tap24) v(xpixel.toa_tap25) v(xpixel.toa_tap26) v(xpixel.toa_tap27) v(xpixel.toa_tap28) v(xpixel.toa_tap29) v(xpixel.toa_tap30) v(xpixel.toa_count0) v(xpixel.toa_count1) v(xpixel.toa_count2) v(xpixel.toa_count3) v(xpixel.toa_count4) v(xpixel.toa_count5) v(xpixel.toa_count6) v(xpixel.toa_count7) v(xpixel.toa_count8) v(xpixel.toa_count9) v(xpixel.cal_tap0) v(xpixel.cal_tap1) v(xpixel.cal_tap2) v(xpixel.cal_tap3) v(xpixel.cal_tap4) v(xpixel.cal_tap5) v(xpixel.cal_tap6) v(xpixel.cal_tap7) v(xpixel.cal_tap8) v(xpixel.cal_tap9) v(xpixel.cal_tap10) v(xpixel.cal_tap11) v(xpixel.cal_tap12) v(xpixel.cal_tap13) v(xpixel.cal_tap14) v(xpixel.cal_tap15) v(xpixel.cal_tap16) v(xpixel.cal_tap17) v(xpixel.cal_tap18) v(xpixel.cal_tap19) v(xpixel.cal_tap20) v(xpixel.cal_tap21) v(xpixel.cal_tap22) v(xpixel.cal_tap23) v(xpixel.cal_tap24) v(xpixel.cal_tap25) v(xpixel.cal_tap26) v(xpixel.cal_tap27) v(xpixel.cal_tap28) v(xpixel.cal_tap29) v(xpixel.cal_tap30) v(xpixel.cal_count0) v(xpixel.cal_count1) v(xpixel.cal_count2) v(xpixel.cal_count3) v(xpixel.cal_count4) v(xpixel.cal_count5) v(xpixel.cal_count6) v(xpixel.cal_count7) v(xpixel.cal_count8) v(xpixel.cal_count9) v(xpixel.tot_tap0) v(xpixel.tot_tap1) v(xpixel.tot_tap2) v(xpixel.tot_tap3) v(xpixel.tot_tap4) v(xpixel.tot_tap5) v(xpixel.tot_tap6) v(xpixel.tot_tap7) v(xpixel.tot_tap8) v(xpixel.tot_tap9) v(xpixel.tot_tap10) v(xpixel.tot_tap11) v(xpixel.tot_tap12) v(xpixel.tot_tap13) v(xpixel.tot_tap14) v(xpixel.tot_tap15) v(xpixel.tot_count0) v(xpixel.tot_count1) v(xpixel.tot_count2) v(xpixel.tot_count3) v(xpixel.tot_count4) v(xpixel.tot_count5) v(xpixel.tot_count6) v(xpixel.tot_count7) v(xpixel.tot_count8) v(xpixel.tot_count9) v(xpixel.valid) v(xpixel.tot_valid)
run

let half = supply_level / 2

* ring frequency while ring_run is high
meas tran run_on  when v(ring_run)=$&half rise=1 > /dev/null
meas tran run_off when v(ring_run)=$&half fall=1 > /dev/null
meas tran tap_a when v(xpixel.xtalro.t0)=$&half rise=3 from=$&run_on > /dev/null
meas tran tap_b when v(xpixel.xtalro.t0)=$&half rise=9 from=$&run_on > /dev/null
let ring_period = (tap_b - tap_a) / 6
let run_periods = (run_off - run_on) / tper

* count, read once the window sweep starts
let count = 0
let place = 5
foreach bit st_count5 st_count4 st_count3 st_count2 st_count1 st_count0
  meas tran level find v($bit) at=$&tsweep > /dev/null
  let count = count + (level gt half) * 2^place
  let place = place - 1
end
let count_error = abs(count - 4 * tper / ring_period)

* pass flag at the end of every window step, against the window applied
let flag_errors = 0
let step = 0
while step < sweeps
  let at = tsweep + (step + 1) * tper - 0.5n
  let low = 0
  let place = 5
  foreach node low5_a low4_a low3_a low2_a low1_a low0_a
    meas tran level find v($node) at=$&at > /dev/null
    let low = low + (level gt half) * 2^place
    let place = place - 1
  end
  let high = 0
  let place = 5
  foreach node high5_a high4_a high3_a high2_a high1_a high0_a
    meas tran level find v($node) at=$&at > /dev/null
    let high = high + (level gt half) * 2^place
    let place = place - 1
  end
  meas tran flag find v(st_pass) at=$&at > /dev/null
  let expected = (count ge low) * (count le high)
  let flag_errors = flag_errors + abs((flag gt half) - expected)
  echo window $&low $&high flag $&flag expected $&expected >> selftest.txt
  let step = step + 1
end

print run_periods count count_error flag_errors

* the hit after the self-test, written as the channel deck writes its hits
echo vdd $&half > selftest_hit.txt
let p = -v(supply)*i(vsupply)
meas tran t_rise when v(hit)=$&half rise=1 > /dev/null
meas tran t_fall when v(hit)=$&half fall=1 > /dev/null
meas tran t_bank when v(xpixel.xtalro.clk_a)=$&half rise=1 from=$&t_rise > /dev/null
let t_edge = tc0 + 50p + tper * floor((t_bank - tc0) / tper)
let t_take = t_edge + 3 * tper - 250p
let t_from = t_rise - 1n
let t_to = t_rise - 1n + 3 * tper
meas tran e_hit integ p from=$&t_from to=$&t_to > /dev/null
meas tran t_rearm when v(xpixel.xtalro.rearm_b)=$&half fall=1 from=$&t_rise > /dev/null
meas tran t_ring1 when v(xpixel.xtalro.t0)=$&half rise=2 from=$&t_rise > /dev/null
meas tran t_ring2 when v(xpixel.xtalro.t0)=$&half rise=3 from=$&t_rise > /dev/null
let ring_period = t_ring2 - t_ring1
echo hit 0 rise $&t_rise fall $&t_fall edge $&t_edge take $&t_take energy $&e_hit $&t_from $&t_to >> selftest_hit.txt
echo rearm 0 $&t_rearm >> selftest_hit.txt
echo ring 0 $&ring_period >> selftest_hit.txt
foreach node toa_tap0 toa_tap1 toa_tap2 toa_tap3 toa_tap4 toa_tap5 toa_tap6 toa_tap7 toa_tap8 toa_tap9 toa_tap10 toa_tap11 toa_tap12 toa_tap13 toa_tap14 toa_tap15 toa_tap16 toa_tap17 toa_tap18 toa_tap19 toa_tap20 toa_tap21 toa_tap22 toa_tap23 toa_tap24 toa_tap25 toa_tap26 toa_tap27 toa_tap28 toa_tap29 toa_tap30 toa_count0 toa_count1 toa_count2 toa_count3 toa_count4 toa_count5 toa_count6 toa_count7 toa_count8 toa_count9 cal_tap0 cal_tap1 cal_tap2 cal_tap3 cal_tap4 cal_tap5 cal_tap6 cal_tap7 cal_tap8 cal_tap9 cal_tap10 cal_tap11 cal_tap12 cal_tap13 cal_tap14 cal_tap15 cal_tap16 cal_tap17 cal_tap18 cal_tap19 cal_tap20 cal_tap21 cal_tap22 cal_tap23 cal_tap24 cal_tap25 cal_tap26 cal_tap27 cal_tap28 cal_tap29 cal_tap30 cal_count0 cal_count1 cal_count2 cal_count3 cal_count4 cal_count5 cal_count6 cal_count7 cal_count8 cal_count9 tot_tap0 tot_tap1 tot_tap2 tot_tap3 tot_tap4 tot_tap5 tot_tap6 tot_tap7 tot_tap8 tot_tap9 tot_tap10 tot_tap11 tot_tap12 tot_tap13 tot_tap14 tot_tap15 tot_count0 tot_count1 tot_count2 tot_count3 tot_count4 tot_count5 tot_count6 tot_count7 tot_count8 tot_count9 valid tot_valid
  meas tran level find v(xpixel.$node) at=$&t_take > /dev/null
  echo level 0 $node $&level >> selftest_hit.txt
end
.endc

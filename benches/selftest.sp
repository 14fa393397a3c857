TALRO self-test in test mode with the logic co-simulated
* ==============================================================================
* selftest.sp  Production self-test of the whole channel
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
.param tend   = {tsweep + sweeps*tper}

* The logic's clock rises half a period after test_mode, the count is taken
* 12 periods later, and the pass flag follows one period after that. From
* tsweep the window [w, w + 2] steps once a period, w going from three below
* the count that the logic reports to one above it, so that the window lies
* above the count, around it with the count at its top, middle and bottom,
* and below it. Window changes fall midway between clock edges.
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
vhit hit_src 0 0
rhit hit_src hit 100
chit hit 0 20f
vtest test_src 0 pwl(0 0 {tmode} 0 {tmode + 100p} {vdd})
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

.control
set num_threads=1
save v(ring_run) v(xpixel.xtalro.t0) v(st_pass) v(st_count5) v(st_count4) v(st_count3) v(st_count2) v(st_count1) v(st_count0)
+ v(low5_a) v(low4_a) v(low3_a) v(low2_a) v(low1_a) v(low0_a)
+ v(high5_a) v(high4_a) v(high3_a) v(high2_a) v(high1_a) v(high0_a)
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
.endc

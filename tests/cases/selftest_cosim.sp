TALRO self-test logic in ngspice d_cosim
* ==============================================================================
* selftest_cosim.sp  Smoke run of the self-test co-simulation
* ==============================================================================

* The library path is relative to the project root, so ngspice must be started
* there (ngspice -b tests/cases/selftest_cosim.sp) after make -f mk/cosim.mk.
* Only one instance of the library may be placed in a circuit. A second one
* shares the static state of the ngspice shim and crashes ngspice.

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------

.param vdd         = 1.2
.param period      = 6.25n
.param ring_delay  = 1.05n
.param mode_on     = 10n
.param mode_off    = 154n
.param stop        = 170n

* Cases 0, 1 and 2 put the window below, around and above the count of 12.
.param window_case = 0
.param window_low  = {window_case == 0 ? 4  : window_case == 1 ? 12 : 13}
.param window_high = {window_case == 0 ? 11 : window_case == 1 ? 12 : 40}

.func bit(value, place) {floor(value / pow(2, place)) - 2 * floor(value / pow(2, place + 1))}

* ------------------------------------------------------------------------------
* Models
* ------------------------------------------------------------------------------

.model selftest   d_cosim simulation="build/cosim/selftest_cosim.so" delay=50p

.model to_digital adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
.model to_analog  dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+                            t_rise=50p t_fall=50p)
.model gate_and   d_and(rise_delay=20p fall_delay=20p input_load=1f)
.model inverter   d_inverter(rise_delay=20p fall_delay=20p input_load=1f)
.model ring_nand  d_nand(rise_delay={ring_delay} fall_delay={ring_delay} input_load=1f)
.model toggle     d_tff(clk_delay=50p set_delay=50p reset_delay=50p ic=0
+                       rise_delay=20p fall_delay=20p
+                       t_load=1f clk_load=1f set_load=1f reset_load=1f)

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* test_mode switches while clk is low, so the AND gate acts as the clock gate.
Vdd    vdd         0 {vdd}
Vclk   clk_free_a  0 PULSE(0 {vdd} 0 50p 50p {period/2 - 50p} {period})
Vmode  test_mode_a 0 PWL(0 0 {mode_on} 0 {mode_on + 50p} {vdd}
+                        {mode_off} {vdd} {mode_off + 50p} 0)

Vlow5  low5_a      0 {vdd * bit(window_low, 5)}
Vlow4  low4_a      0 {vdd * bit(window_low, 4)}
Vlow3  low3_a      0 {vdd * bit(window_low, 3)}
Vlow2  low2_a      0 {vdd * bit(window_low, 2)}
Vlow1  low1_a      0 {vdd * bit(window_low, 1)}
Vlow0  low0_a      0 {vdd * bit(window_low, 0)}
Vhigh5 high5_a     0 {vdd * bit(window_high, 5)}
Vhigh4 high4_a     0 {vdd * bit(window_high, 4)}
Vhigh3 high3_a     0 {vdd * bit(window_high, 3)}
Vhigh2 high2_a     0 {vdd * bit(window_high, 2)}
Vhigh1 high1_a     0 {vdd * bit(window_high, 1)}
Vhigh0 high0_a     0 {vdd * bit(window_high, 0)}

abridge_in [vdd clk_free_a test_mode_a a0_a
+           low5_a low4_a low3_a low2_a low1_a low0_a
+           high5_a high4_a high3_a high2_a high1_a high0_a]
+          [one clk_free test_mode a0
+           low5 low4 low3 low2 low1 low0
+           high5 high4 high3 high2 high1 high0] to_digital

agate [clk_free test_mode] clk gate_and

* ------------------------------------------------------------------------------
* Ring and counter bit
* ------------------------------------------------------------------------------

* A single NAND with its own feedback stands in for the gated ring. It has a
* period of 2.1 ns, so a0 gives 12 rising edges in 8 periods, and the last
* ring edge after ring_run falls only takes a0 low.
aring   [ring_run ring] ring ring_nand
amode_n test_mode test_mode_n inverter
acount  one ring null test_mode_n a0_d a0_n toggle

* ------------------------------------------------------------------------------
* Self-test logic
* ------------------------------------------------------------------------------

aselftest [clk test_mode a0 low5 low4 low3 low2 low1 low0
+          high5 high4 high3 high2 high1 high0]
+         [ring_run count5 count4 count3 count2 count1 count0 st_pass] selftest

abridge_out [a0_d ring_run count5 count4 count3 count2 count1 count0 st_pass]
+           [a0_a ring_run_a count5_a count4_a count3_a count2_a count1_a count0_a
+            st_pass_a] to_analog

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.control
set num_threads=1

foreach case 0 1 2
  alterparam window_case = $case
  reset
  save v(a0_a) v(ring_run_a) v(st_pass_a)
  + v(count5_a) v(count4_a) v(count3_a) v(count2_a) v(count1_a) v(count0_a)
  + v(low5_a) v(low4_a) v(low3_a) v(low2_a) v(low1_a) v(low0_a)
  + v(high5_a) v(high4_a) v(high3_a) v(high2_a) v(high1_a) v(high0_a)
  tran 10p 170n 0 20p

  * Words and flags
  let count = 32 * (v(count5_a) gt 0.6) + 16 * (v(count4_a) gt 0.6)
  +         + 8 * (v(count3_a) gt 0.6) + 4 * (v(count2_a) gt 0.6)
  +         + 2 * (v(count1_a) gt 0.6) + (v(count0_a) gt 0.6)
  let low = 32 * (v(low5_a) gt 0.6) + 16 * (v(low4_a) gt 0.6)
  +       + 8 * (v(low3_a) gt 0.6) + 4 * (v(low2_a) gt 0.6)
  +       + 2 * (v(low1_a) gt 0.6) + (v(low0_a) gt 0.6)
  let high = 32 * (v(high5_a) gt 0.6) + 16 * (v(high4_a) gt 0.6)
  +        + 8 * (v(high3_a) gt 0.6) + 4 * (v(high2_a) gt 0.6)
  +        + 2 * (v(high1_a) gt 0.6) + (v(high0_a) gt 0.6)
  let pass = v(st_pass_a) gt 0.6
  let outputs = count + (v(ring_run_a) gt 0.6) + pass

  * A failed measure leaves its vector absent or stale, so every one is
  * preset to -1 and the reader rejects that value.
  let rr_rise = -1
  let rr_fall = -1
  let word_low = -1
  let word_high = -1
  let count_early = -1
  let count_low = -1
  let count_high = -1
  let pass_early = -1
  let pass_low = -1
  let pass_high = -1
  let idle_before = -1
  let idle_after = -1

  * ring_run
  meas tran rr_rise when v(ring_run_a)=0.6 rise=1
  meas tran rr_fall when v(ring_run_a)=0.6 fall=1
  let rr_valid = (rr_rise gt 0) * (rr_fall gt rr_rise)
  let rr_high_ns = rr_valid * (rr_fall - rr_rise) * 1e9 - (1 - rr_valid)

  * Count and flag, ahead of and after the final edge
  let capture_early = rr_fall + 1.5 * 6.25n
  let final_early = rr_fall + 2.5 * 6.25n
  let final_late = rr_fall + 3.5 * 6.25n
  let mode_end = 154n - 1n
  meas tran word_low find low at=100n
  meas tran word_high find high at=100n
  meas tran count_early max count from=0 to=$&capture_early
  meas tran count_low min count from=$&final_early to=$&mode_end
  meas tran count_high max count from=$&final_early to=$&mode_end
  meas tran pass_early max pass from=0 to=$&final_early
  meas tran pass_low min pass from=$&final_late to=$&mode_end
  meas tran pass_high max pass from=$&final_late to=$&mode_end
  meas tran idle_before max outputs from=0 to=10n
  meas tran idle_after max outputs from=156n to=170n

  * Rising edges of a0 in and after ring_run
  let a0_high = v(a0_a) gt 0.6
  let last = length(a0_high) - 1
  let before = last - 1
  let a0_rising = a0_high[1,$&last] gt a0_high[0,$&before]
  let edge_time = time[1,$&last]
  let in_run = (edge_time gt rr_rise) * (edge_time lt rr_fall)
  let after_run = (edge_time ge rr_fall) * (edge_time lt 154n)
  let a0_edges = mean(a0_rising * in_run) * length(a0_rising)
  let a0_late = mean(a0_rising * after_run) * length(a0_rising)

  echo selftest case $case window_low $&word_low window_high $&word_high ring_run_ns $&rr_high_ns a0_edges $&a0_edges a0_late $&a0_late count_early $&count_early count_low $&count_low count_high $&count_high pass_early $&pass_early pass_low $&pass_low pass_high $&pass_high idle_before $&idle_before idle_after $&idle_after
end
.endc

.end

Sampling bank clock buffer, load and energy

* ==============================================================================
* bank_clock.sp  Bank clock buffers, sampler loads and pulse energy
* ==============================================================================

.include $ROOT/circuits/bank_edge.spice
.include $ROOT/circuits/bank_tot.spice

.param tclk = 3n
.param thigh = 3.125n
.param tper = 12.5n
.param tstop = 21n
.csparam supply = {vdd}
.csparam second = {tclk+tper}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* Each bank has its own supply, so that its current is its own.
vsup  vdd      0 pwl(0 0 0.5n {vdd})
vedge edge_vdd 0 pwl(0 0 0.5n {vdd})
vtot  tot_vdd  0 pwl(0 0 0.5n {vdd})

* ------------------------------------------------------------------------------
* Clocks, two pulses from clock gates
* ------------------------------------------------------------------------------

vclk  ref_src 0 pulse(0 {vdd} {tclk} 100p 100p {thigh-100p} {tper})
rclk  ref_src ref_r 2k
xci0  ref_n   ref_r vdd 0 sg13g2_inv_1
xci1  ref     ref_n vdd 0 sg13g2_inv_2

xge   edge_clk ref vdd vdd 0 sg13g2_lgcp_1
cge   edge_clk 0 10f
xgt   tot_clk  ref vdd vdd 0 sg13g2_lgcp_1
cgt   tot_clk  0 10f

* ------------------------------------------------------------------------------
* Data, low at the first pulse and high at the second
* ------------------------------------------------------------------------------

vdat  dat_src 0 pulse(0 {vdd} {tclk+tper/2} 100p 100p 1u 2u)
rdat  dat_src dat_r 2k
xdi0  dat_n   dat_r vdd 0 sg13g2_inv_1
xde   edge_a  dat_n vdd 0 sg13g2_inv_4
xdt   tot_a   dat_n vdd 0 sg13g2_inv_4

* ------------------------------------------------------------------------------
* Bank for a clock edge
* ------------------------------------------------------------------------------

* taps and counter bits alternate between a toggling and a low input
xedge edge_clk edge_a 0 edge_a 0 edge_a 0 edge_a 0 edge_a 0 edge_a 0 edge_a 0
+ edge_a 0 edge_a 0 edge_a 0 edge_a 0 edge_a 0 edge_a 0 edge_a 0 edge_a 0
+ edge_a edge_a 0 edge_a 0 edge_a 0 edge_a 0 edge_a 0 edge_q0 edge_q1 edge_q2
+ edge_q3 edge_q4 edge_q5 edge_q6 edge_q7 edge_q8 edge_q9 edge_q10 edge_q11
+ edge_q12 edge_q13 edge_q14 edge_q15 edge_q16 edge_q17 edge_q18 edge_q19
+ edge_q20 edge_q21 edge_q22 edge_q23 edge_q24 edge_q25 edge_q26 edge_q27
+ edge_q28 edge_q29 edge_q30 edge_qc0 edge_qc1 edge_qc2 edge_qc3 edge_qc4
+ edge_qc5 edge_qc6 edge_qc7 edge_qc8 edge_qc9 edge_vdd 0 bank_edge

cedge_q0   edge_q0   0 5f
cedge_q1   edge_q1   0 5f
cedge_q2   edge_q2   0 5f
cedge_q3   edge_q3   0 5f
cedge_q4   edge_q4   0 5f
cedge_q5   edge_q5   0 5f
cedge_q6   edge_q6   0 5f
cedge_q7   edge_q7   0 5f
cedge_q8   edge_q8   0 5f
cedge_q9   edge_q9   0 5f
cedge_q10  edge_q10  0 5f
cedge_q11  edge_q11  0 5f
cedge_q12  edge_q12  0 5f
cedge_q13  edge_q13  0 5f
cedge_q14  edge_q14  0 5f
cedge_q15  edge_q15  0 5f
cedge_q16  edge_q16  0 5f
cedge_q17  edge_q17  0 5f
cedge_q18  edge_q18  0 5f
cedge_q19  edge_q19  0 5f
cedge_q20  edge_q20  0 5f
cedge_q21  edge_q21  0 5f
cedge_q22  edge_q22  0 5f
cedge_q23  edge_q23  0 5f
cedge_q24  edge_q24  0 5f
cedge_q25  edge_q25  0 5f
cedge_q26  edge_q26  0 5f
cedge_q27  edge_q27  0 5f
cedge_q28  edge_q28  0 5f
cedge_q29  edge_q29  0 5f
cedge_q30  edge_q30  0 5f
cedge_qc0  edge_qc0  0 5f
cedge_qc1  edge_qc1  0 5f
cedge_qc2  edge_qc2  0 5f
cedge_qc3  edge_qc3  0 5f
cedge_qc4  edge_qc4  0 5f
cedge_qc5  edge_qc5  0 5f
cedge_qc6  edge_qc6  0 5f
cedge_qc7  edge_qc7  0 5f
cedge_qc8  edge_qc8  0 5f
cedge_qc9  edge_qc9  0 5f

* ------------------------------------------------------------------------------
* Bank for the hit's fall
* ------------------------------------------------------------------------------

* taps and counter bits alternate between a toggling and a low input
xtot tot_clk tot_a 0 tot_a 0 tot_a 0 tot_a 0 tot_a 0 tot_a 0 tot_a 0 tot_a 0
+ tot_a 0 tot_a 0 tot_a 0 tot_a 0 tot_a 0 tot_q0 tot_q1 tot_q2 tot_q3 tot_q4
+ tot_q5 tot_q6 tot_q7 tot_q8 tot_q9 tot_q10 tot_q11 tot_q12 tot_q13 tot_q14
+ tot_q15 tot_qc0 tot_qc1 tot_qc2 tot_qc3 tot_qc4 tot_qc5 tot_qc6 tot_qc7
+ tot_qc8 tot_qc9 tot_vdd 0 bank_tot

ctot_q0    tot_q0    0 5f
ctot_q1    tot_q1    0 5f
ctot_q2    tot_q2    0 5f
ctot_q3    tot_q3    0 5f
ctot_q4    tot_q4    0 5f
ctot_q5    tot_q5    0 5f
ctot_q6    tot_q6    0 5f
ctot_q7    tot_q7    0 5f
ctot_q8    tot_q8    0 5f
ctot_q9    tot_q9    0 5f
ctot_q10   tot_q10   0 5f
ctot_q11   tot_q11   0 5f
ctot_q12   tot_q12   0 5f
ctot_q13   tot_q13   0 5f
ctot_q14   tot_q14   0 5f
ctot_q15   tot_q15   0 5f
ctot_qc0   tot_qc0   0 5f
ctot_qc1   tot_qc1   0 5f
ctot_qc2   tot_qc2   0 5f
ctot_qc3   tot_qc3   0 5f
ctot_qc4   tot_qc4   0 5f
ctot_qc5   tot_qc5   0 5f
ctot_qc6   tot_qc6   0 5f
ctot_qc7   tot_qc7   0 5f
ctot_qc8   tot_qc8   0 5f
ctot_qc9   tot_qc9   0 5f

* ------------------------------------------------------------------------------
* Lone samplers for the input capacitances
* ------------------------------------------------------------------------------

vcapc capc_src 0 pulse(0 {vdd} {tclk} 100p 100p {thigh-100p} {tper})
rcc   capc_src cap_clk 1k
xcc   0 cap_clk cap_qc vdd 0 tspc
ccc   cap_qc 0 5f
vcapd capd_src 0 pulse(0 {vdd} {tclk} 100p 100p {thigh-100p} {tper})
rcd   capd_src cap_d 1k
xcd   cap_d 0 cap_qd vdd 0 tspc
ccd   cap_qd 0 5f

* ------------------------------------------------------------------------------
* Buffer replicas for their input capacitance
* ------------------------------------------------------------------------------

vrepe rep_e_src 0 pulse(0 {vdd} {tclk} 100p 100p {thigh-100p} {tper})
rrepe rep_e_src rep_e 1k
xre0  rep_e_1 rep_e   vdd 0 sg13g2_inv_2
xre1  rep_e_2 rep_e_1 vdd 0 sg13g2_inv_4
xre2  rep_e_3 rep_e_2 vdd 0 sg13g2_inv_16
xre3  rep_e_s rep_e_3 vdd 0 sg13g2_inv_16
xre4  rep_e_s rep_e_3 vdd 0 sg13g2_inv_16
crep  rep_e_s 0 190f

vrept rep_t_src 0 pulse(0 {vdd} {tclk} 100p 100p {thigh-100p} {tper})
rrept rep_t_src rep_t 1k
xrt0  rep_t_1 rep_t   vdd 0 sg13g2_inv_2
xrt1  rep_t_2 rep_t_1 vdd 0 sg13g2_inv_4
xrt2  rep_t_3 rep_t_2 vdd 0 sg13g2_inv_16
xrt3  rep_t_s rep_t_3 vdd 0 sg13g2_inv_16
crept rep_t_s 0 122f

.tran 10p {tstop}

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

.control
save edge_clk xedge.clk_s tot_clk xtot.clk_s vedge#branch vtot#branch vcapc#branch vcapd#branch vrepe#branch vrept#branch
+ edge_q0 edge_q1 edge_qc0 edge_qc1 edge_q30 tot_q0 tot_q1 tot_q15 tot_qc9
run
let half = 0.5 * supply
let low = 0.1 * supply
let high = 0.9 * supply
let start = second - 0.2n
let stop = second + 4.5n
let quiet = second - 2n
let after = second - 1n

meas tran cap_clk_q integ vcapc#branch from=2.9n to=5n
meas tran cap_d_q   integ vcapd#branch from=2.9n to=5n
let tspc_clk_ff = -cap_clk_q / supply * 1e15
let tspc_d_ff = -cap_d_q / supply * 1e15
meas tran rep_e_q integ vrepe#branch from=2.9n to=5n
meas tran rep_t_q integ vrept#branch from=2.9n to=5n
let edge_buffer_cin_ff = -rep_e_q / supply * 1e15
let tot_buffer_cin_ff = -rep_t_q / supply * 1e15
let edge_load_ff = 41 * tspc_clk_ff + 30
let tot_load_ff = 26 * tspc_clk_ff + 20
print tspc_clk_ff tspc_d_ff edge_load_ff tot_load_ff edge_buffer_cin_ff tot_buffer_cin_ff

meas tran edge_pin   when v(edge_clk)=$&half rise=1 td=$&after
meas tran edge_ck    when v(xedge.clk_s)=$&half rise=1 td=$&after
meas tran edge_pin_f when v(edge_clk)=$&half fall=1 td=$&after
meas tran edge_ck_f  when v(xedge.clk_s)=$&half fall=1 td=$&after
meas tran edge_10    when v(xedge.clk_s)=$&low rise=1 td=$&after
meas tran edge_90    when v(xedge.clk_s)=$&high rise=1 td=$&after
meas tran edge_90f   when v(xedge.clk_s)=$&high fall=1 td=$&after
meas tran edge_10f   when v(xedge.clk_s)=$&low fall=1 td=$&after
meas tran edge_pin10 when v(edge_clk)=$&low rise=1 td=$&after
meas tran edge_pin90 when v(edge_clk)=$&high rise=1 td=$&after
meas tran edge_charge integ vedge#branch from=$&start to=$&stop
meas tran edge_leak   avg vedge#branch from=$&quiet to=$&start
let edge_buffer_ps = (edge_ck - edge_pin) * 1e12
let edge_buffer_fall_ps = (edge_ck_f - edge_pin_f) * 1e12
let edge_rise_ps = (edge_90 - edge_10) * 1e12
let edge_fall_ps = (edge_10f - edge_90f) * 1e12
let edge_pin_rise_ps = (edge_pin90 - edge_pin10) * 1e12
let edge_energy_fj = -(edge_charge - edge_leak * (stop - start)) * supply * 1e15
let edge_leak_na = -edge_leak * 1e9
print edge_buffer_ps edge_buffer_fall_ps edge_pin_rise_ps edge_rise_ps edge_fall_ps edge_energy_fj edge_leak_na

meas tran tot_pin   when v(tot_clk)=$&half rise=1 td=$&after
meas tran tot_ck    when v(xtot.clk_s)=$&half rise=1 td=$&after
meas tran tot_pin_f when v(tot_clk)=$&half fall=1 td=$&after
meas tran tot_ck_f  when v(xtot.clk_s)=$&half fall=1 td=$&after
meas tran tot_10    when v(xtot.clk_s)=$&low rise=1 td=$&after
meas tran tot_90    when v(xtot.clk_s)=$&high rise=1 td=$&after
meas tran tot_90f   when v(xtot.clk_s)=$&high fall=1 td=$&after
meas tran tot_10f   when v(xtot.clk_s)=$&low fall=1 td=$&after
meas tran tot_pin10 when v(tot_clk)=$&low rise=1 td=$&after
meas tran tot_pin90 when v(tot_clk)=$&high rise=1 td=$&after
meas tran tot_charge integ vtot#branch from=$&start to=$&stop
meas tran tot_leak   avg vtot#branch from=$&quiet to=$&start
let tot_buffer_ps = (tot_ck - tot_pin) * 1e12
let tot_buffer_fall_ps = (tot_ck_f - tot_pin_f) * 1e12
let tot_rise_ps = (tot_90 - tot_10) * 1e12
let tot_fall_ps = (tot_10f - tot_90f) * 1e12
let tot_pin_rise_ps = (tot_pin90 - tot_pin10) * 1e12
let tot_energy_fj = -(tot_charge - tot_leak * (stop - start)) * supply * 1e15
let tot_leak_na = -tot_leak * 1e9
print tot_buffer_ps tot_buffer_fall_ps tot_pin_rise_ps tot_rise_ps tot_fall_ps tot_energy_fj tot_leak_na

* outputs after the second pulse, even inputs high and odd inputs low
let check = stop
meas tran edge_q0_v  find v(edge_q0)  at=$&check
meas tran edge_q1_v  find v(edge_q1)  at=$&check
meas tran edge_qc0_v find v(edge_qc0) at=$&check
meas tran edge_qc1_v find v(edge_qc1) at=$&check
meas tran edge_q30_v find v(edge_q30) at=$&check
meas tran tot_q0_v   find v(tot_q0)   at=$&check
meas tran tot_q1_v   find v(tot_q1)   at=$&check
meas tran tot_q15_v  find v(tot_q15)  at=$&check
meas tran tot_qc9_v  find v(tot_qc9)  at=$&check
let wrong = (edge_q0_v lt half) + (edge_q1_v gt half) + (edge_qc0_v lt half) + (edge_qc1_v gt half)
let wrong = wrong + (edge_q30_v lt half) + (tot_q0_v lt half) + (tot_q1_v gt half)
let bank_wrong_bits = wrong + (tot_q15_v gt half) + (tot_qc9_v gt half)
print bank_wrong_bits
.endc

* ==============================================================================
* talro.spice  TALRO channel top with estimated wire loads
* ==============================================================================

* ------------------------------------------------------------------------------
* Wire load estimates
* ------------------------------------------------------------------------------

* Removed block by block as drawn layouts replace the schematics.

* Tap wires run from the ring to three banks.
.subckt talro_wire_tap t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 vss
ct0  t0  vss 5f
ct1  t1  vss 5f
ct2  t2  vss 5f
ct3  t3  vss 5f
ct4  t4  vss 5f
ct5  t5  vss 5f
ct6  t6  vss 5f
ct7  t7  vss 5f
ct8  t8  vss 5f
ct9  t9  vss 5f
ct10 t10 vss 5f
ct11 t11 vss 5f
ct12 t12 vss 5f
ct13 t13 vss 5f
ct14 t14 vss 5f
ct15 t15 vss 5f
ct16 t16 vss 5f
ct17 t17 vss 5f
ct18 t18 vss 5f
ct19 t19 vss 5f
ct20 t20 vss 5f
ct21 t21 vss 5f
ct22 t22 vss 5f
ct23 t23 vss 5f
ct24 t24 vss 5f
ct25 t25 vss 5f
ct26 t26 vss 5f
ct27 t27 vss 5f
ct28 t28 vss 5f
ct29 t29 vss 5f
ct30 t30 vss 5f
.ends talro_wire_tap

.subckt talro_wire_count a0 a1 a2 a3 a4 b0 b1 b2 b3 b4 vss
ca0 a0 vss 5f
ca1 a1 vss 5f
ca2 a2 vss 5f
ca3 a3 vss 5f
ca4 a4 vss 5f
cb0 b0 vss 5f
cb1 b1 vss 5f
cb2 b2 vss 5f
cb3 b3 vss 5f
cb4 b4 vss 5f
.ends talro_wire_count

.subckt talro_wire_clock clk_a clk_b tot_clk start_n vss
cclka clk_a   vss 10f
cclkb clk_b   vss 10f
cclkt tot_clk vss 10f
cstart start_n vss 5f
.ends talro_wire_clock

* ------------------------------------------------------------------------------
* Channel
* ------------------------------------------------------------------------------

.subckt talro hit clk test_mode ring_run a0 lclk toa_tap0 toa_tap1 toa_tap2
+ toa_tap3 toa_tap4 toa_tap5 toa_tap6 toa_tap7 toa_tap8 toa_tap9 toa_tap10
+ toa_tap11 toa_tap12 toa_tap13 toa_tap14 toa_tap15 toa_tap16 toa_tap17
+ toa_tap18 toa_tap19 toa_tap20 toa_tap21 toa_tap22 toa_tap23 toa_tap24
+ toa_tap25 toa_tap26 toa_tap27 toa_tap28 toa_tap29 toa_tap30 toa_count0
+ toa_count1 toa_count2 toa_count3 toa_count4 toa_count5 toa_count6 toa_count7
+ toa_count8 toa_count9 cal_tap0 cal_tap1 cal_tap2 cal_tap3 cal_tap4 cal_tap5
+ cal_tap6 cal_tap7 cal_tap8 cal_tap9 cal_tap10 cal_tap11 cal_tap12 cal_tap13
+ cal_tap14 cal_tap15 cal_tap16 cal_tap17 cal_tap18 cal_tap19 cal_tap20
+ cal_tap21 cal_tap22 cal_tap23 cal_tap24 cal_tap25 cal_tap26 cal_tap27
+ cal_tap28 cal_tap29 cal_tap30 cal_count0 cal_count1 cal_count2 cal_count3
+ cal_count4 cal_count5 cal_count6 cal_count7 cal_count8 cal_count9 tot_tap0
+ tot_tap1 tot_tap2 tot_tap3 tot_tap4 tot_tap5 tot_tap6 tot_tap7 tot_tap8
+ tot_tap9 tot_tap10 tot_tap11 tot_tap12 tot_tap13 tot_tap14 tot_tap15
+ tot_count0 tot_count1 tot_count2 tot_count3 tot_count4 tot_count5 tot_count6
+ tot_count7 tot_count8 tot_count9 valid tot_valid vdd vss

* hit and clock
xreceiver hit test_mode ring_run rearm_b b_done start_n en tot_valid tot_clk
+ clear_b vdd vss receiver
xsteering clk start_n test_mode clk_a clk_b valid rearm_b b_done lclk vdd vss
+ steering

* ring and counter
xring en n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19
+ n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10
+ t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29
+ t30 vdd vss ring
xcounter t0 clear_b a0 a1 a2 a3 a4 b0 b1 b2 b3 b4 vdd vss counter

* banks
xbank_a clk_a t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18
+ t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 a0 a1 a2 a3 a4 b0 b1 b2 b3 b4
+ toa_tap0 toa_tap1 toa_tap2 toa_tap3 toa_tap4 toa_tap5 toa_tap6 toa_tap7
+ toa_tap8 toa_tap9 toa_tap10 toa_tap11 toa_tap12 toa_tap13 toa_tap14 toa_tap15
+ toa_tap16 toa_tap17 toa_tap18 toa_tap19 toa_tap20 toa_tap21 toa_tap22
+ toa_tap23 toa_tap24 toa_tap25 toa_tap26 toa_tap27 toa_tap28 toa_tap29
+ toa_tap30 toa_count0 toa_count1 toa_count2 toa_count3 toa_count4 toa_count5
+ toa_count6 toa_count7 toa_count8 toa_count9 vdd vss bank_edge
xbank_b clk_b t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18
+ t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 a0 a1 a2 a3 a4 b0 b1 b2 b3 b4
+ cal_tap0 cal_tap1 cal_tap2 cal_tap3 cal_tap4 cal_tap5 cal_tap6 cal_tap7
+ cal_tap8 cal_tap9 cal_tap10 cal_tap11 cal_tap12 cal_tap13 cal_tap14 cal_tap15
+ cal_tap16 cal_tap17 cal_tap18 cal_tap19 cal_tap20 cal_tap21 cal_tap22
+ cal_tap23 cal_tap24 cal_tap25 cal_tap26 cal_tap27 cal_tap28 cal_tap29
+ cal_tap30 cal_count0 cal_count1 cal_count2 cal_count3 cal_count4 cal_count5
+ cal_count6 cal_count7 cal_count8 cal_count9 vdd vss bank_edge
xbank_t tot_clk t0 t2 t4 t6 t8 t10 t12 t14 t16 t18 t20 t22 t24 t26 t28 t30 a0
+ a1 a2 a3 a4 b0 b1 b2 b3 b4 tot_tap0 tot_tap1 tot_tap2 tot_tap3 tot_tap4
+ tot_tap5 tot_tap6 tot_tap7 tot_tap8 tot_tap9 tot_tap10 tot_tap11 tot_tap12
+ tot_tap13 tot_tap14 tot_tap15 tot_count0 tot_count1 tot_count2 tot_count3
+ tot_count4 tot_count5 tot_count6 tot_count7 tot_count8 tot_count9 vdd vss
+ bank_tot

* wires
xwire_tap t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 vss talro_wire_tap
xwire_count a0 a1 a2 a3 a4 b0 b1 b2 b3 b4 vss talro_wire_count
xwire_clock clk_a clk_b tot_clk start_n vss talro_wire_clock
.ends talro

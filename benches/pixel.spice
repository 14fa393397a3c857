* ==============================================================================
* pixel.spice  Pixel-side load of the channel's stamp outputs
* ==============================================================================

* ------------------------------------------------------------------------------
* Stamp registers
* ------------------------------------------------------------------------------

* One pixel register input and its wiring on every stamp bit, 5 fF each.
.subckt pixel_edge q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17
+ q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 qc0 qc1 qc2 qc3 qc4 qc5
+ qc6 qc7 qc8 qc9 vss
cq0    q0    vss 5f
cq1    q1    vss 5f
cq2    q2    vss 5f
cq3    q3    vss 5f
cq4    q4    vss 5f
cq5    q5    vss 5f
cq6    q6    vss 5f
cq7    q7    vss 5f
cq8    q8    vss 5f
cq9    q9    vss 5f
cq10   q10   vss 5f
cq11   q11   vss 5f
cq12   q12   vss 5f
cq13   q13   vss 5f
cq14   q14   vss 5f
cq15   q15   vss 5f
cq16   q16   vss 5f
cq17   q17   vss 5f
cq18   q18   vss 5f
cq19   q19   vss 5f
cq20   q20   vss 5f
cq21   q21   vss 5f
cq22   q22   vss 5f
cq23   q23   vss 5f
cq24   q24   vss 5f
cq25   q25   vss 5f
cq26   q26   vss 5f
cq27   q27   vss 5f
cq28   q28   vss 5f
cq29   q29   vss 5f
cq30   q30   vss 5f
cqc0   qc0   vss 5f
cqc1   qc1   vss 5f
cqc2   qc2   vss 5f
cqc3   qc3   vss 5f
cqc4   qc4   vss 5f
cqc5   qc5   vss 5f
cqc6   qc6   vss 5f
cqc7   qc7   vss 5f
cqc8   qc8   vss 5f
cqc9   qc9   vss 5f
.ends pixel_edge

.subckt pixel_tot q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 qc0 qc1
+ qc2 qc3 qc4 qc5 qc6 qc7 qc8 qc9 vss
cq0    q0    vss 5f
cq1    q1    vss 5f
cq2    q2    vss 5f
cq3    q3    vss 5f
cq4    q4    vss 5f
cq5    q5    vss 5f
cq6    q6    vss 5f
cq7    q7    vss 5f
cq8    q8    vss 5f
cq9    q9    vss 5f
cq10   q10   vss 5f
cq11   q11   vss 5f
cq12   q12   vss 5f
cq13   q13   vss 5f
cq14   q14   vss 5f
cq15   q15   vss 5f
cqc0   qc0   vss 5f
cqc1   qc1   vss 5f
cqc2   qc2   vss 5f
cqc3   qc3   vss 5f
cqc4   qc4   vss 5f
cqc5   qc5   vss 5f
cqc6   qc6   vss 5f
cqc7   qc7   vss 5f
cqc8   qc8   vss 5f
cqc9   qc9   vss 5f
.ends pixel_tot

* ------------------------------------------------------------------------------
* Channel with its pixel load
* ------------------------------------------------------------------------------

* The stamps are inner nets, probed as xpixel.toa_tap0 and so on. The supply
* port is not called vdd, because ngspice's parameter substitution renames a
* node called vdd on an instance line of about a hundred nodes.
.subckt talro_pixel hit clk test_mode ring_run a0 lclk supply vss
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
+ tot_count8 tot_count9 valid tot_valid supply vss talro
xload_a toa_tap0 toa_tap1 toa_tap2 toa_tap3 toa_tap4 toa_tap5 toa_tap6 toa_tap7
+ toa_tap8 toa_tap9 toa_tap10 toa_tap11 toa_tap12 toa_tap13 toa_tap14 toa_tap15
+ toa_tap16 toa_tap17 toa_tap18 toa_tap19 toa_tap20 toa_tap21 toa_tap22
+ toa_tap23 toa_tap24 toa_tap25 toa_tap26 toa_tap27 toa_tap28 toa_tap29
+ toa_tap30 toa_count0 toa_count1 toa_count2 toa_count3 toa_count4 toa_count5
+ toa_count6 toa_count7 toa_count8 toa_count9 vss pixel_edge
xload_b cal_tap0 cal_tap1 cal_tap2 cal_tap3 cal_tap4 cal_tap5 cal_tap6 cal_tap7
+ cal_tap8 cal_tap9 cal_tap10 cal_tap11 cal_tap12 cal_tap13 cal_tap14 cal_tap15
+ cal_tap16 cal_tap17 cal_tap18 cal_tap19 cal_tap20 cal_tap21 cal_tap22
+ cal_tap23 cal_tap24 cal_tap25 cal_tap26 cal_tap27 cal_tap28 cal_tap29
+ cal_tap30 cal_count0 cal_count1 cal_count2 cal_count3 cal_count4 cal_count5
+ cal_count6 cal_count7 cal_count8 cal_count9 vss pixel_edge
xload_t tot_tap0 tot_tap1 tot_tap2 tot_tap3 tot_tap4 tot_tap5 tot_tap6 tot_tap7
+ tot_tap8 tot_tap9 tot_tap10 tot_tap11 tot_tap12 tot_tap13 tot_tap14 tot_tap15
+ tot_count0 tot_count1 tot_count2 tot_count3 tot_count4 tot_count5 tot_count6
+ tot_count7 tot_count8 tot_count9 vss pixel_tot
cvalid     valid     vss 5f
ctot_valid tot_valid vss 5f
.ends talro_pixel

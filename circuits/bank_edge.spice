* ==============================================================================
* bank_edge.spice  Sampling bank for one clock edge
* ==============================================================================

.subckt bank_edge clk t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 c0 c1 c2 c3 c4 c5
+ c6 c7 c8 c9 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18
+ q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 qc0 qc1 qc2 qc3 qc4 qc5 qc6
+ qc7 qc8 qc9 vdd vss

* ------------------------------------------------------------------------------
* Clock buffer
* ------------------------------------------------------------------------------

* Four stages, each driving about four times its input, give a sharp clock
* edge at the samplers. The capacitor is the clock spine wire, an estimate
* for a row of about 200 um until the bank is drawn.
xck0  clk_1 clk   vdd vss sg13g2_inv_2
xck1  clk_2 clk_1 vdd vss sg13g2_inv_4
xck2  clk_3 clk_2 vdd vss sg13g2_inv_16
xck3  clk_s clk_3 vdd vss sg13g2_inv_16
xck4  clk_s clk_3 vdd vss sg13g2_inv_16
cwire clk_s vss 30f

* ------------------------------------------------------------------------------
* Samplers
* ------------------------------------------------------------------------------

* ring taps
xt0   t0   clk_s q0   vdd vss tspc
xt1   t1   clk_s q1   vdd vss tspc
xt2   t2   clk_s q2   vdd vss tspc
xt3   t3   clk_s q3   vdd vss tspc
xt4   t4   clk_s q4   vdd vss tspc
xt5   t5   clk_s q5   vdd vss tspc
xt6   t6   clk_s q6   vdd vss tspc
xt7   t7   clk_s q7   vdd vss tspc
xt8   t8   clk_s q8   vdd vss tspc
xt9   t9   clk_s q9   vdd vss tspc
xt10  t10  clk_s q10  vdd vss tspc
xt11  t11  clk_s q11  vdd vss tspc
xt12  t12  clk_s q12  vdd vss tspc
xt13  t13  clk_s q13  vdd vss tspc
xt14  t14  clk_s q14  vdd vss tspc
xt15  t15  clk_s q15  vdd vss tspc
xt16  t16  clk_s q16  vdd vss tspc
xt17  t17  clk_s q17  vdd vss tspc
xt18  t18  clk_s q18  vdd vss tspc
xt19  t19  clk_s q19  vdd vss tspc
xt20  t20  clk_s q20  vdd vss tspc
xt21  t21  clk_s q21  vdd vss tspc
xt22  t22  clk_s q22  vdd vss tspc
xt23  t23  clk_s q23  vdd vss tspc
xt24  t24  clk_s q24  vdd vss tspc
xt25  t25  clk_s q25  vdd vss tspc
xt26  t26  clk_s q26  vdd vss tspc
xt27  t27  clk_s q27  vdd vss tspc
xt28  t28  clk_s q28  vdd vss tspc
xt29  t29  clk_s q29  vdd vss tspc
xt30  t30  clk_s q30  vdd vss tspc

* counter chain A bit 0 to 4, chain B bit 0 to 4
xc0   c0   clk_s qc0   vdd vss tspc
xc1   c1   clk_s qc1   vdd vss tspc
xc2   c2   clk_s qc2   vdd vss tspc
xc3   c3   clk_s qc3   vdd vss tspc
xc4   c4   clk_s qc4   vdd vss tspc
xc5   c5   clk_s qc5   vdd vss tspc
xc6   c6   clk_s qc6   vdd vss tspc
xc7   c7   clk_s qc7   vdd vss tspc
xc8   c8   clk_s qc8   vdd vss tspc
xc9   c9   clk_s qc9   vdd vss tspc

.ends bank_edge

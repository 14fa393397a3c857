* ==============================================================================
* bank_tot.spice  Sampling bank for the hit's fall
* ==============================================================================

.subckt bank_tot clk t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 c0
+ c1 c2 c3 c4 c5 c6 c7 c8 c9 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14
+ q15 qc0 qc1 qc2 qc3 qc4 qc5 qc6 qc7 qc8 qc9 vdd vss

* ------------------------------------------------------------------------------
* Clock buffer
* ------------------------------------------------------------------------------

* Four stages, each driving about four times its input, give a sharp clock
* edge at the samplers. The capacitor is the clock spine wire, an estimate
* for a row of about 130 um until the bank is drawn.
xck0  clk_1 clk   vdd vss sg13g2_inv_2
xck1  clk_2 clk_1 vdd vss sg13g2_inv_4
xck2  clk_3 clk_2 vdd vss sg13g2_inv_16
xck3  clk_s clk_3 vdd vss sg13g2_inv_16
cwire clk_s vss 20f

* ------------------------------------------------------------------------------
* Samplers
* ------------------------------------------------------------------------------

* tap j is ring node 2j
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

.ends bank_tot

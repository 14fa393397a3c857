Sampler array aperture spread

* ==============================================================================
* sampler_array.sp  Aperture spread of one bank of samplers
* ==============================================================================

* tap inverter and tap load of the ring
.include $ROOT/circuits/ring.spice

.param rise = 1
.param tdat = 1.0n
.param tclk = 1.0n
.param tstop = 2.2n
.csparam supply = {vdd}
.csparam count = 32

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------

vsup  vdd 0 pwl(0 0 0.2n {vdd})
vclk  ref_src 0 pwl(0 0 {tclk} 0 {tclk+100p} {vdd})
rclk  ref_src ref_r 2k
xci0  ref_n   ref_r vdd 0 sg13g2_inv_1
xci1  ref     ref_n vdd 0 sg13g2_inv_1
xgate clk     ref   vdd vdd 0 sg13g2_lgcp_1
cclk  clk 0 10f

* bank clock buffer and spine wire
xbuf0 clk_1   clk   vdd 0 sg13g2_inv_2
xbuf1 clk_2   clk_1 vdd 0 sg13g2_inv_4
xbuf2 clk_3   clk_2 vdd 0 sg13g2_inv_16
xbuf3 clk_s   clk_3 vdd 0 sg13g2_inv_16
xbuf4 clk_s   clk_3 vdd 0 sg13g2_inv_16
cwire clk_s   0 30f

* clock pins of the bank's other 9 samplers (6.3 fF each, bank clock bench at
* typical, schematic)
cpins clk_s   0 57f

* ------------------------------------------------------------------------------
* Data
* ------------------------------------------------------------------------------

* Every sampler has its own copy of the sampler bench's tap path, with two
* idle sampler inputs, a counter input and 5 fF of wire. The taps share one
* data node, so that all samplers see the same edge, but each tap carries the
* kickback of one clocked sampler only, as in the bank.
vdat  dat_src 0 pulse({vdd*(1-rise)} {vdd*rise} {tdat} 100p 100p 20n 40n)

rdat0   dat_src  dat_r0  2k
xdn0    dat_n0   dat_r0  vdd 0 sg13g2_inv_1
xdp0    dat_p0   dat_n0  vdd 0 sg13g2_inv_2
xnd0    node0    dat_p0  vdd vdd 0 sg13g2_nand2_2
xnx0    next0    node0   vdd vdd 0 sg13g2_nand2_2
cnd0    node0    0 3f
xtap0   node0    d vdd 0 ring_tap
xld0    d        load0  vdd 0 ring_load
xib0    d        idle_b0  vdd 0 ring_dummy
xit0    d        idle_t0  vdd 0 ring_dummy

rdat1   dat_src  dat_r1  2k
xdn1    dat_n1   dat_r1  vdd 0 sg13g2_inv_1
xdp1    dat_p1   dat_n1  vdd 0 sg13g2_inv_2
xnd1    node1    dat_p1  vdd vdd 0 sg13g2_nand2_2
xnx1    next1    node1   vdd vdd 0 sg13g2_nand2_2
cnd1    node1    0 3f
xtap1   node1    d vdd 0 ring_tap
xld1    d        load1  vdd 0 ring_load
xib1    d        idle_b1  vdd 0 ring_dummy
xit1    d        idle_t1  vdd 0 ring_dummy

rdat2   dat_src  dat_r2  2k
xdn2    dat_n2   dat_r2  vdd 0 sg13g2_inv_1
xdp2    dat_p2   dat_n2  vdd 0 sg13g2_inv_2
xnd2    node2    dat_p2  vdd vdd 0 sg13g2_nand2_2
xnx2    next2    node2   vdd vdd 0 sg13g2_nand2_2
cnd2    node2    0 3f
xtap2   node2    d vdd 0 ring_tap
xld2    d        load2  vdd 0 ring_load
xib2    d        idle_b2  vdd 0 ring_dummy
xit2    d        idle_t2  vdd 0 ring_dummy

rdat3   dat_src  dat_r3  2k
xdn3    dat_n3   dat_r3  vdd 0 sg13g2_inv_1
xdp3    dat_p3   dat_n3  vdd 0 sg13g2_inv_2
xnd3    node3    dat_p3  vdd vdd 0 sg13g2_nand2_2
xnx3    next3    node3   vdd vdd 0 sg13g2_nand2_2
cnd3    node3    0 3f
xtap3   node3    d vdd 0 ring_tap
xld3    d        load3  vdd 0 ring_load
xib3    d        idle_b3  vdd 0 ring_dummy
xit3    d        idle_t3  vdd 0 ring_dummy

rdat4   dat_src  dat_r4  2k
xdn4    dat_n4   dat_r4  vdd 0 sg13g2_inv_1
xdp4    dat_p4   dat_n4  vdd 0 sg13g2_inv_2
xnd4    node4    dat_p4  vdd vdd 0 sg13g2_nand2_2
xnx4    next4    node4   vdd vdd 0 sg13g2_nand2_2
cnd4    node4    0 3f
xtap4   node4    d vdd 0 ring_tap
xld4    d        load4  vdd 0 ring_load
xib4    d        idle_b4  vdd 0 ring_dummy
xit4    d        idle_t4  vdd 0 ring_dummy

rdat5   dat_src  dat_r5  2k
xdn5    dat_n5   dat_r5  vdd 0 sg13g2_inv_1
xdp5    dat_p5   dat_n5  vdd 0 sg13g2_inv_2
xnd5    node5    dat_p5  vdd vdd 0 sg13g2_nand2_2
xnx5    next5    node5   vdd vdd 0 sg13g2_nand2_2
cnd5    node5    0 3f
xtap5   node5    d vdd 0 ring_tap
xld5    d        load5  vdd 0 ring_load
xib5    d        idle_b5  vdd 0 ring_dummy
xit5    d        idle_t5  vdd 0 ring_dummy

rdat6   dat_src  dat_r6  2k
xdn6    dat_n6   dat_r6  vdd 0 sg13g2_inv_1
xdp6    dat_p6   dat_n6  vdd 0 sg13g2_inv_2
xnd6    node6    dat_p6  vdd vdd 0 sg13g2_nand2_2
xnx6    next6    node6   vdd vdd 0 sg13g2_nand2_2
cnd6    node6    0 3f
xtap6   node6    d vdd 0 ring_tap
xld6    d        load6  vdd 0 ring_load
xib6    d        idle_b6  vdd 0 ring_dummy
xit6    d        idle_t6  vdd 0 ring_dummy

rdat7   dat_src  dat_r7  2k
xdn7    dat_n7   dat_r7  vdd 0 sg13g2_inv_1
xdp7    dat_p7   dat_n7  vdd 0 sg13g2_inv_2
xnd7    node7    dat_p7  vdd vdd 0 sg13g2_nand2_2
xnx7    next7    node7   vdd vdd 0 sg13g2_nand2_2
cnd7    node7    0 3f
xtap7   node7    d vdd 0 ring_tap
xld7    d        load7  vdd 0 ring_load
xib7    d        idle_b7  vdd 0 ring_dummy
xit7    d        idle_t7  vdd 0 ring_dummy

rdat8   dat_src  dat_r8  2k
xdn8    dat_n8   dat_r8  vdd 0 sg13g2_inv_1
xdp8    dat_p8   dat_n8  vdd 0 sg13g2_inv_2
xnd8    node8    dat_p8  vdd vdd 0 sg13g2_nand2_2
xnx8    next8    node8   vdd vdd 0 sg13g2_nand2_2
cnd8    node8    0 3f
xtap8   node8    d vdd 0 ring_tap
xld8    d        load8  vdd 0 ring_load
xib8    d        idle_b8  vdd 0 ring_dummy
xit8    d        idle_t8  vdd 0 ring_dummy

rdat9   dat_src  dat_r9  2k
xdn9    dat_n9   dat_r9  vdd 0 sg13g2_inv_1
xdp9    dat_p9   dat_n9  vdd 0 sg13g2_inv_2
xnd9    node9    dat_p9  vdd vdd 0 sg13g2_nand2_2
xnx9    next9    node9   vdd vdd 0 sg13g2_nand2_2
cnd9    node9    0 3f
xtap9   node9    d vdd 0 ring_tap
xld9    d        load9  vdd 0 ring_load
xib9    d        idle_b9  vdd 0 ring_dummy
xit9    d        idle_t9  vdd 0 ring_dummy

rdat10  dat_src  dat_r10 2k
xdn10   dat_n10  dat_r10 vdd 0 sg13g2_inv_1
xdp10   dat_p10  dat_n10 vdd 0 sg13g2_inv_2
xnd10   node10   dat_p10 vdd vdd 0 sg13g2_nand2_2
xnx10   next10   node10  vdd vdd 0 sg13g2_nand2_2
cnd10   node10   0 3f
xtap10  node10   d vdd 0 ring_tap
xld10   d        load10 vdd 0 ring_load
xib10   d        idle_b10 vdd 0 ring_dummy
xit10   d        idle_t10 vdd 0 ring_dummy

rdat11  dat_src  dat_r11 2k
xdn11   dat_n11  dat_r11 vdd 0 sg13g2_inv_1
xdp11   dat_p11  dat_n11 vdd 0 sg13g2_inv_2
xnd11   node11   dat_p11 vdd vdd 0 sg13g2_nand2_2
xnx11   next11   node11  vdd vdd 0 sg13g2_nand2_2
cnd11   node11   0 3f
xtap11  node11   d vdd 0 ring_tap
xld11   d        load11 vdd 0 ring_load
xib11   d        idle_b11 vdd 0 ring_dummy
xit11   d        idle_t11 vdd 0 ring_dummy

rdat12  dat_src  dat_r12 2k
xdn12   dat_n12  dat_r12 vdd 0 sg13g2_inv_1
xdp12   dat_p12  dat_n12 vdd 0 sg13g2_inv_2
xnd12   node12   dat_p12 vdd vdd 0 sg13g2_nand2_2
xnx12   next12   node12  vdd vdd 0 sg13g2_nand2_2
cnd12   node12   0 3f
xtap12  node12   d vdd 0 ring_tap
xld12   d        load12 vdd 0 ring_load
xib12   d        idle_b12 vdd 0 ring_dummy
xit12   d        idle_t12 vdd 0 ring_dummy

rdat13  dat_src  dat_r13 2k
xdn13   dat_n13  dat_r13 vdd 0 sg13g2_inv_1
xdp13   dat_p13  dat_n13 vdd 0 sg13g2_inv_2
xnd13   node13   dat_p13 vdd vdd 0 sg13g2_nand2_2
xnx13   next13   node13  vdd vdd 0 sg13g2_nand2_2
cnd13   node13   0 3f
xtap13  node13   d vdd 0 ring_tap
xld13   d        load13 vdd 0 ring_load
xib13   d        idle_b13 vdd 0 ring_dummy
xit13   d        idle_t13 vdd 0 ring_dummy

rdat14  dat_src  dat_r14 2k
xdn14   dat_n14  dat_r14 vdd 0 sg13g2_inv_1
xdp14   dat_p14  dat_n14 vdd 0 sg13g2_inv_2
xnd14   node14   dat_p14 vdd vdd 0 sg13g2_nand2_2
xnx14   next14   node14  vdd vdd 0 sg13g2_nand2_2
cnd14   node14   0 3f
xtap14  node14   d vdd 0 ring_tap
xld14   d        load14 vdd 0 ring_load
xib14   d        idle_b14 vdd 0 ring_dummy
xit14   d        idle_t14 vdd 0 ring_dummy

rdat15  dat_src  dat_r15 2k
xdn15   dat_n15  dat_r15 vdd 0 sg13g2_inv_1
xdp15   dat_p15  dat_n15 vdd 0 sg13g2_inv_2
xnd15   node15   dat_p15 vdd vdd 0 sg13g2_nand2_2
xnx15   next15   node15  vdd vdd 0 sg13g2_nand2_2
cnd15   node15   0 3f
xtap15  node15   d vdd 0 ring_tap
xld15   d        load15 vdd 0 ring_load
xib15   d        idle_b15 vdd 0 ring_dummy
xit15   d        idle_t15 vdd 0 ring_dummy

rdat16  dat_src  dat_r16 2k
xdn16   dat_n16  dat_r16 vdd 0 sg13g2_inv_1
xdp16   dat_p16  dat_n16 vdd 0 sg13g2_inv_2
xnd16   node16   dat_p16 vdd vdd 0 sg13g2_nand2_2
xnx16   next16   node16  vdd vdd 0 sg13g2_nand2_2
cnd16   node16   0 3f
xtap16  node16   d vdd 0 ring_tap
xld16   d        load16 vdd 0 ring_load
xib16   d        idle_b16 vdd 0 ring_dummy
xit16   d        idle_t16 vdd 0 ring_dummy

rdat17  dat_src  dat_r17 2k
xdn17   dat_n17  dat_r17 vdd 0 sg13g2_inv_1
xdp17   dat_p17  dat_n17 vdd 0 sg13g2_inv_2
xnd17   node17   dat_p17 vdd vdd 0 sg13g2_nand2_2
xnx17   next17   node17  vdd vdd 0 sg13g2_nand2_2
cnd17   node17   0 3f
xtap17  node17   d vdd 0 ring_tap
xld17   d        load17 vdd 0 ring_load
xib17   d        idle_b17 vdd 0 ring_dummy
xit17   d        idle_t17 vdd 0 ring_dummy

rdat18  dat_src  dat_r18 2k
xdn18   dat_n18  dat_r18 vdd 0 sg13g2_inv_1
xdp18   dat_p18  dat_n18 vdd 0 sg13g2_inv_2
xnd18   node18   dat_p18 vdd vdd 0 sg13g2_nand2_2
xnx18   next18   node18  vdd vdd 0 sg13g2_nand2_2
cnd18   node18   0 3f
xtap18  node18   d vdd 0 ring_tap
xld18   d        load18 vdd 0 ring_load
xib18   d        idle_b18 vdd 0 ring_dummy
xit18   d        idle_t18 vdd 0 ring_dummy

rdat19  dat_src  dat_r19 2k
xdn19   dat_n19  dat_r19 vdd 0 sg13g2_inv_1
xdp19   dat_p19  dat_n19 vdd 0 sg13g2_inv_2
xnd19   node19   dat_p19 vdd vdd 0 sg13g2_nand2_2
xnx19   next19   node19  vdd vdd 0 sg13g2_nand2_2
cnd19   node19   0 3f
xtap19  node19   d vdd 0 ring_tap
xld19   d        load19 vdd 0 ring_load
xib19   d        idle_b19 vdd 0 ring_dummy
xit19   d        idle_t19 vdd 0 ring_dummy

rdat20  dat_src  dat_r20 2k
xdn20   dat_n20  dat_r20 vdd 0 sg13g2_inv_1
xdp20   dat_p20  dat_n20 vdd 0 sg13g2_inv_2
xnd20   node20   dat_p20 vdd vdd 0 sg13g2_nand2_2
xnx20   next20   node20  vdd vdd 0 sg13g2_nand2_2
cnd20   node20   0 3f
xtap20  node20   d vdd 0 ring_tap
xld20   d        load20 vdd 0 ring_load
xib20   d        idle_b20 vdd 0 ring_dummy
xit20   d        idle_t20 vdd 0 ring_dummy

rdat21  dat_src  dat_r21 2k
xdn21   dat_n21  dat_r21 vdd 0 sg13g2_inv_1
xdp21   dat_p21  dat_n21 vdd 0 sg13g2_inv_2
xnd21   node21   dat_p21 vdd vdd 0 sg13g2_nand2_2
xnx21   next21   node21  vdd vdd 0 sg13g2_nand2_2
cnd21   node21   0 3f
xtap21  node21   d vdd 0 ring_tap
xld21   d        load21 vdd 0 ring_load
xib21   d        idle_b21 vdd 0 ring_dummy
xit21   d        idle_t21 vdd 0 ring_dummy

rdat22  dat_src  dat_r22 2k
xdn22   dat_n22  dat_r22 vdd 0 sg13g2_inv_1
xdp22   dat_p22  dat_n22 vdd 0 sg13g2_inv_2
xnd22   node22   dat_p22 vdd vdd 0 sg13g2_nand2_2
xnx22   next22   node22  vdd vdd 0 sg13g2_nand2_2
cnd22   node22   0 3f
xtap22  node22   d vdd 0 ring_tap
xld22   d        load22 vdd 0 ring_load
xib22   d        idle_b22 vdd 0 ring_dummy
xit22   d        idle_t22 vdd 0 ring_dummy

rdat23  dat_src  dat_r23 2k
xdn23   dat_n23  dat_r23 vdd 0 sg13g2_inv_1
xdp23   dat_p23  dat_n23 vdd 0 sg13g2_inv_2
xnd23   node23   dat_p23 vdd vdd 0 sg13g2_nand2_2
xnx23   next23   node23  vdd vdd 0 sg13g2_nand2_2
cnd23   node23   0 3f
xtap23  node23   d vdd 0 ring_tap
xld23   d        load23 vdd 0 ring_load
xib23   d        idle_b23 vdd 0 ring_dummy
xit23   d        idle_t23 vdd 0 ring_dummy

rdat24  dat_src  dat_r24 2k
xdn24   dat_n24  dat_r24 vdd 0 sg13g2_inv_1
xdp24   dat_p24  dat_n24 vdd 0 sg13g2_inv_2
xnd24   node24   dat_p24 vdd vdd 0 sg13g2_nand2_2
xnx24   next24   node24  vdd vdd 0 sg13g2_nand2_2
cnd24   node24   0 3f
xtap24  node24   d vdd 0 ring_tap
xld24   d        load24 vdd 0 ring_load
xib24   d        idle_b24 vdd 0 ring_dummy
xit24   d        idle_t24 vdd 0 ring_dummy

rdat25  dat_src  dat_r25 2k
xdn25   dat_n25  dat_r25 vdd 0 sg13g2_inv_1
xdp25   dat_p25  dat_n25 vdd 0 sg13g2_inv_2
xnd25   node25   dat_p25 vdd vdd 0 sg13g2_nand2_2
xnx25   next25   node25  vdd vdd 0 sg13g2_nand2_2
cnd25   node25   0 3f
xtap25  node25   d vdd 0 ring_tap
xld25   d        load25 vdd 0 ring_load
xib25   d        idle_b25 vdd 0 ring_dummy
xit25   d        idle_t25 vdd 0 ring_dummy

rdat26  dat_src  dat_r26 2k
xdn26   dat_n26  dat_r26 vdd 0 sg13g2_inv_1
xdp26   dat_p26  dat_n26 vdd 0 sg13g2_inv_2
xnd26   node26   dat_p26 vdd vdd 0 sg13g2_nand2_2
xnx26   next26   node26  vdd vdd 0 sg13g2_nand2_2
cnd26   node26   0 3f
xtap26  node26   d vdd 0 ring_tap
xld26   d        load26 vdd 0 ring_load
xib26   d        idle_b26 vdd 0 ring_dummy
xit26   d        idle_t26 vdd 0 ring_dummy

rdat27  dat_src  dat_r27 2k
xdn27   dat_n27  dat_r27 vdd 0 sg13g2_inv_1
xdp27   dat_p27  dat_n27 vdd 0 sg13g2_inv_2
xnd27   node27   dat_p27 vdd vdd 0 sg13g2_nand2_2
xnx27   next27   node27  vdd vdd 0 sg13g2_nand2_2
cnd27   node27   0 3f
xtap27  node27   d vdd 0 ring_tap
xld27   d        load27 vdd 0 ring_load
xib27   d        idle_b27 vdd 0 ring_dummy
xit27   d        idle_t27 vdd 0 ring_dummy

rdat28  dat_src  dat_r28 2k
xdn28   dat_n28  dat_r28 vdd 0 sg13g2_inv_1
xdp28   dat_p28  dat_n28 vdd 0 sg13g2_inv_2
xnd28   node28   dat_p28 vdd vdd 0 sg13g2_nand2_2
xnx28   next28   node28  vdd vdd 0 sg13g2_nand2_2
cnd28   node28   0 3f
xtap28  node28   d vdd 0 ring_tap
xld28   d        load28 vdd 0 ring_load
xib28   d        idle_b28 vdd 0 ring_dummy
xit28   d        idle_t28 vdd 0 ring_dummy

rdat29  dat_src  dat_r29 2k
xdn29   dat_n29  dat_r29 vdd 0 sg13g2_inv_1
xdp29   dat_p29  dat_n29 vdd 0 sg13g2_inv_2
xnd29   node29   dat_p29 vdd vdd 0 sg13g2_nand2_2
xnx29   next29   node29  vdd vdd 0 sg13g2_nand2_2
cnd29   node29   0 3f
xtap29  node29   d vdd 0 ring_tap
xld29   d        load29 vdd 0 ring_load
xib29   d        idle_b29 vdd 0 ring_dummy
xit29   d        idle_t29 vdd 0 ring_dummy

rdat30  dat_src  dat_r30 2k
xdn30   dat_n30  dat_r30 vdd 0 sg13g2_inv_1
xdp30   dat_p30  dat_n30 vdd 0 sg13g2_inv_2
xnd30   node30   dat_p30 vdd vdd 0 sg13g2_nand2_2
xnx30   next30   node30  vdd vdd 0 sg13g2_nand2_2
cnd30   node30   0 3f
xtap30  node30   d vdd 0 ring_tap
xld30   d        load30 vdd 0 ring_load
xib30   d        idle_b30 vdd 0 ring_dummy
xit30   d        idle_t30 vdd 0 ring_dummy

rdat31  dat_src  dat_r31 2k
xdn31   dat_n31  dat_r31 vdd 0 sg13g2_inv_1
xdp31   dat_p31  dat_n31 vdd 0 sg13g2_inv_2
xnd31   node31   dat_p31 vdd vdd 0 sg13g2_nand2_2
xnx31   next31   node31  vdd vdd 0 sg13g2_nand2_2
cnd31   node31   0 3f
xtap31  node31   d vdd 0 ring_tap
xld31   d        load31 vdd 0 ring_load
xib31   d        idle_b31 vdd 0 ring_dummy
xit31   d        idle_t31 vdd 0 ring_dummy

cd    d 0 160f

* ------------------------------------------------------------------------------
* Samplers
* ------------------------------------------------------------------------------

xs0   d clk_s q0   vdd 0 tspc
xs1   d clk_s q1   vdd 0 tspc
xs2   d clk_s q2   vdd 0 tspc
xs3   d clk_s q3   vdd 0 tspc
xs4   d clk_s q4   vdd 0 tspc
xs5   d clk_s q5   vdd 0 tspc
xs6   d clk_s q6   vdd 0 tspc
xs7   d clk_s q7   vdd 0 tspc
xs8   d clk_s q8   vdd 0 tspc
xs9   d clk_s q9   vdd 0 tspc
xs10  d clk_s q10  vdd 0 tspc
xs11  d clk_s q11  vdd 0 tspc
xs12  d clk_s q12  vdd 0 tspc
xs13  d clk_s q13  vdd 0 tspc
xs14  d clk_s q14  vdd 0 tspc
xs15  d clk_s q15  vdd 0 tspc
xs16  d clk_s q16  vdd 0 tspc
xs17  d clk_s q17  vdd 0 tspc
xs18  d clk_s q18  vdd 0 tspc
xs19  d clk_s q19  vdd 0 tspc
xs20  d clk_s q20  vdd 0 tspc
xs21  d clk_s q21  vdd 0 tspc
xs22  d clk_s q22  vdd 0 tspc
xs23  d clk_s q23  vdd 0 tspc
xs24  d clk_s q24  vdd 0 tspc
xs25  d clk_s q25  vdd 0 tspc
xs26  d clk_s q26  vdd 0 tspc
xs27  d clk_s q27  vdd 0 tspc
xs28  d clk_s q28  vdd 0 tspc
xs29  d clk_s q29  vdd 0 tspc
xs30  d clk_s q30  vdd 0 tspc
xs31  d clk_s q31  vdd 0 tspc

cq0   q0   0 5f
cq1   q1   0 5f
cq2   q2   0 5f
cq3   q3   0 5f
cq4   q4   0 5f
cq5   q5   0 5f
cq6   q6   0 5f
cq7   q7   0 5f
cq8   q8   0 5f
cq9   q9   0 5f
cq10  q10  0 5f
cq11  q11  0 5f
cq12  q12  0 5f
cq13  q13  0 5f
cq14  q14  0 5f
cq15  q15  0 5f
cq16  q16  0 5f
cq17  q17  0 5f
cq18  q18  0 5f
cq19  q19  0 5f
cq20  q20  0 5f
cq21  q21  0 5f
cq22  q22  0 5f
cq23  q23  0 5f
cq24  q24  0 5f
cq25  q25  0 5f
cq26  q26  0 5f
cq27  q27  0 5f
cq28  q28  0 5f
cq29  q29  0 5f
cq30  q30  0 5f
cq31  q31  0 5f

.tran 10p {tstop} 0 50p

* ------------------------------------------------------------------------------
* Aperture of every sampler, rising and falling data
* ------------------------------------------------------------------------------

.control
save d clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
let half = 0.5 * supply

* Samplers' results are kept in the constants plot, which outlives each run.
setplot const
let step = 1e-12
let above = vector(count) * 0
let known = vector(count) * 0
let threshold = vector(count) * 0
let taken = vector(count) * 0
setplot

foreach rising 1 0
  alterparam rise = $rising

  * centre of the spread, by bisection on the number of samplers that take the edge
  set early = 0.7e-9
  set late = 1.5e-9
  repeat 9
    let middle = 0.5 * ($early + $late)
    set middle = "$&middle"
    alterparam tdat = $middle
    reset
    run
    let index = 0
    foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
      let level = v(q$k)
      let const.taken[index] = (level[length(level) - 1] gt half) eq $rising
      let index = index + 1
    end
    if mean(const.taken) gt 0.5
      set early = $middle
    else
      set late = $middle
    end
  end

  * data edge from its source to the mid-supply crossing of d, against the clock
  if $rising
    meas tran t_data when v(d)=$&half rise=1
  else
    meas tran t_data when v(d)=$&half fall=1
  end
  meas tran t_clock when v(clk)=$&half rise=1
  let offset = t_data - $middle - t_clock
  set offset = "$&offset"
  set centre = $middle
  let const.above = const.taken
  let const.known = const.taken * 0

  * Walk the data edge out from the centre in fixed steps, first earlier, then
  * later. Each sampler's aperture lies half a step past its last take.
  set walk = 1
  repeat 30
    let time = $centre - $walk * const.step
    set time = "$&time"
    alterparam tdat = $time
    reset
    run
    let index = 0
    foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
      let level = v(q$k)
      let take = (level[length(level) - 1] gt half) eq $rising
      if take and (const.above[index] eq 0) and (const.known[index] eq 0)
        let const.threshold[index] = $time + 0.5 * const.step
        let const.known[index] = 1
      end
      let index = index + 1
    end
    let open = mean(const.known + const.above) lt 1
    let walk = $walk + 1
    set walk = "$&walk"
    if open eq 0
      break
    end
  end
  set walk = 1
  repeat 30
    let time = $centre + $walk * const.step
    set time = "$&time"
    alterparam tdat = $time
    reset
    run
    let index = 0
    foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
      let level = v(q$k)
      let take = (level[length(level) - 1] gt half) eq $rising
      if (take eq 0) and (const.above[index] eq 1) and (const.known[index] eq 0)
        let const.threshold[index] = $time - 0.5 * const.step
        let const.known[index] = 1
      end
      let index = index + 1
    end
    let open = mean(const.known) lt 1
    let walk = $walk + 1
    set walk = "$&walk"
    if open eq 0
      break
    end
  end

  let aperture = (const.threshold + $offset) * 1e12
  let centre_ps = mean(aperture)
  let sigma_ps = sqrt(mean((aperture - centre_ps) ^ 2) * count / (count - 1))
  let complete = mean(const.known) eq 1
  set mean_$rising = "$&centre_ps"
  set sigma_$rising = "$&sigma_ps"
  set complete_$rising = "$&complete"
end

echo aperture_mean_rise_ps = $mean_1
echo aperture_mean_fall_ps = $mean_0
echo aperture_sigma_rise_ps = $sigma_1
echo aperture_sigma_fall_ps = $sigma_0
let skew = $mean_1 - $mean_0
echo aperture_skew_mean_ps = $&skew
echo walks_complete_rise = $complete_1
echo walks_complete_fall = $complete_0
.endc

* ==============================================================================
* ring.spice  Gated 31-stage NAND2 ring with taps and dummy loads
* ==============================================================================

* ------------------------------------------------------------------------------
* NAND2 stage
* ------------------------------------------------------------------------------

* The ring input a sits on top of the NMOS stack and the gate input b at the
* bottom, so the inner node stays discharged while b is high.
.subckt ring_stage a b y vdd vss
xpa  y a vdd vdd sg13_lv_pmos w=2.4u  l=0.13u ng=2 ad=0.456p as=0.816p pd=3.16u ps=6.16u   $ two fingers halve drain cap, rise = fall within 3%
xpb  y b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ only holds y high when stopped
xna  y a m   vss sg13_lv_nmos w=1.6u  l=0.13u ng=2 ad=0.304p as=0.544p pd=2.36u ps=4.56u   $ stack top, sized against xpa
xnb  m b vss vss sg13_lv_nmos w=6.4u  l=0.13u ng=2 ad=1.216p as=2.176p pd=7.16u ps=14.16u   $ four times xna, speeds the fall at no load on the ring node
.ends ring_stage

* ------------------------------------------------------------------------------
* Tap inverter and tap loads
* ------------------------------------------------------------------------------

* Twice the minimum width halves the tap crossing's mismatch sigma at slow and
* cold, for about 11% on the bin (stage and tap array bench).
.subckt ring_tap a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1.0u l=0.13u ad=0.34p  as=0.34p  pd=2.68u ps=2.68u    $ twice minimum, see above
xn y a vss vss sg13_lv_nmos w=0.62u l=0.13u ad=0.211p as=0.211p pd=1.92u ps=1.92u    $ rise and fall within 2 ps at slow and fast
.ends ring_tap

* Same input as the counter's first inverter, so every tap sees one load gate.
.subckt ring_load a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.2u  l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u   $ minimum input
xn y a vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ minimum input
.ends ring_load

* Input of a TOT sampler, for the taps that bank T skips.
.subckt ring_dummy a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ sampler data pull-up
xn y a vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ sampler data pull-down
.ends ring_dummy

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------

* The node ports carry no wiring of their own. The drawn ring's extracted
* netlist holds it.
.subckt ring en n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17
+ n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 t0 t1 t2 t3 t4 t5 t6 t7
+ t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27
+ t28 t29 t30 vdd vss

* stages
xs0  n30 gate n0  vdd vss ring_stage
xs1  n0  vdd  n1  vdd vss ring_stage
xs2  n1  vdd  n2  vdd vss ring_stage
xs3  n2  vdd  n3  vdd vss ring_stage
xs4  n3  vdd  n4  vdd vss ring_stage
xs5  n4  vdd  n5  vdd vss ring_stage
xs6  n5  vdd  n6  vdd vss ring_stage
xs7  n6  vdd  n7  vdd vss ring_stage
xs8  n7  vdd  n8  vdd vss ring_stage
xs9  n8  vdd  n9  vdd vss ring_stage
xs10 n9  vdd  n10 vdd vss ring_stage
xs11 n10 vdd  n11 vdd vss ring_stage
xs12 n11 vdd  n12 vdd vss ring_stage
xs13 n12 vdd  n13 vdd vss ring_stage
xs14 n13 vdd  n14 vdd vss ring_stage
xs15 n14 vdd  n15 vdd vss ring_stage
xs16 n15 vdd  n16 vdd vss ring_stage
xs17 n16 vdd  n17 vdd vss ring_stage
xs18 n17 vdd  n18 vdd vss ring_stage
xs19 n18 vdd  n19 vdd vss ring_stage
xs20 n19 vdd  n20 vdd vss ring_stage
xs21 n20 vdd  n21 vdd vss ring_stage
xs22 n21 vdd  n22 vdd vss ring_stage
xs23 n22 vdd  n23 vdd vss ring_stage
xs24 n23 vdd  n24 vdd vss ring_stage
xs25 n24 vdd  n25 vdd vss ring_stage
xs26 n25 vdd  n26 vdd vss ring_stage
xs27 n26 vdd  n27 vdd vss ring_stage
xs28 n27 vdd  n28 vdd vss ring_stage
xs29 n28 vdd  n29 vdd vss ring_stage
xs30 n29 vdd  n30 vdd vss ring_stage

* tap inverters
xt0  n0  t0  vdd vss ring_tap
xt1  n1  t1  vdd vss ring_tap
xt2  n2  t2  vdd vss ring_tap
xt3  n3  t3  vdd vss ring_tap
xt4  n4  t4  vdd vss ring_tap
xt5  n5  t5  vdd vss ring_tap
xt6  n6  t6  vdd vss ring_tap
xt7  n7  t7  vdd vss ring_tap
xt8  n8  t8  vdd vss ring_tap
xt9  n9  t9  vdd vss ring_tap
xt10 n10 t10 vdd vss ring_tap
xt11 n11 t11 vdd vss ring_tap
xt12 n12 t12 vdd vss ring_tap
xt13 n13 t13 vdd vss ring_tap
xt14 n14 t14 vdd vss ring_tap
xt15 n15 t15 vdd vss ring_tap
xt16 n16 t16 vdd vss ring_tap
xt17 n17 t17 vdd vss ring_tap
xt18 n18 t18 vdd vss ring_tap
xt19 n19 t19 vdd vss ring_tap
xt20 n20 t20 vdd vss ring_tap
xt21 n21 t21 vdd vss ring_tap
xt22 n22 t22 vdd vss ring_tap
xt23 n23 t23 vdd vss ring_tap
xt24 n24 t24 vdd vss ring_tap
xt25 n25 t25 vdd vss ring_tap
xt26 n26 t26 vdd vss ring_tap
xt27 n27 t27 vdd vss ring_tap
xt28 n28 t28 vdd vss ring_tap
xt29 n29 t29 vdd vss ring_tap
xt30 n30 t30 vdd vss ring_tap

* load gates, the counter takes tap 0 and the stop timing tap 29
xl1  t1  l1  vdd vss ring_load
xl2  t2  l2  vdd vss ring_load
xl3  t3  l3  vdd vss ring_load
xl4  t4  l4  vdd vss ring_load
xl5  t5  l5  vdd vss ring_load
xl6  t6  l6  vdd vss ring_load
xl7  t7  l7  vdd vss ring_load
xl8  t8  l8  vdd vss ring_load
xl9  t9  l9  vdd vss ring_load
xl10 t10 l10 vdd vss ring_load
xl11 t11 l11 vdd vss ring_load
xl12 t12 l12 vdd vss ring_load
xl13 t13 l13 vdd vss ring_load
xl14 t14 l14 vdd vss ring_load
xl15 t15 l15 vdd vss ring_load
xl16 t16 l16 vdd vss ring_load
xl17 t17 l17 vdd vss ring_load
xl18 t18 l18 vdd vss ring_load
xl19 t19 l19 vdd vss ring_load
xl20 t20 l20 vdd vss ring_load
xl21 t21 l21 vdd vss ring_load
xl22 t22 l22 vdd vss ring_load
xl23 t23 l23 vdd vss ring_load
xl24 t24 l24 vdd vss ring_load
xl25 t25 l25 vdd vss ring_load
xl26 t26 l26 vdd vss ring_load
xl27 t27 l27 vdd vss ring_load
xl28 t28 l28 vdd vss ring_load
xl30 t30 l30 vdd vss ring_load
* sampler dummies on the taps that bank T skips
xd1  t1  d1  vdd vss ring_dummy
xd3  t3  d3  vdd vss ring_dummy
xd5  t5  d5  vdd vss ring_dummy
xd7  t7  d7  vdd vss ring_dummy
xd9  t9  d9  vdd vss ring_dummy
xd11 t11 d11 vdd vss ring_dummy
xd13 t13 d13 vdd vss ring_dummy
xd15 t15 d15 vdd vss ring_dummy
xd17 t17 d17 vdd vss ring_dummy
xd19 t19 d19 vdd vss ring_dummy
xd21 t21 d21 vdd vss ring_dummy
xd23 t23 d23 vdd vss ring_dummy
xd25 t25 d25 vdd vss ring_dummy
xd27 t27 d27 vdd vss ring_dummy
xd29 t29 d29 vdd vss ring_dummy

* row end dummies of the drawn ring, input held high
xsd0 vdd vdd nd0 vdd vss ring_stage
xsd1 vdd vdd nd1 vdd vss ring_stage
xsd2 vdd vdd nd2 vdd vss ring_stage
xsd3 vdd vdd nd3 vdd vss ring_stage
xtd0 nd0 td0 vdd vss ring_tap
xtd1 nd1 td1 vdd vss ring_tap
xtd2 nd2 td2 vdd vss ring_tap
xtd3 nd3 td3 vdd vss ring_tap
xld0 td0 ld0 vdd vss ring_load
xld1 td1 ld1 vdd vss ring_load
xld2 td2 ld2 vdd vss ring_load
xld3 td3 ld3 vdd vss ring_load

* stop timing
* The gate may fall only while tap 29 is low, which is when n0 is high or has
* at most two bins of its low half left, so a stop never sends a runt round
* the ring and into the counter.
xstop0 t29 stop_n vdd vss ring_load
xstop1 stop_n stop vdd vss ring_load
xgate  gate gate stop en vdd vss sg13g2_a21o_1
.ends ring

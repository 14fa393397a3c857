* ==============================================================================
* channel_body.spice  Hits, channel and measurements of the channel decks
* ==============================================================================

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

* The including deck sets the end of the run (tend) and the number of hits
* measured (hits), counted from hit 0.
.param tper  = 6.25n
.param tramp = 20n
.param tc0   = 21n
.param k0    = 8
.param tq0   = {tc0 + 5*tper}
.param tq1   = {tc0 + 8*tper}

* six hits after a rising clock edge, one every five periods
.param d0 = 0.277n  w0 = 5.2n
.param d1 = 1.325n  w1 = 10.0n
.param d2 = 2.375n  w2 = 2.0n
.param d3 = 3.463n  w3 = 8.4n
.param d4 = 4.526n  w4 = 3.6n
.param d5 = 5.590n  w5 = 6.8n

* Hit 6 rises 200 ps before a clock edge and stays high for 25 ns, so the token
* re-arms the channel while it is still high. Its TOA and calibration stamps
* are good, bank T still holds hit 5's stamp, and tot_valid must be low when
* the pixel takes the stamps. Hit 7 comes after hit 6 has fallen and must be
* measured in full.
.param d6 = 6.050n  w6 = 25.0n
.param d7 = 3.100n  w7 = 3.0n

* Hits 8 to 10 fall 8.30, 8.30 and 8.21 ns after bank A's edge, around bank
* B's done, so that only the TOT latch keeps the ring running for bank T. A
* ring stopped before bank T's clock freezes at one phase and decodes a TOT
* up to a ring period short. Each width puts that phase just after a stop
* taken from the TOT latch itself at one corner (typical, slow, fast in
* turn), which decodes 389 to 646 ps short or leaves bank T's pattern
* undecodable (late-fall probe, extracted ring).
.param d8 = 4.270n  w8 = 10.28n
.param d9 = 4.710n  w9 = 9.84n
.param d10 = 4.700n w10 = 9.76n

.param h0 = {tc0 + 50p + (k0 + 0)*tper + d0}
.param h1 = {tc0 + 50p + (k0 + 5)*tper + d1}
.param h2 = {tc0 + 50p + (k0 + 10)*tper + d2}
.param h3 = {tc0 + 50p + (k0 + 15)*tper + d3}
.param h4 = {tc0 + 50p + (k0 + 20)*tper + d4}
.param h5 = {tc0 + 50p + (k0 + 25)*tper + d5}
.param h6 = {tc0 + 50p + (k0 + 30)*tper + d6}
.param h7 = {tc0 + 50p + (k0 + 36)*tper + d7}
.param h8 = {tc0 + 50p + (k0 + 41)*tper + d8}
.param h9 = {tc0 + 50p + (k0 + 46)*tper + d9}
.param h10 = {tc0 + 50p + (k0 + 51)*tper + d10}

* ------------------------------------------------------------------------------
* Supply and sources
* ------------------------------------------------------------------------------

vsupply supply 0 pwl(0 0 {tramp} {vdd})

* clock and hit drivers, 100 ps edges through 100 ohm into the pad wiring
vclk clk_src 0 pulse(0 {vdd} {tc0} 100p 100p {tper/2 - 100p} {tper})
rclk clk_src clk 100
cclk clk 0 20f
vhit hit_src 0 pwl(0 0
+ {h0-50p} 0 {h0+50p} {vdd} {h0+w0-50p} {vdd} {h0+w0+50p} 0
+ {h1-50p} 0 {h1+50p} {vdd} {h1+w1-50p} {vdd} {h1+w1+50p} 0
+ {h2-50p} 0 {h2+50p} {vdd} {h2+w2-50p} {vdd} {h2+w2+50p} 0
+ {h3-50p} 0 {h3+50p} {vdd} {h3+w3-50p} {vdd} {h3+w3+50p} 0
+ {h4-50p} 0 {h4+50p} {vdd} {h4+w4-50p} {vdd} {h4+w4+50p} 0
+ {h5-50p} 0 {h5+50p} {vdd} {h5+w5-50p} {vdd} {h5+w5+50p} 0
+ {h6-50p} 0 {h6+50p} {vdd} {h6+w6-50p} {vdd} {h6+w6+50p} 0
+ {h7-50p} 0 {h7+50p} {vdd} {h7+w7-50p} {vdd} {h7+w7+50p} 0
+ {h8-50p} 0 {h8+50p} {vdd} {h8+w8-50p} {vdd} {h8+w8+50p} 0
+ {h9-50p} 0 {h9+50p} {vdd} {h9+w9-50p} {vdd} {h9+w9+50p} 0
+ {h10-50p} 0 {h10+50p} {vdd} {h10+w10-50p} {vdd} {h10+w10+50p} 0)
rhit hit_src hit 100
chit hit 0 20f
vtest test_src 0 0
rtest test_src test_mode 100

* self-test logic held in reset, so its ring_run output is low
xtie ring_run supply 0 sg13g2_tielo
ca0   a0   0 2f
clclk lclk 0 2f

* ------------------------------------------------------------------------------
* Channel
* ------------------------------------------------------------------------------

.include $ROOT/circuits/bank_edge.spice
.include $ROOT/circuits/bank_tot.spice
.include $ROOT/circuits/talro.spice
.include $ROOT/benches/pixel.spice

xpixel hit clk test_mode ring_run a0 lclk supply 0 talro_pixel

* ------------------------------------------------------------------------------
* Power-up state
* ------------------------------------------------------------------------------

* Kit devices pulled on at the end of the ramp set the start latch, the TOT
* latch and counter chain A to 3 and clear the token, as a power-up could leave
* them. A copy of the start latch's device, held off, loads the clock side's
* copy of the same node, so that the small latch gates see equal loads.
vforce force 0 pwl(0 0 {tramp - 2n} 0 {tramp - 1.9n} {vdd} {tramp - 0.5n} {vdd} {tramp - 0.4n} 0)
vforceb force_b 0 pwl(0 {vdd} {tramp - 2n} {vdd} {tramp - 1.9n} 0 {tramp - 0.5n} 0 {tramp - 0.4n} {vdd})
xftoken xpixel.xtalro.xsteering.xtc.net2 force_b supply supply sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfstart xpixel.xtalro.xreceiver.set_n   force 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfcopy  xpixel.xtalro.xsteering.set_n   0     0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xftot   xpixel.xtalro.xreceiver.tset_n  force 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfa0    xpixel.xtalro.xcounter.xa0.qb   force 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfa1    xpixel.xtalro.xcounter.xa1.qb   force 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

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
.csparam tramp={tramp}
.csparam tc0={tc0}
.csparam tq0={tq0}
.csparam tq1={tq1}
.csparam hits={hits}

.control
set num_threads=1
save v(hit) v(clk) v(supply) i(vsupply) v(xpixel.xtalro.t0) v(xpixel.xtalro.clk_a) v(xpixel.xtalro.rearm_b) v(xpixel.xtalro.xreceiver.start) v(xpixel.toa_tap0) v(xpixel.toa_tap1) v(xpixel.toa_tap2) v(xpixel.toa_tap3) v(xpixel.toa_tap4) v(xpixel.toa_tap5) v(xpixel.toa_tap6) v(xpixel.toa_tap7) v(xpixel.toa_tap8) v(xpixel.toa_tap9) v(xpixel.toa_tap10) v(xpixel.toa_tap11) v(xpixel.toa_tap12) v(xpixel.toa_tap13) v(xpixel.toa_tap14) v(xpixel.toa_tap15) v(xpixel.toa_tap16) v(xpixel.toa_tap17) v(xpixel.toa_tap18) v(xpixel.toa_tap19) v(xpixel.toa_tap20) v(xpixel.toa_tap21) v(xpixel.toa_tap22) v(xpixel.toa_tap23) v(xpixel.toa_tap24) v(xpixel.toa_tap25) v(xpixel.toa_tap26) v(xpixel.toa_tap27) v(xpixel.toa_tap28) v(xpixel.toa_tap29) v(xpixel.toa_tap30) v(xpixel.toa_count0) v(xpixel.toa_count1) v(xpixel.toa_count2) v(xpixel.toa_count3) v(xpixel.toa_count4) v(xpixel.toa_count5) v(xpixel.toa_count6) v(xpixel.toa_count7) v(xpixel.toa_count8) v(xpixel.toa_count9) v(xpixel.cal_tap0) v(xpixel.cal_tap1) v(xpixel.cal_tap2) v(xpixel.cal_tap3) v(xpixel.cal_tap4) v(xpixel.cal_tap5) v(xpixel.cal_tap6) v(xpixel.cal_tap7) v(xpixel.cal_tap8) v(xpixel.cal_tap9) v(xpixel.cal_tap10) v(xpixel.cal_tap11) v(xpixel.cal_tap12) v(xpixel.cal_tap13) v(xpixel.cal_tap14) v(xpixel.cal_tap15) v(xpixel.cal_tap16) v(xpixel.cal_tap17) v(xpixel.cal_tap18) v(xpixel.cal_tap19) v(xpixel.cal_tap20) v(xpixel.cal_tap21) v(xpixel.cal_tap22) v(xpixel.cal_tap23) v(xpixel.cal_tap24) v(xpixel.cal_tap25) v(xpixel.cal_tap26) v(xpixel.cal_tap27) v(xpixel.cal_tap28) v(xpixel.cal_tap29) v(xpixel.cal_tap30) v(xpixel.cal_count0) v(xpixel.cal_count1) v(xpixel.cal_count2) v(xpixel.cal_count3) v(xpixel.cal_count4) v(xpixel.cal_count5) v(xpixel.cal_count6) v(xpixel.cal_count7) v(xpixel.cal_count8) v(xpixel.cal_count9) v(xpixel.tot_tap0) v(xpixel.tot_tap1) v(xpixel.tot_tap2) v(xpixel.tot_tap3) v(xpixel.tot_tap4) v(xpixel.tot_tap5) v(xpixel.tot_tap6) v(xpixel.tot_tap7) v(xpixel.tot_tap8) v(xpixel.tot_tap9) v(xpixel.tot_tap10) v(xpixel.tot_tap11) v(xpixel.tot_tap12) v(xpixel.tot_tap13) v(xpixel.tot_tap14) v(xpixel.tot_tap15) v(xpixel.tot_count0) v(xpixel.tot_count1) v(xpixel.tot_count2) v(xpixel.tot_count3) v(xpixel.tot_count4) v(xpixel.tot_count5) v(xpixel.tot_count6) v(xpixel.tot_count7) v(xpixel.tot_count8) v(xpixel.tot_count9) v(xpixel.valid) v(xpixel.tot_valid)
run

let half = v(supply)[length(v(supply)) - 1] / 2
echo vdd $&half >> channel.txt

* start-up
meas tran t_armed when v(xpixel.xtalro.rearm_b)=$&half rise=last from=20n to=70n > /dev/null
meas tran start_left find v(xpixel.xtalro.xreceiver.start) at=70n > /dev/null
echo armed at $&t_armed ramp $&tramp start $&start_left >> channel.txt

* quiescent power between start-up and the first hit
let p = -v(supply)*i(vsupply)
meas tran e_idle integ p from=$&tq0 to=$&tq1 > /dev/null
echo idle $&tq0 $&tq1 $&e_idle >> channel.txt

* hits, each with the time at which the token re-arms the channel after it
let k = 0
while k < hits
  let edge = k + 1
  meas tran t_rise when v(hit)=$&half rise=$&edge > /dev/null
  meas tran t_fall when v(hit)=$&half fall=$&edge > /dev/null
  meas tran t_bank when v(xpixel.xtalro.clk_a)=$&half rise=1 from=$&t_rise > /dev/null
  let t_edge = tc0 + 50p + tper * floor((t_bank - tc0) / tper)
  let t_take = t_edge + 3 * tper - 250p
  let t_from = t_rise - 1n
  let t_to = t_rise - 1n + 5 * tper
  meas tran e_hit integ p from=$&t_from to=$&t_to > /dev/null
  meas tran t_rearm when v(xpixel.xtalro.rearm_b)=$&half fall=1 from=$&t_rise > /dev/null
  meas tran t_ring1 when v(xpixel.xtalro.t0)=$&half rise=2 from=$&t_rise > /dev/null
  meas tran t_ring2 when v(xpixel.xtalro.t0)=$&half rise=3 from=$&t_rise > /dev/null
  let ring_period = t_ring2 - t_ring1
  echo hit $&k rise $&t_rise fall $&t_fall edge $&t_edge take $&t_take energy $&e_hit $&t_from $&t_to >> channel.txt
  echo rearm $&k $&t_rearm >> channel.txt
  echo ring $&k $&ring_period >> channel.txt
  foreach node toa_tap0 toa_tap1 toa_tap2 toa_tap3 toa_tap4 toa_tap5 toa_tap6 toa_tap7 toa_tap8 toa_tap9 toa_tap10 toa_tap11 toa_tap12 toa_tap13 toa_tap14 toa_tap15 toa_tap16 toa_tap17 toa_tap18 toa_tap19 toa_tap20 toa_tap21 toa_tap22 toa_tap23 toa_tap24 toa_tap25 toa_tap26 toa_tap27 toa_tap28 toa_tap29 toa_tap30 toa_count0 toa_count1 toa_count2 toa_count3 toa_count4 toa_count5 toa_count6 toa_count7 toa_count8 toa_count9 cal_tap0 cal_tap1 cal_tap2 cal_tap3 cal_tap4 cal_tap5 cal_tap6 cal_tap7 cal_tap8 cal_tap9 cal_tap10 cal_tap11 cal_tap12 cal_tap13 cal_tap14 cal_tap15 cal_tap16 cal_tap17 cal_tap18 cal_tap19 cal_tap20 cal_tap21 cal_tap22 cal_tap23 cal_tap24 cal_tap25 cal_tap26 cal_tap27 cal_tap28 cal_tap29 cal_tap30 cal_count0 cal_count1 cal_count2 cal_count3 cal_count4 cal_count5 cal_count6 cal_count7 cal_count8 cal_count9 tot_tap0 tot_tap1 tot_tap2 tot_tap3 tot_tap4 tot_tap5 tot_tap6 tot_tap7 tot_tap8 tot_tap9 tot_tap10 tot_tap11 tot_tap12 tot_tap13 tot_tap14 tot_tap15 tot_count0 tot_count1 tot_count2 tot_count3 tot_count4 tot_count5 tot_count6 tot_count7 tot_count8 tot_count9 valid tot_valid
    meas tran level find v(xpixel.$node) at=$&t_take > /dev/null
    echo level $&k $node $&level >> channel.txt
  end
  let k = k + 1
end
.endc

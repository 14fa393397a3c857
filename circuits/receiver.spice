* ==============================================================================
* receiver.spice  Hit input, start and TOT latches, path replicas
* ==============================================================================

* ------------------------------------------------------------------------------
* Schmitt input
* ------------------------------------------------------------------------------

* Copy of the clock's Schmitt trigger, so hit and clock see the same input delay.
.subckt receiver_schmitt in out vdd vss
xp1  pm  in  vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ stack, upper trip near 0.8 V
xp2  sb  in  pm  vdd sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xn2  sb  in  nm  vss sg13_lv_nmos w=0.2u  l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u   $ stack, lower trip near 0.4 V
xn1  nm  in  vss vss sg13_lv_nmos w=0.2u  l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xpf  pm  sb  vss vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ hysteresis feedback, half the stack
xnf  nm  sb  vdd vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ hysteresis feedback
xpo  out sb  vdd vdd sg13_lv_pmos w=0.5u  l=0.13u ad=0.17p  as=0.17p  pd=1.68u ps=1.68u   $ one inverter and two small gates
xno  out sb  vss vss sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends receiver_schmitt

* ------------------------------------------------------------------------------
* Delay D replica
* ------------------------------------------------------------------------------

.subckt receiver_delay in out vdd vss
xp1  d1  in  vdd vdd sg13_lv_pmos w=0.3u  l=0.2u  ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ copy of the clock's delay D
xn1  d1  in  vss vss sg13_lv_nmos w=0.15u l=0.2u  ad=0.051p as=0.051p pd=0.98u ps=0.98u
xp2  d2  d1  vdd vdd sg13_lv_pmos w=0.3u  l=0.5u  ad=0.102p as=0.102p pd=1.28u ps=1.28u
xn2  d2  d1  vss vss sg13_lv_nmos w=0.15u l=0.5u  ad=0.051p as=0.051p pd=0.98u ps=0.98u
xp3  d3  d2  vdd vdd sg13_lv_pmos w=0.3u  l=0.5u  ad=0.102p as=0.102p pd=1.28u ps=1.28u
xn3  d3  d2  vss vss sg13_lv_nmos w=0.15u l=0.5u  ad=0.051p as=0.051p pd=0.98u ps=0.98u
xp4  out d3  vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xn4  out d3  vss vss sg13_lv_nmos w=0.2u  l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
.ends receiver_delay

* ------------------------------------------------------------------------------
* Start latch gate
* ------------------------------------------------------------------------------

* The clock side runs a copy of the start latch every period, so its gates
* are small.
.subckt receiver_nand a b y vdd vss
xpa  y   a   vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ copy of the clock's latch gate
xpb  y   b   vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xna  y   a   m   vss sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnb  m   b   vss vss sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends receiver_nand

* ------------------------------------------------------------------------------
* Ring start replica for the TOT bank clock
* ------------------------------------------------------------------------------

.subckt receiver_stage a b y vdd vss
xpa  y a vdd vdd sg13_lv_pmos w=2.4u  l=0.13u ng=2 ad=0.456p as=0.816p pd=3.16u ps=6.16u   $ copy of the ring stage
xpb  y b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xna  y a m   vss sg13_lv_nmos w=1.6u  l=0.13u ng=2 ad=0.304p as=0.544p pd=2.36u ps=4.56u
xnb  m b vss vss sg13_lv_nmos w=6.4u  l=0.13u ng=2 ad=1.216p as=2.176p pd=7.16u ps=14.16u
.ends receiver_stage

.subckt receiver_tap a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1.0u l=0.13u ad=0.34p  as=0.34p  pd=2.68u ps=2.68u   $ copy of the ring's tap inverter
xn y a vss vss sg13_lv_nmos w=0.62u l=0.13u ad=0.211p as=0.211p pd=1.92u ps=1.92u
.ends receiver_tap

.subckt receiver_path in out vdd vss
xen   en   in  vdd  vss  vdd vss sg13g2_a21o_1
xgate gate vss vdd  en   vdd vss sg13g2_a21o_1
xst   vdd  gate node vdd vss receiver_stage
xnext node vdd nc1  vdd vss receiver_stage
xtap  node out  vdd vss receiver_tap
.ends receiver_path

* ------------------------------------------------------------------------------
* Bank clock buffer replica
* ------------------------------------------------------------------------------

* Copy of the edge bank's clock buffer with the load of its 41 sampler clock
* pins and its wire. The dummy gates are always inverted, so they carry about
* three quarters of the pins' gate width for the same delay.
.subckt receiver_buffer in out vdd vss
xb0  n1  in  vdd vss sg13g2_inv_2
xb1  n2  n1  vdd vss sg13g2_inv_4
xb2  n3  n2  vdd vss sg13g2_inv_16
xb3  out n3  vdd vss sg13g2_inv_16
xb4  out n3  vdd vss sg13g2_inv_16
xlp1 vdd out vdd vdd sg13_lv_pmos w=16.4u l=0.13u ng=8 ad=3.116p as=3.731p pd=19.44u ps=24.14u   $ sampler clock pins
xlp2 vdd out vdd vdd sg13_lv_pmos w=16.4u l=0.13u ng=8 ad=3.116p as=3.731p pd=19.44u ps=24.14u
xlp3 vdd out vdd vdd sg13_lv_pmos w=16.4u l=0.13u ng=8 ad=3.116p as=3.731p pd=19.44u ps=24.14u
xln1 vss out vss vss sg13_lv_nmos w=12u   l=0.13u ng=8 ad=2.28p  as=2.73p  pd=15.04u ps=18.62u   $ sampler clock pins
xln2 vss out vss vss sg13_lv_nmos w=12u   l=0.13u ng=8 ad=2.28p  as=2.73p  pd=15.04u ps=18.62u
xlw  vss out vss vss sg13_lv_nmos w=5u    l=0.5u  ng=1 ad=1.7p   as=1.7p   pd=10.68u ps=10.68u  $ bank clock wire
.ends receiver_buffer

* Clock wire of the bank, copied on the ring start path.
.subckt receiver_wire node vdd vss
xw   vss node vss vss sg13_lv_nmos w=1.5u l=0.5u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u   $ 10 fF bank clock wire
.ends receiver_wire

* ------------------------------------------------------------------------------
* Receiver
* ------------------------------------------------------------------------------

.subckt receiver hit test_mode ring_run rearm_b b_done start_n en tot_valid
+ tot_clk clear_b vdd vss

* hit input
xin    hit    hit_s  vdd vss receiver_schmitt
xhitn  hit_n  hit_s  vdd vss sg13g2_inv_1
xtmn   test_n test_mode vdd vss sg13g2_inv_1

* Ready is set while the hit is low, the channel idle and outside test mode,
* and cleared by a start, so only a rising hit after re-arm starts the ring.
xarm   arm_n  hit_n  start_n rearm_b test_n vdd vss sg13g2_nand4_1
xrdy   ready  arm_n  ready_n vdd vss sg13g2_nand2_1
xrdyn  ready_n ready start_n test_n vdd vss sg13g2_nand3_1

* Start latch, two gates from the hit and cleared by re-arm. start carries
* only its hold gate, one inverter and D, and everything else reads start_n.
* The dummy gate copies the clock side's hold gate input on clk_s. The trim
* inverter makes up for the synchroniser's clock inverter on the clock side,
* whose lightly loaded output swings within the input edge and so draws more
* Miller charge than the start inverter does. It slows start by about 12 ps
* at typical (probe of both paths through the channel, schematic).
xset   hit_s  ready   set_n  vdd vss receiver_nand
xstart set_n  hold_n  start  vdd vss receiver_nand
xhold  start  rearm_b hold_n vdd vss receiver_nand
xsdum  vss    hit_s   nc9    vdd vss receiver_nand
xstn   start_n start vdd vss sg13g2_inv_1
xtrp   trim   start vdd vdd sg13_lv_pmos w=0.2u  l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u   $ latency trim
xtrn   trim   start vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ minimum

* ring start through replicas of D, both token gates, the bank clock wire and
* the bank buffer
xdelay start   start_d vdd vss receiver_delay
xdload nc4     start_d vss vdd vss sg13g2_and2_1
xgate1 start_t start_d vdd vdd vss sg13g2_and2_1
xgate2 start_g start_t vdd vdd vss sg13g2_lgcp_1
xwire  start_g vdd vss receiver_wire
xbuf   start_g start_b vdd vss receiver_buffer
xen    en      start_b stop_n ring_run vdd vss sg13g2_a21o_1

* TOT latch, set by the first fall of the hit after a start and held until
* the token's re-arm stage clears, so that tot_valid holds with the stamps.
* Its gates are the start latch's, so that tot enters its copy of D with the
* edge that start has.
xtset  tset_n start_n hit_n vdd vss sg13g2_nand2b_1
xtot   tset_n thold_n tot    vdd vss receiver_nand
xthold tot    tot_rb  thold_n vdd vss receiver_nand
xtrb   tot_rb start_n rearm_b vdd vss sg13g2_nand2_1

* TOT bank clock through the same replicas as a bank clock
xtdel  tot    tot_d  vdd vss receiver_delay
xtgate tot_t  tot_d  vdd vdd vss sg13g2_and2_1
xtpath tot_t  tot_r  vdd vss receiver_path
xtgat2 tot_clk tot_r vdd vdd vss sg13g2_lgcp_1

* Ring stop and tot_valid, once banks B and T have both sampled. tot_done
* follows tot_clk by a copy of D, as b_done follows bank B's token stage, so
* it rises after bank T's clock buffer and samplers at every corner. A hit
* that falls too late for bank T before the pixel takes the stamps leaves
* tot_valid low.
xtdone tot_clk tot_done vdd vss receiver_delay
xstop  stop_n  b_done tot_done vdd vss sg13g2_nand2_1
xtval  tot_valid tot_done vdd vss sg13g2_buf_2

* Copies of the stop gate and output buffer keep their load on tot, which
* sets bank T's clock delay and with it K_T. Without them bank T clocks 53 to
* 136 ps earlier over the corners (late-fall probe, extracted ring). The gate
* copy has its other input low, as b_done is when most hits fall.
xtlds  nc10   vss    tot vdd vss sg13g2_nand2_1
xtldv  nc11   tot    vdd vss sg13g2_buf_2

* counter clear, released by a start or by test mode
xclear clear_b start_n test_n vdd vss sg13g2_nand2_1
.ends receiver

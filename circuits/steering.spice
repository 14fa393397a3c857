* ==============================================================================
* steering.spice  Clock input, synchroniser and bank clock token
* ==============================================================================

* ------------------------------------------------------------------------------
* Schmitt input
* ------------------------------------------------------------------------------

.subckt steering_schmitt in out vdd vss
xp1  pm  in  vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ stack, upper trip near 0.8 V
xp2  sb  in  pm  vdd sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xn2  sb  in  nm  vss sg13_lv_nmos w=0.2u  l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u   $ stack, lower trip near 0.4 V
xn1  nm  in  vss vss sg13_lv_nmos w=0.2u  l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xpf  pm  sb  vss vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ hysteresis feedback, half the stack
xnf  nm  sb  vdd vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ hysteresis feedback
xpo  out sb  vdd vdd sg13_lv_pmos w=0.5u  l=0.13u ad=0.17p  as=0.17p  pd=1.68u ps=1.68u   $ one inverter and two small gates
xno  out sb  vss vss sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends steering_schmitt

* ------------------------------------------------------------------------------
* Delay D
* ------------------------------------------------------------------------------

* Long-channel inverters give D with few devices and little switched charge.
* The first stage is only slightly long, to keep the load on the latch small.
.subckt steering_delay in out vdd vss
xp1  d1  in  vdd vdd sg13_lv_pmos w=0.3u  l=0.2u  ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ small input
xn1  d1  in  vss vss sg13_lv_nmos w=0.15u l=0.2u  ad=0.051p as=0.051p pd=0.98u ps=0.98u
xp2  d2  d1  vdd vdd sg13_lv_pmos w=0.3u  l=0.5u  ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ long channel sets D
xn2  d2  d1  vss vss sg13_lv_nmos w=0.15u l=0.5u  ad=0.051p as=0.051p pd=0.98u ps=0.98u
xp3  d3  d2  vdd vdd sg13_lv_pmos w=0.3u  l=0.5u  ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ long channel sets D
xn3  d3  d2  vss vss sg13_lv_nmos w=0.15u l=0.5u  ad=0.051p as=0.051p pd=0.98u ps=0.98u
xp4  out d3  vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ two gate inputs
xn4  out d3  vss vss sg13_lv_nmos w=0.2u  l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
.ends steering_delay

* ------------------------------------------------------------------------------
* Start latch replica and synchroniser
* ------------------------------------------------------------------------------

* Copy of the receiver's start latch gate. The clock switches three of them every
* period, so the devices are small.
.subckt steering_nand a b y vdd vss
xpa  y   a   vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ small, clocked every period
xpb  y   b   vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xna  y   a   m   vss sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ stack top
xnb  m   b   vss vss sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends steering_nand

* Master-slave flip-flop without reset, q = not d at the rising edge of ck.
* The clock pin is an inverter of the size of the receiver's start inverter,
* so that the latch output carries the same load on both sides. The rest of
* the clock tree is small, and the master loop carries no reset stack. Its
* time constant at slow and -20 C is 224 ps, about that of the kit's
* flip-flop with reset (sync bench and probe, schematic).
.subckt steering_sync d ck q vdd vss

* clock phases
xpk  ckn ck  vdd vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.381p as=0.381p pd=2.92u ps=2.92u   $ same as the start inverter
xnk  ckn ck  vss vss sg13_lv_nmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u
xpc  ckp ckn vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ four small gates
xnc  ckp ckn vss vss sg13_lv_nmos w=0.2u  l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u

* data input
xpd  db  d   vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ small load on start_n
xnd  db  d   vss vss sg13_lv_nmos w=0.2u  l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u

* master, open while ck is low
xni  m   ckn db  vss sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpi  m   ckp db  vdd sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpm  mb  m   vdd vdd sg13_lv_pmos w=0.6u  l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u   $ regenerates, twice the feedback
xnm  mb  m   vss vss sg13_lv_nmos w=0.4u  l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xpf1 pf  mb  vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpf2 m   ckn pf  vdd sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnf2 m   ckp nf  vss sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnf1 nf  mb  vss vss sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* slave, open while ck is high
xns  sl  ckp mb  vss sg13_lv_nmos w=0.4u  l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xps  sl  ckn mb  vdd sg13_lv_pmos w=0.4u  l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xpo  q   sl  vdd vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.381p as=0.381p pd=2.92u ps=2.92u   $ three gate inputs, as the kit's
xno  q   sl  vss vss sg13_lv_nmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u
xph1 ph  q   vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ keeper
xph2 sl  ckp ph  vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnh2 sl  ckn nh  vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ keeper
xnh1 nh  q   vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends steering_sync

* ------------------------------------------------------------------------------
* Ring start replica
* ------------------------------------------------------------------------------

* Copies of the ring's stage and tap inverter, so that every bank clock passes
* the same gates as the ring's first transition does on its way to a sampler.
.subckt steering_stage a b y vdd vss
xpa  y a vdd vdd sg13_lv_pmos w=2.4u  l=0.13u ng=2 ad=0.456p as=0.816p pd=3.16u ps=6.16u   $ copy of the ring stage
xpb  y b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xna  y a m   vss sg13_lv_nmos w=1.6u  l=0.13u ng=2 ad=0.304p as=0.544p pd=2.36u ps=4.56u
xnb  m b vss vss sg13_lv_nmos w=6.4u  l=0.13u ng=2 ad=1.216p as=2.176p pd=7.16u ps=14.16u
.ends steering_stage

.subckt steering_tap a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1.0u l=0.13u ad=0.34p  as=0.34p  pd=2.68u ps=2.68u   $ copy of the ring's tap inverter
xn y a vss vss sg13_lv_nmos w=0.62u l=0.13u ad=0.211p as=0.211p pd=1.92u ps=1.92u
.ends steering_tap

* Enable gate, ring gate, stage 0 and tap 0, each with the load it has in the
* channel. The ring gate is entered on B1 with A1 low, as at a start. The gate
* node carries three more tap inputs, which delay the bank clock by the time
* the samplers take to decide and track it over the corners as gate delays
* do. A stage input and one tap input stood here while the samplers decided
* ahead of their clock; with the master-slave sampler the channel then decoded
* every TOA 0.53 to 0.69 LSB late, and with the tap input alone 0.47 to 0.67
* LSB early, so the stage input was worth 1.0 to 1.24 LSB at the three
* corners (channel bench, extracted ring). Two more tap inputs are half the
* stage input's gate area.
.subckt steering_path in out vdd vss
xen   en   in  vdd  vss  vdd vss sg13g2_a21o_1
xgate gate vss vdd  en   vdd vss sg13g2_a21o_1
xltap gate nc3  vdd vss steering_tap          $ trim load, 6 ps at typical
xltb  gate nc2  vdd vss steering_tap          $ trim load
xltc  gate nc4  vdd vss steering_tap          $ trim load
xst   vdd  gate node vdd vss steering_stage
xnext node vdd nc1  vdd vss steering_stage
xtap  node out  vdd vss steering_tap
.ends steering_path

* ------------------------------------------------------------------------------
* Steering
* ------------------------------------------------------------------------------

.subckt steering clk start_n test_mode clk_a clk_b valid rearm_b b_done lclk
+ vdd vss

* Clock input and the start latch's replica. The dummy gates copy the hit
* input's other loads. The hold gate is cleared by clk_s, where the receiver's
* is cleared by re-arm, so that it feeds back on the latch output as early
* as the receiver's does. The latch output drives D, the hold gate and the
* synchroniser's clock inverter, where the receiver's drives D, the hold
* gate and the start inverter.
xin    clk    clk_s  vdd vss steering_schmitt
xsinv  nc6    clk_s  vdd vss sg13g2_inv_1
xset   clk_s  vdd    set_n  vdd vss steering_nand
xlatch set_n  hold_n clk_l  vdd vss steering_nand
xlhold clk_l  clk_s  hold_n vdd vss steering_nand

* delay D, which runs every period
xdelay clk_l  clk_d  vdd vss steering_delay

* synchroniser, taking the inverted start
xsync  start_n clk_l sync   vdd vss steering_sync

* Token clock, gated while the token is idle. busy changes only while clk_d is
* low (from the synchroniser) or well into its high half (from the token), so
* a plain AND gate gives no runt. A synchroniser still unresolved when clk_d
* rises breaks this and gives a late token clock (sync bench).
xany   any    ta     tb    tc    vdd vss sg13g2_or3_1
xbusy  busy   sync   any   vdd vss sg13g2_or2_1
xtgate tclk   clk_d  busy  vdd vss sg13g2_and2_1
xpath  tclk   tclk_r vdd vss steering_path

* Token, re-arming the channel from its third stage. Its clock is buffered
* after the replica, so that the replica's tap sees a tap's load and the bank
* enables change only after the bank clock gates have closed.
xtbuf0 tclk_n tclk_r vdd vss sg13g2_inv_1
xtbuf1 tok_clk tclk_n vdd vss sg13g2_inv_2
xta    ta     nc8    tok_clk sync rearm_b vdd vss sg13g2_dfrbp_1
xtb    tb     nc9    tok_clk ta   rearm_b vdd vss sg13g2_dfrbp_1
xtc    tc     rearm_b tok_clk tb  vdd     vdd vss sg13g2_dfrbp_1

* bank clocks
xena   en_a   ta     sync  vdd vss sg13g2_nor2b_1
xenb   en_b   tb     ta    vdd vss sg13g2_nor2b_1
xga    clk_a  tclk_r en_a  vdd vss sg13g2_lgcp_1
xgb    clk_b  tclk_r en_b  vdd vss sg13g2_lgcp_1

* stamps held until the pixel takes them
xheld  held   tb     tc    vdd vss sg13g2_or2_1
xvalid valid  held   vdd vss sg13g2_buf_2

* Bank B done, a delay D after its token stage so that the ring stops well
* after bank B has sampled. It follows held, not tb, so that it falls only
* after re-arm has stopped the ring.
xbdone held   b_done vdd vss steering_delay

* Logic clock. A plain AND gate can pass a runt pulse when test_mode changes
* while clk_d is high. The logic is reset at once by test_mode low and leaves
* reset through two flip-flops, so such a runt reaches only its reset
* synchroniser.
xlgate lclk   clk_d  test_mode vdd vss sg13g2_and2_1
.ends steering

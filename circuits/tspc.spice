* ==============================================================================
* tspc.spice  Rising-edge sampler with static hold
* ==============================================================================

* The master follows d while clk is low and is cut from d at the rising edge.
* Its own latch then decides, and a slave latch takes the decision while clk
* is high and holds it statically while clk idles low.

.subckt tspc d clk q vdd vss

* local clock phases
xcp  clkb clk  vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ slow rise, clkb only has to be low by the next edge
xcn  clkb clk  vss vss sg13_lv_nmos w=1.2u  l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u   $ fast fall, so the pull-down cut follows the pull-up cut closely
xdp  clkd clkb vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ latch enable after both cuts
xdn  clkd clkb vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ minimum, drives only the latch enable

* Master input, open while clk is low. The clocked devices sit at the rails,
* so their inner nodes stay put while the data toggles between hits.
xpc  dn   clk  vdd vdd sg13_lv_pmos w=1.2u  l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u   $ pull-up cut, sized with xnc for equal rise and fall aperture
xpd  x    d    dn  vdd sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ data pull-up, small so a tap drives three samplers
xnd  x    d    xn  vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ data pull-down, small so a tap drives three samplers
xnc  xn   clkb vss vss sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ pull-down cut, sized with xpc for equal rise and fall aperture

* master latch, closed while clk is high
xyp  y    x    vdd vdd sg13_lv_pmos w=0.27u l=0.13u ad=0.092p as=0.092p pd=1.22u ps=1.22u   $ trip point trims rising less falling aperture
xyn  y    x    vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ minimum, light load on x
xfp  fp   y    vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ minimum, light load on y
xfcp x    clkb fp  vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ minimum, the feedback only holds x
xfcn x    clkd fn  vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ minimum, the feedback only holds x
xfn  fn   y    vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ minimum, light load on y

* Slave, written from both master nodes while clk is high. The clocked devices
* sit next to the slave nodes, so the load on x and y does not depend on the
* held state and the aperture does not depend on the previous sample.
xwy  wy   y    vss vss sg13_lv_nmos w=0.35u l=0.13u ad=0.119p as=0.119p pd=1.38u ps=1.38u   $ overpowers the keeper, equal gate load on x and y
xwcy qb   clk  wy  vss sg13_lv_nmos w=0.35u l=0.13u ad=0.119p as=0.119p pd=1.38u ps=1.38u   $ as wide as xwy, so the stack still overpowers the keeper
xwx  wx   x    vss vss sg13_lv_nmos w=0.35u l=0.13u ad=0.119p as=0.119p pd=1.38u ps=1.38u   $ overpowers the keeper, equal gate load on x and y
xwcx qk   clk  wx  vss sg13_lv_nmos w=0.35u l=0.13u ad=0.119p as=0.119p pd=1.38u ps=1.38u   $ as wide as xwx, so the stack still overpowers the keeper

* The slave nodes are undriven while clk is low. A minimum cross-coupled pair
* holds them statically and regenerates a metastable pair to the rails.
xkp1 qb   qk   vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ weak keeper
xkn1 qb   qk   vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ weak keeper
xkp2 qk   qb   vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ weak keeper
xkn2 qk   qb   vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ weak keeper

* output inverter
xpo  q    qb   vdd vdd sg13_lv_pmos w=0.5u  l=0.13u ad=0.17p  as=0.17p  pd=1.68u ps=1.68u   $ 5 fF port
xno  q    qb   vss vss sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ 5 fF port

.ends tspc

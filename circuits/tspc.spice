* ==============================================================================
* tspc.spice  Rising-edge TSPC sampler with static hold
* ==============================================================================

.subckt tspc d clk q vdd vss

* input latch, open while clk is low
xpd  dn  d   vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ data pull-up, small d load
xpc  x   clk dn  vdd sg13_lv_pmos w=1.3u  l=0.13u ad=0.442p as=0.442p pd=3.28u ps=3.28u   $ closes the latch, evens rise and fall aperture
xnh  x   y   xn  vss sg13_lv_nmos w=0.15u l=0.3u  ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ lets go of x once y falls
xnd  xn  d   vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ data pull-down, small d load

* precharged stage
xpp  y   clk vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ precharge within T/2
xnx  y   x   yn  vss sg13_lv_nmos w=0.5u  l=0.13u ad=0.17p  as=0.17p  pd=1.68u ps=1.68u   $ evaluate
xnc  yn  clk vss vss sg13_lv_nmos w=0.5u  l=0.13u ad=0.17p  as=0.17p  pd=1.68u ps=1.68u   $ evaluate foot

* output stage
xpy  qb  y   vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ pull-up
xnk  qb  clk qn  vss sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ clocked pull-down
xny  qn  y   vss vss sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ pull-down

* output inverter
xpo  q   qb  vdd vdd sg13_lv_pmos w=0.5u  l=0.13u ad=0.17p  as=0.17p  pd=1.68u ps=1.68u   $ 5 fF port
xno  q   qb  vss vss sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ 5 fF port

* qb floats while clk is low. Hold it with a weak feedback inverter, so the held
* state is static and a metastable qb regenerates to a rail.
xpf  qb  q   vdd vdd sg13_lv_pmos w=0.15u l=0.5u  ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ weak keeper
xnf  qb  q   vss vss sg13_lv_nmos w=0.15u l=0.5u  ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ weak keeper

.ends tspc

TSPC sampler static hold with the clock idle low

* ==============================================================================
* bank_hold.sp  Held nodes started at mid-supply, clock low
* ==============================================================================

.param tstop = 200n
.csparam supply = {vdd}
.csparam finish = {tstop}

* ------------------------------------------------------------------------------
* Supplies and idle inputs
* ------------------------------------------------------------------------------

* The samplers have their own supply, so that its current is theirs alone.
vsup  vdd  0 {vdd}
vcell vcel 0 {vdd}

* bank clock idle low, from a clock gate output
vclk  clk_src 0 0
rclk  clk_src clk_r 2k
xci0  clk_n clk_r vdd 0 sg13g2_inv_1
xci1  clk_c clk_n vdd 0 sg13g2_inv_1
xgate clk   clk_c vdd vdd 0 sg13g2_lgcp_1
cclk  clk 0 10f

* one tap low, one tap high
vdat  dat_src 0 0
rdat  dat_src dat_r 2k
xdi0  low  dat_r vdd 0 sg13g2_inv_1
xdi1  high low   vdd 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* Samplers under test
* ------------------------------------------------------------------------------

xlow  high clk q_low  vcel 0 tspc
xhigh low  clk q_high vcel 0 tspc
cql   q_low  0 5f
cqh   q_high 0 5f

* Every inner node and the output start at mid-supply. The held nodes are
* tipped by 15% of the supply each way, so that one sampler settles to each rail.
.ic v(xlow.x)={vdd/2}  v(xlow.y)={vdd/2}  v(xlow.qb)={0.65*vdd}  v(xlow.qk)={vdd/2}  v(q_low)={vdd/2}
.ic v(xhigh.x)={vdd/2} v(xhigh.y)={vdd/2} v(xhigh.qb)={0.35*vdd} v(xhigh.qk)={vdd/2} v(q_high)={vdd/2}

.tran 10p {tstop}

* ------------------------------------------------------------------------------
* Held levels and supply current
* ------------------------------------------------------------------------------

.control
save q_low q_high xlow.qb xhigh.qb xlow.y xhigh.y xlow.x xhigh.x vcell#branch
run
let current = -vcell#branch
let high_level = 0.9 * supply
let tail = 0.9 * finish
meas tran hold_start_v   find v(xlow.qb) at=0
meas tran hold_start_q_v find v(q_low) at=0
meas tran hold_peak      max current from=0 to=1n
meas tran q_low_v        find v(q_low) at=$&finish
meas tran q_high_v       find v(q_high) at=$&finish
meas tran settle         when v(q_high)=$&high_level rise=last
meas tran hold_leak      avg current from=$&tail to=$&finish
let hold_peak_ua = hold_peak * 1e6
let settle_ns = settle * 1e9
let hold_leak_pa = hold_leak * 1e12
let hold_channel_nw = hold_leak_pa * 1e-12 * supply * 54 * 1e9
print hold_start_v hold_start_q_v hold_peak_ua q_low_v q_high_v settle_ns hold_leak_pa hold_channel_nw
.endc

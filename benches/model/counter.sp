Model block run: counter bit delays
* ==============================================================================
* counter.sp  Counter bit delays from the counter tap's crossings
* ==============================================================================

* The model bench puts the cell netlists, model_stage14 and model_stage15 (an
* even and an odd stage of the extracted ring with their taps) and the ring
* period (tring) ahead of this line.

.param tramp  = 0.5n
.param tstart = {tramp + 2n}
.param tstop  = {tstart + 16.6 * tring + 3n}
.csparam tstart = {tstart}
.csparam tstop  = {tstop}
.csparam supply = {vdd}

vsupply vdd 0 pwl(0 0 {tramp} {vdd})

* counter cleared through the ramp, released 1 ns before the first edge
vclear clear_src 0 pwl(0 0 {tstart - 1n} 0 {tstart - 0.9n} {vdd})
rclear clear_src clear_b 100

* ------------------------------------------------------------------------------
* Counter tap
* ------------------------------------------------------------------------------

* A square wave at the ring period through stages of the drawn ring, so that
* the counter sees a ring tap's edge. The tap carries the three bank samplers
* and the channel's tap wire. The tap rises first, as the counter tap does at
* the ring's start.
vsrc  src 0 pulse(0 {vdd} {tstart} 100p 100p {tring / 2 - 100p} {tring})
rsrc  src   src_r 2k
xsh   src_r vdd   shaped vdd 0 ring_stage
xpre  shaped pre  pt   vdd 0 model_stage15
xst   pre   node  tap  vdd 0 model_stage14
xnx   node  next  nt   vdd 0 model_stage15
xsa   tap   0 qa vdd 0 tspc
xsb   tap   0 qb vdd 0 tspc
xsc   tap   0 qt vdd 0 tspc
cwire tap   0 5f
cqa   qa    0 5f
cqb   qb    0 5f
cqt   qt    0 5f

xcounter tap clear_b a0 a1 a2 a3 a4 b0 b1 b2 b3 b4 vdd 0 counter

* count bits into the inputs of their three bank samplers and the count wire
.subckt model_bit_load bit vdd vss
xsa   bit   qa vdd vss ring_dummy
xsb   bit   qb vdd vss ring_dummy
xst   bit   qt vdd vss ring_dummy
cw    bit   vss 5f
.ends model_bit_load

xla0 a0 vdd 0 model_bit_load
xla1 a1 vdd 0 model_bit_load
xla2 a2 vdd 0 model_bit_load
xla3 a3 vdd 0 model_bit_load
xla4 a4 vdd 0 model_bit_load
xlb0 b0 vdd 0 model_bit_load
xlb1 b1 vdd 0 model_bit_load
xlb2 b2 vdd 0 model_bit_load
xlb3 b3 vdd 0 model_bit_load
xlb4 b4 vdd 0 model_bit_load

.tran 10p {tstop} 0 20p

* ------------------------------------------------------------------------------
* Bit delays
* ------------------------------------------------------------------------------

* Bit k of chain A first rises at the tap's 2^k-th rising crossing, and of
* chain B at its 2^k-th falling one. Each delay is taken there, where the
* ripple passes every lower bit.
.control
set num_threads=1
save tap a0 a1 a2 a3 a4 b0 b1 b2 b3 b4
run
let half = supply / 2
let k = 0
foreach edge 1 2 4 8 16
  let t_tap = 0
  let t_a = 0
  let t_b = 0
  meas tran t_tap when v(tap)=$&half rise=$edge from=$&tstart > /dev/null
  meas tran t_a when v(a$&k)=$&half rise=1 from=$&tstart > /dev/null
  let delay_a = (t_a - t_tap) * 1e12
  meas tran t_tap when v(tap)=$&half fall=$edge from=$&tstart > /dev/null
  meas tran t_b when v(b$&k)=$&half rise=1 from=$&tstart > /dev/null
  let delay_b = (t_b - t_tap) * 1e12
  echo bit $&k ripple_a $&delay_a ripple_b $&delay_b
  let k = k + 1
end
.endc

TSPC sampler aperture and clock to output delay

* ==============================================================================
* tspc.sp  Sampler aperture, skew and clock to output
* ==============================================================================

* tap inverter and tap load of the ring
.include $ROOT/circuits/ring.spice

.param rise = 1
.param tdat = 3n
.param tclk = 3n
.param thigh = 3.125n
.param tstop = 15.5n
.param cbank = 282f
.csparam supply = {vdd}

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------

vsup vdd 0 pwl(0 0 0.5n {vdd})

* A short first pulse loads the old data, so that q switches at the edge under test.
vclk  ref_src 0 pwl(0 0 1n 0 1.1n {vdd} 1.6n {vdd} 1.7n 0 {tclk} 0 {tclk+100p} {vdd}
+ {tclk+thigh} {vdd} {tclk+thigh+100p} 0)
rclk  ref_src ref_r 2k
xci0  ref_n   ref_r vdd 0 sg13g2_inv_1
xci1  ref     ref_n vdd 0 sg13g2_inv_1
xgate clk     ref   vdd vdd 0 sg13g2_lgcp_1
cclk  clk 0 10f

* ------------------------------------------------------------------------------
* Ring-like data edge
* ------------------------------------------------------------------------------

vdat  dat_src 0 pulse({vdd*(1-rise)} {vdd*rise} {tdat} 100p 100p 20n 40n)
rdat  dat_src dat_r 2k
xdi0  dat_n   dat_r vdd 0 sg13g2_inv_1
xdi1  dat_p   dat_n vdd 0 sg13g2_inv_2
xnode node    dat_p vdd vdd 0 sg13g2_nand2_2
xnext next    node  vdd vdd 0 sg13g2_nand2_2
cnode node 0 3f

* tap inverter of the ring
xtap  node  d   vdd 0 ring_tap

* ------------------------------------------------------------------------------
* Tap loads
* ------------------------------------------------------------------------------

* samplers of bank B and bank T, both idle
xsb   d 0 qbank_b vdd 0 tspc
xst   d 0 qbank_t vdd 0 tspc

* counter input
xload d     load_n vdd 0 ring_load

* tap wire
cd    d 0 5f

* ------------------------------------------------------------------------------
* Sampler under test with the bank clock buffer
* ------------------------------------------------------------------------------

* The other 40 samplers of the bank (6.3 fF each, bank clock bench at typical,
* schematic) and the 30 fF spine wire are lumped.
xbuf0 clk_1   clk   vdd 0 sg13g2_inv_2
xbuf1 clk_2   clk_1 vdd 0 sg13g2_inv_4
xbuf2 clk_3   clk_2 vdd 0 sg13g2_inv_16
xbuf3 clk_s   clk_3 vdd 0 sg13g2_inv_16
xbuf4 clk_s   clk_3 vdd 0 sg13g2_inv_16
cbank clk_s   0 {cbank}

xdut  d clk_s q vdd 0 tspc
cq    q 0 5f

.tran 10p {tstop} 0 50p

* ------------------------------------------------------------------------------
* Bisection on the data edge
* ------------------------------------------------------------------------------

.control
save d clk clk_s q
let half = 0.5 * supply
set half = "$&half"

foreach rising 1 0
  alterparam rise = $rising

  * data well ahead of the edge, also for the clock to output delay
  set early = 2.6e-9
  set late = 3.4e-9
  alterparam tdat = $early
  reset
  run
  let q_end = v(q)[length(v(q)) - 1]
  let early_right = (q_end gt $half) eq $rising
  set early_right = "$&early_right"
  meas tran t_sampler when v(clk_s)=$half rise=1 td=2n
  if $rising
    meas tran t_output when v(q)=$half rise=1 td=2n
  else
    meas tran t_output when v(q)=$half fall=1 td=2n
  end
  let clk_q = (t_output - t_sampler) * 1e12
  set clk_q_$rising = "$&clk_q"

  * data well after the edge
  alterparam tdat = $late
  reset
  run
  let q_end = v(q)[length(v(q)) - 1]
  let late_right = (q_end gt $half) ne $rising
  set late_right = "$&late_right"

  repeat 14
    let middle = 0.5 * ($early + $late)
    set middle = "$&middle"
    alterparam tdat = $middle
    reset
    run
    let q_end = v(q)[length(v(q)) - 1]
    let taken = (q_end gt $half) eq $rising
    if taken
      set early = $middle
    else
      set late = $middle
    end
  end

  * last step, q read two clock periods after the edge
  let middle = 0.5 * ($early + $late)
  set middle = "$&middle"
  alterparam tdat = $middle
  reset
  run
  if $rising
    meas tran t_data when v(d)=$half rise=1
  else
    meas tran t_data when v(d)=$half fall=1
  end
  meas tran t_clock when v(clk)=$half rise=1 td=2n
  let aperture = (t_data - t_clock) * 1e12
  let q_end = v(q)[length(v(q)) - 1]
  let q_error = abs(q_end - supply * (q_end gt $half)) * 1e3
  set q_error_$rising = "$&q_error"
  if $early_right and $late_right
    set aperture_$rising = "$&aperture"
  else
    set aperture_$rising = failed
  end
end

echo aperture_rise_ps = $aperture_1
echo aperture_fall_ps = $aperture_0
let skew = $aperture_1 - $aperture_0
echo aperture_skew_ps = $&skew
let clk_q = max($clk_q_1, $clk_q_0)
echo clk_q_ps = $&clk_q
let q_error = max($q_error_1, $q_error_0)
echo metastable_q_error_mv = $&q_error
.endc

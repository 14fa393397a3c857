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

* One lane per sampler: its own copy of the sampler bench's tap path, with two
* idle sampler inputs (dummy gates), a counter input and 5 fF of wire, and the
* sampler with its 5 fF output port. The lanes' taps share one data node, so
* that all samplers see the same edge, while each tap drives the load of one
* lane, as a ring tap drives its own samplers in the bank.
.subckt sampler_lane src d clk q vdd vss
rdat  src   dat_r 2k                               $ source impedance of the edge
xdn   dat_n dat_r vdd vss sg13g2_inv_1
xdp   dat_p dat_n vdd vss sg13g2_inv_2
xnd   node  dat_p vdd vdd vss sg13g2_nand2_2        $ ring-like node, as in the sampler bench
xnx   next  node  vdd vdd vss sg13g2_nand2_2        $ next stage's load on the node
cnd   node  vss 3f
xtap  node  d     vdd vss ring_tap
xld   d     load  vdd vss ring_load
xib   d     idle_b vdd vss ring_dummy
xit   d     idle_t vdd vss ring_dummy
cw    d     vss 5f                                  $ tap wire
xs    d     clk   q vdd vss tspc
cq    q     vss 5f                                  $ output port
.ends sampler_lane

vdat  dat_src 0 pulse({vdd*(1-rise)} {vdd*rise} {tdat} 100p 100p 20n 40n)

* ------------------------------------------------------------------------------
* Samplers
* ------------------------------------------------------------------------------

xl0   dat_src d clk_s q0   vdd 0 sampler_lane
xl1   dat_src d clk_s q1   vdd 0 sampler_lane
xl2   dat_src d clk_s q2   vdd 0 sampler_lane
xl3   dat_src d clk_s q3   vdd 0 sampler_lane
xl4   dat_src d clk_s q4   vdd 0 sampler_lane
xl5   dat_src d clk_s q5   vdd 0 sampler_lane
xl6   dat_src d clk_s q6   vdd 0 sampler_lane
xl7   dat_src d clk_s q7   vdd 0 sampler_lane
xl8   dat_src d clk_s q8   vdd 0 sampler_lane
xl9   dat_src d clk_s q9   vdd 0 sampler_lane
xl10  dat_src d clk_s q10  vdd 0 sampler_lane
xl11  dat_src d clk_s q11  vdd 0 sampler_lane
xl12  dat_src d clk_s q12  vdd 0 sampler_lane
xl13  dat_src d clk_s q13  vdd 0 sampler_lane
xl14  dat_src d clk_s q14  vdd 0 sampler_lane
xl15  dat_src d clk_s q15  vdd 0 sampler_lane
xl16  dat_src d clk_s q16  vdd 0 sampler_lane
xl17  dat_src d clk_s q17  vdd 0 sampler_lane
xl18  dat_src d clk_s q18  vdd 0 sampler_lane
xl19  dat_src d clk_s q19  vdd 0 sampler_lane
xl20  dat_src d clk_s q20  vdd 0 sampler_lane
xl21  dat_src d clk_s q21  vdd 0 sampler_lane
xl22  dat_src d clk_s q22  vdd 0 sampler_lane
xl23  dat_src d clk_s q23  vdd 0 sampler_lane
xl24  dat_src d clk_s q24  vdd 0 sampler_lane
xl25  dat_src d clk_s q25  vdd 0 sampler_lane
xl26  dat_src d clk_s q26  vdd 0 sampler_lane
xl27  dat_src d clk_s q27  vdd 0 sampler_lane
xl28  dat_src d clk_s q28  vdd 0 sampler_lane
xl29  dat_src d clk_s q29  vdd 0 sampler_lane
xl30  dat_src d clk_s q30  vdd 0 sampler_lane
xl31  dat_src d clk_s q31  vdd 0 sampler_lane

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

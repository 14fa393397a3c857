Model block run: sampler apertures
* ==============================================================================
* samplers.sp  Aperture offsets of 24 samplers, rising and falling data
* ==============================================================================

* The model bench puts the cell netlists and model_stage15, an odd stage of
* the extracted ring with its tap, ahead of this line. Every lane draws its
* own mismatch.

.param tclk  = 0.9n
.param tstop = {tclk + 1.8n}
.csparam tclk   = {tclk}
.csparam supply = {vdd}
.csparam lanes  = 24
.param tdat0 = {tclk}
.param tdat1 = {tclk}
.param tdat2 = {tclk}
.param tdat3 = {tclk}
.param tdat4 = {tclk}
.param tdat5 = {tclk}
.param tdat6 = {tclk}
.param tdat7 = {tclk}
.param tdat8 = {tclk}
.param tdat9 = {tclk}
.param tdat10 = {tclk}
.param tdat11 = {tclk}
.param tdat12 = {tclk}
.param tdat13 = {tclk}
.param tdat14 = {tclk}
.param tdat15 = {tclk}
.param tdat16 = {tclk}
.param tdat17 = {tclk}
.param tdat18 = {tclk}
.param tdat19 = {tclk}
.param tdat20 = {tclk}
.param tdat21 = {tclk}
.param tdat22 = {tclk}
.param tdat23 = {tclk}

vsup vdd 0 pwl(0 0 0.2n {vdd})

* ------------------------------------------------------------------------------
* Bank clock
* ------------------------------------------------------------------------------

vclk  ref_src 0 pwl(0 0 {tclk} 0 {tclk+100p} {vdd})
rclk  ref_src ref_r 2k
xci0  ref_n   ref_r vdd 0 sg13g2_inv_1
xci1  ref     ref_n vdd 0 sg13g2_inv_1
xgate clk     ref   vdd vdd 0 sg13g2_lgcp_1
cclk  clk 0 10f

* the edge bank's clock buffer and spine, with the pins of its other 17 samplers
xck0  clk_1 clk   vdd 0 sg13g2_inv_2
xck1  clk_2 clk_1 vdd 0 sg13g2_inv_4
xck2  clk_3 clk_2 vdd 0 sg13g2_inv_16
xck3  clk_s clk_3 vdd 0 sg13g2_inv_16
xck4  clk_s clk_3 vdd 0 sg13g2_inv_16
cwire clk_s 0 30f
cpins clk_s 0 107f

* ------------------------------------------------------------------------------
* Lanes
* ------------------------------------------------------------------------------

* Each lane is a stage of the drawn ring with its tap, driven by a ring stage
* and loaded by the next one. The tap carries the sampler under test, the
* other edge bank's sampler input and the channel's tap wire. Lanes 0 to 11
* take a rising tap, 12 to 23 a falling one, each at its own time.
.subckt model_lane src d clk q vdd vss
rsrc  src   src_r 2k
xsh   src_r vdd   pre  vdd vss ring_stage
xst   pre   node  d    vdd vss model_stage15
xnx   node  vdd   next vdd vss ring_stage
xib   d     idle  vdd vss ring_dummy
cd    d     vss 5f
xs    d     clk   q vdd vss tspc
cq    q     vss 5f
.ends model_lane

vd0   src0   0 pulse({vdd} 0 {tdat0} 100p 100p 20n 40n)
vd1   src1   0 pulse({vdd} 0 {tdat1} 100p 100p 20n 40n)
vd2   src2   0 pulse({vdd} 0 {tdat2} 100p 100p 20n 40n)
vd3   src3   0 pulse({vdd} 0 {tdat3} 100p 100p 20n 40n)
vd4   src4   0 pulse({vdd} 0 {tdat4} 100p 100p 20n 40n)
vd5   src5   0 pulse({vdd} 0 {tdat5} 100p 100p 20n 40n)
vd6   src6   0 pulse({vdd} 0 {tdat6} 100p 100p 20n 40n)
vd7   src7   0 pulse({vdd} 0 {tdat7} 100p 100p 20n 40n)
vd8   src8   0 pulse({vdd} 0 {tdat8} 100p 100p 20n 40n)
vd9   src9   0 pulse({vdd} 0 {tdat9} 100p 100p 20n 40n)
vd10  src10  0 pulse({vdd} 0 {tdat10} 100p 100p 20n 40n)
vd11  src11  0 pulse({vdd} 0 {tdat11} 100p 100p 20n 40n)
vd12  src12  0 pulse(0 {vdd} {tdat12} 100p 100p 20n 40n)
vd13  src13  0 pulse(0 {vdd} {tdat13} 100p 100p 20n 40n)
vd14  src14  0 pulse(0 {vdd} {tdat14} 100p 100p 20n 40n)
vd15  src15  0 pulse(0 {vdd} {tdat15} 100p 100p 20n 40n)
vd16  src16  0 pulse(0 {vdd} {tdat16} 100p 100p 20n 40n)
vd17  src17  0 pulse(0 {vdd} {tdat17} 100p 100p 20n 40n)
vd18  src18  0 pulse(0 {vdd} {tdat18} 100p 100p 20n 40n)
vd19  src19  0 pulse(0 {vdd} {tdat19} 100p 100p 20n 40n)
vd20  src20  0 pulse(0 {vdd} {tdat20} 100p 100p 20n 40n)
vd21  src21  0 pulse(0 {vdd} {tdat21} 100p 100p 20n 40n)
vd22  src22  0 pulse(0 {vdd} {tdat22} 100p 100p 20n 40n)
vd23  src23  0 pulse(0 {vdd} {tdat23} 100p 100p 20n 40n)

xl0   src0   d0   clk_s q0   vdd 0 model_lane
xl1   src1   d1   clk_s q1   vdd 0 model_lane
xl2   src2   d2   clk_s q2   vdd 0 model_lane
xl3   src3   d3   clk_s q3   vdd 0 model_lane
xl4   src4   d4   clk_s q4   vdd 0 model_lane
xl5   src5   d5   clk_s q5   vdd 0 model_lane
xl6   src6   d6   clk_s q6   vdd 0 model_lane
xl7   src7   d7   clk_s q7   vdd 0 model_lane
xl8   src8   d8   clk_s q8   vdd 0 model_lane
xl9   src9   d9   clk_s q9   vdd 0 model_lane
xl10  src10  d10  clk_s q10  vdd 0 model_lane
xl11  src11  d11  clk_s q11  vdd 0 model_lane
xl12  src12  d12  clk_s q12  vdd 0 model_lane
xl13  src13  d13  clk_s q13  vdd 0 model_lane
xl14  src14  d14  clk_s q14  vdd 0 model_lane
xl15  src15  d15  clk_s q15  vdd 0 model_lane
xl16  src16  d16  clk_s q16  vdd 0 model_lane
xl17  src17  d17  clk_s q17  vdd 0 model_lane
xl18  src18  d18  clk_s q18  vdd 0 model_lane
xl19  src19  d19  clk_s q19  vdd 0 model_lane
xl20  src20  d20  clk_s q20  vdd 0 model_lane
xl21  src21  d21  clk_s q21  vdd 0 model_lane
xl22  src22  d22  clk_s q22  vdd 0 model_lane
xl23  src23  d23  clk_s q23  vdd 0 model_lane

.tran 10p {tstop} 0 20p

* ------------------------------------------------------------------------------
* Aperture of every sampler
* ------------------------------------------------------------------------------

* A first run with every data edge at the clock's source time gives each
* lane's path from its source to its tap, and the spine's clock crossing.
* Each lane's source time is then bisected on its own sampler's decision, all
* lanes in the same runs, over a window around an aperture of -50 ps. A lane
* whose threshold lies outside the window ends pinned to its edge and is
* rejected by the model bench. The aperture offset is the lane's tap crossing
* at its threshold less the spine's clock crossing.
.control
set num_threads=1
save d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 clk_s
let half = 0.5 * supply

* Lane results are kept in the constants plot, which outlives each run.
setplot const
let clock = 0
let path = vector(lanes) * 0
let low = vector(lanes) * 0
let high = vector(lanes) * 0
let first_low = vector(lanes) * 0
let first_high = vector(lanes) * 0
setplot
run

let t_clock = 0
meas tran t_clock when v(clk_s)=$&half rise=1
let const.clock = t_clock
let k = 0
while k < lanes
  let t_data = 0
  if k lt 12
    meas tran t_data when v(d$&k)=$&half rise=1 > /dev/null
  else
    meas tran t_data when v(d$&k)=$&half fall=1 > /dev/null
  end
  let const.path[k] = t_data - tclk
  let const.low[k] = t_clock - 50e-12 - const.path[k] - 128e-12
  let const.high[k] = const.low[k] + 256e-12
  let const.first_low[k] = const.low[k]
  let const.first_high[k] = const.high[k]
  let k = k + 1
end

repeat 9
  let k = 0
  while k < lanes
    let middle = 0.5 * (const.low[k] + const.high[k])
    alterparam tdat$&k = $&middle
    let k = k + 1
  end
  reset
  run
  let k = 0
  while k < lanes
    let level = v(q$&k)
    let final = level[length(level) - 1]
    let middle = 0.5 * (const.low[k] + const.high[k])
    if k lt 12
      let took = final gt half
    else
      let took = final lt half
    end
    if took
      let const.low[k] = middle
    else
      let const.high[k] = middle
    end
    let k = k + 1
  end
end

let k = 0
while k < lanes
  let threshold = 0.5 * (const.low[k] + const.high[k])
  let aperture = (threshold + const.path[k] - const.clock) * 1e12
  let rising = k lt 12
  let pinned = (const.low[k] eq const.first_low[k]) or (const.high[k] eq const.first_high[k])
  echo lane $&k rising $&rising aperture $&aperture pinned $&pinned
  let k = k + 1
end
.endc

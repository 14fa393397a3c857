TALRO synchroniser time constant against delay D
* ==============================================================================
* sync.sp  Synchroniser time constant and the margin of delay D
* ==============================================================================

.param coarse = -300p
.param fine   = 0
.param tper   = 6.25n
.param edge   = 3n
.param thit   = {edge + coarse + fine}
.param tend   = {edge + 2.95n}
.csparam edge   = {edge}
.csparam supply = {vdd}

* ------------------------------------------------------------------------------
* Supply and sources
* ------------------------------------------------------------------------------

vsup  vdd 0 {vdd}

* One short clock period loads the idle start, then the edge under test.
vclk  clk_src 0 pwl(0 0 0.3n 0 0.4n {vdd} 1.5n {vdd} 1.6n 0 {edge - 50p} 0
+ {edge + 50p} {vdd} {edge + tper/2 - 50p} {vdd} {edge + tper/2 + 50p} 0)
rclk  clk_src clk 100
cclk  clk 0 20f

* start rises with the hit, through two gates as in the receiver
vhit  hit_src 0 pwl(0 0 {thit - 50p} 0 {thit + 50p} {vdd})
rhit  hit_src hit 100
chit  hit 0 20f
xsta  hit_n  hit   vdd 0 sg13g2_inv_1
xstb  start  hit_n vdd 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* Clock input, latch replica and delay D of the steering
* ------------------------------------------------------------------------------

* The steering's subcircuits, connected as in the steering
.include $ROOT/circuits/steering.spice

xin    clk    clk_s  vdd 0 steering_schmitt
xsinv  nc1    clk_s  vdd 0 sg13g2_inv_1
xset   clk_s  vdd    set_n  vdd 0 steering_nand
xlatch set_n  hold_n clk_l  vdd 0 steering_nand
xlhold clk_l  clk_s  hold_n vdd 0 steering_nand
xdelay clk_l  clk_d  vdd 0 steering_delay
xlgate nc3    clk_d  0      vdd 0 sg13g2_and2_1

* ------------------------------------------------------------------------------
* Synchroniser and token clock gate
* ------------------------------------------------------------------------------

* start_n with the receiver's gates on it
xstn   start_n start vdd 0 sg13g2_inv_1
xarm   nc4  vdd start_n vdd vdd vdd 0 sg13g2_nand4_1
xrdyn  nc5  vdd start_n vdd vdd 0 sg13g2_nand3_1
xtset  nc6  start_n vdd vdd 0 sg13g2_nand2b_1
xtrb   nc7  start_n vdd vdd 0 sg13g2_nand2_1
xclear nc8  start_n vdd vdd 0 sg13g2_nand2_1
cstart start_n 0 5f

* Synchroniser with the token's first stage and the bank A enable as load.
* The token clock gate passes clk_d only while busy is high, so busy must be
* up before clk_d rises. The set-up is therefore taken from clk_l to busy.
xsync  start_n clk_l sync vdd 0 steering_sync
xta    nc10 nc11  0     sync    vdd vdd 0 sg13g2_dfrbp_1
xena   nc12 0     sync  vdd 0 sg13g2_nor2b_1
xbusy  busy sync  0     vdd 0 sg13g2_or2_1
xtgate tclk clk_d busy  vdd 0 sg13g2_and2_1
xtload nc13 tclk  vdd   0     vdd 0 sg13g2_a21o_1

.tran 5p {tend}

* ------------------------------------------------------------------------------
* Bisection on the hit time
* ------------------------------------------------------------------------------

* The balance point is found in two stages, because a control variable
* carries only six digits. The time constant is the slope of the
* synchroniser's delay against the log of the offset, taken from 1 ps and
* 10 fs on the early side, where the delay has reached its asymptote at the
* slow corner and cold. The late window is the span of hit times that give
* a late token clock, so a hit at a random time has that share of T.
.control
set num_threads=1
save clk_l clk_d sync busy tclk
let half = 0.5 * supply
set half = "$&half"
let from = edge - 200p
set from = "$&from"

* hit well ahead of the edge, for D and the set-up
alterparam coarse = -700p
reset
run
meas tran t_latch when v(clk_l)=$half rise=1 from=$from
meas tran t_delay when v(clk_d)=$half rise=1 from=$from
meas tran t_busy  when v(busy)=$half rise=1 from=$from
let sync_end = v(sync)[length(v(sync)) - 1]
let early_right = sync_end gt $half
set early_right = "$&early_right"
let delay = (t_delay - t_latch) * 1e12
set delay = "$&delay"
let setup = (t_busy - t_latch) * 1e12
set setup = "$&setup"

* hit after the edge
alterparam coarse = 500p
reset
run
let sync_end = v(sync)[length(v(sync)) - 1]
let late_right = sync_end lt $half
set late_right = "$&late_right"

set early = -700e-12
set late = 500e-12
repeat 15
  let middle = 0.5 * ($early + $late)
  set middle = "$&middle"
  alterparam coarse = $middle
  reset
  run
  let sync_end = v(sync)[length(v(sync)) - 1]
  if sync_end gt $half
    set early = $middle
  else
    set late = $middle
  end
end
let middle = 0.5 * ($early + $late)
set coarse = "$&middle"
alterparam coarse = $coarse

set early = -50e-15
set late = 50e-15
repeat 15
  let middle = 0.5 * ($early + $late)
  set middle = "$&middle"
  alterparam fine = $middle
  reset
  run
  let sync_end = v(sync)[length(v(sync)) - 1]
  if sync_end gt $half
    set early = $middle
  else
    set late = $middle
  end
end
let middle = 0.5 * ($early + $late)
set balance = "$&middle"

* synchroniser delay at two offsets ahead of the balance point
set step = 0
foreach offset 1e-12 1e-14
  let step = $step + 1
  set step = "$&step"
  let hit = $balance - $offset
  set hit = "$&hit"
  alterparam fine = $hit
  reset
  run
  meas tran t_latch when v(clk_l)=$half rise=1 from=$from
  meas tran t_sync  when v(sync)=$half rise=1 from=$from
  let resolve = (t_sync - t_latch) * 1e12
  set resolve_$step = "$&resolve"
end

* latest hit whose busy is up before clk_d, so that tclk is on time
alterparam fine = 0
set early = -700e-12
set late = $coarse
repeat 14
  let middle = 0.5 * ($early + $late)
  set middle = "$&middle"
  alterparam coarse = $middle
  reset
  run
  meas tran t_delay when v(clk_d)=$half rise=1 from=$from
  meas tran busy_then find v(busy) at=t_delay
  if busy_then gt $half
    set early = $middle
  else
    set late = $middle
  end
end
let window = ($coarse + $balance - $early) * 1e12

if $early_right and $late_right
  let tau = ($resolve_2 - $resolve_1) / ln(100)
  let margin = $delay - 15 * tau - $setup
  echo delay_ps = $delay
  echo setup_ps = $setup
  echo resolve_1ps_ps = $resolve_1
  echo resolve_10fs_ps = $resolve_2
  echo tau_ps = $&tau
  echo margin_ps = $&margin
  echo late_window_ps = $&window
else
  echo tau_ps = failed
end
.endc

.. ============================================================================
.. failures.rst  Design failures met and their fixes
.. ============================================================================

Design failures
===============

Each entry below is a failure seen in a simulation or a test of this
project, with its cause and the fix taken.

1. Ring bin too large with a plain NAND2
----------------------------------------

A 31-stage ring of NAND2 stages with equal 0.5 um devices, loaded with a
minimum tap inverter and 8 fF on each tap, gave a 52 ps bin at typical and
about 84 ps at the slow corner (one-stage and ring probes in plain ngspice,
schematic). The stage's own drain capacitance and the two-high NMOS stack set
the delay. The stage was made asymmetric: the ring input drives the top of
the stack and a two-finger PMOS, the always-on bottom NMOS is twice as wide
and costs no load on the ring node, and the second PMOS is minimum because it
only holds the node while the ring is stopped. The same probe then gave
29 ps typical, 45 ps slow and 20 ps fast, with rise and fall within 1%.

2. Counter ripple wider than half a ring period
-----------------------------------------------

With the kit's flip-flop with reset (sg13g2_dfrbp_1) as the toggle stage, each
ripple step took about 5.5 bins at typical (ring probe with lumped tap
loads), so a carry through five bits spread over about 33 bins. Two chains
half a period apart then leave no phase at which one of them is settled. The
toggle stage was replaced by a static C2MOS master-slave stage whose next
stage is clocked straight from its q and qb, and whose bank output has its
own inverter. A carry through all five bits then spans 16 to 18 bins at every
corner (counter probe in plain ngspice with a ring-like clock), which leaves
about 5 bins of margin to the chain that is read.

3. Bench hit delays leave a gap near 20 ps bins
-----------------------------------------------

The six hit delays of the channel bench were chosen so that their positions
within a bin leave no gap over 0.6 bin for bins from 20 to 65 ps. The
stimulus test found gaps up to 0.69 bin in narrow windows between 20.1 and
22.2 ps. A search over sets of six delays spread across one clock period
(random and coordinate searches with fixed seeds, 0.005 ps bin steps) found
no set below 0.605 over the whole range, so the rule cannot be met by six
hits. The delays were kept, and the test stays in as a listed miss.

4. Delay D far too long
-----------------------

The first delay line of five inverters with 0.5 um channels gave 880 ps at
typical and 1.1 ns at slow and cold (Schmitt and delay probe in plain
ngspice). With 0.25 um channels it gives 370 ps typical, 546 ps slow and cold
and 236 ps fast, which meets the synchroniser's 350 ps at slow and cold.

5. Channel without supply in the bench
--------------------------------------

The first channel run showed no activity at all. ngspice's parameter
substitution renamed the node vdd to "{vdd}" on the channel's instance line,
which carries 118 nodes, because vdd is also the supply parameter. A probe
found the renaming from about 99 nodes on one instance line. The channel decks
name the supply net supply, and the blocks keep vdd as their port name.

6. Next hit lost at re-arm
--------------------------

With re-arm from a fourth token stage, the channel was armed again only
180 ps before the second bench hit at typical (channel probe, two hits), and
later at the slow corner. Re-arm now comes from the third stage, one clock
period after bank B, and a TOT latch held until that stage clears keeps
tot_valid for the pixel's read-out, so the channel is armed about one clock
period before the next hit.

7. Latch replica costing 17 uW
------------------------------

The clock-side replica of the start flip-flop was a flip-flop cleared after
every falling clock edge. A steering probe at typical gave 16.7 uW for it
alone, out of 41.6 uW of quiescent power. The start latch is now a set-reset
latch of two NAND gates behind a ready latch, so its replica is two NAND
gates, and the token clock gate is a plain AND gate. The same probe then gave
22 uW for the whole clock side.

8. Clock path later than the hit path
-------------------------------------

The first channel runs decoded the TOA 1.2 to 2.1 LSB late, and a latency
probe of one hit at typical gave the bank clock 161 ps later than tap 0, with
the samplers deciding about 64 ps before their clock's mid-supply crossing.
The buffer replica had two stages where the bank buffer has four, the replica
of tap 0 carried the token's five clock pins, and the Schmitt and latch
outputs had different loads on the two sides. The replica buffer now copies
the bank buffer with a dummy load, the token clock has its own buffer, and
dummy gates balance the other loads.

9. TOA decoded 1.3 LSB late
---------------------------

After the fixes of note 8, the channel bench at typical still decoded every
TOA late, by 1.04 to 1.87 LSB and 1.32 LSB on average (schematic). The clock
path then held two tap inverters, about 68 ps at typical, for the time by
which the samplers were thought to decide ahead of their clock's mid-supply
crossing. That estimate was about 42 ps too large. The two inverters are
gone, and the ring gate's copy on the clock path carries one more stage input
and one tap input as load instead, which add about 26 ps at typical (probe of
the replica path at typical, slow and fast, schematic).

10. Only even phases at the slow corner
---------------------------------------

The channel bench at slow decoded all twelve TOA and calibration phases of its
six hits as even, and gave code differences of 124 and 126 but never 125,
with one hit 2.04 LSB off and 1.27 LSB rms (schematic). At typical four of the
twelve phases were odd. A sampler takes a rising tap later than a falling one
(10 ps at typical and 28 ps at slow in the sampler bench, schematic), and in
the bank at slow the difference comes near one 50 ps bin, so every other bin
is nearly empty. The master-slave sampler of note 16 and the bank clock trim
of note 17 took the slow corner to 0.590 LSB rms with no hit off by more than
1.32 LSB (channel bench, extracted ring).

11. Ring bins read across a power-up pulse
------------------------------------------

The ring bench's mismatch runs at slow gave bin ratios from -30 to 63 in 13 of
20 samples, where the run without mismatch gave 0.974 to 1.026. The bench
started the ring 1 ns after its supply ramp. At slow and cold, the stopped
ring still carried a power-up pulse through taps 14 to 30 at that time
(sample 7 at -20 C, waveform of the bench's own deck), so some taps counted
two extra crossings and the bins were taken across two ring periods. The
start then waited 4 ns after the ramp; since note 12 the bench starts from
the operating point, with no ramp.

12. Sign-off run longer than CI allows
--------------------------------------

The whole `signoff run` took 132 min of wall time on 8 cores, over CI's two
hours. The self-test bench at fast (97 min with seven other runs) started
only after the ring's 20 mismatch runs. The self-test bench swept its window
over 19 clock periods from a fixed start, and the ring bench spent 6 of its
17.2 ns waiting out the supply ramp. The self-test bench now steps its window
over five periods around the count that the logic reports (162 ns in place
of 274 ns; count 13, count error 0.20, flag errors 0 at typical, as before),
and the ring bench starts from the operating point with the supply on (bins
unchanged at typical and at slow; at slow and -20 C, where no earlier figure
without mismatch exists, 49.65 ps and 0.975 to 1.022). The whole run has not
been timed again.

13. Ring bins spread by the tap inverters at slow
-------------------------------------------------

With mismatch at the slow corner, the ring bench gave bins from 0.56 to 1.58
of the mean, in short and long pairs, so single tap crossings moved. An array
of 32 ring units, each with its own mismatch (stage and tap array bench,
slow and -20 C, schematic), gave tap fall delays of 113 ps with 7.1 ps sigma,
set by the tap inverter's 0.3 um NMOS, against 1.1 ps for the stage. The tap
inverter is now 1.0 and 0.62 um, which gives 3.0 to 3.4 ps of fall sigma at
slow and 85 C, tap rise and fall within 2 ps at every corner, and 0.061 to
0.067 LSB of bin sigma from stage and taps at slow. The bin at slow went from
49.3 to 55.9 ps (ring bench, schematic), and the ring bench's 20 mismatch
samples at slow gave bins from 0.70 to 1.33 of the mean.

14. Sign-off still near CI's limit
----------------------------------

After note 12, the CPU time of a whole sign-off run was still about 296 min,
with the channel bench at fast as the longest run, and it went on to grow by
the extracted ring and its configuration. The long-hit case moved into the
channel deck as hits 6 and 7, which saves that deck's supply ramp and idle
periods. The channel and self-test decks integrate with the trapezoidal rule
at reltol 1e-3, which halves their CPU time: on the first two hits of the
channel deck at typical it gave the ring period within 0.6% and the bank
clocks within 4 ps of gear integration at reltol 1e-4, where gear at 3e-4
was 2% off and gear at 1e-3 4% (schematic, plain ngspice on copies of the
channel deck). The ring bench now measures transitions 31 to 93 after its
start and stops once the counter has seen the last of them.

15. Synchroniser time constant far above its estimate (open)
------------------------------------------------------------

Delay D was sized for 15 synchroniser time constants at slow and cold on the
assumption of about 30 ps. The synchroniser bench, which bisects the hit time
onto the synchroniser's balance point, gives 224 ps at slow, 1.08 V and
-20 C, 113 ps at slow, 47 ps at typical and 26 ps at fast (schematic). At the
balance point the latch nodes sit near mid-supply, where the slow devices at
1.08 V and -20 C are barely above threshold. A pair of minimum inverters with
no other load gives 120 ps there (probe, schematic), so no flip-flop of this
kit comes near 30 ps. With D 547 ps and 422 ps from clk_l to busy, a hit
within 18.7 ps of the balance point, 3e-3 of hits at random times, gives a
late bank A clock and a wrong TOA at slow and cold (1.3 ps, 2e-4 of hits, at
typical). Fifteen time constants would need D near 3.8 ns at slow and cold.
That is more than half a clock period, so the synchroniser would change busy
while the previous clk_d is still high, and the plain AND token gate would
pass a runt. The sync_margin row stands, unmet, until the architecture
changes.

Three synchronisers were tried. The kit's flip-flop with D sized for an
assumed 30 ps time constant had no bench of its own. The custom master-slave
latch above gives 224 ps at slow and -20 C, and a copy of it with the master's
regenerating pair and feedback devices three times as wide gives 130 ps at
slow and -20 C and 72 ps at slow and 85 C, margins of -1832 and -881 ps
(synchroniser bench on a copy of the circuits, schematic). Fifteen time
constants of 130 ps are still 1.95 ns, so the wider pair was not taken into
the channel. A latch that regenerates from the rails, where the slow devices
at 1.08 V have their full overdrive, is the next step.

16. Rising taps taken later than falling ones
---------------------------------------------

The sampler bench gave a rising tap 10.3 ps (typical), 28.1 ps (slow) and
0.25 ps (fast) more aperture than a falling one, 42.4 ps at slow and -20 C
and 1.8 ps at fast, 1.08 V and 85 C (the last two from copies of the sampler
bench, schematic). This is the cause of note 10. In the TSPC sampler the
clock cut the first stage's pull-up at the edge, but its pull-down stayed open
until the precharged node had fallen, so a rising tap could still win after
the edge. The weak long-channel pull-down balanced the two only at the fast
corner.

The sampler is now a master-slave latch clocked from the bank clock alone.
Both paths of the master are cut at the edge, the pull-down through a fast
local clock inverter, and the master's own latch decides from the level left
on its node. The slave's clocked devices sit next to its held nodes. With
them on the other side, the aperture at slow depended on the previous sample
by 10 ps (copy of the sampler bench without its loading pulse, schematic).
The table below gives the rising less falling aperture of the sampler bench
(schematic). The last column has the tap inverter of twice the width (note
13), which drives the sampler in the channel.

.. list-table::
   :header-rows: 1

   * - Condition
     - TSPC sampler
     - Master-slave sampler
     - Master-slave, wide tap
   * - typical
     - 10.3 ps
     - -1.61 ps
     - -0.14 ps
   * - slow
     - 28.1 ps
     - 3.37 ps
     - 4.88 ps
   * - fast
     - 0.25 ps
     - -2.61 ps
     - -2.68 ps
   * - slow, -20 C
     - 42.4 ps
     - 11.0 ps
     - 12.5 ps
   * - fast, 1.08 V, 85 C
     - 1.8 ps
     - -2.99 ps
     - -3.45 ps

Three samplers were tried: the TSPC sampler with its weak long-channel
pull-down, the master-slave sampler with the slave's clocked devices at the
rails, and the master-slave sampler above, with the clocked devices next to
the slave nodes and the master latch's PMOS widened to trim the trip point.
The difference left grows with the gate delay toward slow and cold, and
changes sign between slow and fast, so a trim of one device moves it at all
corners alike and can't bring both inside 2 ps. The aperture_skew row stands
in signoff/pending. The clock pin grew from 3.8 to 6.3 fF and the data input
from 0.84 to 0.89 fF (bank clock bench at typical, schematic), and the
aperture moved 26 ps later at typical (mean of rising and falling, sampler
bench), which note 17 takes up.

17. TOA decoded late, then early, with the master-slave sampler
---------------------------------------------------------------

With the master-slave sampler the channel decoded every TOA late, by 0.53,
0.57 and 0.69 LSB on average at typical, slow and fast, and missed toa_error
at slow (0.707 LSB rms) and fast (0.816) (channel bench, extracted ring). The
bank clock's path held a stage input and a tap input as trim load on the ring
gate copy, set while the samplers decided ahead of their clock. The table
gives the three trims tried (channel bench at each corner, extracted ring).

.. list-table::
   :header-rows: 1

   * - Trim load on the gate copy
     - typical
     - slow
     - fast
   * - stage input and tap input
     - 0.567 LSB (mean +0.53)
     - 0.707 LSB (mean +0.57)
     - 0.816 LSB (mean +0.69)
   * - tap input alone
     - 0.512 LSB (mean -0.47)
     - 0.731 LSB (mean -0.67)
     - 0.713 LSB (mean -0.50)
   * - three tap inputs
     - 0.590 LSB (mean +0.47)
     - 0.590 LSB (mean -0.30)
     - 0.383 LSB (mean -0.19)

The three tap inputs meet toa_error at the three corners, with 0.01 LSB to
spare at typical and slow. The errors move in whole codes: at typical four of
the six bench hits lie within 0.05 bin of each other modulo the bin, so they
decode 0.4 LSB late or 0.6 LSB early together, and no trim takes the rms much
below 0.5 LSB there. At fast, 1.08 V and 85 C (make crossings) the channel
gave 0.794 LSB rms, with two hits 1.54 and 0.95 LSB late whose calibration
stamps counted 198 codes per period where the others counted 199. A one-code
error in the calibration scales the TOA by 0.5%, which at a 4.9 ns TOA is 0.8
LSB. That case stands in signoff/pending.

The trim holds for the drawn ring only. With the ring as a schematic without
its wiring, the same channel decodes 0.84 LSB late on average, 0.912 LSB rms,
with the long-hit case wrong once (channel bench at typical, schematic),
because the ring's transitions come earlier while the copies of its stage and
tap on the clock path carry no ring wiring. When the steering is drawn, its
copies must carry the ring's node and tap wiring.

18. Ring bench four times slower at slow and cold
-------------------------------------------------

The ring bench took 8 to 9 min of CPU per run at slow and -20 C against 2.5
min at slow and 85 C, for the same simulated time and nearly the same number
of time points (2360 and 2353). The default sparse solver chose its pivot
order from the first matrix values, and at -20 C that order had 85,236
fill-in entries against 7,792, so matrix factoring took 396 of 569 s. KLU
orders the matrix by its structure alone: 2,767 fill-ins and 141 s at -20 C,
140 s at 85 C, with the same bins to all printed digits (copies of the ring
bench at both temperatures, extracted ring, with rusage). Both sign-off
configurations now run ngspice with KLU.

19. Extracted ring bins alternate
---------------------------------

The extracted ring's 62 bins alternate short and long, from 0.865 to 1.122 of
the mean at typical, 0.901 to 1.087 at slow and 0.864 to 1.123 at fast, where
the schematic ring with estimated wire loads gave 0.945 to 1.055 at typical
(ring bench). This note first put the cause in each stage's parity and said
that the model did not carry it. Both were wrong. Without mismatch at typical
the bins of the taps' second crossings alternate 32.3 and 28.9 ps and those
of their third crossings 33.8 and 27.5 ps (ring bench, no mismatch). Two
terms add in one lap and subtract in the other. A rising tap crosses 2.4 ps
later than a falling one, from the stage's slower fall and the tap
inverter's slower rise with its real load, and an even tap crosses 0.7 ps
later than an odd one, because its bank T sampler loads it more than the
odd taps' dummy gate does. Tap 0 crosses about 0.6 ps late as well, so the
bins from tap 30 to tap 0 and from tap 0 to tap 1 read 34.4 and 26.5 ps in
the third lap.

The model now takes its stage, tap and aperture means for even, odd and
wrap stages in both directions from the model bench's lanes, which cut each
stage with its neighbours from the extracted ring. Its tap-crossing bins
follow the ring's class by class within 1.3% of the bin (bin_classes row).
At the sampler's decision the parity term shrinks to 0.1 to 0.4 ps, because
the even tap's slower edge also moves its sampler's aperture earlier, so the
odd taps' dummy gate was left as it is.

20. Sampler aperture sigma over the bin budget (open)
-----------------------------------------------------

The DNL of 200 rings needs a per-bin mismatch sigma near 0.12 LSB. The ring's
stages and taps give 0.059 to 0.068 LSB (stage and tap array bench,
schematic), and the two samplers of every bin the rest. Three samplers were
measured at fast, where the bin is smallest (sampler array bench, 32
samplers, two mismatch draws each, schematic): the TSPC sampler gave 2.9 ps
of aperture sigma, the master-slave sampler 2.2 to 2.4 ps rising and 1.5 to
1.6 ps falling, and a copy with the master's data, clock-cut and latch
devices at twice the width 1.5 to 1.8 ps rising and 1.05 ps falling. The last
two come from the bench before its lanes became one subcircuit, with the same
mismatch draws for both; the bench as committed draws other values and gives
2.45 to 2.82 ps rising and 1.70 to 1.79 ps falling for the master-slave
sampler (make sampler-array). The budget is 1.4 ps. The third doubles the gate area that each tap drives in
three banks, and was not taken into the channel. The sampler's data devices
are near minimum size (0.3 and 0.15 um), and the kit's 4 nm width and 2 nm
length sigma hold whatever the area, so the next step is longer data devices
with the tap inverter sized for their load. The budget stands in
signoff/pending.

21. Sign-off run without the drawn ring
---------------------------------------

A CI run stopped after 17 s with SIGNOFF FAIL for the ring: its layout check,
extraction and benches found no build/layout/ring.gds. The Makefile's
signoff target drew the ring first, but .ci/run called the sign-off command
directly on a clean clone, where the GDS is not committed. .ci/run now runs
`make layout` after the tests and before sign-off, and installs KLayout with
the other tools if it is missing.

22. Model stage slower than the drawn ring
------------------------------------------

The model's first stage block put the schematic ring stage between two
copies of itself and added the drawn ring's wiring, summed from the
extraction (2.75 fF on a node, 4.2 fF on a tap). It gave 35.7 ps rising and
36.9 ps falling at typical, against a 30.66 ps bin for the extracted ring
(model bench's stage run, ring bench). The kit's transistors count an
estimate of their own layout parasitics unless pre_layout is 0, which the
extraction sets, so the schematic stage with the extracted wiring counted the
wiring twice. The block now cuts an even and an odd stage, with their taps,
load gates and wiring, out of the extracted ring itself, and the model's bin
came to 31.6 ps, 2.9% to 3.8% over the ring's (model bench at typical, two
mismatch samples).

23. Model DNL over the specification's limit (open)
---------------------------------------------------

The model gives a worst DNL of 0.85 and 1.05 LSB over 200 drawn rings at
typical, in two mismatch samples, against 0.5 LSB (model bench). Without
mismatch it is 0.33 LSB. The systematic part is the sampler's rising less
falling aperture on the drawn ring's tap edge, -7.5 ps at typical (model
bench's sampler run), which alternates from bin to bin. The sampler bench,
with a kit NAND2 driving the tap inverter, gives -0.14 ps at typical for the
same sampler, so the slower tap edge of the drawn stage moves the two
thresholds apart. The random part is the sampler's aperture sigma of 3 to 5 ps
rising and 2.2 ps falling at typical, against 1.4 ps in the budget, whose
three attempts are in design failure 20. The next steps are a sampler whose
master trips at mid-supply for the drawn tap's edge, and longer data devices.
toa_dnl stands in signoff/pending.

24. Verilator stopped on the model
----------------------------------

Verilator 5.046 stopped with an internal fault on the first version of the
model, in which every bank sampled through its own arrays of aperture offsets
chosen by a conditional between two function calls. Icarus ran the same
source. The offsets now sit in one array indexed by bank, and both simulators
give the same stamps for the same seed (checked on a 500-hit sweep).

25. Hits at the clock edge decoded as bad
-----------------------------------------

The model's first sweeps at slow gave 4 and 80 bad hits in two mismatch
samples, all flagged with a negative TOA code (model bench at slow). Each was
a hit that led its clock edge by less than the spread of tap delays and
sampler apertures, so bank A sampled before the ring's first transition had
reached every tap, and read the stopped ring with cleared counts, code -1.
The code is a true one, half a bin before the edge, and lies below every
other code of that edge, so the sweep was monotonic apart from the flag. The
decoder now takes code -1 in bank A as a hit at the edge when both chains
read zero, and flags every other negative code as before. The same stamps
then decode with no bad hit and no reversal.

26. Planted model fault crashed at the fast corner
--------------------------------------------------

A CI run ended with SIGNOFF FAIL because the planted fault counter_bit_length
gave no figure at fast: the model bench's counter run ended before chain B's
bit 4 rose, whose delay the slip had stretched to 1.3 ns, and the bench
stopped on the failed measure (model bench under the fault, fast). A crash
is no catch. The counter run now lasts 3 ns beyond the tap's 16th edge, and
the next CI run caught the fault at every corner, with 10788 to 29244 code
reversals over 200 rings. Two slips tried before, on copies at typical, were
no catch either: a carry pull-up of every bit 0.2 um wide moved only bits
that a 12.5 ns sweep never reads, and the counter tap input's pull-up 1.3 um
long stopped chain B from counting, so the counter run failed.

27. Sampler apertures wrong at slow
-----------------------------------

The model bench's sampler run at slow first gave lanes pinned to both ends
of their window and, without mismatch, a rising aperture of +21 ps against a
falling one of -173 ps (model bench and make model-corners at slow). Each
run ended 1 ns after the clock's source edge, before a slow sampler's output
had settled, so the bisection read the output's previous level. The run now
lasts 1.8 ns after the edge, and the same deck gave -87.8 and -79.8 ps.

28. Rising and falling crossings taken apart (open)
---------------------------------------------------

Without mismatch the model's DNL is 0.32 LSB at typical, 0.12 at slow and
0.45 at fast (model bench, nominal sweep). Each bin lies between a rising
and a falling tap crossing, and each crossing is taken at the node's
transition plus the tap delay less the sampler's aperture. S, the rising
less falling crossing at the decision, adds to one bin and takes from the
next. The model bench's nominal lanes split it as below (drawn stage,
schematic samplers, no mismatch).

.. list-table::
   :header-rows: 1

   * - Term
     - typical
     - slow
     - fast
   * - stage, falling less rising output, halved
     - 0.65 ps
     - 1.04 ps
     - 0.45 ps
   * - tap, rising less falling
     - 1.71 ps
     - 1.06 ps
     - 1.16 ps
   * - aperture, falling less rising
     - 6.49 ps
     - -6.47 ps
     - 6.96 ps
   * - S
     - 8.84 ps
     - -4.38 ps
     - 8.58 ps
   * - wrap, tap 0 late and stage 0 slow
     - 0.25 and 0.70 ps
     - 0.32 and 1.19 ps
     - 0.22 and 0.44 ps

The DNL budget leaves S 0.75, 1.2 and 0.5 ps. The aperture term holds most
of S and changes sign between typical and slow, so no device that scales
with the gate delay can trim it at all three corners. Notes 30 to 32 give
the three attempts. The rows aperture_skew, aperture_skew_slow and
aperture_skew_fast stand in signoff/pending.

29. Lane runs wrong at slow with long time steps
------------------------------------------------

The nominal lanes at slow gave a rising aperture 3.9 ps earlier than the
falling one with steps of 10 ps at most, and 7.4 ps later with steps of 2 ps
or 1 ps at most (lane probe, copies of the nominal lanes, slow). Steps of 1 ps
and 0.5 ps at most agree within 0.05 ps, and a 1% change of one sampler
device moves the result by under 0.6 ps, so the 2 ps result stands. At
typical and fast the long steps were off by about 1 ps. The lanes now run
with steps of 2 ps at most. The mismatch-drawn sampler runs keep 10 ps steps
for their sigma. With mismatch their results moved by under 1.5 ps when the
steps were cut to 2 ps at slow (24 lanes, one draw). Their lanes load the tap
with input gates in place of samplers, and at slow that changes the rising
less falling aperture by 14 ps against the nominal lanes (the same 24 lanes
without mismatch), so only their spread is used.

30. First attempt on S: trims of the sampler and tap inverter
-------------------------------------------------------------

One device at a time was resized in copies of the nominal lanes (lane probe,
steps of 10 ps at most, so the slow values carry the error of note 29). The
table gives S at typical, slow and fast.

.. list-table::
   :header-rows: 1

   * - Change
     - typical
     - slow
     - fast
   * - none
     - 9.77 ps
     - 6.69 ps
     - 9.26 ps
   * - data pull-up xpd 0.25 um
     - 4.96 ps
     - -0.97 ps
     - 6.67 ps
   * - master latch PMOS xyp 0.32 um
     - 6.85 ps
     - 2.87 ps
     - 7.45 ps
   * - pull-down cut xnc 0.45 um
     - 2.52 ps
     - -5.00 ps
     - 4.46 ps
   * - clock inverter NMOS xcn 0.8 um
     - 8.74 ps
     - 4.50 ps
     - 8.53 ps
   * - tap inverter PMOS 1.05 um
     - 6.66 ps
     - 1.35 ps
     - 7.42 ps

Every change moved S by amounts in the ratio of the gate delays, about 1 to
1.6 to 0.6, while S itself needs a correction of another shape. No
combination of these devices within twice their tested steps meets the
budget at all three corners.

31. Second attempt on S: feedback clocking and a sharper bank clock
-------------------------------------------------------------------

The master latch's PMOS feedback engages one inverter before its NMOS
feedback and pulls an undecided master towards a falling tap's result.
Clocking the NMOS feedback from the bank clock itself gave S of -2.7, -9.7
and 0.2 ps, and with a bank clock spine 2.5 times lighter 2.6 ps at typical
and 3.1 ps at fast (lane probe, steps of 2 ps at most). Clocking the PMOS
feedback one inverter later gave 6.4, 1.5 and 7.0 ps (steps of 10 ps at
most). The sharper spine needs about three more large buffers per bank, some
0.6 uW at 1 MHz of hits, against 0.13 uW of power margin. None was taken.

32. Third attempt on S: the master clocked from local phases
------------------------------------------------------------

With every clocked device of the master driven from the sampler's own
inverter chain, the pull-up cut from the second inverter, the pull-down cut
and PMOS feedback from a third, S scales with the gate delay at every
corner, and a slower third inverter trims it to 0.4, -2.7 and 1.4 ps (lane
probe, steps of 2 ps at most). The local chain costs about 0.7 uW more clock
energy per hit at 1 MHz, and the aperture sigma of the same draw of 24
samplers at typical grew from 3.13 to 4.43 ps rising and from 2.25 to 2.75
ps falling. With that sigma the worst DNL of 200 rings would not drop, by an
estimate on the bin budget of section 2.2 of the README, so the sampler was
left as it is and S stands unmet.

33. Sense amplifiers against a mid-supply reference decide late (open)
-----------------------------------------------------------------------

The first attempt on a sampler symmetric by construction compared the drawn
tap with a reference at half the supply on a StrongARM latch followed by a
NAND set-reset latch. Each cell ran in a copy of the model bench's nominal
lane of stage 14 in place of the master-slave sampler, with the reference
fed through 30 kOhm and 12 fF (lane probe, no mismatch). With the tap low at
the edge only the reference device conducts, at a gate voltage of half the
supply, so the decision took 150 to 400 ps and a tap that rose afterwards
still flipped it: a rising tap was taken high when it crossed 151 ps after
the spine at typical, against 43 ps for a falling one, and past the 240 ps
window at slow and at ss, 1.08 V, -20 C. The StrongARM also pulled the tap
80 mV down at the edge and its reference node 70 mV (typical).

PMOS pairs added in parallel did not help. Fed into the NMOS pair's drains,
they balanced its current at mid-supply and nothing discharged. Fed from the
drains to the tail, they precharged the tail to the supply and kicked the tap
by hundreds of millivolts. In a latch equalised to mid-supply with both pairs
stacked under it, and in a double tail whose PMOS path needed a PMOS
pull-down, the cell regenerated over hundreds of picoseconds or not at all.
A clocked inverter comparator with a short evaluation pulse worked, but
decided 150 to 300 ps after the edge, with S of -14, -42 and -6 ps at
typical, slow and fast and -124 ps at ss and -20 C. At ss and 1.08 V every
device gated at mid-supply is near its threshold, so a comparator that
integrates after the edge while the tap moves decides late and one-sidedly.

34. Track-and-hold ahead of the comparator (open)
-------------------------------------------------

The second attempt froze the tap and the reference on identical hold nodes
through transmission gates at the edge and compared the held pair later, on
an NMOS and a PMOS StrongARM side by side. The clock edges and the
comparators moved both hold nodes 150 to 300 mV, to where one input pair was
off, and the gates tracked a mid-supply tap too slowly at slow: S came to
+20, +78 and +1 ps at typical, slow and fast and +143 ps at ss and -20 C
(lane probe, no mismatch).

35. Adjacent taps compared on held nodes (open)
-----------------------------------------------

The third attempt compares each tap with the next one. A clocked inverter
with the master-slave sampler's data devices follows NOT(tap) and holds it at
the edge, its clocked devices next to the output so that the held node shares
no charge after the cut, and an NMOS and a PMOS StrongARM on each pair of
held nodes set one latch. The probe's lane moves tap 14 and tap 15 in
opposite directions and reports the midpoint of the two tap crossings at the
decision. The table gives S, rising less falling midpoint, for three tracking
stages (lane probe, no mismatch).

.. list-table::
   :header-rows: 1

   * - Tracking stage
     - typical
     - slow
     - fast
     - ss, 1.08 V, -20 C
     - ff, 1.08 V, 85 C
   * - cut devices 0.3 and 0.15 um
     - -0.09 ps
     - -0.87 ps
     - -0.49 ps
     - -16.8 ps
     - -0.94 ps
   * - the same, data devices 0.26 um long
     - -0.33 ps
     - -0.01 ps
     - -0.81 ps
     - -16.5 ps
     - -1.82 ps
   * - cut devices 0.6 and 0.15 um
     - -3.34 ps
     - -7.20 ps
     - -2.77 ps
     - -19.7 ps
     - not run

S follows the balance of the held nodes' rise and fall, and at ss and -20 C
the tracking stage's rise is so slow that the two held nodes stop crossing
within their ramps. Added hold capacitance and wider tracking PMOS brought
that corner to between +0.6 and -34 ps, and each setting within 7 ps of zero
there left 4 to 6 ps at typical or slow.

The mismatch spread, 12 lanes per direction in one draw, was 2.6 and 2.7 ps
at typical, 5.1 and 4.7 ps at slow and 1.5 ps at fast. Mismatch on one device
group at a time, in a lighter deck with 5 ps steps at most, gave at typical
1.7 and 3.6 ps for the tracking data devices, 1.1 and 1.7 ps for their
clocked devices, 1.7 and 0.9 ps for the StrongARMs and 0.7 and 1.1 ps for the
rest. The model, with each bank bit switching at the midpoint of two tap
crossings and the stage and tap sigmas of a block run with mismatch at
typical, gives 0.16 LSB with the ring's mismatch alone, 0.41 LSB with 2 ps
per decision and 0.56 LSB with 3 ps (200 rings, one draw, model copy). The
cell therefore halves the ring's share of the DNL, but its own spread, the ss
and -20 C corner, about 1.6 pJ more per hit and 48 devices per bit kept it
out of the channel. The design review's section 6 gives the cases.

36. Nominal lanes cut short at slow
-----------------------------------

To shorten the sign-off run, the nominal lanes of the model bench were made
to end 1.0 ns after the bank clock's source edge instead of 1.8 ns. At slow
8 to 9 of each lane's 11 bisection runs then ended with the sampler's output
within a quarter of the supply of mid-supply, and the even stage's apertures
moved from -79.7 and -86.5 ps to -97.6 and -78.1 ps for the rising and the
falling tap (model bench at slow, one sample, against the CI run of
e394326). The master-slave sampler's output had not settled 1.0 ns after
the clock's source edge at slow, so the lanes keep their 1.8 ns. The time
came instead from the bisection windows: the sampler runs, which give only
the aperture sigma, end at 1 ps after 7 runs over 128 ps, the nominal lanes
at 0.094 ps after 10 runs over 96 ps, and each aperture is taken at the
middle of its last window. Against the CI run of e394326 this moved S by
0.05 ps at most, each aperture sigma by 4% at most and the DNL by 0.01 LSB at
most, and took 25 to 28% less CPU time per model bench run, 958 to 1018 s
against 1257 to 1382 s (model bench at the three corners, two samples each,
the same seeds).

37. TOT stamps of a stopped ring for hits that fall late
--------------------------------------------------------

A hit that fell after bank B's done, or shortly before it, was read by bank
T from a ring that had stopped. The ring stopped on NAND(b_done, tot), with
tot the TOT latch's own output, while bank T's clock follows tot through a
copy of D and the ring-start replica, and then its own clock buffer. The
late-fall probe, the channel deck cut to its first hit with a TOA of 1.91 ns
and a width of 10 ns (extracted ring, other blocks schematic; a deck outside
the project's benches, which no make target repeats), gave the times below
after the hit's fall at the pin.

.. list-table::
   :header-rows: 1

   * - Event after the fall
     - typical
     - slow
     - fast
   * - TOT latch set
     - 385 ps
     - 601 ps
     - 264 ps
   * - ring enable falls (at slow with b_done)
     - 595 ps
     - 1326 ps
     - 398 ps
   * - bank T's sampler clock rises
     - 1404 ps
     - 2202 ps
     - 952 ps

A ring stopped this way freezes at one phase, so the TOT decodes short by
anything from zero to the gap between the stop and bank T's clock, according
to the ring's phase at the stop. The channel deck's six hits fall at most 6.2
ns after bank A's edge and its long hit is still high at re-arm, so no bench
had a hit there. Three hits of 10 and 9 ns falling 7.5, 8.09 and 8.5 ns after
bank A's edge (TOA 2.5, 1.91 and 0.5 ns) decoded at most 287 ps short at
typical and within 56 ps at slow and fast, inside the function rows' 300 ps,
so they did not show the fault (channel bench at the three corners). The
freeze phase lies on a grid of one ring period, so the probe's times give
the width that puts a stop just before bank T's clock at each corner. The
deck's hits 8 to 10 (TOA 1.98, 1.54 and 1.55 ns, widths 10.28, 9.84 and 9.76
ns) then decoded 567 ps short at typical, 646 and 566 ps short at slow, and
at fast one undecodable bank T pattern and 389 ps short, and failed the
function rows at every corner (channel bench, extracted ring).

The stop now takes tot_done, bank T's clock delayed by a copy of D, as
b_done follows bank B's token stage, and tot_valid follows tot_done, so it
rises only after bank T has sampled. The ring's enable then falls 402, 642
and 272 ps after bank T's sampler clock at typical, slow and fast, and
tot_valid rises 1.72, 2.70 and 1.17 ns after the hit's fall (late-fall
probe). Taking the stop gate and the tot_valid buffer off tot first made
bank T clock 88, 136 and 53 ps earlier, which would move every TOT by as
much against K_T. Copies of both gates now keep that load on tot, and bank
T clocks 6, 7 and 4 ps later than before, from the copy of D's input on its
clock. A first gate copy with b_done on its other input delayed b_done by 28
ps at typical and moved hit 5's stop past one more ring period, 1.7 pJ more
for that hit, so the copy's other input is tied low.

With the mend, hits 8 to 10 decode within 20 ps of their TOT at typical, 28
ps at slow and 12 ps at fast, every channel row holds at the three corners,
and at the two crossings no hit is wrong and the TOA error at ff, 1.08 V and
85 C stays at 0.794 LSB, as before (channel bench, extracted ring). The six
hits' TOA and TOT errors are unchanged at typical and slow. At fast hit 3
decodes one bank T interval later, which takes the TOT rms from 17.3 to 12.9
ps. The power at typical is 0.02841 mW against 0.02837 mW before: 17.25
pJ per hit against 17.22 pJ for the copy of D, its gates and the gate
copies, and 11.16 uW quiescent against 11.15 uW (channel bench in the CI
runs of a6996ad and ea03fb7).

.. ============================================================================
.. datasheet.rst  TALRO time-to-digital converter macro datasheet
.. ============================================================================

TALRO time-to-digital converter
===============================

1. Description
--------------

TALRO is a single-channel time-to-digital converter hard macro for the pixel
readout of low-gain avalanche detectors, on IHP SG13G2 with 1.2 V sg13_lv
devices and a 160 MHz reference clock (period T = 6.25 ns). A hit starts a
gated ring oscillator of 31 NAND2 stages, so one ring period holds 62 bins of
one stage delay each. The next two rising clock edges latch the ring taps and
a two-chain cycle counter into banks A and B, one clock period apart, so every
hit calibrates its own bin width. The hit's fall latches every other tap into
bank T for the time over threshold. There is no DLL and no trim. The decoder,
which is product code outside the macro, turns the three stamps into
calibrated TOA and TOT.

The signal flow is shown below.

::

   hit ──► receiver ──start_n──────────────────► steering ◄── clk
            │ Schmitt, start and TOT latches,        │ Schmitt, latch replica, delay D,
            │ replicas of the clock path             │ synchroniser, token, bank clock gates
            │ en            tot_clk      clk_a  clk_b│ valid, logic clock
            ▼                  │           │      │
          ring: 31 NAND2 ──► 31 tap inverters ──► bank A (31+10) ──► toa stamp
            │ tap 0                │      └──────► bank B (31+10) ──► cal stamp
            ▼                      └── 16 taps ──► bank T (16+10) ──► tot stamp
          counter: chains A and B, 5 bits each ──► all three banks
            │ a0
            ▼
          self-test logic ──► ring_run, st_count, st_pass

The ring with its tap inverters and dummy loads is drawn as one unit array
(section 10). The banks, counter, receiver and steering are hand-written
SPICE subcircuits, and the self-test logic is SystemVerilog that goes through
the kit's stock OpenROAD flow on sg13g2_stdcell.

2. Pins
-------

The macro has the pins below. Stamps are raw codes. A bank's ten count bits
are chain A, bits 0 to 4, then chain B, bits 0 to 4.

=================  =========  =====  ===================================================================
Pin                Direction  Width  Function
=================  =========  =====  ===================================================================
hit                in         1      discriminator output, the rising edge is the arrival, edge as clk's
clk                in         1      160 MHz reference clock
test_mode          in         1      high runs the self-test, low stops and resets the logic
window_low         in         6      self-test pass window, lower bound, inclusive
window_high        in         6      self-test pass window, upper bound, inclusive
toa_taps           out        31     bank A taps, latched at the first clock edge after the hit
toa_count          out        10     bank A count bits
cal_taps           out        31     bank B taps, latched one clock period later
cal_count          out        10     bank B count bits
tot_taps           out        16     bank T even taps, latched at the hit's fall
tot_count          out        10     bank T count bits
valid              out        1      banks A and B hold a hit, from bank B's edge to re-arm
tot_valid          out        1      bank T holds this hit's fall
st_count           out        6      self-test count of counter bit a0 edges
st_pass            out        1      self-test count inside the window
vdd, vss           supply            1.08 to 1.32 V
=================  =========  =====  ===================================================================

3. Operation and timing
-----------------------

An armed channel waits for a rising hit. The receiver's start latch is taken
by the steering's synchroniser at the next rising clock edge, and the banks
are clocked by that edge delayed by D. The ring starts after a replica of the
same path, so the decision is taken early and the sample late. A hit that
races a clock edge either makes that edge or waits cleanly for the next one.
Bank A samples at the first edge, bank B at the second, and bank T at the
hit's first fall while started. valid rises with bank B's clock. The ring
runs until banks B and T have both sampled, each bank's stop following its
clock by a copy of D, and tot_valid rises with bank T's stop. The stamps
hold for two clock periods after bank B's edge, when the pixel's registers
take them, and the token's fourth stage then re-arms the channel. Hits that
arrive while the channel is busy are ignored.

The TOA figures hold with hit and clk driven alike, as the channel deck
drives both through 100 ohm into 20 fF with 100 ps edges. A hit edge slower
than the clock's delays the arrival that the channel sees, so every TOA
decodes too small.

The channel's timing is given in the table below. The delay from the hit's
fall to tot_valid comes from the late-fall probe of design failure 37
(extracted ring), a deck outside the project's benches that no make target
repeats, and the start-up from the channel bench. The latest fall
that a bench runs is 8.30 ns after bank A's edge, so the end of the TOT range
follows from that delay and has not been run.

==========================================  ==================================
Item                                        Value
==========================================  ==================================
TOA range, hit to first clock edge          0 to T (6.25 ns)
bank A edge                                 first rising clk edge after the hit
bank B edge                                 one period after bank A
stamps held                                 two clock periods after bank B's edge
re-arm                                      token's fourth stage, 3 T after bank A
busy time after a hit                       at most 5 T (31.25 ns)
hit's fall to tot_valid                     1.72 ns typical, 2.70 ns slow, 1.17 ns fast
TOT range                                   to a fall 2.70 ns before the stamps are taken, about 2.6 to 3.6 T at slow
later fall, or hit still high at re-arm     tot_valid low, the hit's TOA good
start-up after the supply ramp              21.98 ns at most (channel bench, slow)
==========================================  ==================================

There is no reset pin. The counter and the TOT latch are held cleared by
level whenever the start latch is clear and ring_run is low, so every
power-up state and the state left by a self-test lead to a correct first
hit. The channel bench forces the counter and the latches set at the end of
its supply ramp, and its first hit decodes correctly at every corner.

4. Decoder
----------

The product decoder is talro/decoder.py. A bank's taps give the ring phase p
from 0 to 61 through a table that also resolves a one-tap bubble. Bank T's 16
taps resolve 32 intervals and are decoded through a table of interval
centres. Chain X steps at a fixed phase e_X, and the code of a bank is

    N = 62 (c_X - [p >= e_X]) + p,

with X the chain whose step lies farther from p. The bin is b = T / (N_B -
N_A). The TOA, from the hit to the first edge, is (N_A + 1/2) b, and the TOT
is (N_T - K_T) b. An undecodable tap pattern, a missing stamp or N_B not
above N_A marks the hit bad. Nothing is fitted per run.

The decoder's constants are listed below.

========  ========  ==================================================================
Constant  Value     Source
========  ========  ==================================================================
T         6250 ps   clock period
e_A       17        centre of chain A's ripple window, counter probe at typical, schematic
e_B       50        centre of chain B's ripple window, counter probe at typical, schematic
K_T       -1.33     mean of N_T - TOT / b over the channel bench's six hits at typical, schematic
========  ========  ==================================================================

The calibration rounds the bin to a whole code difference. With f the
fractional part of T / b and r = TOA / T, the TOA error variance is 1/12 + f
(1 - f) r (1 + r) LSB squared, which is 0.54 LSB rms over the bench's six hits
at f = 0.5. For the same reason the decoded TOA in ps steps back by up to
N_A / (N_B - N_A) LSB where N_B - N_A changes by one code along a sweep of hit
delay, while the TOA code N_A never moves against the hit.

5. Performance
--------------

Every row of the specification and of the project, with its figure at
typical (tt, 1.20 V, 27 C), slow (ss, 1.08 V, 85 C) and fast (ff, 1.32 V, -20
C), its spread over mismatch samples and its margin to the limit, stands in
doc/results.md, which talro/results.py makes from the CI run of section 12.
The channel's rows there simulate the drawn ring's extraction with the other
blocks as schematics, signoff/ring.toml's rows the drawn ring with the banks
as load, and the model rows come from the real-number model of section 8. The power row is judged at typical only, and the model rows take
two mismatch samples of 200 rings each.

At typical the TOA bin is 30.66 ps and the TOA error 0.590 LSB, so the
stretch goals of 30 ps and 0.45 LSB are not met.

The TOA and TOT error rows are taken on the channel deck's six hits, which
rise 0.277, 1.325, 2.375, 3.463, 4.526 and 5.590 ns after a clock edge and
last 5.2, 10.0, 2.0, 8.4, 3.6 and 6.8 ns. The rms of six hits depends on
where they fall against the bins (section 4). Some other sets of six spread
evenly across the period miss 0.6 LSB at typical, and so do these six when a
fraction of a percent of bin moves one hit's calibration by a code
(channel deck at typical, extracted ring, in runs outside CI that no make
target repeats).

The plots below are drawn by doc/figures.py: the TOA and TOT errors from the
channel and model runs of the CI run of section 12 (a6996ad), the DNL of
section 8 from the model runs of the CI run of ea03fb7, whose model figures
that run repeats, and the ring bins from the ring deck that make
model-corners ran with the CI run of 7a20546, on the same drawn ring.

.. image:: ring_bins.png

.. image:: toa_error.png

.. image:: tot_error.png

The crossings of the specification's ranges were run once outside CI (make
crossings). At ss, 1.08 V and -20 C every channel row holds (TOA error 0.557
LSB, TOT error 32.4 ps). At ff, 1.08 V and 85 C the TOA error is 0.794 LSB,
because two hits' calibration counted one code less than the others.

6. Power
--------

The power row adds the quiescent power at 160 MHz to the mean energy of the
six bench hits times a 1 MHz hit rate. The split at each corner is given
below (channel bench in the CI run, extracted ring).

==========================  ==========  ==========  ==========
Figure                      Typical     Slow        Fast
==========================  ==========  ==========  ==========
quiescent power             11.16 uW    8.62 uW     14.36 uW
mean energy per hit         17.25 pJ    10.94 pJ    26.17 pJ
total at 1 MHz of hits      28.41 uW    19.56 uW    40.53 uW
==========================  ==========  ==========  ==========

When idle only the clock Schmitt, delay D, the synchroniser and the pins of
two clock gates toggle. The logic's clock is stopped outside test mode by a
gate in the steering.

7. Mismatch
-----------

A bin lies between two tap crossings of opposite direction, each taken by its
own sampler, so its mismatch sigma adds one stage, both tap directions and a
rising and a falling sampler aperture. S, the rising less falling crossing at
the sampler's decision, adds a systematic term to one bin and takes it from
the next. The terms below come from the model bench of the CI run of section
12: S and its split from nominal lanes of an even, an odd and the wrap stage
cut from the extracted ring, without mismatch, and the sigma from 16 stage
units and 96 sampler lanes drawn with mismatch, two samples at each corner,
schematic samplers.

============================================  =================  =================  =================
Term                                          Typical            Slow               Fast
============================================  =================  =================  =================
stage term of S                               0.65 ps            1.04 ps            0.46 ps
tap inverter term of S                        1.71 ps            1.06 ps            1.16 ps
sampler aperture term of S                    6.44 ps            -6.53 ps           6.96 ps
S, even and odd stage                         8.73, 8.87 ps      -4.65, -4.20 ps    8.51, 8.64 ps
S, wrap stage                                 8.92 ps            -4.13 ps           8.47 ps
S, mean (limit)                               8.80 ps (0.75)     -4.43 ps (1.2)     8.58 ps (0.5)
stage sigma, rising                           0.60, 0.28 ps      0.88, 0.51 ps      0.44, 0.19 ps
stage sigma, falling                          0.63, 0.47 ps      1.12, 0.87 ps      0.38, 0.27 ps
tap sigma, rising                             1.36, 1.67 ps      2.21, 2.43 ps      0.93, 1.21 ps
tap sigma, falling                            1.67, 1.33 ps      3.04, 2.56 ps      0.99, 0.75 ps
sampler aperture sigma, rising tap            4.15, 4.22 ps      7.98, 7.59 ps      2.33, 2.57 ps
sampler aperture sigma, falling tap           3.09, 2.84 ps      5.43, 4.96 ps      1.81, 1.83 ps
total sigma of one bin                        0.184, 0.180 LSB   0.213, 0.200 LSB   0.159, 0.169 LSB
============================================  =================  =================  =================

The sigma rows give both mismatch samples. The samplers hold most of the sigma
and most of S. The S rows are the project's aperture_skew rows, with limits
from the share of the 0.5 LSB DNL that S may hold at each corner; none is
met. Together S and the sigma set the DNL of section 8.

8. Model
--------

rtl/talro_model.sv is a real-number SystemVerilog model of the channel's
timing. Transition j of the ring occurs at t_j = t_0 + the sum of the stage
delays before it, each the rising or falling delay of its stage's parity plus
a mismatch draw. Sampler i reads its tap at the bank's clock plus its own
aperture offset for the direction of the tap's crossing. Counter bit k of
chain X moves at chain X's step plus its ripple delay. The model produces the
three stamps of the transistors, and the product decoder decodes them. It
takes the clock and hit paths as equal, as their replicas intend, and the
synchroniser's set-up as 20 ps, which no block run measures, so its TOA
carries no latency residue and its TOT stamp lacks bank T's own offset.

The model bench (python3 -m talro.model_bench, through the sign-off command)
takes the parameters at each corner and mismatch sample from block runs:
nominal lanes of an even, an odd and the wrap stage cut from the extracted
ring, each between its neighbours and loaded as in the channel, whose sampler
thresholds are bisected to 0.094 ps; 16 stage units and 96 sampler lanes
with mismatch, the samplers bisected to 1 ps; and the counter with a
ring-like tap clock. It then sweeps the hit delay over 12.5 ns in 65536 steps
for 200 seeded rings, and runs the transistor ring bench of its own for the
agreement row.

The model's parameters at each corner, without mismatch, are listed below,
from the nominal lanes of the model bench in the CI run of section 12 (stage,
tap and aperture for an even, an odd and the wrap stage) and, for the
counter's ripple, its first mismatch sample. make model-corners writes the
logic bench's corner table from the same bench.

=============================  ======================  ======================  ======================
Parameter, ps                  Typical                 Slow                    Fast
=============================  ======================  ======================  ======================
stage rise, even, odd, wrap    29.83, 29.99, 30.58     47.46, 47.71, 48.74     20.01, 20.11, 20.45
stage fall, even, odd, wrap    31.13, 31.29, 31.77     49.53, 49.80, 50.61     20.92, 21.03, 21.34
tap rise, even, odd, wrap      58.56, 57.77, 59.38     92.78, 91.52, 94.12     38.82, 38.32, 39.32
tap fall, even, odd, wrap      56.78, 56.13, 57.42     91.61, 90.58, 92.61     37.63, 37.19, 38.08
sampler aperture, rising tap   -50.89, -51.36, -50.49  -79.65, -80.50, -78.90  -33.60, -33.88, -33.36
sampler aperture, falling tap  -44.59, -44.78, -44.13  -86.51, -86.70, -85.47  -26.73, -26.83, -26.58
chain A ripple, bits 0 and 4   344, 820                552, 1334               229, 551
chain B ripple, bits 0 and 4   383, 892                624, 1471               250, 593
=============================  ======================  ======================  ======================

.. image:: model_dnl.png

9. Self-test
------------

In test mode the receiver ignores hits, the logic raises ring_run for exactly
8 clock periods, counts rising edges of counter bit a0 and sets st_pass when
the count lies inside the window. The expected count is the ring frequency
times four clock periods.

The logic bench drives the logic with the model's ring at each corner of
the model's corner table, and the flow maps the logic to 97 cells of
sg13g2_stdcell, 20 of them flip-flops, with clk at 6.25 ns and a0 at 2.0 ns.
The self-test figures are listed below, from the CI run.

======================================  ================  ========================
Figure                                  Value             Bench, view
======================================  ================  ========================
count, typical, slow, fast              13, 9, 20         selftest, extracted ring
count error against the ring frequency  0.06, 0.80, 0.62  selftest, extracted ring
flag errors                             0                 selftest, extracted ring
logic bench failures                    0                 logic bench, model ring
unknown outputs after reset             0                 logic reset test
routing violations                      0                 OpenROAD flow
worst setup slack, slow and fast        0.483, 1.263 ns   OpenROAD flow, 5% derate
worst hold slack, slow and fast         0.247, 0.075 ns   OpenROAD flow, 5% derate
======================================  ================  ========================

10. Layout
----------

The ring, its tap inverters, load gates and dummies are drawn by
layout/ring.py as unit slices in two folded rows with a dummy slice at each
row end, 1889.7 um squared. Every stage-to-stage wire, the wrap included, has
the same length and the same neighbours. Taps leave on one side at one pitch
towards the banks. The drawn ring passes the kit's DRC and LVS (318 devices,
65 ports) in signoff/ring.toml. The extraction adds 313.7 fF of wiring, and
the spread of node capacitance is 3.67% over the ring nodes and 3.75% over
the taps.

.. image:: ring_layout.png

11. Rows not met
----------------

The rows and goals below are not met. Each stands in signoff/pending with the
run that gave its figure, and doc/failures.rst gives the attempts made.

============================  ================  ============================  =============================
Row or goal                   Limit             Best figure                   Run, view
============================  ================  ============================  =============================
toa_dnl                       at most 0.5 LSB   0.879 to 1.143 LSB by corner  model bench, CI
aperture_skew (project)       -0.75 to 0.75 ps  8.80 ps at typical            model bench, CI
aperture_skew_slow (project)  -1.2 to 1.2 ps    -4.43 ps at slow              model bench, CI
aperture_skew_fast (project)  -0.5 to 0.5 ps    8.58 ps at fast               model bench, CI
sync_margin (project)         at least 0 ps     -3230 ps at slow and -20 C    synchroniser bench, CI
bin sigma budget (project)    0.12 LSB          0.159 to 0.213 LSB            model bench, CI
fast, 1.08 V, 85 C crossing   0.6 LSB           0.794 LSB                     channel, extracted ring
toa_bin_stretch (goal)        30 ps             30.66 ps                      ring, extracted ring
toa_error_stretch (goal)      0.45 LSB          0.590 LSB                     channel, extracted ring
============================  ================  ============================  =============================

The DNL is set by the samplers. Without mismatch the model gives 0.32, 0.12
and 0.45 LSB at typical, slow and fast, from S (section 7), and the aperture
sigma adds the rest. The samplers and trims tried are design failures 20, 23
and 28 to 35. The synchroniser's time constant at slow and cold is 224 ps, so
delay D would need about 3.8 ns to hold 15 time constants (design failure
15).

12. Verification
----------------

CI runs `signoff run` on signoff/talro.toml and signoff/ring.toml after the
unit tests. Only a run whose last line is SIGNOFF PASS is signed off, and
SIGNOFF OPEN means that every item that failed stands in signoff/pending.

The CI run of commit a6996ad on a clean clone, with 8 cores, gave SIGNOFF
PASS for the drawn ring and SIGNOFF OPEN for the channel. The channel met 24
of its 29 rows at every corner and mismatch sample. The five it missed,
toa_dnl, the three aperture_skew rows and sync_margin, stand in
signoff/pending with the figures of sections 7 and 11. Every planted fault
was caught: a keeper of the sampler ten times too wide by bank_sampling,
every count bit's output pull-up 2 um long by monotonic through the model
(8284 to 31256 code reversals), the self-test's lower window compare off by
one by logic_bench, and a stop wire left on Metal2 by the ring's tap spread.
The run took 64.7 min of wall time and 436.3 min of CPU. doc/results.md
gives every row's figures and margins from that run.

The unit tests (make test) check the decoder over every phase and both
chains, the bench stimulus, the benches' figure code, the model's DNL, code
reversal and block-result code, and the flow and logic benches' report code.

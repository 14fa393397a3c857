.. ============================================================================
.. design_review.rst  Review of the channel architecture and its coverage
.. ============================================================================

Design review
=============

1. Findings
-----------

The architecture was reviewed before design work by reviewers who had only
the specification and the plan. Each finding below was worked through as a
concrete failing case, and the plan was changed before any circuit was drawn.
The table gives the case, its severity, the fix and the test or run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The counter and TOT latch were cleared only at re-arm, so a power-up
       state or the state left by a self-test decodes the first hit about
       20 ns wrong, and a TOT latch powered up set never clocks bank T.
     - high
     - The counter and TOT latch are cleared by level while the start latch
       is clear (the counter also only outside test mode, see case S2).
     - Channel bench: the start latch, the TOT latch and counter chain A are
       forced set at the end of the supply ramp, and the first hit must be
       good (function rows). The self-test bench sends a hit 2 ns after
       test_mode falls and decodes it (selftest_then_hit row).
   * - 2
     - A code of 62c + p assumes both counter chains step at phase 0, so 38
       of 62 phases decode 62 LSB high, and bank T resolves no even phase
       grid.
     - high
     - N = 62 (c_X - [p >= e_X]) + p with design constants e_A and e_B, the
       chain read farthest from its step, and bank T through a table of 32
       interval centres.
     - Decoder tests over all 62 phases with both chains and over the bank T
       table. The model bench sweeps the hit delay over 12.5 ns in 65536
       steps for 200 drawn rings at every corner and mismatch sample, through
       the product decoder (monotonic row). The planted fault
       counter_bit_length delays every count bit into the banks and must
       give code reversals.
   * - 3
     - The calibration rounds the bin to a whole code difference, which
       alone gives 0.54 LSB rms at f = 0.5, so a 0.3 LSB latency drift
       breaks the 0.6 LSB row.
     - high
     - The budget holds 0.54 LSB for rounding and 0.15 LSB each for latency
       residue and for DNL with noise. The stretch row is reachable only
       where f lies far from 0.5.
     - Decoder test on synthetic stamps at f = 0 and f = 0.5. make vdd-sweep
       runs the channel at typical over four supplies 0.8 mV apart, which
       moves f through a whole code.
   * - 4
     - Hits 1.05 ns apart are 20 bins of 52.5 ps, so all six sit at one
       point within the bin and the TOA rms can read anywhere from 0 to 1 LSB.
     - high
     - Hits at 0.277, 1.325, 2.375, 3.463, 4.526 and 5.590 ns after an edge.
     - Stimulus test of the largest gap for bins from 20 to 65 ps. It fails
       between 20.1 and 22.2 ps (gaps up to 0.69 bin) and stays in as a
       listed miss, because no set of six delays meets 0.6 over that range.
   * - 5
     - A TOA constant fitted at typical hides 1 to 4 LSB of unmatched
       latency between the clock and hit paths.
     - high
     - No TOA constant. Every element of each path has a replica on the
       other, each with its load. What the replicas left, 26 ps at typical,
       is made up by two gate loads on the clock path's copy of the ring
       gate, which scale with the corners as gate delays do.
     - Channel bench, which prints the mean TOA error beside its rms:
       -0.01 LSB at typical and +0.54 LSB at slow (schematic). make crossings
       runs the channel at the two crossings outside CI.
   * - 6
     - Sampler aperture spread and the difference between rising and
       falling apertures break DNL at the fast corner, and a model with one
       offset per sampler cannot see it.
     - high
     - Aperture sigma of 1 ps or less and rising to falling difference of
       0.1 bin or less at fast, through the clocked devices and a sharp bank
       clock.
     - The model bench's lanes without mismatch give each class's rising
       and falling aperture on the drawn stage's tap, and its 96 sampler
       lanes with mismatch their sigmas, from which the model draws each
       sampler's rising and falling offsets (case F4). A model test moves model.dnl_lsb from
       under 0.1 to between 0.15 and 0.3 LSB with a 6 ps rising less falling
       aperture, in both orders. toa_dnl is unmet at every corner (signoff/
       pending), so no planted fault can turn it from met to missed, and the
       planted fault of the model moves its code reversals instead.
   * - 7
     - A NAND2 loaded with three samplers and the counter gives a 90 to
       150 ps bin.
     - high
     - Each ring node carries only the next stage and one tap inverter, the
       stage is a custom NAND2, and the tap inverter drives the samplers and
       dummies.
     - Ring bench at every corner and at slow at both temperature ends.
   * - 8
     - Quiescent power was under-counted, and thirty logic flip-flops
       clocked in reset cost about 125 uW that a co-simulated logic cannot
       show.
     - high
     - The token is clocked only while set or busy, and the logic's clock
       is stopped outside test mode by a clock gate in the steering.
     - The power row of the channel bench, with the logic's gate in the
       circuit.
   * - 9
     - With 200 ps for the synchroniser and a 30 ps time constant, about
       6e-6 of hits give a late bank A clock that decodes as good.
     - medium
     - D is at least 15 time constants plus the token's set-up at slow and
       cold. The time constant came out at 224 ps there, not 30 ps, so the
       fix does not hold (design failure 15).
     - The synchroniser bench and its sync_margin row at slow, at both
       temperature ends. It fails, by 3.2 ns at slow and cold, and stands
       in signoff/pending.
   * - 10
     - The channel run would exceed the default time-out, and CI was
       under-counted.
     - high
     - Channel and self-test benches carry their own minutes, and each
       bench's CPU time is recorded in the README.
     - The measured CPU times in the README.

2. Second review
----------------

A second reading of the plan found the cases below. Each was checked against
the circuits as built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Sampler outputs float between hits, drift through mid-supply by
       leakage and make the gates they drive conduct. A short channel run
       cannot see it.
     - high
     - Every sampler has a weak keeper on the node that is undriven while
       the bank clock idles low, so every held node is static.
     - The sampler hold bench, which starts the held nodes at mid-supply
       with the clock idle low: 29 nW for the channel's samplers at typical
       (schematic), under the project's goal of 1000 nW in
       signoff/talro.toml.
   * - S2
     - Clearing the counter when ring_run falls can cut the last a0 pulse
       to a runt, which some flip-flops of the edge counter take and others
       do not.
     - high
     - The counter is cleared only while test_mode is low and the start
       latch is clear, and the ring's gate can fall only in the half period
       where node 0 is high, so a stop sends no runt into the counter.
     - Self-test bench (count and flag rows), met at typical (schematic).
       The bench co-simulates the logic, so it shows the counter kept but
       cannot show a runt in the synthesised counter.
   * - S3
     - A hit still high at re-arm is read out with the previous hit's TOT,
       and no port shows that bank T did not fire.
     - medium
     - The TOT latch launches bank T's clock and is cleared only at re-arm.
       tot_valid follows bank T's clock by a copy of D, and the decoder
       marks the TOT bad when it is low.
     - Decoder test of tot_valid low, and the long-hit bench: a 25 ns hit
       rising 200 ps before a clock edge, between a 5 ns and a 3 ns hit,
       with the project's goal of no wrong hit. Met at typical (schematic).

3. Third review
---------------

A review of the first cut's corner results found the cases below. Each was
worked through with the runs named beside it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A whole sign-off run took 296 min of CPU and over 60 min of wall
       time on 8 cores, with the channel bench at fast the longest run, and
       the drawn ring and the model were still to come.
     - high
     - The long-hit case became hits 6 and 7 of the channel deck, the
       channel and self-test decks integrate with the trapezoidal rule at
       reltol 1e-3, the ring bench stops on its last measured
       transition (design failure 14), and ngspice solves with KLU, which
       took the ring bench at slow and -20 C from 569 to 141 s of CPU
       (design failure 18).
     - The whole run's wall and CPU time, and each bench's CPU time, in
       the README.
   * - R2
     - At slow the samplers took a rising tap 28 ps later than a falling
       one, so every TOA and calibration stamp decoded an even phase and
       toa_error, function and long_hit failed there.
     - high
     - A master-slave sampler whose master is cut on both sides at the
       clock edge (design failure 16).
     - The channel bench at every corner with the bank clock trim of
       design failure 17; the sampler's rising less falling crossing on the
       drawn tap, S, by the model bench's nominal lanes and the rows
       aperture_skew, aperture_skew_slow and aperture_skew_fast (all still
       missed, section 4).
   * - R3
     - Single tap crossings moved by about 5 ps sigma at slow, so the ring
       bins spread from 0.4 to 1.65 of the mean over the mismatch samples.
     - high
     - Tap inverter of twice the width, with the stage widened to keep the
       extracted bin (design failure 13).
     - The stage and tap array bench with its ring_sigma row, and the
       ring_bins rows at slow and both temperature ends.
   * - R4
     - Power stood at 0.03024 mW against 0.03 mW on the schematic, with no
       room left for the drawn ring's wiring.
     - high
     - Smaller Schmitt triggers, custom latch gates and synchroniser, and a
       shorter delay D on the clock side, each copied on the hit side.
     - The power row of the channel bench on the extracted ring.
   * - R5
     - The clock and hit paths' copies of the ring stage and tap inverter
       were separate device lines, so a resize of the ring could leave the
       paths unmatched without any check failing.
     - medium
     - None in the circuit. A unit test compares the copies with the ring.
     - tests/test_replicas.py, which fails on any device that differs.
   * - R6
     - Late-falling hits stopped the ring before bank T sampled, reading
       TOT up to a ring period short.
     - high
     - Stop and tot_valid follow bank T's clock by a copy of D.
     - Channel hits 8 to 10 (function rows).
   * - R7
     - The TOA and TOT errors read as holding for any hits, though taken on
       the deck's six hits with edges like the clock's.
     - medium
     - Datasheet sections 3 and 5 state both.
     - The channel bench, with those hits and drivers.

4. Fourth review
----------------

A review of the model's parameters and netlists against the TOA DNL found the
cases below. Each was checked by the runs named beside it before anything
was changed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A rising tap's crossing is taken later than a falling one's at the
       sampler's decision, so bins alternate about S around the mean and the
       DNL without mismatch is 0.32 LSB at typical and 0.45 at fast.
     - high
     - None taken. S is 8.8, -4.4 and 8.6 ps at typical, slow and fast, most
       of it the sampler's aperture term, which changes sign between
       typical and slow. Three attempts (design failures 30 to 32) either
       missed the budget at slow and fast or cost sampler sigma and power.
     - The model bench's nominal lanes and the rows aperture_skew,
       aperture_skew_slow and aperture_skew_fast, all in signoff/pending
       with dnl_systematic.
   * - F2
     - The aperture_skew row measured the sampler behind a kit NAND2 and a
       tap inverter, an edge that the channel never has.
     - medium
     - The rows now take S from the model bench's lanes, each a stage cut
       from the extracted ring between its neighbours with the channel's
       tap loads, with limits of 0.75, 1.2 and 0.5 ps from the DNL budget.
     - aperture_skew, aperture_skew_slow and aperture_skew_fast.
   * - F3
     - The extracted ring's alternation follows rise against fall and a
       parity term of the bank T sampler against the odd taps' dummy, and
       tap 0 is late, which the model's even and odd stage cut did not
       carry.
     - medium
     - The model takes stage, tap and aperture means for even, odd and wrap
       stages from the lanes. At the decision the parity term is 0.2 to 0.5
       ps, since the even tap's slower edge also moves its aperture, so the
       dummy gate stays. Tap 0 is 0.2 to 0.3 ps late and stage 0 0.4 to 1.2
       ps slow, carried by the model.
     - The bin_classes row, model against the ring without mismatch class
       by class, 0.65% to 1.33% against 3% (model bench).
   * - F4
     - Twelve sampler lanes per direction on one odd tap, bisected to 0.5
       ps, and 16384 sweep steps leave the sigma 21% uncertain, the skew
       1.3 ps uncertain and 0.036 LSB of count quantisation at fast.
     - medium
     - 96 sampler lanes, half on an even and half on an odd tap, each
       taken at the middle of a 1 ps bisection window (at most 0.29 ps rms,
       1.3% of the smallest sigma in quadrature), S from lanes without
       mismatch bisected to 0.094 ps, and 65536 steps, which leave 0.004 to
       0.009 LSB of quantisation.
     - The model bench's q_lsb figure and its tests.
   * - F5
     - Lane runs with time steps of 10 or 20 ps put the slow corner's rising
       aperture 7 to 11 ps on the wrong side of the falling one.
     - high
     - Lanes without mismatch run with steps of 2 ps at most, which agree
       with 1 ps within 0.05 ps (design failure 29).
     - The lane decks of the model bench.

5. Samplers for banks A and B
-----------------------------

The master-slave sampler takes a rising tap through its NMOS data device and
a falling tap through its PMOS one, cut one inverter apart, so S moves from
+7 ps at typical and fast to -5 ps at slow and no sizing of that cell meets
the DNL budget. Two replacements that decide both directions of a tap on
the same devices were reviewed by reading against the specification and the
netlists. Their cases stand for any replacement and are listed below with
the lane probes that checked them (copies of the model bench's nominal lane
of stage 14, with the candidate cell on the drawn tap, design failures 33 to
35).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A pair comparing a stage node with its own tap decides near the
       node's crossing in one direction and near the tap's in the other,
       because the tap crosses mid-supply 56 to 59 ps after its node at
       typical (90 to 94 ps at slow).
     - high
     - Rejected. A sampler compares the tap with a reference near
       mid-supply or with the neighbouring tap.
     - Not built.
   * - C2
     - Stage nodes carry the next stage and the tap inverter only, and
       routing them to two banks would add 3 to 6 fF and take the slow bin
       past 60 ps.
     - high
     - Nothing new on the stage nodes. Every candidate below reads the taps.
     - toa_bin on the extracted ring.
   * - C3
     - A sampler that decides at another point of its clock edge moves the
       TOA latency by bins, and the clock side's trims only delay.
     - high
     - The replica chain and the model's replica term must change with the
       decision point. No candidate reached the channel, so the latency is
       unchanged.
     - toa_error and its mean on the channel bench, when a cell is taken.
   * - C4
     - Lanes that draw tap mismatch and measure the aperture from the spine
       make the model count the tap's mismatch twice.
     - medium
     - Each aperture is measured from the signal that the cell decides on.
       The adjacent-tap probe measures the midpoint of the two tap crossings
       it compares.
     - Lane probes of design failure 35.
   * - C5
     - Against a stiff reference the kickback lands on the tap alone.
     - high
     - Confirmed. A StrongARM on the drawn tap pulled it 80 mV down at the
       clock edge at typical and its 30 kOhm reference node 70 mV, which
       recovered over 400 ps. Comparing two taps puts the same kick on both
       inputs.
     - Lane probe, design failure 33.
   * - C6
     - An NMOS pair compared with a mid-supply reference is weak when the tap
       is low, so rising and falling taps are decided apart.
     - high
     - Confirmed, and larger than estimated: a rising tap was still taken
       high when it crossed 151 ps after the clock at typical, and over
       240 ps after it at slow. The complementary pairs tried either fought
       the NMOS pair or decided 150 to 300 ps late.
     - Lane probes, design failure 33.
   * - C7
     - A divider decoupled to one rail sits near 0 V when the first hits
       come after the supply ramp.
     - high
     - Not built, because no reference cell was taken. The adjacent-tap
       candidate needs no reference.
     - Start-up and function on the channel bench, when a reference is
       built.
   * - C8
     - Lanes that hold a tap low from the ramp start a sense amplifier from
       a state the running ring never gives it.
     - medium
     - Open for any sense-amplifier cell that is taken. The probes of design
       failure 35 hold their nodes through the tracking stage, which follows
       the tap before the edge.
     - Lane decks of the model bench, when a cell is taken.
   * - C9
     - The count samplers decide about two bins before a sense amplifier,
       so the chains' step phases E_A and E_B move.
     - medium
     - Open. A candidate that reads the taps through a tracking stage reads
       them 2 to 3 bins later than the count samplers at every corner, which
       fits the 15-bin chain margin once E_A and E_B are derived again.
     - Decoder tests and monotonic, when a cell is taken.

6. Adjacent-tap comparator
--------------------------

The best candidate compares adjacent taps: one clocked inverter per tap
follows NOT(tap) and holds it at the bank edge, and an NMOS and a PMOS
StrongARM on each pair of held nodes set one latch. Away from the moving
edge the bit equals its tap, and at the edge it switches at the midpoint of
two tap crossings, so the stage's and tap's rising and falling terms appear
in both members of a pair and every code bin is the mean of two ring bins.
A reviewer who had only the specification, the plan and this proposal found
the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The minimum tracking devices move every decision by several ps per
       sigma. The lane probe with mismatch gives 2.6 to 2.9 ps per
       direction at typical, 4.7 to 5.1 ps at slow and 1.5 ps at fast, over
       the 2 ps at typical that the model allows (about 0.41 LSB at 2 ps and
       0.56 LSB at 3 ps).
     - high
     - None found. On the same draw at typical, tracking devices twice as
       long gave 2.8 and 2.2 ps against 2.9 and 2.6 ps, while their stage
       grew 28 ps slower, and comparator inputs twice as wide gave 3.3 ps.
     - Lane probes with mismatch and the model estimate, design failure 35.
   * - A2
     - The decision shifts from lap to lap by the bin times the held
       nodes' fall less rise slope over their sum. At ss, 1.08 V and -20 C
       the tracking stage's rise is so slow that the held nodes no longer
       cross within their ramps, and S is -16.8 ps.
     - high
     - None found. Every size that holds S near zero at typical, slow and
       fast leaves -6 to -34 ps at ss and -20 C.
     - Lane probes at the four corners, design failure 35.
   * - A3
     - 48 devices per bit against 27 add about 1,300 devices to the channel
       and stretch its runs past CI's time.
     - medium
     - Share the clock phases per bank, and write one latch from both
       comparators directly, about 36 devices per bit.
     - Channel bench time, when a cell is taken.
   * - A4
     - Codes move by half a bin plus the tracking delay, 2.5 to 3 LSB.
     - medium
     - The half bin belongs in the decoder, which is exact at every corner.
       The tracking delay needs a replica on the ring's start path.
     - Decoder tests and toa_error, when a cell is taken.
   * - A5
     - With the ring stopped, taps 30 and 0 sit low together and comparator
       30 decides by its offset, so a hit at the clock edge can read code -2.
     - low
     - The decoder takes that code with zero counts as a hit at the edge.
     - Decoder tests, when a cell is taken.
   * - A6
     - The comparators keep evaluating after the clock falls, while the held
       nodes follow the taps again.
     - low
     - End the evaluation with the bank clock.
     - Lane probe with the sample in that window, when a cell is taken.

The reviewer also worked through and found sound that the midpoint holds in
both laps, that kicks from the neighbouring comparators land on both members
of a pair alike, that the tap's gate load is unchanged, that bank B tracks
bank A, and it estimated that power rises by about 1.6 pJ per hit, which
the power row's margin does not hold. A probe of two taps toggling drew twice
the master-slave samplers' charge into the tracking stages and comparators
(81 fC against 40 fC over five tap periods at typical). With A1 and A2 open
the cell was not taken into the channel.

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

10. Only even phases at the slow corner (open)
----------------------------------------------

The channel bench at slow decoded all twelve TOA and calibration phases of its
six hits as even, and gave code differences of 124 and 126 but never 125,
with one hit 2.04 LSB off and 1.27 LSB rms (schematic). At typical four of the
twelve phases were odd. A sampler takes a rising tap later than a falling one
(10 ps at typical and 28 ps at slow in the sampler bench, schematic), and in
the bank at slow the difference comes near one 50 ps bin, so every other bin
is nearly empty. The fix, evening the sampler's rising and falling apertures
at the slow corner, is not made yet; the rows it breaks stand in
signoff/pending.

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
------------------------------------------------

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

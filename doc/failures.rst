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

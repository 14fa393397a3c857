# TALRO

TALRO is a single-channel time-to-digital converter hard macro for the pixel
readout of low-gain avalanche detectors, on IHP SG13G2 with 1.2 V sg13_lv
devices and a 160 MHz reference clock. A hit starts a gated ring oscillator of
31 NAND2 stages, so one ring period holds 62 bins of one stage delay each. The
next two rising clock edges latch the ring taps and a cycle counter into banks
A and B, one clock period apart, so every hit calibrates its own bin width
with no DLL and no trim. The hit's fall latches every other tap into bank T.
The decoder, which is product code outside the macro, turns the three stamps
into calibrated TOA and TOT.

## 1. Block diagram

```
 hit ──► receiver ──start_n──────────────────► steering ◄── clk
          │ Schmitt, start and TOT latches,        │ Schmitt, latch replica, delay D,
          │ replicas of the clock path             │ synchroniser, token, bank clock gates
          │ en            tot_clk      clk_a  clk_b│ rearm_b, b_done, valid, lclk
          ▼                  │           │      │
        ring: 31 NAND2 ──► 31 tap inverters ──► bank A (31+10) ──► toa stamp
          │ tap 0                │      └──────► bank B (31+10) ──► cal stamp
          ▼                      └── 16 taps ──► bank T (16+10) ──► tot stamp
        counter: chains A and B, 5 bits each ──► all three banks
          │ a0
          ▼
        self-test logic (rtl/talro_selftest.sv) ──► ring_run, st_count, st_pass
```

The ring is drawn (layout/ring.py, picture in doc/ring_layout.png): 31
stages, their tap inverters, the dummy and bank T load gates, in two folded
rows of unit slices with a dummy slice at each row end, 1889.7 um². Every
channel bench simulates this ring extracted (capacitance only, by the sign-off
command), with the banks, counter, receiver and steering as schematics and
their wires as estimated loads.

## 2. Results

Each figure below names its bench and view. "Extracted ring" means the drawn
ring's extraction with the other blocks as schematics; "schematic" means no
drawn block takes part, and "model" means the real-number model of section
2.6. Typical is tt, 1.2 V, 27 C; slow is ss, 1.08 V, 85 C; fast is ff, 1.32
V, -20 C. The datasheet, doc/datasheet.rst, gathers the figures of the CI
run of section 5 with the plots that doc/figures.py makes.

### 2.1 Specification rows and project rows

doc/results.md lists every row of both sign-off configurations with its
figure at each corner, the spread over the mismatch samples, its margin to
the limit (negative where it is missed) and the sign-off command's status.
`make results` writes it from the folders that a sign-off run leaves in
build/signoff, and the committed file comes from the whole CI run of section
5. The rows with a negative margin stand in signoff/pending.

The table below gives figures beside the rows, from the same CI run.

| Figure | Typical | Slow | Fast | Bench and view |
|---|---|---|---|---|
| smallest and largest bin over mean, no mismatch | 0.865, 1.122 | 0.901, 1.087 | 0.864, 1.123 | ring, extracted ring |
| TOA and TOT mean error | +0.47 LSB, +9.4 ps | -0.30 LSB, -17.4 ps | -0.19 LSB, -3.6 ps | channel, extracted ring |
| quiescent power and mean hit energy | 11.16 uW, 17.25 pJ | 8.62 uW, 10.94 pJ | 14.36 uW, 26.17 pJ | channel, extracted ring |
| codes per clock period | 200.04 | 127.11 | 289.69 | channel, extracted ring |
| synchroniser time constant | | 224 ps at -20 C, 113 ps at 85 C | | synchroniser, schematic |

The power row at typical, 0.02841 mW, lies 0.09 uW under the 0.0285 mW
that a new sampler must keep to and 1.59 uW under the specification's 0.03
mW. With the ring as a schematic without its wiring, the channel draws
0.02749 mW at typical (11.15 uW quiescent, 16.34 pJ per hit; channel bench
of an earlier run, not part of CI), over the 0.027 mW aimed for there to
leave room for the ring's wiring. The TOA latency trim of design failure 17
is set for the drawn ring, so that schematic run decodes TOA 0.84 LSB late
on average.

The function rows also judge hits 8 to 10 of the channel deck, which fall
8.21 to 8.30 ns after bank A's edge, around bank B's done, so that only the
TOT latch keeps the ring running until bank T has sampled. Their TOT errors
lie within 20, 28 and 12 ps at typical, slow and fast. They stay out of the
TOA and TOT error rows, which take the six hits. The datasheet's section 5
names those six hits and says where other hits may miss the TOA error row,
and its section 3 says how hit and clk must be driven for the TOA figures.

The stretch rows of the specification are not met: the bin at typical is
30.66 ps against 30 ps (toa_bin_stretch), and the TOA error at typical 0.590
LSB against 0.45 LSB (toa_error_stretch).

The channel's TOA errors move in whole codes: at typical four of the six
bench hits lie within 0.05 bin of each other modulo the bin, so they decode
together 0.4 LSB late or 0.6 LSB early (design failure 17). The TOT offset
K_T in talro/constants.py was set from an earlier channel run at typical
with the same six hits, so the typical TOT error is not a held-out figure.

The rows not met, toa_dnl, the three aperture_skew rows and sync_margin,
the mismatch budget below, the case at fast, 1.08 V and 85 C, and the power
aimed for on the schematic stand in signoff/pending with their design
failure notes.

### 2.2 Mismatch budget of one bin

The TOA DNL over 200 rings, about 12,400 bins, needs a per-bin mismatch sigma
near 0.12 LSB. A bin lies between two tap crossings of opposite direction,
each taken by its own sampler, so its sigma adds one stage, both tap
directions and a rising and a falling sampler aperture. The terms below are
the model bench's in the CI run of section 5 (two mismatch samples at each
corner): the stage and tap sigma from its 16 units of an even and an odd
stage cut from the extracted ring, and the aperture sigma from its 96 sampler
lanes on the drawn stage's tap edge, schematic samplers.

| Term | Typical | Slow | Fast |
|---|---|---|---|
| bin of the extracted ring | 30.66 ps | 48.85 ps | 20.55 ps |
| stage, rising and falling | 0.60, 0.63 and 0.28, 0.47 ps | 0.88, 1.12 and 0.51, 0.87 ps | 0.44, 0.38 and 0.19, 0.27 ps |
| tap, rising and falling | 1.36, 1.67 and 1.67, 1.33 ps | 2.21, 3.04 and 2.43, 2.56 ps | 0.93, 0.99 and 1.21, 0.75 ps |
| sampler aperture, rising and falling | 4.15, 3.09 and 4.22, 2.84 ps | 7.98, 5.43 and 7.59, 4.96 ps | 2.33, 1.81 and 2.57, 1.83 ps |
| ring's part of one bin | 0.071 to 0.073 LSB | 0.074 to 0.080 LSB | 0.069 to 0.070 LSB |
| two samplers of one bin | 0.166 to 0.169 LSB | 0.186 to 0.198 LSB | 0.143 to 0.153 LSB |
| total sigma per bin | 0.180 to 0.184 LSB | 0.200 to 0.213 LSB | 0.159 to 0.169 LSB |
| budget | 0.12 LSB | 0.12 LSB | 0.12 LSB |

Two systematic terms add to every bin beside the sigma: S, the rising less
falling crossing at the sampler's decision (8.80, -4.43 and 8.58 ps, split in
section 2.6), which adds to one bin and takes from the next, and the
extracted ring's alternation of short and long bins (0.865 to 1.122 of the
mean at typical, design failure 19). The samplers hold most of the sigma and
most of S; design failures 20, 23 and 30 to 35 give the samplers and trims
tried.

### 2.3 Design review runs

- Synchroniser time constant by bisection (design review, case 9): the
  synchroniser bench bisects the hit time onto the synchroniser's balance
  point and gives 224 ps at slow and -20 C, so delay D (547 ps) is 3230 ps
  short of 15 time constants and the token gate's set-up. The sync_margin row
  stands unmet (design failure 15).
- Supply sweep for the worst calibration fraction (design review, case 3):
  `make vdd-sweep` runs the channel at typical at 1.2000, 1.2008, 1.2016 and
  1.2024 V, where the codes per clock period are 200.04, 200.36, 200.60 and
  200.84 (channel bench, extracted ring). The TOA error is 0.590, 0.529,
  0.477 and 0.296 LSB and the TOT error 16.6, 21.6, 35.7 and 24.7 ps, with no
  wrong hit. The fraction nearest one half, 0.60 at 1.2016 V, gives 0.477 LSB
  and 35.7 ps, so the calibration's rounding is not the worst case at
  typical.
- A hit straight after a self-test (first review, case 1): the self-test
  bench ends test mode and sends a hit 2 ns later, decoded as the
  selftest_then_hit row; no wrong hit at any corner.
- Replicas of the ring stage and tap inverter: tests/test_replicas.py fails
  when a device line of the copies in circuits/receiver.spice and
  circuits/steering.spice differs from the ring's.

### 2.4 Crossings

`make crossings` runs each block's shortest bench once at ss, 1.08 V, -20 C
and at ff, 1.08 V, 85 C: the sampler, bank clock, sampler hold and ring
benches, and the channel for the receiver and the steering (extracted ring,
others schematic). The design uses no resistor or capacitor of the kit, so
the passive crossing has nothing to move. The channel's rows come from its
run at both crossings on the present receiver, with the late-falling hits
8 to 10 among the hits judged, and the other rows from an earlier make
crossings run, whose blocks have not changed since.

| Figure | ss, 1.08 V, -20 C | ff, 1.08 V, 85 C |
|---|---|---|
| TOA bin | 49.02 ps | 30.74 ps |
| TOA error | 0.557 LSB | 0.794 LSB, missed |
| TOT error | 32.4 ps | 29.5 ps |
| hits wrong, long hit wrong | 0, 0 | 0, 0 |
| start-up | 21.92 ns | 21.21 ns |
| power | 0.01951 mW | 0.02641 mW |
| sampler aperture rising less falling, sampler bench on a kit data edge (not the drawn tap of the aperture_skew rows) | 12.5 ps | -3.45 ps |
| held samplers from mid-supply | 1.3 nW | 932.5 nW |
| bank sampling errors | 0 | 0 |

At ff, 1.08 V and 85 C two hits decode 1.54 and 0.95 LSB late because their
calibration stamps counted one code less per period than the other hits; this
case stands in signoff/pending (design failure 17). The held samplers' 932.5
nW there is leakage, 7% under the project's 1000 nW row.

### 2.5 Self-test logic through OpenROAD

The self-test logic goes through the stock OpenROAD flow on sg13g2_stdcell
(flow/config.mk, flow/talro_selftest.sdc), with clk at 6.25 ns and a0 at 2.0
ns. The flow repairs at the Liberty corners slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) with a 5% derate, and flow/run.sh then times the routed and
extracted design one corner at a time. The st_count capture and the reset
release into the a0 domain are asynchronous crossings, held to one clk period
with no hold check. The table gives the figures of `signoff sim
signoff/talro.toml flow --corner typical`, which runs flow/run.sh.

| Row or figure | Limit | Slow | Fast | Judged |
|---|---|---|---|---|
| routing markers and antenna nets, flow_violations | 0 | | | 0 |
| worst setup slack, flow_setup | at least 0 ns | 0.4832 ns | 1.2629 ns | 0.4832 ns |
| worst hold slack, flow_hold | at least 0 ns | 0.2473 ns | 0.0754 ns | 0.0754 ns |

The logic maps to 97 cells, 20 of them flip-flops, at 36% utilization. The
worst setup path is the a0 counter's increment at the slow corner, and the
worst hold path is at the fast corner. The flow's KLayout deck (`make drc` of
the flow, not part of the row) finds only the density rules of the fill
layers over the small die, with or without the flow's metal fill.

### 2.6 Real-number model

rtl/talro_model.sv models the channel's timing in SystemVerilog reals: each
ring transition at the sum of the stage delays before it (rising or falling,
even or odd stage, each with its own mismatch draw), each tap crossing after
its tap delay, each sampler reading its tap at the bank's clock plus its own
aperture offset for the direction of the crossing, and each count bit at its
chain's step plus its ripple delay. It gives the three stamps of the
transistors, which the product decoder decodes.

The model bench (talro/model_bench.py, a command bench of the sign-off
command) takes the parameters at each corner and mismatch sample from block
runs in benches/model/, side by side, one thread and one folder each: nominal
lanes of an even, an odd and the wrap stage cut from the extracted ring,
without mismatch, each between its neighbours and with its real tap loads,
whose sampler thresholds are bisected to 0.094 ps and which give the means
and S; 16 units of an even and an odd stage with mismatch; 96 sampler lanes
with mismatch in four runs of their own seeds, bisected to 1 ps, which give
the aperture sigma; and the counter on a ring-like tap. The model, built by
`make model` under Verilator, then sweeps the hit delay over 12.5 ns in 65536
steps for 200 seeded rings, and the bench runs the ring bench deck once more
for the agreement and bin-class rows. The table gives the figures of the CI
run of section 5, both mismatch samples at each corner where they differ.

| Figure | Typical | Slow | Fast | Bench and view |
|---|---|---|---|---|
| TOA DNL, toa_dnl (at most 0.5 LSB) | 1.000, 1.060 LSB | 0.879, 0.881 LSB | 0.992, 1.143 LSB | model |
| DNL without mismatch | 0.315 LSB | 0.122 LSB | 0.450 LSB | model, nominal lanes |
| code reversals, monotonic | 0 | 0 | 0 | model |
| worst bin class, bin_classes (at most 3%) | 0.860%, 1.000% | 0.656%, 1.102% | 1.339%, 1.057% | model against its own ring |
| model bin against the ring, model_agreement | 0.241%, 0.255% | 0.370%, 0.382% | 0.074%, 0.089% | model, extracted ring |
| model mean bin | 30.58 ps | 48.66, 48.67 ps | 20.53 ps | model |
| code step of the sweep, q | 0.0062 LSB | 0.0039 LSB | 0.0093 LSB | model |
| S, aperture_skew rows | 8.80 ps (limit ±0.75) | -4.43 ps (limit ±1.2) | 8.58 ps (limit ±0.5) | model, nominal lanes |
| stage term of S | 0.65 ps | 1.04 ps | 0.46 ps | model, nominal lanes |
| tap inverter term of S | 1.71 ps | 1.06 ps | 1.16 ps | model, nominal lanes |
| sampler aperture term of S | 6.44 ps | -6.53 ps | 6.96 ps | model, nominal lanes |
| S of the wrap stage | 8.92 ps | -4.13 ps | 8.47 ps | model, nominal lanes |

S is the rising less falling crossing at the sampler's decision, positive
when a rising tap is taken later. The DNL is over the limit at every corner:
S sets 0.12 to 0.45 LSB of it without mismatch, and the sampler aperture
sigma of section 2.2 adds the rest. The three aperture_skew rows take their
limits from the share of the DNL that S may hold at each corner. The rows
stand in signoff/pending (design failures 20, 23 and 28 to 35). make
model-corners writes the model's parameters without mismatch to
benches/logic/corners.txt, which the logic bench reads.

### 2.7 Self-test logic

The logic bench (benches/logic/talro_selftest_tb.sv, run by python3 -m
talro.logic bench under Icarus) drives rtl/talro_selftest.sv with the model's
ring at each corner of benches/logic/corners.txt. It checks that ring_run
lasts exactly 8 clock periods, that the count equals the model's a0 edges in
that time, the flag for windows below, around and above the count and at
both edges, and that test_mode dropped in a run leaves clean outputs and a
clean next run. The reset test (benches/logic/talro_selftest_reset_tb.sv)
fails on any X or Z output in reset and after its release.

| Row | Limit | Figure | Bench |
|---|---|---|---|
| logic_bench | 0 failures | 0 | logic bench, model ring |
| logic_reset | 0 unknown outputs | 0 | reset test |

## 3. Sign-off

The project needs the sign-off command `signoff`, installed on the machine
and run by CI on every configuration in signoff/: signoff/talro.toml for the
channel and signoff/ring.toml for the drawn ring. It judges the benches
against the specification's limits in signoff/talro.limits.toml and
signoff/ring.limits.toml, which are copies of locked files. Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in signoff/pending, which CI prints.

The planted faults are patches that the sign-off command applies to a copy.
They are listed in the table below.

| Fault | Slip | Caught by |
|---|---|---|
| tests/faults/sampler_keeper_width.patch | one keeper of the sampler's slave ten times too wide | bank_sampling |
| tests/faults/counter_bit_length.patch | every count bit's output pull-up 2 um long, so the bits reach the banks about 0.7 ns late | monotonic, through the model |
| tests/faults/selftest_window_edge.patch | the self-test window's lower compare off by one | logic_bench |
| tests/faults/stop_lane_on_metal2.patch | the stop wire from tap 29's load gate left on Metal2, along the tap wires of taps 29 and 30 | tap_spread (signoff/ring.toml) |

The specification's model fault would move toa_dnl or model_agreement. The
DNL row is unmet on the clean design, so a fault cannot turn it from met to
missed. The model's stage comes from the same drawn ring as the transistor
ring that it is compared with, so a slip in a circuit moves both sides of the
agreement row alike. The model's fault therefore moves its code reversals,
and a model test moves its DNL with a 6 ps rising less falling aperture.

## 4. Commands

    make test            # unit tests, as CI runs them before sign-off
    make demo            # one hit through the channel at typical, with its decode
    make layout          # draw the ring into build/layout/ring.gds
    make model           # build the model's sweep under Verilator
    make channel         # channel bench at typical, with each hit's decode
    make vdd-sweep       # channel at typical over four supplies 0.8 mV apart
    make crossings       # shortest benches at the two crossings
    make sampler-array   # sampler aperture spread at the three corners
    make flow            # self-test logic through OpenROAD, in build/flow
    make logic-bench     # self-test logic with the model ring, Icarus
    make logic-reset     # reset test of the self-test logic, Icarus
    make model-corners   # model parameters at three corners into the logic bench
    make figures         # benches for the datasheet's plots, then the plots
    make results RUN=... # doc/results.md from the folders of a sign-off run
    make signoff         # every sign-off configuration, as CI runs it

The tests use the Verilator co-simulation library that `make cosim` builds
and the model that `make model` builds, and the channel benches the drawn
ring, so `make layout` comes before any bench. CI runs .ci/run, which
installs what it uses, builds all three, runs `make test` and then `signoff
run` on each configuration. make figures needs matplotlib, which .ci/run does
not install because CI makes no plot.

### 4.1 Run times

The channel bench prints nothing until it ends, so `make demo` is the short
first run. It draws the ring and sends the channel bench's first hit alone
through the same circuits, extracted ring included, and decodes it with the
product decoder. The run stops five clock periods after the hit, and its row
is the same as the first row of `make channel`.

The table gives the time of each command from one run on this machine, with
other simulations sharing its 8 cores, before the model bench took its
present block runs. The model-corners line is an estimate from the model
bench's runs in an earlier CI run, 5.8 to 6.8 min each; the model bench now
takes 15.5 to 16.9 min of CPU per run (section 5), and make model-corners was
not timed again. The make channel line is the channel bench at typical in
the CI run of section 5, with its three late-falling hits, and was not timed
alone.

| Command | CPU time | Wall time |
|---|---|---|
| make test on a fresh clone, co-simulation library and model built | 37 s | 37 s |
| make demo, ring drawing included | 7.6 min | 7.6 min |
| make channel | 35.1 min | 44 min, under the CI run's load |
| make flow | 1.0 min | 0.9 min |
| make model-corners, three model bench runs at once | about 19 min | about 7 min |

The whole CI run is timed in section 5.

## 5. Time

A whole `.ci/run` on a clean clone of commit a6996ad, with an empty HOME on 8
cores, took 64.7 min of wall time and 436.3 min of CPU (user time of `time
.ci/run`; 1.6 min of system time), and ended with SIGNOFF PASS for the ring
and SIGNOFF OPEN for the channel, every open item listed in signoff/pending.
The ring's configuration, with the build and the unit tests before it, took
the first 4 min, the channel's benches 47.7 min (2861 s) and its planted
faults 13.3 min (799 s), one after the other. The channel deck's three
late-falling hits added about 6 min of CPU to each channel run, while the
model and self-test benches took 8 to 14% less CPU than in the CI run of
ea03fb7 with the same decks (71.0 min of wall time, 451.6 min of CPU). On
fewer cores the wall time grows toward the CPU time over the cores: about
110 min on 4 cores, near CI's limit of 120 min, and about 220 min on 2
(estimates from the CPU time, not run).

The table gives each bench's CPU time per run in the CI run of a6996ad. For
the ngspice runs of the sign-off command it is each process's CPU time, read
every 5 s while the run went on (so up to 5 s short); the model bench prints
the CPU time of its own block runs and sweeps; the flow's is its wall time.
The sign-off command runs 8 benches at once and the model bench 4 block runs
of its own, so the wall time of a run under load exceeds its CPU time: the
channel runs took 43 to 45 min of wall time for 34 to 36 min of CPU.

| Bench | Typical | Slow | Fast | Runs in CI | Total |
|---|---|---|---|---|---|
| channel | 35.1 min | 34.2 min | 36.4 min | 3 | 105.7 min |
| selftest | 15.4 min | 13.1 min | 20.0 min | 3 | 48.5 min |
| model, two mismatch samples | 16.3 and 16.4 min | 16.9 and 16.9 min | 15.5 and 15.5 min | 6 | 97.5 min |
| model under the counter fault | 15.2 and 15.4 min | 15.0 and 14.9 min | 15.2 and 15.6 min | 6 | 91.3 min |
| ring, no mismatch | 2.2 min | 2.8 min | 1.9 min | 3 | 6.9 min |
| ring, mismatch at slow, -20 C and 85 C | | 2.5 to 3.3 min | | 20 | 58.0 min |
| ring in signoff/ring.toml | 2.2 min | 2.6 min | 1.6 min | 3 | 6.4 min |
| ring_array, mismatch | 2.0 and 1.7 min | | | 2 | 3.7 min |
| sync, -20 C and 85 C | | 2.4 and 2.5 min | | 2 | 4.9 min |
| bank_clock, and under the sampler keeper fault | 1.0 and 1.1 min | 1.1 and 1.0 min | 0.9 and 1.2 min | 6 | 6.3 min |
| bank_hold | 0.2 min | 0.2 min | 0.1 min | 3 | 0.5 min |
| flow, logic_bench, logic_reset | 1.6 min, under 0.1 min, under 0.1 min | | | 3 | 1.6 min |

The model bench takes 43% of the CPU time, half of it in the rows and half
in the counter fault, which reruns it at three corners with two samples
each; inside it the four sampler runs take about 44%, the three nominal lane
runs 22% and the ring deck 14% (typical, first sample). The channel takes
24%. The sampler keeper fault reruns the bank clock bench at three corners,
and the logic fault the logic bench. The ring's stop lane fault took 6 s in
signoff/ring.toml. The sampler array bench runs outside CI
(`make sampler-array`): 7.5 to 8.6, 12.2 to 13.5 and 5.4 to 6.5 min per run
at typical, slow and fast, two runs each, all six at once, in an earlier
run. Outside CI, the crossings take about 40 min of CPU each, most of
it the channel, and the supply sweep four channel runs.

## 6. Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE file per block, and the channel top |
| layout/ | the ring's layout script |
| rtl/ | the self-test logic and the channel's real-number model |
| flow/ | OpenROAD flow configuration, constraints and script of the self-test logic |
| benches/ | ngspice decks, the pixel-side load, the co-simulation wrapper, the model's block runs and sweep (model/) and the logic benches (logic/) |
| talro/ | decoder, bench stimulus, the benches' figures, the model bench, the logic benches' command and the ring capacitance command, and the results table's script |
| tests/ | unit tests, test inputs (cases) and planted faults |
| signoff/ | sign-off configurations, locked limits and the pending list |
| doc/ | datasheet and its plots with their script, the results table that talro/results.py makes, design review, design failures |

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

| Row or figure | Limit | Typical | Slow | Fast | Bench and view |
|---|---|---|---|---|---|
| TOA bin, toa_bin | at most 60 ps | 30.66 ps | 48.85 ps | 20.55 ps | ring, extracted ring |
| smallest and largest bin over mean, no mismatch | | 0.865, 1.122 | 0.901, 1.087 | 0.864, 1.123 | ring, extracted ring |
| ring_bins_low over 10 mismatch samples | at least 0.5 at slow | | 0.730 to 0.860 at -20 C, 0.729 to 0.845 at 85 C | | ring, extracted ring |
| ring_bins_high over 10 mismatch samples | at most 1.5 at slow | | 1.217 to 1.294 at -20 C, 1.192 to 1.270 at 85 C | | ring, extracted ring |
| TOA error, toa_error | at most 0.6 LSB | 0.590 LSB (mean +0.47) | 0.590 LSB (mean -0.30) | 0.383 LSB (mean -0.19) | channel, extracted ring |
| TOT error, tot_error | at most 100 ps | 16.6 ps (mean +9.4) | 55.8 ps (mean -17.4) | 17.3 ps (mean -10.8) | channel, extracted ring |
| hits wrong, function and function_typical | 0 | 0 | 0 | 0 | channel, extracted ring |
| hit still high at re-arm, long_hit | 0 (project) | 0 | 0 | 0 | channel, extracted ring |
| start-up, startup | at most 40 ns | 21.18 ns | 21.98 ns | 20.75 ns | channel, extracted ring |
| power, power | at most 0.03 mW at typical | 0.02837 mW | 0.01954 mW | 0.04048 mW | channel, extracted ring |
| quiescent power and mean hit energy | | 11.15 uW, 17.22 pJ | 8.62 uW, 10.93 pJ | 14.36 uW, 26.13 pJ | channel, extracted ring |
| codes per clock period | | 200.03 | 127.11 | 289.66 | channel, extracted ring |
| self-test count error, selftest_count | at most 1 count | 0.06 (count 13) | 0.80 (count 9) | 0.62 (count 20) | selftest, extracted ring |
| self-test flag errors, selftest_flag | 0 | 0 | 0 | 0 | selftest, extracted ring |
| hit 2 ns after test mode, selftest_then_hit | 0 (project) | 0 | 0 | 0 | selftest, extracted ring |
| node and tap wiring spread, node_spread and tap_spread | at most 6% (project) | 3.67%, 3.75% | | | ring capacitance command, extracted ring |
| ring stage and tap bin sigma, ring_sigma | at most 0.07 LSB (project) | 0.061 to 0.063 LSB | 0.065 to 0.068 LSB | 0.059 LSB | stage and tap array, schematic |
| sampler aperture rising less falling, aperture_skew | -2 to 2 ps (project) | -0.14 ps | 4.88 ps | -2.68 ps | sampler, schematic |
| sampler clock to output | | 202 ps | 340 ps | 134 ps | sampler, schematic |
| held samplers from mid-supply, sampler_hold | at most 1000 nW (project) | 34.0 nW | 25.9 nW | 60.5 nW | sampler hold, schematic |
| bank sampling errors, bank_sampling | 0 (project) | 0 | 0 | 0 | bank clock, schematic |
| synchroniser margin, sync_margin | at least 0 at slow (project) | | -3230 ps at -20 C, -1488 ps at 85 C | | synchroniser, schematic |
| synchroniser time constant | | 52.5 ps at -20 C, 41.3 ps at 85 C | 224 ps at -20 C, 113 ps at 85 C | 25.9 ps at -20 C, 21.9 ps at 85 C | synchroniser, schematic |

With the ring as a schematic without its wiring, the channel draws 0.02749
mW at typical (11.15 uW quiescent, 16.34 pJ per hit), over the 0.027 mW aimed
for there to leave room for the ring's wiring; the extracted ring adds 0.88
pJ per hit (channel bench at typical, schematic and extracted ring). The TOA
latency trim of design failure 17 is set for the drawn ring, so that
schematic run decodes TOA 0.84 LSB late on average.

The stretch rows of the specification are not met: the bin at typical is
30.66 ps against 30 ps (toa_bin_stretch), and the TOA error at typical 0.590
LSB against 0.45 LSB (toa_error_stretch).

The rows of the extracted ring come from `signoff run signoff/ring.toml`
(SIGNOFF PASS: DRC clean, 318 devices and 65 ports matched by LVS, 313.7 fF of
wiring) and from `signoff sim signoff/talro.toml BENCH --corner CORNER` on the
committed circuits, the ring's mismatch rows with `--corner slow --at
temp=-20` or `--at temp=85` and `--samples 10`. The CI run of section 5 gave
the same figures for every row that it judges. The channel's TOA errors move
in whole codes: at typical four of the six bench hits lie within 0.05 bin of
each other modulo the bin, so they decode together 0.4 LSB late or 0.6 LSB
early (design failure 17). The TOT offset K_T in talro/constants.py was set
from an earlier channel run at typical with the same six hits, so the typical
TOT error is not a held-out figure.

The rows not met, aperture_skew and sync_margin, the mismatch budget below,
the case at fast, 1.08 V and 85 C, and the power aimed for on the schematic
stand in signoff/pending with their design failure notes.

### 2.2 Mismatch budget of one bin

The TOA DNL over 200 rings, about 12,400 bins, needs a per-bin mismatch sigma
near 0.12 LSB. A bin lies between two tap crossings of opposite direction,
each taken by its own sampler, so the sampler term is the root sum of squares
of the rising and falling aperture sigma. Each term comes from a block run
with many mismatch-drawn instances in one deck: the stage and tap array bench
(32 ring units, two draws) and the sampler array bench (32 samplers on one
ramp, two draws, `make sampler-array`), both schematic. The sampler rows of
the total take the mean of the two draws. The bins are those of the extracted
ring.

| Term | Typical | Slow | Fast |
|---|---|---|---|
| bin of the extracted ring | 30.66 ps | 48.85 ps | 20.55 ps |
| stage and tap crossings | 0.061 to 0.063 LSB | 0.065 to 0.068 LSB | 0.059 LSB |
| sampler aperture sigma, rising tap | 4.17 to 5.06 ps | 6.98 to 7.86 ps | 2.45 to 2.82 ps |
| sampler aperture sigma, falling tap | 2.84 to 3.00 ps | 5.37 to 5.47 ps | 1.70 to 1.79 ps |
| two samplers of one bin | 0.178 LSB | 0.188 LSB | 0.154 LSB |
| total sigma per bin | 0.189 LSB | 0.199 LSB | 0.165 LSB |
| budget | 0.12 LSB | 0.12 LSB | 0.12 LSB |

Two systematic terms add to every bin beside the sigma: the sampler's rising
less falling aperture (-0.14, 4.88 and -2.68 ps, that is 0.005, 0.10 and 0.13
LSB) and the extracted ring's alternation of short and long bins (0.865 to
1.122 of the mean at typical, design failure 19). The samplers hold most of the
sigma; design failure 20 gives the three samplers tried.

### 2.3 Design review runs

- Synchroniser time constant by bisection (design review, case 9): the
  synchroniser bench bisects the hit time onto the synchroniser's balance
  point and gives 224 ps at slow and -20 C, so delay D (547 ps) is 3230 ps
  short of 15 time constants and the token gate's set-up. The sync_margin row
  stands unmet (design failure 15).
- Supply sweep for the worst calibration fraction (design review, case 3):
  `make vdd-sweep` runs the channel at typical at 1.2000, 1.2008, 1.2016 and
  1.2024 V, where the codes per clock period are 200.03, 200.36, 200.61 and
  200.85 (channel bench, extracted ring). The TOA error is 0.590, 0.529,
  0.477 and 0.296 LSB and the TOT error 16.6, 21.6, 35.7 and 24.7 ps, with no
  wrong hit. The fraction nearest one half, 0.61 at 1.2016 V, gives 0.477 LSB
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
the passive crossing has nothing to move.

| Figure | ss, 1.08 V, -20 C | ff, 1.08 V, 85 C |
|---|---|---|
| TOA bin | 49.02 ps | 30.74 ps |
| TOA error | 0.557 LSB | 0.794 LSB, missed |
| TOT error | 40.3 ps | 29.5 ps |
| hits wrong, long hit wrong | 0, 0 | 0, 0 |
| start-up | 21.92 ns | 21.21 ns |
| power | 0.01948 mW | 0.02636 mW |
| sampler aperture rising less falling | 12.5 ps, missed | -3.45 ps, missed |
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
command) takes the parameters at each corner and mismatch sample from three
block runs in benches/model/: 16 units of an even and an odd stage cut from
the extracted ring, each between two neighbours and with its real tap load;
24 samplers on the drawn stage's tap edge, 12 rising and 12 falling, whose
thresholds are bisected together; and the counter on a ring-like tap. The
model, built by `make model` under Verilator, then sweeps the hit delay over
12.5 ns in 16384 steps for 200 seeded rings, and the bench runs the ring
bench deck once more for the agreement row. The table gives the figures of
the CI run of section 5, the worse of the two mismatch samples at each corner.

| Row or figure | Limit | Typical | Slow | Fast | Bench and view |
|---|---|---|---|---|---|
| TOA DNL, toa_dnl | at most 0.5 LSB | 1.053 LSB, missed | 0.983 LSB, missed | 1.072 LSB, missed | model |
| code reversals, monotonic | 0 | 0 | 0 | 0 | model |
| model bin against the ring, model_agreement | at most 5% | 3.79% | 4.31% | 3.05% | model, extracted ring |
| model mean bin | | 31.58 to 31.72 ps | 50.53 to 50.80 ps | 21.03 to 21.10 ps | model |
| ring run's mean bin | | 30.56 to 30.68 ps | 48.70 to 48.90 ps | 20.48 to 20.56 ps | ring deck, extracted ring |
| sampler aperture sigma, rising and falling | | 3.13 to 5.28, 2.23 to 2.25 ps | 5.94 to 9.67, 3.77 to 3.83 ps | 1.63 to 2.81, 1.47 ps | model bench's sampler run, schematic |
| sampler aperture, rising less falling | | -7.3 and -5.5 ps | -5.5 and -2.9 ps | -7.5 and -6.3 ps | model bench's sampler run, schematic |

The DNL is over the limit at every corner (design failure 23). Without
mismatch the model gives 0.33 LSB at typical, from the sampler's rising less
falling aperture on the drawn tap's edge (-7.5 ps at typical), and the
aperture sigma of 2 to 5 ps adds the rest. The row stands in signoff/pending.
The model's mean bin runs 2% to 4% over the extracted ring's, so the
agreement row holds with a margin of about 1% of the bin. make model-corners
writes the model's parameters without mismatch to benches/logic/corners.txt,
which the logic bench reads.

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
other simulations sharing its 8 cores. The model-corners line is an estimate
from the model bench's runs in CI, 5.8 to 6.8 min each.

| Command | CPU time | Wall time |
|---|---|---|
| make test on a fresh clone, co-simulation library and model built | 37 s | 37 s |
| make demo, ring drawing included | 7.6 min | 7.6 min |
| make channel | 29.2 min | 29.2 min |
| make flow | 1.0 min | 0.9 min |
| make model-corners, three model bench runs at once | about 19 min | about 7 min |

The whole CI run is timed in section 5.

## 5. Time

A whole `.ci/run` on a clean clone of commit 7a20546, with an empty HOME on 8
cores, took 67.7 min of wall time and 305.7 min of CPU (user time of `time
.ci/run`; 1.0 min of system time), and ended with SIGNOFF PASS for the ring
and SIGNOFF OPEN for the channel, every open item listed in signoff/pending.
The channel's benches took 41 min (2489 s) and its planted faults 23
min (1380 s), one after the other. On fewer cores the wall time grows toward the CPU
time over the cores: about 85 min on 4 cores, and about 155 min on 2, over
CI's 120 min (estimates from the CPU time, not run).

The table gives each bench's time per run in that CI run, from the first to
the last file of each run's folder. Each ngspice run takes one thread, and
the sign-off command ran at most 8 at once, so the wall time of a run stands
for its CPU time.

| Bench | Typical | Slow | Fast | Runs in CI | Total |
|---|---|---|---|---|---|
| channel | 26.9 min | 26.2 min | 28.4 min | 3 | 81.5 min |
| selftest | 15.6 min | 13.6 min | 21.5 min | 3 | 50.7 min |
| model, two mismatch samples | 6.5 min each | 6.7 and 6.8 min | 6.2 and 6.6 min | 6 | 39.3 min |
| ring, no mismatch | 2.0 min | 2.5 min | 1.6 min | 3 | 6.1 min |
| ring, mismatch at slow, -20 C and 85 C | | 2.5 to 3.2 min | | 20 | 56.6 min |
| ring in signoff/ring.toml | 1.9 min | 2.4 min | 1.6 min | 3 | 5.9 min |
| ring_array, mismatch | 1.9 and 2.0 min | | | 2 | 3.9 min |
| sync, -20 C and 85 C | | 2.5 and 2.5 min | | 2 | 5.0 min |
| tspc | 1.1 min | 1.0 min | 1.1 min | 3 | 3.2 min |
| bank_clock | 1.0 min | 1.1 min | 1.3 min | 3 | 3.4 min |
| bank_hold | 0.2 min | 0.2 min | 0.2 min | 3 | 0.6 min |
| flow, logic_bench, logic_reset | 0.9 min, under 0.1 min, under 0.1 min | | | 3 | 0.9 min |

The planted faults took 1380 s together: the model fault reruns the model
bench at three corners with two samples each, the sampler keeper fault the
bank clock bench at three corners, and the logic fault the logic bench. The
ring's stop lane fault took 4 s in signoff/ring.toml. The sampler array bench runs outside CI (`make sampler-array`): 7.5
to 8.6, 12.2 to 13.5 and 5.4 to 6.5 min per run at typical, slow and fast, two
runs each, all six at once. Outside CI, the crossings take about 33 min of
CPU each, most of it the channel, and the supply sweep four channel runs.

## 6. Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE file per block, and the channel top |
| layout/ | the ring's layout script |
| rtl/ | the self-test logic and the channel's real-number model |
| flow/ | OpenROAD flow configuration, constraints and script of the self-test logic |
| benches/ | ngspice decks, the pixel-side load, the co-simulation wrapper, the model's block runs and sweep (model/) and the logic benches (logic/) |
| talro/ | decoder, bench stimulus, the benches' figures, the model bench, the logic benches' command and the ring capacitance command |
| tests/ | unit tests, test inputs (cases) and planted faults |
| signoff/ | sign-off configurations, locked limits and the pending list |
| doc/ | datasheet and its plots with their script, design review, design failures |

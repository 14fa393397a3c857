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

## 2. Results

The table below holds the figures measured so far. Every figure comes from the
schematic with estimated wire loads, from the run named beside it. No block is
drawn yet, so no figure is extracted, and the model is not built yet.

| Row or figure | Limit | Typical | Slow | Fast | Run |
|---|---|---|---|---|---|
| TOA bin, ring.bin_ps | at most 60 ps | 31.50 ps | 49.26 ps | 21.53 ps | ring bench, schematic |
| smallest and largest bin over mean, no mismatch | | 0.945, 1.055 | 0.974, 1.026 | 0.920, 1.080 | ring bench, schematic |
| the same over 10 mismatch samples at -20 C and 85 C, ring_bins_low and ring_bins_high | 0.5 to 1.5 at slow | | 0.395, 1.651 | | ring bench, schematic |
| TOA error, channel.toa_rms_lsb | at most 0.6 LSB | 0.378 LSB (mean -0.010) | 1.269 LSB (mean +0.536) | 0.317 LSB (mean -0.075) | channel bench, schematic |
| TOT error, channel.tot_rms_ps | at most 100 ps | 29.4 ps (mean +0.1) | 34.3 ps (mean -14.7) | 13.2 ps (mean -10.5) | channel bench, schematic |
| hits wrong, channel.bad_hits | 0 | 0 | 1 (TOA +2.04 LSB) | 0 | channel bench, schematic |
| start-up, channel.armed_ns | at most 40 ns | 21.07 ns | 21.80 ns | 20.67 ns | channel bench, schematic |
| power, channel.power_mw | at most 0.03 mW at typical | 0.03024 mW | 0.02156 mW | 0.04204 mW | channel bench, schematic |
| quiescent power and mean hit energy | | 16.48 uW, 13.76 pJ | 12.98 uW, 8.58 pJ | 20.98 uW, 21.07 pJ | channel bench, schematic |
| self-test count error, selftest.count_error | at most 1 count | 0.20 (count 13) | 0.83 (count 9) | 0.19 (count 19) | selftest bench, schematic |
| self-test flag errors, selftest.flag_errors | 0 | 0 | 0 | 0 | selftest bench, schematic |
| hit still high at re-arm, long_hit.wrong_hits | 0 (project's row) | 0 | 1 (hit 2, TOA +2.04 LSB) | 0 | long-hit bench, schematic |
| sampler aperture, rising less falling | | 10.3 ps | 28.1 ps | 0.25 ps | sampler bench, schematic |
| sampler clock to output | | 214 ps | 352 ps | 135 ps | sampler bench, schematic |
| held samplers from mid-supply, bank_hold.hold_channel_nw | at most 1000 nW (project's row) | 29 nW | 23 nW | 64 nW | sampler hold bench, schematic |
| bank sampling errors, bank_clock.bank_wrong_bits | 0 (project's row) | 0 | 0 | 0 | bank clock bench, schematic |

Each typical figure comes from `signoff sim signoff/talro.toml BENCH --corner
typical` on the committed circuits; the slow and fast figures from the same
command with `--corner slow` or `--corner fast`, and for the ring with
`--samples 0` (no mismatch); the ring's mismatch figures from `--corner slow`
with the rows' own samples and temperatures. The TOT offset K_T in talro/constants.py was set
from an earlier channel run at typical with the same six hits, so the typical
TOT error is not a held-out figure. The slow corner's TOA misses come from the
samplers: at slow every TOA and calibration phase decoded even. The sampler
bench gives a rising tap 28 ps more aperture than a falling one at slow, and
the even phases point to a difference near one 50 ps bin in the bank, which
leaves every other bin nearly empty.

The channel decodes a bin of 31.89 ps at typical, where the ring bench gives
31.50 ps. The channel bench runs with a 20 ps largest time step and the ring
bench with 4 ps. Copies of the ring bench with 10 ps and 20 ps largest steps
gave 31.95 and 31.93 ps at typical, and one with 2 ps gave 31.41 ps (schematic;
`signoff sim` at typical on copies of benches/ring.sp with only the .tran line
changed), so the step size accounts for the difference. The TOA
and TOT are ratios to the bin that the same hit measures, so the difference
does not enter their errors.

The ring's mismatch figures and the self-test's slow and fast figures come
from the earlier versions of their benches (ring started 4 ns after a supply
ramp; self-test window swept over 19 fixed values), in the sign-off run of
commit 6b04343. The present versions were run at typical, and the ring also at
slow without mismatch, with the same figures; they were not run again at the
other corners or with mismatch.

The specification's rows that are not met, and the parts not built yet, are
listed in signoff/pending, which CI prints.

## 3. Sign-off

The project needs the sign-off command `signoff`, installed on the machine
and run by CI on every configuration in signoff/. It judges the benches
against the specification's limits in signoff/talro.limits.toml, which is a
copy of the locked file. Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending.

## 4. Commands

The channel bench at the typical corner, printing each hit's true and decoded
TOA and TOT:

    make channel

The tests, which CI runs through .ci/run before `signoff run`:

    make test

## 5. Bench CPU time

Each bench's CPU time for one run at the typical corner is listed below. The
minutes setting of each bench in signoff/talro.toml allows for the slow corner.

| Bench | Simulated | CPU time at typical | Minutes set |
|---|---|---|---|
| ring | from the operating point, 1 ns and 11.2 ns of running ring, 4 ps steps | 4.3 min | 30 |
| channel | ramp, 40 clock periods, six hits | 42 min alone, 57 min with seven other runs | 240 |
| selftest | ramp, self-test and 5 window cases around the reported count | 38 min of wall time with up to four other runs | 240 |
| long_hit | ramp, 22 clock periods, three hits | 28 min with seven other runs | 120 |
| tspc | one sampler, aperture search | 1.4 min | 5 |
| bank_clock | edge and TOT banks with their clock buffers | 1.4 min | 5 |
| bank_hold | two samplers held from mid-supply | 0.4 min | 2 |

At slow and at fast, each with seven other runs on the machine, the channel
took 47 and 70 min, the self-test bench (with its earlier 19-step window sweep,
274 ns) 60 and 83 min and the long-hit bench 25 and 39 min of CPU time. The
self-test bench now simulates 162 ns; its slow and fast times have not been
measured again. The ring's mismatch rows add 20 ring runs at slow, and the
planted fault reruns the ring at each corner.

## 6. Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE file per block, and the channel top |
| rtl/ | the self-test logic |
| benches/ | ngspice decks and the co-simulation wrapper |
| talro/ | decoder, bench stimulus and the channel bench's figures |
| tests/ | unit tests, test inputs (cases) and planted faults |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review and design failures |

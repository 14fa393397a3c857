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

RESULTS_TABLE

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

CPU_TABLE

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

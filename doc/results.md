<!-- Made by talro/results.py from a sign-off run; regenerate, do not edit. -->

# Results of the sign-off run

Run: whole .ci/run of a6996ad on a clean clone, 8 cores, empty HOME, 64.7 min.

Each figure is the least to the greatest value over the mismatch samples of a
corner and condition; the margin is that of the worst figure to its limit,
negative where the row is missed. Status is the sign-off command's; a row
that fails and stands in signoff/pending is open. signoff/talro.toml
simulates the drawn ring extracted and the other blocks as schematics, and
its model rows come from the real-number model.

## signoff/talro.toml: SIGNOFF OPEN

| Row | Limit | Unit | Typical | Slow | Fast | Margin | Status | What |
|---|---|---|---|---|---|---|---|---|
| toa_bin | at most 60 | ps | 30.66 | 48.85 | 20.55 | 11.15 | pass | TOA bin, mean of the 62 ring transitions, extracted ring |
| toa_error | at most 0.6 | LSB | 0.5897 | 0.5896 | 0.383 | 0.01027 | pass | TOA error rms, six hits spread across one clock period |
| tot_error | at most 100 | ps | 16.59 | 55.77 | 12.91 | 44.23 | pass | TOT error rms, the same six hits, widths 2 to 10 ns |
| ring_bins_low | at least 0.5 |  |  | 0.7299 to 0.8602 at -20 C; 0.7295 to 0.8454 at 85 C |  | 0.2295 | pass | smallest of the 62 ring bins over their mean, 10 mismatch samples |
| ring_bins_high | at most 1.5 |  |  | 1.217 to 1.294 at -20 C; 1.192 to 1.27 at 85 C |  | 0.206 | pass | largest of the 62 ring bins over their mean, 10 mismatch samples |
| toa_dnl | at most 0.5 | LSB | 1 to 1.06 | 0.8792 to 0.8814 | 0.9918 to 1.143 | -0.6425 | fail, open | TOA DNL by code density, model, worst of 200 mismatch-sampled rings |
| power | at most 0.03 | mW | 0.02841 |  |  | 0.001592 | pass | quiescent power at 160 MHz plus mean hit energy times 1 MHz |
| selftest_count | at most 1 | counts | 0.05828 | 0.8007 | 0.6164 | 0.1993 | pass | self-test count against four clock periods times the ring frequency |
| selftest_flag | at most 0 | flags | 0 | 0 | 0 | 0 | pass | wrong pass flags with the window below, around and above the count |
| function_typical | at most 0 | hits | 0 |  |  | 0 | pass | hits missed, undecodable, or off by over 2 LSB in TOA or 300 ps in TOT |
| function | at most 0 | hits | 0 | 0 | 0 | 0 | pass | hits missed, undecodable, or off by over 2 LSB in TOA or 300 ps in TOT |
| startup | at most 40 | ns | 21.18 | 21.98 | 20.75 | 18.02 | pass | supply ramp end to armed, with no reset pin |
| monotonic | at most 0 | steps | 0 | 0 | 0 | 0 | pass | TOA code reversals over a 12.5 ns sweep of hit delay, 200 rings |
| model_agreement | at most 5 | % | 0.241 to 0.255 | 0.37 to 0.382 | 0.074 to 0.089 | 4.618 | pass | model mean bin against the transistor ring at the same corner |
| logic_bench | at most 0 | checks | 0 |  |  | 0 | pass | logic_bench |
| logic_reset | at most 0 | outputs | 0 |  |  | 0 | pass | logic_reset |
| flow_violations | at most 0 | markers | 0 |  |  | 0 | pass | flow_violations |
| flow_setup | at least 0 | ns | 0.4832 |  |  | 0.4832 | pass | worst setup slack, slow and fast corners, 5% derate |
| flow_hold | at least 0 | ns | 0.0754 |  |  | 0.0754 | pass | worst hold slack, slow and fast corners, 5% derate |
| toa_bin_stretch | at most 30 | ps | 30.66 |  |  | -0.6581 | stretch, gates nothing | TOA bin, extracted ring, typical corner |
| toa_error_stretch | at most 0.45 | LSB | 0.5897 |  |  | -0.1397 | stretch, gates nothing | TOA error rms, extracted ring, typical corner |
| sampler_hold | at most 1000 | nW | 34.02 | 25.87 | 60.46 | 939.5 | pass | leakage of the channel's 108 samplers, held nodes started at mid-supply |
| bank_sampling | at most 0 | bits | 0 | 0 | 0 | 0 | pass | wrong bits of the edge and TOT banks through their clock buffers |
| aperture_skew | -0.75 to 0.75 | ps | 8.799 |  |  | -8.049 | fail, open | rising less falling crossing at the decision, drawn stage, nominal lanes |
| aperture_skew_slow | -1.2 to 1.2 | ps |  | -4.429 |  | -3.229 | fail, open | rising less falling crossing at the decision, drawn stage, nominal lanes |
| aperture_skew_fast | -0.5 to 0.5 | ps |  |  | 8.577 | -8.077 | fail, open | rising less falling crossing at the decision, drawn stage, nominal lanes |
| bin_classes | at most 3 | % | 0.86 to 1 | 0.656 to 1.102 | 1.057 to 1.339 | 1.661 | pass | worst class of tap-crossing bins, model against the ring without mismatch |
| long_hit | at most 0 | hits | 0 | 0 | 0 | 0 | pass | a 25 ns hit between a 6.8 ns and a 3 ns hit: tot_valid and both stamps |
| sync_margin | at least 0 | ps |  | -3230 at -20 C; -1488 at 85 C |  | -3230 | fail, open | delay D less 15 synchroniser time constants and the token gate's set-up |
| selftest_then_hit | at most 0 | hits | 0 | 0 | 0 | 0 | pass | a hit 2 ns after test_mode falls: decoded TOA and TOT |
| ring_sigma | at most 0.07 | LSB | 0.06095 to 0.06256 |  |  | 0.007438 | pass | per-bin sigma of ring stage and tap crossings, 32 mismatch-drawn units |

## signoff/ring.toml: SIGNOFF PASS

| Row | Limit | Unit | Typical | Slow | Fast | Margin | Status | What |
|---|---|---|---|---|---|---|---|---|
| toa_bin | at most 60 | ps | 30.66 | 48.85 | 20.55 | 11.15 | pass | TOA bin, mean of the 62 ring transitions, drawn and extracted ring with the banks as load |
| node_spread | at most 6 | % | 3.674 | 3.674 | 3.674 | 2.326 | pass | largest less smallest wiring capacitance of the 31 ring nodes, over their mean |
| tap_spread | at most 6 | % | 3.748 | 3.748 | 3.748 | 2.252 | pass | largest less smallest wiring capacitance of the 31 taps, over their mean |

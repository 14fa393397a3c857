TALRO channel demonstration, one hit after a supply ramp
* ==============================================================================
* demo.sp  One hit through the whole channel
* ==============================================================================

* The run ends five clock periods after hit 0 of the channel bench, before
* hit 1 rises, so the later hits of the shared list never arrive.
.param hits = 1
.param tend = {tc0 + (k0 + 5)*tper + 1n}

.include $ROOT/benches/channel_body.spice

TALRO channel, six hits and a long hit after a supply ramp
* ==============================================================================
* channel.sp  Whole channel: start-up, six hits, a long hit, power
* ==============================================================================

* every hit, up to five clock periods after hit 7
.param hits = 8
.param tend = {tc0 + (k0 + 41)*tper + 1n}

.include $ROOT/benches/channel_body.spice

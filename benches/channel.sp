TALRO channel, six hits, a long hit and late falls after a supply ramp
* ==============================================================================
* channel.sp  Whole channel: start-up, hits, a long hit, late falls, power
* ==============================================================================

* every hit, up to five clock periods after hit 10
.param hits = 11
.param tend = {tc0 + (k0 + 56)*tper + 1n}

.include $ROOT/benches/channel_body.spice

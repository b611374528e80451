Column channel at gain 2 converting a dark line and a 160 mV line
* ============================================================================
* convert_gain2.sp  Windowed conversions at gain 2
* ============================================================================

.include sequencer_window.sp
.include convert_channel.sp
.param gain = 2
.end

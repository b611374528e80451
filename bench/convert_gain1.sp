Column channel at gain 1 converting a dark line and a 320 mV line
* ============================================================================
* convert_gain1.sp  Windowed conversions at gain 1
* ============================================================================

.include sequencer_window.sp
.include convert_channel.sp
.param gain = 1
.end

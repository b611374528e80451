Column channel converting a dark line and a 40 mV line
* ============================================================================
* convert.sp  Two windowed conversions of the whole channel
* ============================================================================

.include convert_channel.sp
.end

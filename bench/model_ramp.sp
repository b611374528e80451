Ramp division, comparator delay and reference drift at the ramp's slope
* ============================================================================
* model_ramp.sp  Ramp division and comparator delay behind the crossing
* ============================================================================

.include ../circuit/column_bias.sp
.include ../circuit/sample_hold.sp
.include ../circuit/comparator.sp
.include sources.sp

* Line timing in 40 ns cycles, nominal ramp step at the RAMP pin
.param cycle     = 40n
.param edge      = 2n
.param ramp_step = 0.5228m
.param level     = 0.6
.param codes     = 240

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
vcore     vdd_core  0  {vdd}
vcore_hv  vdd_hv    0  {vdd_pixel}
vhalf     half      0  {vdd/2}

vrc1      rc1_n     0  pwl(0 0 {85*cycle} 0 {85*cycle+edge} {vdd})
vrc2      rc2_n     0  pwl(0 0 {95*cycle} 0 {95*cycle+edge} {vdd})
vsample   sample_n  0  pwl(0 0 {200*cycle} 0 {200*cycle+edge} {vdd})

* ----------------------------------------------------------------------------
* Storage and comparator with their own bias and references
* ----------------------------------------------------------------------------
* The amplifier output is a source through 2 kOhm that rises by step while
* tx is high (cycles 100 to 112). Sample is open before the ramp moves, so
* the amplifier plays no part in the delay. The ramp steps by the 8-code
* pedestal at cycle 202 and falls from cycle 204, both late cycles later.
* The channel top's wire estimates are repeated here, because each fF at
* hold moves the division by about 0.1 %, 0.6 code of the 40 mV step.
.subckt delay_copy rc1_n rc2_n sample_n vdd vdd_hv vss step=0 late=0
vout      out_level vss pwl(0 0.35 {100*cycle} 0.35 {112*cycle} {0.35 + step})
rout      out_level out 2k
vramp     ramp_level vss pwl(0 {level} {(202+late)*cycle} {level} {(202+late)*cycle+edge} {level+8*ramp_step}
+                            {(204+late)*cycle} {level+8*ramp_step} {(204+late+codes)*cycle} {level+(8-codes)*ramp_step})
rramp     ramp_level ramp 1k
xvref     vref vss vref_source
xiref     iref vss iref_source
xirc1     rc1    rc1_n    vdd vss sg13g2_inv_1
xirc2     rc2    rc2_n    vdd vss sg13g2_inv_1
xisam     sample sample_n vdd vss sg13g2_inv_1
xbias     iref nbias ncasc pbias pcasc sbias scasc vdd vss column_bias
xsh       out hold ramp sample vdd vdd_hv vss sample_hold
xcmp      hold comp vref rc1 rc2 nbias pbias vdd vss comparator
xlatch    latch_n comp vdd vss sg13g2_inv_1
xwout     out    vss  cparasitic c=10f   $ as in the channel top
xwhold    hold   vss  cparasitic c=10f   $ as in the channel top
xwnb      nbias  vss  cparasitic c=20f   $ as in the channel top
xwpb      pbias  vss  cparasitic c=20f   $ as in the channel top
xwramp    ramp   vss  cparasitic c=20f   $ as in the channel top
xwvref    vref   vss  cparasitic c=20f   $ as in the channel top
.ends delay_copy

* A dark line, lines 24 and 200 codes above it, and the railed line again
* with its ramp 20 us late, which holds stage 1 railed as long as a bright
* full-range line does
xdark     rc1_n rc2_n sample_n vdd_core vdd_hv 0 delay_copy step=0
xmiddle   rc1_n rc2_n sample_n vdd_core vdd_hv 0 delay_copy step=12m
xrailed   rc1_n rc2_n sample_n vdd_core vdd_hv 0 delay_copy step=100m
xlate     rc1_n rc2_n sample_n vdd_core vdd_hv 0 delay_copy step=100m late=500

.csparam cs_reference = {95*40n + 100n}
.csparam cs_signal    = {112*40n}
.csparam cs_stop      = {(204 + 500 + 240)*40n}
.csparam cs_fall_from = {(204 + 20)*40n}
.csparam cs_fall_to   = {(204 + 120)*40n}

.control
set num_threads=1
save v(half) v(xdark.hold) v(xdark.comp) v(xmiddle.hold) v(xmiddle.comp) v(xrailed.hold) v(xrailed.comp)
+    v(xrailed.ramp) v(xlate.hold) v(xlate.comp)
tran 2n $&cs_stop 0 10n

* Each measure starts from a marker, because a failed measure keeps the
* value it had before.
set failed = 0
let counting = 204 * 40n
let sampled = counting - 2 * 40n - 20n
let pedestal = counting - 10n
foreach line dark middle railed
  let hold_ref = -1e30
  let hold_sampled = -1e30
  let hold_pedestal = -1e30
  let t_cross = -1e30
  let t_trip = -1e30
  meas tran hold_ref      find v(x{$line}.hold) at=$&cs_reference
  meas tran hold_sampled  find v(x{$line}.hold) at=$&sampled
  meas tran hold_pedestal find v(x{$line}.hold) at=$&pedestal
  meas tran t_cross when v(x{$line}.hold)=$&hold_ref fall=1 td=$&counting
  meas tran t_trip when v(x{$line}.comp)=v(half) rise=1 td=$&counting
  if (hold_ref < -1e29) | (hold_sampled < -1e29) | (hold_pedestal < -1e29)
    set failed = 1
  end
  if (t_cross < -1e29) | (t_trip < -1e29)
    set failed = 1
  end
  let hold_signal_mv = 1e3 * (hold_sampled - hold_ref)
  let pedestal_mv = 1e3 * (hold_pedestal - hold_sampled)
  echo hold_signal_mv_$line = $&hold_signal_mv
  echo pedestal_mv_$line = $&pedestal_mv
  let delay_codes = (t_trip - t_cross) / 40n
  let cross_codes = (t_cross - counting) / 40n
  let trip_us = (t_trip - cs_signal) * 1e6
  echo delay_codes_$line = $&delay_codes
  echo cross_codes_$line = $&cross_codes
  echo trip_us_$line = $&trip_us
end

* the railed line 20 us late
let counting = (204 + 500) * 40n
let hold_ref = -1e30
let t_cross = -1e30
let t_trip = -1e30
meas tran hold_ref find v(xlate.hold) at=$&cs_reference
meas tran t_cross when v(xlate.hold)=$&hold_ref fall=1 td=$&counting
meas tran t_trip when v(xlate.comp)=v(half) rise=1 td=$&counting
if (hold_ref < -1e29) | (t_cross < -1e29) | (t_trip < -1e29)
  set failed = 1
end
let delay_codes = (t_trip - t_cross) / 40n
let trip_us = (t_trip - cs_signal) * 1e6
echo delay_codes_late = $&delay_codes
echo trip_us_late = $&trip_us

* Division while the railed line falls from 188 to 88 codes above its
* crossing, with stage 1 railed and the channel's wiring on hold and ramp
let hold_from = -1e30
let hold_to = -1e30
let ramp_from = -1e30
let ramp_to = -1e30
meas tran hold_from find v(xrailed.hold) at=$&cs_fall_from
meas tran hold_to   find v(xrailed.hold) at=$&cs_fall_to
meas tran ramp_from find v(xrailed.ramp) at=$&cs_fall_from
meas tran ramp_to   find v(xrailed.ramp) at=$&cs_fall_to
if (hold_from < -1e29) | (hold_to < -1e29) | (ramp_from < -1e29) | (ramp_to < -1e29)
  set failed = 1
end
let division = (hold_to - hold_from) / (ramp_to - ramp_from)
echo division = $&division

if $failed = 1
  echo Error: a measure of the ramp or the comparator delay failed
end
.endc
.end

Comparator delay at the ramp's slope, dark and railed
* ============================================================================
* model_delay.sp  Comparator delay behind the hold crossing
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
* Ramp, 8-code pedestal at cycle 202, falling from cycle 204
* ----------------------------------------------------------------------------
vramp     ramp_level 0 pwl(0 {level} {202*cycle} {level} {202*cycle+edge} {level+8*ramp_step}
+                          {204*cycle} {level+8*ramp_step} {(204+codes)*cycle} {level+(8-codes)*ramp_step})

* ----------------------------------------------------------------------------
* Storage and comparator with their own bias and references
* ----------------------------------------------------------------------------
* The amplifier output is a source through 2 kOhm that rises by step while
* tx is high (cycles 100 to 112). Sample is open before the ramp moves, so
* the amplifier plays no part in the delay.
.subckt delay_copy rc1_n rc2_n sample_n ramp_level vdd vdd_hv vss step=0
vout      out_level vss pwl(0 0.35 {100*cycle} 0.35 {112*cycle} {0.35 + step})
rout      out_level out 2k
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

* A dark line, and lines 24 and 200 codes above it
xdark     rc1_n rc2_n sample_n ramp_level vdd_core vdd_hv 0 delay_copy step=0
xmiddle   rc1_n rc2_n sample_n ramp_level vdd_core vdd_hv 0 delay_copy step=12m
xrailed   rc1_n rc2_n sample_n ramp_level vdd_core vdd_hv 0 delay_copy step=100m

.csparam cs_reference = {95*40n + 100n}
.csparam cs_counting  = {204*40n}
.csparam cs_stop      = {(204 + 240)*40n}

.control
set num_threads=1
save v(half) v(xdark.hold) v(xdark.comp) v(xmiddle.hold) v(xmiddle.comp) v(xrailed.hold) v(xrailed.comp)
tran 2n $&cs_stop 0 10n

* Each measure starts from a marker, because a failed measure keeps the
* value it had before.
set failed = 0
foreach line dark middle railed
  let hold_ref = -1e30
  let t_cross = -1e30
  let t_trip = -1e30
  meas tran hold_ref find v(x{$line}.hold) at=$&cs_reference
  meas tran t_cross when v(x{$line}.hold)=$&hold_ref fall=1 td=$&cs_counting
  meas tran t_trip when v(x{$line}.comp)=v(half) rise=1 td=$&cs_counting
  if (hold_ref < -1e29) | (t_cross < -1e29) | (t_trip < -1e29)
    set failed = 1
  end
  let delay_codes = (t_trip - t_cross) / 40n
  let cross_codes = (t_cross - cs_counting) / 40n
  echo delay_codes_$line = $&delay_codes
  echo cross_codes_$line = $&cross_codes
end
if $failed = 1
  echo Error: a measure of the comparator delay failed
end
.endc
.end

* ============================================================================
* ramp_gain.sp  Ramp division at hold with stage 1 railed
* ============================================================================

.include ../circuit/column_bias.sp
.include ../circuit/sample_hold.sp
.include ../circuit/comparator.sp

* Nominal ramp step at the RAMP pin, 0.5 mV per code over the nominal division
.param ramp_step = 0.5228m
.param level     = 0.6

* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------
vdd     vdd     0  {vdd}
vhv     vdd_hv  0  {vdd_pixel}
vss     vss     0  0
iref    vss     iref  1u
rref    iref    vss   10Meg
vvref   vref_level 0  0.35
rvref   vref_level vref  1k
cvref   vref    0  10p
xbias   iref nbias ncasc pbias pcasc sbias scasc vdd vss column_bias

* ----------------------------------------------------------------------------
* Amplifier output stand-in, bright level
* ----------------------------------------------------------------------------
vout    out_level 0  pwl(0 0.35 1.5u 0.35 1.6u 0.87)
rout    out_level out  2k

* ----------------------------------------------------------------------------
* Controls through kit inverters
* ----------------------------------------------------------------------------
vsample sample_n 0  pwl(0 0 2.5u 0 2.502u {vdd})
vrc1    rc1_n    0  pwl(0 0 1u   0 1.002u {vdd})
vrc2    rc2_n    0  pwl(0 0 1.2u 0 1.202u {vdd})
xisam   sample sample_n vdd vss sg13g2_inv_1
xirc1   rc1    rc1_n    vdd vss sg13g2_inv_1
xirc2   rc2    rc2_n    vdd vss sg13g2_inv_1

* ----------------------------------------------------------------------------
* Ramp, 100 codes down at 3 us
* ----------------------------------------------------------------------------
vramp   ramp_level 0  pwl(0 {level} 3u {level} 3.01u {level - 100*ramp_step})
rramp   ramp_level ramp  1k

xsh     out hold ramp sample vdd vdd_hv vss sample_hold
xcmp    hold comp vref rc1 rc2 nbias pbias vdd vss comparator
xlatch  latch_n comp vdd vss sg13g2_inv_1

* ----------------------------------------------------------------------------
* Wire loads, as in the channel top
* ----------------------------------------------------------------------------
xwout   out    vss  cparasitic c=10f
xwhold  hold   vss  cparasitic c=10f
xwnb    nbias  vss  cparasitic c=20f
xwpb    pbias  vss  cparasitic c=20f
xwramp  ramp   vss  cparasitic c=20f
xwvref  vref   vss  cparasitic c=20f

.control
set num_threads=1
save v(hold) v(ramp) v(xcmp.b) v(xcmp.out1)
tran 2n 9u

* division, hold step per RAMP step
meas tran hold_before  find v(hold)    at=2.95u
meas tran hold_after   find v(hold)    at=3.6u
meas tran ramp_before  find v(ramp)    at=2.95u
meas tran ramp_after   find v(ramp)    at=3.6u
meas tran b_before     find v(xcmp.b)  at=2.95u
meas tran b_after      find v(xcmp.b)  at=3.6u
let division = (hold_after - hold_before) / (ramp_after - ramp_before)
let b_per_hold = (b_after - b_before) / (hold_after - hold_before)

* droop of B referred to hold, stage 1 railed
meas tran b_start      find v(xcmp.b)    at=4u
meas tran b_end        find v(xcmp.b)    at=9u
meas tran out1_railed  find v(xcmp.out1) at=9u
let droop_mv_per_us = (b_end - b_start) / b_per_hold / 5u * 1e-3
print division b_per_hold droop_mv_per_us
.endc
.end

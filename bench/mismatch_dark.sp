* ============================================================================
* mismatch_dark.sp  Dark trip of amplifier, storage and comparator
* ============================================================================

.include ../circuit/column_bias.sp
.include ../circuit/column_amp.sp
.include ../circuit/gain_lines.sp
.include gain_select.sp
.include ../circuit/sample_hold.sp
.include ../circuit/comparator.sp

* Line timing in 40 ns cycles, nominal ramp step at the RAMP pin
.param cycle     = 40n
.param ramp_step = 0.5228m
.param level     = 0.6
.param edge      = 2n

* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------
vdd     vdd     0  {vdd}
vhv     vdd_hv  0  {vdd_pixel}

* Gain lines from the shared block, at gain 8 unless a row sets another
.param gain = 8
xgain     sel2 sel2_b sel4 sel4_b sel8 sel8_b gnd2 gnd4 gnd8 vdd vdd_hv vss static_gain gain={gain}
vss     vss     0  0
vhalf   half    0  {vdd/2}
iref    vss     iref  1u
rref    iref    vss   10Meg
vvref   vref_level 0  0.35
rvref   vref_level vref  1k
cvref   vref    0  10p
xbias   iref nbias ncasc pbias pcasc sbias scasc vdd vss column_bias

* ----------------------------------------------------------------------------
* Dark column, 1 pF line
* ----------------------------------------------------------------------------
vcol    col_level 0  1.5
rcol    col_level col  10k
xline   col     0  cap_cmim w=25.8u l=25.8u

* ----------------------------------------------------------------------------
* Controls through kit inverters, driven inverted
* ----------------------------------------------------------------------------
vrst_a  rst_a_n  0  pwl(0 0 {55*cycle} 0 {55*cycle+edge} {vdd})
vrc1    rc1_n    0  pwl(0 0 {85*cycle} 0 {85*cycle+edge} {vdd})
vrc2    rc2_n    0  pwl(0 0 {95*cycle} 0 {95*cycle+edge} {vdd})
vsample sample_n 0  pwl(0 0 {200*cycle} 0 {200*cycle+edge} {vdd})
xirst   rst_a  rst_a_n  vdd vss sg13g2_inv_1
xirc1   rc1    rc1_n    vdd vss sg13g2_inv_1
xirc2   rc2    rc2_n    vdd vss sg13g2_inv_1
xisam   sample sample_n vdd vss sg13g2_inv_1

* ----------------------------------------------------------------------------
* Ramp, 8-code pedestal at cycle 202, falling from cycle 204 for 30 codes
* ----------------------------------------------------------------------------
vramp   ramp_level 0  pwl(0 {level} {202*cycle} {level} {202*cycle+edge} {level+8*ramp_step}
+                        {204*cycle} {level+8*ramp_step} {234*cycle} {level-22*ramp_step})
rramp   ramp_level ramp  1k

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------
xamp    col out vref rst_a nbias ncasc pbias pcasc
+         sel2 sel2_b sel4 sel4_b sel8 sel8_b gnd2 gnd4 gnd8 vdd vdd_hv vss column_amp
xsh     out hold ramp sample vdd vdd_hv vss sample_hold
xcmp    hold comp vref rc1 rc2 nbias pbias vdd vss comparator
xlatch  latch_n comp vdd vss sg13g2_inv_1

.control
set num_threads=1
save v(comp) v(out) v(hold) v(half)
tran 2n 9.5u
meas tran t_trip when v(comp)=v(half) rise=1 td=8.1u
meas tran out_reset find v(out) at=7.9u
let dark_lsb = (t_trip - 8.2u) / 40n
echo dark_lsb = $&dark_lsb
.endc
.end

Amplifier and storage of the channel at the sample instant at gains 1, 2 and 4
* ============================================================================
* model_front_gains.sp  Front copies at gains 1, 2 and 4
* ============================================================================

.include ../circuit/column.sp
.include ../circuit/gain_lines.sp
.include sources.sp
.include gain_select.sp

* Line timing in 40 ns cycles
.param cycle = 40n
.param edge  = 2n
.param level = 0.6

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
vcore     vdd_core  0  {vdd}
vcore_hv  vdd_hv    0  {vdd_pixel}

* Gain lines of each group
xgain1    g1_sel2 g1_sel2_b g1_sel4 g1_sel4_b g1_sel8 g1_sel8_b g1_gnd2 g1_gnd4 g1_gnd8 vdd_core vdd_hv 0 static_gain gain=1
xgain2    g2_sel2 g2_sel2_b g2_sel4 g2_sel4_b g2_sel8 g2_sel8_b g2_gnd2 g2_gnd4 g2_gnd8 vdd_core vdd_hv 0 static_gain gain=2
xgain4    g4_sel2 g4_sel2_b g4_sel4 g4_sel4_b g4_sel8 g4_sel8_b g4_gnd2 g4_gnd4 g4_gnd8 vdd_core vdd_hv 0 static_gain gain=4

* The kit inverters in each copy restore the polarity.
vrst_a    rst_a_n   0  pwl(0 0 {55*cycle} 0 {55*cycle+edge} {vdd})
vrc1      rc1_n     0  pwl(0 0 {85*cycle} 0 {85*cycle+edge} {vdd})
vrc2      rc2_n     0  pwl(0 0 {95*cycle} 0 {95*cycle+edge} {vdd})
vsample   sample_n  0  pwl(0 0 {200*cycle} 0 {200*cycle+edge} {vdd})
vramp     ramp_level 0 {level}

* ----------------------------------------------------------------------------
* One channel with its own column, bias and references
* ----------------------------------------------------------------------------
* The copy of model_front.sp, which must stay the same, because the model
* takes the rows of both benches as one channel. The column falls by step
* while tx is high (cycles 100 to 112).
.subckt front_copy rst_a_n rc1_n rc2_n sample_n ramp_level
+ sel2 sel2_b sel4 sel4_b sel8 sel8_b gnd2 gnd4 gnd8 vdd vdd_hv vss step=0
vcolumn   column_level vss pwl(0 1.5 {100*cycle} 1.5 {112*cycle} {1.5 - step})
rcolumn   column_level col 5k
xline     col vss cap_cmim w=25.8u l=25.8u
rramp     ramp_level ramp 1k
xvref     vref vss vref_source
xiref     iref vss iref_source
xirst     rst_a  rst_a_n  vdd vss sg13g2_inv_1
xirc1     rc1    rc1_n    vdd vss sg13g2_inv_1
xirc2     rc2    rc2_n    vdd vss sg13g2_inv_1
xisam     sample sample_n vdd vss sg13g2_inv_1
xcolumn   col comp ramp vref iref rst_a sample rc1 rc2
+         sel2 sel2_b sel4 sel4_b sel8 sel8_b gnd2 gnd4 gnd8 vdd vdd_hv vss column
xlatch    latch_n comp vdd vss sg13g2_inv_1
.ends front_copy

* ----------------------------------------------------------------------------
* Dark, 40 mV and 64 mV steps scaled by 8 / gain
* ----------------------------------------------------------------------------
xg1s0  rst_a_n rc1_n rc2_n sample_n ramp_level g1_sel2 g1_sel2_b g1_sel4 g1_sel4_b g1_sel8 g1_sel8_b g1_gnd2 g1_gnd4 g1_gnd8 vdd_core vdd_hv 0 front_copy step=0
xg1s1  rst_a_n rc1_n rc2_n sample_n ramp_level g1_sel2 g1_sel2_b g1_sel4 g1_sel4_b g1_sel8 g1_sel8_b g1_gnd2 g1_gnd4 g1_gnd8 vdd_core vdd_hv 0 front_copy step=320m
xg1s2  rst_a_n rc1_n rc2_n sample_n ramp_level g1_sel2 g1_sel2_b g1_sel4 g1_sel4_b g1_sel8 g1_sel8_b g1_gnd2 g1_gnd4 g1_gnd8 vdd_core vdd_hv 0 front_copy step=512m
xg2s0  rst_a_n rc1_n rc2_n sample_n ramp_level g2_sel2 g2_sel2_b g2_sel4 g2_sel4_b g2_sel8 g2_sel8_b g2_gnd2 g2_gnd4 g2_gnd8 vdd_core vdd_hv 0 front_copy step=0
xg2s1  rst_a_n rc1_n rc2_n sample_n ramp_level g2_sel2 g2_sel2_b g2_sel4 g2_sel4_b g2_sel8 g2_sel8_b g2_gnd2 g2_gnd4 g2_gnd8 vdd_core vdd_hv 0 front_copy step=160m
xg2s2  rst_a_n rc1_n rc2_n sample_n ramp_level g2_sel2 g2_sel2_b g2_sel4 g2_sel4_b g2_sel8 g2_sel8_b g2_gnd2 g2_gnd4 g2_gnd8 vdd_core vdd_hv 0 front_copy step=256m
xg4s0  rst_a_n rc1_n rc2_n sample_n ramp_level g4_sel2 g4_sel2_b g4_sel4 g4_sel4_b g4_sel8 g4_sel8_b g4_gnd2 g4_gnd4 g4_gnd8 vdd_core vdd_hv 0 front_copy step=0
xg4s1  rst_a_n rc1_n rc2_n sample_n ramp_level g4_sel2 g4_sel2_b g4_sel4 g4_sel4_b g4_sel8 g4_sel8_b g4_gnd2 g4_gnd4 g4_gnd8 vdd_core vdd_hv 0 front_copy step=80m
xg4s2  rst_a_n rc1_n rc2_n sample_n ramp_level g4_sel2 g4_sel2_b g4_sel4 g4_sel4_b g4_sel8 g4_sel8_b g4_gnd2 g4_gnd4 g4_gnd8 vdd_core vdd_hv 0 front_copy step=128m

.csparam cs_reference = {95*40n + 100n}
.csparam cs_sample    = {200*40n}
.csparam cs_held      = {200*40n + 1u}
.csparam cs_final     = {200*40n + 4u}
.csparam cs_stop      = {200*40n + 4.05u}

.control
set num_threads=1
save v(xg1s0.col) v(xg1s0.xcolumn.out) v(xg1s0.xcolumn.hold) v(xg1s1.col) v(xg1s1.xcolumn.out) v(xg1s1.xcolumn.hold)
+    v(xg1s2.col) v(xg1s2.xcolumn.out) v(xg1s2.xcolumn.hold) v(xg2s0.col) v(xg2s0.xcolumn.out) v(xg2s0.xcolumn.hold)
+    v(xg2s1.col) v(xg2s1.xcolumn.out) v(xg2s1.xcolumn.hold) v(xg2s2.col) v(xg2s2.xcolumn.out) v(xg2s2.xcolumn.hold)
+    v(xg4s0.col) v(xg4s0.xcolumn.out) v(xg4s0.xcolumn.hold) v(xg4s1.col) v(xg4s1.xcolumn.out) v(xg4s1.xcolumn.hold)
+    v(xg4s2.col) v(xg4s2.xcolumn.out) v(xg4s2.xcolumn.hold)
tran 2n $&cs_stop 0 10n

* ----------------------------------------------------------------------------
* Figures of each copy
* ----------------------------------------------------------------------------
* Each measure starts from a marker, because a failed measure keeps the
* value it had before.
set failed = 0
foreach g 1 2 4
  foreach k 0 1 2
    let col_ref = -1e30
    let col_sample = -1e30
    let out_ref = -1e30
    let out_sample = -1e30
    let out_final = -1e30
    let hold_sample = -1e30
    let hold_held = -1e30
    meas tran col_ref     find v(xg{$g}s{$k}.col)           at=$&cs_reference
    meas tran col_sample  find v(xg{$g}s{$k}.col)           at=$&cs_sample
    meas tran out_ref     find v(xg{$g}s{$k}.xcolumn.out)   at=$&cs_reference
    meas tran out_sample  find v(xg{$g}s{$k}.xcolumn.out)   at=$&cs_sample
    meas tran out_final   find v(xg{$g}s{$k}.xcolumn.out)   at=$&cs_final
    meas tran hold_sample find v(xg{$g}s{$k}.xcolumn.hold)  at=$&cs_sample
    meas tran hold_held   find v(xg{$g}s{$k}.xcolumn.hold)  at=$&cs_held
    if (col_ref < -1e29) | (col_sample < -1e29) | (out_ref < -1e29) | (out_sample < -1e29)
      set failed = 1
    end
    if (out_final < -1e29) | (hold_sample < -1e29) | (hold_held < -1e29)
      set failed = 1
    end
    let column_step_mv = 1e3 * (col_ref - col_sample)
    let out_reference_v = out_ref
    let out_step_mv = 1e3 * (out_final - out_ref)
    let settle_error_mv = 1e3 * (hold_sample - out_final)
    let inject_mv = 1e3 * (hold_held - hold_sample)
    echo column_step_mv_gain{$g}_$k = $&column_step_mv
    echo out_reference_v_gain{$g}_$k = $&out_reference_v
    echo out_step_mv_gain{$g}_$k = $&out_step_mv
    echo settle_error_mv_gain{$g}_$k = $&settle_error_mv
    echo inject_mv_gain{$g}_$k = $&inject_mv
  end
end
if $failed = 1
  echo Error: a measure of the front copies failed
end
.endc
.end

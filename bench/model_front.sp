Amplifier and storage of the channel at the sample instant over the full range
* ============================================================================
* model_front.sp  Gain, settling and injection at nine column steps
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

.param gain = 8
xgain     sel2 sel2_b sel4 sel4_b sel8 sel8_b gnd2 gnd4 gnd8 vdd_core vdd_hv 0 static_gain gain={gain}

* The kit inverters in each copy restore the polarity.
vrst_a    rst_a_n   0  pwl(0 0 {55*cycle} 0 {55*cycle+edge} {vdd})
vrc1      rc1_n     0  pwl(0 0 {85*cycle} 0 {85*cycle+edge} {vdd})
vrc2      rc2_n     0  pwl(0 0 {95*cycle} 0 {95*cycle+edge} {vdd})
vsample   sample_n  0  pwl(0 0 {200*cycle} 0 {200*cycle+edge} {vdd})
vramp     ramp_level 0 {level}

* ----------------------------------------------------------------------------
* One channel with its own column, bias and references
* ----------------------------------------------------------------------------
* The column falls by step while tx is high (cycles 100 to 112). The 5 kOhm
* source stands for the pixel follower and carries the sink's 4 uA.
* model_front_gains.sp repeats this copy, so a change here must go there too.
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
* Column steps of 0 to 64 mV
* ----------------------------------------------------------------------------
xf0  rst_a_n rc1_n rc2_n sample_n ramp_level sel2 sel2_b sel4 sel4_b sel8 sel8_b gnd2 gnd4 gnd8 vdd_core vdd_hv 0 front_copy step=0
xf1  rst_a_n rc1_n rc2_n sample_n ramp_level sel2 sel2_b sel4 sel4_b sel8 sel8_b gnd2 gnd4 gnd8 vdd_core vdd_hv 0 front_copy step=8m
xf2  rst_a_n rc1_n rc2_n sample_n ramp_level sel2 sel2_b sel4 sel4_b sel8 sel8_b gnd2 gnd4 gnd8 vdd_core vdd_hv 0 front_copy step=16m
xf3  rst_a_n rc1_n rc2_n sample_n ramp_level sel2 sel2_b sel4 sel4_b sel8 sel8_b gnd2 gnd4 gnd8 vdd_core vdd_hv 0 front_copy step=24m
xf4  rst_a_n rc1_n rc2_n sample_n ramp_level sel2 sel2_b sel4 sel4_b sel8 sel8_b gnd2 gnd4 gnd8 vdd_core vdd_hv 0 front_copy step=32m
xf5  rst_a_n rc1_n rc2_n sample_n ramp_level sel2 sel2_b sel4 sel4_b sel8 sel8_b gnd2 gnd4 gnd8 vdd_core vdd_hv 0 front_copy step=40m
xf6  rst_a_n rc1_n rc2_n sample_n ramp_level sel2 sel2_b sel4 sel4_b sel8 sel8_b gnd2 gnd4 gnd8 vdd_core vdd_hv 0 front_copy step=48m
xf7  rst_a_n rc1_n rc2_n sample_n ramp_level sel2 sel2_b sel4 sel4_b sel8 sel8_b gnd2 gnd4 gnd8 vdd_core vdd_hv 0 front_copy step=56m
xf8  rst_a_n rc1_n rc2_n sample_n ramp_level sel2 sel2_b sel4 sel4_b sel8 sel8_b gnd2 gnd4 gnd8 vdd_core vdd_hv 0 front_copy step=64m

.csparam cs_reference = {95*40n + 100n}
.csparam cs_sample    = {200*40n}
.csparam cs_held      = {200*40n + 1u}
.csparam cs_final     = {200*40n + 4u}
.csparam cs_stop      = {200*40n + 4.05u}

.control
set num_threads=1
save v(xf0.col) v(xf0.xcolumn.out) v(xf0.xcolumn.hold) v(xf1.col) v(xf1.xcolumn.out) v(xf1.xcolumn.hold)
+    v(xf2.col) v(xf2.xcolumn.out) v(xf2.xcolumn.hold) v(xf3.col) v(xf3.xcolumn.out) v(xf3.xcolumn.hold)
+    v(xf4.col) v(xf4.xcolumn.out) v(xf4.xcolumn.hold) v(xf5.col) v(xf5.xcolumn.out) v(xf5.xcolumn.hold)
+    v(xf6.col) v(xf6.xcolumn.out) v(xf6.xcolumn.hold) v(xf7.col) v(xf7.xcolumn.out) v(xf7.xcolumn.hold)
+    v(xf8.col) v(xf8.xcolumn.out) v(xf8.xcolumn.hold)
tran 2n $&cs_stop 0 10n

* ----------------------------------------------------------------------------
* Figures of each copy
* ----------------------------------------------------------------------------
* Each measure starts from a marker, because a failed measure keeps the
* value it had before.
set failed = 0
foreach k 0 1 2 3 4 5 6 7 8
  let col_ref = -1e30
  let col_sample = -1e30
  let out_ref = -1e30
  let out_sample = -1e30
  let out_final = -1e30
  let hold_sample = -1e30
  let hold_held = -1e30
  meas tran col_ref     find v(xf{$k}.col)           at=$&cs_reference
  meas tran col_sample  find v(xf{$k}.col)           at=$&cs_sample
  meas tran out_ref     find v(xf{$k}.xcolumn.out)   at=$&cs_reference
  meas tran out_sample  find v(xf{$k}.xcolumn.out)   at=$&cs_sample
  meas tran out_final   find v(xf{$k}.xcolumn.out)   at=$&cs_final
  meas tran hold_sample find v(xf{$k}.xcolumn.hold)  at=$&cs_sample
  meas tran hold_held   find v(xf{$k}.xcolumn.hold)  at=$&cs_held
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
  echo column_step_mv_$k = $&column_step_mv
  echo out_reference_v_$k = $&out_reference_v
  echo out_step_mv_$k = $&out_step_mv
  echo settle_error_mv_$k = $&settle_error_mv
  echo inject_mv_$k = $&inject_mv
end
if $failed = 1
  echo Error: a measure of the front copies failed
end
.endc
.end

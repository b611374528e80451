gains: closed-loop gain of the column amplifier at each gain setting
* ============================================================================
* gains.sp  Amplifier gain at settings 1, 2, 4 and 8
* ============================================================================
.include ../circuit/column_bias.sp
.include ../circuit/column_amp.sp
.include ../circuit/gain_lines.sp
.include ../circuit/sample_hold.sp
.include ../circuit/comparator.sp
.include gain_select.sp

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vdd       vdd       0       {vdd}
vhv       vdd_hv    0       {vdd_pixel}

vrefsrc   vrefsrc   0       0.35
rref      vrefsrc   vref    1k
cref      vref      0       10p

* rst_a is asserted until 1 us, driven by a kit inverter
vctl      ctl       0       pwl(0 0 1u 0 1.002u 1.2)
xinv      rst_a ctl vdd 0 sg13g2_inv_1

vramp     ramp      0       0.6

* ----------------------------------------------------------------------------
* One amplifier a setting
* ----------------------------------------------------------------------------
* Each has its own bias block, gain lines, 1 pF column behind 5 kOhm and
* next stage, and takes a column step of 40 mV x 8 / G at 2 us, so all four
* outputs move by about 320 mV.
.subckt gain_setting ramp vref rst_a out col vdd vdd_hv vss gain=8
iref      vdd       iref    1u
rirefpar  vdd       iref    10meg
xbias     iref nbias ncasc pbias pcasc sbias scasc vdd vss column_bias
xlines    sel2 sel2_b sel4 sel4_b sel8 sel8_b gnd2 gnd4 gnd8 vdd vdd_hv vss static_gain gain={gain}
vcol      colsrc    vss     pwl(0 1.5 2u 1.5 2.02u {1.5 - 0.32 / gain})
rcol      colsrc    col     5k
xccol     col       vss     cap_cmim w=25.8u l=25.8u
xamp      col out vref rst_a nbias ncasc pbias pcasc
+         sel2 sel2_b sel4 sel4_b sel8 sel8_b gnd2 gnd4 gnd8 vdd vdd_hv vss column_amp
xsh       out hold ramp vdd vdd vdd_hv vss sample_hold
xcmp      hold comp vref vdd vdd nbias pbias vdd vss comparator
.ends gain_setting

xg1       ramp vref rst_a out1 col1 vdd vdd_hv 0 gain_setting gain=1
xg2       ramp vref rst_a out2 col2 vdd vdd_hv 0 gain_setting gain=2
xg4       ramp vref rst_a out4 col4 vdd vdd_hv 0 gain_setting gain=4
xg8       ramp vref rst_a out8 col8 vdd vdd_hv 0 gain_setting gain=8

.control
set num_threads=1
save v(out1) v(col1) v(out2) v(col2) v(out4) v(col4) v(out8) v(col8)
tran 2n 5u 0 10n
foreach g 1 2 4 8
  meas tran out_before_{$g} find v(out{$g}) at=1.95u
  meas tran out_after_{$g}  find v(out{$g}) at=5u
  meas tran col_before_{$g} find v(col{$g}) at=1.95u
  meas tran col_after_{$g}  find v(col{$g}) at=5u
end
let gain_1 = (out_after_1 - out_before_1) / (col_before_1 - col_after_1)
let gain_2 = (out_after_2 - out_before_2) / (col_before_2 - col_after_2)
let gain_4 = (out_after_4 - out_before_4) / (col_before_4 - col_after_4)
let gain_8 = (out_after_8 - out_before_8) / (col_before_8 - col_after_8)

* each gain against G / 8 of the gain at 8, in percent
let ratio_error_1 = 100 * (8 * gain_1 / gain_8 - 1)
let ratio_error_2 = 100 * (4 * gain_2 / gain_8 - 1)
let ratio_error_4 = 100 * (2 * gain_4 / gain_8 - 1)
echo gain_1 = $&gain_1
echo gain_2 = $&gain_2
echo gain_4 = $&gain_4
echo gain_8 = $&gain_8
echo ratio_error_1_pct = $&ratio_error_1
echo ratio_error_2_pct = $&ratio_error_2
echo ratio_error_4_pct = $&ratio_error_4
.endc
.end

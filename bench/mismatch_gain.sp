mismatch_gain: column amplifier gain for mismatch samples
* ============================================================================
* mismatch_gain.sp  Amplifier gain after reset, 40 mV x 8 / G step
* ============================================================================
.include ../circuit/column_bias.sp
.include ../circuit/column_amp.sp
.include ../circuit/gain_lines.sp
.include gain_select.sp
.include ../circuit/sample_hold.sp
.include ../circuit/comparator.sp

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vdd       vdd       0       {vdd}
vhv       vdd_hv    0       {vdd_pixel}

* Gain lines from the shared block, at gain 8 unless a row sets another
.param gain = 8
xgain     sel2 sel2_b sel4 sel4_b sel8 sel8_b gnd2 gnd4 gnd8 vdd vdd_hv 0 static_gain gain={gain}
iref      vdd       iref    1u
rirefpar  vdd       iref    10meg
xbias     iref nbias ncasc pbias pcasc sbias scasc vdd 0 column_bias

vrefsrc   vrefsrc   0       0.35
rref      vrefsrc   vref    1k
cref      vref      0       10p

* ----------------------------------------------------------------------------
* Reset until 1 us, column step at 2 us
* ----------------------------------------------------------------------------
vctl      ctl       0       pwl(0 0 1u 0 1.002u 1.2)
xinv      rst_a ctl vdd 0 sg13g2_inv_1
* The step is 40 mV x 8 / G, so the output moves by about 320 mV at every gain.
vcol      colsrc    0       pwl(0 1.5 2u 1.5 2.02u {1.5 - 0.32 / gain})
rcol      colsrc    col     5k
xccol     col       0       cap_cmim w=25.8u l=25.8u

xamp      col out vref rst_a nbias ncasc pbias pcasc
+         sel2 sel2_b sel4 sel4_b sel8 sel8_b gnd2 gnd4 gnd8 vdd vdd_hv 0 column_amp

* ----------------------------------------------------------------------------
* Next stage
* ----------------------------------------------------------------------------
* sample_hold tracking and the comparator auto-zeroed, as during the signal
vramp     ramp      0       0.6
xsh       out hold ramp vdd vdd vdd_hv 0 sample_hold
xcmp      hold comp vref vdd vdd nbias pbias vdd 0 comparator

.control
set num_threads=1
save v(out) v(col)
tran 2n 5u 0 10n
meas tran out_before find v(out) at=1.95u
meas tran out_after  find v(out) at=5u
meas tran col_before find v(col) at=1.95u
meas tran col_after  find v(col) at=5u
let gain = (out_after - out_before)/(col_before - col_after)
print gain
.endc
.end

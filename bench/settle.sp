settle: column amplifier settling and full-scale step
* ============================================================================
* settle.sp  Amplifier settling after 40 mV and 64 mV column steps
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

* Each amplifier has its own bias block, as in the channel, so that the
* step of one cannot kick the cascode gates of the other.
iref40    vdd       iref40  1u
rirefp40  vdd       iref40  10meg
xbias40   iref40 nbias40 ncasc40 pbias40 pcasc40 sbias40 scasc40 vdd 0 column_bias
iref64    vdd       iref64  1u
rirefp64  vdd       iref64  10meg
xbias64   iref64 nbias64 ncasc64 pbias64 pcasc64 sbias64 scasc64 vdd 0 column_bias

vrefsrc   vrefsrc   0       0.35
rref      vrefsrc   vref    1k
cref      vref      0       10p

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------
* rst_a is asserted until 2 us, driven by a kit inverter
vctl      ctl       0       pwl(0 0 2u 0 2.002u 1.2)
xinv      rst_a ctl vdd 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* Columns, 5 kOhm source, 1 pF line, 20 ns edge at 4 us
* ----------------------------------------------------------------------------
vcol40    col40src  0       pwl(0 1.5 4u 1.5 4.02u 1.46)
rcol40    col40src  col40   5k
xccol40   col40     0       cap_cmim w=25.8u l=25.8u
vcol64    col64src  0       pwl(0 1.5 4u 1.5 4.02u 1.436)
rcol64    col64src  col64   5k
xccol64   col64     0       cap_cmim w=25.8u l=25.8u

* ----------------------------------------------------------------------------
* Amplifiers
* ----------------------------------------------------------------------------
xamp40    col40 out40 vref rst_a nbias40 ncasc40 pbias40 pcasc40
+         sel2 sel2_b sel4 sel4_b sel8 sel8_b gnd2 gnd4 gnd8 vdd vdd_hv 0 column_amp
xamp64    col64 out64 vref rst_a nbias64 ncasc64 pbias64 pcasc64
+         sel2 sel2_b sel4 sel4_b sel8 sel8_b gnd2 gnd4 gnd8 vdd vdd_hv 0 column_amp

* ----------------------------------------------------------------------------
* Next stage
* ----------------------------------------------------------------------------
* sample_hold tracking and the comparator auto-zeroed, as during the signal
vramp     ramp      0       0.6
xsh40     out40 hold40 ramp vdd vdd vdd_hv 0 sample_hold
xcmp40    hold40 comp40 vref vdd vdd nbias40 pbias40 vdd 0 comparator
xsh64     out64 hold64 ramp vdd vdd vdd_hv 0 sample_hold
xcmp64    hold64 comp64 vref vdd vdd nbias64 pbias64 vdd 0 comparator

.control
set num_threads=1
save v(out40) v(out64)
tran 2n 14.05u 0 10n

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
meas tran out40_rc2      find v(out40) at=3.2u
meas tran out40_before   find v(out40) at=3.95u
meas tran out40_settle   find v(out40) at=6.5u
meas tran out40_final    find v(out40) at=14u
meas tran out64_before   find v(out64) at=3.95u
meas tran out64_final    find v(out64) at=14u

let error_mv = abs(out40_settle - out40_final)*1e3
let step40_mv = (out40_final - out40_before)*1e3
let step64_mv = (out64_final - out64_before)*1e3
let fullscale_error_lsb = (1.6*step40_mv - step64_mv)/0.5
print error_mv step40_mv step64_mv fullscale_error_lsb

* output start after reset, and what of it was left to settle 1.2 us after
* rst_a opened, where the line opens rc2
let out_reset_mv = (out40_before - 0.35)*1e3
let reset_tail_mv = (out40_rc2 - out40_before)*1e3
print out_reset_mv reset_tail_mv
.endc
.end

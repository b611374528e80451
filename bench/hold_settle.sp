hold_settle: storage settling behind the drawn sample switch
* ============================================================================
* hold_settle.sp  Hold settling after a 40 mV column step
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

vrampsrc  rampsrc   0       0.6
rramp     rampsrc   ramp    1k

* ----------------------------------------------------------------------------
* Controls through kit inverters
* ----------------------------------------------------------------------------
* rst_a is asserted until 2 us. sample, rc1 and rc2 stay asserted, so hold
* tracks out and the comparator sits in auto-zero as during the signal sample.
vrst      rst_n     0       pwl(0 0 2u 0 2.002u {vdd})
xirst     rst_a     rst_n   vdd 0 sg13g2_inv_1
vlow      low       0       0
xisam     sample    low     vdd 0 sg13g2_inv_1
xirc1     rc1       low     vdd 0 sg13g2_inv_1
xirc2     rc2       low     vdd 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* Column, 5 kOhm source, 1 pF line, 20 ns edge at 4 us
* ----------------------------------------------------------------------------
vcolsrc   colsrc    0       pwl(0 1.5 4u 1.5 4.02u 1.46)
rcol      colsrc    col     5k
xccol     col       0       cap_cmim w=25.8u l=25.8u

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------
xamp      col out vref rst_a nbias ncasc pbias pcasc
+         sel2 sel2_b sel4 sel4_b sel8 sel8_b gnd2 gnd4 gnd8 vdd vdd_hv 0 column_amp
xsh       out hold ramp sample vdd vdd_hv 0 sample_hold
xcmp      hold comp vref rc1 rc2 nbias pbias vdd 0 comparator

.control
set num_threads=1
save v(out) v(hold)
tran 2n 14.05u 0 10n

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
meas tran out_before   find v(out) at=3.95u
meas tran out_settle   find v(out) at=6.5u
meas tran out_final    find v(out) at=14u
meas tran hold_before  find v(hold) at=3.95u
meas tran hold_settle  find v(hold) at=6.5u
meas tran hold_final   find v(hold) at=14u

let error_mv = abs(hold_settle - hold_final)*1e3
let out_error_mv = abs(out_settle - out_final)*1e3
let step_mv = (hold_final - hold_before)*1e3
print error_mv out_error_mv step_mv

if abs(step_mv - 320) > 32
  echo Error: hold steps by $&step_mv mV, not 320 mV +/- 10 %
end
.endc
.end

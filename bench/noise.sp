Input-referred noise of the column channel at its sampling states
* ============================================================================
* noise.sp  Noise of pixel, sink, bias, amplifier, hold and comparator
* ============================================================================

.include pixel.sp
.include sources.sp

.param ramp_level = 0.6
.param out_target = 0.35

* ----------------------------------------------------------------------------
* Supplies, references and static controls
* ----------------------------------------------------------------------------
vcore      vdd_core   0  {vdd}
vcore_hv   vdd_hv     0  {vdd_pixel}
vlogic     vdd_logic  0  {vdd}
vpixel     vdd_pixel  0  {vdd_pixel}
xvref      vref 0 vref_source
xiref      iref 0 iref_source
vramp      ramp_level 0 dc {ramp_level} ac 0
rramp      ramp_level ramp 1k
vrst_a     rst_a   0 0
vsample    sample  0 {vdd}
vrc1       rc1     0 0
vrc2       rc2     0 0
vpix_rst   pix_rst 0 0
vtx        tx      0 0

* ----------------------------------------------------------------------------
* Pixel and channel blocks
* ----------------------------------------------------------------------------
xpixel     column fd pix_rst tx vdd_logic tx_pixel vdd_logic vdd_pixel 0 pixel
vinput     column col dc 0 ac 0
xbias      iref nbias ncasc pbias pcasc sbias scasc vdd_core 0          column_bias
xsink      col sbias scasc 0                                             column_sink
xamp       col out vref rst_a nbias ncasc pbias pcasc vdd_core vdd_hv 0 column_amp
xsh        out hold ramp sample vdd_core vdd_hv 0                        sample_hold
xcmp       hold comp vref rc1 rc2 nbias pbias vdd_core 0                 comparator
xwout      out  0 cparasitic c=10f   $ amplifier to sample switch, estimate
xwhold     hold 0 cparasitic c=10f   $ hold to Cc, estimate

* ----------------------------------------------------------------------------
* Operating point of the floating nodes
* ----------------------------------------------------------------------------
* Each node that only capacitors and gates touch in the sampling state gets a
* noiseless 1 TOhm path to a source that the control section sets. Their
* corner lies below 1 Hz, where double sampling leaves nothing.
vfd_op     fd_op   0 2.4
rfd_op     fd      fd_op   1T noisy=0
vin_op     in_op   0 0.4
rin_op     xamp.in in_op   1T noisy=0
vb_op      b_op    0 0.35
rb_op      xcmp.b  b_op    1T noisy=0
vc_op      c_op    0 0.35
rc_op      xcmp.c  c_op    1T noisy=0
vhold_op   hold_op 0 0.35
rhold_op   hold    hold_op 1T noisy=0
* The amplifier's held gates keep what their masters gave them in reset,
* through 1 GOhm so that sub-pA junction leakage cannot move them. Their
* poles lie below 200 Hz, where double sampling leaves nothing.
rload_op   xamp.pload   xamp.pmaster 1G noisy=0
rcasc_op   xamp.ncasc_h ncasc        1G noisy=0

* simulation temperature, for the kT/C terms
btemp      temp_c  0 V = temper
rtemp      temp_c  0 1Meg noisy=0

.csparam cs_vdd    = {vdd}
.csparam cs_target = {out_target}

.control
set num_threads=1
set filetype=ascii

* comparator auto-zero levels, rc1 and rc2 closed
* Results are kept in shell variables, because every op makes a new plot.
alter vrc1 dc = $&cs_vdd
alter vrc2 dc = $&cs_vdd
op
let level = v(xcmp.b)
set b_level = $&level
set b_source = $&level
let level = v(xcmp.c)
set c_level = $&level
set c_source = $&level
alter vrc1 dc = 0
alter vrc2 dc = 0

* Sampling state. The amplifier input is found by bisection so that out sits
* on its target. Gate leakage through 1 TOhm moves B and C, so their sources
* are moved by half their error on every pass, which settles them on their
* auto-zero levels without overshoot.
set target = $&cs_target
set low = 0
set high = $&cs_vdd
set count = 0
while $count < 40
  let middle = ($low + $high) / 2
  set middle = $&middle
  alter vin_op dc = $middle
  alter vb_op dc = $b_source
  alter vc_op dc = $c_source
  op
  if v(out) > $target
    set low = $middle
  else
    set high = $middle
  end
  let source = $b_source + 0.5 * ($b_level - v(xcmp.b))
  set b_source = $&source
  let source = $c_source + 0.5 * ($c_level - v(xcmp.c))
  set c_source = $&source
  let count = $count + 1
  set count = $&count
end
let out_op_v = v(out)
let b_op_v = v(xcmp.b)
let c_op_v = v(xcmp.c)
set out_op_v = $&out_op_v
let temp_k = v(temp_c) + 273.15
echo temp_k = $&temp_k
echo out_op_v = $&out_op_v
echo b_op_v = $&b_op_v
echo c_op_v = $&c_op_v
if abs(out_op_v - $target) > 5m
  echo Error: out sits at $&out_op_v V, more than 5 mV from its target
end
if abs(b_op_v - $b_level) > 5m
  echo Error: B sits more than 5 mV from its auto-zero level
end

* chain: column to hold in the sampling state
alter vinput ac = 1
ac dec 10 1k 100k
meas ac chain_gain find vm(hold) at=10k
noise v(hold) vinput dec 20 1 1g 1
setplot previous
write chain.raw
alter vinput ac = 0

* Conversion state, sample open. hold keeps the sampled level, and B and C
* their auto-zero levels, through the same corrected sources.
alter vsample dc = 0
set hold_source = $out_op_v
set count = 0
while $count < 16
  alter vhold_op dc = $hold_source
  alter vb_op dc = $b_source
  alter vc_op dc = $c_source
  op
  let source = $hold_source + $out_op_v - v(hold)
  set hold_source = $&source
  let source = $b_source + 0.5 * ($b_level - v(xcmp.b))
  set b_source = $&source
  let source = $c_source + 0.5 * ($c_level - v(xcmp.c))
  set c_source = $&source
  let count = $count + 1
  set count = $&count
end
let hold_op_v = v(hold)
let b_op_v = v(xcmp.b)
echo hold_op_v = $&hold_op_v
echo b_convert_v = $&b_op_v
if (abs(hold_op_v - $out_op_v) > 5m) | (abs(b_op_v - $b_level) > 5m)
  echo Error: hold or B sits more than 5 mV from its level in the conversion state
end

* comparator: hold to stage 1 output
alter vramp ac = 1
ac dec 10 1k 100k
meas ac hold_gain find vm(hold) at=10k
meas ac out1_gain find vm(xcmp.out1) at=10k
let compare_gain = out1_gain / hold_gain
echo compare_gain = $&compare_gain
noise v(xcmp.out1) vramp dec 20 1 1g 1
setplot previous
write compare.raw

* constants of the estimate
* The reset sample is taken when rc2 opens (cycle 90) and the signal sample
* when sample opens (cycle 200). The comparator decides at most a full
* 1024-code count after rc1 opened (cycles 85 to 1229).
echo cds_delta_t = 4.4e-6
echo compare_delta_t = 45.76e-6
echo cc_ff = 496.5
echo node_b_ff = 499.3
.endc
.end

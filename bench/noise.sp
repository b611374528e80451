Input-referred noise of the column channel at its sampling states
* ============================================================================
* noise.sp  Noise of pixel, sink, bias, amplifier, hold and comparator
* ============================================================================

.include pixel.sp
.include sources.sp
.include ../circuit/gain_lines.sp
.include gain_select.sp

.param ramp_level = 0.6
.param out_target = 0.35

* ----------------------------------------------------------------------------
* Supplies, references and static controls
* ----------------------------------------------------------------------------
vcore      vdd_core   0  {vdd}
vcore_hv   vdd_hv     0  {vdd_pixel}

* Gain lines from the shared block, at gain 8 unless a row sets another
.param gain = 8
xgain     sel2 sel2_b sel4 sel4_b sel8 sel8_b gnd2 gnd4 gnd8 vdd_core vdd_hv 0 static_gain gain={gain}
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
xamp       col out vref rst_a nbias ncasc pbias pcasc
+         sel2 sel2_b sel4 sel4_b sel8 sel8_b gnd2 gnd4 gnd8 vdd_core vdd_hv 0 column_amp
xsh        out hold ramp sample vdd_core vdd_hv 0                        sample_hold
xcmp       hold comp vref rc1 rc2 nbias pbias vdd_core 0                 comparator
xwout      out  0 cparasitic c=10f   $ amplifier to sample switch, estimate
xwhold     hold 0 cparasitic c=10f   $ hold to Cc, estimate

* ----------------------------------------------------------------------------
* Operating point of the floating nodes
* ----------------------------------------------------------------------------
* Each node that only capacitors and gates touch in the sampling state gets a
* noiseless DC path that closes a loop, so the operating point needs no
* search: the amplifier input to its own output through a level shift that
* the control section sets, B and C to their stages' outputs, and hold to the
* amplifier's output. Searches that railed the amplifier on the way lost
* convergence at the slow corner. These paths are 1e12 H, which carries the
* pA of leakage with no drop and resonates with the node below 1 Hz. A
* resistor high enough to open the loops at the ramp's frequencies let the
* leakage move C by 20 mV to 360 mV, and the extracted amplifier's input by
* 47 mV at 85 C.
vfd_op     fd_op   0 2.4
rfd_op     fd      fd_op        1T noisy=0
vshift_op  in_op   out          0
lin_op     xamp.in in_op        1e12
lb_op      xcmp.b  xcmp.out1    1e12
lc_op      xcmp.c  xcmp.out2    1e12
lhold_op   hold    out          1e12

* The amplifier's held gates keep what their masters gave them in reset,
* through 1 GOhm so that sub-pA junction leakage cannot move them. Their
* poles lie below 200 Hz.
rload_op   xamp.pload   xamp.pmaster 1G noisy=0
rcasc_op   xamp.ncasc_h ncasc        1G noisy=0

* simulation temperature, for the kT/C terms
btemp      temp_c  0 V = temper
rtemp      temp_c  0 1Meg noisy=0

.csparam cs_vdd    = {vdd}
.csparam cs_target = {out_target}
.csparam cs_gain   = {gain}

.control
set num_threads=1
set filetype=ascii

* With no shift the amplifier input sits on its own output, the trip point.
* The shift that puts out on its target is the trip point less the target,
* because the loop holds the input within a mV of the trip point.
op
let shift = v(xamp.in) - cs_target
alter vshift_op dc = $&shift
op
let out_op_v = v(out)
let b_op_v = v(xcmp.b)
let b_stage_v = v(xcmp.out1)
let c_op_v = v(xcmp.c)
let out2_op_v = v(xcmp.out2)
echo c_op_v = $&c_op_v
echo out2_op_v = $&out2_op_v
let temp_k = v(temp_c) + 273.15
set out_op_v = $&out_op_v
set target = $&cs_target
echo temp_k = $&temp_k
echo out_op_v = $&out_op_v
echo b_op_v = $&b_op_v
if abs(out_op_v - $target) > 5m
  echo Error: out sits at $&out_op_v V, more than 5 mV from its target
end
if abs(b_op_v - b_stage_v) > 5m
  echo Error: B sits more than 5 mV from its auto-zero level
end
if abs(c_op_v - out2_op_v) > 5m
  echo Error: C sits more than 5 mV from its auto-zero level
end

* chain: column to hold in the sampling state
alter vinput ac = 1
ac dec 10 1k 100k
meas ac chain_gain find vm(hold) at=10k
noise v(hold) vinput dec 20 1 1g 1
setplot previous
write chain.raw
alter vinput ac = 0

* Conversion state, sample open. hold keeps the amplifier's output level and
* B and C their auto-zero levels through their paths.
alter vsample dc = 0
op
let hold_op_v = v(hold)
echo hold_op_v = $&hold_op_v
if abs(hold_op_v - $out_op_v) > 5m
  echo Error: hold sits more than 5 mV from the sampled level
end

* comparator: hold to stage 2 output
* The gains are read at 100 kHz, where the paths on B and C no longer close
* a loop around either stage and stage 1's pole is still 15 times higher.
alter vramp ac = 1
ac dec 10 10k 1meg
meas ac hold_gain find vm(hold) at=100k
meas ac b_gain find vm(xcmp.b) at=100k
meas ac out1_gain find vm(xcmp.out1) at=100k
meas ac out2_gain find vm(xcmp.out2) at=100k
let compare_gain = out2_gain / hold_gain
let stage1_gain = out1_gain / b_gain
echo compare_gain = $&compare_gain
echo stage1_gain = $&stage1_gain
noise v(xcmp.out2) vramp dec 20 1 1g 1
setplot previous
write compare.raw

* constants of the estimate
* The reset sample is taken when rc2 opens (cycle 95) and the signal sample
* when sample opens (cycle 200). The comparator's own noise counts from rc1
* (cycle 85) to its decision: cycle 213 for a dark pixel, which is the read
* noise, and at most cycle 1229 at full scale, where shot noise is far larger.
echo cds_delta_t = 4.2e-6
echo dark_delta_t = 5.12e-6
echo full_scale_delta_t = 45.76e-6
echo gain_setting = $&cs_gain
echo cc_ff = 496.5
echo node_b_ff = 499.3
echo node_c_ff = 108
.endc
.end

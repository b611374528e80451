loop: column amplifier loop gain and phase margin
* ============================================================================
* loop.sp  Amplifier loop gain in amplify and reset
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
vramp     ramp      0       0.6

* ----------------------------------------------------------------------------
* Amplify: rst_a low
* ----------------------------------------------------------------------------
vctla     ctla      0       1.2
xinva     rsta ctla vdd 0 sg13g2_inv_1
vcola     colasrc   0       1.5
rcola     colasrc   cola    5k
xccola    cola      0       cap_cmim w=25.8u l=25.8u
xampa     cola outa vref rsta nbias ncasc pbias pcasc
+         sel2 sel2_b sel4 sel4_b sel8 sel8_b gnd2 gnd4 gnd8 vdd vdd_hv 0 column_amp
xsha      outa holda ramp vdd vdd vdd_hv 0 sample_hold
xcmpa     holda compa vref vdd vdd nbias pbias vdd 0 comparator

* The Cfb-to-output switch is held open through its gate and copied here,
* so that the loop passes through the injection sources vza and iza.
vkilla    xampa.g3  0       0
xrepa     breaka vdd_hv xampa.fb 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
vza       outa      breaka  dc 0 ac 0
iza       0         outa    dc 0 ac 0

* The virtual ground touches only capacitors, a gate and an off switch, so
* it gets a 1 TOhm path to a source that the search below sets.
rholda    xampa.in  seta    1e12

* The held gates keep what their masters gave them in reset. Their paths are
* 1 GOhm, because sub-pA junction leakage across 1 TOhm moved them by tenths
* of a volt. Their poles lie below 200 Hz, far under the loops' bandwidth.
rloada    xampa.pload   xampa.pmaster 1e9
rcasca    xampa.ncasc_h ncasc         1e9
* The operating point is found by a DC loop rather than a search: the source
* rides on the reset copy's output, which sits at the trip point, and adds
* 100 times the output's error, bounded to 0.5 V so that the input stays
* inside the devices' range. A bisection railed the output on the way and lost convergence at the
* slow and fast corners. The 1 TOhm path cuts this loop off above 1 Hz, so
* loop gains are read at 10 kHz, on the plateau.
vtarget   target    0       0.35
bseta     seta      0       V = V(outr) + 0.5 * tanh(200 * (V(outa) - V(target)))

* ----------------------------------------------------------------------------
* Reset: rst_a high
* ----------------------------------------------------------------------------
vctlr     ctlr      0       0
xinvr     rstr ctlr vdd 0 sg13g2_inv_1
vcolr     colrsrc   0       1.5
rcolr     colrsrc   colr    5k
xccolr    colr      0       cap_cmim w=25.8u l=25.8u
xampr     colr outr vref rstr nbias ncasc pbias pcasc
+         sel2 sel2_b sel4 sel4_b sel8 sel8_b gnd2 gnd4 gnd8 vdd vdd_hv 0 column_amp
xshr      outr holdr ramp vdd vdd vdd_hv 0 sample_hold
xcmpr     holdr compr vref vdd vdd nbias pbias vdd 0 comparator

* The input-to-output switch is held open and copied in the same way.
vkillr    xampr.g1  0       0
xrepr     breakr vdd_hv xampr.in 0 sg13_hv_nmos w=0.4u l=0.45u as=0.136p ad=0.136p ps=1.48u pd=1.48u
vzr       outr      breakr  dc 0 ac 0
izr       0         outr    dc 0 ac 0
rloadr    xampr.pload   xampr.pmaster 1e9
rcascr    xampr.ncasc_h ncasc         1e9

* ----------------------------------------------------------------------------
* Comparator auto-zero loops
* ----------------------------------------------------------------------------
.include autozero_loops.sp

.control
set num_threads=1
set units=degrees

* ----------------------------------------------------------------------------
* Operating point, out at 0.35 V
* ----------------------------------------------------------------------------
op
let out_op_v = v(outa)
echo out_op_v = $&out_op_v
if abs(out_op_v - 0.35) > 5m
  echo Error: out sits at $&out_op_v V, more than 5 mV from 0.35 V
end

* ----------------------------------------------------------------------------
* Double injection, voltage then current
* ----------------------------------------------------------------------------
alter @vza[acmag] = 1
alter @vzr[acmag] = 1
ac dec 20 10 1g
set voltage_plot = $curplot
let tva = -v(outa)/v(breaka)
let tvr = -v(outr)/v(breakr)
alter @vza[acmag] = 0
alter @vzr[acmag] = 0
alter @iza[acmag] = 1
alter @izr[acmag] = 1
ac dec 20 10 1g
let tia = (1 - i(vza))/i(vza)
let tir = (1 - i(vzr))/i(vzr)
let tva = {$voltage_plot}.tva
let tvr = {$voltage_plot}.tvr
let ta = (tva*tia - 1)/(tva + tia + 2)
let tr = (tvr*tir - 1)/(tvr + tir + 2)
let tadb = db(ta)
let trdb = db(tr)
let taph = cph(ta)
let trph = cph(tr)
meas ac amplify_ugf_hz when tadb=0 fall=1
meas ac reset_ugf_hz when trdb=0 fall=1
meas ac amplify_phase find taph at=amplify_ugf_hz
meas ac reset_phase find trph at=reset_ugf_hz
meas ac amplify_loopgain_db find tadb at=10k
meas ac reset_loopgain_db find trdb at=10k
let amplify_pm_deg = 180 + amplify_phase
let reset_pm_deg = 180 + reset_phase
print amplify_pm_deg reset_pm_deg
alter @iza[acmag] = 0
alter @izr[acmag] = 0

* ----------------------------------------------------------------------------
* Loop gain at full scale, out at 0.866 V
* ----------------------------------------------------------------------------
alter vtarget dc = 0.866
op
let fs_out_op_v = v(outa)
echo fs_out_op_v = $&fs_out_op_v
if abs(fs_out_op_v - 0.866) > 5m
  echo Error: out sits at $&fs_out_op_v V, more than 5 mV from 0.866 V
end
alter @vza[acmag] = 1
ac dec 20 1k 100k
set voltage_plot = $curplot
let tvfs = -v(outa)/v(breaka)
alter @vza[acmag] = 0
alter @iza[acmag] = 1
ac dec 20 1k 100k
let tifs = (1 - i(vza))/i(vza)
let tvfs = {$voltage_plot}.tvfs
let tfs = (tvfs*tifs - 1)/(tvfs + tifs + 2)
let tfsdb = db(tfs)
meas ac loopgain_fs_db find tfsdb at=10k
alter @iza[acmag] = 0

.endc
.end

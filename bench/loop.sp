loop: column amplifier loop gain and phase margin
* ============================================================================
* loop.sp  Amplifier loop gain in amplify and reset
* ============================================================================
.include ../circuit/column_bias.sp
.include ../circuit/column_amp.sp

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vdd       vdd       0       {vdd}
vhv       vdd_hv    0       {vdd_pixel}
iref      vdd       iref    1u
rirefpar  vdd       iref    10meg
xbias     iref nbias ncasc pbias pcasc sbias scasc vdd 0 column_bias

vrefsrc   vrefsrc   0       0.35
rref      vrefsrc   vref    1k
cref      vref      0       10p

* ----------------------------------------------------------------------------
* Amplify: rst_a low
* ----------------------------------------------------------------------------
vctla     ctla      0       1.2
xinva     rsta ctla vdd 0 sg13g2_inv_1
vcola     colasrc   0       1.5
rcola     colasrc   cola    5k
xccola    cola      0       cap_cmim w=25.8u l=25.8u
xampa     cola outa vref rsta nbias ncasc pbias pcasc vdd vdd_hv 0 column_amp
xswa      outa vdd_hv holda 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcha      holda     0       cap_cmim w=25.8u l=25.8u

* The Cfb-to-output switch is held open through its gate and copied here,
* so that the loop passes through the injection sources vza and iza.
vkilla    xampa.g3  0       0
xrepa     breaka vdd_hv xampa.fb 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
vza       outa      breaka  dc 0 ac 0
iza       0         outa    dc 0 ac 0

* The virtual ground touches only capacitors, a gate and an off switch, so
* it gets a 1 TOhm path to a source that the search below sets.
rholda    xampa.in  seta    1e12
vseta1    seta1     0       0.5
vseta2    seta      seta1   0

* ----------------------------------------------------------------------------
* Reset: rst_a high
* ----------------------------------------------------------------------------
vctlr     ctlr      0       0
xinvr     rstr ctlr vdd 0 sg13g2_inv_1
vcolr     colrsrc   0       1.5
rcolr     colrsrc   colr    5k
xccolr    colr      0       cap_cmim w=25.8u l=25.8u
xampr     colr outr vref rstr nbias ncasc pbias pcasc vdd vdd_hv 0 column_amp
xswr      outr vdd_hv holdr 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xchr      holdr     0       cap_cmim w=25.8u l=25.8u

* The input-to-output switch is held open and copied in the same way.
vkillr    xampr.g1  0       0
xrepr     breakr vdd_hv xampr.in 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
vzr       outr      breakr  dc 0 ac 0
izr       0         outr    dc 0 ac 0

* ----------------------------------------------------------------------------
* Comparator auto-zero loops
* ----------------------------------------------------------------------------
* Reserved for the comparator stages with rc1 and rc2 closed.

.control
set num_threads=1
set units=degrees

* ----------------------------------------------------------------------------
* Operating point search, out at 0.35 V
* ----------------------------------------------------------------------------
* The reset copy sits at the trip point, where the amplify copy's input
* must also sit, so the sweeps start there and run from a high input down,
* because a sweep that starts with the output railed high fails to converge
* at the slow and fast corners. Two sources are in series because a control
* variable holds six digits and the amplifier's DC gain needs about ten.
set target = 0.35
alter vseta1 dc = 1.0
alter vseta2 dc = 0
op
let start = v(outr) - 4m
alter vseta1 dc = $&start
dc vseta2 8m 0 -40u
meas dc medium when v(outa)=$target
let lo = medium + 80u
let hi = medium - 80u
dc vseta2 $&lo $&hi -800n
meas dc fine when v(outa)=$target
let lo = fine + 2u
let hi = fine - 2u
dc vseta2 $&lo $&hi -20n
meas dc finest when v(outa)=$target
alter vseta2 dc = $&finest
op
let out_op_v = v(outa)
let reset_out_op_v = v(outr)
print out_op_v reset_out_op_v
if abs(out_op_v - $target) > 5m
  echo Error: operating point search missed, out off target by more than 5 mV
  let out_op_v = unset_operating_point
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
meas ac amplify_loopgain_db find tadb at=10
meas ac reset_loopgain_db find trdb at=10
let amplify_pm_deg = 180 + amplify_phase
let reset_pm_deg = 180 + reset_phase
print amplify_pm_deg reset_pm_deg
alter @iza[acmag] = 0
alter @izr[acmag] = 0

* ----------------------------------------------------------------------------
* Loop gain at full scale, out at 0.866 V
* ----------------------------------------------------------------------------
set target = 0.866
alter vseta1 dc = 1.0
alter vseta2 dc = 0
op
let start = v(outr) - 4m
alter vseta1 dc = $&start
dc vseta2 8m 0 -40u
meas dc medium when v(outa)=$target
let lo = medium + 80u
let hi = medium - 80u
dc vseta2 $&lo $&hi -800n
meas dc fine when v(outa)=$target
let lo = fine + 2u
let hi = fine - 2u
dc vseta2 $&lo $&hi -20n
meas dc finest when v(outa)=$target
alter vseta2 dc = $&finest
op
let fs_out_op_v = v(outa)
print fs_out_op_v
if abs(fs_out_op_v - $target) > 5m
  echo Error: operating point search missed, out off target by more than 5 mV
  let fs_out_op_v = unset_operating_point
end
alter @vza[acmag] = 1
ac dec 20 10 100k
set voltage_plot = $curplot
let tvfs = -v(outa)/v(breaka)
alter @vza[acmag] = 0
alter @iza[acmag] = 1
ac dec 20 10 100k
let tifs = (1 - i(vza))/i(vza)
let tvfs = {$voltage_plot}.tvfs
let tfs = (tvfs*tifs - 1)/(tvfs + tifs + 2)
let tfsdb = db(tfs)
meas ac loopgain_fs_db find tfsdb at=10
.endc
.end

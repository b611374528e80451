* ============================================================================
* autozero_loops.sp  Comparator auto-zero loops, opened at B and C
* ============================================================================
* Included by a deck that supplies vdd, vdd_hv, vref, nbias and pbias.

* ----------------------------------------------------------------------------
* hold at the reset level
* ----------------------------------------------------------------------------
* Copy of the closed sample switch, and the storage
vholdsrc  holdsrc   0       0.35
xsample   holdsrc vdd_hv hold 0 sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xstore    hold      0       cap_cmim w=25.8u l=25.8u

* ----------------------------------------------------------------------------
* Comparator with rc1 and rc2 open
* ----------------------------------------------------------------------------
vhigh     high      0       {vdd}
xirc1     rc1 high vdd 0 sg13g2_inv_1
xirc2     rc2 high vdd 0 sg13g2_inv_1
xcmp      hold comp vref rc1 rc2 nbias pbias vdd 0 comparator
xlatch    latch_n comp vdd 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* Loop inputs
* ----------------------------------------------------------------------------
* B and C follow their own stage's output through 1 GOhm and 1 uF, so the
* DC point is the auto-zero point without a search, and above 1 Hz the AC
* drive is the source alone.
rlp1      xcmp.out1 lp1     1G
clp1      lp1       0       1u
ebf1      bsrc1     0       lp1 0 1
vb        xcmp.b    bsrc1   dc 0 ac 0
rlp2      xcmp.out2 lp2     1G
clp2      lp2       0       1u
ebf2      csrc2     0       lp2 0 1
vc        xcmp.c    csrc2   dc 0 ac 0

* ----------------------------------------------------------------------------
* Stage 1 return, switch trio and load of B
* ----------------------------------------------------------------------------
* The trio copies xs1a, xs1b and xs1r as they stand in auto-zero, and the
* load copies what B carries: the 10 Cc units, xm1b and the drawn wiring.
* The copy of xm1b has its source, well and drain on buffers of t1 and out1,
* so its gate current matches the block's own device without taking tail
* current. The wiring is read from the extracted layout and must be kept
* equal to it.
xr1a      xcmp.out1 vdd ret1m 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr1b      ret1m vdd ret1 0      sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr1r      ret1m 0 vref 0        sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

xl1c1     ret1      0       cap_cmim w=5.7u l=5.7u
xl1c2     ret1      0       cap_cmim w=5.7u l=5.7u
xl1c3     ret1      0       cap_cmim w=5.7u l=5.7u
xl1c4     ret1      0       cap_cmim w=5.7u l=5.7u
xl1c5     ret1      0       cap_cmim w=5.7u l=5.7u
xl1c6     ret1      0       cap_cmim w=5.7u l=5.7u
xl1c7     ret1      0       cap_cmim w=5.7u l=5.7u
xl1c8     ret1      0       cap_cmim w=5.7u l=5.7u
xl1c9     ret1      0       cap_cmim w=5.7u l=5.7u
xl1c10    ret1      0       cap_cmim w=5.7u l=5.7u
et1       tail1     0       xcmp.t1 0 1
eo1       drain1    0       xcmp.out1 0 1
xl1m      drain1 ret1 tail1 tail1 sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xl1wo     ret1      drain1  cparasitic c=0.18f
xl1wt     ret1      tail1   cparasitic c=0.46f
xl1w      ret1      0       cparasitic c=17.0f

* ----------------------------------------------------------------------------
* Stage 2 return, switch trio and load of C
* ----------------------------------------------------------------------------
* Copies as for stage 1, with the 2 Cp units and xm2b
xr2a      xcmp.out2 vdd ret2m 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr2b      ret2m vdd ret2 0      sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr2r      ret2m 0 vref 0        sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

xl2c1     ret2      0       cap_cmim w=5.7u l=5.7u
xl2c2     ret2      0       cap_cmim w=5.7u l=5.7u
et2       tail2     0       xcmp.t2 0 1
eo2       drain2    0       xcmp.out2 0 1
xl2m      drain2 ret2 tail2 tail2 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl2wo     ret2      drain2  cparasitic c=0.49f
xl2wt     ret2      tail2   cparasitic c=1.30f
xl2w      ret2      0       cparasitic c=10.8f

.control
set num_threads=1
set units=degrees

* ----------------------------------------------------------------------------
* Auto-zero points
* ----------------------------------------------------------------------------
op
let b_az = v(xcmp.b)
let out1_az = v(xcmp.out1)
let c_az = v(xcmp.c)
let out2_az = v(xcmp.out2)
echo b_az_v = $&b_az
echo out1_az_v = $&out1_az
echo c_az_v = $&c_az
echo out2_az_v = $&out2_az
if abs(out1_az - b_az) > 1m
  echo Error: stage 1 is not at its auto-zero point, out1 at $&out1_az V and B at $&b_az V
end
if abs(out2_az - c_az) > 1m
  echo Error: stage 2 is not at its auto-zero point, out2 at $&out2_az V and C at $&c_az V
end

* ----------------------------------------------------------------------------
* Stage 1 loop
* ----------------------------------------------------------------------------
alter vb acmag = 1
ac dec 40 1k 10G
let t1 = -v(ret1) / v(xcmp.b)
let t1db = db(t1)
let t1ph = cph(t1)
meas ac stage1_ugf_hz when t1db=0 fall=1
meas ac stage1_phase find t1ph at=stage1_ugf_hz
let stage1_gain_db = t1db[0]
let stage1_pm_deg = 180 + stage1_phase
print stage1_gain_db stage1_pm_deg
set stage1_pm = $&stage1_pm_deg

* ----------------------------------------------------------------------------
* Stage 2 loop
* ----------------------------------------------------------------------------
alter vb acmag = 0
alter vc acmag = 1
ac dec 40 1k 10G
let t2 = -v(ret2) / v(xcmp.c)
let t2db = db(t2)
let t2ph = cph(t2)
meas ac stage2_ugf_hz when t2db=0 fall=1
meas ac stage2_phase find t2ph at=stage2_ugf_hz
let stage2_gain_db = t2db[0]
let stage2_pm_deg = 180 + stage2_phase
print stage2_gain_db stage2_pm_deg
alter vc acmag = 0

* ----------------------------------------------------------------------------
* Worse loop
* ----------------------------------------------------------------------------
let autozero_pm_deg = stage2_pm_deg
if $stage1_pm < stage2_pm_deg
  let autozero_pm_deg = $stage1_pm
end
print autozero_pm_deg
.endc

* ============================================================================
* loop_autozero.sp  Comparator auto-zero loops, opened at B and C
* ============================================================================
* rc1 and rc2 are held open, and each loop is closed instead through a copy
* of its switch pair into a copy of the load on B or C. B and C are driven by
* sources whose DC levels a search sets to the auto-zero point (output equal
* to input), so the loop gain is read at the state the stage has when rc1 or
* rc2 is closed.

.include ../circuit/column_bias.sp
.include ../circuit/comparator.sp

* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------
vdd     vdd     0  {vdd}
vss     vss     0  0
iref    vss     iref  1u
rref    iref    vss   10Meg
vvref   vref_level 0  0.35
rvref   vref_level vref  1k
cvref   vref    0  10p
xbias   iref nbias ncasc pbias pcasc sbias scasc vdd vss column_bias

* hold sits at the reset level, driven through the sample switch
vhold   hold    0  0.35

* ----------------------------------------------------------------------------
* Comparator with rc1 and rc2 open
* ----------------------------------------------------------------------------
vrc1    rc1_n   0  {vdd}
vrc2    rc2_n   0  {vdd}
xirc1   rc1  rc1_n vdd vss sg13g2_inv_1
xirc2   rc2  rc2_n vdd vss sg13g2_inv_1
xcmp    hold comp vref rc1 rc2 nbias pbias vdd vss comparator
xlatch  latch_n comp vdd vss sg13g2_inv_1

* ----------------------------------------------------------------------------
* Loop inputs and returns
* ----------------------------------------------------------------------------
vb      xcmp.b  0  dc 0.35 ac 1
vc      xcmp.c  0  dc 0.35 ac 0

xr1a    xcmp.out1 vdd ret1m 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr1b    ret1m  vdd  ret1   0  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl1c1   ret1   0  cap_cmim w=5.7u l=5.7u
xl1c2   ret1   0  cap_cmim w=5.7u l=5.7u
xl1c3   ret1   0  cap_cmim w=5.7u l=5.7u
xl1c4   ret1   0  cap_cmim w=5.7u l=5.7u
xl1c5   ret1   0  cap_cmim w=5.7u l=5.7u
xl1c6   ret1   0  cap_cmim w=5.7u l=5.7u
xl1c7   ret1   0  cap_cmim w=5.7u l=5.7u
xl1c8   ret1   0  cap_cmim w=5.7u l=5.7u
xl1c9   ret1   0  cap_cmim w=5.7u l=5.7u
xl1c10  ret1   0  cap_cmim w=5.7u l=5.7u
xl1g    ret1   0  cparasitic c=4f   $ estimate, B wiring and the stage 1 gate

xr2a    xcmp.out2 vdd ret2m 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr2b    ret2m  vdd  ret2   0  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl2c1   ret2   0  cap_cmim w=5.7u l=5.7u
xl2c2   ret2   0  cap_cmim w=5.7u l=5.7u
xl2g    ret2   0  cparasitic c=4f   $ estimate, C wiring and the stage 2 gate

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Auto-zero points, bisection bounded by count
* ----------------------------------------------------------------------------
let low = 0.15
let high = 0.6
let count = 0
while count < 40
  let mid = (low + high) / 2
  alter vb dc = mid
  op
  if v(xcmp.out1) > mid
    let low = mid
  else
    let high = mid
  end
  let count = count + 1
end
let out1_az = v(xcmp.out1)
set b_az = $&mid
set out1_az = $&out1_az
let error1_mv = abs(out1_az - mid) * 1000
set error1_mv = $&error1_mv

let low = 0.15
let high = 0.6
let count = 0
while count < 40
  let mid = (low + high) / 2
  alter vc dc = mid
  op
  if v(xcmp.out2) > mid
    let low = mid
  else
    let high = mid
  end
  let count = count + 1
end
let out2_az = v(xcmp.out2)
let error2_mv = abs(out2_az - mid) * 1000
echo b_az_v = $b_az
echo out1_az_v = $out1_az
echo c_az_v = $&mid
echo out2_az_v = $&out2_az
echo az_error1_mv = $error1_mv
echo az_error2_mv = $&error2_mv


* ----------------------------------------------------------------------------
* Loop gains
* ----------------------------------------------------------------------------
ac dec 40 1k 10G
let t1 = -v(ret1) / v(xcmp.b)
let t1db = db(t1)
let t1ph = cph(t1) * 180 / pi
meas ac f1_unity when t1db=0 fall=1
meas ac ph1 find t1ph at=f1_unity
let a1 = t1db[0]
let pm1 = 180 + ph1
echo stage1_gain_db = $&a1
echo stage1_pm_deg = $&pm1
set pm1 = $&pm1

alter vb acmag = 0
alter vc acmag = 1
ac dec 40 1k 10G
let t2 = -v(ret2) / v(xcmp.c)
let t2db = db(t2)
let t2ph = cph(t2) * 180 / pi
meas ac f2_unity when t2db=0 fall=1
meas ac ph2 find t2ph at=f2_unity
let a2 = t2db[0]
let pm2 = 180 + ph2
echo stage2_gain_db = $&a2
echo stage2_pm_deg = $&pm2

let pm_worst = pm2
if $pm1 < pm2
  let pm_worst = $pm1
end
echo autozero_pm_deg = $&pm_worst
.endc
.end

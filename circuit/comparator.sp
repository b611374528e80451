* ============================================================================
* comparator.sp  Two-stage auto-zeroed ramp comparator
* ============================================================================

.subckt comparator hold comp vref rc1 rc2 nbias pbias vdd vss

* ----------------------------------------------------------------------------
* Coupling capacitor Cc, 10 units, top plate on B
* ----------------------------------------------------------------------------
xcc1    b     hold  cap_cmim w=5.7u l=5.7u
xcc2    b     hold  cap_cmim w=5.7u l=5.7u
xcc3    b     hold  cap_cmim w=5.7u l=5.7u
xcc4    b     hold  cap_cmim w=5.7u l=5.7u
xcc5    b     hold  cap_cmim w=5.7u l=5.7u
xcc6    b     hold  cap_cmim w=5.7u l=5.7u
xcc7    b     hold  cap_cmim w=5.7u l=5.7u
xcc8    b     hold  cap_cmim w=5.7u l=5.7u
xcc9    b     hold  cap_cmim w=5.7u l=5.7u
xcc10   b     hold  cap_cmim w=5.7u l=5.7u

* ----------------------------------------------------------------------------
* Stage 1, 4 uA
* ----------------------------------------------------------------------------
* The tail carries 4 uA because stage 1's thermal noise, referred back through
* Cc and the amplifier, set the input noise at 85 C.
xt1a    t1    pbias vdd   vdd  sg13_lv_pmos w=4u   l=1u   as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ tail unit, 1 uA
xt1b    t1    pbias vdd   vdd  sg13_lv_pmos w=4u   l=1u   as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ tail unit, 1 uA
xt1c    t1    pbias vdd   vdd  sg13_lv_pmos w=4u   l=1u   as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ tail unit, 1 uA
xt1d    t1    pbias vdd   vdd  sg13_lv_pmos w=4u   l=1u   as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ tail unit, 1 uA
xm1a    m1    vref  t1    t1   sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ pair, 1.7 uA/um, gm/ID 13 (lv_pmos_0p5)
xm1b    out1  b     t1    t1   sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ pair, narrow to keep gate tunnelling off B
xn1a    m1    m1    vss   vss  sg13_lv_nmos w=1u   l=1u   as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ mirror, 1 uA/um, gm/ID 20 (lv_nmos_1)
xn1b    out1  m1    vss   vss  sg13_lv_nmos w=1u   l=1u   as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ mirror

* Output clamp
* A bright line rails stage 1 for up to 1024 codes. The common-gate device is
* 1/107 of the replica on vref, so it passes under 10 nA at the auto-zero
* point. Once out1 falls about 0.1 V below that point it takes more than its
* 0.1 uA source and pulls d1 down, and the pull-up then carries the mirror's
* current. out1 and C so stay near their auto-zero levels, where the inner
* rc2 device and the stage-2 gate leak little onto C. The unit from d1 to
* out1 damps the clamp loop, which otherwise broke into a relaxation
* oscillation.
xcb     vc1   pbias vdd   vdd  sg13_lv_pmos w=4u   l=1u   as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  $ unit, 1 uA into vref
xcr     vc1   vc1   vref  vss  sg13_lv_nmos w=8u   l=1u   as=2.72p  ad=2.72p  ps=16.68u pd=16.68u $ replica, 0.12 uA/um, gm/ID 28
xcg     d1    vc1   out1  vss  sg13_lv_nmos w=0.3u l=4u   as=0.102p ad=0.102p ps=1.28u  pd=1.28u  $ common gate, 1/107 of the replica
xcs     d1    pbias vdd   vdd  sg13_lv_pmos w=0.4u l=1u   as=0.136p ad=0.136p ps=1.48u  pd=1.48u  $ tenth unit, 0.1 uA
xcp     out1  d1    vdd   vdd  sg13_lv_pmos w=1u   l=0.5u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ pull-up, 4 uA at 0.5 V of drive
xcc     d1    out1  cap_cmim w=5.7u l=5.7u                                                         $ 50 fF damping

* Auto-zero switch rc1
* The middle node goes to vref while rc1 is low, so the device on B sees a
* gate 0.35 V below its source and leaks far less at 85 C.
xs1a    out1  rc1_s mid1  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs1b    mid1  rc1_s b     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs1r    mid1  rc1_z vref  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Noise bandwidth limit, 2 units
* Without it stage 1's bandwidth reaches 100 MHz, and its thermal noise over
* that band was most of the channel's noise. 100 fF holds its unity-gain
* frequency near 5 MHz, a delay of about one code that the ramp's lead on
* the count takes up. A larger load slowed stage 1 so much that it still
* moved after rc2 opened, and a dark line then failed to release the
* comparator at the pedestal.
xlim1   out1  vss   cap_cmim w=5.7u l=5.7u
xlim2   out1  vss   cap_cmim w=5.7u l=5.7u

* ----------------------------------------------------------------------------
* Pass capacitor Cp, 2 units, top plate on C
* ----------------------------------------------------------------------------
xcp1    c     out1  cap_cmim w=5.7u l=5.7u
xcp2    c     out1  cap_cmim w=5.7u l=5.7u

* ----------------------------------------------------------------------------
* Stage 2, 2 uA
* ----------------------------------------------------------------------------
xt2a    t2    pbias vdd   vdd  sg13_lv_pmos w=4u   l=1u   as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ tail unit, 1 uA
xt2b    t2    pbias vdd   vdd  sg13_lv_pmos w=4u   l=1u   as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ tail unit, 1 uA
xm2a    m2    vref  t2    t2   sg13_lv_pmos w=2u   l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ pair, gm/ID 18 (lv_pmos_0p5)
xm2b    out2  c     t2    t2   sg13_lv_pmos w=2u   l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ pair
xn2a    m2    m2    vss   vss  sg13_lv_nmos w=1u   l=2u   as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ mirror, gm/ID 24 (lv_nmos_2), long for gain
xn2b    out2  m2    vss   vss  sg13_lv_nmos w=1u   l=2u   as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ mirror

* Auto-zero switch rc2, same scheme as rc1
xs2a    out2  rc2_s mid2  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs2b    mid2  rc2_s c     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs2r    mid2  rc2_z vref  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------
* Stage 2 rests at its auto-zero level near 0.35 V, so a plain inverter there
* conducts both ways. The input device here is weak and its load is a 0.25 uA
* source, so the stage draws at most 0.25 uA at any level and trips between
* 0.41 V (fast) and 0.54 V (slow), above the auto-zero level and below the
* released level of stage 2 (0.64 V at fast, 0.80 V at slow). The buffers
* see a full swing.
xon     o3    out2  vss   vss  sg13_lv_nmos w=0.15u l=8u  as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ weak input
xos     o3    pbias vdd   vdd  sg13_lv_pmos w=1u   l=1u   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ quarter unit, 0.25 uA
xb1n    o4    o3    vss   vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xb1p    o4    o3    vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xb2n    comp  o4    vss   vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xb2p    comp  o4    vdd   vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Auto-zero switch drivers
* ----------------------------------------------------------------------------
* Each switch gate falls through an nbias-starved inverter into 50 fF, about
* 60 ns, so the stage's own loop takes back the channel charge while the
* switch is still closing. The vref clamp of the middle node closes only
* after that gate is below 0.3 V, through an inverter skewed low.
xr1n    rc1_n rc1   vss   vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr1p    rc1_n rc1   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg1p    rc1_s rc1_n vdd   vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg1n    rc1_s rc1_n g1x   vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg1b    g1x   nbias vss   vss  sg13_lv_nmos w=2u   l=1u   as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ unit, 1 uA while the edge lasts
xg1c    rc1_s vss   cap_cmim w=5.7u l=5.7u
xz1p    rc1_z rc1_s vdd   vdd  sg13_lv_pmos w=0.3u l=1u   as=0.102p ad=0.102p ps=1.28u pd=1.28u
xz1n    rc1_z rc1_s vss   vss  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

xr2n    rc2_n rc2   vss   vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr2p    rc2_n rc2   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg2p    rc2_s rc2_n vdd   vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg2n    rc2_s rc2_n g2x   vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg2b    g2x   nbias vss   vss  sg13_lv_nmos w=2u   l=1u   as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ unit, 1 uA while the edge lasts
xg2c    rc2_s vss   cap_cmim w=5.7u l=5.7u
xz2p    rc2_z rc2_s vdd   vdd  sg13_lv_pmos w=0.3u l=1u   as=0.102p ad=0.102p ps=1.28u pd=1.28u
xz2n    rc2_z rc2_s vss   vss  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends comparator

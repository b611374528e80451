* ============================================================================
* switches.sp  On-resistance of every channel switch over its range
* ============================================================================
* Each switch is the block's own device at the block's own gate level. A 10 mV
* source across it carries the current while its node is swept, and the
* worst resistance over the sweep is printed.

.param drop = 10m

vdd     vdd     0  {vdd}
vhv     vdd_hv  0  {vdd_pixel}

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------
* column_amp xsres, rst_a input to output, node near the trip point
vs_reset   s_reset  0        0.4
vd_reset   d_reset  s_reset  {drop}
xreset     d_reset  vdd_hv   s_reset  0  sg13_hv_nmos w=0.4u l=0.45u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* column_amp xsfb, Cfb plate to output
vs_fb_out  s_fb_out 0        0.6
vd_fb_out  d_fb_out s_fb_out {drop}
xfb_out    d_fb_out vdd_hv   s_fb_out 0  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* column_amp xsref, Cfb plate to vref
vs_fb_ref  s_fb_ref 0        0.35
vd_fb_ref  d_fb_ref s_fb_ref {drop}
xfb_ref    d_fb_ref vdd      s_fb_ref 0  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sample_hold xsw, out to hold
vs_sample  s_sample 0        0.6
vd_sample  d_sample s_sample {drop}
xsample    d_sample vdd_hv   s_sample 0  sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* comparator xs1a and xs1b in series, out1 to B
vs_rc1     s_rc1    0        0.35
vd_rc1     d_rc1    s_rc1    {drop}
xrc1a      d_rc1    vdd      m_rc1    0  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrc1b      m_rc1    vdd      s_rc1    0  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* comparator xs2a and xs2b in series, out2 to C
vs_rc2     s_rc2    0        0.35
vd_rc2     d_rc2    s_rc2    {drop}
xrc2a      d_rc2    vdd      m_rc2    0  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrc2b      m_rc2    vdd      s_rc2    0  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* column_amp xtnK and xtpK, a gain unit's plate to col, over the column's
* range from a 2.0 V reset down to the sink's compliance
vs_gain    s_gain   0        1.0
vd_gain    d_gain   s_gain   {drop}
xgain_n    d_gain   vdd_hv   s_gain   0       sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgain_p    d_gain   0        s_gain   vdd_hv  sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* column_amp xtgK, an unused unit's plate to vss
vs_plate   s_plate  0        0
vd_plate   d_plate  s_plate  {drop}
xplate     d_plate  vdd_hv   s_plate  0  sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Sweeps over each node's range
* ----------------------------------------------------------------------------
dc vs_reset 0.1 0.7 0.01
let ron_reset_kohm = vecmax(0.01 / abs(i(vd_reset))) / 1000
echo ron_reset_kohm = $&ron_reset_kohm
dc vs_fb_out 0.35 0.87 0.01
let ron_fb_out_kohm = vecmax(0.01 / abs(i(vd_fb_out))) / 1000
echo ron_fb_out_kohm = $&ron_fb_out_kohm
dc vs_fb_ref 0.3 0.4 0.01
let ron_fb_ref_kohm = vecmax(0.01 / abs(i(vd_fb_ref))) / 1000
echo ron_fb_ref_kohm = $&ron_fb_ref_kohm
dc vs_sample 0.35 0.87 0.01
let ron_sample_kohm = vecmax(0.01 / abs(i(vd_sample))) / 1000
echo ron_sample_kohm = $&ron_sample_kohm
dc vs_rc1 0.3 0.4 0.01
let ron_rc1_kohm = vecmax(0.01 / abs(i(vd_rc1))) / 1000
echo ron_rc1_kohm = $&ron_rc1_kohm
dc vs_rc2 0.3 0.4 0.01
let ron_rc2_kohm = vecmax(0.01 / abs(i(vd_rc2))) / 1000
echo ron_rc2_kohm = $&ron_rc2_kohm
dc vs_gain 0.3 2.0 0.01
let ron_gain_kohm = vecmax(0.01 / abs(i(vd_gain))) / 1000
echo ron_gain_kohm = $&ron_gain_kohm
dc vs_plate 0 0.1 0.01
let ron_plate_kohm = vecmax(0.01 / abs(i(vd_plate))) / 1000
echo ron_plate_kohm = $&ron_plate_kohm

.endc
.end

Trip of a bright level in a windowed and in a full ramp
* ============================================================================
* trip_drift.sp  Comparator trip drift over the full ramp
* ============================================================================

.include ../circuit/column_bias.sp
.include ../circuit/sample_hold.sp
.include ../circuit/comparator.sp

.param ramp_step = 0.5228m
.param level     = 0.6
.param window    = 520

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vdd       vdd        0  {vdd}
vhv       vdd_hv     0  {vdd_pixel}
vvref     vref_level 0  0.35
rvref     vref_level vref  1k
cvref     vref       0  10p

* ----------------------------------------------------------------------------
* Amplifier output stand-in, 40 mV line
* ----------------------------------------------------------------------------
vout      out_level  0  pwl(0 0.35 1.5u 0.35 1.6u 0.67)
rout      out_level  out  2k

* ----------------------------------------------------------------------------
* Controls through kit inverters
* ----------------------------------------------------------------------------
vsample   sample_n   0  pwl(0 0 2.5u 0 2.502u {vdd})
vrc1      rc1_n      0  pwl(0 0 1u   0 1.002u {vdd})
vrc2      rc2_n      0  pwl(0 0 1.2u 0 1.202u {vdd})
xisam     sample     sample_n vdd 0 sg13g2_inv_1
xirc1     rc1        rc1_n    vdd 0 sg13g2_inv_1
xirc2     rc2        rc2_n    vdd 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* Ramps, one code per 40 ns from 3 us
* ----------------------------------------------------------------------------
* The windowed ramp first steps by the window's 520 codes, as the convert
* bench does. The full ramp starts at code 0, so its trip comes 20.8 us later.
vrampw    rampw_level 0  pwl(0 {level} 3u {level} 3.01u {level - window * ramp_step} 33.01u {level - (window + 750) * ramp_step})
rrampw    rampw_level rampw 1k
vrampf    rampf_level 0  pwl(0 {level} 3u {level} 3.01u {level} 33.01u {level - 750 * ramp_step})
rrampf    rampf_level rampf 1k

* ----------------------------------------------------------------------------
* Two channels, each with its own bias
* ----------------------------------------------------------------------------
irefw     0  irefw  1u
rrefw     irefw  0  10Meg
xbiasw    irefw nbiasw ncascw pbiasw pcascw sbiasw scascw vdd 0 column_bias
xshw      out holdw rampw sample vdd vdd_hv 0 sample_hold
xcmpw     holdw compw vref rc1 rc2 nbiasw pbiasw vdd 0 comparator
xlatchw   latchw_n compw vdd 0 sg13g2_inv_1

ireff     0  ireff  1u
rreff     ireff  0  10Meg
xbiasf    ireff nbiasf ncascf pbiasf pcascf sbiasf scascf vdd 0 column_bias
xshf      out holdf rampf sample vdd vdd_hv 0 sample_hold
xcmpf     holdf compf vref rc1 rc2 nbiasf pbiasf vdd 0 comparator
xlatchf   latchf_n compf vdd 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* Wire loads, as in the channel top
* ----------------------------------------------------------------------------
xwout     out    0  cparasitic c=20f
xwholdw   holdw  0  cparasitic c=10f
xwholdf   holdf  0  cparasitic c=10f
xwnbw     nbiasw 0  cparasitic c=20f
xwpbw     pbiasw 0  cparasitic c=20f
xwnbf     nbiasf 0  cparasitic c=20f
xwpbf     pbiasf 0  cparasitic c=20f
xwrampw   rampw  0  cparasitic c=20f
xwrampf   rampf  0  cparasitic c=20f
xwvref    vref   0  cparasitic c=40f

.csparam cs_window = {window}

.control
set num_threads=1
save v(compw) v(compf) v(xcmpw.out1) v(xcmpf.out1)
tran 2n 32u

meas tran t_window when v(compw)=0.6 rise=1 td=3.05u
meas tran t_full   when v(compf)=0.6 rise=1 td=3.05u
let window_code = $&cs_window + (t_window - 3.01u) / 40n
let full_code   = (t_full - 3.01u) / 40n
let full_minus_window_codes = full_code - window_code
print window_code full_code full_minus_window_codes
.endc
.end

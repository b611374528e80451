* ============================================================================
* convert_channel.sp  Channel, pixel and sources of the convert bench
* ============================================================================

.include ../circuit/column.sp
.include sources.sp
.include pixel.sp
.include ramp.sp

* ----------------------------------------------------------------------------
* Line settings
* ----------------------------------------------------------------------------
.param ramp_lsb     = 0.5228m
.param ramp_level   = 0.6
.param trial_low    = 0.52f
.param trial_high   = 0.60f
.param step_mv      = 40
.param dark_shift   = 0
.param reset_shift  = 0
.param step_window  = 520
.param t_first      = 60n

* The column step is checked to 50 uV on a 1.5 V column, which the run's
* relative tolerance of 1e-4 (150 uV there) cannot resolve.
.option reltol=1e-5

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vcore      vdd_core   0  {vdd}
vcore_hv   vdd_hv     0  {vdd_pixel}
vlogic     vdd_logic  0  {vdd}
vpixel     vdd_pixel  0  {vdd_pixel}

* Three lines: a first line that settles the filtered bias gates from the
* operating point, the dark line, and the step line in its own window. The
* first line matters, because a line that follows another draws its sink
* gate's filter off the operating point, and the same trial charge read
* 0.036 mV less in the second line than in the first.
vwindow    window_code 0 pwl(0 0 {t_first + (2 * line_cycles - 3) * 40n} 0 {t_first + (2 * line_cycles - 3) * 40n + 1n} {step_window})

* ----------------------------------------------------------------------------
* Sequencer, clock and references
* ----------------------------------------------------------------------------
xclock     clk 0 clock_source
xsequencer clk comp window_code rst_a sample rc1 rc2 pix_rst tx ramp_rst ramp_en
+          gray_code valid vdd_logic 0 line_sequencer
xramp      ramp ramp_rst ramp_en window_code 0 ramp_source level={ramp_level} lsb={ramp_lsb}
xvref      vref 0 vref_source
xiref      iref 0 iref_source

* ----------------------------------------------------------------------------
* Pixel and channel
* ----------------------------------------------------------------------------
xpixel     column fd pix_rst tx vdd_logic tx_pixel vdd_logic vdd_pixel 0 pixel reset_level={2.4 + reset_shift}

* A dark line whose column rises by dark_shift during tx, which reads below
* the true dark level.
vcolumn    column_in column pwl(0 0 {t_first + (line_cycles + 100) * 40n} 0 {t_first + (line_cycles + 112) * 40n} {dark_shift})
vsense     column_in col 0
xcolumn    col comp ramp vref iref rst_a sample rc1 rc2 vdd_core vdd_hv 0 column

* photo charge, set between the lines from the calibration pixel
gphoto     fd 0 tx_pixel 0 0

* ----------------------------------------------------------------------------
* Calibration pixel
* ----------------------------------------------------------------------------
* Two copies of the pixel, each with its own sink, bias block and a copy of
* the amplifier, take a low and a high trial charge in every line. The charge
* of the step line is interpolated between their column steps in the dark
* line, because the follower's gain and the charge shared with the follower
* gate and reset junction are not known beforehand, and one trial scaled
* linearly missed 40.00 mV by 0.06 mV at the slow corner. A bias block shared
* by the two copies took the kick of both trial steps and moved the step by
* 0.07 mV, and copies that carried only Cin in place of the amplifier missed
* it by up to 0.1 mV at fast. The copies run from a supply of their own, so
* that the power figure holds only the channel.
vcal       vdd_cal 0 {vdd}

xpixel_lo  column_lo fd_lo pix_rst tx vdd_logic tx_lo vdd_logic vdd_pixel 0 pixel reset_level={2.4 + reset_shift}
xiref_lo   iref_lo 0 iref_source
xbias_lo   iref_lo nbias_lo ncasc_lo pbias_lo pcasc_lo sbias_lo scasc_lo vdd_cal 0 column_bias
xsink_lo   column_lo sbias_lo scasc_lo 0 column_sink
xamp_lo    column_lo out_lo vref rst_a nbias_lo ncasc_lo pbias_lo pcasc_lo vdd_cal vdd_hv 0 column_amp
xload_lo   out_lo 0 cap_cmim w=25.8u l=25.8u
gtrial_lo  fd_lo 0 tx_lo 0 {trial_low / (vdd_pixel * 480n)}

xpixel_hi  column_hi fd_hi pix_rst tx vdd_logic tx_hi vdd_logic vdd_pixel 0 pixel reset_level={2.4 + reset_shift}
xiref_hi   iref_hi 0 iref_source
xbias_hi   iref_hi nbias_hi ncasc_hi pbias_hi pcasc_hi sbias_hi scasc_hi vdd_cal 0 column_bias
xsink_hi   column_hi sbias_hi scasc_hi 0 column_sink
xamp_hi    column_hi out_hi vref rst_a nbias_hi ncasc_hi pbias_hi pcasc_hi vdd_cal vdd_hv 0 column_amp
xload_hi   out_hi 0 cap_cmim w=25.8u l=25.8u
gtrial_hi  fd_hi 0 tx_hi 0 {trial_high / (vdd_pixel * 480n)}

.csparam cs_vdd       = {vdd}
.csparam cs_vdd_pixel = {vdd_pixel}
.csparam cs_gain_lo   = {trial_low / (vdd_pixel * 480n)}
.csparam cs_gain_hi   = {trial_high / (vdd_pixel * 480n)}
.csparam cs_step_mv   = {step_mv}
.csparam cs_cal_stop  = {t_first + (line_cycles + 300) * 40n}
.csparam cs_dark_read = {t_first + (2 * line_cycles - 4) * 40n}
.csparam cs_step_from = {t_first + 2 * line_cycles * 40n}
.csparam cs_step_read = {t_first + (3 * line_cycles - 4) * 40n}
.csparam cs_step_to   = {t_first + 3 * line_cycles * 40n}
.csparam cs_stop      = {t_first + (3 * line_cycles + 1) * 40n}

.control
set num_threads=1
save v(column) v(column_lo) v(column_hi) v(rc2) v(sample) v(gray_code) v(valid) i(vsense)
+    i(vcore) i(vcore_hv) v(comp) v(xcolumn.out) v(xcolumn.hold) v(ramp)
stop when time = $&cs_cal_stop
tran 2n $&cs_stop 0 10n

* calibration in the dark line
meas tran lo_reset  find v(column_lo) when v(rc2)=0.6 fall=2
meas tran lo_signal find v(column_lo) when v(sample)=0.6 fall=2
meas tran hi_reset  find v(column_hi) when v(rc2)=0.6 fall=2
meas tran hi_signal find v(column_hi) when v(sample)=0.6 fall=2
let lo_step_mv = 1000 * (lo_reset - lo_signal)
let hi_step_mv = 1000 * (hi_reset - hi_signal)
let photo_gain = cs_gain_lo + (cs_step_mv - lo_step_mv) * (cs_gain_hi - cs_gain_lo) / (hi_step_mv - lo_step_mv)
echo lo_step_mv = $&lo_step_mv
echo hi_step_mv = $&hi_step_mv
alter gphoto gain = $&photo_gain
resume

* dark line
meas tran dark_gray  find v(gray_code) at=$&cs_dark_read
meas tran dark_valid find v(valid)     at=$&cs_dark_read

* step line
meas tran column_reset  find v(column) when v(rc2)=0.6 fall=3
meas tran column_signal find v(column) when v(sample)=0.6 fall=3
meas tran step_gray     find v(gray_code) at=$&cs_step_read
meas tran step_valid    find v(valid)     at=$&cs_step_read
meas tran sink_a        avg i(vsense)   from=$&cs_step_from to=$&cs_step_to
meas tran core_a        avg i(vcore)    from=$&cs_step_from to=$&cs_step_to
meas tran core_hv_a     avg i(vcore_hv) from=$&cs_step_from to=$&cs_step_to

let column_step_mv = 1000 * (column_reset - column_signal)
let column_reset_v = column_reset
let sink_ua = 1e6 * sink_a
let power_uw = 1e6 * (-core_a * cs_vdd - core_hv_a * cs_vdd_pixel + sink_a * cs_vdd_pixel)
echo column_step_mv = $&column_step_mv
echo column_reset_v = $&column_reset_v
echo sink_ua = $&sink_ua
echo power_uw = $&power_uw

if abs(column_step_mv - cs_step_mv) > 0.05
  echo Error: the column step is $&column_step_mv mV, not 40.00 +/- 0.05 mV
end
if (column_reset_v < 1.2) | (column_reset_v > 2.0)
  echo Error: the column resets to $&column_reset_v V, outside 1.2 V to 2.0 V
end
if abs(sink_ua - 4) > 0.4
  echo Error: the sink carries $&sink_ua uA, not 4 uA +/- 10 %
end
.endc

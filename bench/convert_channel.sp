* ============================================================================
* convert_channel.sp  Channel, pixel and sources of the convert bench
* ============================================================================

.include ../circuit/column.sp
.include ../circuit/gain_lines.sp
.include sources.sp
.include pixel.sp
.include ramp.sp

* ----------------------------------------------------------------------------
* Line settings
* ----------------------------------------------------------------------------
.param ramp_lsb     = 0.5228m
.param ramp_level   = 0.6
.param gain         = 8
.param step_mv      = {320 / gain}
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
vlines_hv  vdd_lines  0  {vdd_pixel}

* Three lines: a first line that settles the filtered bias gates from the
* operating point, the dark line, and the step line in its own window. The
* first line matters, because a line that follows another draws its sink
* gate's filter off the operating point, and the same charge read 0.036 mV
* less in the second line than in the first.
vwindow    window_code 0 pwl(0 0 {t_first + (2 * line_cycles - 3) * 40n} 0 {t_first + (2 * line_cycles - 3) * 40n + 1n} {step_window})

* The first line runs at gain 8 and the dark and step lines at the bench's
* gain, so the dark line is the first after a change of gain.
.param gain_volts = {gain == 1 ? 0 : gain == 2 ? 1 : gain == 4 ? 2 : 3}
vgain      gain_code 0 pwl(0 3 {t_first + (line_cycles - 3) * 40n} 3 {t_first + (line_cycles - 3) * 40n + 1n} {gain_volts})

* ----------------------------------------------------------------------------
* Sequencer, clock and references
* ----------------------------------------------------------------------------
xclock     clk 0 clock_source
xsequencer clk comp window_code gain_code rst_a sample rc1 rc2 pix_rst tx ramp_rst ramp_en
+          on2 on4 on8 off2 off4 off8 gray_code code_gain valid vdd_logic 0 line_sequencer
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
xcolumn    col comp ramp vref iref rst_a sample rc1 rc2
+          sel2 sel2_b sel4 sel4_b sel8 sel8_b gnd2 gnd4 gnd8 vdd_core vdd_hv 0 column

* The array's gain-line shifters, on supplies of their own, so the column's
* power leaves them out.
xlines     on2 on4 on8 off2 off4 off8 sel2 sel2_b sel4 sel4_b sel8 sel8_b gnd2 gnd4 gnd8
+          vdd_logic vdd_lines 0 gain_lines

* photo charge, set after the dark line's tx (below)
gphoto     fd 0 tx_pixel 0 0

* ----------------------------------------------------------------------------
* Photo charge of the step line
* ----------------------------------------------------------------------------
* gphoto takes its charge during tx. The column step that a charge makes
* depends on the follower's gain, the charge shared with the follower gate
* and reset junction, and the kick of tx, none known beforehand to 0.1 %.
* So the step line's first charge is a guess from the nominal sensitivity,
* and two trims after tx read the column's own step and add what is missing:
* the first at cycle trim1_cycle, the second at trim2_cycle, each as a
* charge on fd over trim_width, scaled by the sensitivity the guess showed.
* Copies of the pixel with their own amplifier took two trial charges in the
* dark line before (failure notes 7.13); their interpolation left up to
* 0.08 mV on the step line, and the copies tripled the run time.
.param sense_guess  = 70        $ mV/fC, follower gain about 0.8 over about 11 fF at fd
.param trim1_cycle  = 150       $ column settled 38 cycles after tx
.param trim2_cycle  = 185       $ leaves 15 cycles before sample opens
.param trim_width   = 80n
.param tx_time      = 480n      $ tx, cycles 100 to 112
.param guess_charge = {step_mv / sense_guess * 1f}
.param trim1_start  = {t_first + (2 * line_cycles + trim1_cycle) * 40n}
.param trim2_start  = {t_first + (2 * line_cycles + trim2_cycle) * 40n}

vtrim1     trim1 0 pwl(0 0 {trim1_start} 0 {trim1_start + 1n} 1
+          {trim1_start + 1n + trim_width} 1 {trim1_start + 2n + trim_width} 0)
vtrim2     trim2 0 pwl(0 0 {trim2_start} 0 {trim2_start + 1n} 1
+          {trim2_start + 1n + trim_width} 1 {trim2_start + 2n + trim_width} 0)
gtrim1     fd 0 trim1 0 0
gtrim2     fd 0 trim2 0 0

.csparam cs_vdd       = {vdd}
.csparam cs_vdd_pixel = {vdd_pixel}
.csparam cs_step_mv   = {step_mv}
.csparam cs_gain_code = {gain_volts}
.csparam cs_guess     = {guess_charge / (vdd_pixel * tx_time)}
.csparam cs_charge    = {guess_charge}
.csparam cs_trim_s    = {trim_width}
.csparam cs_guess_at  = {t_first + (line_cycles + 300) * 40n}
.csparam cs_trim1_at  = {trim1_start - 2n}
.csparam cs_trim2_at  = {trim2_start - 2n}
.csparam cs_stop1     = {trim1_start - 1n}
.csparam cs_stop2     = {trim2_start - 1n}
.csparam cs_dark_read = {t_first + (2 * line_cycles - 4) * 40n}
.csparam cs_step_from = {t_first + 2 * line_cycles * 40n}
.csparam cs_step_read = {t_first + (3 * line_cycles - 4) * 40n}
.csparam cs_step_to   = {t_first + 3 * line_cycles * 40n}
.csparam cs_stop      = {t_first + (3 * line_cycles + 1) * 40n}

.control
set num_threads=1
save v(column) v(rc2) v(sample) v(gray_code) v(code_gain) v(valid) i(vsense)
+    i(vcore) i(vcore_hv) v(comp) v(xcolumn.out) v(xcolumn.hold) v(ramp)
stop when time = $&cs_guess_at
stop when time = $&cs_stop1
stop when time = $&cs_stop2
tran 2n $&cs_stop 0 10n

* the guessed charge, set after the dark line's tx
alter gphoto gain = $&cs_guess
resume

* first trim, from the step the guess made
meas tran column_reset find v(column) when v(rc2)=0.6 fall=3
meas tran trim1_column find v(column) at=$&cs_trim1_at
let guess_step_mv = 1000 * (column_reset - trim1_column)
let sense_mv_per_c = guess_step_mv / cs_charge
let trim1_gain = (cs_step_mv - guess_step_mv) / sense_mv_per_c / cs_trim_s
echo guess_step_mv = $&guess_step_mv
alter gtrim1 gain = $&trim1_gain
resume

* second trim, for what the first left
meas tran trim2_column find v(column) at=$&cs_trim2_at
let trim1_step_mv = 1000 * (column_reset - trim2_column)
let trim2_gain = (cs_step_mv - trim1_step_mv) / sense_mv_per_c / cs_trim_s
echo trim1_step_mv = $&trim1_step_mv
alter gtrim2 gain = $&trim2_gain
resume

* dark line
meas tran dark_gray  find v(gray_code) at=$&cs_dark_read
meas tran dark_valid find v(valid)     at=$&cs_dark_read
meas tran dark_code_gain find v(code_gain) at=$&cs_dark_read

* step line
meas tran column_signal find v(column) when v(sample)=0.6 fall=3
meas tran step_gray     find v(gray_code) at=$&cs_step_read
meas tran step_valid    find v(valid)     at=$&cs_step_read
meas tran step_code_gain find v(code_gain) at=$&cs_step_read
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

* The trims must set the step to 0.8 codes, 0.05 mV at gain 8.
let step_tolerance_mv = cs_step_mv / 800
if abs(column_step_mv - cs_step_mv) > step_tolerance_mv
  echo Error: the column step is $&column_step_mv mV, not $&cs_step_mv +/- $&step_tolerance_mv mV
end
if (abs(dark_code_gain - cs_gain_code) > 0.1) | (abs(step_code_gain - cs_gain_code) > 0.1)
  echo Error: the codes carry gain codes $&dark_code_gain and $&step_code_gain, not $&cs_gain_code
end
if (column_reset_v < 1.2) | (column_reset_v > 2.0)
  echo Error: the column resets to $&column_reset_v V, outside 1.2 V to 2.0 V
end
if abs(sink_ua - 4) > 0.4
  echo Error: the sink carries $&sink_ua uA, not 4 uA +/- 10 %
end
.endc

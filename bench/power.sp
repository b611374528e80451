Power of the column channel by block over one windowed line
* ============================================================================
* power.sp  Power by block over one converted line
* ============================================================================

.include sequencer_window.sp
.include sources.sp
.include ramp.sp

.param ramp_lsb    = 0.5228m
.param ramp_level  = 0.6
.param window      = 520   $ the 40 mV step trips inside the window, as in the convert bench
.param t_first     = 60n

* ----------------------------------------------------------------------------
* Supplies, one a block
* ----------------------------------------------------------------------------
* The blocks are placed one by one, as in the channel top, so that each
* reaches the core and switch-drive supplies through its own source.
vbias      vdd_bias   0  {vdd}
vamp       vdd_amp    0  {vdd}
vamp_hv    vdd_amp_hv 0  {vdd_pixel}
vsh        vdd_sh     0  {vdd}
vsh_hv     vdd_sh_hv  0  {vdd_pixel}
vcmp       vdd_cmp    0  {vdd}
vlogic     vdd_logic  0  {vdd}
vlines_hv  vdd_lines  0  {vdd_pixel}

* ----------------------------------------------------------------------------
* Sequencer, clock, ramp and references
* ----------------------------------------------------------------------------
vwindow    window_code 0 {window}
vgain      gain_code   0 3
xclock     clk 0 clock_source
xsequencer clk comp window_code gain_code rst_a sample rc1 rc2 pix_rst tx ramp_rst ramp_en
+          on2 on4 on8 off2 off4 off8 gray_code code_gain valid vdd_logic 0 line_sequencer
xlines     on2 on4 on8 off2 off4 off8 sel2 sel2_b sel4 sel4_b sel8 sel8_b gnd2 gnd4 gnd8
+          vdd_logic vdd_lines 0 gain_lines
xramp      ramp ramp_rst ramp_en window_code 0 ramp_source level={ramp_level} lsb={ramp_lsb}
xvref      vref 0 vref_source
xiref      iref 0 iref_source

* ----------------------------------------------------------------------------
* Column line
* ----------------------------------------------------------------------------
* The pixel's follower stands as a 1.5 V source behind 5 kOhm, which falls
* by 40 mV during tx. All of the sink's current comes from the pixel supply,
* so the sink is charged at vdd_pixel.
vcolumn    column_level 0 pwl(0 1.5 {t_first + 100 * 40n} 1.5 {t_first + 112 * 40n} 1.46)
rcolumn    column_level col 5k
xline      col 0 cap_cmim w=25.8u l=25.8u

* ----------------------------------------------------------------------------
* Channel blocks and wire loads, as in the channel top
* ----------------------------------------------------------------------------
xbias      iref nbias ncasc pbias pcasc sbias scasc vdd_bias 0          column_bias
xsink      col sbias scasc 0                                             column_sink
xamp       col out vref rst_a nbias ncasc pbias pcasc
+          sel2 sel2_b sel4 sel4_b sel8 sel8_b gnd2 gnd4 gnd8 vdd_amp vdd_amp_hv 0 column_amp
xsh        out hold ramp sample vdd_sh vdd_sh_hv 0                       sample_hold
xcmp       hold comp vref rc1 rc2 nbias pbias vdd_cmp 0                  comparator
xwout      out    0 cparasitic c=10f   $ amplifier to sample switch, estimate
xwhold     hold   0 cparasitic c=10f   $ hold to Cc, estimate
xwnb       nbias  0 cparasitic c=20f   $ bias line along the column, estimate
xwpb       pbias  0 cparasitic c=20f   $ bias line along the column, estimate
xwramp     ramp   0 cparasitic c=20f   $ ramp line inside the column, estimate
xwvref     vref   0 cparasitic c=20f   $ reference line inside the column, estimate

.csparam cs_vdd       = {vdd}
.csparam cs_vdd_pixel = {vdd_pixel}
.csparam cs_from      = {t_first}
.csparam cs_to        = {t_first + line_cycles * 40n}
.csparam cs_reset_to  = {t_first + 50 * 40n}
.csparam cs_count     = {t_first + 205 * 40n}
.csparam cs_stop      = {t_first + line_cycles * 40n + 20n}

.control
set num_threads=1
save i(vbias) i(vamp) i(vamp_hv) i(vsh) i(vsh_hv) i(vcmp) i(vcolumn) v(comp)
tran 2n $&cs_stop 0 10n

* ----------------------------------------------------------------------------
* Line averages
* ----------------------------------------------------------------------------
* An average whose end lies past the last time point is taken up to that
* point without a word, so a run that stopped early must fail here.
let last_s = time[length(time) - 1]
if last_s < cs_to
  echo Error: the transient stopped at $&last_s s before the line ended
end

meas tran bias_a      avg i(vbias)    from=$&cs_from to=$&cs_to
meas tran amp_a       avg i(vamp)     from=$&cs_from to=$&cs_to
meas tran amp_hv_a    avg i(vamp_hv)  from=$&cs_from to=$&cs_to
meas tran sh_a        avg i(vsh)      from=$&cs_from to=$&cs_to
meas tran sh_hv_a     avg i(vsh_hv)   from=$&cs_from to=$&cs_to
meas tran cmp_a       avg i(vcmp)     from=$&cs_from to=$&cs_to
meas tran column_a    avg i(vcolumn)  from=$&cs_from to=$&cs_to

* The line must reach a trip, or the count and the tripped comparator were
* never simulated.
meas tran trip_s      when v(comp)=0.6 rise=1 td=$&cs_count

* ----------------------------------------------------------------------------
* Reset state, cycles 0 to 50
* ----------------------------------------------------------------------------
* The sequencer holds every stage in reset while idle, so this is also the
* draw of an idle column.
meas tran bias_r      avg i(vbias)    from=$&cs_from to=$&cs_reset_to
meas tran amp_r       avg i(vamp)     from=$&cs_from to=$&cs_reset_to
meas tran amp_hv_r    avg i(vamp_hv)  from=$&cs_from to=$&cs_reset_to
meas tran sh_r        avg i(vsh)      from=$&cs_from to=$&cs_reset_to
meas tran sh_hv_r     avg i(vsh_hv)   from=$&cs_from to=$&cs_reset_to
meas tran cmp_r       avg i(vcmp)     from=$&cs_from to=$&cs_reset_to
meas tran column_r    avg i(vcolumn)  from=$&cs_from to=$&cs_reset_to

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* Supply currents read negative into the circuit. The column source carries
* the sink current toward the channel, so it reads negative as well.
let sink_uw       = -1e6 * column_a * cs_vdd_pixel
let amp_uw        = -1e6 * amp_a * cs_vdd
let comparator_uw = -1e6 * cmp_a * cs_vdd
let bias_uw       = -1e6 * bias_a * cs_vdd
let drivers_uw    = -1e6 * ((amp_hv_a + sh_hv_a) * cs_vdd_pixel + sh_a * cs_vdd)
let total_uw      = sink_uw + amp_uw + comparator_uw + bias_uw + drivers_uw
let reset_uw      = -1e6 * (column_r * cs_vdd_pixel + (amp_r + cmp_r + bias_r + sh_r) * cs_vdd
+                   + (amp_hv_r + sh_hv_r) * cs_vdd_pixel)
let trip_us       = 1e6 * (trip_s - cs_from)
let sink_ua       = -1e6 * column_a
echo sink_uw       = $&sink_uw
echo amp_uw        = $&amp_uw
echo comparator_uw = $&comparator_uw
echo bias_uw       = $&bias_uw
echo drivers_uw    = $&drivers_uw
echo total_uw      = $&total_uw
echo reset_uw      = $&reset_uw
echo trip_us       = $&trip_us
echo sink_ua       = $&sink_ua

if abs(sink_ua - 4) > 0.4
  echo Error: the sink carries $&sink_ua uA, not 4 uA +/- 10 %
end
.endc
.end

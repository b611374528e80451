* ============================================================================
* sources.sp  Bench clock, sequencer, control drivers and references
* ============================================================================

* ----------------------------------------------------------------------------
* Bridge models
* ----------------------------------------------------------------------------

* The XSPICE defaults of 1 ns delay are replaced, so the only timing left
* between a clock edge and a control edge is the bridge edge and the kit
* inverter. The sequencer's own model, sequencer_cosim, comes from
* sequencer_window.sp or sequencer_full.sp, which set the line length.
.model logic_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
.model bit_out   dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n

* ----------------------------------------------------------------------------
* 25 MHz clock
* ----------------------------------------------------------------------------

* The pulse drives the sequencer's bridge directly. No analog node hangs on
* the clock, so its edges cost the solver only their breakpoints; an RC edge
* filter there more than doubled the time points of a conversion.
.subckt clock_source clk vss
Vclock  clock_pin vss PULSE(0 {vdd} 20n 2n 2n 18n 40n)
Aclock  [clock_pin] [clk] logic_in
.ends clock_source

* ----------------------------------------------------------------------------
* 1.2 V control driver
* ----------------------------------------------------------------------------

* The bridge is driven with the inverse of the control, so the kit inverter
* restores its polarity.
.subckt control_driver drive_n out vdd vss
Adrive  [drive_n] [level_n] logic_out
Xinv    out level_n vdd vss sg13g2_inv_1
.ends control_driver

* ----------------------------------------------------------------------------
* Line inputs
* ----------------------------------------------------------------------------

* window_code carries the first code of the window in volts (one volt per
* code), so one source sets both the sequencer and the ramp, and an alter at a
* stop moves it between lines.
.subckt line_inputs rst_n start w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 window_code vss
Vreset  reset_level vss PWL(0 0 50n 0 52n {vdd})
Vstart  start_level vss {vdd}
B9      bit9 vss V = {vdd} * (floor(V(window_code) / 512 + 1e-3) - 2 * floor(V(window_code) / 1024 + 1e-3))
B8      bit8 vss V = {vdd} * (floor(V(window_code) / 256 + 1e-3) - 2 * floor(V(window_code) / 512 + 1e-3))
B7      bit7 vss V = {vdd} * (floor(V(window_code) / 128 + 1e-3) - 2 * floor(V(window_code) / 256 + 1e-3))
B6      bit6 vss V = {vdd} * (floor(V(window_code) / 64 + 1e-3) - 2 * floor(V(window_code) / 128 + 1e-3))
B5      bit5 vss V = {vdd} * (floor(V(window_code) / 32 + 1e-3) - 2 * floor(V(window_code) / 64 + 1e-3))
B4      bit4 vss V = {vdd} * (floor(V(window_code) / 16 + 1e-3) - 2 * floor(V(window_code) / 32 + 1e-3))
B3      bit3 vss V = {vdd} * (floor(V(window_code) / 8 + 1e-3) - 2 * floor(V(window_code) / 16 + 1e-3))
B2      bit2 vss V = {vdd} * (floor(V(window_code) / 4 + 1e-3) - 2 * floor(V(window_code) / 8 + 1e-3))
B1      bit1 vss V = {vdd} * (floor(V(window_code) / 2 + 1e-3) - 2 * floor(V(window_code) / 4 + 1e-3))
B0      bit0 vss V = {vdd} * (floor(V(window_code) + 1e-3) - 2 * floor(V(window_code) / 2 + 1e-3))
Ainputs [reset_level start_level bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0]
+       [rst_n start w9 w8 w7 w6 w5 w4 w3 w2 w1 w0] logic_in
.ends line_inputs

* gain_code carries the gain code in the same way (0, 1, 2 or 3 V for gains
* 1, 2, 4 and 8).
.subckt gain_inputs gain1 gain0 gain_code vss
B1      bit1 vss V = {vdd} * (floor(V(gain_code) / 2 + 1e-3) - 2 * floor(V(gain_code) / 4 + 1e-3))
B0      bit0 vss V = {vdd} * (floor(V(gain_code) + 1e-3) - 2 * floor(V(gain_code) / 2 + 1e-3))
Ainputs [bit1 bit0] [gain1 gain0] logic_in
.ends gain_inputs

* ----------------------------------------------------------------------------
* Sequencer in d_cosim
* ----------------------------------------------------------------------------

* rst_a, sample, rc1, rc2, pix_rst, tx and the gain lines (on2 to off8) leave
* as 1.2 V levels from kit inverters. ramp_rst and ramp_en stay digital for
* the ramp. gray_code is the latched Gray code in volts (one volt per unit),
* code_gain its gain code in the same way, and valid is 0 or 1 V.
.subckt line_sequencer clk comp window_code gain_code rst_a sample rc1 rc2 pix_rst tx
+ ramp_rst ramp_en on2 on4 on8 off2 off4 off8 gray_code code_gain valid vdd vss
Xinputs rst_n start w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 window_code vss line_inputs
Xgain   gain1 gain0 gain_code vss gain_inputs
Acomp   [comp] [comp_d] logic_in
Aseq    [clk rst_n start w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 gain1 gain0 comp_d]
+       [rst_a_q sample_q rc1_q rc2_q ramp_rst_q ramp_en pix_rst_q ~tx_d
+        on8_q on4_q on2_q off8_q off4_q off2_q
+        g9 g8 g7 g6 g5 g4 g3 g2 g1 g0 code_gain1 code_gain0 valid_d] sequencer_cosim

* The operating point is solved before the co-simulator has run, when every
* output of it still reads 0. The controls that reset asserts are forced on
* while rst_n is low, so the operating point sees the channel in reset and no
* floating node. The gain lines are forced to gain 8 (every group on the
* column, none on vss), the state the sequencer resets to.
Arst_a    [rst_a_q ~rst_n]    rst_a_d    power_on
Asample   [sample_q ~rst_n]   sample_d   power_on
Arc1      [rc1_q ~rst_n]      rc1_d      power_on
Arc2      [rc2_q ~rst_n]      rc2_d      power_on
Apix_rst  [pix_rst_q ~rst_n]  pix_rst_d  power_on
Aramp_rst [ramp_rst_q ~rst_n] ramp_rst   power_on_high
Aon2      [on2_q ~rst_n]      on2_d      power_on
Aon4      [on4_q ~rst_n]      on4_d      power_on
Aon8      [on8_q ~rst_n]      on8_d      power_on
Aoff2     [off2_q rst_n]      off2_d     power_on_open
Aoff4     [off4_q rst_n]      off4_d     power_on_open
Aoff8     [off8_q rst_n]      off8_d     power_on_open
.model power_on      d_nor  rise_delay=10p fall_delay=10p
.model power_on_high d_or   rise_delay=10p fall_delay=10p
.model power_on_open d_nand rise_delay=10p fall_delay=10p

* control drivers
Xrst_a   rst_a_d   rst_a   vdd vss control_driver
Xsample  sample_d  sample  vdd vss control_driver
Xrc1     rc1_d     rc1     vdd vss control_driver
Xrc2     rc2_d     rc2     vdd vss control_driver
Xpix_rst pix_rst_d pix_rst vdd vss control_driver
Xtx      tx_d      tx      vdd vss control_driver
Xon2     on2_d     on2     vdd vss control_driver
Xon4     on4_d     on4     vdd vss control_driver
Xon8     on8_d     on8     vdd vss control_driver
Xoff2    off2_d    off2    vdd vss control_driver
Xoff4    off4_d    off4    vdd vss control_driver
Xoff8    off8_d    off8    vdd vss control_driver

* code readout
Acode   [g9 g8 g7 g6 g5 g4 g3 g2 g1 g0 code_gain1 code_gain0 valid_d]
+       [l9 l8 l7 l6 l5 l4 l3 l2 l1 l0 gain_level1 gain_level0 valid] bit_out
Bcode   gray_code vss V = 512*V(l9) + 256*V(l8) + 128*V(l7) + 64*V(l6) + 32*V(l5)
+       + 16*V(l4) + 8*V(l3) + 4*V(l2) + 2*V(l1) + V(l0)
Bgain   code_gain vss V = 2*V(gain_level1) + V(gain_level0)
.ends line_sequencer

* ----------------------------------------------------------------------------
* References
* ----------------------------------------------------------------------------

.subckt vref_source vref vss
Vref    vref_level vss 0.35
Rref    vref_level vref 1k
Cref    vref vss 10p
.ends vref_source

* The 10 MOhm stands for the output resistance of the reference.
.subckt iref_source iref vss
Iref    vss iref 1u
Rref    iref vss 10Meg
.ends iref_source

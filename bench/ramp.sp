* ============================================================================
* ramp.sp  Behavioural single-slope ramp for the benches
* ============================================================================

* ramp_rst and ramp_en are the sequencer's digital outputs. window_code is the
* window's first code in volts. level is the start level and lsb the code
* size at the RAMP pin.
.subckt ramp_source ramp ramp_rst ramp_en window_code vss level=0.6 lsb=0.55m

Areset  [ramp_rst ramp_en] [reset_level enable_level] ramp_bridge
.model ramp_bridge dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=1n t_fall=1n

* Slope integrator
* One volt on the 1 nF capacitor is one volt of ramp. The integrator is
* emptied while ramp_rst is high.
Bslope  vss fall I = {lsb * 1n / 40n} * V(enable_level) - 1 * V(fall) * V(reset_level)
Cslope  fall vss 1n
Rslope  fall vss 1G

* Pedestal step of (8 - W) codes when ramp_rst falls
Bramp   ramp_level vss V = {level} + (8 - floor(V(window_code) + 0.5)) * {lsb} * (1 - V(reset_level)) - V(fall)
Rramp   ramp_level ramp 1k
.ends ramp_source

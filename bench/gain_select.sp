* ============================================================================
* gain_select.sp  A fixed gain for benches without the sequencer
* ============================================================================
* Drives the shared gain_lines block with the 1.2 V levels that the sequencer
* holds for a line at gain {gain} (1, 2, 4 or 8), so the amplifier's switches
* see the block's own hv levels. Include ../circuit/gain_lines.sp beside it.

.subckt static_gain sel2 sel2_b sel4 sel4_b sel8 sel8_b gnd2 gnd4 gnd8 vdd vdd_hv vss gain=8
von2   on2  vss {gain >= 2 ? vdd : 0}
von4   on4  vss {gain >= 4 ? vdd : 0}
von8   on8  vss {gain >= 8 ? vdd : 0}
voff2  off2 vss {gain >= 2 ? 0 : vdd}
voff4  off4 vss {gain >= 4 ? 0 : vdd}
voff8  off8 vss {gain >= 8 ? 0 : vdd}
xlines on2 on4 on8 off2 off4 off8 sel2 sel2_b sel4 sel4_b sel8 sel8_b gnd2 gnd4 gnd8
+      vdd vdd_hv vss gain_lines
.ends static_gain

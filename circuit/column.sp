* ============================================================================
* column.sp  Column readout channel top level
* ============================================================================
* The nine gain lines come from the gain_lines block, one for the array.

.subckt column col comp ramp vref iref rst_a sample rc1 rc2
+ sel2 sel2_b sel4 sel4_b sel8 sel8_b gnd2 gnd4 gnd8 vdd vdd_hv vss

xbias   iref nbias ncasc pbias pcasc sbias scasc vdd vss           column_bias
xsink   col sbias scasc vss                                         column_sink
xamp    col out vref rst_a nbias ncasc pbias pcasc
+       sel2 sel2_b sel4 sel4_b sel8 sel8_b gnd2 gnd4 gnd8 vdd vdd_hv vss column_amp
xsh     out hold ramp sample vdd vdd_hv vss                         sample_hold
xcmp    hold comp vref rc1 rc2 nbias pbias vdd vss                  comparator

* ----------------------------------------------------------------------------
* Wire loads between blocks, estimates
* ----------------------------------------------------------------------------
xwout   out    vss  cparasitic c=10f   $ amplifier to sample switch, estimate
xwhold  hold   vss  cparasitic c=10f   $ hold to Cc, estimate
xwnb    nbias  vss  cparasitic c=20f   $ bias line along the column, estimate
xwpb    pbias  vss  cparasitic c=20f   $ bias line along the column, estimate
xwramp  ramp   vss  cparasitic c=20f   $ ramp line inside the column, estimate
xwvref  vref   vss  cparasitic c=20f   $ reference line inside the column, estimate

.ends column

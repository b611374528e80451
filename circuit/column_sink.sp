* ============================================================================
* column_sink.sp  Cascoded current sink of the pixel column
* ============================================================================

.subckt column_sink col sbias scasc vss

* sink devices, four units of the sbias master
* Long lv devices at a low gm/ID carry the current, because the sink's
* channel noise reaches the column unattenuated. They sit at the edge of
* triode at typical, so the whole tail voltage that the cascode leaves them
* sets their noise. Each unit is 9 % shorter than the master, which wins back
* the 5 to 8 % of iref that the reference's 10 MOhm takes.
xs1     tail  sbias vss  vss  sg13_lv_nmos w=0.2u l=14u as=0.068p ad=0.068p ps=1.08u pd=1.08u  $ 1 uA unit, W/L 1/70 for gm/ID near 2.5, small gate area against gate leakage into the 6 MOhm filter
xs2     tail  sbias vss  vss  sg13_lv_nmos w=0.2u l=14u as=0.068p ad=0.068p ps=1.08u pd=1.08u  $ 1 uA unit
xs3     tail  sbias vss  vss  sg13_lv_nmos w=0.2u l=14u as=0.068p ad=0.068p ps=1.08u pd=1.08u  $ 1 uA unit
xs4     tail  sbias vss  vss  sg13_lv_nmos w=0.2u l=14u as=0.068p ad=0.068p ps=1.08u pd=1.08u  $ 1 uA unit

* cascode
* tail sits at 0.32, 0.47 and 0.61 V (slow, typical, fast), and the sink
* holds its current down to a column of about 0.4 V at slow.
xcasc   col   scasc tail vss  sg13_hv_nmos w=80u l=1u ng=9 as=16.5p ad=16.5p ps=92.6u pd=92.6u  $ 0.05 uA/um, hv_nmos_1 gm/ID 24, weak inversion leaves the units the most tail
.ends column_sink

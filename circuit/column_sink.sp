* ============================================================================
* column_sink.sp  Cascoded hv current sink of the pixel column
* ============================================================================

.subckt column_sink col sbias scasc vss

* sink devices, four units of the sbias master
* Each unit is 5 % wider than the master. The reference's 10 MOhm takes 5 to
* 8 % of iref at the iref pin's 0.5 V to 0.85 V, and the wider units win it back.
xs1     tail  sbias vss  vss  sg13_hv_nmos w=2.3u l=2u as=0.782p ad=0.782p ps=5.28u pd=5.28u  $ 1 uA unit, hv_nmos_2 gm/ID 11.5, strong inversion keeps gate noise off the column
xs2     tail  sbias vss  vss  sg13_hv_nmos w=2.3u l=2u as=0.782p ad=0.782p ps=5.28u pd=5.28u  $ 1 uA unit
xs3     tail  sbias vss  vss  sg13_hv_nmos w=2.3u l=2u as=0.782p ad=0.782p ps=5.28u pd=5.28u  $ 1 uA unit
xs4     tail  sbias vss  vss  sg13_hv_nmos w=2.3u l=2u as=0.782p ad=0.782p ps=5.28u pd=5.28u  $ 1 uA unit

* cascode
xcasc   col   scasc tail vss  sg13_hv_nmos w=80u l=1u ng=9 as=16.5p ad=16.5p ps=92.6u pd=92.6u  $ 0.05 uA/um, hv_nmos_1 gm/ID 24, holds tail at 0.18 V

.ends column_sink

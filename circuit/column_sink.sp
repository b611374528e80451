* ============================================================================
* column_sink.sp  Cascoded hv current sink of the pixel column
* ============================================================================

.subckt column_sink col sbias scasc vss

* sink devices, four units of the sbias master
xs1     tail  sbias vss  vss  sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 1 uA unit, hv_nmos_2 gm/ID 16, vdsat 0.13 V
xs2     tail  sbias vss  vss  sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 1 uA unit
xs3     tail  sbias vss  vss  sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 1 uA unit
xs4     tail  sbias vss  vss  sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 1 uA unit

* cascode
xcasc   col   scasc tail vss  sg13_hv_nmos w=80u l=1u ng=9 as=16.5p ad=16.5p ps=92.6u pd=92.6u  $ 0.05 uA/um, hv_nmos_1 gm/ID 24, holds tail at 0.18 V

.ends column_sink

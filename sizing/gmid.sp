gmid sweep of sg13_lv and sg13_hv MOS, typical, 27 C
* ==========================================================================
* gmid.sp  gm/ID sweep of the four SG13G2 MOS types
* ==========================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.temp 27

* --------------------------------------------------------------------------
* Bias
* --------------------------------------------------------------------------
* PMOS sit with source and bulk at ground and negative gate and drain, so one
* gate source serves both polarities.
vglv  glv   0    0
eglvp glvp  0    glv 0 -1
vdlv  dlv   0    0.6
vdlvp dlvp  0    -0.6
vghv  ghv   0    0
eghvp ghvp  0    ghv 0 -1
vdhv  dhv   0    1.65
vdhvp dhvp  0    -1.65

* --------------------------------------------------------------------------
* Devices, W = 10 um, one finger
* --------------------------------------------------------------------------
xlv_nmos_0p13 dlv   glv   0 0 sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xlv_nmos_0p5  dlv   glv   0 0 sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xlv_nmos_1    dlv   glv   0 0 sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xlv_nmos_2    dlv   glv   0 0 sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xlv_nmos_4    dlv   glv   0 0 sg13_lv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xlv_pmos_0p13 dlvp  glvp  0 0 sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xlv_pmos_0p5  dlvp  glvp  0 0 sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xlv_pmos_1    dlvp  glvp  0 0 sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xlv_pmos_2    dlvp  glvp  0 0 sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xlv_pmos_4    dlvp  glvp  0 0 sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xhv_nmos_0p45 dhv   ghv   0 0 sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xhv_nmos_1    dhv   ghv   0 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xhv_nmos_2    dhv   ghv   0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xhv_pmos_0p45 dhvp  ghvp  0 0 sg13_hv_pmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xhv_pmos_1    dhvp  ghvp  0 0 sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xhv_pmos_2    dhvp  ghvp  0 0 sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* lv sweep
save v(glv)
save @n.xlv_nmos_0p13.nsg13_lv_nmos[ids]
save @n.xlv_nmos_0p13.nsg13_lv_nmos[gm]
save @n.xlv_nmos_0p13.nsg13_lv_nmos[gds]
save @n.xlv_nmos_0p13.nsg13_lv_nmos[cgg]
save @n.xlv_nmos_0p13.nsg13_lv_nmos[vth]
save @n.xlv_nmos_0p13.nsg13_lv_nmos[vdss]
save @n.xlv_nmos_0p5.nsg13_lv_nmos[ids]
save @n.xlv_nmos_0p5.nsg13_lv_nmos[gm]
save @n.xlv_nmos_0p5.nsg13_lv_nmos[gds]
save @n.xlv_nmos_0p5.nsg13_lv_nmos[cgg]
save @n.xlv_nmos_0p5.nsg13_lv_nmos[vth]
save @n.xlv_nmos_0p5.nsg13_lv_nmos[vdss]
save @n.xlv_nmos_1.nsg13_lv_nmos[ids]
save @n.xlv_nmos_1.nsg13_lv_nmos[gm]
save @n.xlv_nmos_1.nsg13_lv_nmos[gds]
save @n.xlv_nmos_1.nsg13_lv_nmos[cgg]
save @n.xlv_nmos_1.nsg13_lv_nmos[vth]
save @n.xlv_nmos_1.nsg13_lv_nmos[vdss]
save @n.xlv_nmos_2.nsg13_lv_nmos[ids]
save @n.xlv_nmos_2.nsg13_lv_nmos[gm]
save @n.xlv_nmos_2.nsg13_lv_nmos[gds]
save @n.xlv_nmos_2.nsg13_lv_nmos[cgg]
save @n.xlv_nmos_2.nsg13_lv_nmos[vth]
save @n.xlv_nmos_2.nsg13_lv_nmos[vdss]
save @n.xlv_nmos_4.nsg13_lv_nmos[ids]
save @n.xlv_nmos_4.nsg13_lv_nmos[gm]
save @n.xlv_nmos_4.nsg13_lv_nmos[gds]
save @n.xlv_nmos_4.nsg13_lv_nmos[cgg]
save @n.xlv_nmos_4.nsg13_lv_nmos[vth]
save @n.xlv_nmos_4.nsg13_lv_nmos[vdss]
save @n.xlv_pmos_0p13.nsg13_lv_pmos[ids]
save @n.xlv_pmos_0p13.nsg13_lv_pmos[gm]
save @n.xlv_pmos_0p13.nsg13_lv_pmos[gds]
save @n.xlv_pmos_0p13.nsg13_lv_pmos[cgg]
save @n.xlv_pmos_0p13.nsg13_lv_pmos[vth]
save @n.xlv_pmos_0p13.nsg13_lv_pmos[vdss]
save @n.xlv_pmos_0p5.nsg13_lv_pmos[ids]
save @n.xlv_pmos_0p5.nsg13_lv_pmos[gm]
save @n.xlv_pmos_0p5.nsg13_lv_pmos[gds]
save @n.xlv_pmos_0p5.nsg13_lv_pmos[cgg]
save @n.xlv_pmos_0p5.nsg13_lv_pmos[vth]
save @n.xlv_pmos_0p5.nsg13_lv_pmos[vdss]
save @n.xlv_pmos_1.nsg13_lv_pmos[ids]
save @n.xlv_pmos_1.nsg13_lv_pmos[gm]
save @n.xlv_pmos_1.nsg13_lv_pmos[gds]
save @n.xlv_pmos_1.nsg13_lv_pmos[cgg]
save @n.xlv_pmos_1.nsg13_lv_pmos[vth]
save @n.xlv_pmos_1.nsg13_lv_pmos[vdss]
save @n.xlv_pmos_2.nsg13_lv_pmos[ids]
save @n.xlv_pmos_2.nsg13_lv_pmos[gm]
save @n.xlv_pmos_2.nsg13_lv_pmos[gds]
save @n.xlv_pmos_2.nsg13_lv_pmos[cgg]
save @n.xlv_pmos_2.nsg13_lv_pmos[vth]
save @n.xlv_pmos_2.nsg13_lv_pmos[vdss]
save @n.xlv_pmos_4.nsg13_lv_pmos[ids]
save @n.xlv_pmos_4.nsg13_lv_pmos[gm]
save @n.xlv_pmos_4.nsg13_lv_pmos[gds]
save @n.xlv_pmos_4.nsg13_lv_pmos[cgg]
save @n.xlv_pmos_4.nsg13_lv_pmos[vth]
save @n.xlv_pmos_4.nsg13_lv_pmos[vdss]
dc vglv 0 1.2 0.005
wrdata lv_nmos_0p13.dat v(glv) @n.xlv_nmos_0p13.nsg13_lv_nmos[ids] @n.xlv_nmos_0p13.nsg13_lv_nmos[gm] @n.xlv_nmos_0p13.nsg13_lv_nmos[gds] @n.xlv_nmos_0p13.nsg13_lv_nmos[cgg] @n.xlv_nmos_0p13.nsg13_lv_nmos[vth] @n.xlv_nmos_0p13.nsg13_lv_nmos[vdss]
wrdata lv_nmos_0p5.dat v(glv) @n.xlv_nmos_0p5.nsg13_lv_nmos[ids] @n.xlv_nmos_0p5.nsg13_lv_nmos[gm] @n.xlv_nmos_0p5.nsg13_lv_nmos[gds] @n.xlv_nmos_0p5.nsg13_lv_nmos[cgg] @n.xlv_nmos_0p5.nsg13_lv_nmos[vth] @n.xlv_nmos_0p5.nsg13_lv_nmos[vdss]
wrdata lv_nmos_1.dat v(glv) @n.xlv_nmos_1.nsg13_lv_nmos[ids] @n.xlv_nmos_1.nsg13_lv_nmos[gm] @n.xlv_nmos_1.nsg13_lv_nmos[gds] @n.xlv_nmos_1.nsg13_lv_nmos[cgg] @n.xlv_nmos_1.nsg13_lv_nmos[vth] @n.xlv_nmos_1.nsg13_lv_nmos[vdss]
wrdata lv_nmos_2.dat v(glv) @n.xlv_nmos_2.nsg13_lv_nmos[ids] @n.xlv_nmos_2.nsg13_lv_nmos[gm] @n.xlv_nmos_2.nsg13_lv_nmos[gds] @n.xlv_nmos_2.nsg13_lv_nmos[cgg] @n.xlv_nmos_2.nsg13_lv_nmos[vth] @n.xlv_nmos_2.nsg13_lv_nmos[vdss]
wrdata lv_nmos_4.dat v(glv) @n.xlv_nmos_4.nsg13_lv_nmos[ids] @n.xlv_nmos_4.nsg13_lv_nmos[gm] @n.xlv_nmos_4.nsg13_lv_nmos[gds] @n.xlv_nmos_4.nsg13_lv_nmos[cgg] @n.xlv_nmos_4.nsg13_lv_nmos[vth] @n.xlv_nmos_4.nsg13_lv_nmos[vdss]
wrdata lv_pmos_0p13.dat v(glv) @n.xlv_pmos_0p13.nsg13_lv_pmos[ids] @n.xlv_pmos_0p13.nsg13_lv_pmos[gm] @n.xlv_pmos_0p13.nsg13_lv_pmos[gds] @n.xlv_pmos_0p13.nsg13_lv_pmos[cgg] @n.xlv_pmos_0p13.nsg13_lv_pmos[vth] @n.xlv_pmos_0p13.nsg13_lv_pmos[vdss]
wrdata lv_pmos_0p5.dat v(glv) @n.xlv_pmos_0p5.nsg13_lv_pmos[ids] @n.xlv_pmos_0p5.nsg13_lv_pmos[gm] @n.xlv_pmos_0p5.nsg13_lv_pmos[gds] @n.xlv_pmos_0p5.nsg13_lv_pmos[cgg] @n.xlv_pmos_0p5.nsg13_lv_pmos[vth] @n.xlv_pmos_0p5.nsg13_lv_pmos[vdss]
wrdata lv_pmos_1.dat v(glv) @n.xlv_pmos_1.nsg13_lv_pmos[ids] @n.xlv_pmos_1.nsg13_lv_pmos[gm] @n.xlv_pmos_1.nsg13_lv_pmos[gds] @n.xlv_pmos_1.nsg13_lv_pmos[cgg] @n.xlv_pmos_1.nsg13_lv_pmos[vth] @n.xlv_pmos_1.nsg13_lv_pmos[vdss]
wrdata lv_pmos_2.dat v(glv) @n.xlv_pmos_2.nsg13_lv_pmos[ids] @n.xlv_pmos_2.nsg13_lv_pmos[gm] @n.xlv_pmos_2.nsg13_lv_pmos[gds] @n.xlv_pmos_2.nsg13_lv_pmos[cgg] @n.xlv_pmos_2.nsg13_lv_pmos[vth] @n.xlv_pmos_2.nsg13_lv_pmos[vdss]
wrdata lv_pmos_4.dat v(glv) @n.xlv_pmos_4.nsg13_lv_pmos[ids] @n.xlv_pmos_4.nsg13_lv_pmos[gm] @n.xlv_pmos_4.nsg13_lv_pmos[gds] @n.xlv_pmos_4.nsg13_lv_pmos[cgg] @n.xlv_pmos_4.nsg13_lv_pmos[vth] @n.xlv_pmos_4.nsg13_lv_pmos[vdss]

* hv sweep
save v(ghv)
save @n.xhv_nmos_0p45.nsg13_hv_nmos[ids]
save @n.xhv_nmos_0p45.nsg13_hv_nmos[gm]
save @n.xhv_nmos_0p45.nsg13_hv_nmos[gds]
save @n.xhv_nmos_0p45.nsg13_hv_nmos[cgg]
save @n.xhv_nmos_0p45.nsg13_hv_nmos[vth]
save @n.xhv_nmos_0p45.nsg13_hv_nmos[vdss]
save @n.xhv_nmos_1.nsg13_hv_nmos[ids]
save @n.xhv_nmos_1.nsg13_hv_nmos[gm]
save @n.xhv_nmos_1.nsg13_hv_nmos[gds]
save @n.xhv_nmos_1.nsg13_hv_nmos[cgg]
save @n.xhv_nmos_1.nsg13_hv_nmos[vth]
save @n.xhv_nmos_1.nsg13_hv_nmos[vdss]
save @n.xhv_nmos_2.nsg13_hv_nmos[ids]
save @n.xhv_nmos_2.nsg13_hv_nmos[gm]
save @n.xhv_nmos_2.nsg13_hv_nmos[gds]
save @n.xhv_nmos_2.nsg13_hv_nmos[cgg]
save @n.xhv_nmos_2.nsg13_hv_nmos[vth]
save @n.xhv_nmos_2.nsg13_hv_nmos[vdss]
save @n.xhv_pmos_0p45.nsg13_hv_pmos[ids]
save @n.xhv_pmos_0p45.nsg13_hv_pmos[gm]
save @n.xhv_pmos_0p45.nsg13_hv_pmos[gds]
save @n.xhv_pmos_0p45.nsg13_hv_pmos[cgg]
save @n.xhv_pmos_0p45.nsg13_hv_pmos[vth]
save @n.xhv_pmos_0p45.nsg13_hv_pmos[vdss]
save @n.xhv_pmos_1.nsg13_hv_pmos[ids]
save @n.xhv_pmos_1.nsg13_hv_pmos[gm]
save @n.xhv_pmos_1.nsg13_hv_pmos[gds]
save @n.xhv_pmos_1.nsg13_hv_pmos[cgg]
save @n.xhv_pmos_1.nsg13_hv_pmos[vth]
save @n.xhv_pmos_1.nsg13_hv_pmos[vdss]
save @n.xhv_pmos_2.nsg13_hv_pmos[ids]
save @n.xhv_pmos_2.nsg13_hv_pmos[gm]
save @n.xhv_pmos_2.nsg13_hv_pmos[gds]
save @n.xhv_pmos_2.nsg13_hv_pmos[cgg]
save @n.xhv_pmos_2.nsg13_hv_pmos[vth]
save @n.xhv_pmos_2.nsg13_hv_pmos[vdss]
dc vghv 0 3.3 0.01
wrdata hv_nmos_0p45.dat v(ghv) @n.xhv_nmos_0p45.nsg13_hv_nmos[ids] @n.xhv_nmos_0p45.nsg13_hv_nmos[gm] @n.xhv_nmos_0p45.nsg13_hv_nmos[gds] @n.xhv_nmos_0p45.nsg13_hv_nmos[cgg] @n.xhv_nmos_0p45.nsg13_hv_nmos[vth] @n.xhv_nmos_0p45.nsg13_hv_nmos[vdss]
wrdata hv_nmos_1.dat v(ghv) @n.xhv_nmos_1.nsg13_hv_nmos[ids] @n.xhv_nmos_1.nsg13_hv_nmos[gm] @n.xhv_nmos_1.nsg13_hv_nmos[gds] @n.xhv_nmos_1.nsg13_hv_nmos[cgg] @n.xhv_nmos_1.nsg13_hv_nmos[vth] @n.xhv_nmos_1.nsg13_hv_nmos[vdss]
wrdata hv_nmos_2.dat v(ghv) @n.xhv_nmos_2.nsg13_hv_nmos[ids] @n.xhv_nmos_2.nsg13_hv_nmos[gm] @n.xhv_nmos_2.nsg13_hv_nmos[gds] @n.xhv_nmos_2.nsg13_hv_nmos[cgg] @n.xhv_nmos_2.nsg13_hv_nmos[vth] @n.xhv_nmos_2.nsg13_hv_nmos[vdss]
wrdata hv_pmos_0p45.dat v(ghv) @n.xhv_pmos_0p45.nsg13_hv_pmos[ids] @n.xhv_pmos_0p45.nsg13_hv_pmos[gm] @n.xhv_pmos_0p45.nsg13_hv_pmos[gds] @n.xhv_pmos_0p45.nsg13_hv_pmos[cgg] @n.xhv_pmos_0p45.nsg13_hv_pmos[vth] @n.xhv_pmos_0p45.nsg13_hv_pmos[vdss]
wrdata hv_pmos_1.dat v(ghv) @n.xhv_pmos_1.nsg13_hv_pmos[ids] @n.xhv_pmos_1.nsg13_hv_pmos[gm] @n.xhv_pmos_1.nsg13_hv_pmos[gds] @n.xhv_pmos_1.nsg13_hv_pmos[cgg] @n.xhv_pmos_1.nsg13_hv_pmos[vth] @n.xhv_pmos_1.nsg13_hv_pmos[vdss]
wrdata hv_pmos_2.dat v(ghv) @n.xhv_pmos_2.nsg13_hv_pmos[ids] @n.xhv_pmos_2.nsg13_hv_pmos[gm] @n.xhv_pmos_2.nsg13_hv_pmos[gds] @n.xhv_pmos_2.nsg13_hv_pmos[cgg] @n.xhv_pmos_2.nsg13_hv_pmos[vth] @n.xhv_pmos_2.nsg13_hv_pmos[vdss]
.endc

.end

* ============================================================================
* column_amp.sp  Gain-8 switched-capacitor column amplifier
* ============================================================================
* Sizes cite the gm/ID tables in sizing/ (sizing/TYPE_L.tsv, typical, 27 C).
* Multi-finger junctions follow the kit's own formulas, with Wf = W/ng.
* Odd ng, k = (ng-1)/2: as = ad = Wf*(0.34u + 0.38u*k),
*   ps = pd = 2*(Wf*(k+1) + 0.34u + 0.38u*k).
* Even ng, k = (ng-2)/2: as = Wf*(0.68u + 0.38u*k), ad = Wf*0.19u*ng,
*   ps = 2*(Wf*(2+k) + 0.68u + 0.38u*k), pd = (Wf + 0.38u)*ng.

.subckt column_amp col out vref rst_a nbias ncasc pbias pcasc vdd vdd_hv vss

* ----------------------------------------------------------------------------
* Capacitors, 50 fF units
* ----------------------------------------------------------------------------
xcin1   col   in    cap_cmim w=5.7u l=5.7u
xcin2   col   in    cap_cmim w=5.7u l=5.7u
xcin3   col   in    cap_cmim w=5.7u l=5.7u
xcin4   col   in    cap_cmim w=5.7u l=5.7u
xcin5   col   in    cap_cmim w=5.7u l=5.7u
xcin6   col   in    cap_cmim w=5.7u l=5.7u
xcin7   col   in    cap_cmim w=5.7u l=5.7u
xcin8   col   in    cap_cmim w=5.7u l=5.7u
xcfb    fb    in    cap_cmim w=5.7u l=5.7u

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------
* The input and its cascode are hv. An lv NMOS gives gm/gds of only 25 to 30
* at the 0.17 V drain it gets here, so an lv stack cannot reach A0 = 2000.
* An lv input also leaks about 1.5 pA of gate tunnelling current at 85 C,
* which walks the output by 0.05 mV/us and fails the settling row at fast.
* The hv input has the same flicker noise per gm at this size.
xmin    x     in    vss   vss  sg13_hv_nmos w=30u l=1u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u $ input, 4 uA, 0.13 uA/um, hv_nmos_1 gm/ID 21
xmnc    out   ncasc x     vss  sg13_hv_nmos w=40u l=2u ng=16 as=8.35p ad=7.6p ps=51.68u pd=46.08u $ cascode, 0.1 uA/um in 2.5 um fingers, hv_nmos_2 gm/ID 23, vdsat 0.115 V at out = 0.35 V
xmpc    out   pcasc y     vdd  sg13_lv_pmos w=100u l=1u ng=11 as=20.4p ad=20.4p ps=113.6u pd=113.6u $ P cascode, 0.04 uA/um, lv_pmos_1 gm/ID 27, gm/gds 450 keeps y still
xml1    y     pload vdd   vdd  sg13_lv_pmos w=50u l=1u  ng=5 as=11p  ad=11p  ps=62.2u  pd=62.2u  $ load unit, 0.02 uA/um, lv_pmos_1 gm/ID 28
xml2    y     pload vdd   vdd  sg13_lv_pmos w=50u l=1u  ng=5 as=11p  ad=11p  ps=62.2u  pd=62.2u  $ load unit
xml3    y     pload vdd   vdd  sg13_lv_pmos w=50u l=1u  ng=5 as=11p  ad=11p  ps=62.2u  pd=62.2u  $ load unit
xml4    y     pload vdd   vdd  sg13_lv_pmos w=50u l=1u  ng=5 as=11p  ad=11p  ps=62.2u  pd=62.2u  $ load unit

* ----------------------------------------------------------------------------
* Load master, 1 uA, filtered
* ----------------------------------------------------------------------------
* The load must run at gm/ID near 30 to need at most 90 mV at -20 C. The
* shared pbias unit sits at gm/ID 18, so the load gets its own master at the
* load's density, and pbias is not used in this block.
xnlm    nlm   nbias vss   vss  sg13_lv_nmos w=2u  l=1u  as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ unit slave, 1 uA
xnlmc   pmaster ncasc nlm vss  sg13_hv_nmos w=5u  l=2u  as=1.7p  ad=1.7p  ps=10.68u pd=10.68u $ holds the slave near 0.17 V, close to the master's drain
xplm    pmaster pmaster vdd vdd sg13_lv_pmos w=50u l=1u ng=5 as=11p ad=11p ps=62.2u pd=62.2u $ load master unit
* An output step kicks pload through the load's Cgd and, through ncasc,
* the master current. Every 25 uV left on pload moves the output by 0.25 mV,
* so the filter is slow and large: what remains of a kick changes little
* between 2.5 us and 10 us after the step.
xrlf    pmaster pload vss     rhigh w=0.5u l=676u                                             $ 2 MOhm filter
xclf    pload   vdd           cap_cmim w=57.7u l=57.7u                                        $ 5 pF plus 0.8 pF of load gate, pole at 14 kHz

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------
xsres   in    g1    out   vss  sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ rst_a, input to output, small for its charge on Cfb
xsref   fb    rst   vref  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ rst_a, Cfb plate to vref
xsfb    fb    g3    out   vss  sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ Cfb plate to output, outside reset

* ----------------------------------------------------------------------------
* Switch timing, 1.2 V logic
* ----------------------------------------------------------------------------
xi1n    rstb  rst_a vss   vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi1p    rstb  rst_a vdd   vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi2n    rst   rstb  vss   vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi2p    rst   rstb  vdd   vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* The Cfb-to-output switch may close only after the other two have opened.
* Its enable is rst NOR (rst delayed), so it waits out a current-starved
* inverter on the falling edge and follows rst at once on the rising one.
* The starved inverter draws no static current.
xd1n    dl1   rstb  dls   vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd1s    dls   nbias vss   vss  sg13_lv_nmos w=2u   l=1u    as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ unit slave starves the fall to 1 uA, about 30 ns at every corner
xd1p    dl1   rstb  vdd   vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcdl    dl1   vss         cap_cmim w=5.7u l=5.7u                                              $ 50 fF delay load
xd2n    dl2   dl1   vss   vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd2p    dl2   dl1   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd3n    rstd  dl2   vss   vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd3p    rstd  dl2   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnr1n   en    rst   vss   vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnr2n   en    rstd  vss   vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnr1p   nrm   rst   vdd   vdd  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnr2p   en    rstd  nrm   vdd  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi3n    enb   en    vss   vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi3p    enb   en    vdd   vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Level shifters to vdd_hv
* ----------------------------------------------------------------------------
* Cross-coupled, so no static current. g1 follows rst and g3 follows en.
xl1na   a1    rst   vss   vss  sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl1nb   b1    rstb  vss   vss  sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl1pa   a1    b1    vdd_hv vdd_hv sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, the 1.2 V pull-down must win at slow
xl1pb   b1    a1    vdd_hv vdd_hv sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl1on   g1    a1    vss   vss  sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xl1op   g1    a1    vdd_hv vdd_hv sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

xl3na   a3    en    vss   vss  sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl3nb   b3    enb   vss   vss  sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl3pa   a3    b3    vdd_hv vdd_hv sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl3pb   b3    a3    vdd_hv vdd_hv sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl3on   g3    a3    vss   vss  sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xl3op   g3    a3    vdd_hv vdd_hv sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Wire loads, estimates
* ----------------------------------------------------------------------------
xwin    in    vss   cparasitic c=5f   $ estimate
xwfb    fb    vss   cparasitic c=5f   $ estimate
xwx     x     vss   cparasitic c=3f   $ estimate
xwout   out   vss   cparasitic c=20f  $ estimate
xwcol   col   vss   cparasitic c=10f  $ estimate

.ends column_amp

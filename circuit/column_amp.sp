* ============================================================================
* column_amp.sp  Switched-capacitor column amplifier, gain 1, 2, 4 or 8
* ============================================================================
* The gain is set by how many of the eight Cin units have their column plate
* on col: unit 1 always, unit 2 from gain 2, units 3 and 4 from gain 4,
* units 5 to 8 at gain 8. An unused unit's plate sits on vss, so every unit
* stays on the input node and the feedback factor, the loop and its noise
* gain are those of gain 8 at every gain. selN and selN_b close the column
* switches of group N, gndN its plate-to-vss switches; all nine are vdd_hv
* levels from the shared gain_lines block, static for a line.
* Sizes cite the gm/ID tables in sizing/ (sizing/TYPE_L.tsv, typical, 27 C).
* Multi-finger junctions follow the kit's own formulas, with Wf = W/ng.
* Odd ng, k = (ng-1)/2: as = ad = Wf*(0.34u + 0.38u*k),
*   ps = pd = 2*(Wf*(k+1) + 0.34u + 0.38u*k).
* Even ng, k = (ng-2)/2: as = Wf*(0.68u + 0.38u*k), ad = Wf*0.19u*ng,
*   ps = 2*(Wf*(2+k) + 0.68u + 0.38u*k), pd = (Wf + 0.38u)*ng.

.subckt column_amp col out vref rst_a nbias ncasc pbias pcasc
+ sel2 sel2_b sel4 sel4_b sel8 sel8_b gnd2 gnd4 gnd8 vdd vdd_hv vss

* ----------------------------------------------------------------------------
* Capacitors, 50 fF units
* ----------------------------------------------------------------------------
xcin1   col   in    cap_cmim w=5.7u l=5.7u
xcin2   p2    in    cap_cmim w=5.7u l=5.7u
xcin3   p3    in    cap_cmim w=5.7u l=5.7u
xcin4   p4    in    cap_cmim w=5.7u l=5.7u
xcin5   p5    in    cap_cmim w=5.7u l=5.7u
xcin6   p6    in    cap_cmim w=5.7u l=5.7u
xcin7   p7    in    cap_cmim w=5.7u l=5.7u
xcin8   p8    in    cap_cmim w=5.7u l=5.7u
xcfb    fb    in    cap_cmim w=5.7u l=5.7u

* ----------------------------------------------------------------------------
* Gain switches, one set a switched unit
* ----------------------------------------------------------------------------
* A selected plate follows col from a 2.0 V reset down to about 0.3 V, where
* a bright line leaves the column at the sink's compliance. An hv NMOS alone
* has under 1 V of drive at 2.0 V with vdd_hv at 3.0 V, and an hv PMOS alone
* little near 0.3 V, so each column switch is a transmission gate: the NMOS
* carries the low end, the PMOS the high end, and both the middle. Its
* on-resistance in series with 50 fF must stay under 20 kOhm (1 ns), which
* the switches bench holds at slow with 3.0 V and at fast with 3.6 V. The
* switches stay closed or open for a whole line, so their charge is never
* injected while the amplifier samples, and the same device at every unit
* keeps the units' plates alike.
xtn2    col   sel2   p2   vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ column switch N, low end
xtp2    col   sel2_b p2   vdd_hv sg13_hv_pmos w=2u l=0.5u  as=0.68p ad=0.68p ps=4.68u pd=4.68u $ column switch P, high end, twice N for the holes' mobility
xtg2    p2    gnd2   vss  vss    sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ plate to vss, only ever near 0 V, small
xtn3    col   sel4   p3   vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as unit 2
xtp3    col   sel4_b p3   vdd_hv sg13_hv_pmos w=2u l=0.5u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtg3    p3    gnd4   vss  vss    sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtn4    col   sel4   p4   vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtp4    col   sel4_b p4   vdd_hv sg13_hv_pmos w=2u l=0.5u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtg4    p4    gnd4   vss  vss    sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtn5    col   sel8   p5   vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtp5    col   sel8_b p5   vdd_hv sg13_hv_pmos w=2u l=0.5u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtg5    p5    gnd8   vss  vss    sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtn6    col   sel8   p6   vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtp6    col   sel8_b p6   vdd_hv sg13_hv_pmos w=2u l=0.5u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtg6    p6    gnd8   vss  vss    sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtn7    col   sel8   p7   vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtp7    col   sel8_b p7   vdd_hv sg13_hv_pmos w=2u l=0.5u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtg7    p7    gnd8   vss  vss    sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtn8    col   sel8   p8   vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtp8    col   sel8_b p8   vdd_hv sg13_hv_pmos w=2u l=0.5u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtg8    p8    gnd8   vss  vss    sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ----------------------------------------------------------------------------
* Core, 8 uA
* ----------------------------------------------------------------------------
* The output must settle out of reset within the 1.2 us before rc1 opens, so
* the loop needs gm*beta of about 18 uS against 2 pF at out, which sets the
* current. The input and its cascode are hv. An lv input leaks about 2 pA of
* gate current at 85 C, which walks the output by 40 uV/us, and an lv input
* at a 0.17 V drain has too little gm/gds for A0. The hv input's higher trip
* point costs a larger step out of reset, which the current pays for.
xmin    x     in    vss   vss  sg13_hv_nmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u $ input, 0.13 uA/um, hv_nmos_1 gm/ID 21
xmnc    out   ncasc_h x   vss  sg13_hv_nmos w=80u l=2u ng=32 as=15.95p ad=15.2p ps=97.76u pd=92.16u $ cascode, 0.1 uA/um in 2.5 um fingers as its replica, hv_nmos_2 gm/ID 23
xmpc    out   pcasc y     vdd  sg13_lv_pmos w=200u l=1u ng=21 as=39.43p ad=39.43p ps=217.8u pd=217.8u $ P cascode, 0.04 uA/um, lv_pmos_1 gm/ID 27, gm/gds 450 keeps y still
xml1    y     pload vdd   vdd  sg13_hv_pmos w=82u l=1u ng=9 as=16.95p ad=16.95p ps=94.8u pd=94.8u $ load unit, 0.012 uA/um, hv_pmos_1 gm/ID 23, thick oxide so the held gate does not leak
xml2    y     pload vdd   vdd  sg13_hv_pmos w=82u l=1u ng=9 as=16.95p ad=16.95p ps=94.8u pd=94.8u $ load unit
xml3    y     pload vdd   vdd  sg13_hv_pmos w=82u l=1u ng=9 as=16.95p ad=16.95p ps=94.8u pd=94.8u $ load unit
xml4    y     pload vdd   vdd  sg13_hv_pmos w=82u l=1u ng=9 as=16.95p ad=16.95p ps=94.8u pd=94.8u $ load unit
xml5    y     pload vdd   vdd  sg13_hv_pmos w=82u l=1u ng=9 as=16.95p ad=16.95p ps=94.8u pd=94.8u $ load unit
xml6    y     pload vdd   vdd  sg13_hv_pmos w=82u l=1u ng=9 as=16.95p ad=16.95p ps=94.8u pd=94.8u $ load unit
xml7    y     pload vdd   vdd  sg13_hv_pmos w=82u l=1u ng=9 as=16.95p ad=16.95p ps=94.8u pd=94.8u $ load unit
xml8    y     pload vdd   vdd  sg13_hv_pmos w=82u l=1u ng=9 as=16.95p ad=16.95p ps=94.8u pd=94.8u $ load unit

* The cascode gate is held like the load gate. ncasc recovers from the kick
* of the output step through about 0.4 MOhm, and the 0.5 mV it carried at rc1
* moved the input device's drain enough to walk the output by 1.7 mV.
xsnc    ncasc g1    ncasc_h vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ on in reset with rst_a
xcnh    ncasc_h vss         cap_cmim w=25.8u l=25.8u                                         $ 1 pF hold

* ----------------------------------------------------------------------------
* Load master, 1 uA, held
* ----------------------------------------------------------------------------
* The load must run at gm/ID near 30 to need at most 90 mV at -20 C. The
* shared pbias unit sits at gm/ID 18, so the load gets its own master at the
* load's density, and pbias is not used in this block.
xnlm    nlm   nbias vss   vss  sg13_lv_nmos w=2u  l=1u  as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ unit slave, 1 uA
xnlmc   pmaster ncasc nlm vss  sg13_hv_nmos w=5u  l=2u  as=1.7p  ad=1.7p  ps=10.68u pd=10.68u $ holds the slave near 0.17 V, close to the master's drain
xplm    pmaster pmaster vdd vdd sg13_hv_pmos w=82u l=1u ng=9 as=16.95p ad=16.95p ps=94.8u pd=94.8u $ load master, one eighth of the load

* The load gate is held on its capacitor from the end of rst_a, so the
* master's noise is the same at both samples and cancels. An RC filter did
* not serve: the output step out of reset kicks pload through the load's Cgd,
* and the filter's tail drifted the output by 5 mV between rc1 and sample.
* A held gate keeps the kick as a fixed offset, and each reset restores it.
* The load and master are thick-oxide devices, because the lv load's gate
* current drained the held gate by 9 uV/us, which is 90 uV/us at the output.
xslb    pmaster g1   pload vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ on in reset with rst_a, gate at vdd_hv, passes pload down to 0.3 V at slow
xclf    pload   vdd           cap_cmim w=57.7u l=57.7u                                        $ 5 pF hold, kick of 0.1 mV per volt of output

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------
xsres   in    g1    out   vss  sg13_hv_nmos w=0.4u l=0.45u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ rst_a, input to output
xsresd  in    g1n   in    vss  sg13_hv_nmos w=0.28u l=0.45u as=0.095p ad=0.095p ps=1.24u pd=1.24u $ dummy, 0.7 of the switch, takes back the charge it leaves on in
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

* The dummy's gate rises only after g1 has fallen, so the dummy takes its
* channel charge from in once the switch is off. Without it the switch left
* about 1.2 fC on in, which started the output 19 to 31 mV above vref.
xl1dn   g1n   g1    vss   vss  sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xl1dp   g1n   g1    vdd_hv vdd_hv sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

xl3na   a3    en    vss   vss  sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl3nb   b3    enb   vss   vss  sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl3pa   a3    b3    vdd_hv vdd_hv sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl3pb   b3    a3    vdd_hv vdd_hv sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl3on   g3    a3    vss   vss  sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xl3op   g3    a3    vdd_hv vdd_hv sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends column_amp

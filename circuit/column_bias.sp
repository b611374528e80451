* ============================================================================
* column_bias.sp  Gate bias masters of the column channel
* ============================================================================
* Sizes cite the gm/ID tables in sizing/ (sizing/TYPE_L.tsv, typical, 27 C).

.subckt column_bias iref nbias ncasc pbias pcasc sbias scasc vdd vss

* ----------------------------------------------------------------------------
* Unit masters, 1 uA each
* ----------------------------------------------------------------------------
* iref sits one lv gate above nbias, so every N slave here gets a cascode
* with its gate on iref and runs at the master's own drain voltage. An
* uncascoded slave at 0.8 V carries 40 % more than the master.
xnbias  nbias nbias vss   vss  sg13_lv_nmos w=2u   l=1u  as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ unit N master, lv_nmos_1 gm/ID 19 at 0.5 uA/um
xntop   iref  iref  nbias vss  sg13_lv_nmos w=0.5u l=2u  as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ cascode bias, 1 uA/um at L = 2u, strong inversion
xnfeed  nfeed nbias vss   vss  sg13_lv_nmos w=2u   l=1u  as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ unit slave
xnfeedc pbias iref  nfeed vss  sg13_lv_nmos w=0.5u l=2u  as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ copy of xntop
xpbias  pbias pbias vdd   vdd  sg13_lv_pmos w=4u   l=1u  as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ unit P master, lv_pmos_1 gm/ID 18 at 0.25 uA/um

* ----------------------------------------------------------------------------
* PMOS cascode gate, 0.5 uA
* ----------------------------------------------------------------------------
* The master runs about 12 times denser than the amplifier's P cascode, so
* pcasc leaves the load near 0.1 V of drain swing, growing with temperature
* as the load's own saturation voltage does.
xnpc    npc   nbias vss   vss  sg13_lv_nmos w=1u   l=1u  as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ half unit slave, 0.5 uA where it saturates
xnpcc   pcasc iref  npc   vss  sg13_lv_nmos w=0.5u l=2u  as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ copy of xntop
xpcasc  pcasc pcasc vdd   vdd  sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 1 uA/um, lv_pmos_0p5 gm/ID 13

* The cascodes' Cgd kicks both cascode gates when the amplifier output
* steps. Unbypassed, the kick reaches the load master and returns as a slow
* tail through the load filter. The P bypass is kept small, because its
* master recovers through about 400 kOhm: with 1 pF the kick of the reset
* step still held the output 0.4 mV off when rc2 opened.
xcpc    pcasc vdd   cap_cmim w=12.9u l=12.9u                                                  $ 0.25 pF bypass

* ----------------------------------------------------------------------------
* NMOS cascode gate, 0.5 uA
* ----------------------------------------------------------------------------
* Replica of the amplifier's hv cascode at its current density, lifted by
* 0.17 V across rhigh, which is the drain voltage the input device gets.
xpnc    ncasc pbias vdd   vdd  sg13_lv_pmos w=2u   l=1u  as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ half unit slave, 0.5 uA where it saturates
xncasc  ncasc ncasc nclift vss sg13_hv_nmos w=5u   l=2u  as=1.7p  ad=1.7p  ps=10.68u pd=10.68u $ replica, 0.1 uA/um as the cascode, hv_nmos_2 gm/ID 23
xrnc    nclift vss  vss   rhigh w=0.5u l=115u                                               $ 340 kOhm, 0.17 V at 0.5 uA
xcnc    ncasc vss   cap_cmim w=25.8u l=25.8u                                                  $ 1 pF bypass

* ----------------------------------------------------------------------------
* Sink gate, 1 uA, filtered
* ----------------------------------------------------------------------------
* The master is a unit of the sink with a copy of its cascode, so it runs at
* the sink's own tail voltage.
xps     smaster pbias vdd vdd  sg13_lv_pmos w=4u   l=1u  as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ unit slave, 1 uA
xsbias  smid  smaster vss  vss sg13_lv_nmos w=0.2u l=15.3u as=0.068p ad=0.068p ps=1.08u pd=1.08u $ sink unit master, 9 % longer than a unit
xsbiasc smaster scasc smid vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ copy of the sink cascode at 0.05 uA/um
xrsf    smaster sbias vss     rhigh w=0.5u l=2030u                                           $ 6 MOhm filter, xps noise reaches the column 4 times over
xcsf    sbias   vss           cap_cmim w=81.6u l=81.6u                                       $ 10 pF, pole at 2.7 kHz

* ----------------------------------------------------------------------------
* Sink cascode gate, 0.5 uA
* ----------------------------------------------------------------------------
* The lift asks for more than vdd leaves at typical and slow, so xpsc goes
* into triode and the cascode gate rides about 20 mV under vdd, which gives
* the sink units the largest tail voltage the supply allows. At fast the
* replica takes over and holds the tail near 0.6 V, which bounds the
* compliance.
xpsc    scmaster pbias vdd vdd  sg13_lv_pmos w=2u   l=1u  as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ half unit slave, 0.5 uA where it saturates
xscasc  scmaster scmaster sclift vss sg13_hv_nmos w=10u  l=1u  as=3.4p  ad=3.4p  ps=20.68u pd=20.68u $ replica, 0.05 uA/um as the sink cascode, hv_nmos_1 gm/ID 24
xrsc    sclift vss  vss   rhigh w=0.5u l=700u                                               $ 2.1 MOhm, 0.6 V lift at fast

* The sink cascode's Cgd couples its gate straight onto the column, so its
* gate is filtered as the sink gate is.
xrscf   scmaster scasc vss    rhigh w=0.5u l=676u                                            $ 2 MOhm filter
xcscf   scasc   vss           cap_cmim w=51.6u l=51.6u                                       $ 4 pF, pole at 20 kHz

.ends column_bias

* ============================================================================
* sample_hold.sp  Sample switch and ramp-coupled storage capacitor
* ============================================================================

.subckt sample_hold out hold ramp sample vdd vdd_hv vss

* ----------------------------------------------------------------------------
* Storage capacitor Cs, 20 units of 50 fF
* ----------------------------------------------------------------------------
xcs1    hold  ramp  cap_cmim w=5.7u l=5.7u
xcs2    hold  ramp  cap_cmim w=5.7u l=5.7u
xcs3    hold  ramp  cap_cmim w=5.7u l=5.7u
xcs4    hold  ramp  cap_cmim w=5.7u l=5.7u
xcs5    hold  ramp  cap_cmim w=5.7u l=5.7u
xcs6    hold  ramp  cap_cmim w=5.7u l=5.7u
xcs7    hold  ramp  cap_cmim w=5.7u l=5.7u
xcs8    hold  ramp  cap_cmim w=5.7u l=5.7u
xcs9    hold  ramp  cap_cmim w=5.7u l=5.7u
xcs10   hold  ramp  cap_cmim w=5.7u l=5.7u
xcs11   hold  ramp  cap_cmim w=5.7u l=5.7u
xcs12   hold  ramp  cap_cmim w=5.7u l=5.7u
xcs13   hold  ramp  cap_cmim w=5.7u l=5.7u
xcs14   hold  ramp  cap_cmim w=5.7u l=5.7u
xcs15   hold  ramp  cap_cmim w=5.7u l=5.7u
xcs16   hold  ramp  cap_cmim w=5.7u l=5.7u
xcs17   hold  ramp  cap_cmim w=5.7u l=5.7u
xcs18   hold  ramp  cap_cmim w=5.7u l=5.7u
xcs19   hold  ramp  cap_cmim w=5.7u l=5.7u
xcs20   hold  ramp  cap_cmim w=5.7u l=5.7u

* ----------------------------------------------------------------------------
* Sample switch
* ----------------------------------------------------------------------------
* The dummy takes back the channel charge that the switch leaves on hold. It
* is driven by the complement, which rises only after the switch gate has
* fallen, because the cross-coupled shifter cannot move both nodes at once.
xsw     out   track hold  vss  sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 30 kOhm worst at out = 0.87 V, slow
xdummy  hold  hold_n hold vss  sg13_hv_nmos w=0.34u l=0.45u as=0.116p ad=0.116p ps=1.36u pd=1.36u $ 0.57 of the switch, zero injection at typical

* ----------------------------------------------------------------------------
* Level shifter to vdd_hv
* ----------------------------------------------------------------------------
xin     sample_n sample vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xip     sample_n sample vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlna    hold_n sample   vss vss sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlnb    track  sample_n vss vss sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlpa    hold_n track  vdd_hv vdd_hv sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, the 1.08 V pull-down must win at slow
xlpb    track  hold_n vdd_hv vdd_hv sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends sample_hold

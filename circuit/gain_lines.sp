* ============================================================================
* gain_lines.sp  Gain-line level shifters shared by the array
* ============================================================================
* One block drives every column. sel8 carries four 1 um gates and about 11 um
* of wire a column, some 12 pF over 1024 columns, which the 4/8 um output
* inverters swing in about 40 ns, far inside the 2.1 us between the gain
* change and the end of rst_a.

.subckt gain_lines on2 on4 on8 off2 off4 off8
+ sel2 sel2_b sel4 sel4_b sel8 sel8_b gnd2 gnd4 gnd8 vdd vdd_hv vss

* Each shifter is cross-coupled like the amplifier's own, so it draws no
* static current: a 1.2 V complement, an hv pull-down pair, a weak hv PMOS
* pair, and hv inverters that drive the array lines.
* on2 to sel2 and sel2_b
xs2in  s2_inb on2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 1.2 V complement for the pair
xs2ip  s2_inb on2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2na  s2_a on2 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pulls a down from a 1.08 V gate at slow
xs2nb  s2_b s2_inb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2pa  s2_a s2_b vdd_hv vdd_hv sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, the 1.2 V pull-down must win at slow
xs2pb  s2_b s2_a vdd_hv vdd_hv sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs2on  sel2 s2_a vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives the array line, about 12 pF in 40 ns
xs2op  sel2 s2_a vdd_hv vdd_hv sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ twice N for the holes' mobility
xs2bn  sel2_b s2_b vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ complement for the column switches' PMOS
xs2bp  sel2_b s2_b vdd_hv vdd_hv sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* on4 to sel4 and sel4_b
xs4in  s4_inb on4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs4ip  s4_inb on4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs4na  s4_a on4 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs4nb  s4_b s4_inb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs4pa  s4_a s4_b vdd_hv vdd_hv sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs4pb  s4_b s4_a vdd_hv vdd_hv sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs4on  sel4 s4_a vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs4op  sel4 s4_a vdd_hv vdd_hv sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs4bn  sel4_b s4_b vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs4bp  sel4_b s4_b vdd_hv vdd_hv sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* on8 to sel8 and sel8_b
xs8in  s8_inb on8 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs8ip  s8_inb on8 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs8na  s8_a on8 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs8nb  s8_b s8_inb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs8pa  s8_a s8_b vdd_hv vdd_hv sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs8pb  s8_b s8_a vdd_hv vdd_hv sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs8on  sel8 s8_a vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs8op  sel8 s8_a vdd_hv vdd_hv sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs8bn  sel8_b s8_b vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs8bp  sel8_b s8_b vdd_hv vdd_hv sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* The plate-to-vss lines need no complement.
* off2 to gnd2
xg2in  g2_inb off2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg2ip  g2_inb off2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg2na  g2_a off2 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg2nb  g2_b g2_inb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg2pa  g2_a g2_b vdd_hv vdd_hv sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xg2pb  g2_b g2_a vdd_hv vdd_hv sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xg2on  gnd2 g2_a vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xg2op  gnd2 g2_a vdd_hv vdd_hv sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* off4 to gnd4
xg4in  g4_inb off4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg4ip  g4_inb off4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg4na  g4_a off4 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg4nb  g4_b g4_inb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg4pa  g4_a g4_b vdd_hv vdd_hv sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xg4pb  g4_b g4_a vdd_hv vdd_hv sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xg4on  gnd4 g4_a vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xg4op  gnd4 g4_a vdd_hv vdd_hv sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* off8 to gnd8
xg8in  g8_inb off8 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg8ip  g8_inb off8 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg8na  g8_a off8 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg8nb  g8_b g8_inb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg8pa  g8_a g8_b vdd_hv vdd_hv sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xg8pb  g8_b g8_a vdd_hv vdd_hv sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xg8on  gnd8 g8_a vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xg8op  gnd8 g8_a vdd_hv vdd_hv sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u

.ends gain_lines

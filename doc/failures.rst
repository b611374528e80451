.. ===========================================================================
.. failures.rst  Design failures met, with cause and fix
.. ===========================================================================

Design failures
===============

Each entry names what failed, why, and what was changed. Figures name the
bench and corner that gave them. A limit still missed keeps a record of each
attempt at it.

1. Comparator
-------------

1.1 Resistor load on stage 1
   A resistor load sized by hand set the stage-1 auto-zero level. rhigh moves
   from 0.65 to 1.39 times its typical value over the corners and
   temperature, so at the fast corner the auto-zero current left the tail's
   range. The load became an NMOS mirror, and the output clamp a follower
   whose gate comes from a replica sitting on vref.

1.2 rc1 leakage at 85 C
   A single lv NMOS as rc1 leaked between pA and nA at 85 C, because the lv
   threshold is only about 0.25 V at typical. rc1 is now two devices in
   series whose middle node is tied to vref while the switch is open, so the
   device on node B sees its gate 0.35 V below its source and leaks about
   25 fA.

1.3 Gate tunnelling on node B
   With a 2 um wide stage-1 input pair and Cc of 200 fF, gate tunnelling of
   1.5 to 3 pA drooped node B by about 0.8 mV per line at the fast corner.
   The pair was narrowed to 0.6 um and Cc raised to 10 units (496 fF), which
   brings the droop to 0.24 mV per 49 us line (ramp_gain, fast corner).

1.4 Charge kicked into node B when rc1 opens
   Opening rc1 moved node B by 4 to 5 mV, even with a slow gate edge,
   because the switches' gate current of about 60 nA flows into the loop's
   1/gm. The switches were shortened to L = 0.13 um, which cuts the shift to
   about 1 mV, and the rc2 auto-zero cancels the rest.

1.5 Output inverter threshold
   The output inverter tripped near 0.55 V against stage 2's auto-zero level
   of 0.35 V, so the comparator tripped about 2.6 codes early. The inverter
   was skewed with a weak PMOS, and the stage-2 mirror made longer.

2. Sample-and-hold
------------------

2.1 Half-size dummy switch
   A dummy of half the sample switch's width left -0.22 to -0.31 mV of
   charge injection on hold. The dummy is now 0.57 of the switch width,
   which leaves 0.08 mV or less over the signal range and corners.

3. Amplifier
------------

3.1 lv cascode stack short of loop gain
   An lv input with an lv NMOS cascode gave A0 of about 700, because lv
   NMOS reaches a gm/gds of only 25 to 35 at the 0.15 V to 0.2 V drains of
   this stack. The cascode became an sg13_hv device, with a gm/gds of 50 to
   100 there.

3.2 lv input gate current at 85 C
   A 30 um x 1 um lv input leaked about 1.5 pA of gate current at 85 C, which
   walked the output by 0.05 mV/us and missed the settling row at the fast
   corner (0.33 mV). A 20 um x 0.5 um lv input tried later still walked the
   output by 0.3 mV in the settle window at fast. The input is sg13_hv.

3.3 Uncascoded bias slaves
   nbias slaves at a 0.8 V drain carried 1.52 uA against the master's 1 uA,
   because lv NMOS output resistance is low. Every N slave in column_bias
   has an lv cascode whose gate is on iref.

3.4 Wide single-finger lv PMOS
   A single 50 um lv PMOS finger sat 180 mV off a 10 um finger at the same
   current density in the kit's model. Every finger is kept at 10 um or less
   through ng, with the kit's junction formulas.

3.5 Break-before-make gap
   A long-channel delay inverter gave only 1.1 ns between the reset switches
   opening and Cfb-to-output closing. The falling edge is now starved to
   1 uA by an nbias slave, which gives 19 ns to 29 ns at every corner.

3.6 Filtered load gate drifted the output
   With the load gate filtered through 2 MOhm, the 0.26 V step out of reset
   kicked the gate through the load's Cgd, and the filter's tail moved the
   output by 5.7 mV between rc1 and sample (mismatch_dark bench, typical).
   The dark code read 1 (convert, typical). The load gate is now held on
   5 pF by a switch that opens with rst_a, so each reset restores it and the
   master's noise cancels in the double sampling.

3.7 Thin-oxide load leaked its held gate
   With the held gate, the lv PMOS load's gate current drained the hold
   capacitor by 9 uV/us, which moved the output by 0.8 mV in the settle
   window (settle, typical). The load and its master are sg13_hv PMOS.

3.8 Output too slow out of reset
   At 4 uA the output still sat 5.6 mV above its final value when rc1
   opened, 1 us after rst_a, because gm*beta of 8 uS against 2 pF at the
   output gives a 0.2 us time constant. The amplifier runs at 8 uA, and the
   error at rc1 fell to 0.9 mV. The N cascode gate is held like the load
   gate, because ncasc recovered from the same kick through about 0.4 MOhm
   and walked the input device's drain.

3.9 Loop gain under the budget
   The gain budget assumes A0 of 2000. The loop gain reads 29 dB to 31 dB at
   10 kHz in the loop bench, and the 40 mV output step is 1.2 % to 1.9 %
   short of 320 mV (settle, all corners). The step still converts inside its
   window, so this is kept as a known gap in the gain budget.

4. Sink and bias
----------------

4.1 Sink current short at the slow corner
   The sink carried 3.58 uA at typical and 3.57 uA at slow against
   4 uA +/- 10 %. The master sat at a 0.66 V drain against the units' 0.2 V,
   and the reference's 10 MOhm took 7 to 8 % of iref at the iref pin's
   0.67 V to 0.84 V. The master now has a copy of the sink cascode, and the
   sink units are 5 % wider than the master. The sink reads 3.72 uA to
   4.14 uA over the corners (operating point of bias and sink alone).

4.2 Sink bias noise
   The 2 MOhm filter resistor of the sink gate gave 71 uV of the 146 uV
   input noise (noise bench, typical). The sink and its master moved from
   gm/ID 16 to 11.5, so gate noise reaches the column more weakly, and the
   filter capacitor grew from 1 pF to 4 pF.

5. Benches
----------

5.1 Operating point with the controls low
   The convert bench's operating point failed, because the co-simulated
   sequencer reads 0 on every output before it runs, so every switch was
   open and the virtual ground and FD floated. The bench forces the controls
   that reset asserts while rst_n is low.

5.2 Default gmin against 1 TOhm
   ngspice's default gmin of 1 pS pulled about 7 pA from the floating FD and
   moved the dark column 2.3 mV between rc2 and sample, and it outweighed
   the 1 TOhm paths of the small-signal benches. gmin is 1e-15 in every run.

5.3 Searches that railed the amplifier
   A bisection of the amplifier's input railed the output on the way and
   lost convergence at the slow corner. The loop bench finds its operating
   point with a bounded DC loop through its 1 TOhm path instead. The held
   bias gates get 1 GOhm paths, because sub-pA leakage across 1 TOhm moved
   them by tenths of a volt.

5.4 Ramp step
   The convert bench first ran with a 0.55 mV ramp step at the RAMP pin, and
   the 40 mV step read 593 codes. The ramp step is now the nominal
   0.5047 mV of the datasheet.

3.10 Noise at the fast corner
   The noise row (at most 160 uV) was missed at 85 C. Three attempts were
   made, each run with the noise bench at every corner.

   Attempt 1: the sink and its master moved from gm/ID 16 to 11.5 and the
   sink gate filter capacitor from 1 pF to 4 pF (4.2). The first complete
   set of corners after it read 129.1, 104.6 and 174.6 uV (typical, slow,
   fast).

   Attempt 2: the sink gate filter grew to 10 pF, and the sink cascode gate,
   whose Cgd couples straight onto the column, got its own 2 MOhm and 4 pF
   filter. The bias share at fast fell from 73 to 31 uV, and the total read
   125.2, 102.6 and 161.5 uV.

   Attempt 3: stage 1 of the comparator, the largest share at 85 C, runs at
   4 uA instead of 2 uA, which lowers its thermal noise referred to its
   input. The total at fast read 154.8 uV. The comparator's share is still
   counted with double sampling from rc1 to its decision, which doubles its
   white noise and so errs high.

5.5 Column step check against the run's tolerance
   With one trial charge scaled linearly, the step line's column step read
   40.044, 39.937 and 39.972 mV (typical, slow, fast), and with two trial
   charges 39.903 mV at typical, against 40.00 +/- 0.05 mV. The relation of
   column step to charge is linear to 0.02 %, so the scatter was the run's
   relative tolerance of 1e-4, which is 150 uV on a 1.5 V column. The
   convert bench runs at a relative tolerance of 1e-5.

5.6 Planted faults that gave no value
   In the clean-clone run of revision 2061ab9 two planted faults were not
   caught, because their runs gave no figure. The logic bench's command
   exited with 1 whenever a check failed, so signoff read the early
   transfer copy as a bench that could not run. The missing Cin unit was
   first drawn as a unit whose top-plate bridges were left out, and its
   floating plate stopped ngspice's operating point ("timestep too small").
   Fix: the logic bench's command fails only when a bench cannot compile
   or prints no result, and `make test` runs it with --strict. The Cin
   unit is now left out of the drawing altogether, and the convert bench
   reads 553 codes with it at typical (signoff sim convert), outside
   620 to 660. The run of revision 3f363a0 caught both.

6. Sequencer and bench pixel
----------------------------

6.1 Pixel reset level out of range
   An sg13_hv NMOS reset to vdd_pixel left FD one body-affected threshold
   under the supply, so the column sat at 1.12 V at slow and 1.96 V at
   fast, outside 1.2 V to 2.0 V. The bench pixel resets FD through an hv
   PMOS to a 2.4 V bench rail, with a kit inverter ahead of the LevelUp, and
   the column sits at 1.43 V to 1.60 V.

6.2 Braced expression pasted without brackets
   ngspice pasted a braced parameter expression into a B-source without
   brackets, so a bench comparator stand-in tripped one code early. The
   braced expression is bracketed.

6.3 Stale arming sample
   A clocked "comp seen low" arming flop could use a sample taken before
   comp rose, so a pixel about 8 codes below the window start read 1023.
   The arming flop was dropped. The latch is held cleared until the count
   starts and captures only on a rising comp edge while counting, which
   proves that comp was released.


7. Repairs after the first-cut review
-------------------------------------

7.1 Reset switch charge on the feedback capacitor
   The output started 18.8 to 30.3 mV above vref after reset (settle,
   typical, slow and fast), because the rst_a switch left about 1.2 fC on
   the virtual ground. A dummy of the switch's own width, driven by the
   inverse of its gate, over-corrected to -3.8 to -12.4 mV. The switch is
   now 0.4 um wide and the dummy 0.28 um, and the start lies within
   -1.7 mV to +1.8 mV at every corner and at pixel supplies of 3.0 V to
   3.6 V (settle, output_start).

7.2 Comparator noise bandwidth
   Stage 1's output carried only about 10 fF, so its pole sat near 100 MHz
   and its thermal noise gave 113.9 uV of the 154.8 uV total at fast. A
   200 fF capacitor on out1 and a 2 um long mirror (stage gain 11 to 15)
   put the pole near 1.5 MHz. The comparator's share fell to 23.5 uV and the
   total to 107.4 uV (noise, fast, schematic).

7.3 Operating point of node C in the noise bench
   Reading the noise at stage 2's output needs node C at its auto-zero
   level. The 1 GOhm path that set it closed a loop around stage 2, which
   cut the comparator gain at 10 kHz from about 270 to 52. A 1 TOhm path let
   the stage-2 pair's gate leakage move C 360 mV off and railed stage 2, and
   10 GOhm still moved it 22 mV. B, C and hold now reach their levels
   through 1e12 H, which carries the leakage with no drop and opens the path
   above 1 Hz.

7.4 Slow tail out of reset
   The output still sat 0.43 mV (typical) to 1.06 mV (slow, 85 C) above its
   final value when rc2 opened, because the amplifier's P cascode gate
   recovered from the reset step's kick through its master's 400 kOhm and a
   1 pF bypass. Holding that gate on a capacitor of its own removed the tail
   but kept the kick of the signal step, which cost 2.3 % of gain, 2.3 to
   3.0 LSB of full-scale compression and 7.6 mV of output start, so it was
   dropped. The bypass is now 0.25 pF, and the tail at rc2 is 0.10 mV at
   typical and 0.46 mV at slow and 85 C, where the rest is the loop's own
   settling (settle, reset_tail_mv).

7.5 Test current left on in the loop bench
   The loop bench left its 1 A test current on the amplifier output after
   the full-scale loop gain. Once the amplifier was loaded by the real
   sample-and-hold and comparator, that current reached vref and the
   comparator loops read -24 deg of margin at slow. Every test source is
   now switched off after its analysis, and the comparator loops read 81 deg.

7.6 Bench copies sharing bias lines
   The calibration pixels' amplifiers shared the channel's bias lines, and
   the two settle amplifiers shared one bias block, so one column's step
   kicked the other's cascode gates. Each copy now has a bias block of its
   own. Sharing one block between the two calibration copies moved the
   channel's column step to 39.929 mV, outside 40.00 +/- 0.05 mV.

7.7 Drawn core stretched the step
   With the drawn sample-and-hold and comparator in the channel, the 40 mV
   step read 659 to 665 codes against 620 to 660 at typical (convert,
   every corner). The comparator array put the noise-limit units next to
   Cc, so 1.9 fF joined B to out1, which stage 1's gain turned into about
   25 fF on B, and the drawn hold and B wiring added about 30 fF against the
   first estimate. A row of dummies now parts Cc from out1 (0.18 fF left),
   and the nominal ramp step was recomputed from the drawn capacitances,
   from 0.5047 mV to 0.5228 mV at the RAMP pin (section 4 of the datasheet).

7.8 Comparator not released at slow
   On the extracted core at slow the dark line read 0, because the
   comparator was never released by the pedestal (convert, slow). Stage 1,
   band-limited for noise, still moved for about 0.3 us after rc1, so stage
   2 took its reference 5 cycles later from a moving out1, and the pedestal
   had only 3 cycles to pull stage 1 back. Three changes were made, each
   checked with mismatch_dark at slow.

   Attempt 1: rc2 opens at cycle 95 instead of 90, and the ramp starts one
   cycle ahead of the count. The nominal line released (dark 7.9 codes),
   but 7 of 30 mismatch samples did not.

   Attempt 2: the stage-1 mirror was shortened from 2 um to 1 um, which
   halves stage 1's gain and its settling time. 2 of 30 samples did not
   release.

   Attempt 3: the noise-limit capacitor went from 4 units to 2. Every
   sample released, with a dark spread of 0.40 LSB, and the noise at fast
   rose from 105.6 to 106.7 uV (extracted core).

7.9 First line after the operating point
   The same trial charge moved the calibration column 0.036 mV less in the
   second line than in the first, because the filtered sink gate leaves
   its operating point once the lines run. Calibrated in the first line, the
   step line read 39.953 mV to 40.049 mV against 40.00 +/- 0.05 mV. The
   convert bench now runs a settling line first, calibrates in the dark
   line and converts the step in the third line.

7.10 Leakage on the extracted amplifier input
   In the noise bench the extracted amplifier's input sat 47 mV off at
   85 C, because leakage crossed its 1 TOhm operating-point path. Magic
   gives the input's dummy switch the whole Metal1 area of the net as
   junction, which raises its leakage. The path is now 1e12 H, as for B, C
   and hold.

7.11 Dummy tied into a live plate
   Turning two noise-limit units into dummies shorted out1 to vss, because
   a dummy inside the ring ties its top plate in the gap to its right,
   which was now a live unit. LVS caught it. An inner dummy now ties toward
   a dummy neighbour.

7.12 Full line against the windowed line
   One full 1024-code line at fast (make full-line) read a dark code of 8
   and a 40 mV step of 626 codes, against 8 and 628 codes in the windowed
   run of the same deck, so the step missed the 1-code agreement by one
   code. The column steps differed by 0.019 mV (0.3 code). The rest is a
   slow drift of the comparator's reference over the extra 20.6 us before
   the full line's trip. ramp_gain puts B's own droop at 0.0032 mV/us
   referred to hold at fast, 0.13 code over that time, so most of it is
   expected from the stage-2 input C, whose gate leakage moved it about
   0.75 mV/us at fast in an earlier transient (schematic). With the step
   line trimmed on the channel's own column, both runs read 40.001 mV and
   the full line read 625 codes against 627, so the column step was not
   the cause.

   Cause: bench/trip_drift.sp converts the 40 mV level against a windowed
   and a full ramp side by side (sample_hold and comparator, extracted) and
   reads -1.80, -0.30 and -0.09 codes (full minus windowed; fast, typical,
   slow; signoff sim trip_drift), the same miss in 40 s instead of a full
   line. At the trip, C sits at 344.5 mV in both ramps, but out1 sits
   10.4 mV lower and B 1.22 mV higher in the full one (schematic, fast).
   While stage 1 is railed, out1 rests at the clamp near 36 mV and C near
   70 mV, and node C charges at about 0.5 mV/us: 28 pA of subthreshold
   current through the inner rc2 device, whose middle node sits at vref,
   and 26 pA of gate tunnelling into the stage-2 pair's gate (fast, 85 C,
   10 us into the full ramp). Stage 1's gain of about 8.5 at the trip
   refers that to B. The schematic figures of the attempts below come from
   the same deck (full minus windowed, fast, schematic, baseline -2.36).

   Attempt 1: the inner rc2 device 0.3 or 0.5 um long instead of 0.13 um.
   -6.85 and -9.07 codes: in the kit's model the longer device leaks more
   at 85 C.

   Attempt 2: the stage-2 pair 1 um wide instead of 2 um, to halve its gate
   area. -2.58 codes: the smaller gate capacitance on C offsets the smaller
   current.

   Attempt 3: Cp of 4 and of 6 units instead of 2, so the same current
   moves C less. -1.58 and -1.18 codes. The figure falls as 0.5 + 214 fF
   over C's capacitance, so even a much larger Cp leaves half a code, and
   the drawn comparator would need a new array for it. Not taken into the
   product.

   Best figure: 625 against 627 codes on the full line (fast, extracted).
   The item stays in the pending list. A clamp that holds out1 near its
   auto-zero level would keep C beside vref, where the middle node of rc2
   takes the leakage away; that needs the comparator redrawn.

7.13 Column step of the calibrated line
   With the drawn core, the step line's column step scattered by up to
   0.1 mV around 40.00 mV, against the bench's own +/- 0.05 mV. Copies that
   carried only Cin in place of an amplifier read 39.963, 40.077 and
   40.046 mV (typical, slow, fast). A relative tolerance of 5e-6 gave 40.023,
   40.006 and 39.94 mV, and a charge tolerance of 1e-17 C more than doubled
   the run time. Levels read as means over 160 ns before each edge gave
   39.96 and 40.099 mV (typical, fast). Copies with their own extracted
   amplifier, as in the bench now, read 40.009 and 40.026 mV (typical,
   fast) in the first run that had them, because the extracted amplifier's
   input and its leakage at 85 C load the column as the channel's does.
   Each convert run then holds three extracted amplifiers and takes about
   35 minutes, and the clean-clone run of revision 138f33d still read
   40.083 mV at fast and stopped there.
   Fix: no copies. The step line's charge is a guess from the nominal
   sensitivity (70 mV/fC), and two trims after tx, at cycles 150 and 185,
   read the channel's own column step and add the missing charge on fd.
   The first run of this deck read 40.003, 40.002 and 40.001 mV (typical,
   slow, fast; signoff sim convert), and each convert run takes about
   9 minutes.

8. Repairs after the review of the signed-off channel
-----------------------------------------------------

8.1 Crowbar current in the comparator's output stage
   The output inverter took stage 2's output, which rests at its auto-zero
   level near 0.35 V from cycle 0 until the pedestal or the signal moves
   hold, and its trip point sat near 0.4 V. Both devices conducted there,
   and again in the released state, where stage 2 reaches only about 0.66 V
   at fast because its output cannot rise above its tail. The comparator
   drew 10.6 uA at fast against 6.9 uA with the inverter removed, and the
   line average at fast was 44.5 uW against the 45 uW of the power row
   (convert, extracted core, revision 6ea4c31).
   Fix: a weak input device (0.15/8 um) with a 0.25 uA source from pbias as
   its load, then two small inverters. The stage draws at most 0.25 uA at
   any input and trips at 0.41, 0.47 and 0.54 V (fast, typical, slow; a DC
   sweep of the stage alone, not kept), above the auto-zero level and below
   the released level at every corner, so the inverters behind it see a
   full swing. The convert bench reads 40.2 uW at fast (make full-line,
   revision 0311041).

8.2 Full line against the windowed line, fourth attempt
   Two comparators side by side, one held railed for 20 us (schematic, fast,
   exploratory decks not kept), showed that the drift is C's leakage alone.
   With the inner rc2 device made 1000 times smaller trip_drift read
   -1.25 codes instead of -2.38, and with a thick-oxide stage-2 pair as well
   it read +0.02 codes, so the inner rc2 device and gate tunnelling into the
   stage-2 pair each took about half.
   Attempt 4: a clamp that holds out1 near its auto-zero level. A follower
   20 times wider than before held out1 at 0.23 V and cut C's drift from
   0.57 to 0.10 mV/us, but its current at the auto-zero point took most of
   stage 1's gain, and trip_drift stayed at -1.84 codes. The clamp became a
   common-gate device from the same replica, which passes under 10 nA at
   the auto-zero point and pulls a PMOS pull-up on once out1 falls about
   0.1 V below it. Without damping the clamp and its pull-up broke into a
   relaxation oscillation, and a 50 fF unit from the pull-up's gate to out1
   damps it. out1 then rests near 0.26 V while stage 1 is railed, against
   36 mV before, and C drifts by 0.08 mV/us at fast.
   A longer stage 1 (pair 2.4/1 um, mirror 1/4 um) raised its gain from
   about 9 to 25 and took trip_drift to -0.04 codes at fast, with the full
   line at fast reading 635 codes against 635 windowed (make full-line on
   an uncommitted tree). It was not kept, because stage 1 then settled too
   slowly between rc1 and rc2. hold still moved by 2.7 mV there in some
   samples, stage 1 carried the move past the opening of rc2, and 7 of 30
   mismatch_dark samples at slow never released at the pedestal (extracted
   comparator). With one noise-limit unit instead of two, 2 of 30 still did
   not release. Stage 1 keeps its earlier sizes.
   Result: trip_drift reads -0.23, -0.07 and -0.02 codes (fast, typical,
   slow; signoff sim trip_drift, extracted core, revision 0311041), and
   mismatch_dark keeps every sample (0.52 LSB rms at slow, signoff run of
   revision 9fdd4cf).
   make full-line at fast on revision 0311041 reads a dark code of 10 and a
   40 mV step of 628 codes on the full line, equal to its windowed convert
   run, so the item leaves the pending list.

8.3 Sink noise over its budget
   The noise estimate counted the sink with the bench pixel. Counted apart,
   with the bias devices that serve only its gate and cascode gate, the sink
   gave 30.5, 25.4 and 36.5 uV (typical, slow, fast; signoff sim noise,
   extracted core, earlier sink) against its 18 uV row. The four hv units at
   gm/ID 11.5 gave 16.1 uV each at fast, almost all channel thermal noise,
   and the 2 MOhm gate filter and the master's P slave added 12.1 and
   9.2 uV.
   Cause: the units had only 0.14 V to 0.24 V of tail, because the cascode
   gate is made from the core supply and the hv cascode needs 0.73 V of
   gate-source voltage at slow. A plain resistor in place of the units, at
   the same tail voltage, still gave 13.1 and 22.9 uV (slow, fast;
   schematic, exploratory deck not kept), so source degeneration inside
   that voltage could not meet the row, and hv units with a lower gm/ID
   would have needed a gate above the supply at slow.
   Fix: the replica of the cascode gate got a 2.1 MOhm lift, which asks for
   more than the supply leaves at typical and slow, so its P slave goes into
   triode and the cascode gate rides about 20 mV under vdd. At fast the
   replica takes over and bounds the tail. The units are long lv devices
   (0.2/14 um) at gm/ID near 2.5 that take the whole tail, 0.32, 0.47 and
   0.61 V (slow, typical, fast), at the edge of triode. The master is the
   same device 9 % longer under its copy of the cascode. Their thin gate
   leaks about 2 nA into the sink gate filter at fast, so the units are
   kept narrow. The filter resistor grew from 2 to 6 MOhm, because the P
   slave's noise reaches the column four times over.
   Result: the sink gives 12.6, 13.8 and 15.9 uV (slow, typical, fast;
   signoff sim noise, extracted core, revision 9fdd4cf) and carries 3.77,
   4.01 and 4.11 uA (operating point of bias and sink alone, column at
   1.5 V). It holds its current down to a column of about 0.4 V at slow,
   0.5 V at typical and 0.6 V at fast, against 0.2 V before. At fast it
   stays 12 % inside the row, short of the 20 % margin aimed at (14.4 uV).
   With the schematic core at fast the noise bench no longer finds its
   operating point, while the extracted core does. With the cascode gate
   near vdd the sink's current follows vdd above the gate filter's 20 kHz
   pole more than before, and no bench checks that yet.
   The planted fault on the cascode gate's filter now adds only 0.6 to
   2.0 uV to the sink's part, under its row, so it stays a listed miss. The
   sink gate's filter holds the row instead: wired across its resistor
   (tests/faults/sink_gate_filter.patch) it takes the sink's part to 86.5,
   62.8 and 111.6 uV (typical, slow, fast; signoff sim noise, extracted
   core), and noise_sink catches it.

9. Gain 1, 2, 4 and 8
---------------------

9.1 Transmission gate stopping a transient
   With the column switches' PMOS at 2/0.4 um, the settle bench on
   schematics at typical with a 3.0 V pixel supply stopped at 2.019 us,
   19 ns after rst_a fell, with "timestep too small" on a node far from
   the switches. The same deck ran with either device of the gates
   removed, with trtol set to 1, or with the PMOS at 1.5 um width or
   0.5 um length (signoff sim settle, exploratory copies of the run deck,
   not kept). Nothing in the gates moves at that instant, so the stop was
   taken as a numerical sensitivity of the time step control, not a fault
   of the circuit.
   Fix: the PMOS was lengthened to 0.5 um, which keeps the gate at
   6.5 kOhm at slow (switches bench), under its 20 kOhm row. With the gain
   lines then driven through the gain_lines block, the same schematic run
   stopped again at the same instant, now naming a node of that block, so
   the stop is open on schematics. The extracted amplifier, which CI
   simulates, runs the settle bench at every corner and pixel supply
   without it (.ci/run, revision 16b212f).

9.2 Mismatch samples that never released
   With the gain switches in the amplifier, every mismatch sample draws
   other values, and sample 24 of mismatch_dark at slow never released its
   comparator (signoff sim mismatch_dark, extracted core, 30 samples). Run
   to 90 samples, 2 of 90 (24 and 32) failed. Cause: rst_a ended at cycle
   60, and at slow and -20 C the amplifier's output was still falling by
   2.6 mV (sample 24) when rc1 opened 1 us later. B followed hold, stage 1
   took most of the rc1 to rc2 interval to answer, and out1 kept rising by
   26 mV after rc2, which railed stage 2 below its auto-zero level. The
   8-code pedestal, ramped back down two cycles later, could not lift it.
   Other samples drifted the same way by about half as much, which is the
   low tail of the dark spread.
   Fix: rst_a ends at cycle 55, 5 cycles after pix_rst, so the amplifier
   has 1.2 us before rc1. The column settles from the pixel reset well
   inside 5 cycles, and what is left of it is taken up by the comparator's
   auto-zero. All 90 samples released, with a dark spread of 0.31 LSB
   against 0.52 LSB (signoff sim mismatch_dark, slow, 90 samples, extracted
   core).

9.3 Two drawings at once
   The planted faults cin_unit_missing and gain_unit_wrong_line each
   rebuild the amplifier's drawing, and the sign-off builds faults side by
   side. The kit's PCell library writes its via code to one fixed file in
   /tmp, and one of the two builds stopped with FileNotFoundError on it, so
   the fault counted as an error (.ci/run on a clean clone of revision
   904f683).
   Fix: every KLayout drawing of the Makefile takes the same lock (flock).

9.4 CI over its 30 minutes
   With the five conversions at gains 1, 2 and 4, the model's gain-1
   conversion and its front bench at the three lower gains, `.ci/run` on a
   clean clone of revision 904f683 took 34 min 22 s on 8 cores, 1898 s of
   it in the channel's rows. The conversions dominate: 15 windowed
   conversions, four of them inside the model bench, each near 530 s alone
   and 800 s to 1000 s with eight runs side by side.
   Attempt 1 (revision 904f683): the planted missing-unit fault was moved
   from the 40 mV step row to gain_ratio_1, which catches it in seconds
   (14.3 % against +/-0.5 %), so the faults took 118 s instead of about
   500 s. Result: 34 min 22 s.
   Attempt 2 (revision 16b212f): the gain-2 low-column case went to make
   gains outside CI, and the gain rows were placed ahead of the
   design-review cases so that their conversions start early. Result:
   31 min 39 s, 1734 s of it in the channel's rows. Still over the 30
   minutes.
   Attempt 3 (revision 306b0c7): a 128-code window in a 342-cycle line
   was tried first, from code 580. trip_drift with its window at 580 read
   61.3 codes at typical and 63.5 codes at fast against its +/-1 code row,
   because the ramp's step raised comp (9.5), and a 128-code window cannot
   both hold the band of the step rows (codes 618 to 682 with the dark
   code) and start 100 codes below the trip. The benches now convert a
   192-code window in a 406-cycle line from the same first codes as
   before, and the design-review conversions follow the gain conversions
   ahead of every short case. The convert bench read 629 and 626 codes at
   typical and fast with a dark code of 10, as before, and the 24 mV case
   377 codes at slow (signoff sim, extracted core). Result: .ci/run on a
   clean clone of revision 306b0c7 exited 0 in 29 min 41 s, 1618 s of it in
   the channel's rows. That is under the 30 minutes by 19 s only, on a
   machine where one convert run took 821 s against 695 s with the longer
   window in the run of 16b212f.
   On the way, the first runs of the new window read no step at all: the
   windowed sequencer image depended only on rtl/sequencer.sv, so changing
   its parameters in the Makefile did not rebuild it, and the benches ran a
   470-cycle image against 342-cycle timing. The image now depends on the
   Makefile as well.
   Attempt 4 (revision b69eb19): the bench clock. A convert run took about
   73 time points a clock cycle in every phase of the line, clustered at
   the clock's edges. The bench clock drove the sequencer's bridge through
   50 Ohm and 20 fF, a 1 ps node that the solver resolved after each corner
   of the pulse. With the pulse on the bridge directly, the first 4 us of a
   convert run took 3101 accepted points against 8152, and a whole convert
   run at typical 179 s against 737 s side by side with three other runs.
   The figures compared read the same: dark and step Gray words 15 and 832, a
   40.002 mV column step and 34.969 uW at typical, 377 codes for the 24 mV
   case and 629 codes at gain 1 at slow (signoff sim, extracted core). An
   event-driven oscillator (d_osc) in place of the pulse took fewer points
   still (2553 against 30065 in the first 16 us with the filter), but
   d_cosim cannot abandon a time step: when the solver rejected a step
   that had passed a clock event, the Icarus shim printed "time reversal"
   errors, and every such run gave no figure. With the time won, the
   gain-2 low-column case is back in CI at slow. Result: .ci/run on a
   clean clone of revision b69eb19 exited 0 in 15 min 59 s, 798 s of it in
   the channel's rows, with every row's figure as before except the power
   of the shorter line (34.97, 29.40 and 40.31 uW at typical, slow and
   fast).

9.5 The window's ramp step trips the comparator
   A windowed line steps the ramp down by the window's first code when
   ramp_rst falls. The step kicks stage 1 of the comparator (out1 rose by
   up to 120 mV at typical), and where the step lands 82 codes or less
   above the level, comp rises for 36 to 60 ns about 40 ns after it.
   The trip_drift bench, whose ramp falls at once after its step, counted
   that as the trip (hand runs of the signoff sim deck at typical with the
   window at 520, 560 and 580). The sequencer counts only from cycle 205,
   three cycles after the step, and one uncommitted convert trial with its
   window 59 codes below the trip read the right code at typical.
   Fix: none in the circuit. The benches keep the window's first code at
   least 100 codes below the code they read, and the datasheet asks the
   same of an integrator (section 10). A windowed line of the sequencer
   with a trip closer to its window than that has not been run at slow or
   fast.

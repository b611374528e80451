.. ===========================================================================
.. design_review.rst  Faults found in the plan and where they are covered
.. ===========================================================================

Design review
=============

1. Method
---------

The plan was reviewed twice before design work, from the requirements and
the plan alone. Each review worked concrete cases through the plan by hand
(headroom, range, stability, logic sequences and budgets at the worst
corner) and kept only faults that a failing case shows. Nothing was
simulated in either review. The findings of the first review are R1 to R10,
those of the second S1 to S3. The second review's cases were then checked
against the first-cut circuits with the shortest simulation that shows
them. The first-cut channel was reviewed a third time, from its netlists,
benches and one typical conversion, and its findings are L1 to L7. L1 to L3
were shown by single-bench simulations, L4 in Icarus, and L5 to L7 by
reading the files.

2. Findings
-----------

The table lists each fault, its severity, the fix, and the bench, case or run
that covers it. Severity is "blocks" where a row cannot be met without the
fix, "risk" where the margin of a row is consumed, and "degrades" where a
figure worsens without failing a row.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - pix_rst through a 1.2 V inverter resets an sg13_hv pixel to about
       0.6 V, so the column sits near 0.1 V and the sink leaves saturation.
     - blocks
     - pix_rst, tx and row select reach the bench pixel at vdd_pixel
       through sg13g2_LevelUp. The reset device is an hv PMOS to a 2.4 V
       bench rail, so the column sits between 1.4 V and 1.6 V at every
       corner.
     - convert fails unless column_reset_v lies in 1.2 V to 2.0 V and
       sink_ua in 4 uA +/- 10 %, at the typical, slow and fast corners
   * - R2
     - A charge of 40 mV x C_FD / A_sf ignores the follower gate and reset
       junction on FD, so the column moves 36.4 mV (582 codes).
     - risk
     - The step line's charge is a guess from the nominal sensitivity, and
       two trims after tx read the channel's own column step and add on fd
       the charge that is missing, scaled by the sensitivity the guess
       showed.
     - convert fails unless column_step_mv is 40.00 +/- 0.05 mV
   * - R3
     - The ramp correction needs the stage-1 gate charge CB, which is no
       netlist capacitor. Small-signal and large-signal CB differ by 12 codes.
     - risk
     - The nominal ramp step is computed once from the capacitors and the
       railed stage-1 gate charge, and stated in the datasheet. ramp_gain
       measures the real division at every corner.
     - ramp_gain prints division at every corner. The model bench measures
       the division with the channel's wire loads at every corner and takes
       it in, and model_agreement compares its step code with the
       transistors'. The planted fault cin_unit_missing moves the model's
       gain and the transistors' step alike
   * - R4
     - In a dark line hold sits on the comparator threshold, so comp can be
       asserted when counting starts and the latch stores 0 or 1.
     - risk
     - The ramp steps by the pedestal at cycle 202, the count starts at 205,
       and the latch is held cleared until 205 and captures only on a rising
       comp edge.
     - logic bench (comp high at ramp_en, no trip, toggling before 202); the
       project's rows below_black_code and below_black_valid on the case
       convert_below_black (column 160 uV above its reset level)
   * - R5
     - At 1.08 V, ss, -20 C an lv CMOS switch conducts neither way between
       about 0.46 V and 0.62 V, so rc1, sample and Cfb-to-output stall.
     - blocks
     - rst_a, sample and Cfb-to-output are sg13_hv NMOS switches with gates
       at vdd_hv. The comparator stages are PMOS-input pairs referenced to
       vref, so rc1 and rc2 switch nodes near 0.35 V.
     - switches bench at the slow corner; the project's row step_24mv_slow
       on the case convert_24mv; autozero phase margin at slow
   * - R6
     - In small-signal benches the virtual ground and node B touch only
       capacitors, gates and off switches, so .op rails the amplifier.
     - blocks
     - Each floating node gets a noiseless 1 TOhm path to a source that an
       in-deck search sets. The bench fails when out is more than 5 mV off.
     - noise bench (out_op_v, b_op_v, hold_op_v); loop bench (out_op_v,
       fs_out_op_v). Both fail when out is more than 5 mV off
   * - R7
     - A bias master mirrored 1:4 to 1:8 adds N times its noise power,
       unfiltered, which puts the total near 118 to 150 uV at 85 C.
     - risk
     - The sink gate (8 kHz) and the sink cascode gate (20 kHz) are
       low-pass filtered with rhigh and cap_cmim. The amplifier's load gate
       and N cascode gate are held by switches that open with rst_a, so their
       masters' noise is the same in both samples.
     - noise bench holds column_bias and prints bias_uv
   * - R8
     - rc1 leaks about 30 pA at fast and 85 C, so node B drifts 11 codes in a
       windowed line and 36 codes in a full one.
     - blocks
     - Stage 1 is clamped, node B carries 496 fF, and rc1 is a split switch
       whose middle node is held at vref while open.
     - ramp_gain prints droop_mv_per_us at fast; convert at fast. The full
       1024-code line at fast (make full-line) reads 2 codes under the
       windowed one, because node C of the comparator charges while stage 1
       is railed, and stands in the pending list after three attempts;
       trip_drift shows the same miss at every corner, and the model carries
       the drift
   * - R9
     - Delay, injection and a clocked latch add up to 11.5 to 13.5 codes
       against a dark window ending at 12.
     - risk
     - The Gray count is latched asynchronously on the comparator edge, and
       counter and ramp are aligned so that an ideal comparator returns 8.
     - logic bench (edges mid-code and on a code edge); convert dark_code
       at every corner
   * - R10
     - At -20 C a PMOS at gm/ID 20 needs 115 to 127 mV, so the load and
       cascode lose the top 60 codes.
     - degrades
     - The load is an sg13_hv PMOS at gm/ID 23 and the P cascode an lv PMOS
       at gm/ID 27, so each needs about 0.1 V.
     - loop bench prints loopgain_fs_db (out at 0.866 V) at every corner
   * - S1
     - The same load needs about 127 mV per device at 1.08 V and 85 C,
       where the fast corner (1.32 V) and the cold loop-gain check both
       miss it.
     - risk
     - The load and pcasc are set for the full-scale gain error at 0.87 V,
       1.08 V and 85 C.
     - settle prints fullscale_error_lsb; the project's row fullscale_hot
       runs it at 1.08 V, slow and 85 C (+1.91 LSB against +/- 2 LSB in the
       signoff run)
   * - S2
     - Noise toggles comp between cycles 90 and 202 in a dark line, arming
       the latch, which then captures 0.
     - risk
     - The latch is held cleared until cycle 205, and captures only on a
       rising comp edge while counting.
     - logic bench case with comp toggling between cycles 90 and 202
   * - S3
     - A dark line whose error is below -8 codes never releases comp and
       returns 1023 with valid low, the same as a saturated pixel.
     - risk
     - A line whose comp is still asserted at the end of the count returns 0
       with valid high. 1023 with valid low stays for a line that was
       released and never tripped.
     - logic bench case with comp held high through the count
   * - L1
     - Stage 1 of the comparator has no load capacitance, so its thermal
       noise integrates to about 100 MHz and gives 113.9 uV of 154.8 uV at
       fast. The estimate counted the comparator's white noise twice and
       left out stage 2 and the rc2 kT/C.
     - risk
     - 100 fF on out1 sets stage 1's pole near 3 MHz. rc2 opens at cycle
       95 so that the slower stage settles first, and the ramp leads the
       count by one cycle to take up the added delay. The estimate reads
       stage 2's output, counts white comparator noise once and adds rc1
       and rc2 kT/C.
     - noise at every corner with each part printed (extracted core: 92.7,
       83.2 and 106.7 uV, typical, slow, fast); mismatch_dark at slow, where
       every sample must release and trip
   * - L2
     - The rst_a switch leaves about 1.2 fC on the virtual ground, which
       starts the output 19 to 31 mV above vref and compresses the top
       codes at 1.08 V, 85 C and a 3.6 V pixel supply.
     - risk
     - A dummy at 0.7 of the switch's width, switched on after the switch
       opens, takes the charge back.
     - the project's rows output_start (every corner, pixel supply 3.0 V,
       3.3 V and 3.6 V, within 5 mV), fullscale_hot_ss and fullscale_hot_ff
       (85 C, 1.08 V, 3.6 V, within 2 LSB)
   * - L3
     - The output still settles 2.4 mV after rc1 and 1.1 mV after rc2, so
       the dark code moves about 2 codes.
     - risk
     - The P cascode bypass is 0.25 pF instead of 1 pF, so its master
       recovers from the reset step's kick before rc1. The settle
       amplifiers have bias blocks of their own, so no other column kicks
       the channel's bias lines.
     - settle prints reset_tail_mv; mismatch_dark (dark trip) at the
       crossings
   * - L4
     - The column code is live only until the next line starts.
     - degrades
     - At the end of the count the sequencer copies code and valid into a
       transfer register, which holds them through the whole next line.
     - logic bench: each line's result read in the middle of the next line,
       and no output change outside the copy
   * - L5
     - Bench copies differ from the blocks: the rst_a switch in switches,
       the sample switch in loop, the load of mismatch_gain.
     - risk
     - The switches bench copies the block's sizes, and loop and
       mismatch_gain load the amplifier with the sample_hold and comparator
       blocks. The settle amplifiers each have a bias block of their own. The
       convert bench trims the step on the channel's own column, so no
       copy of the pixel stands in for it.
     - reading of the benches against the blocks
   * - L6
     - model/ holds bench measurements, not the model.
     - degrades
     - The bench measurements (convert and noise post-processing, Gray
       decoder, log and raw readers) are placed in bench/ with their tests
       in tests/bench/. model/ holds the error and noise model alone.
     - layout of folders
   * - L7
     - No column pitch is stated.
     - risk
     - The three drawn blocks are strips 60 um wide that stack into a
       column, and the datasheet gives each strip's height.
     - the datasheet's layout section

3. Review of the signed-off channel
-----------------------------------

The signed-off channel was reviewed again, and its findings are numbered from
N1. The table uses the columns and severities of section 2.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - On a fresh clone, make convert compiles the sequencer only, and
       signoff sim stops at once because the layout of column_amp
       (build/gds/column_amp.gds) does not exist. The channel's benches
       simulate column_amp, sample_hold and comparator from their layouts.
     - blocks
     - The convert target builds the drawn strips before it simulates them,
       as crossings, full-line and signoff already did. make technique
       simulates every variant on schematics, so it needs the sequencer
       alone and is unchanged.
     - fresh-clone convert run: make convert with an empty HOME on a clone
       of revision 6ea4c31 carrying the fixed Makefile (dark_code 8,
       step_code 639, step_codes 631 in 8 min 27 s); fresh-clone technique
       run: make technique the same way (dark code 8 in all three variants,
       three ngspice processes, 5 min 54 s); make convert with an empty HOME
       on a fresh clone of revision 87fdcaf (dark_code 10, step_codes 631,
       10 min 26 s)
   * - N2
     - The noise estimate grouped the sink with the bench pixel, so the
       channel's own noise was understated and the planted fault on the
       sink cascode's gate filter moved the total at fast from 106.7 to
       115.8 uV without failing a row.
     - degrades
     - The noise bench prints the sink as its own part, with the bias
       devices that serve only its gates, and the rc1 and rc2 kT/C as one
       figure. Each part of the channel has a row of the project's own at
       every corner. Counted apart, the sink gave 36.5 uV at fast against
       its 18 uV row, so its units became long lv devices under a cascode
       gate near vdd, with a 6 MOhm gate filter. The cascode-filter fault no
       longer moves the sink's part past its row and stays a listed miss. A
       fault on the sink gate's filter is caught by noise_sink.
     - the project's rows noise_amplifier, noise_sink, noise_bias,
       noise_comparator, noise_sample_hold and noise_autozero_ktc at every
       corner, worst at fast: 52.7, 15.9, 14.9, 26.5, 9.9 and 13.2 uV
       (signoff run of revision 9fdd4cf); the faults sink_gate_filter
       (caught) and sink_cascode_filter (listed miss)
   * - N3
     - While stage 2 rests at its auto-zero level, the output inverter's
       input sits near its threshold and both devices conduct. The
       comparator drew 10.6 uA at fast against 6.9 uA without the inverter,
       and the line average at fast was 44.5 uW against 45 uW.
     - risk
     - A weak input device with a 0.25 uA source from pbias as its load,
       then two small inverters. The stage draws at most 0.25 uA at any
       input and trips between 0.41 V and 0.54 V, above the auto-zero level
       and below the released level at every corner.
     - the project's row power_all_corners (convert.power_uw within 45 uW at
       every corner): 34.8, 29.3 and 39.9 uW (typical, slow, fast; signoff run of revision 9fdd4cf)
   * - N4
     - The full 1024-code line at fast read 625 codes for the 40 mV step
       against 627 windowed, because node C drifted by about 0.5 mV/us
       while stage 1 rested on its clamp near 36 mV.
     - degrades
     - A common-gate clamp from the stage-1 replica with a PMOS pull-up
       holds out1 about 0.1 V below its auto-zero level while stage 1 is
       railed, so C stays near vref and drifts by 0.08 mV/us at fast. The
       drawn comparator carries the clamp, its damping unit and the new
       output stage, and signs off on its own.
     - the project's row trip_drift (within 1 code at every corner):
       -0.07, -0.02 and -0.23 codes (typical, slow, fast; signoff run of
       revision 9fdd4cf); make full-line at fast on revision 0311041: 628 codes
       on the full line against 628 windowed, dark code 10 in both
   * - N5
     - The datasheet's area counted the three drawn strips only and left
       out the bias block's 15 pF of filters and the sink.
     - degrades
     - The datasheet's layout table lists the bias block and the sink as
       not drawn, with their capacitor, resistor and transistor area a
       column from make area, and the column's total with them.
     - the datasheet's layout section: 12025 um2 for the bias block,
       135 um2 for the sink, 25399 um2 a column with the three strips

4. Review of the gain-mode plan
-------------------------------

The plan for gains 1, 2, 4 and 8 switches the column plates of the input
units and keeps Cfb and the feedback factor. It was reviewed from the plan
alone before any circuit changed, and its findings are numbered from G1.
The table uses the columns and severities of section 2. Run "bench sim" is
`signoff sim` of every bench of the channel at typical, slow and fast on
the extracted core of revision d0f491b.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The plan divided gain 1's span by gain 8's noise, and did not say at
       which gain the rows hold. The specification's noise row names no
       gain, and at gains 2 and 1 the noise is about 250 and 490 uV at
       typical, above 160 uV.
     - blocks
     - Every row of the specification is held at gain 8. Gains 1, 2 and 4
       have rows of the project's own: the step of 40 mV x 8 / G (640 +/-
       32 codes), the dark code after a change of gain (1 to 16 codes), and
       the noise within 160 uV x 8 / G, printed in uV and codes with each
       part.
     - rows step_gain1, dark_gain1 and noise_gain1 at every corner,
       step_gain2, dark_gain2, step_gain4 and dark_gain4 at typical in CI
       and at every corner in make gains, noise_gain2 and noise_gain4 at
       every corner. Gain 1: 629 / 629 / 626 codes, dark 10 / 9 / 11, noise
       486.6 / 437.2 / 556.4 uV (typical / slow / fast, bench sim)
   * - G2
     - A code is read during the next line, while the gain input already
       carries that line's gain, so every code after a change was scaled
       by the wrong gain.
     - blocks
     - The sequencer copies the line's gain into the transfer register with
       code and valid, and reads it out as code_gain.
     - logic bench with the gain changed every line (1, 8, 2, 4, 1, 4, 2,
       8, ...), each code checked with its gain, the gain lines' break
       before make and their change at least 25 cycles before rst_a falls;
       reset test over every output, the new ones included: 0 failures and
       0 unknown outputs (bench sim, logic)
   * - G3
     - The switched plates' range was given as 1.0 V to 2.0 V, while a
       bright line leaves the column near 0.3 V with a switch closed, where
       an NMOS alone at a 2.0 V column has under 1 V of drive at slow.
     - blocks
     - Each column switch is an sg13_hv transmission gate (NMOS 1/0.45 um,
       PMOS 2/0.5 um) driven at vdd_hv, held under 20 kOhm over 0.3 V to
       2.0 V.
     - row gain_switch at every corner: 6.52 kOhm at slow (3.0 V vdd_hv)
       and 2.83 kOhm at fast (3.6 V), bench sim, switches; the case
       convert_gain2_low_column, a 240 mV step at gain 2 from a 1.22 V
       column reset at slow, which leaves the column at 0.98 V: 943 codes
       against its row of 960 +/- 48 (row step_gain2_low_column, held at
       slow in CI; make gains on revision b69eb19, extracted core)
   * - G4
     - The plan put the gain-1 ratio spread at 0.15 %, below the gain-8
       figure, which rests on more units.
     - degrades
     - The plan takes about 0.25 % from two independent 50 fF units, far
       inside the 1 % row.
     - row gain_spread_gain1: 0.27 % at slow, 1.08 V, -20 C, 30 samples,
       against 0.19 % at gain 8 in the same run (bench sim, mismatch_gain)

.. ===========================================================================
.. datasheet.rst  Column readout channel datasheet
.. ===========================================================================

Column readout channel for SG13G2 image sensors
===============================================

1. Description
--------------

The channel reads one pixel column of an IHP SG13G2 CMOS image sensor. A
switched-capacitor amplifier with a gain of 1, 2, 4 or 8, chosen line by
line, amplifies the pixel before anything is stored. A sample switch holds the amplified level on a
1 pF storage capacitor whose bottom plate is the ramp line, and an
auto-zeroed two-stage comparator with an asynchronous Gray-code latch converts
it by single slope to 10 bits. Each stage's reset level is held on the next
stage's input capacitor and cancelled by the following sample (cascaded
correlated double sampling, after "A 2 e- Noise 1.3 Megapixel CMOS Sensor",
Section II).

One LSB is 0.5 mV at the amplifier output and 62.5 uV x 8 / G at the
column line at gain G. Every row of the specification is held at gain 8.
The amplifier output starts at the 0.35 V reference after reset and rises
with signal to at most 0.87 V. The pixel in the diagram below is a bench
model and not part of the channel.

::

   pixel (bench)   | column channel (1.2 V core, 3.3 V switch drive)                           | sequencer
   FD -> SF --col--+--Cin--+--[amp]--+--out--[S]--hold--Cc--B--[stage1]--Cp--[stage2]--[out]--+--> comp
          |        | 8 units |       |   rst_a: in=out, Cfb plate on vref  |                  |   Gray latch
        [sink]     | 7 of them switched col/vss                            |                  |   rst_a sample
                   |       +--Cfb----+        Cs (bottom plate = ramp)                        |   rc1 rc2 ramp
                   |   sel/gnd lines <-- [gain_lines, one per array] <-- gain_on, gain_off ---+   gain[1:0]

The channel is built from the blocks below, each a SPICE subcircuit in
circuit/. The channel top (column.sp) joins them.

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Content
   * - column_bias
     - iref nbias ncasc pbias pcasc sbias scasc vdd vss
     - Gate bias masters from one 1 uA reference. Sink gate filtered by
       6 MOhm and 10 pF, sink cascode gate by 2 MOhm and 4 pF
   * - column_sink
     - col sbias scasc vss
     - 4 uA sink of four long lv units (gm/ID near 2.5) under an sg13_hv
       cascode whose gate rides near vdd
   * - column_amp
     - col out vref rst_a nbias ncasc pbias pcasc sel2 sel2_b sel4 sel4_b
       sel8 sel8_b gnd2 gnd4 gnd8 vdd vdd_hv vss
     - Cascoded common-source amplifier at 8 uA, sg13_hv input and N
       cascode, lv P cascode, sg13_hv PMOS load whose gate and N cascode
       gate are held from the end of rst_a. Cin 8 and Cfb 1 cap_cmim units
       of 49.7 fF. Units 2 to 8 of Cin reach col through sg13_hv
       transmission gates and rest on vss when unused. hv switches with
       in-block level shifters, and a dummy at 0.7 of the rst_a switch that
       takes back its charge
   * - gain_lines
     - on2 on4 on8 off2 off4 off8 sel2 sel2_b sel4 sel4_b sel8 sel8_b gnd2
       gnd4 gnd8 vdd vdd_hv vss
     - Level shifters of the six gain lines to vdd_hv, one block for the
       whole array, outside the column (section 4.3)
   * - sample_hold
     - out hold ramp sample vdd vdd_hv vss
     - sg13_hv sample switch with a 0.57-size dummy, Cs of 20 units (993 fF)
       from hold to ramp
   * - comparator
     - hold comp vref rc1 rc2 nbias pbias vdd vss
     - Cc of 10 units, PMOS-input stage 1 (4 uA) with rc1, a common-gate
       clamp that holds its output about 0.1 V below the auto-zero level
       and a 100 fF noise limit on it, Cp of 2 units, stage 2 (2 uA) with
       rc2, an output stage limited to 0.25 uA and two inverters
   * - sequencer (rtl/)
     - clk rst_n start window gain comp, rst_a sample rc1 rc2 ramp_rst
       ramp_en pix_rst tx gain_on gain_off code code_gain valid
     - Line timing, 10-bit Gray counter, asynchronous column latch and
       transfer register

2. Pins
-------

The pins of the channel top (column) are listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain and level
     - Function
   * - col
     - input
     - analog, 1.2 V to 2.0 V at reset
     - Pixel column line, loaded by the channel's 4 uA sink
   * - ramp
     - input
     - analog, about 0.07 V to 0.61 V
     - Bottom plate of Cs, driven by the single-slope ramp
   * - vref
     - input
     - analog, 0.35 V
     - Reset level of the amplifier output and reference of both comparator
       stages
   * - iref
     - input
     - current, 1 uA into the pin at 0.5 V to 0.85 V
     - Reference current of every bias in the channel
   * - rst_a
     - input
     - vdd logic, active high
     - Amplifier reset (input to output, Cfb plate on vref)
   * - sample
     - input
     - vdd logic, active high
     - Sample switch closed (hold tracks out)
   * - rc1
     - input
     - vdd logic, active high
     - Auto-zero of comparator stage 1
   * - rc2
     - input
     - vdd logic, active high
     - Auto-zero of comparator stage 2
   * - sel2, sel4, sel8
     - input
     - vdd_hv logic, from gain_lines
     - Column switches of Cin unit 2, units 3 and 4, units 5 to 8 closed
       (NMOS gates)
   * - sel2_b, sel4_b, sel8_b
     - input
     - vdd_hv logic, from gain_lines
     - Complements of sel2, sel4 and sel8 (PMOS gates)
   * - gnd2, gnd4, gnd8
     - input
     - vdd_hv logic, from gain_lines
     - The same groups' plates on vss
   * - comp
     - output
     - vdd logic
     - Comparator decision, asserted when the ramp has crossed the held level
   * - vdd
     - supply
     - 1.08 V to 1.32 V
     - Core supply of every block
   * - vdd_hv
     - supply
     - 3.0 V to 3.6 V
     - Switch drive of the rst_a, Cfb-to-output and sample switches
   * - vss
     - supply
     - 0 V
     - Ground

The pins of the sequencer are listed below. Every pin is vdd logic.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - Line clock, 25 MHz, one code a cycle
   * - rst_n
     - input
     - Asynchronous reset, active low. Reset and idle hold every stage in
       reset
   * - start
     - input
     - A line starts on the clock edge where start is high and the
       sequencer is idle or in the last cycle of a line
   * - window[9:0]
     - input
     - First code of the count, taken at the line start. It is 0 in a full
       line
   * - gain[1:0]
     - input
     - Gain of the line (00, 01, 10, 11 for 1, 2, 4, 8), taken at the line
       start with window
   * - comp
     - input
     - Comparator decision from the channel. Its rising edge clocks the
       column latch
   * - rst_a, sample, rc1, rc2
     - output
     - Channel controls
   * - ramp_rst, ramp_en
     - output
     - Ramp controls (reset level and pedestal, then the slope)
   * - pix_rst, tx
     - output
     - Pixel reset and transfer
   * - gain_on[2:0]
     - output
     - Column side of unit 2, units 3 and 4, units 5 to 8 (bits 0, 1, 2),
       to gain_lines
   * - gain_off[2:0]
     - output
     - vss side of the same groups, to gain_lines
   * - code[9:0]
     - output
     - Gray code of the previous line, from the transfer register
   * - code_gain[1:0]
     - output
     - Gain that the code in the transfer register was converted at
   * - valid
     - output
     - The code in the transfer register is a conversion

3. Operation
------------

3.1 Line timing
~~~~~~~~~~~~~~~

The sequencer runs from a 25 MHz clock. A line lasts 1235 cycles (49.4 us),
and lines follow each other while start is held high. The events of a line
are timed in clock cycles from its start as listed below.

.. list-table::
   :header-rows: 1

   * - Cycle
     - Event
   * - 0
     - pix_rst, rst_a, rc1, rc2, sample and ramp_rst asserted. gain and
       window are taken
   * - 2
     - Every unit group whose side changes is opened on both sides
       (gain_on and gain_off low)
   * - 3
     - The line's groups close to col and the others to vss
   * - 50
     - pix_rst released
   * - 55
     - rst_a released. Cfb-to-output closes 19 ns to 29 ns later
   * - 85
     - rc1 released
   * - 95
     - rc2 released (reset sample)
   * - 100 to 112
     - tx asserted
   * - 200
     - sample released (signal sample)
   * - 202
     - ramp_rst released. The ramp steps by the pedestal of 8 codes less
       the window's first code
   * - 204
     - ramp_en asserted. The ramp falls by 0.5 mV per code at hold
   * - 205
     - The count starts at the window's first code
   * - 204 + N
     - ramp_en released after N codes (1024 in a line, 192 in the benches)
   * - 205 + N
     - End of the count. Code and valid are copied into the transfer
       register at the end of this cycle (1229 in a line)

The ramp leads the count by one cycle, which takes up the comparator's delay
of about one code, so a dark line reads near the 8-code pedestal. rc2 opens
10 cycles after rc1, because stage 1 of the comparator is band-limited for
noise and needs that time to settle before stage 2 takes its reference.

The gain lines move only at cycles 2 and 3, 52 cycles (2.1 us) before rst_a
falls, so the reset restores the charge that a plate moving between col
and vss leaves on the amplifier input. Opening a group on both sides one
cycle before closing it keeps the column from being shorted to vss. Under
rst_n and until the first line, the lines select gain 8.

The column latch is held cleared until cycle 205. During the count it
captures the Gray count on the first rising edge of comp and marks the line
as tripped. comp clocks the latch directly, so the code does not wait for
the clock.

3.2 Lines that do not trip
~~~~~~~~~~~~~~~~~~~~~~~~~~

A line that does not trip during the count is judged by comp at the end of
the count. A line whose comp is still asserted there was never released by
the pedestal (a pixel below black) and returns code 0 with valid high. A
line that was released and never tripped (a pixel above full scale) returns
code 1023 with valid low.

3.3 Readout
~~~~~~~~~~~

The code and valid of a line are copied into the transfer register at the
end of the count, cycle 1229 (205 + 1024), and are held there through the
whole next line until that line's own copy. The column latch is disarmed one
cycle before the copy and cleared only when the next line starts, so the
copy needs no synchroniser. A column array can therefore be read out during
the following line at one word a cycle. code_gain is copied with code and
valid, so a code read during the next line carries the gain it was
converted at, even when the next line runs at another gain. After reset the
register reads code 0 with valid low and code_gain 11 until the first line
has been copied.

4. Ramp, reference and bias requirements
----------------------------------------

4.1 Ramp
~~~~~~~~

The ramp must move hold by 0.5 mV per code. The ramp step at the ramp pin is
that step divided by the nominal ramp division

   Cs / (Cs + Cc CB / (Cc + CB) + Chold) = 1009.7 / 1055.8 = 0.9564

which is computed once from the drawn core's capacitances. Cs = 1009.7 fF
holds the 20 units (992.9 fF) and the 16.8 fF of plate edge from hold to the
ramp sheet in the drawn storage. Cc = 504.1 fF holds the 10 units and 7.6 fF
of wiring from B to hold. CB = 10.8 fF is the railed stage-1 input gate and
the rc1 junction (0.8 fF) with B's drawn wiring to everything but hold
(10.0 fF). Chold = 35.5 fF is the wiring of hold inside the storage
(10.0 fF) and the comparator (14.0 fF), 10 fF estimated between the strips,
and the switch and dummy junctions (1.5 fF). The nominal ramp step is
0.5228 mV per code at the ramp pin. It is used unchanged at every corner and
sample, and no simulated code entered it. The ramp_gain bench measures the
real division with stage 1 railed, and reads 0.9515 to 0.9581 at the
crossings of section 10.

A relative error of the ramp step appears as the same relative error of
every code above the pedestal. The 40 mV step is 640 codes, so 1 % of ramp
step moves it by about 6 codes.

4.2 Sources and supplies
~~~~~~~~~~~~~~~~~~~~~~~~

The benches feed the channel as listed below. An integrator must meet the
same levels, with a source impedance no higher than the bench's and a
current reference of no lower output resistance.

.. list-table::
   :header-rows: 1

   * - Input
     - Requirement
     - Bench source
   * - ramp
     - 0.6 V in the benches from cycle 0 to cycle 202, a pedestal step of 8 codes less the
       window's first code when ramp_rst falls, then a fall of one code
       (0.5228 mV) a clock cycle from cycle 204
     - Behavioural ramp through 1 kOhm, 20 fF of line in the column
   * - vref
     - 0.35 V. Each channel pushes about 1 uA into it from the stage-1
       clamp replica
     - 0.35 V through 1 kOhm with 10 pF at the pin
   * - iref
     - 1 uA into the pin. The sink then reads 4 uA +/- 10 % at the typical,
       slow and fast corners. At ss, 1.08 V and 85 C it reads below 3.6 uA,
       because the PMOS that feeds the sink master leaves saturation
       (operating point of the schematics of the bias block and the sink
       alone, column at 1.45 V, revision 9b78e5e)
     - 1 uA with 10 MOhm of output resistance
   * - col
     - Reset level 1.2 V to 2.0 V, settled before rc2 opens (cycle 95).
       The signal must settle before sample opens (cycle 200)
     - sg13_hv source follower at 4 uA on the pixel supply, 1 pF line
   * - clk
     - 25 MHz, vdd logic
     - Pulse with 2 ns edges into the sequencer's bridge
   * - rst_a, sample, rc1, rc2
     - vdd logic with real edges
     - Kit inverter (sg13g2_inv_1) per control
   * - vdd
     - 1.08 V to 1.32 V
     - Ideal source
   * - vdd_hv and pixel supply
     - 3.0 V to 3.6 V
     - Ideal source, the same in the benches
   * - Temperature
     - -20 C to 85 C
     -

4.3 Gain lines
~~~~~~~~~~~~~~

The sequencer's six gain lines (gain_on and gain_off, vdd logic) reach the
columns through one gain_lines block (circuit/gain_lines.sp) that the
integrator places once per array, outside the column pitch. It lifts each
line to vdd_hv with a cross-coupled shifter that draws no static current
and drives the array line with an hv inverter of 4 um and 8 um. sel8 carries
four switch gates and about 11 um of wire a column, some 12 pF over 1024
columns, which the inverter swings in about 40 ns. The benches instantiate
the block once, on supplies of their own, so the column's power leaves it
out. Its rows are those of the gains in section 5.

The column switch of a unit is an sg13_hv transmission gate (NMOS
1/0.45 um, PMOS 2/0.5 um) and its vss switch an sg13_hv NMOS of
0.5/0.45 um. A selected plate follows the column from a 2.0 V reset down to
about 0.3 V, where a bright line leaves the column at the sink's
compliance. The switches bench sweeps that range at every corner (3.0 V
vdd_hv at slow, 3.6 V at fast), and the gate must stay under 20 kOhm, so
that it adds under 1 ns to the 50 fF unit.

5. Electrical characteristics
-----------------------------

The figures below come from ngspice runs on the extracted core. The drawn
column_amp, sample_hold and comparator are simulated from their extracted
netlists, and the bias block, the sink and the bench pixel from their
schematics with junction areas and estimated wire loads, with the kit's
corner models. Run "bench sim" is `signoff sim` of every bench of the
channel at typical, slow and fast, with 30 mismatch samples, on the
extracted core of revision d0f491b. Run "block run" is `signoff run` of
each drawn block's own configuration on the same revision. Run "CI" is the
whole sign-off (`.ci/run`, which calls `make check`) on a clean clone of
revision b69eb19 with an empty HOME, 15 min 59 s on 8 cores. Since
d0f491b the windowed benches convert a 192-code window in a 406-cycle line
(failure notes 9.4), so the figures of the conversions and of the model
come from CI; every other figure of CI matched bench sim. The corners are
typical (tt, 1.2 V, 3.3 V, 27 C), slow (ss, 1.08 V, 3.0 V, -20 C, wcs
passives) and fast (ff, 1.32 V, 3.6 V, 85 C, bcs passives). Convert runs at
these three corners only, and every run first checks that the column step
is within 0.8 codes of its target (40.00 +/- 0.05 mV at gain 8), the column
reset level 1.2 V to 2.0 V, the sink current 4 uA +/- 10 % and the gain read
with each code.

The table lists each row of the specification and the project's own rows,
with the worst figure over the corners that the row is held at.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Corners
     - Source
     - Run
   * - 40 mV step
     - 640 +/- 20 codes at typical, +/- 32 at every corner
     - 629 (typical), 628 (slow), 626 (fast)
     - all
     - extracted core
     - CI, convert
   * - Dark code
     - 4 to 12 at typical, 1 to 16 at every corner
     - 10 (typical), 9 (slow), 10 (fast)
     - all
     - extracted core
     - CI, convert
   * - Power per column
     - at most 45 uW
     - 34.97 uW
     - typical
     - extracted core
     - CI, convert
   * - Power per column at every corner (own row)
     - at most 45 uW
     - 34.97 / 29.40 / 40.31 uW (typical / slow / fast)
     - all
     - extracted core
     - CI, convert
   * - Dark line 160 uV below black (own row)
     - a code from 1 to 12 with valid
     - 7, valid
     - typical
     - extracted core
     - CI, convert_below_black
   * - 24 mV step at 1.08 V, slow, -20 C (own row)
     - 384 +/- 20 codes
     - 377
     - slow
     - extracted core
     - CI, convert_24mv
   * - Input-referred noise
     - at most 160 uV rms
     - 87.9 / 79.9 / 99.5 uV (typical / slow / fast)
     - all
     - extracted core, .noise estimate
     - bench sim, noise
   * - Noise, stretch
     - at most 110 uV rms
     - 99.5 uV at fast (met)
     - all
     - extracted core, .noise estimate
     - bench sim, noise
   * - Settling, 320 mV output step
     - at most 0.25 mV at 2.5 us
     - 0.01 mV (fast)
     - all
     - extracted core
     - bench sim, settle
   * - Phase margin, amplify / reset / auto-zero
     - at least 60 deg
     - 95.2 / 87.2 / 77.1 deg (worst corners)
     - all
     - extracted core
     - bench sim, loop
   * - Dark spread, 30 samples
     - at most 2 LSB rms
     - 0.30 LSB (mean 9.20 codes)
     - slow, 1.08 V, -20 C
     - extracted core
     - bench sim, mismatch_dark
   * - Gain spread, 30 samples
     - at most 1 % rms
     - 0.19 % (mean 7.831 V/V)
     - slow, 1.08 V, -20 C
     - extracted core
     - bench sim, mismatch_gain
   * - Full scale at 1.08 V and 85 C (own rows)
     - within +/- 2 LSB of the linear step
     - +0.38 (slow, 3.0 V), +0.30 (slow, 3.6 V), +0.27 LSB (fast, 3.6 V)
     - slow, fast
     - extracted core
     - bench sim, settle
   * - Output start after reset (own row)
     - within +/- 5 mV of vref at pixel supplies of 3.0 V, 3.3 V and 3.6 V
     - +0.47 mV to +3.12 mV
     - all
     - extracted core
     - bench sim, settle
   * - Drawn amplifier alone, settling
     - at most 0.25 mV
     - 0.01 mV (fast)
     - all
     - extracted amplifier
     - block run, column_amp
   * - Drawn storage alone, hold settling
     - at most 0.25 mV
     - 0.0007 mV (fast)
     - all
     - extracted storage
     - block run, sample_hold
   * - Drawn comparator alone, auto-zero margin
     - at least 60 deg
     - 77.3 deg (slow)
     - all
     - extracted comparator
     - block run, comparator
   * - Full ramp against windowed ramp at the 40 mV level (own row)
     - within +/- 1 code
     - -0.07 / -0.02 / -0.23 codes (typical / slow / fast)
     - all
     - extracted core
     - bench sim, trip_drift
   * - Noise parts: amplifier, sink, bias, comparator, sample-and-hold,
       rc1 and rc2 kT/C (own rows)
     - at most 54, 18, 30, 30, 11 and 14 uV rms
     - 53.0, 15.7, 14.9, 26.6, 10.0 and 13.3 uV (fast, the worst corner of
       each)
     - all
     - extracted core, .noise estimate
     - bench sim, noise
   * - Model code of the 40 mV step against transistors
     - +/- 4 LSB
     - -1 (typical),
       0 (slow),
       -1 LSB (fast)
     - all
     - model and extracted core
     - CI, model
   * - Model INL, stretch
     - at most 1 LSB over the full span
     - 0.29 (typical),
       0.38 (slow),
       0.70 LSB (fast)
     - all
     - model
     - CI, model
   * - Model DNL
     - none, printed
     - 0.002 (typical),
       0.005 (slow),
       0.004 LSB (fast)
     - all
     - model
     - CI, model
   * - Sequencer bench and reset test, with the transfer register read in
       the middle of the next line and the gain changed every line
     - no failure, no unknown output
     - 0 failures,
       0 unknown outputs
     - RTL
     - Icarus
     - bench sim, logic
   * - Sequencer through the stock flow, setup and hold slack with a 5 %
       derate
     - no negative slack
     - 28.98 ns setup,
       0.111 ns hold
     - slow, fast
     - routed sequencer
     - bench sim, flow
   * - Sequencer through the stock flow, routing
     - no violation
     - 0 violations
     - slow, fast
     - routed sequencer
     - bench sim, flow

The step line's charge is trimmed on the channel's own column. A first charge
comes from the nominal sensitivity during tx, and two trims on fd at cycles
150 and 185 read the column step and add what is missing.

The noise figure is a .noise estimate at the sampling states, not a
transient, because ngspice has no periodic noise analysis and its devices are
silent in transient. The chain's output noise at hold is weighted by the
double-sampling transfer 4 sin^2(pi f dt) with dt = 4.2 us (rc2 to sample).
The comparator's noise is read at stage 2's output and weighted by the same
transfer from rc1 to a dark decision (5.12 us) below 1/(6 dt), and counted
once above it. The kT/C left on B by rc1 and on C by rc2, and the
quantization noise (18.0 uV), are added. The parts are printed by the noise
bench at every corner.

5.1 Gains 1, 2 and 4
~~~~~~~~~~~~~~~~~~~~

At gain G, G of the eight Cin units have their column plate on col and the
others on vss, so the loop, its settling and its noise gain are those of
gain 8 (section 1). A column step of 40 mV x 8 / G converts to 640 codes at
every gain. The rows below are the project's own and hold gain 1 at every
corner, gains 2 and 4 at typical and the gain-2 low-column line at slow in
CI. The conversions below come from `make gains` on revision b69eb19, which
ran each of them at every corner on the extracted core. Each conversion runs
its first line at gain 8, so its dark line is the first after a change of
gain.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Slow
     - Fast
     - Run
   * - Step of 320 mV at gain 1 (step_gain1)
     - 640 +/- 32 codes
     - 629
     - 629
     - 626
     - make gains, convert_gain1
   * - Dark code at gain 1 (dark_gain1)
     - 1 to 16 codes
     - 10
     - 9
     - 11
     - make gains, convert_gain1
   * - Step of 160 mV at gain 2 (step_gain2, typical in CI)
     - 640 +/- 32 codes
     - 629
     - 628
     - 625
     - make gains, convert_gain2
   * - Dark code at gain 2 (dark_gain2, typical in CI)
     - 1 to 16 codes
     - 10
     - 9
     - 11
     - make gains, convert_gain2
   * - Step of 80 mV at gain 4 (step_gain4, typical in CI)
     - 640 +/- 32 codes
     - 629
     - 629
     - 626
     - make gains, convert_gain4
   * - Dark code at gain 4 (dark_gain4, typical in CI)
     - 1 to 16 codes
     - 10
     - 9
     - 11
     - make gains, convert_gain4
   * - Step of 240 mV at gain 2 from a 1.22 V column reset at slow, which
       leaves the column at 0.98 V (step_gain2_low_column, slow in CI)
     - 960 +/- 48 codes
     - 943
     - 943
     - 938
     - make gains, convert_gain2_low_column
   * - Gain at 1, 2 and 4 against G / 8 of the gain at 8 (gain_ratio_1,
       gain_ratio_2, gain_ratio_4)
     - within +/- 0.5 %
     - +0.131, +0.006, +0.131 %
     - +0.123, +0.009, +0.123 %
     - +0.150, +0.008, +0.145 %
     - bench sim, gains
   * - Phase margin of the amplify loop at gain 1
       (phase_margin_amplify_gain1)
     - at least 60 deg
     - 94.9 deg
     - 95.2 deg
     - 94.8 deg
     - bench sim, loop
   * - Column switch of a gain unit over 0.3 V to 2.0 V (gain_switch)
     - at most 20 kOhm
     - 3.64 kOhm
     - 6.52 kOhm (3.0 V vdd_hv)
     - 2.83 kOhm (3.6 V vdd_hv)
     - bench sim, switches
   * - Gain spread at gain 1, 30 samples (gain_spread_gain1)
     - at most 1 % rms
     -
     - 0.27 % (1.08 V, -20 C)
     -
     - bench sim, mismatch_gain
   * - Model code of the 320 mV step at gain 1 against transistors
       (model_agreement_gain1)
     - +/- 4 LSB
     - 0 (629 against 629)
     -
     -
     - CI, model

The gain ratios rest on the drawn plates' coupling to the input node. The
unit plates take 0.54 fF to 0.91 fF each and col 0.72 fF (extraction of the
drawn amplifier), and gain 1's single unit has the largest share of that
difference. The gain-1 spread rests on two independent 50 fF units and
reads 0.27 %, above the 0.19 % of gain 8 in the same run, which rests on
nine.

The table gives, for each gain, one code and the 10-bit span referred to
the column, and the input-referred noise in uV and in codes, with the span
over the noise. Noise is the noise bench's estimate (bench sim, noise) at
typical, slow and fast, and quantization is included.

.. list-table::
   :header-rows: 1

   * - Gain
     - One code at the column
     - Span at the column
     - Noise, typical / slow / fast
     - Noise in codes
     - Span over noise
   * - 8
     - 62.5 uV
     - 64 mV
     - 87.9 / 79.9 / 99.5 uV
     - 1.41 / 1.28 / 1.59
     - 57.2 / 58.1 / 56.2 dB
   * - 4
     - 125 uV
     - 128 mV
     - 136.6 / 123.3 / 155.5 uV
     - 1.09 / 0.99 / 1.24
     - 59.4 / 60.3 / 58.3 dB
   * - 2
     - 250 uV
     - 256 mV
     - 249.8 / 224.7 / 285.4 uV
     - 1.00 / 0.90 / 1.14
     - 60.2 / 61.1 / 59.1 dB
   * - 1
     - 500 uV
     - 512 mV
     - 486.6 / 437.2 / 556.4 uV
     - 0.97 / 0.87 / 1.11
     - 60.4 / 61.4 / 59.3 dB

The rows noise_gain1, noise_gain2 and noise_gain4 hold the noise at gains
1, 2 and 4 within 160 uV x 8 / G (1280, 640 and 320 uV) at every corner.
Pixel and sink (about 65 uV at typical) come before the gain and stay,
while every part from the amplifier on grows as 8 / G. The parts at gain 1
and typical are 369.6 uV from the amplifier, 189.1 uV from the comparator,
133.8 uV from the bench references, 144.3 uV of quantization, 95.9 uV of
rc1 and rc2 kT/C, 83.5 uV from the bias, 72.1 uV from the storage, 63.8 uV
from the pixel and 14.1 uV from the sink.

A dark line that follows a line at another gain reads the same code as one
at the same gain, because an unused unit keeps its charge through the line
and the reset restores it.

6. Transfer, DNL and INL
------------------------

The full 10-bit transfer comes from the Python model of errors and noise,
not from transistors, because a 1024-code line on transistors takes too long
for every corner. At each corner the model takes the amplifier's gain
against output level, its offset and settling error at the sample instant,
the sample switch's injection, the measured ramp division, the droop of node
B, the drift of the comparator's reference (section 10), the comparator's
delay and the latch's quantization from block benches at that corner, and
converts column inputs from 0 to 64 mV. Its code of the 40 mV step is
compared with the transistors' code at the same corner (row "Model code" of
section 5), with the step line converted in the same 192-code window as the
convert bench's. INL is taken against the end-point line.

The model holds no mismatch and no noise, so its DNL stays under 0.01 LSB
and gives no figure for the transistor converter's DNL. Its INL comes from
the amplifier's gain against output level and the other terms that move
with level.

The pictures below show the code against the column input, and DNL and INL
against code, at every corner (bench sim, model).

.. image:: transfer.png

.. image:: linearity.png

The model's figures at each corner are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Model code of the 40 mV step
     - 631
     - 630
     - 628
   * - Transistor code of the 40 mV step
     - 631
     - 631
     - 628
   * - Worst INL (LSB)
     - 0.29
     - 0.38
     - 0.70
   * - Worst DNL (LSB)
     - 0.002
     - 0.005
     - 0.004

7. Noise against a storage-first column
---------------------------------------

A column that samples the pixel straight onto a storage capacitor keeps that
capacitor's kT/C at the column, with no gain ahead of it. In this channel
the amplifier comes first, so every later stage is divided by its gain of 8,
and each reset level is cancelled by the following sample. The model sets
the two budgets side by side from the parts that the noise bench prints,
with the same pixel and comparator in both. In the storage-first column the
pixel is sampled twice onto 1 pF, and the comparator and the rc1 and rc2
kT/C reach the column undivided, so their parts grow by the chain gain from
the column to hold (7.8 at typical). The pixel, sink, bias, bench source
and quantization parts are the same in both.

The sink is counted apart from the bench pixel. Its part holds the sink
units and cascode and the bias devices that serve only the sink's gate and
cascode gate, with their filters. The bias part holds the shared masters.
The rc1 and rc2 kT/C terms are joined as the root of their sum of squares.
Each part of the channel has a row of its own in the sign-off
configuration, and the limits are listed below in uV rms.

.. list-table::
   :header-rows: 1

   * - Part
     - Row
     - Limit
   * - Amplifier
     - noise_amplifier
     - 54
   * - Sink
     - noise_sink
     - 18
   * - Bias
     - noise_bias
     - 30
   * - Comparator
     - noise_comparator
     - 30
   * - Sample-and-hold
     - noise_sample_hold
     - 11
   * - rc1 and rc2 kT/C
     - noise_autozero_ktc
     - 14

The budget at the typical corner is listed below in uV rms at the column
(bench sim, model, from the noise bench on the extracted core). Parts add
as the root of the sum of squares.

.. list-table::
   :header-rows: 1

   * - Part
     - This channel
     - Storage first
   * - Bench pixel
     - 63.0
     - 63.0
   * - Sink
     - 13.7
     - 13.7
   * - Bias
     - 10.9
     - 10.9
   * - Amplifier
     - 45.4
     - none
   * - Sample-and-hold and storage kT/C
     - 9.0
     - 91.0
   * - Comparator
     - 23.6
     - 184.8
   * - rc1 and rc2 kT/C
     - 12.0
     - 93.7
   * - Bench sources (ramp, reference and current reference)
     - 16.7
     - 16.7
   * - Quantization
     - 18.0
     - 18.0
   * - Total
     - 87.9
     - 236.8

The picture below shows both budgets at every corner (bench sim, model).

.. image:: noise.png

8. Layout
---------

The amplifier, the sample-and-hold and the comparator are drawn as strips of
one width that stack into a column, so the channel is placed at a column
pitch of 60.0 um. Each strip is drawn by its own script in layout/ from the
kit's PCells, with every port labelled on metal in the top cell. The strips
are listed below with the figures of their own sign-off runs.

.. list-table::
   :header-rows: 1

   * - Strip
     - Width x height
     - Area
     - Drawn wiring
     - Matched parts
   * - column_amp
     - 60.0 um x 124.5 um
     - 7470 um2
     - 720 fF
     - Cin and Cfb in a 3 x 3 common centroid with Cfb in the centre and a
       ring of 16 dummies. The switched units sit symmetrically about Cfb
       (units 5 to 8 on the corners, units 3 and 4 on two opposite edges,
       units 1 and 2 on the other two), each plate routed alone to its
       switches beside the array. Eight load units in a 3 x 3 grid with
       the master in the centre
   * - sample_hold
     - 60.0 um x 50.6 um
     - 3036 um2
     - 82 fF
     - Cs as a 4 x 5 array inside a ring of dummies
   * - comparator
     - 60.0 um x 45.6 um
     - 2733 um2
     - 167 fF
     - Cc, the noise limit, the clamp's damping unit and Cp in one array
       with dummies, a dummy row between Cc and out1. Both input pairs and
       both mirrors ABBA. The output stage sits in a second row of devices
       under the array
   * - column (three strips)
     - 60.0 um x 220.7 um
     - 13239 um2
     -
     -

The bias block and the sink are not drawn yet. Their area a column is
estimated below from their netlists by `make area` (doc/area.py, revision
9fdd4cf). It counts the cap_cmim plates, the rhigh
resistors and the active area of each transistor, with no wiring, spacing
or wells, so a drawing will take more. The bias block holds 15.26 pF of
cap_cmim a column (10 pF and 4 pF for the sink's two gate filters, 1 pF for
ncasc and 0.25 pF for pcasc).

.. list-table::
   :header-rows: 1

   * - Block (not drawn)
     - Capacitors
     - Resistors
     - Transistors (active)
     - Total
   * - column_bias
     - 10153 um2
     - 1761 um2
     - 111 um2
     - 12025 um2
   * - column_sink
     - 0
     - 0
     - 135 um2
     - 135 um2
   * - column, three strips and the two blocks
     -
     -
     -
     - 25399 um2

The bias block nearly doubles the column's area, and its capacitors are
most of it. Sharing the bias across the array moves the masters and the
filters out of the column. The wiring between the strips is not drawn
either. The channel's benches carry 10 fF estimates for out and hold
between the strips and 20 fF for each bias and reference line. The pictures
below are generated from the GDS by doc/layout_pictures.py.

.. image:: column_amp.png
.. image:: sample_hold.png
.. image:: comparator.png

9. Power by block
-----------------

The power bench converts one windowed line of 406 cycles with the sequencer
in d_cosim, a 40 mV column step and the trip inside the window, and averages
each block's supply current over the whole line. Each block has a supply
source of its own. The sink is charged its current at the pixel supply,
because all of it comes from the pixel's 3.3 V supply through the source
follower. The switch drivers are the level shifters on vdd_hv of the
amplifier and the sample-and-hold, with the sample-and-hold's own 1.2 V
inverter. The 1.2 V switch timing inside the amplifier and the comparator is
counted with its block. The ramp, the clock, the sequencer, vref and the
1 uA into iref are not counted, nor is the gain_lines block, which serves the
whole array and has supplies of its own in the bench.

The power of each block is listed below in uW. The figures come from the
extracted core (signoff sim, power, one run at each corner, on the
192-code window of revision 306b0c7).

.. list-table::
   :header-rows: 1

   * - Block
     - Supply
     - Typical
     - Slow
     - Fast
   * - column_sink
     - pixel supply
     - 13.21
     - 11.30
     - 14.78
   * - column_amp core, load master and switch timing
     - vdd
     - 8.82
     - 7.48
     - 9.97
   * - comparator stages, clamp, output stage and auto-zero drivers
     - vdd
     - 9.18
     - 7.54
     - 10.91
   * - column_bias
     - vdd
     - 3.62
     - 2.93
     - 4.45
   * - Switch drivers and level shifters of the column
     - vdd_hv, vdd
     - 0.06
     - 0.07
     - 0.07
   * - Total, line average
     -
     - 34.89
     - 29.33
     - 40.17
   * - Total, reset state
     -
     - 33.61
     - 28.31
     - 38.52

Against the 470-cycle line of the former 256-code window (revision d0f491b)
the line averages rose by 0.19, 0.14 and 0.26 uW (typical, slow, fast),
nearly all in the comparator's share. The line average at typical agrees
with the convert bench (34.97 uW, signoff sim convert at typical on revision
306b0c7) within 0.3 %. The convert bench takes the channel top on one core
supply, feeds the column from the bench pixel and averages the third line,
in which the step converts. The power bench feeds the column from a source
behind 5 kOhm and averages the first line. The reset state, which is also
the state of an idle channel, is averaged over cycles 0 to 50. The power row
of the specification is held at typical, and the project's row
power_all_corners holds the same 45 uW at every corner.

The comparator's output stage draws at most its 0.25 uA source at any
input level, so stage 2 resting at its auto-zero level costs no crowbar
current. The comparator's share at fast fell from 14.98 uW (revision
cc46348, with an inverter on stage 2) to 10.64 uW, and the line average at
fast from 44.51 to 39.89 uW. While a bright line holds stage 1 railed, the
clamp's pull-up carries the mirror's current of up to 4 uA, as the earlier
follower clamp did.

10. Crossings and full line
---------------------------

The crossings and the full line below were run before the gain switches and
the earlier end of rst_a (revision d0f491b), and were not run again on it.

Each block's shortest bench was run once outside the locked corners by
`make crossings` (signoff sim on bench/crossings.toml, extracted core,
revision aefb198). After the comparator's clamp and output stage changed,
its benches (autozero, ramp_gain, mismatch_dark and trip_drift) were run
again at the same crossings on revision 0311041. The corners are listed
below, each at pixel supplies of 3.0 V and 3.6 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, core supply, temperature
     - Passives
   * - ss_hot
     - ss, 1.08 V, 85 C
     - wcs
   * - ff_hot_low
     - ff, 1.08 V, 85 C
     - bcs
   * - ff_cold
     - ff, 1.32 V, -20 C
     - bcs
   * - ss_passive_bcs
     - ss, 1.08 V, -20 C
     - bcs
   * - ff_passive_wcs
     - ff, 1.32 V, 85 C
     - wcs

The worst figure of each bench over those ten cases is given below. No
block stopped working and no row was missed, so no new row was added.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Worst case
   * - noise
     - input-referred noise
     - 106.2 uV (ff_hot_low, 3.6 V)
   * - settle
     - error 2.5 us after a 320 mV step
     - 0.0107 mV (ss_hot)
   * - settle
     - full-scale error
     - -1.72 LSB (ff_passive_wcs)
   * - settle
     - output start against vref
     - +3.66 mV (ss_passive_bcs, 3.0 V)
   * - settle
     - reset tail when rc2 opens
     - 0.55 mV (ss_hot)
   * - hold_settle
     - hold error 2.5 us after a 320 mV step
     - 0.0108 mV (ss_hot)
   * - loop
     - amplify / reset / auto-zero phase margin
     - 94.5 / 85.0 / 75.8 deg
   * - loop
     - loop gain at out = 0.866 V
     - 24.4 dB (ff_hot_low)
   * - autozero
     - comparator auto-zero phase margin
     - 75.3 deg (ss_passive_bcs)
   * - ramp_gain
     - division with stage 1 railed
     - 0.9514 to 0.9580
   * - ramp_gain
     - droop of B referred to hold
     - -0.0022 mV/us (ff_hot_low)
   * - mismatch_dark
     - dark trip, nominal sample
     - 6.4 to 11.2 codes
   * - trip_drift
     - full minus windowed ramp
     - -0.24 codes (ff_hot_low, 3.6 V)
   * - switches
     - worst on-resistance (rst_a, Cfb to out, Cfb to vref, sample, rc1)
     - 7.0 / 3.1 / 20.3 / 5.3 / 74.1 kOhm

One full 1024-code line at fast was converted by the full_line bench (signoff
sim full_line at fast, as in `make full-line`) and compared with the convert
bench at the same corner (signoff sim convert at fast), both on the extracted
core of revision 306b0c7, whose benches convert a 192-code window. The results
are listed below.

.. list-table::
   :header-rows: 1

   * - Run at fast
     - Column step
     - Dark code
     - 40 mV step
   * - windowed (192 codes)
     - 39.999 mV
     - 10
     - 626 codes
   * - full line (1024 codes)
     - 39.999 mV
     - 10
     - 626 codes

The full line agrees with the windowed one exactly, as it did with the
256-code window at revision 0311041 (628 codes on both). Its step line
averages 40.49 uW against 40.31 uW on the windowed line.

A windowed line steps the ramp down by the window's first code when ramp_rst
falls, and the step kicks stage 1 of the comparator. In the trip_drift
bench, whose ramp falls straight after its step, a window of 580 against a
trip at code 642 (62 codes of margin) raised comp about 40 ns after the
step, so the bench read 61.3 codes at typical and 63.5 codes at fast; a
window of 560 (82 codes of margin) did the same at typical, and 520 (122
codes) did not. The sequencer holds the ramp for two cycles after the step
and counts from the third. One uncommitted trial of the convert bench with a
128-code window from code 580 (59 codes of margin) read the same 629 codes
at typical, so those cycles were enough there; slow and fast were not tried.
The benches keep the window's first code at least 100 codes below the code
they read (520 against 639 in the convert bench, 264 against 386 for the 24
mV step, 850 against about 950 for the gain-2 low-column line), and an
integrator should do the same.

The trip_drift bench
converts the 40 mV level against a windowed and a full ramp side by side
(sample_hold and comparator) in under a minute, and the project's row
trip_drift holds it within 1 code at every corner. Its figures (full minus
windowed, extracted core, signoff sim trip_drift at revision 0311041) are
listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Full minus windowed
   * - typical
     - -0.07 codes
   * - slow
     - -0.02 codes
   * - fast
     - -0.23 codes

While stage 1 is railed, its clamp holds out1 about 0.1 V below the
auto-zero level, so node C stays near vref. There the inner rc2 device and
gate tunnelling into the stage-2 pair charge C by about 0.08 mV/us at 85 C,
against 0.5 mV/us when out1 rested near 36 mV with the earlier clamp. The
model carries what is left as a drift term of its own (section 6).

11. Unmet items
---------------

The items below stand in the pending list of the sign-off and are printed by
every sign-off run. No limit was eased for them.

.. list-table::
   :header-rows: 1

   * - Item
     - Figure
     - Reason
   * - Planted fault on the sink cascode's gate filter
     - sink's part at fast 16.5 uV with the fault against 15.9 uV without
       it, row noise_sink at most 18 uV
     - With the cascode gate near vdd, that gate's noise reaches the column
       weakly, so the fault no longer fails a row. It stays in as a listed
       miss. The fault on the sink gate's own filter is caught by the same
       row (111.6 uV at fast).

The case of the dark line 160 uV below black is a row at typical only. At
slow, where no row holds it, the same line read 0 with valid (bench sim,
convert_below_black), so at slow the comparator is released only by lines
less than about 2.6 codes below the dark level, not by the whole 8-code
pedestal. No bench looks for where that margin ends. The 30 mismatch
samples at slow sit within 0.8 codes of their mean (bench sim).

`.ci/run` takes 15 min 59 s on 8 cores (revision b69eb19). It took
31 min 39 s at revision 16b212f, over the 30 minutes aimed at, until the
bench clock's edge filter was taken out (failure notes 9.4).

`make technique` was last run on a fresh clone of revision 6ea4c31 on
schematics (dark code 8 as designed, 8 with the pixel's reset level and 8
with the amplifier's threshold moved by 5 mV).

.. ===========================================================================
.. datasheet.rst  Column readout channel datasheet
.. ===========================================================================

Column readout channel for SG13G2 image sensors
===============================================

1. Description
--------------

The channel reads one pixel column of an IHP SG13G2 CMOS image sensor. A
switched-capacitor amplifier with a gain of 8 (Cin/Cfb) amplifies the pixel
before anything is stored. A sample switch holds the amplified level on a
1 pF storage capacitor whose bottom plate is the ramp line, and an
auto-zeroed two-stage comparator with an asynchronous Gray-code latch converts
it by single slope to 10 bits. Each stage's reset level is held on the next
stage's input capacitor and cancelled by the following sample (cascaded
correlated double sampling, after "A 2 e- Noise 1.3 Megapixel CMOS Sensor",
Section II).

One LSB is 62.5 uV at the column line and 0.5 mV at the amplifier output.
The amplifier output starts at the 0.35 V reference after reset and rises
with signal to at most 0.87 V.

2. Blocks
---------

The channel is built from the blocks below, each a SPICE subcircuit in
circuit/. The channel top (column.sp) joins them.

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Content
   * - column_bias
     - iref nbias ncasc pbias pcasc sbias scasc vdd vss
     - Gate bias masters from one 1 uA reference. Sink gate and sink
       cascode gate filtered (2 MOhm with 10 pF and 4 pF)
   * - column_sink
     - col sbias scasc vss
     - Cascoded sg13_hv sink, 4 uA, gm/ID 11.5
   * - column_amp
     - col out vref rst_a nbias ncasc pbias pcasc vdd vdd_hv vss
     - Cascoded common-source amplifier at 8 uA, sg13_hv input and N
       cascode, lv P cascode, sg13_hv PMOS load whose gate and N cascode
       gate are held from the end of rst_a. Cin 8 and Cfb 1 cap_cmim units
       of 49.7 fF. hv switches with in-block level shifters, and a dummy
       at 0.7 of the rst_a switch that takes back its charge
   * - sample_hold
     - out hold ramp sample vdd vdd_hv vss
     - sg13_hv sample switch with a 0.57-size dummy, Cs of 20 units (993 fF)
       from hold to ramp
   * - comparator
     - hold comp vref rc1 rc2 nbias pbias vdd vss
     - Cc of 10 units, PMOS-input stage 1 (4 uA) with rc1, an output clamp
       and a 100 fF noise limit on its output, Cp of 2 units, stage 2
       (2 uA) with rc2, skewed inverter
   * - sequencer (rtl/)
     - clk rst_n start window comp, rst_a sample rc1 rc2 ramp_rst ramp_en
       pix_rst tx code valid
     - Line timing, 10-bit Gray counter and asynchronous column latch

3. Operation
------------

The sequencer runs from a 25 MHz clock. A line is timed in clock cycles from
its start as listed below.

.. list-table::
   :header-rows: 1

   * - Cycle
     - Event
   * - 0
     - pix_rst, rst_a, rc1, rc2, sample and ramp_rst asserted
   * - 50
     - pix_rst released
   * - 60
     - rst_a released; Cfb-to-output closes 19 ns to 29 ns later
   * - 85
     - rc1 released
   * - 95
     - rc2 released (reset sample)
   * - 100 to 112
     - tx asserted
   * - 200
     - sample released (signal sample)
   * - 202
     - ramp_rst released; the ramp steps by the pedestal of 8 codes less the
       window's first code
   * - 204
     - ramp_en asserted; the ramp falls 0.5 mV per code at hold
   * - 205
     - the count starts at the window's first code
   * - 204 + N
     - ramp_en released after N codes (1024 in a line, 256 in the benches)

The ramp leads the count by one cycle, which takes up the comparator's delay
of about one code, so that a dark line reads near the 8-code pedestal. rc2
opens 10 cycles after rc1, because stage 1 of the comparator is band-limited
for noise and needs that time to settle before stage 2 takes its reference.

The column latch is held cleared until cycle 205. It captures the Gray count
on the first rising comp edge while counting and raises valid. A line whose
comp is still asserted at the end of the count returns 0 with valid high. A
line that was released and never tripped returns 1023 with valid low.

4. Ramp
-------

The ramp must move hold by 0.5 mV per code. The ramp step at the RAMP pin is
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
0.5228 mV per code at the RAMP pin. It is used unchanged at every corner and
sample, and no simulated code entered it. The ramp_gain bench measures the
real division with stage 1 railed at each corner.

5. Performance
--------------

The figures below come from ngspice runs on the extracted core: the drawn
column_amp, sample_hold and comparator are simulated from their extracted
netlists, and the bias block, the sink and the bench pixel from their
schematics with junction areas and estimated wire loads, with the kit's
corner models. "signoff run" is the whole sign-off of revision cc46348
(`make check`, all four configurations). Every convert run first checks
that the column step is 40.00 +/- 0.05 mV, the column reset level 1.2 V to
2.0 V and the sink current 4 uA +/- 10 %.

The table lists each row of the specification and the project's own rows,
with the worst figure over the corners that the row is held at.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Corners
     - Run
   * - 40 mV step
     - 640 +/- 20 codes at typical, +/- 32 at every corner
     - 631 (typical), 631 (slow), 627 (fast)
     - all
     - signoff run, convert
   * - Dark code
     - 4 to 12 at typical, 1 to 16 at every corner
     - 8 (typical), 7 (slow), 8 (fast)
     - all
     - signoff run, convert
   * - Power per column
     - at most 45 uW
     - 34.8 uW
     - typical
     - signoff run, convert
   * - Dark line 160 uV below black (own row)
     - a code from 1 to 12 with valid
     - 5, valid
     - typical
     - signoff run, convert_below_black
   * - 24 mV step at 1.08 V, slow, -20 C (own row)
     - 384 +/- 20 codes
     - 379
     - slow
     - signoff run, convert_24mv
   * - Input-referred noise
     - at most 160 uV rms
     - 92.7 / 83.2 / 106.7 uV (typical / slow / fast)
     - all
     - signoff run, noise
   * - Noise, stretch
     - at most 110 uV rms
     - 106.7 uV at fast (met)
     - all
     - signoff run, noise
   * - Settling, 320 mV output step
     - at most 0.25 mV at 2.5 us
     - 0.01 mV (fast)
     - all
     - signoff run, settle
   * - Phase margin, amplify / reset / auto-zero
     - at least 60 deg
     - 95.2 / 87.1 / 77.8 deg (worst corners)
     - all
     - signoff run, loop
   * - Dark spread, 30 samples
     - at most 2 LSB rms
     - 0.40 LSB (mean 7.78 codes)
     - slow, 1.08 V, -20 C
     - signoff run, mismatch_dark
   * - Gain spread, 30 samples
     - at most 1 % rms
     - 0.16 % (mean 7.859 V/V)
     - slow, 1.08 V, -20 C
     - signoff run, mismatch_gain
   * - Sequencer bench and reset test
     - no failure, no unknown output
     - 0 failures, 0 unknown outputs
     - RTL
     - signoff run, logic
   * - Full scale at 1.08 V and 85 C (own rows)
     - within +/- 2 LSB of the linear step
     - +0.44 (slow, 3.0 V), +0.37 (slow, 3.6 V), +0.33 LSB (fast, 3.6 V)
     - slow, fast
     - signoff run, settle
   * - Output start after reset (own row)
     - within +/- 5 mV of vref at pixel supplies of 3.0 V, 3.3 V and 3.6 V
     - +0.59 mV to +3.18 mV
     - all
     - signoff run, settle
   * - Drawn amplifier alone, settling
     - at most 0.25 mV
     - 0.01 mV (fast)
     - all
     - signoff run, column_amp
   * - Drawn storage alone, hold settling
     - at most 0.25 mV
     - 0.0007 mV (fast)
     - all
     - signoff run, sample_hold
   * - Drawn comparator alone, auto-zero margin
     - at least 60 deg
     - 77.9 deg (slow)
     - all
     - signoff run, comparator
   * - Model code against transistors
     - +/- 4 LSB
     - not built
     - all
     - none
   * - Sequencer through the stock flow
     - no negative slack, no violation
     - not built
     - RTL
     - none

The step line's charge is trimmed on the channel's own column: a first
charge from the nominal sensitivity during tx, then two trims on fd at
cycles 150 and 185 that read the column step and add what is missing.

The noise figure is a .noise estimate at the sampling states, not a
transient: ngspice has no periodic noise analysis and its devices are silent
in transient. The chain's output noise at hold is weighted by the double
sampling transfer 4 sin^2(pi f dt) with dt = 4.2 us (rc2 to sample). The
comparator's noise is read at stage 2's output and weighted by the same
transfer from rc1 to a dark decision (5.12 us) below 1/(6 dt), and counted
once above it. The kT/C left on B by rc1 and on C by rc2, and the
quantization noise (18.0 uV), are added. The parts are printed by the noise
bench at every corner.

6. Supplies and power
---------------------

The channel draws from the 1.2 V core supply and the 3.3 V switch-drive
supply. Its levels shifters draw no static current. The column sink's 4 uA
comes from the pixel supply at 3.3 V and is counted in the power figure.

.. list-table::
   :header-rows: 1

   * - Branch
     - Current
   * - Amplifier core and load master
     - 9 uA
   * - Comparator stage 1 and stage 2
     - 4 uA and 2 uA, plus 1 uA into the stage-1 clamp replica
   * - Bias masters
     - about 5.5 uA
   * - Column sink (pixel supply)
     - 3.7 uA to 4.1 uA over the corners

7. Layout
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
     - 560 fF
     - Cin and Cfb in a 3 x 3 common centroid with Cfb in the centre and a
       ring of 16 dummies; eight load units in a 3 x 3 grid with the master
       in the centre
   * - sample_hold
     - 60.0 um x 50.6 um
     - 3036 um2
     - 82 fF
     - Cs as a 4 x 5 array inside a ring of dummies
   * - comparator
     - 60.0 um x 45.6 um
     - 2733 um2
     - about 150 fF
     - Cc, the noise limit and Cp in one array with dummies, a dummy row
       between Cc and out1; both input pairs and both mirrors ABBA
   * - column (three strips)
     - 60.0 um x 220.7 um
     - 13239 um2
     -
     -

The bias block, the sink and the wiring between the strips are not drawn.
The channel's benches carry 10 fF estimates for out and hold between the
strips and 20 fF for each bias and reference line. The pictures below are
generated from the GDS by doc/layout_pictures.py.

.. image:: column_amp.png
.. image:: sample_hold.png
.. image:: comparator.png

8. Crossings and full line
--------------------------

Each block's shortest bench was run once outside the locked corners, by
`make crossings` (signoff sim on bench/crossings.toml, extracted core, run
on revision aefb198), at the corners listed below and at pixel supplies of
3.0 V and 3.6 V.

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
     - 76.0 deg (ss_passive_bcs)
   * - ramp_gain
     - division with stage 1 railed
     - 0.9606 to 0.9673
   * - ramp_gain
     - droop of B referred to hold
     - -0.0032 mV/us (ff_hot_low)
   * - mismatch_dark
     - dark trip, nominal sample
     - 6.6 to 9.3 codes
   * - switches
     - worst on-resistance (rst_a, Cfb to out, Cfb to vref, sample, rc1)
     - 7.0 / 3.1 / 20.3 / 5.3 / 74.1 kOhm

One full 1024-code line at fast was converted by the full_line bench of
`make full-line` and compared with its convert bench at the same corner,
each run on its own with signoff sim, both on the
deck whose step line is trimmed on the channel's own column.

.. list-table::
   :header-rows: 1

   * - Run at fast
     - Column step
     - Dark code
     - 40 mV step
   * - windowed (256 codes)
     - 40.001 mV
     - 8
     - 627 codes
   * - full line (1024 codes)
     - 40.001 mV
     - 8
     - 625 codes

The full line reads two codes fewer, one code outside the 1-code agreement
that it must show. The column steps are equal, so the difference is taken
to be the drift of the comparator's reference over the extra 20.6 us before
the full line's trip, at 85 C. The miss stands in the pending list.

9. Verification status
-----------------------

The channel's rows run on the extracted core: column_amp, sample_hold and
comparator are simulated from their extracted netlists, and the bias block,
the sink, the pixel and the wiring between the strips are schematics with
estimated wire loads. Each drawn block also passes its own configuration
(zero DRC errors, an LVS match and its row on the extracted netlist at every
corner). The Python model, the readout register, the sequencer's pass
through the OpenROAD flow and the model and logic faults are not built, and
each stands in signoff/pending with the full-line miss of section 8. The
planted fault on the sink cascode's gate filter is no longer caught, because
the noise row has grown its margin, and it stands in the pending list as a
listed miss. A second circuit fault, a PMOS cascode master drawn ten times
too wide, is caught by the full-scale row at fast and 1.08 V. `make technique` was last run
before this revision and was not run again.

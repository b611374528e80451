# Column readout channel for IHP SG13G2

An analog IP that reads one pixel column of a CMOS image sensor on the IHP
SG13G2 process. A switched-capacitor column amplifier with a gain of 1, 2, 4
or 8, chosen line by line by the sequencer, and cascaded correlated double
sampling feeds a single-slope 10-bit converter. Each stage's
reset level is held on the next stage's input capacitor and cancelled by the
following sample, so the channel's main figure is its input-referred noise of
at most 160 uV rms on a 1.2 V column at gain 8. The circuits are hand-written SPICE on
the kit's devices, the sequencer is synthesisable SystemVerilog, and the
benches run the whole channel in ngspice with the sequencer co-simulated in
Icarus.

```
 pixel (bench)   | column channel (1.2 V core, 3.3 V switch drive)                           | sequencer
 FD -> SF --col--+--Cin--+--[amp]--+--out--[S]--hold--Cc--B--[stage1]--Cp--[stage2]--[out]--+--> comp
        |        | 8 units |       |   rst_a: in=out, Cfb plate on vref  |                  |   Gray latch
      [sink]     | 7 of them switched col/vss                            |                  |   rst_a sample
                 |       +--Cfb----+        Cs (bottom plate = ramp)                        |   rc1 rc2 ramp
                 |   sel/gnd lines <-- [gain_lines, one per array] <-- gain_on, gain_off ---+   gain[1:0]
```

## Results

The channel's rows run on the extracted core: column_amp, sample_hold and
comparator are drawn (60 um wide strips, 220.7 um of column in all) and
simulated from their extracted netlists, while the bias block, the sink,
the shared gain-line shifters and the bench pixel stay schematics with
estimated wire loads. A Python model of errors and noise takes its inputs
from block benches at each corner and gives the full 10-bit transfer. Every
row of the specification is held at gain 8, and gains 1, 2 and 4 have rows
of the project's own. "bench sim" is `signoff sim` of every bench of the
channel at typical, slow and fast on revision d0f491b (30 mismatch
samples), and "block run" is `signoff run` of each drawn block's own
configuration on the same revision. Since then the windowed benches convert
a 192-code window in a 406-cycle line, so "CI" names `.ci/run` on a clean
clone of revision b69eb19 with an empty HOME: it exits 0 in 15 min 59 s on
8 cores, gives every figure of the table below and ends in SIGNOFF OPEN for
the channel, whose only failed item is the listed miss of the planted fault
on the sink cascode's gate filter, and in SIGNOFF PASS for each drawn block.
The full 1024-code line at fast read 626 codes, as the windowed line did
(signoff sim full_line and convert at fast, revision 306b0c7).

The table lists the specification's rows and the project's own, with the
worst figure over the corners each is held at. Figures come from the
extracted core, except those of the model, the logic and the flow.

| Row | Limit | Figure | Run |
|---|---|---|---|
| 40 mV step, typical | 620 to 660 codes | 629 | CI, convert |
| Dark code, typical | 4 to 12 codes | 10 | CI, convert |
| 40 mV step, every corner | 608 to 672 codes | 629 / 628 / 626 (typical / slow / fast) | CI, convert |
| Dark code, every corner | 1 to 16 codes | 10 / 9 / 10 (typical / slow / fast) | CI, convert |
| Power, typical | at most 45 uW | 34.97 uW | CI, convert |
| Power, every corner (own row) | at most 45 uW | 34.97 / 29.40 / 40.31 uW (typical / slow / fast) | CI, convert |
| Input-referred noise, every corner | at most 160 uV rms | 87.9 / 79.9 / 99.5 uV (typical / slow / fast) | bench sim, noise |
| Noise, stretch | at most 110 uV rms | 99.5 uV (met) | bench sim, noise |
| Noise parts at fast: amplifier, sink, bias, comparator, sample-and-hold, rc1 and rc2 kT/C (own rows, every corner) | at most 54, 18, 30, 30, 11, 14 uV | 53.0, 15.7, 14.9, 26.6, 10.0, 13.3 uV | bench sim, noise |
| Settling after a 320 mV output step | at most 0.25 mV at 2.5 us | 0.01 mV | bench sim, settle |
| Phase margin, amplify / reset / auto-zero | at least 60 deg | 95.2 / 87.2 / 77.1 deg | bench sim, loop |
| Dark spread, 30 samples, slow | at most 2 LSB rms | 0.30 LSB | bench sim, mismatch_dark |
| Gain spread, 30 samples, slow | at most 1 % | 0.19 % | bench sim, mismatch_gain |
| Sequencer bench (transfer register read mid next line, gain changed every line) and reset test | 0 failures, 0 unknown outputs | 0 and 0 | bench sim, logic |
| Dark line 160 uV below black (own row) | 1 to 12 codes, valid | 7, valid | CI, convert_below_black |
| 24 mV step at slow (own row) | 364 to 404 codes | 377 | CI, convert_24mv |
| Full scale at 1.08 V, 85 C, slow / ss 3.6 V / ff 3.6 V (own rows) | within +/- 2 LSB | +0.38 / +0.30 / +0.27 LSB | bench sim, settle |
| Output start after reset, every pixel supply (own row) | within +/- 5 mV of vref | +3.12 mV | bench sim, settle |
| Full ramp against windowed ramp at 40 mV (own row) | within +/- 1 code | -0.07 / -0.02 / -0.23 codes (typical / slow / fast) | bench sim, trip_drift |
| Gain 1: 320 mV step, every corner (own row) | 608 to 672 codes | 629 / 629 / 626 (typical / slow / fast) | CI, convert_gain1 |
| Gain 1: dark code after gain 8, every corner (own row) | 1 to 16 codes | 10 / 9 / 11 | CI, convert_gain1 |
| Gains 2 and 4: 160 mV and 80 mV steps (own rows, typical in CI) | 608 to 672 codes | 629 and 629 (typical), 625 and 626 (fast) | CI at typical, make gains at fast (revision b69eb19), convert_gain2, convert_gain4 |
| Gains 2 and 4: dark code after gain 8 (own rows, typical in CI) | 1 to 16 codes | 10 and 10 (typical), 11 and 11 (fast) | CI at typical, make gains at fast (revision b69eb19), convert_gain2, convert_gain4 |
| Gain 2: 240 mV step from a 1.22 V column reset at slow (own row) | 912 to 1008 codes | 943 | CI, convert_gain2_low_column |
| Gain at 1, 2, 4 against G/8 of gain 8, every corner (own rows) | within +/- 0.5 % | +0.150 / +0.009 / +0.145 % | bench sim, gains |
| Noise at gains 1, 2, 4, every corner (own rows) | at most 1280, 640, 320 uV | 556.4, 285.4, 155.5 uV (fast) | bench sim, noise |
| Amplify phase margin at gain 1, every corner (own row) | at least 60 deg | 94.8 deg | bench sim, loop |
| Gain unit's column switch over 0.3 V to 2.0 V (own row) | at most 20 kOhm | 6.52 kOhm (slow, 3.0 V vdd_hv) | bench sim, switches |
| Gain spread at gain 1, 30 samples, slow (own row) | at most 1 % | 0.27 % | bench sim, mismatch_gain |
| Drawn amplifier settling (column_amp) | at most 0.25 mV | 0.01 mV | block run, column_amp |
| Drawn storage settling (sample_hold) | at most 0.25 mV | 0.0007 mV | block run, sample_hold |
| Drawn comparator auto-zero margin | at least 60 deg | 77.3 deg | block run, comparator |
| Model code of the 40 mV step against transistors | +/- 4 LSB | -1 / 0 / -1 LSB (typical / slow / fast) | CI, model |
| Model code of the 320 mV step at gain 1 against transistors, typical (own row) | +/- 4 LSB | 0 | CI, model |
| Model INL over the full span, stretch | at most 1 LSB | 0.70 LSB (fast, end-point line) | CI, model |
| Sequencer through the stock flow, slow and fast, 5 % derate | no negative slack, no violation | setup 28.98 ns, hold 0.111 ns, 0 violations | bench sim, flow |

Each drawn block shows zero DRC errors and an LVS match in its own
configuration. What is not met or not built stands in signoff/pending,
which CI prints.

## Commands

The sign-off tool `signoff` is needed (installed at /usr/local/bin on the
project's machines, with ngspice 45, Icarus Verilog and the IHP kit under
$PDK_ROOT). Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every miss stands in signoff/pending. The project's
tests need pytest and numpy (`python3 -m pip install pytest numpy`, as CI
installs them).

On a fresh machine, build the sequencer and the drawn strips, convert a dark
line and a 40 mV line at the typical corner on the extracted core, and print
the codes (dark_code, step_code, step_codes):

    make convert

Run the project's tests and the whole sign-off, as CI does:

    make check

Other targets: `make rtl` (the sequencer images), `make layout` (the drawn
strips into build/gds), `make flow` (the sequencer through the stock
OpenROAD flow), `make pictures` (the layout pictures in doc/), `make plots`
(the datasheet's transfer, linearity and noise plots from the model's
folders of the last `make check`; needs matplotlib),
`make sizing` (the gm/ID tables), `make area` (the device area and MIM
capacitance of the undrawn bias block and sink, from their netlists),
`make technique` (the double-sampling demonstration below, on schematics, so
it builds only the sequencer), and three runs kept outside CI whose results
are recorded in the datasheet: `make gains` (the conversions at gains 1, 2
and 4 and the gain-2 low-column line at every corner), `make crossings` (each block's shortest bench at the
range crossings) and `make full-line` (one full 1024-code line at fast
beside the windowed one).

## Double sampling at work

`make technique` converts the dark line three times at the typical corner:
as designed, with the pixel's reset level moved up by 5 mV, and with the
amplifier input device's threshold moved up by 5 mV (a series source in a
copy of the amplifier, never in the product). The cascaded double sampling
cancels both, so the dark code must stay within 1 code.

The shifted threshold sits in the amplifier's schematic, so every variant runs
on schematics, the drawn core included. The last run of `make technique`
(typical corner, a fresh clone of revision 6ea4c31) gave:

| Variant | Dark code |
|---|---|
| as designed | 8 |
| pixel reset level +5 mV | 8 |
| amplifier input threshold +5 mV | 8 |

## Layout of the project

| Folder | Content |
|---|---|
| circuit/ | one SPICE subcircuit a block, and the channel top column.sp |
| layout/ | one KLayout drawing script per drawn block and their shared helpers |
| bench/ | ngspice decks, bench-only parts (pixel, ramp, sources) and the bench measurements (Gray decoder, log and raw readers, noise integration) |
| rtl/ | the sequencer |
| sizing/ | gm/ID tables and their ngspice generator |
| model/ | the Python model of errors and noise |
| flow/ | the sequencer's run through the stock OpenROAD flow |
| signoff/ | the sign-off configurations (the channel and each drawn block), the locked limits and the pending list |
| tests/ | own tests, the logic testbench, design-review cases and planted faults |
| doc/ | datasheet, design review and design failures |

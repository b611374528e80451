# Column readout channel for IHP SG13G2

An analog IP that reads one pixel column of a CMOS image sensor on the IHP
SG13G2 process. A gain-8 switched-capacitor column amplifier with cascaded
correlated double sampling feeds a single-slope 10-bit converter. Each stage's
reset level is held on the next stage's input capacitor and cancelled by the
following sample, so the channel's main figure is its input-referred noise of
at most 160 uV rms on a 1.2 V column. The circuits are hand-written SPICE on
the kit's devices, the sequencer is synthesisable SystemVerilog, and the
benches run the whole channel in ngspice with the sequencer co-simulated in
Icarus.

```
 pixel (bench)   | column channel (1.2 V core, 3.3 V switch drive)                           | sequencer
 FD -> SF --col--+--Cin--+--[amp]--+--out--[S]--hold--Cc--B--[stage1]--Cp--[stage2]--[inv]--+--> comp
        |        |       +--Cfb----+   rst_a: in=out, Cfb plate on vref  |                  |   Gray latch
      [sink]     |                                  Cs (bottom plate = ramp)                |   rst_a sample
                 |                                   ramp <- bench ramp through 1 kOhm      |   rc1 rc2 ramp
```

## Results

All figures are from schematic simulations (kit corner models, junction
areas, estimated wire loads). No layout exists yet, so no figure is from an
extracted netlist, and the Python model is not built yet. Each figure names
the run that made it: "signoff run" is `signoff run signoff/column.toml` of
this commit, and a bench name refers to its deck under bench/.

The table lists the specification's rows with the worst figure over their
corners (schematic; the Python model and the layout are not built).

| Row | Limit | Figure | Run |
|---|---|---|---|
| 40 mV step, typical, transistors | 620 to 660 codes | 639 codes | convert, typical |
| Dark code, typical, transistors | 4 to 12 codes | 6 | convert, typical |
| 40 mV step, every corner | 608 to 672 codes | 639 typical, 640 slow, 635 fast | convert |
| Dark code, every corner | 1 to 16 codes | 6 typical, 5 slow, 5 fast | convert |
| Dark line 160 uV below black (own row) | 1 to 12 codes, valid | 3, valid | convert_below_black, typical |
| 24 mV step at slow (own row) | 364 to 404 codes | 384 | convert_24mv, slow |
| Full-scale step at 1.08 V, 85 C (own row) | within +/- 2 LSB | +1.91 LSB | signoff run, settle |
| Power, typical | at most 45 uW | 35.1 uW | convert, typical |
| Input-referred noise, every corner | at most 160 uV rms | 154.8 uV at fast (123.6 typical, 103.8 slow) | signoff run, noise |
| Noise, stretch | at most 110 uV rms | 154.8 uV (missed, stretch) | signoff run, noise |
| Settling after a 320 mV output step | at most 0.25 mV at 2.5 us | 0.0117 mV | signoff run, settle |
| Phase margin, amplify / reset / auto-zero | at least 60 deg | 92.8 / 75.9 / 78.2 deg | signoff run, loop |
| Dark spread, 30 samples, slow | at most 2 LSB rms | 0.49 LSB | signoff run, mismatch_dark |
| Gain spread, 30 samples, slow | at most 1 % | 0.23 % | signoff run, mismatch_gain |
| Sequencer bench and reset test | 0 failures, 0 unknown outputs | 0 and 0 | signoff run, logic |
| Model against transistors | +/- 4 LSB | not built | none |
| Sequencer through the stock flow | no negative slack or violation | not built | none |

What is not met or not built stands in signoff/pending, which CI prints.

## Commands

The sign-off tool `signoff` is needed (installed at /usr/local/bin on the
project's machines, with ngspice 45, Icarus Verilog and the IHP kit under
$PDK_ROOT). Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every miss stands in signoff/pending.

On a fresh machine, convert a dark line and a 40 mV line at the typical corner
and print the codes (dark_code, step_code, step_codes):

    make convert

Run the project's tests and the whole sign-off, as CI does:

    make check

Other targets: `make rtl` (the sequencer images), `make layout` (the drawn
strips into build/gds), `make pictures` (the layout pictures in doc/),
`make sizing` (the gm/ID tables), `make technique` (the double-sampling
demonstration below), and two runs kept outside CI whose results are
recorded in the datasheet: `make crossings` (each block's shortest bench at
the range crossings) and `make full-line` (one full 1024-code line at fast
beside the windowed one).

## Double sampling at work

`make technique` converts the dark line three times at the typical corner:
as designed, with the pixel's reset level moved up by 5 mV, and with the
amplifier input device's threshold moved up by 5 mV (a series source in a
copy of the amplifier, never in the product). The cascaded double sampling
cancels both, so the dark code must stay within 1 code.

The last run of `make technique` (typical corner) gave:

| Variant | Dark code |
|---|---|
| as designed | 6 |
| pixel reset level +5 mV | 6 |
| amplifier input threshold +5 mV | 6 |

## Layout of the project

| Folder | Content |
|---|---|
| circuit/ | one SPICE subcircuit a block, and the channel top column.sp |
| layout/ | one KLayout drawing script per drawn block and their shared helpers |
| bench/ | ngspice decks and bench-only parts (pixel, ramp, sources) |
| rtl/ | the sequencer |
| sizing/ | gm/ID tables and their ngspice generator |
| model/ | bench measurements (Gray decoder, log reader, noise integration) |
| signoff/ | the sign-off configurations (the channel and each drawn block), the locked limits and the pending list |
| tests/ | own tests, the logic testbench, design-review cases and planted faults |
| doc/ | datasheet, design review and design failures |

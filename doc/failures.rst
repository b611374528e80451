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


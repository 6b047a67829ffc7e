# Design notes

Each note records a design failure met while building the first cut, its cause and its fix. The run that
showed it is named with the bench and corner.

## Core and detector

**The first core had a margin of 2.76.** The AC margin from `core_modes` at typ was 2.76 with M1 at 300 um,
C1 1.5 pF and C2 5.5 pF, against the 3.3 that start-up needs. The bumps add 0.2 Ohm to the 0.91 Ohm of Rm and
the source node's gds and gmb take a share of gm. M1 was widened to 400 um and the feedback capacitors were
reduced to 0.86 pF and 4.1 pF, which gave 3.34 at typ. Smaller capacitors were not taken, because the
20 GHz loop of C0, bumps and core then fell to 0.009 Ohm of positive resistance.

**The detector's follower bias was 0.4 V instead of 0.9 V.** The bias chain was drawn with rppd at
3 kOhm per square in mind, but rppd is 260 Ohm per square. The 50 kOhm lift resistor is now rhigh, and the
threshold step resistor stays rppd for its small temperature coefficient.

**amp_ok rose at 215 mV instead of 150 mV.** The follower's peak-detection loss added about 90 mV to the
81 mV threshold step. The step was cut to 60 mV, which gave amp_ok at 155 mV at typ.

## Benches

**ngspice measures could not see .param values.** In a control section `'vdd/2'` evaluates only when a vector
named vdd exists, so every deck that measures against half the supply saves `v(vdd)`.

**Constants defined before an AC analysis were lost.** A `let` writes into the current plot, so constants set
during the transient were unknown after `ac`. The constants are written out in the expressions.

**The start amplitude read 13 mV for a 10 mV start.** The check took the peak-to-peak over all 20 cycles,
which includes the growth, and the kick assumed 1.2 pF of load. It now averages the amplitude of each cycle,
and the kick uses the 1.1 pF that the core's AC frequency gives.

**`wrdata push_$&points.txt` wrote one file named push_.** ngspice reads the dot as part of the vector name.
The files are now named without an extension.

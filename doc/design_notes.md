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

## Reference and power-down

**The first unit current was 27 uA.** With K = 8 in moderate inversion the Vgs difference of the beta
multiplier is about 0.1 V, not n VT ln K. The resistor was raised to 11 kOhm.

**ncas left 0.30 V on the unit sinks at fast_hot.** The resistor-set Vds is PTAT. The resistor was cut to
19 kOhm, giving 0.155 to 0.255 V over the corners.

**The vgcore source ran out of headroom at 1.08 V.** Its PMOS source is now fed from a separate wide diode in
weak inversion (0.1 V saturation voltage) and carries two units.

**The reference stuck at about 10 nA at slow_hot after a supply ramp.** The injector was released by a sense
on pbias while the PMOS cascodes were still off, and a cascoded sense still released early because it
integrated nA during the ramp. NMOS follower injectors into nbias and ncas now start it. They are armed by en
and a 0.1 pF MIM to vdd, disarmed by an nbias-gated quarter unit and cut off by enb.

**vgcore settled in about 1.5 us.** Its current was doubled and its filter capacitor removed.

**The header leaked 0.6 uA in power-down at l = 0.13 um.** It is now w = 340 um, l = 0.2 um.

**MOS decoupling on vdd would have drawn 16 uA in power-down.** Gate leakage of about 4 nA/um2 at fast_hot
rules out thin-oxide MOS capacitors on the always-on rail. The 50 pF on vdd is MIM, damped by 3.3 Ohm of rppd.
The 1 nF on vddf stays MOS, because the header cuts it in power-down. It still leaks 31 uA at typ and
286 uA at fast_hot while running.

**The ref_startup bench rang with the 0.5 nH feed.** Trapezoidal integration rang at about 0.4 % on the unit
current. That bench feeds the reference without the inductor.

## Power-down

**The detector drew 16.5 uA in power-down at fast_hot.** With the comparator's tail clamped off, its output
floated near mid-rail and the following inverter conducted (`pd_current` at fast_hot, 17 uA for the macro).
Parking it low with an NMOS then drew 37 uA at slow_hot through the mirror diode, the input pair and the park device. A small PMOS now parks it high while en is low, where no path to vss remains.

**amp_ok rose on a 4 mV amplitude after a release at slow_cold.** The enable delay of about 230 ns expired
before the biases settled, and the follower and its replica sat 2 mV apart (`wake_release` at slow_cold).
The delay resistor was doubled to about 700 kOhm, which holds amp_ok low for about 500 ns after release.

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

## Buffer and gate

**A current-starved inverter could not serve as the first stage.** At ss and -20 C the two thresholds add up
to about vdd, so its header went into triode and lost its supply isolation. The first stage is an NMOS input
with a PMOS current source from pbias.

**The PMOS source on the output held the gain to about 1.5.** Its l = 1 um drain capacitance loaded the
output at 2.15 GHz. A grounded-gate cascode now hides it.

**Duty moved with amplitude from 53 % to 44.5 %.** The NMOS pull-down grew with amplitude while the pull-up
stayed at 160 uA. An NMOS limiter caps the pull-down at 1.75 times the source current.

**The chain did not square 0.15 V at ss and -20 C.** Inverters biased at their trip point stayed near
threshold. The coupling capacitor was enlarged to 74 fF, and the chain has four inverters, two of them
AC-coupled and biased from their own replicas. Two inputs that first shared one replica closed a loop
through the second inverter, so each input now has its own.

**The prescaler lost edges at ss.** The clock pair was skewed and the flops went metastable. The pair is now
clk_int and one inverter, and each flop has an output inverter with a reset pull-up.

**The first output pulse was a 37 to 39 % runt at ss.** Capturing the enable on a falling edge with a
master-slave flop moved it 185 ps after the edge. The select is registered one state early, the enable is
captured on a rising edge, and a latch that is transparent while clk_int is low passes it, so the gate still
opens and closes on a falling edge.

**The NAND pull-up added up to 3.4 % to the duty at ss.** It was resized to 4 um NMOS and 4.5 um PMOS.

**The chain moves its edges by 202 to 980 ps/V of vddf.** Each inverter costs about 65 ps/V at typ and the
NAND and driver about 160 ps/V (`chain_psv`). Upsizing the last stages did not help. This is open, see
`signoff/pending`.

## Sequencer and co-simulation

**sim_args without the .vvp extension ran the logic with no ports.** ngspice only warns, so every cosim bench
checks that its edges were found. The full file name is given.

**d_cosim adds 1 ns to every output by default.** The bridges' delays did not cover it. The wrapper sets the
clock-to-output delay explicitly.

**Registers stayed unknown at time zero.** d_cosim sets the inputs before any process waits, so an amp_ok low
from t = 0 gives no edge. Under FALRIN_COSIM the clear net is held unknown for 1 ps to give it one. Synthesis
and the logic bench do not use that define.

**The first flow run missed setup by 20 ps on down_done to pd_a.** A 1.0 ns bound counted the clock latency.
The pd_a bound is one clk_div period.

**The sequencer cannot restart within one deck.** After `reset` the Icarus image refuses to run again, and
two instances in one deck crash ngspice. Benches with the sequencer run one transient. `pd_opening` places
its five power-down points in one run, and `spur` wakes from 10 mV and settles before it measures.

**A power-down operating point did not converge at slow_cold.** d_cosim's outputs are 0 at the operating
point, so the macro started as running. `wake_release` holds pd_a high and vddf at 0 V through the operating
point.

**The gate never opened after clk_ready at slow_cold.** The retimer's first latch reached only 0.38 to 0.67 V
before the select window closed (`wake_release`, earlier gate). The rising-edge capture above fixed it.

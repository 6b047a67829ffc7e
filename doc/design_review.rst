Design review
=============

The plan was reviewed before design by reviewers who had only the requirements and the plan, and again by a
second reading of the plan. Each finding below is a failing case that was shown by calculation, with the fix
that the design carries and the run that guards it. The result column gives what that run printed, and names
the run. "Not run yet" means that the run exists as a bench or a rule but has not been run at that corner.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - DR1
     - With C1 = C2 the amplitude at ``res`` reaches about 1.45 V, so M1 or the tail leaves saturation at
       1.08 V and the amplitude follows vdd.
     - serious
     - C2 about 4 C1 and a current-limited amplitude near 0.5 V at ``res``.
     - ``push`` at every corner (``core_headroom`` at slow_cold and fast_hot before commit 34ca772). First cut: saturation margin 22 to 61 mV, amplitude slope 0.029 V/V at slow_cold and 0.055 V/V at fast_hot. Now 6.1 mV at slow_hot, 24.7 mV at slow_cold and 57.0 mV at fast_hot, and 0.083 to 0.109 V/V, the slope listed as out of reach (CI of 34ca772). After R4.7: 19.3 mV at slow_hot, 23.2 mV at slow_cold and 75.5 mV at most, and 0.067 to 0.089 V/V (CI of 9081f31).
   * - DR2
     - An ``.ic`` on the motional branch drives 0.30 A through Lm at the operating point.
     - serious
     - A bench-only source in series with Cm pulses by A (C0 + CL) / (2 Cm) for half an oscillation period,
       which starts the motional branch at A with no current in Lm and leaves no DC offset at ``res``.
     - Every start bench checks its first 20 cycles within 20 % of the stated start and prints the current in
       Lm at t = 0 (``wake``, ``push``, ``spur``, ``current``, ``powerdown``), and ``wake`` reads 0 uA in Lm at t = 0. ``resonator_check`` reads the kick within 0.13 % (CI of 34ca772).
   * - DR3
     - A kit inverter chain on vdd moves its edges by 2 to 7 ps for 20 mV, a spur of -32 to -26.5 dBc.
     - serious
     - Everything after the first stage runs on ``vddf`` (rppd and about 1 nF, cut by a header).
     - First cut: ``chain_psv`` read 202 to 980 ps/V against 45 ps/V, and ``spur`` missed at slow_cold (-36.1 dBc). Now ``spur`` reads -45.8 dBc at slow_cold after R3.1's filter, and ``chain_psv`` 201 to 945 ps/V, listed as out of reach (CI of 34ca772). After R4.8 and R4.10: ``spur`` -40.05 dBc at slow_cold, ``chain_psv`` 211 to 972 ps/V (CI of 9081f31).
   * - DR4
     - Trapezoidal integration reads the resonance 2,180 ppm low at 12 ps, and the share of short steps moves
       with vdd.
     - serious
     - Frequencies are solved from the accepted time points, sum 2 atan(w h / 2) = 2 pi per cycle.
     - ``tests/test_measure.py`` synthetic step lists, corrected within 2 ppm. ``resonator_check`` reads its analytic frequency within 0.25 ppm at 1.08, 1.2 and 1.32 V (raw: -2134 ppm) and its Q within 1.9 %.
   * - DR5
     - Output-averaging self-bias of the first stage skews the duty with vdd.
     - serious
     - The input is biased through rhigh from a replica with input tied to output.
     - ``first_stage`` reads 47.4 to 50.8 % duty at every corner, and ``wake`` 49.4 to 51.3 % (CI of 34ca772); 47.6 to 51.0 % and 48.0 to 51.3 % (CI of 9081f31).
   * - DR6
     - gds and gmb at the source cancel 13 to 20 % of gm, so n from gm/gm_c overstates the margin.
     - moderate
     - n is taken from the AC negative resistance at ``res`` with all loads.
     - First cut: ``core_modes`` read n = 3.10 at slow_cold and 3.15 at slow_hot. After R3.3 it reads 3.32 to 3.74, least at slow_hot (CI of 34ca772). With the start-up boost of R4.12 it reads 3.81 to 4.15, and 3.14 to 3.58 with the boost off (CI of 9081f31).
   * - DR7
     - With the motional branch removed and silent devices the spurious-mode check cannot fail.
     - moderate
     - A 5 ps kick in the C0 branch, and an impedance scan of the C0, bump and core loop from 1 to 50 GHz.
     - ``core_modes`` reads at most 0.011 mV and a least loop resistance of 0.034 Ohm, both at fast_hot (CI of 34ca772). With the boost and 0.2 Ohm of damping: 0.001 mV and 0.063 Ohm at fast_hot (CI of 9081f31).
   * - DR8
     - The 0.5 nH feed rings with the macro's own capacitance near the clock's third harmonic.
     - moderate
     - ``falrin_decap``: at least 50 pF damped by about 3 Ohm.
     - ``rail_ac`` peaks at 3.9 Ohm at fast_hot (CI of 34ca772; 3.95 Ohm, CI of 9081f31). ``wake`` prints the least and greatest vdd at the pin.
   * - DR9
     - Settling near steady state goes with 2 Lm / Rm = 150 ns, so push and spur were underestimated.
     - moderate
     - Push and spur restart each point at its own settled amplitude, and every bench prints its CPU time.
     - First cut: ``push`` drifted 0.34 to 1.10 % per 100 ns. After R3.4 it drifts 0.014 to 0.051 % (CI of 34ca772), and 0.052 to 0.086 % (CI of 9081f31). Every transistor bench but ``first_stage``, ``chain_psv`` and ``buf_loop`` prints ``cpu_s``.
   * - DR10
     - The hand-over of clk_en to the full-rate gate is untimed.
     - moderate
     - The gate captures clk_en on a falling edge at least two full-rate periods after the launching edge.
     - The flow constrains clk_en to settle within 0.93 ns of clk_div and meets it (0.76 ns at slow). ``wake_launch`` sweeps the sequencer's clock-to-output delay (R3.8).
   * - DR11
     - A wake after a power-down can lock up if amp_ok stays high through it.
     - serious
     - amp_ok is forced low and the sequencer held in reset while pd_a is high.
     - Logic bench case wake, power-down, wake (0 failures).
   * - DR12
     - Duty is only measured while the amplitude grows.
     - moderate
     - The buffer squares from the amp_ok amplitude at every corner.
     - ``push`` prints the duty at steady amplitude, ``first_stage`` runs at 0.15 V, and ``buf_shake`` reads at least 42.5 % at slow_cold. ``wake`` reads its narrowest pulse 45.5 % at slow_cold (CI of 34ca772). Now ``buf_shake`` 41.5 % and ``wake`` 44.1 % at slow_cold (CI of 9081f31).
   * - R2.1
     - The gate's retimer and prescaler lose their state in power-down and can pass runts at wake-up.
     - serious
     - The retimer is forced closed and the prescaler held while amp_ok is low.
     - ``wake_release`` from power-down release reads 49.3 % at typ and 47.7 % at slow_cold (CI of 34ca772); 48.7 % and 47.2 % (CI of 9081f31).
   * - R2.2
     - After a short power-down the old ringing qualifies a clock that the core does not yet sustain.
     - moderate
     - The detector holds amp_ok low for an RC delay of about 500 ns after release.
     - ``pd_pulse`` reads 49.0 % at typ (CI of 34ca772; 48.6 %, CI of 9081f31). ``wake_release`` at slow_cold first showed amp_ok on a 4 mV ringing, which the longer delay fixed.
   * - R2.3
     - Power-down just before the gate opens cuts the bias while pulses pass.
     - moderate
     - pd_a follows pd directly only while amp_ok is low; otherwise the closing is ordered.
     - Logic bench case pd during the count, and ``pd_opening`` at typ (48.9 %, run outside sign-off).
   * - R2.4
     - The circuit oscillates at fs sqrt(1 + Cm / (C0 + CL)), about 2.148 GHz, and no practical capacitor
       bank reaches 2.1158 GHz.
     - serious
     - None in the circuit. The offset is listed as unmet in ``signoff/pending`` with three recorded
       attempts, and the datasheet gives the rule for ordering the resonator.
     - ``wake`` reads 2150.8 MHz at typ (CI of 34ca772). On a resonator ordered by the rule, with its
       series resonance at 2081.56 MHz, the typical wake runs at 2116.08 MHz (``make wake VDD=1.2 T=27
       FS=2.08156e9``, outside CI).
   * - R3.1
     - The spur missed at slow_cold (-36.1 dBc), because the chain on ``vddf`` moved its edges by 2.3 ps
       peak at 50 MHz.
     - serious
     - Two RC sections of 25 Ohm and 1 nF in place of one, the first stage on the middle rail ``vddm``, and
       a 1.6 MHz low-pass on the buffer's nbias tap, which carried 0.83 mV of the ripple into the first
       stage.
     - ``spur`` reads -45.8 dBc at slow_cold and -56.4 dBc at best, started at the settled amplitude
       (CI of 34ca772). ``chain_ripple`` reads 1.9 to 10.3 ps/V referred to the pin. ``chain_psv`` still reads
       201 to 945 ps/V of ``vddf`` and stays listed as out of reach with three attempts. After R4.8 and
       R4.10, ``spur`` reads -40.05 dBc at slow_cold and ``chain_ripple`` 1.8 to 11.9 ps/V (CI of 9081f31).
   * - R3.2
     - The clock path skipped pulses at slow_cold under the rail shake, and at 0.22 V at ``res`` in steady
       state.
     - serious
     - The first stage runs on ``vddm`` from a local PMOS bias fed by a vss-referred unit, so its output
       level no longer follows vdd. Its current rose from 160 to 240 uA and the AC-coupled inverters
       were widened for gain at ss and -20 C. The prescaler's flops are true single-phase clocked, so the
       counter no longer falls into a divide-by-5 at slow_cold.
     - ``buf_shake`` (shake, over 200 cycles at 0.15 and 0.22 V at ``res``) reads 42.5 % at slow_cold and up
       to 49.4 % elsewhere, ``wake`` 45.5 % at slow_cold, and ``wake_release`` 47.7 % at slow_cold
       (CI of 34ca772); 41.5 %, 44.1 % and 47.2 % (CI of 9081f31).
   * - R3.3
     - The core's current and amplitude fell at cold, so the margin n was 3.10 at slow_cold.
     - moderate
     - The core takes its bias as a current from a PMOS diode degenerated by rhigh, whose drop rises at
       cold and at the slow corner. The reference's resistor is trimmed to 42.5 um so that its extraction
       gives the schematic's unit current.
     - ``core_modes`` reads n = 3.32 to 3.74 on the merged extraction, least at slow_hot. ``push``
       reads 6.1 mV of saturation margin at slow_hot and 24.7 mV at slow_cold. The amplitude slope is
       0.109 V/V at slow_hot and is listed as out of reach with three attempts (CI of 34ca772). At 1.59 mA
       with the boost: n 3.81 to 4.15, 19.3 mV at slow_hot and 0.089 V/V at fast_hot (CI of 9081f31).
   * - R3.4
     - Push and spur did not start from steady state and drifted 0.34 to 1.10 % per 100 ns.
     - moderate
     - Each start finds the steady amplitude by a secant search on the envelope's growth rate in short
       runs. The kick leaves no DC offset at ``res``, which had relaxed through the gate bias resistor
       for hundreds of ns, and an ``.ic`` starts the core's source at its running level, which the
       trials read, so the gate no longer settles through that resistor either. ``spur`` runs the search
       in decks of its own, because the sequencer cannot restart inside one deck.
     - ``push`` drifts 0.014 to 0.051 % per 100 ns (CI of 34ca772), and 0.052 to 0.086 % (CI of 9081f31).
   * - R3.5
     - amp_ok pulsed when pd rose while amp_ok was low.
     - moderate
     - The local enable is a third input of the detector's output NOR, and the comparator is parked one
       inverter later.
     - ``det_pd_growth`` at typ and slow_cold reads at most 27.9 mV on amp_ok and no fall of pd_a (CI of 34ca772; 31.3 mV, CI of 9081f31).
   * - R3.6
     - clk_ready stayed high for about 100 periods after the oscillation stopped.
     - moderate
     - A 0.1 pF hold node with a droop of one unit, 10 uA.
     - ``det_stop`` reads clk_ready falling 6.8 ns (typ) and 9.0 ns (slow_cold) after the motional branch
       opens, and clk_out stops low, at most 4e-5 % of vddf (CI of 34ca772; 6.5 and 8.5 ns, CI of 9081f31).
   * - R3.7
     - amp_ok rose during a slow supply ramp while the reference was off.
     - minor
     - The detector's enable delay is charged by a fortieth of a unit from pbias, so it cannot run out
       before the bias is up.
     - ``det_ramp`` (50 us ramp) reads at most 53.2 mV at slow_cold and 25.4 mV at fast_hot (CI of 34ca772; 47.2 and 24.5 mV, CI of 9081f31).
   * - R3.8
     - The sequencer's clock-to-output spread was fixed at 10 ps in the co-simulation.
     - moderate
     - The wake bench takes the delay as a parameter.
     - ``wake_launch`` with 0.17 and 0.39 ns at slow_cold and fast_hot reads 45.5 to 48.3 % (CI of 34ca772). With the clock gate of R4.1 the routed sequencer launches clk_en 0.30 to 0.82 ns after its clk_div pin, and the sweep runs 0.17 and 0.65 ns: 43.8 to 48.2 % (CI of 9081f31).
   * - R3.9
     - The extraction and the new runs could double CI.
     - serious
     - The core and the reference are signed off on Magic's netlists with their fingers merged, wake runs
       end 50 ns after clk_ready, and spur and push start settled, with the core's source at its running
       level, so their windows start at 200 and 250 ns. The headroom rows read push, which sweeps the
       supply already.
     - The CI of 34ca772 took 1,879 s, and its benches printed 11,466 s of CPU time (README). The CI of 9081f31 took
       2,411 s and printed 13,538 s, above the 30-minute aim (README).
   * - R3.10
     - The spur budget left out the core's own share, so the chain on ``vddf`` had to move four times less.
     - serious
     - The chain's own row (45 ps/V of ``vddf``) is kept and listed, and ``path_supply`` holds the whole
       clock path referred to the pin at 50 MHz to 45 ps/V.
     - ``chain_ripple`` 1.9 to 10.3 ps/V; ``chain_psv`` 201 to 945 ps/V, listed (CI of 34ca772). ``spur`` -40.05 dBc at slow_cold, ``chain_ripple`` 1.8 to 11.9 ps/V (CI of 9081f31).
   * - R3.11
     - A full return of the core's current at cold would push the cascode into triode at 1.08 V.
     - serious
     - The cascode was widened to 480 um, and its margin is checked from node voltages and replicas,
       which survive the extraction.
     - ``push`` on the extraction reads 6.1 mV at slow_hot, 24.7 mV at slow_cold and 57.0 mV at fast_hot
       (CI of 34ca772); 19.3 mV at slow_hot after R4.7 (CI of 9081f31).
   * - R3.12
     - A small model-side fault cannot fail a model row.
     - moderate
     - The planted fault ``ref_resistor_rhigh`` draws rhigh where the reference's rppd belongs, in the
       schematic and the layout script, which starves the core. The model prints its 100 us horizon when
       n is at or below 1 or amp_ok never rises.
     - With the fault, ``model`` reads wake_us = 100 us at typ with n = 0.93 (run outside CI); the faults
       check of ``signoff run`` reruns ``wake_model`` at every corner (CI of 34ca772). Without it, ``wake_model``
       reads 0.88 to 1.39 us. With the start-up boost the starved core still starts (n 1.22 at slow_cold),
       and the fault reads 10.07 us at slow_cold; without it 0.80 to 1.27 us (CI of 9081f31).
   * - R3.13
     - The tail mirror could not be interdigitated across two cells.
     - moderate
     - The reference hands the core a current into a two-finger diode in the middle of the tail's row.
     - LVS of falrin_core matches (``signoff run signoff/falrin_core.toml``), and the wake's 12 mismatch
       samples read 203.0 to 255.7 ns (CI of 34ca772; 169.5 to 202.1 ns with the boost, CI of 9081f31).
   * - R4.1
     - The running current left out the sequencer, which d_cosim does not draw, and the whole macro missed
       3.2 mA.
     - serious
     - The sequencer's counter, state and amp_ok synchroniser run on a clock that a latch-and-AND gate
       stops once clk_ready is high, while the two pd synchroniser flops stay on clk_div. ``current`` runs
       the synthesised sequencer as kit cells on the macro's supply and reads the settled rails.
     - ``current`` reads 3.030 mA at typ, the sequencer's cells 26.9 uA of it (CI of 9081f31). The logic bench
       checks that the gated flops see no edge while clk_ready is high (0 failures), and ``flow`` meets setup
       (0.052 ns) and hold (0.053 ns) at slow and fast with the 5 % derate (CI of 9081f31).
   * - R4.2
     - The core's series resistance halves its margin on an RC extraction.
     - serious
     - Belongs to the redrawing of the core that follows.
     - Not run yet. ``core_margin_rc`` will hold it.
   * - R4.3
     - The core's vss return exceeds the kit's current density.
     - serious
     - Belongs to the redrawing of the core that follows.
     - Not run yet.
   * - R4.4
     - No substrate tie within 20 um of M1's centre and no guard ring.
     - serious
     - A ptap row between the core's cascode and M1 rows, joined to both side taps, keeps M1's N+ active within
       6 um of a tie. The rings around the core and the comparator belong to the redrawing that follows.
     - Not run yet: no tie-distance check of the project's own exists.
   * - R4.5
     - The detector's threshold row runs on an ideal current and leaves its window on the reference's own.
     - serious
     - Belongs to the detector work that follows.
     - Not run yet. ``det_threshold`` still runs on ideal 10 uA units.
   * - R4.6
     - The buffer is verified only from 0.15 V and on ideal bias and rails.
     - moderate
     - Belongs to the detector and buffer work that follows.
     - Not run yet.
   * - R4.7
     - The core tail's saturation margin was 6.1 mV, set by one minimum replica.
     - moderate
     - The replica is two 5 um fingers (10 um by 0.13 um), like the cascode's, and vgcore's drop and ncas
       were retrimmed so that the cascode at slow_hot and the tail device at slow_cold share the headroom.
       The design notes give 3 sigma of the ncas error as 16 mV from the kit's mismatch parameters.
     - ``core_saturation`` reads 19.3 mV at slow_hot and 1.08 V, its least over the corners (CI of 9081f31).
   * - R4.8
     - Inter-block wires carried no load, and the gate two for 105 devices.
     - moderate
     - Estimated ``cparasitic`` loads on every inter-block net of ``falrin_analog`` and on the gate's
       full-rate nets.
     - ``current`` (3.030 mA) and ``function`` (2150.8 MHz) at typ include them (CI of 9081f31). The loads cost
       about 88 uA at typ before the gate and buffer were trimmed, and the spur at slow_cold fell to
       -40.05 dBc.
   * - R4.9
     - The reference and detector layouts carry a placer and router, and their pictures were stale.
     - minor
     - The reference's picture is written from the new drawing. The fixed placements belong to the layout
       work that follows.
     - Not run yet.
   * - R4.10
     - The running current does not close once the sequencer is counted.
     - serious
     - The budget is read on the settled whole macro. The core runs at 1.6 mA at typ, the rail capacitors
       are thick oxide, and the prescaler, clock AND and drivers were trimmed.
     - ``current`` reads 3.030 mA at typ against the 3.04 mA target (CI of 9081f31).
   * - R4.11
     - The trim bank as first planned cannot cover its range.
     - serious
     - Belongs to the trim bank work that follows.
     - Not run yet.
   * - R4.12
     - A margin of 3.3 at code 0 leaves about 2.2 at code 255 and a wake-up past 400 ns.
     - serious
     - A start-up boost of about 50 % on the core's bias, which amp_ok removes. Tail current alone cannot
       carry n to 3.3 at the bank's load (design notes), so the bank's work must add margin too.
     - ``core_modes`` prints n with the boost on (row ``core_margin``) and off, at today's load and with
       0.7 pF more at ``res`` (CI of 9081f31): on 3.81 to 4.15 and off 3.14 to 3.58 today, on 2.15 to 2.28
       and off 1.77 to 1.97 with the bank. Listed under ``falrin_trim`` in ``signoff/pending``.
   * - R4.13
     - The RC margin skipped the worst corner.
     - serious
     - Belongs to the redrawing of the core that follows.
     - Not run yet.
   * - R4.14
     - The steady amplitude at code 255 falls into the detector's window.
     - serious
     - Belongs to the detector's hysteresis and the trim bank that follow.
     - Not run yet.
   * - R5.1
     - Settled, the spur read -39.54 dBc at slow_cold: M1's drain on vdd moved res's mean 1.7 mV.
     - serious
     - M1's drain fed through 10 Ohm and 0.75 nF.
     - ``spur_settled`` reads -50.56 dBc at slow_cold (CI of b6974d0).

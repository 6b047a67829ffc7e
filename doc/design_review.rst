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
     - ``core_headroom`` at slow_cold and fast_hot (amplitude slope under 0.05 V/V, saturation margin above 0).
   * - DR2
     - An ``.ic`` on the motional branch drives 0.30 A through Lm at the operating point.
     - serious
     - A bench-only source in series with Cm steps by A (C0 + CL) / Cm in 5 ps at t = 0.
     - Every start bench checks its first 20 cycles within 20 % of the stated start and prints the current in
       Lm at t = 0 (``wake``, ``push``, ``spur``).
   * - DR3
     - A kit inverter chain on vdd moves its edges by 2 to 7 ps for 20 mV, a spur of -32 to -26.5 dBc.
     - serious
     - Everything after the first stage runs on ``vddf`` (rppd and about 1 nF, cut by a header).
     - ``chain_psv`` at every corner, ``spur`` at every corner.
   * - DR4
     - Trapezoidal integration reads the resonance 2,180 ppm low at 12 ps, and the share of short steps moves
       with vdd.
     - serious
     - Frequencies are solved from the accepted time points, sum 2 atan(w h / 2) = 2 pi per cycle.
     - ``tests/test_measure.py`` synthetic step lists (corrected within 2 ppm).
   * - DR5
     - Output-averaging self-bias of the first stage skews the duty with vdd.
     - serious
     - The input is biased through rhigh from a replica with input tied to output.
     - ``first_stage`` at slow_cold and fast_hot, and the duty rows of ``wake``.
   * - DR6
     - gds and gmb at the source cancel 13 to 20 % of gm, so n from gm/gm_c overstates the margin.
     - moderate
     - n is taken from the AC negative resistance at ``res`` with all loads.
     - ``core_modes`` prints ``margin_n`` at every corner.
   * - DR7
     - With the motional branch removed and silent devices the spurious-mode check cannot fail.
     - moderate
     - A 5 ps kick in the C0 branch, and an impedance scan of the C0, bump and core loop from 1 to 50 GHz.
     - ``core_modes`` prints ``spurious_mv`` and ``zscan_min_re_ohm``.
   * - DR8
     - The 0.5 nH feed rings with the macro's own capacitance near the clock's third harmonic.
     - moderate
     - ``falrin_decap``: at least 50 pF damped by about 3 Ohm.
     - ``wake`` prints the least and greatest vdd at the pin.
   * - DR9
     - Settling near steady state goes with 2 Lm / Rm = 150 ns, so push and spur were underestimated.
     - moderate
     - Push and spur restart each point at its own settled amplitude, and every bench prints its CPU time.
     - ``push`` prints the amplitude slope, every bench prints ``cpu_s``.
   * - DR10
     - The hand-over of clk_en to the full-rate gate is untimed.
     - moderate
     - The gate captures clk_en on a falling edge at least two full-rate periods after the launching edge.
     - ``first_stage`` divider check, ``wake``. The flow's output-delay check is not built yet.
   * - DR11
     - A wake after a power-down can lock up if amp_ok stays high through it.
     - serious
     - amp_ok is forced low and the sequencer held in reset while pd_a is high.
     - Logic bench case wake, power-down, wake.
   * - DR12
     - Duty is only measured while the amplitude grows.
     - moderate
     - The buffer squares from the amp_ok amplitude at every corner.
     - ``push`` prints the duty at steady amplitude, ``first_stage`` runs at 0.15 V.
   * - R2.1
     - The gate's retimer and prescaler lose their state in power-down and can pass runts at wake-up.
     - serious
     - The retimer is forced closed and the prescaler held while amp_ok is low.
     - ``first_stage``, ``wake``.
   * - R2.2
     - After a short power-down the old ringing qualifies a clock that the core does not yet sustain.
     - moderate
     - The detector holds amp_ok low for an RC delay of about 330 ns after release.
     - Not run yet.
   * - R2.3
     - Power-down just before the gate opens cuts the bias while pulses pass.
     - moderate
     - pd_a follows pd directly only while amp_ok is low; otherwise the closing is ordered.
     - Logic bench case pd during the count.
   * - R2.4
     - The circuit oscillates at fs sqrt(1 + Cm / (C0 + CL)), about 2.148 GHz, and no practical capacitor
       bank reaches 2.1158 GHz.
     - serious
     - None in the circuit. The offset is listed as unmet in ``signoff/pending``.
     - ``core_modes`` prints ``f_osc_mhz``.

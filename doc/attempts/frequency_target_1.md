# frequency_target, attempt 1: the core as built on the specification's resonator

Change: None. The resonator has its series resonance at 2.1158 GHz, as the specification gives it, and the core loads res with about 0.98 pF.

Run: wake at typ (`make typical`, session of 2026-12-23).

Figure: clk_out at 2150.77 MHz, 1.65 % above 2115.8 MHz. The clock sits at fs sqrt(1 + Cm / (C0 + CL)), 2150.6 MHz for CL = 0.98 pF.

Outcome: Kept. No finite load brings a Colpitts oscillator down to the series resonance, so the clock stays above 2115.8 MHz on this resonator whatever the core does.

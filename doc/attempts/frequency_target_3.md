# frequency_target, attempt 3: a resonator ordered by the datasheet's rule

Change: The bench resonator with its series resonance at 2081.56 MHz, that is 2115.8 MHz divided by sqrt(1 + Cm / (C0 + CL)) for CL = 0.98 pF. C0, Cm and the unloaded Q of 1,000 are kept, so Lm is 71.07 nH and Rm 0.9295 Ohm. The core is unchanged.

Run: wake at typ on a copy of the deck with the resonator changed, outside sign-off (session of 2026-12-23). The same case now runs as `make wake VDD=1.2 T=27 FS=2.08156e9`.

Figure: clk_out at 2116.08 MHz, 134 ppm above 2115.8 MHz, clk_ready 218.65 ns after the 10 mV start, duty 50.16 %, narrowest pulse 48.99 %.

Outcome: The rule holds, but only on a resonator other than the specification's, whose series resonance is fixed at 2.1158 GHz. On the specification's resonator the clock stays near 2150.8 MHz (wake, typ, CI of commit 34ca772). This item stays open and out of reach for the bench resonator, and the datasheet gives the rule for the resonator order. The trimmable capacitor bank that comes next corrects spread and drift, not this offset.

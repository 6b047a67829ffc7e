# frequency_target, attempt 2: more capacitance at res

Change: A cap_cmim from res to ground on a copy of the core_modes deck, 1 pF (25.8 um square) and 3 pF (44.7 um square), at typ and slow_hot.

Run: core_modes on the copies, outside sign-off (session of 2026-12-23).

Figure: with 1 pF the clock falls from 2151.67 to 2140.82 MHz at typ (2139.61 MHz at slow_hot), but the start-up margin n falls from 3.53 to 1.72 at typ and from 3.32 to 1.54 at slow_hot. With 3 pF the clock reaches 2131.04 MHz and n is 0.58, so the core does not start.

Outcome: Not taken. The load pulls the clock about 5 ppm per fF at first and less as it grows, while n halved when 1 pF doubled the load at res. Bringing the clock within 0.1 % of 2115.8 MHz would need C0 + CL near 40 pF, far past the point where n falls below 1, and core_margin needs 3.3.

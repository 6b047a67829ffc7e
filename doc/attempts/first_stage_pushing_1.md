# first_stage_pushing, attempt 1: first cut, first stage on vdd

Change: The buffer's first stage ran from vdd with a fixed gate-drain drop.

Run: first_stage.

Figure: 30.3 ps/V of vdd, the worst corner, against 20.

Outcome: Not kept: its output level followed vdd at 0.49 V/V, and clk_out skipped pulses under the rail shake (buf_shake, review finding R3.2).

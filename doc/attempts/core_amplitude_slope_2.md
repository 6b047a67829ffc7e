# core_amplitude_slope, attempt 2: two-unit sink for the output cascode's bias

Change: The bias of the core mirror's output cascode took two units in place of one, to hold the output's drain against vdd.

Run: core_headroom on the extraction of the core, CI of commit bb8686c.

Figure: 0.106 V/V at fast_hot; the slope moved by under 0.3 points.

Outcome: Not enough: the slope comes from the current itself, not from the output's drain.

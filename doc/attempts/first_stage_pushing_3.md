# first_stage_pushing, attempt 3: first stage at 320 uA

Change: The first stage's current rose from 240 to 320 uA at the same current densities.

Run: first_stage on a copy of the buffer.

Figure: 48.6 ps/V at slow_cold, against 54.2 ps/V for the 240 uA stage with the new prescaler as its load.

Outcome: Not taken: it gains little, and current_running has about 80 uA left. Best figure in sign-off: 51.6 ps/V at slow_cold (CI of commit 7899e4b).

# Rows for the datasheet tests, in the form of signoff/falrin.limits.toml

[[spec]]
name = "wake_10mv"
figure = "wake.t_ready_ns"
max = 400
unit = "ns"
about = "Wake-up from a 10 mV resonator amplitude to clk_ready, transistors"

[[spec]]
name = "pushing"
figure = "push.pushing_ppm_per_v"
max = 150
unit = "ppm/V"
about = "Supply pushing over 1.08 to 1.32 V, untrimmed"

[[spec]]
name = "duty_mismatch"
figure = "wake.duty_pct"
min = 45
max = 55
unit = "%"
about = "Duty cycle into 50 fF, mismatch"
samples = 2

[[spec]]
name = "pulse_wake_launch"
figure = "wake_launch.min_pulse_pct"
min = 40
unit = "% of period"
about = "Narrowest output pulse with the sequencer launching late"
corners = ["slow_cold"]

[[spec]]
name = "phase_noise"
figure = "model.pn_1mhz_dbc"
max = -125
unit = "dBc/Hz"
about = "Phase noise at 1 MHz, estimate"
stretch = true

[[spec]]
name = "wake_model"
figure = "model.wake_us"
max = 5
unit = "us"
about = "Wake-up from power-down release to clk_ready, model"

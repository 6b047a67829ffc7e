| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Wake-up from a 10 mV resonator amplitude to clk_ready, transistors | at most 400 | 250.98 | ns | slow_hot | 214.86 | 250.98 | met on the schematic |
| Supply pushing over 1.08 to 1.32 V, untrimmed | at most 150 | 177.91 | ppm/V | slow_hot | 56.01 | 177.91 | missed on the schematic |
| Duty cycle into 50 fF, mismatch | at least 45, at most 55 | 52.86 | % | typ sample 2 | 48.84 | 52.86 | met on the schematic |
| Narrowest output pulse with the sequencer launching late | at least 40 | 45.1 | % of period | slow_cold c2q=0.39n | 45.1 | 46.44 | met on the schematic |
| Phase noise at 1 MHz, estimate | at most -125 |  | dBc/Hz |  |  |  | not measured (stretch) |

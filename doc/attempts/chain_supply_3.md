# chain_supply, attempt 3: three-stage chain

Change: One inverter fewer between the first stage and the gate, on a copy of the buffer.

Run: chain_psv on a copy.

Figure: no figure: the copy found no operating point with res at rest.

Outcome: Not taken. At about 65 ps/V for a single inverter at typ, 45 ps/V for the whole chain is short of even one stage, so no chain of CMOS gain stages meets this row. Best figure: 945 ps/V at slow_cold (CI of commit 7899e4b).

# chain_supply, attempt 1: first cut

Change: Four inverters, a NAND and the driver on vddf, behind one RC section.

Run: chain_psv.

Figure: 980 ps/V of vddf at slow_cold against 45.

Outcome: Each inverter moves about 65 ps/V at typ and the NAND and driver about 160 ps/V, and upsizing the last stages did not help.

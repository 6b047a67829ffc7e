# chain_supply, attempt 2: second filter section

Change: Two RC sections of 25 Ohm and 1 nF in place of one, the chain on the last node.

Run: chain_psv and chain_ripple.

Figure: 926 ps/V of vddf at slow_cold; 0.19 mV of 50 MHz ripple on vddf for 20 mV at the pin.

Outcome: Kept: it does not change the chain's own sensitivity, but closes the spur through the rows spur and path_supply.

# first_stage_pushing, attempt 2: first stage on its own filtered rail vddm at 240 uA

Change: The first stage moved onto vddm, the middle node of the two RC sections, with a local PMOS bias fed from a vss-referred unit, and its current rose from 160 to 240 uA.

Run: first_stage.

Figure: 50.6 ps/V of vddm at slow_cold and 39.9 ps/V at slow_hot; about 4.6 ps/V referred to the pin, since the first RC section takes about 21 dB off a 50 MHz ripple.

Outcome: Kept: the whole path referred to the pin is held by path_supply (9.3 ps/V at slow_cold), and the row on the stage's own rail stays open.

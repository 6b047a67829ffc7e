# core_amplitude_slope, attempt 3: longer unit cascode under the PMOS diode

Change: The unit cascode XMNCX under the core's PMOS diode went from 2 um by 0.13 um to 8 um by 0.5 um, to hold the diode's current against vdd.

Run: DC operating points of the reference at fast_hot on a copy, outside sign-off.

Figure: icore rose 3.2 % over 1.08 to 1.32 V, against 2.7 % with the short cascode.

Outcome: Not taken, as it made the rise worse. The core's current follows the unit current, whose beta multiplier rises 1.25 % over the supply range, and the shaping at cold multiplies it; a flatter unit current needs a regulated supply for the reference, which the budget does not hold. Best figure: 0.101 V/V at fast_hot and 0.080 V/V at slow_cold (CI of commit 7899e4b). The supply pushing that the slope feeds holds at 56 to 88 ppm/V against 150.

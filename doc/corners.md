# Corners and crossings

`make corners` runs the shortest bench of each block at the four corners of the specification and at three
crossings that its ranges allow, then 50 mismatch samples of the detector's threshold. It runs outside CI.
The core and the detector are simulated from their C-only extraction and the other blocks from their
schematics, as in sign-off.

| Corner | Process | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| typ | tt | 1.2 V | 27 C | typ |
| slow_hot | ss | 1.08 V | 85 C | wcs |
| slow_cold | ss | 1.08 V | -20 C | wcs |
| fast_hot | ff | 1.32 V | 85 C | bcs |
| fast_hot_low | ff | 1.08 V | 85 C | bcs |
| slow_cold_bcs | ss | 1.08 V | -20 C | bcs |
| fast_hot_wcs | ff | 1.32 V | 85 C | wcs |

## Results

The figures below come from one `make corners` run on the clean clone of commit b6974d0 on which the CI run
that the README names was made (`build/corners/pvt/spec/values.csv`). Every figure meets its row. The core's
margin is read with the start-up boost on, as amp_ok is low at the operating point.

| Row | Limit | typ | slow_hot | slow_cold | fast_hot | fast_hot_low | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|---|---|
| Core margin n (core_block) | at least 3.3 | 3.979 | 3.815 | 3.858 | 4.145 | 4.021 | 3.990 | 4.029 |
| Reference loop gain (ref_loop) | at most -3 dB | -8.17 | -8.66 | -8.51 | -7.61 | -8.05 | -8.45 | -7.78 |
| amp_ok threshold at res (det_threshold) | 120 to 200 mV | 156.2 | 171.6 | 145.0 | 151.5 | 163.1 | 158.7 | 151.7 |
| Narrowest pulse under the shake (buf_shake) | at least 40 % | 49.50 | 42.08 | 41.86 | 48.30 | 49.33 | 41.83 | 48.62 |
| Clock path per volt at the pin (chain_ripple) | at most 45 ps/V | 4.10 | 7.76 | 12.03 | 1.70 | 2.55 | 5.86 | 3.22 |
| Peak rail impedance (rail_ac) | at most 10 Ohm | 2.81 | 2.78 | 2.78 | 2.88 | 2.89 | 2.89 | 2.76 |

The clock path's figures come from benches that join the buffer and gate directly, without the estimated wire
loads of the analog top, and drive res from a bench sine. In the whole macro the core also moves the mean of
res with the supply, and the clock path turns that into duty modulation of clk_out. The rows `spur` and
`spur_settled` hold the whole path (-51.13 and -50.56 dBc at slow_cold in the CI of commit b6974d0).

The first run of the crossings, with the reference's extraction in the benches, failed its operating point at
slow_cold_bcs in every bench, and in `rail_ac` at slow_cold. This configuration gives every node 1 TOhm to
ground (`rshunt`), which let each operating point converge and adds about 1 pA a node. Sign-off does not use
it, because it stalled the 50 us supply ramp of `det_ramp` at slow_cold, and there the reference stays a
schematic.

The threshold row holds the detector on a bench unit of 10 uA. In the macro the threshold also follows the
reference's unit current, which is about 27 % low at slow_cold and 40 % high at fast_hot, and this is not seen
here. The model's detector deck, on the reference's own unit current, puts it at 137.7 mV at slow_cold and
207.0 mV at fast_hot (`make model` on a clean clone of commit df30b72); the fast_hot figure lies above the
window of the row, which holds the detector on its bench unit only, and the wake-up rows hold at fast_hot.

## Detector mismatch

The detector's threshold was drawn 50 times at typ from its extraction, with the seed named
detector_mismatch (`DETECTOR_MISMATCH_SEED` in the Makefile), in the same `make corners` run
(`build/corners/detector_mismatch/spec/values.csv`). The detector has not changed since commit df30b72, and
the samples read as they did then.

| Figure | Least | Greatest | Mean | Standard deviation |
|---|---|---|---|---|
| Threshold at res | 133.8 mV | 185.8 mV | 158.9 mV | 11.8 mV |
| Delay from a step to 250 mV to amp_ok | 4.26 ns | 6.48 ns | | 0.44 ns |

Every sample meets 120 to 200 mV, the least by 13.8 mV and the greatest by 14.2 mV. The gate opens 64 output
cycles after amp_ok, when the growing amplitude has risen about 1.5 times, so even the least sample opens the
gate near 0.2 V at res. A resonator with less Q that settles just above a 134 mV threshold would run the
buffer below the 0.15 V that `buf_shake` checks, and that case is not covered. CI runs 12 samples of the
same bench with signoff's own seeds.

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

The figures below come from one `make corners` run of this version in the work tree
(`build/corners/pvt/spec/values.csv`). Every figure meets its row.

| Row | Limit | typ | slow_hot | slow_cold | fast_hot | fast_hot_low | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|---|---|
| Core margin n (core_block) | at least 3.3 | 3.50 | 3.317 | 3.384 | 3.705 | 3.541 | 3.498 | 3.546 |
| Reference loop gain (ref_loop) | at most -3 dB | -8.30 | -8.74 | -8.66 | -7.69 | -8.11 | -8.62 | -7.86 |
| amp_ok threshold at res (det_threshold) | 120 to 200 mV | 148.3 | 163.5 | 137.9 | 142.3 | 154.0 | 149.9 | 144.1 |
| Narrowest pulse under the shake (buf_shake) | at least 40 % | 49.19 | 45.36 | 44.88 | 48.39 | 49.44 | 44.38 | 48.76 |
| Clock path per volt at the pin (chain_ripple) | at most 45 ps/V | 3.65 | 5.88 | 9.77 | 1.59 | 2.11 | 5.56 | 3.24 |
| Peak rail impedance (rail_ac) | at most 10 Ohm | 3.70 | 3.58 | 3.58 | 3.95 | 3.97 | 3.96 | 3.54 |

The first run of the crossings, with the reference's extraction in the benches, failed its operating point at
slow_cold_bcs in every bench, and in `rail_ac` at slow_cold. This configuration gives every node 1 TOhm to
ground (`rshunt`), which let each operating point converge and adds about 1 pA a node. Sign-off does not use
it, because it stalled the 50 us supply ramp of `det_ramp` at slow_cold, and there the reference stays a
schematic.

The threshold row holds the detector on a bench unit of 10 uA. In the macro the threshold also follows the
reference's unit current, which is about 27 % low at slow_cold and 40 % high at fast_hot, and this is not seen
here. The whole-circuit wake bench reads amp_ok at about 146 mV at res at slow_cold.

## Detector mismatch

The detector's threshold was drawn 50 times at typ from its extraction, with the seed named
detector_mismatch (`DETECTOR_MISMATCH_SEED` in the Makefile), in the same `make corners` run
(`build/corners/detector_mismatch/spec/values.csv`).

| Figure | Least | Greatest | Mean | Standard deviation |
|---|---|---|---|---|
| Threshold at res | 126.8 mV | 171.0 mV | 148.8 mV | 11.7 mV |
| Delay from a step to 250 mV to amp_ok | 4.03 ns | 5.61 ns | | 0.38 ns |

Every sample meets 120 to 200 mV, the least by 6.8 mV. The gate opens 64 output cycles after amp_ok, when
the growing amplitude has risen about 1.5 times, so even the least sample opens the gate near 0.19 V at res.
A resonator with less Q that settles just above a 127 mV threshold would run the buffer below the 0.15 V that
`buf_shake` checks, and that case is not covered. CI runs 12 samples of the same bench with signoff's own
seeds.

# Falrin

Falrin is a hard-macro reference oscillator for IHP SG13G2. A single-ended NMOS Colpitts core sustains a
flip-chip BAW resonator near 2.150 GHz, a squaring buffer turns the sine into a rail-to-rail clock, and a
SystemVerilog sequencer opens the output only after the amplitude detector has seen a healthy oscillation for
64 output cycles. The macro runs from a shared 1.08 to 1.32 V rail over -20 to 85 C.

```
                 vdd ──┬──────────────┬─────────────────────┬──────────────────────────┐
                       │              │                     │ 25 Ohm, 1 nF             │
  BAW ── res ── falrin_core      falrin_det       falrin_buf ◄── vddm ── 25 Ohm, 1 nF ── vddf
  (bench)        │   ▲               │ amp_ok        │ first stage on vddm, chain on vddf  │
                 │   │ icore         ▼               ▼ clk_int                             ▼
             falrin_ref ◄── falrin_pd ◄── pd_a    falrin_gate ── clk_out, clk_div ◄────────┘
                                          ▲              ▲ clk_en
                                          └──── falrin_seq (SystemVerilog) ──► clk_ready
```

| Block | File | Contents |
|---|---|---|
| falrin_core | `cells/falrin_core.spice` | NMOS Colpitts device, MIM feedback divider, cascoded 1.8 mA tail mirrored from its own diode |
| falrin_ref | `cells/falrin_ref.spice` | beta multiplier with start-up, bias lines nbias, ncas, pbias, vgcore, and the core's current icore |
| falrin_det | `cells/falrin_det.spice` | follower peak detector, replica threshold, five-transistor comparator, enable delay |
| falrin_buf | `cells/falrin_buf.spice` | AC-coupled current-limited first stage on vddm with its own bias, replica-biased inverters on vddf |
| falrin_gate | `cells/falrin_gate.spice` | full-rate retimer, glitch-free AND, output driver, divide-by-4 prescaler |
| falrin_pd | `cells/falrin_pd.spice` | enable drivers, bias clamps, header and two RC sections of the filtered rails |
| falrin_decap | `cells/falrin_decap.spice` | damped decoupling on vdd |
| falrin_analog | `cells/falrin_analog.spice` | analog top that joins the blocks |
| falrin_seq | `rtl/falrin_seq.sv` | wake-up sequencer, run with the transistors through d_cosim |

The core, the reference and the detector are drawn (`layout/`). The kit's KLayout PCells draw each device and
one gdstk script a block places and wires them.

| Block | Size | Picture |
|---|---|---|
| falrin_core | 82.0 x 86.7 um | `doc/layout_falrin_core.png` |
| falrin_ref | 88.9 x 92.7 um | `doc/layout_falrin_ref.png` |
| falrin_det | 112.9 x 53.3 um | `doc/layout_falrin_det.png` |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V rail, shared with digital logic |
| res | analog | resonator terminal, to the core's gate |
| res_gnd | analog | resonator return bump, joined to vss in the macro |
| pd | input | power-down, active high, asynchronous |
| clk_out | output | gated clock, 50 fF load |
| clk_ready | output | high while clk_out runs and is qualified |

## Results

The figures below come from `signoff run` inside `.ci/run` on a fresh clone of commit bb8686c, with the core
and the detector simulated from their C-only extraction (the core's fingers merged) and the other blocks,
the reference included, from their schematics. signoff labels such a mixed run "on the schematic". That run
ended SIGNOFF OPEN for `signoff/falrin.toml` and SIGNOFF PASS for the three drawn blocks, and took 1,912 s of
wall time on 8 cores. CI leaves the whole table in `build/signoff/falrin/spec/table.md`, and rows not met are
listed with their reason in `signoff/pending`.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Clock frequency, typical (wake) | 2115.8 to 2173.1 MHz | 2150.6 MHz | typ | met |
| Clock frequency, every corner (wake) | 2115.8 to 2173.1 MHz | 2149.8 to 2151.5 MHz | slow_cold, fast_hot | met, see note |
| Wake-up from 10 mV to clk_ready (wake) | 400 ns | 251.0 ns | slow_hot | met |
| Wake-up from 10 mV, 12 mismatch samples (wake) | 400 ns | 245.9 ns | typ | met |
| Duty cycle into 50 fF (wake) | 45 to 55 % | 51.5 % | slow_cold | met |
| Narrowest pulse at wake-up (wake) | 40 % | 46.4 % | slow_cold | met |
| Narrowest pulse, sequencer launch 0.17 and 0.39 ns (wake_launch) | 40 % | 46.4 % | slow_cold | met |
| Narrowest pulse at power-down (powerdown) | 40 % | 46.2 % | slow_hot | met |
| Narrowest pulse after a power-down release (wake_release) | 40 % | no value | slow_cold | not met, the gate never opens |
| Supply pushing (push) | 150 ppm/V | 88.0 ppm/V | fast_hot | met |
| Spur at 50 MHz (spur) | -40 dBc | -46.0 dBc | slow_cold | met |
| Running current (current) | 3.2 mA | 3.12 mA | typ | met |
| Power-down current (pd_current) | 2 uA | 0.57 uA | fast_hot | met |
| Reference start-up (ref_startup) | 2000 ns | 69 ns | slow_hot | met |
| Reference loop gain (ref_loop) | -3 dB | -7.7 dB | fast_hot | met |
| Buffer bias loop phase margin (buf_loop) | 45 deg | 95.1 deg | slow_cold | met |
| Core amplitude, motional branch removed (core_modes) | 5 mV | 0.006 mV | fast_hot | met |
| Core margin n (core_modes) | 3.3 | 3.32 | slow_hot | met |
| Clock path under the rail shake (buf_shake) | 40 % | 44.9 % | slow_cold | met |
| Clock path per volt of 50 MHz ripple at the pin (chain_ripple) | 45 ps/V | 9.8 ps/V | slow_cold | met |
| amp_ok threshold, 12 mismatch samples (det_threshold) | 120 to 200 mV | 131.4 mV | typ | met |
| Core amplitude slope against vdd (core_headroom) | 0.05 V/V | 0.106 V/V | fast_hot | not met |
| First stage against its own rail (first_stage) | 20 ps/V | 50.7 ps/V | slow_cold | not met |
| Chain against vddf (chain_psv) | 45 ps/V | 926 ps/V | slow_cold | not met |
| Sequencer bench and reset test (logic) | 0 | 0 | RTL | met |
| Sequencer slack and routing (flow) | 0 ns, 0 | 0.12 ns setup, 0.07 ns hold, 0 violations | slow and fast | met |
| DRC, LVS and extraction of falrin_core, falrin_ref, falrin_det | pass | pass | | met |
| Model wake-up, model agreement, phase noise | | | | not built |

The clock runs about 1.65 % above 2115.8 MHz, because a Colpitts core oscillates above the resonator's series
resonance for any finite load, and this is listed as unmet. The corners and crossings of the block benches and
the detector's 50 mismatch samples are in `doc/corners.md`.

The printed CPU time of that run adds up to about 13,800 s: push 3,766 s (4 runs), wake 3,462 s (16 runs),
spur 1,592 s (4 runs with their settling decks), core_headroom 1,386 s (2 runs), wake_launch 682 s,
and under 500 s for each other bench. The run took 32 minutes of wall time against the 30-minute aim.

## Using it

You need the PDK under `$PDK_ROOT`, ngspice 45 with d_cosim, Icarus Verilog, Yosys, the OpenROAD flow in
`$FLOW_HOME` and `signoff`, the project's sign-off tool, on your PATH. Only a `signoff run` whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make typical` | the whole oscillator at typical, waking from a 10 mV resonator amplitude, no mismatch samples |
| `make corners` | the block benches at the four corners and three crossings (`corners/crossings.toml`), and 50 mismatch samples of the detector's threshold with the seed named detector_mismatch |
| `make layout` | draws the core, reference and detector into `build/gds/`, then DRC, LVS and C-only extraction of each (`signoff/falrin_core.toml`, `falrin_ref.toml`, `falrin_det.toml`) |
| `make wake VDD=1.08 T=85` | replays one wake-up at that supply and temperature (process from `CORNER`, default typ) |
| `make test` | the measurement tests, then `signoff run` on every configuration in `signoff/` |
| `make tables` | regenerates the gm/ID tables in `tables/` |
| `make shake` | regenerates the seeded supply shake of the wake bench |

`make model` fits the Python error and noise model at the four corners (`MODEL_ARGS` takes another resonator). `make datasheet` builds `doc/datasheet.md` from the last `make signoff` and `make corners`; the committed datasheet was generated from the CI run of commit bb8686c and has not been regenerated since.

Python 3 with numpy, scipy and pytest runs the measurement code, and gdstk places the layout (`pip install -r requirements.txt`). KLayout, Magic and netgen must be on your PATH for the layout.

## Verification

Every transistor row of the specification has a plain ngspice deck in `benches/`, run by `signoff` at the
typical, slow and fast corners. The measures that the decks hand to Python (`falrin/measure.py`) are tested
in `tests/test_measure.py` on signals with a known answer. The design review and the run that guards each
finding are in `doc/design_review.rst`, and the failures met on the way are in `doc/design_notes.md`.

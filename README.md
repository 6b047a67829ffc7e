# Falrin

Falrin is a hard-macro reference oscillator for IHP SG13G2. A single-ended NMOS Colpitts core sustains a
flip-chip BAW resonator near 2.149 GHz, a squaring buffer turns the sine into a rail-to-rail clock, and a
SystemVerilog sequencer opens the output only after the amplitude detector has seen a healthy oscillation for
64 output cycles. The macro runs from a shared 1.08 to 1.32 V rail over -20 to 85 C.

```
                 vdd ──┬──────────────┬───────────────┬────────────────────────┐
                       │              │               │                        │
  BAW ── res ── falrin_core      falrin_det       falrin_buf ── vddf ── falrin_gate ── clk_out
  (bench)        │   ▲               │ amp_ok        │ first stage  │ clk_int   │  ▲     │ clk_div
                 │   │ bias          ▼               │ on vdd       ▼           │  │     ▼
             falrin_ref ◄── falrin_pd ◄── pd_a ── falrin_seq (SystemVerilog) ──┘ clk_en, clk_ready
```

| Block | File | Contents |
|---|---|---|
| falrin_core | `cells/falrin_core.spice` | NMOS Colpitts device, MIM feedback divider, cascoded 1.7 mA tail |
| falrin_ref | `cells/falrin_ref.spice` | beta multiplier with start-up, bias lines nbias, ncas, pbias, vgcore |
| falrin_det | `cells/falrin_det.spice` | follower peak detector, replica threshold, five-transistor comparator, enable delay |
| falrin_buf | `cells/falrin_buf.spice` | AC-coupled current-limited first stage with replica bias, inverters on vddf |
| falrin_gate | `cells/falrin_gate.spice` | full-rate retimer, glitch-free AND, output driver, divide-by-4 prescaler |
| falrin_pd | `cells/falrin_pd.spice` | enable drivers, bias clamps, header of the filtered rail with its decoupling |
| falrin_decap | `cells/falrin_decap.spice` | damped decoupling on vdd |
| falrin_analog | `cells/falrin_analog.spice` | analog top that joins the blocks |
| falrin_seq | `rtl/falrin_seq.sv` | wake-up sequencer, run with the transistors through d_cosim |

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

RESULTS_TABLE

## Using it

You need the PDK under `$PDK_ROOT`, ngspice 45 with d_cosim, Icarus Verilog, Yosys, the OpenROAD flow in
`$FLOW_HOME` and `signoff`, the project's sign-off tool, on your PATH. Only a `signoff run` whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make typical` | the whole oscillator at typical, waking from a 10 mV resonator amplitude |
| `make test` | the measurement tests, then `signoff run` on every configuration in `signoff/` |
| `make wake VDD=1.08 T=85` | replays one wake-up at that supply and temperature (process from `CORNER`, default typ) |
| `make tables` | regenerates the gm/ID tables in `tables/` |
| `make shake` | regenerates the seeded supply shake of the wake bench |

The targets `make corners`, `make layout`, `make model` and `make datasheet` are not built yet. They say so and
exit non-zero.

Python 3 with numpy, scipy and pytest runs the measurement code (`pip install -r requirements.txt`).

## Verification

Every transistor row of the specification has a plain ngspice deck in `benches/`, run by `signoff` at the
typical, slow and fast corners. The measures that the decks hand to Python (`falrin/measure.py`) are tested
in `tests/test_measure.py` on signals with a known answer. The design review and the run that guards each
finding are in `doc/design_review.rst`, and the failures met on the way are in `doc/design_notes.md`.

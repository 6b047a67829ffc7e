Falrin clock stop with the motional branch opened after clk_ready
.include $ROOT/cells/falrin_analog.spice
.include $ROOT/cosim/falrin_seq_cosim.inc
.param vdd=1.2
.param astart=0.4
.param topen=150n

* BAW resonator whose motional branch opens at topen
* A series resistance steps from 1 mOhm to 2 kOhm in 1 ns, which leaves the branch with a Q near 0.5,
* so the oscillation stops without a new resonance and with no spike on res.
.subckt det_resonator res res_gnd vss params: astart=0.4 cload=1.1p topen=150n
.param c0=1.5p cm=82.26f lm=68.79n rm=0.9145
.param vkick={astart*(c0 + cload + cm)/cm}
lbump1 res b1 50p
rbump1 b1 top 0.1
cbump1 res vss 30f
lbump2 res_gnd b2 50p
rbump2 b2 bot 0.1
cbump2 res_gnd vss 30f
c0 top bot {c0}
vkick top m0 pwl(0 0 5p {vkick})
cm m0 m1 {cm}
lm m1 m2 {lm}
rm m2 m3 {rm}
vopen ohms 0 pwl(0 1m {topen} 1m {topen + 1n} 2k)
bopen m3 bot i = v(m3, bot) / v(ohms)
.ends

* supply feed
vsupply feed 0 {vdd}
rfeed feed fl 0.2
lfeed fl vdd 0.5n

* power-down pin low
vpd pdsrc 0 0
rpd pdsrc pd 1k
cpd pd 0 5f

* macro, sequencer and resonator
xres res 0 0 det_resonator astart={astart} cload=1.1p topen={topen}
xana vdd 0 res pd_a clk_en clk_out clk_div amp_ok falrin_analog
xseq vdd 0 pd clk_div amp_ok clk_en clk_ready pd_a falrin_seq_cosim
cload clk_out 0 50f

.save v(res) v(clk_out) v(clk_ready) v(amp_ok) v(vdd) v(xana.vddf)
.tran 10p 230n 0 12p

.control
run

* the clock must be qualified before the stop
let t_ready = -1
meas tran t_ready when v(clk_ready)='vdd/2' rise=1
if t_ready < 0 | t_ready > 140n
  echo "ERROR: clk_ready did not rise at least 10 ns before the stop"
  quit 1
end
let t_running = -1
meas tran t_running when v(clk_out)='vdd/2' rise=3 from=$&t_ready
if t_running < 0 | t_running > 150n
  echo "ERROR: clk_out did not run between clk_ready and the stop"
  quit 1
end

* delays from the stop
let t_amp_ok = -1
let t_unready = -1
meas tran t_amp_ok when v(amp_ok)='vdd/2' fall=1 from=150n
meas tran t_unready when v(clk_ready)='vdd/2' fall=1 from=150n
if t_amp_ok < 0 | t_unready < 0
  echo "ERROR: amp_ok or clk_ready stayed high after the stop"
  quit 1
end
let amp_ok_fall_ns = (t_amp_ok - 150n) * 1e9
let stop_to_ready_ns = (t_unready - 150n) * 1e9
echo "amp_ok_fall_ns = $&amp_ok_fall_ns"
echo "stop_to_ready_ns = $&stop_to_ready_ns"

* level at which clk_out stops, over the last 30 ns
meas tran clk_out_high max v(clk_out) from=200n to=230n
meas tran vddf_end avg v(xana.vddf) from=200n to=230n
let clk_out_stop_pct = clk_out_high / vddf_end * 100
echo "clk_out_stop_pct = $&clk_out_stop_pct"
shell python3 $ROOT/falrin/cputime.py
.endc
.end

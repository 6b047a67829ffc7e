Falrin supply current in power-down
.include $ROOT/cells/falrin_analog.spice
.include $ROOT/benches/resonator.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/logic/falrin_seq.spice
.param vdd=1.2
.param astart=0

* supply feed
vsupply feed 0 {vdd}
rfeed feed fl 0.2
lfeed fl vdd 0.5n

* power-down pin high from the start
vpd pdsrc 0 {vdd}
rpd pdsrc pd 1k
cpd pd 0 5f

* macro and its synthesised sequencer
* The sequencer is its synthesised kit cells in place of the d_cosim model, so their leakage
* is in the supply current and pd_a comes from real gates. vseq only measures their share.
xres res 0 0 falrin_resonator astart={astart} cload=0.98p
xana vdd 0 res pd_a clk_en clk_out clk_div amp_ok falrin_analog
vseq vdd vdd_seq 0
xseq clk_div amp_ok pd clk_en clk_ready pd_a vdd_seq 0 falrin_seq
cload clk_out 0 50f

.save v(pd) v(pd_a) v(amp_ok) v(xana.vddf) i(vsupply) i(vseq)
.tran 1n 2u 0 1n

.control
run

* leakage once the filtered rail and bias lines have settled
* The deck starts from the power-down operating point, so a current that still moves
* between the two windows means the circuit came up in another state.
meas tran pd_min min v(pd) from=1.5u to=2u
meas tran pd_a_min min v(pd_a) from=1.5u to=2u
meas tran idd_early avg i(vsupply) from=0.5u to=1u
meas tran idd avg i(vsupply) from=1.5u to=2u
meas tran iseq avg i(vseq) from=1.5u to=2u
if pd_a_min < 0.9 * pd_min
  echo "ERROR: pd_a is not held high in power-down"
  quit 1
end
if abs(idd - idd_early) > 0.02 * abs(idd)
  echo "ERROR: the supply current is still settling"
  quit 1
end
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
let seq_idd_na = iseq * 1e9
echo "seq_idd_na = $&seq_idd_na"
shell python3 $ROOT/falrin/cputime.py
.endc
.end

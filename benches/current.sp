Falrin supply current running
.include $ROOT/cells/falrin_analog.spice
.include $ROOT/benches/resonator.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/logic/falrin_seq.spice
.param vdd=1.2
.param astart=0.4

* supply feed
vsupply feed 0 {vdd}
rfeed feed fl 0.2
lfeed fl vdd 0.5n

* power-down pin low
vpd pdsrc 0 0

* sequencer as its synthesised kit cells
* macro.inc instantiates falrin_seq_cosim, so this deck gives that name to the kit cells in place of
* the d_cosim model. Their current is then part of i(vsupply), and vseq only measures their share.
.subckt falrin_seq_cosim vdd vss pd clk_div amp_ok clk_en clk_ready pd_a clock_to_output=0
vseq vdd vdd_seq 0
xcells clk_div amp_ok pd clk_en clk_ready pd_a vdd_seq vss falrin_seq
.ends falrin_seq_cosim

.include $ROOT/benches/macro.inc

.save v(res) v(clk_ready) v(clk_out) v(vdd) i(vsupply) i(v.xseq.vseq)
.tran 10p 450n 0 12p

.control
run

* running current once the clock is delivered
* The filtered rails vddm and vddf settle through two 25 Ohm, 1 nF sections after clk_ready, so the
* current is read in two windows that must agree within 1 %.
let t_ready = -1
meas tran t_ready when v(clk_ready)='vdd/2' rise=1
if t_ready < 0 | t_ready > 250n
  echo "ERROR: clk_ready did not rise before the first window"
  quit 1
end
meas tran clk_out_pp pp v(clk_out) from=350n to=450n
meas tran idd_early avg i(vsupply) from=250n to=350n
meas tran idd avg i(vsupply) from=350n to=450n
meas tran iseq avg i(v.xseq.vseq) from=350n to=450n
let settling_pct = 100 * abs(idd - idd_early) / abs(idd)
echo "settling_pct = $&settling_pct"
if settling_pct > 1
  echo "ERROR: the supply current still moves between the two windows"
  quit 1
end
let idd_ma = -idd * 1000
let seq_idd_ua = iseq * 1e6
let t_ready_ns = t_ready * 1e9
echo "t_ready_ns = $&t_ready_ns"
echo "idd_ma = $&idd_ma"
echo "seq_idd_ua = $&seq_idd_ua"

set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata current.txt v(res)
shell python3 $ROOT/falrin/cputime.py
.endc
.end

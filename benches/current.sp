Falrin supply current running
.include $ROOT/cells/falrin_analog.spice
.include $ROOT/benches/resonator.inc
.include $ROOT/cosim/falrin_seq_cosim.inc
.param vdd=1.2
.param astart=0.4

* supply feed
vsupply feed 0 {vdd}
rfeed feed fl 0.2
lfeed fl vdd 0.5n

* power-down pin low
vpd pdsrc 0 0

.include $ROOT/benches/macro.inc

.save v(res) v(clk_ready) v(clk_out) v(vdd) i(vsupply)
.tran 10p 200n 0 12p

.control
run

* running current once the clock is delivered
meas tran t_ready when v(clk_ready)='vdd/2' rise=1
meas tran clk_out_pp pp v(clk_out) from=150n to=200n
meas tran idd avg i(vsupply) from=150n to=200n
let idd_ma = -idd * 1000
let t_ready_ns = t_ready * 1e9
echo "t_ready_ns = $&t_ready_ns"
echo "idd_ma = $&idd_ma"

set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata current.txt v(res)
shell python3 $ROOT/falrin/cputime.py
.endc
.end

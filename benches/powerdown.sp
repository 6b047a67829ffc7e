Falrin power-down while running
.include $ROOT/cells/falrin_analog.spice
.include $ROOT/benches/resonator.inc
.include $ROOT/cosim/falrin_seq_cosim.inc
.param vdd=1.2
.param astart=0.4
.param tpd=150n

* supply feed
vsupply feed 0 {vdd}
rfeed feed fl 0.2
lfeed fl vdd 0.5n

* power-down pin rises once the clock runs
vpd pdsrc 0 pwl(0 0 {tpd} 0 {tpd + 100p} {vdd})

.include $ROOT/benches/macro.inc

.save v(res) v(clk_out) v(clk_ready) v(pd_a) v(xana.vddf) v(vdd)
.tran 10p 250n 0 12p

.control
run

* ordered closing
meas tran t_ready when v(clk_ready)='vdd/2' rise=1
meas tran t_unready when v(clk_ready)='vdd/2' fall=1
meas tran t_pd_a when v(pd_a)='vdd/2' rise=1
let t_pd_a_ns = (t_pd_a - 150e-9) * 1e9
echo "pd_a_delay_ns = $&t_pd_a_ns"

set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata powerdown.txt v(res) v(clk_out) v(xana.vddf) v(clk_ready)
shell python3 $ROOT/falrin/cputime.py
.endc
.end

Falrin spur for 20 mV at 50 MHz on vdd
.include $ROOT/cells/falrin_analog.spice
.include $ROOT/benches/resonator.inc
.include $ROOT/cosim/falrin_seq_cosim.inc
.param vdd=1.2
.param astart=0.4
.param ripple=0

* supply feed with the ripple starting after the clock is delivered
vsupply feed 0 {vdd}
vripple rip feed sin(0 {ripple} 50meg 100n)
rfeed rip fl 0.2
lfeed fl vdd 0.5n

* power-down pin low
vpd pdsrc 0 0

.include $ROOT/benches/macro.inc

.save v(res) v(clk_out) v(xana.vddf) v(clk_ready) v(vdd)
.tran 10p 250n 0 12p

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* find the steady amplitude at this corner
tran 10p 250n 0 12p
meas tran settled_pp pp v(res) from=240n to=250n
let settled = settled_pp / 2
let settled_mv = settled * 1000
echo "settled_mv = $&settled_mv"

* restart there with the ripple on
alterparam astart = $&settled
alterparam ripple = 20m
reset
tran 10p 500n 0 12p
meas tran t_ready when v(clk_ready)='vdd/2' rise=1
meas tran vdd_pin_pp pp v(vdd) from=300n to=500n
let vdd_pin_pp_mv = vdd_pin_pp * 1000
echo "vdd_pin_pp_mv = $&vdd_pin_pp_mv"
wrdata spur.txt v(res) v(clk_out) v(xana.vddf) v(clk_ready)
shell python3 $ROOT/falrin/cputime.py
.endc
.end

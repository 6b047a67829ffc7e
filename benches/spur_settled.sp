Falrin spur once the core has settled
.include $ROOT/cells/falrin_analog.spice
.include $ROOT/benches/resonator.inc
.include $ROOT/cosim/falrin_seq_cosim.inc
.param astart=0.38

* supply feed with the ripple from the start
vsupply feed 0 {vdd}
vripple rip feed sin(0 20m 50meg 0)
rfeed rip fl 0.2
lfeed fl vdd 0.5n

* power-down pin low
vpd pdsrc 0 0

.include $ROOT/benches/macro.inc

* Start above the running amplitude with the boost off, as amp_ok holds it once risen. The core then
* settles with 2 Lm / Rm = 150 ns, and its gate bias through the 50 kOhm resistor, so the measuring
* window starts 800 ns after the kick.
.ic v(amp_ok)={vdd}

.save v(res) v(clk_out) v(xana.vddf) v(clk_ready) v(vdd)
.tran 10p 1000n 0 12p
.meas tran kick_mv param='astart*1000'

.control
run

* qualified clock and the ripple at the pin over the measuring window
meas tran t_ready when v(clk_ready)='vdd/2' rise=1
meas tran vdd_pin_pp pp v(vdd) from=800n to=1000n
let vdd_pin_pp_mv = vdd_pin_pp * 1000
echo "vdd_pin_pp_mv = $&vdd_pin_pp_mv"

set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata spur_settled.txt v(res) v(clk_out) v(xana.vddf) v(clk_ready)
shell python3 $ROOT/falrin/cputime.py
.endc
.end

Falrin spur for 20 mV at 50 MHz on vdd
* Run by falrin.spur_bench, which first finds the core's steady amplitude and source level at this
* corner and adds .param astart and src_start, so the whole circuit starts settled.
.include $ROOT/cells/falrin_analog.spice
.include $ROOT/benches/resonator.inc
.include $ROOT/cosim/falrin_seq_cosim.inc

* supply feed with the ripple
vsupply feed 0 {vdd}
vripple rip feed sin(0 20m 50meg 100n)
rfeed rip fl 0.2
lfeed fl vdd 0.5n

* power-down pin low
vpd pdsrc 0 0

.include $ROOT/benches/macro.inc

* core's source at its running level, from the settling decks
* Started from rest, the source would rise within a few cycles, lift the gate through C1, and the
* gate would settle back through its 50 kOhm bias resistor over about a microsecond. amp_ok starts
* high, so the tail starts at its running current rather than with the start-up boost.
.ic v(xana.xcore.src)={src_start} v(amp_ok)={vdd}

.save v(res) v(clk_out) v(xana.vddf) v(clk_ready) v(vdd)
.tran 10p 400n 0 12p
.meas tran settled_mv param='astart*1000'

.control
run

* qualified clock and the ripple at the pin over the measuring window
meas tran t_ready when v(clk_ready)='vdd/2' rise=1
meas tran vdd_pin_pp pp v(vdd) from=200n to=400n
let vdd_pin_pp_mv = vdd_pin_pp * 1000
echo "vdd_pin_pp_mv = $&vdd_pin_pp_mv"

set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata spur.txt v(res) v(clk_out) v(xana.vddf) v(clk_ready)
shell python3 $ROOT/falrin/cputime.py
.endc
.end

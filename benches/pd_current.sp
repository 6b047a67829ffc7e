Falrin supply current in power-down
.include $ROOT/cells/falrin_analog.spice
.include $ROOT/benches/resonator.inc
.include $ROOT/cosim/falrin_seq_cosim.inc
.param vdd=1.2
.param astart=0

* supply feed
vsupply feed 0 {vdd}
rfeed feed fl 0.2
lfeed fl vdd 0.5n

* power-down pin high from the start
vpd pdsrc 0 {vdd}

.include $ROOT/benches/macro.inc

.save v(pd_a) v(amp_ok) v(xana.vddf) i(vsupply)
.tran 1n 2u 0 1n

.control
run

* leakage once the filtered rail and bias lines have settled
meas tran pd_a_min min v(pd_a) from=1.5u to=2u
meas tran idd avg i(vsupply) from=1.5u to=2u
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
let pd_a_low_v = pd_a_min
echo "pd_a_low_v = $&pd_a_low_v"
shell python3 $ROOT/falrin/cputime.py
.endc
.end

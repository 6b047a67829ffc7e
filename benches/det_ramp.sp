Falrin detector on a slow supply ramp with power-down low
.include $ROOT/cells/falrin_analog.spice
.param vdd=1.2
.param tramp=50u

* ramp the supply from 0 V with pd_a low and the gate closed
vsupply feed 0 pwl(0 0 {tramp} {vdd})
rfeed feed vdd 0.2
vpd pd_drive 0 0
rpd pd_drive pd_a 100
ven en_drive 0 0
ren en_drive clk_en 100

* analog top with the resonator's static arm on res, the sequencer's input on amp_ok
xana vdd 0 res pd_a clk_en clk_out clk_div amp_ok falrin_analog
cres res 0 1.5p
camp amp_ok 0 25f
cout clk_out 0 50f

* A 5 ns step cap: with 20 ns, the run stopped at slow_cold (timestep too small at 38.9 us) as the
* buffer's static output flipped on the ramp; see the design notes.
.tran 5n 55u 0 5n

.control
save v(vdd) v(amp_ok) v(xana.nbias)
run

* last exit of nbias from a 4 mV band, about 5 % of the unit current
meas tran nbias_final avg v(xana.nbias) from=54u to=55u
if nbias_final < 0.2
  echo "ERROR: the reference did not start on the ramp"
  quit 1
end
let error = abs(v(xana.nbias) - nbias_final)
let t_settle = -1
meas tran t_settle when error=4m cross=last
if t_settle < 0
  echo "ERROR: no settling event of nbias"
  quit 1
end
let t_settle_us = t_settle * 1e6
meas tran vdd_settle find v(vdd) at=$&t_settle
echo "t_settle_us = $&t_settle_us"
echo "vdd_settle_v = $&vdd_settle"

* amp_ok before the unit current settles
meas tran amp_ok_peak max v(amp_ok) from=0 to=$&t_settle
let amp_ok_max_mv = amp_ok_peak * 1e3
echo "amp_ok_max_mv = $&amp_ok_max_mv"
shell python3 $ROOT/falrin/cputime.py
.endc
.end

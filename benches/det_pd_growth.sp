Falrin power-down raised during the growth from 10 mV
.include $ROOT/cells/falrin_analog.spice
.include $ROOT/benches/resonator.inc
.include $ROOT/cosim/falrin_seq_cosim.inc
.param vdd=1.2
.param astart=10m
.param tpd=100n

* supply feed
vsupply feed 0 {vdd}
rfeed feed fl 0.2
lfeed fl vdd 0.5n

* power-down pin rises while amp_ok is still low
vpd pdsrc 0 pwl(0 0 {tpd} 0 {tpd + 100p} {vdd})

.include $ROOT/benches/macro.inc

.save v(res) v(amp_ok) v(pd_a) v(pdsrc) v(clk_div) v(vdd)
.tran 10p 250n 0 12p

.control
run

* amp_ok must still be low when pd rises
meas tran amp_ok_before max v(amp_ok) from=0 to=100n
if amp_ok_before > 'vdd/2'
  echo "ERROR: amp_ok rose before pd, so the case is not tested"
  quit 1
end

* pd_a must rise once and stay high
let t_pd_a = -1
meas tran t_pd_a when v(pd_a)='vdd/2' rise=1 from=100n
if t_pd_a < 0
  echo "ERROR: pd_a did not rise after pd"
  quit 1
end
let pd_a_falls = 0
let t_fall = -1
meas tran t_fall when v(pd_a)='vdd/2' fall=1 from=$&t_pd_a
while t_fall > 0
  let pd_a_falls = pd_a_falls + 1
  let number = pd_a_falls + 1
  let t_fall = -1
  meas tran t_fall when v(pd_a)='vdd/2' fall=$&number from=$&t_pd_a
end
echo "pd_a_falls = $&pd_a_falls"

* amp_ok after pd rises
meas tran amp_ok_peak max v(amp_ok) from=100n to=250n
let amp_ok_max_mv = amp_ok_peak * 1e3
echo "amp_ok_max_mv = $&amp_ok_max_mv"
shell python3 $ROOT/falrin/cputime.py
.endc
.end

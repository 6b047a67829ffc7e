Falrin detector threshold and delays
.param vdd=1.2
.param iunit=10u
.param fclock=2.148g
.param astep=0.25

* supply and enable
vsupply vdd 0 {vdd}
ren vdd en 1k
cen en 0 5f

* unit current into bench diodes, as the reference hands it over
inbias vdd nbias {iunit}
xnbias nbias nbias 0 0 sg13_lv_nmos w=4u l=1u ad={4u*0.29u} as={4u*0.29u} pd={4u+0.58u} ps={4u+0.58u}
ipbias pbias 0 {iunit}
xpbias pbias pbias vdd vdd sg13_lv_pmos w=8u l=1u ad={8u*0.29u} as={8u*0.29u} pd={8u+0.58u} ps={8u+0.58u}

* drive res through 10 Ohm into the core's 1.1 pF, at the core's gate bias
* The envelope steps to astep at 100 ns, drops to zero at 200 ns and then ramps
* from 80 to 280 mV over 500 ns, slowly against the detector's own delay.
venv env 0 pwl(0 0 100n 0 100.5n {astep} 200n {astep} 200.5n 0 300n 0 300.5n 0.08 800n 0.28)
bdrive src 0 v = {vdd - 0.25} + v(env) * sin(6.283185307 * {fclock} * time)
rsource src res 10
cres res 0 1.1p

* detector with the sequencer's and the gate's inputs on amp_ok
xdet vdd 0 res nbias pbias en amp_ok falrin_det
camp amp_ok 0 25f

.tran 10p 800n 0 12p

.control
save v(res) v(amp_ok) v(env) v(vdd) v(xdet.pk) v(xdet.rf)
run

* rise after the step, fall after the loss
let t_rise = -1
let t_fall = -1
* A threshold above the step is a figure of the ramp below, which then fails its row, so no rise on the
* step leaves only the delays unread.
meas tran t_rise when v(amp_ok)='vdd/2' rise=1 from=100n
meas tran t_fall when v(amp_ok)='vdd/2' fall=1 from=200n
if t_rise < 100n | t_rise > 200n
  echo "note: amp_ok did not rise on the step, so the threshold lies above it and no delay is read"
else
  if t_fall < 200n | t_fall > 300n
    echo "ERROR: amp_ok did not fall after the loss"
    quit 1
  end
  let delay_ns = (t_rise - 100.5n) * 1e9
  let loss_ns = (t_fall - 200.5n) * 1e9
  echo "delay_ns = $&delay_ns"
  echo "loss_ns = $&loss_ns"
end

* threshold from the ramp, as the amplitude at res just before the rise
meas tran amp_low max v(amp_ok) from=300n to=305n
if amp_low > 'vdd/2'
  echo "ERROR: amp_ok was still high when the ramp started"
  quit 1
end
let t_on = -1
meas tran t_on when v(amp_ok)='vdd/2' rise=1 from=305n
if t_on < 305n
  echo "ERROR: amp_ok did not rise on the ramp"
  quit 1
end
let t_back = t_on - 2n
meas tran res_max max v(res) from=$&t_back to=$&t_on
meas tran res_min min v(res) from=$&t_back to=$&t_on
let threshold_mv = (res_max - res_min) / 2 * 1e3
echo "threshold_mv = $&threshold_mv"

* amp_ok must not chatter as the amplitude passes the threshold
let t_drop = -1
meas tran t_drop when v(amp_ok)='vdd/2' fall=1 from=$&t_on
if t_drop > 0
  let t_drop_ns = t_drop * 1e9
  echo "ERROR: amp_ok fell again at $&t_drop_ns ns on the rising ramp"
  quit 1
end
shell python3 $ROOT/falrin/cputime.py
.endc
.end

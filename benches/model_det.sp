Falrin model, detector threshold and rise on the model's envelope
* Run by falrin.model_bench, which adds .param iunit, the unit current that model_bias.sp reads at
* the corner, .param tgrow and tstop, and the source venvgrow, the model's own envelope from 10 mV.
* The reference itself tripled the CPU time of this deck, so bench diodes hand over its current.
* A slow ramp from 20 to 300 mV gives the threshold. A second run from the operating point drives
* the envelope and stops when amp_ok rises. Each run starts from rest, because a starved detector
* held amp_ok high for tens of nanoseconds after a ramp.
.csparam tgrow={tgrow}
.csparam tstop={tstop}
.csparam half_vdd={vdd / 2}

* supply and enable
vsupply vdd 0 {vdd}
ren vdd en 1k
cen en 0 5f

* unit current into bench diodes
inbias vdd nbias {iunit}
xnbias nbias nbias 0 0 sg13_lv_nmos w=4u l=1u ad={4u*0.29u} as={4u*0.29u} pd={4u+0.58u} ps={4u+0.58u} $ the reference's nbias diode
ipbias pbias 0 {iunit}
xpbias pbias pbias vdd vdd sg13_lv_pmos w=8u l=1u ad={8u*0.29u} as={8u*0.29u} pd={8u+0.58u} ps={8u+0.58u} $ the reference's pbias diode

* drive res through 10 Ohm into the core's 1.1 pF, at the core's gate bias
* vrampon and vgrowon pick the run, and alter switches them between the two.
vrampon rampon 0 1
vgrowon growon 0 0
venvramp envramp 0 pwl(0 0 20n 0 20.5n 0.02 320n 0.3)
bdrive src 0 v = {vdd - 0.25} + (v(rampon) * v(envramp) + v(growon) * v(envgrow)) * sin(6.283185307 * {fclock} * time)
rsource src res 10
cres res 0 1.1p

* detector with the sequencer's and the gate's inputs on amp_ok
xdet vdd 0 res nbias pbias en amp_ok falrin_det
camp amp_ok 0 25f

.control
save v(res) v(amp_ok)

* threshold from the ramp, as the amplitude at res just before the rise
tran 10p 330n 0 12p
let t_on = -1
meas tran t_on when v(amp_ok)=$&half_vdd rise=1 from=25n
if t_on < 25n | t_on > 320n
  echo "ERROR: amp_ok did not rise on the ramp"
  quit 1
end
let t_back = t_on - 2n
meas tran res_max max v(res) from=$&t_back to=$&t_on
meas tran res_min min v(res) from=$&t_back to=$&t_on
let threshold_mv = (res_max - res_min) / 2 * 1e3
echo "threshold_mv = $&threshold_mv"

* growth on the model's envelope, stopped once amp_ok rises
alter vrampon dc = 0
alter vgrowon dc = 1
stop when v(amp_ok) > $&half_vdd
tran 10p $&tstop 0 12p
let t_end = time[length(time) - 1]
if t_end < tgrow
  echo "ERROR: amp_ok was high before the growth started"
  quit 1
end
* A when-measure that finds no edge prints an error, so it runs only after a rise.
meas tran amp_top max v(amp_ok) from=$&tgrow
if amp_top > half_vdd
  meas tran t_grow when v(amp_ok)=$&half_vdd rise=1 from=$&tgrow
  let t_grow_ns = t_grow * 1e9
  echo "t_grow_ns = $&t_grow_ns"
  echo "amp_ok_rose = 1"
else
  echo "amp_ok_rose = 0"
end
shell python3 $ROOT/falrin/cputime.py
.endc
.end

Falrin model, reference and core bias after power-down release
* The motional branch is taken as Cm alone, because the bias settles far below the resonance, so
* the run can take nanosecond steps.

* supply, with the core's share sensed
vsupply vdd 0 {vdd}
vcore vddc vdd_core 0

* release power-down at t = 0
* The gate takes no bias line and is left out, because with it this run stopped in 'timestep too small'
* at 466 ns under the ref_resistor_rhigh fault.
vpd pd_drive 0 pwl(0 {vdd} 100p 0)
rpd pd_drive pd_a 100
xpd vdd 0 pd_a en enb vddm vddf nbias ncas pbias vgcore falrin_pd
xref vdd 0 en enb nbias ncas pbias vgcore icore amp_ok falrin_ref
xcore vdd_core 0 res icore ncas vgcore falrin_core
xdet vdd 0 res nbias pbias en amp_ok falrin_det
xbuf 0 vddm vddf res nbias clk_int falrin_buf
xdecap vdd 0 vddc falrin_decap

* resonator below its resonance, with bumps
lbump1 res b1 50p
rbump1 b1 top 0.1
cbump1 res 0 30f
c0 top bot 1.5p
cm top bot 82.26f
rbump2 bot 0 0.1

* cascoded unit sink that reads the reference
vunit vdd unit 0
xmonc unit ncas umid 0 sg13_lv_nmos w=2u l=0.13u ad={2u*0.29u} as={2u*0.29u} pd={2u+0.58u} ps={2u+0.58u} $ unit cascode, as in the blocks
xmons umid nbias 0 0 sg13_lv_nmos w=4u l=1u ad={4u*0.29u} as={4u*0.29u} pd={4u+0.58u} ps={4u+0.58u} $ unit sink, as in the blocks

.tran 1n 3u 0 5n

.control
save i(vunit) i(vcore) v(res) v(xdet.rdyb) v(vdd)
run

* settled values over the last 500 ns
meas tran unit_final avg i(vunit) from=2.5u to=3u
meas tran core_final avg i(vcore) from=2.5u to=3u
meas tran res_final avg v(res) from=2.5u to=3u
if unit_final < 1u
  echo "ERROR: the reference did not start after power-down release"
  quit 1
end
if core_final < 100u
  echo "ERROR: the core carries no bias current after power-down release"
  quit 1
end

* last exits from the settling bands
let unit_error = abs(i(vunit) - unit_final) / unit_final
let core_error = abs(i(vcore) - core_final) / core_final
let res_error = abs(v(res) - res_final)
let t_unit = -1
let t_core = -1
let t_res = 0
meas tran t_unit when unit_error=0.05 cross=last
meas tran t_core when core_error=0.02 cross=last
meas tran t_res when res_error=0.01 cross=last
if t_unit < 0 | t_core < 0
  echo "ERROR: no settling event for the unit or the core current"
  quit 1
end

* detector enable delay, the delay inverter's output falling
* A delay that outlasts the run is printed as the run's length, which the model takes as its least value.
let t_enable = 3u
let enable_expired = 0
meas tran rdyb_min min v(xdet.rdyb)
if rdyb_min < 'vdd/2'
  meas tran t_enable when v(xdet.rdyb)='vdd/2' fall=1
  let enable_expired = 1
end
let t_unit_ns = t_unit * 1e9
let t_core_ns = t_core * 1e9
let t_res_ns = t_res * 1e9
let t_enable_ns = t_enable * 1e9
let unit_ua = unit_final * 1e6
let core_ma = core_final * 1e3
echo "unit_current_ua = $&unit_ua"
echo "core_current_ma = $&core_ma"
echo "t_unit_ns = $&t_unit_ns"
echo "t_core_ns = $&t_core_ns"
echo "t_res_ns = $&t_res_ns"
echo "t_enable_ns = $&t_enable_ns"
echo "enable_expired = $&enable_expired"
shell python3 $ROOT/falrin/cputime.py
.endc
.end

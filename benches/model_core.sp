Falrin model, core load and noise at res
* Run by falrin.model_bench. The resonator is left out, so the model can put any resonator and
* bumps around the load that this deck measures at res.

* supply, with the core's share sensed
vsupply vdd 0 {vdd}
vcore vddc vdd_core 0

* macro with the gate closed and amp_ok held low
vpd pd_a 0 0
vready amp_ok_low 0 0
vclken clk_en 0 0
xpd vdd 0 pd_a en enb vddm vddf nbias ncas pbias vgcore falrin_pd
xref vdd 0 en enb nbias ncas pbias vgcore icore amp_ok falrin_ref
xcore vdd_core 0 res icore ncas vgcore falrin_core
xdet vdd 0 res nbias pbias en amp_ok falrin_det
xbuf 0 vddm vddf res nbias clk_int falrin_buf
xgate vddf 0 clk_int clk_en amp_ok_low clk_out clk_div falrin_gate
xdecap vdd 0 vddc falrin_decap
cload clk_out 0 50f

* test current into res
iprobe 0 res dc 0 ac 1

* amp_ok is low at rest, so the start-up boost is on until the deck lifts amp_ok through 1 Ohm
.param boost_off=0
rforce amp_ok force {boost_off ? 1 : 1e12}
eforce force 0 vdd 0 1

* M1 alone at the core's current, for the flicker corner of its drain current noise
* The gate is held through 1 GOhm and 1 nF from a replica diode, so neither's noise reaches it.
iflicker vdd gflicker_d 1.7m
xmflicker_d gflicker_d gflicker_d 0 0 sg13_lv_nmos w=480u l=0.13u ng=96 ad={480u*0.19u} as={480u*0.21u} pd={480u+96*0.38u} ps={480u+96*0.38u} $ replica diode of M1
rflicker_g gflicker_d gflicker 1g
cflicker_g gflicker 0 1n
rflicker_d vdd dflicker 50
xmflicker dflicker gflicker 0 0 sg13_lv_nmos w=480u l=0.13u ng=96 ad={480u*0.19u} as={480u*0.21u} pd={480u+96*0.38u} ps={480u+96*0.38u} $ M1's size, its noise read across 50 Ohm

* The kit notes say KLU breaks .noise, so the whole deck runs on the sparse solver.
.options sparse

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* load impedance at res at the corner's supply while the core starts, boost on
op
let core_ma = i(vcore) * 1e3
let supply = v(vdd)
set corner_supply = $&supply
echo "core_ma = $&core_ma"
ac lin 501 1.9g 2.4g
let z_re = real(v(res))
let z_im = imag(v(res))
wrdata model_ac_corner z_re z_im

* running state from here on, boost off
alterparam boost_off = 1
reset
op
let core_running_ma = i(vcore) * 1e3
echo "core_running_ma = $&core_running_ma"

* open-circuit noise at res near the carrier
noise v(res) iprobe lin 101 1.9g 2.4g
setplot previous
let noise_v = onoise_spectrum
wrdata model_noise_rf noise_v

* M1's drain noise at low frequency, for the flicker corner
noise v(dflicker) iprobe dec 10 1k 100meg
setplot previous
let noise_v = onoise_spectrum
wrdata model_noise_lf noise_v

* running load at the corner's supply, then at 1.08, 1.2 and 1.32 V
ac lin 501 1.9g 2.4g
let z_re = real(v(res))
let z_im = imag(v(res))
wrdata model_ac_running z_re z_im
alter vsupply dc = 1.08
ac lin 501 1.9g 2.4g
let z_re = real(v(res))
let z_im = imag(v(res))
wrdata model_ac_1p08 z_re z_im
alter vsupply dc = 1.2
ac lin 501 1.9g 2.4g
let z_re = real(v(res))
let z_im = imag(v(res))
wrdata model_ac_1p20 z_re z_im
alter vsupply dc = 1.32
ac lin 501 1.9g 2.4g
let z_re = real(v(res))
let z_im = imag(v(res))
wrdata model_ac_1p32 z_re z_im
echo "corner_supply_v = $corner_supply"
shell python3 $ROOT/falrin/cputime.py
.endc
.end

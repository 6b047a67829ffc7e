Falrin model, core load at res against the drive amplitude
* Run by falrin.model_bench, which adds .param supply and .param fdrive, the core's small-signal
* oscillation frequency at that supply. The envelope steps through nine amplitudes, 6 ns each, and
* the model takes the fundamental of the drive current over the last 3 ns of every step.

* supply
vsupply vdd 0 {supply}

* macro with the gate closed and amp_ok held low
vpd pd_a 0 0
vready amp_ok_low 0 0
vclken clk_en 0 0
xpd vdd 0 pd_a en enb vddm vddf nbias ncas pbias vgcore falrin_pd
* The start-up boost is held off, as amp_ok holds it once it has risen, so each trial starts
* from the running tail current.
xref vdd 0 en enb nbias ncas pbias vgcore icore vdd falrin_ref
xcore vddc 0 res icore ncas vgcore falrin_core
xdet vdd 0 res nbias pbias en amp_ok falrin_det
xbuf 0 vddm vddf res nbias clk_int falrin_buf
xgate vddf 0 clk_int clk_en amp_ok_low clk_out clk_div falrin_gate
xdecap vdd 0 vddc falrin_decap
cload clk_out 0 50f

* sine drive through 100 pF, which keeps the gate bias at its operating point for microseconds
venv env 0 pwl(0 0.01 6n 0.01 7n 0.05 12n 0.05 13n 0.1 18n 0.1 19n 0.17 24n 0.17 25n 0.25 30n 0.25
+ 31n 0.35 36n 0.35 37n 0.48 42n 0.48 43n 0.62 48n 0.62 49n 0.8 54n 0.8)
bdrive drive 0 v = v(env) * sin(6.283185307 * {fdrive} * time)
vsense drive sense 0
cdrive sense res 100p

.save v(res) i(vsense) v(env)
.tran 5p 54n 0 5p

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata model_drive v(res) i(vsense)
shell python3 $ROOT/falrin/cputime.py
.endc
.end

Falrin core margin with its bias and loads
.include $ROOT/cells/falrin_pd.spice
.include $ROOT/cells/falrin_ref.spice
.include $ROOT/cells/falrin_det.spice
.include $ROOT/cells/falrin_buf.spice
.include $ROOT/cells/falrin_gate.spice
.include $ROOT/cells/falrin_decap.spice
.include $ROOT/benches/resonator.inc

* running blocks, the core's drain fed through a meter
vsupply vdd 0 {vdd}
vpd pd_a 0 0
ven clk_en 0 0
vmeter vddc vdd_core 0
xpd vdd 0 pd_a en enb vddm vddf nbias ncas pbias vgcore falrin_pd
xref vdd 0 en enb nbias ncas pbias vgcore icore amp_ok falrin_ref
xcore vdd_core 0 res icore ncas vgcore falrin_core
xdet vdd 0 res nbias pbias en amp_ok falrin_det
xbuf 0 vddm vddf res nbias clk_int falrin_buf
xgate vddf 0 clk_int clk_en amp_ok clk_out clk_div falrin_gate
xdecap vdd 0 vddc falrin_decap
cload clk_out 0 50f

* resonator with its motional branch replaced by a test current
xres res 0 0 top bot falrin_resonator_static kick=0
iprobe bot top dc 0 ac 1

.control
op
let core_ma = i(vmeter) * 1000
echo "core_ma = $&core_ma"

* margin at the motional resonance, Lm 68.79 nH, Cm 82.26 fF, Rm 0.9145 Ohm
ac lin 2001 1.9g 2.4g
let z = v(top) - v(bot)
let freq = real(frequency)
let xsum = imag(z) + 2 * pi * freq * 68.79e-9 - 1 / (2 * pi * freq * 82.26e-15)
let zre = real(z)
meas ac f_osc when xsum=0
meas ac re_osc find zre at=f_osc
let f_osc_mhz = f_osc / 1e6
let margin_n = -re_osc / 0.9145
echo "f_osc_mhz = $&f_osc_mhz"
echo "margin_n = $&margin_n"
shell python3 $ROOT/falrin/cputime.py
.endc
.end

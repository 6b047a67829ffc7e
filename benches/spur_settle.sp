Falrin core growth rate at a trial amplitude
* Run by falrin.spur_bench, which adds .param astart and src_start and searches for the amplitude at
* which the envelope neither grows nor decays. The macro holds the gate closed, as before clk_ready.
.include $ROOT/benches/resonator.inc

* supply feed, no ripple
vsupply feed 0 {vdd}
rfeed feed fl 0.2
lfeed fl vdd 0.5n

* core, reference, detector and buffer, with the gate as the buffer's load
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
xres res 0 0 falrin_resonator astart={astart} cload=0.98p

* core's source at the running level src_start through the operating point, or at rest if it is negative
.csparam src_given={src_start}
.ic v(xcore.src)={src_start}

.save v(res) v(xcore.gate) v(xcore.src)
.tran 10p 80n 0 12p

.control
* gate and source at rest
op
let gate_rest = v(xcore.gate)
let src_rest = v(xcore.src)
echo "gate_rest = $&gate_rest"
echo "src_rest = $&src_rest"
if src_given < 0
  alterparam src_start = $&src_rest
  reset
end
run

* envelope growth from the RMS swing of two 20 ns windows
meas tran rms_early rms v(res) from=30n to=50n
meas tran avg_early avg v(res) from=30n to=50n
meas tran rms_late rms v(res) from=60n to=80n
meas tran avg_late avg v(res) from=60n to=80n
let early = sqrt(2 * (rms_early * rms_early - avg_early * avg_early))
let late = sqrt(2 * (rms_late * rms_late - avg_late * avg_late))
let growth_per_s = ln(late / early) / 30e-9
echo "growth_per_s = $&growth_per_s"
meas tran gate_late avg v(xcore.gate) from=60n to=80n
meas tran src_late avg v(xcore.src) from=60n to=80n
let vgs_mean = gate_late - src_late
echo "vgs_mean = $&vgs_mean"
.endc
.end

Falrin clock path under the rail shake
* The resonator node is a sine behind 50 Ohm and 2.7 pF, the core's own impedance at the clock, and
* the source is raised by |1 + jwRC| so that res carries the stated amplitude. The rail is shaken as
* in the wake bench. clk_out is checked over the last 215 cycles, once the filtered rails have
* settled, at the amp_ok amplitude and at 0.22 V.
.include $ROOT/benches/data/wake_shake.inc
.param amp=0.15 f0=2.148e9 rsrc=50 cres=2.7p
.param ampsrc={amp*sqrt(1+(6.2832*f0*rsrc*cres)**2)}

* shaken supply feed
vsupply feed 0 {vdd}
xshake shaken feed falrin_shake_wake_shake
rfeed shaken fl 0.2
lfeed fl vdd 0.5n

* reference with the core's diode, power-down switches and the detector's load, running
vpd pddrv 0 0
rpd pddrv pd_a 1k
xpd vdd 0 pd_a en enb vddm vddf nbias ncas pbias vgcore falrin_pd
xref vdd 0 en enb nbias ncas pbias vgcore icore amp_ok_det falrin_ref
xdet vdd 0 res nbias pbias en amp_ok_det falrin_det
xdecap vdd 0 vddc falrin_decap
xcorediode icore icore 0 0 sg13_lv_nmos w=20u l=1u ng=2 ad={20u*0.19u} as={20u*0.21u} pd={20u+2*0.38u} ps={20u+2*0.38u}

* resonator node, near the core's gate bias
vres src 0 sin(0.9 {ampsrc} {f0})
rsrc src res {rsrc}
cres res 0 {cres}

* clock path with the gate open from 5 ns
xbuf 0 vddm vddf res nbias clk_int falrin_buf
vok okdrv 0 pwl(0 0 5n 0 5.1n {vdd})
rok okdrv amp_ok 1k
ren okdrv clk_en 1k
xgate vddf 0 clk_int clk_en amp_ok clk_out clk_div falrin_gate
cload clk_out 0 50f
cdiv clk_div 0 3f

.save v(clk_out) v(vddf) v(res) v(vdd)
.tran 10p 150n 0 12p

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
foreach a 0.15 0.22
  echo "running amplitude $a V"
  alterparam amp = $a
  reset
  tran 10p 150n 0 12p
  meas tran vdd_pin_min min v(vdd) from=50n to=150n
  meas tran vdd_pin_max max v(vdd) from=50n to=150n
  wrdata buf_shake_$a v(clk_out) v(vddf) v(res)
end
shell python3 $ROOT/falrin/cputime.py
.endc
.end

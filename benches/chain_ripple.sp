Falrin clock path, 50 MHz supply ripple through the filtered rails
* The resonator node is a clean sine behind the core's impedance, so every movement of the clk_out
* edges comes from the first stage on vddm and the chain on vddf, each behind the macro's own
* filter sections. The filtered rails settle for 100 ns before the 100 ns measuring window.
.param amp=0.3 f0=2.148e9 rsrc=50 cres=2.7p
.param ampsrc={amp*sqrt(1+(6.2832*f0*rsrc*cres)**2)}

* supply feed with 20 mV at 50 MHz
vsupply feed 0 {vdd}
vripple rip feed sin(0 20m 50meg)
rfeed rip fl 0.2
lfeed fl vdd 0.5n

* reference with the core's diode, power-down switches and the detector's load, running
vpd pddrv 0 0
rpd pddrv pd_a 1k
xpd vdd 0 pd_a en enb vddm vddf nbias ncas pbias vgcore falrin_pd
xref vdd 0 en enb nbias ncas pbias vgcore icore amp_ok_det falrin_ref
xdet vdd 0 res nbias pbias en amp_ok_det falrin_det
xdecap vdd 0 vddc falrin_decap
xcorediode icore icore 0 0 sg13_lv_nmos w=20u l=1u ng=2 ad={20u*0.19u} as={20u*0.21u} pd={20u+2*0.38u} ps={20u+2*0.38u}

* resonator node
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

.save v(clk_out) v(vddf) v(vdd)
.tran 10p 200n 0 12p

.control
run
meas tran vdd_pin_pp pp v(vdd) from=100n to=200n
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata chain_ripple v(clk_out) v(vddf)
shell python3 $ROOT/falrin/cputime.py
.endc
.end

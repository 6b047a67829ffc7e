* Reference loop gain

* feed the supply and hold pd_a low
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
vpd pd_drive 0 0
rpd pd_drive pd_a 1k

* place the blocks
xpd vdd 0 pd_a en enb vddm vddf nbias ncas pbias vgcore falrin_pd
* amp_ok high, the boost off as in the running state
xref vdd 0 en enb nbias ncas pbias vgcore icore vdd falrin_ref
xdecap vdd 0 vddc falrin_decap

* load icore and ncas like the core's diode and tail
xdiodecas icore ncas dmid 0 sg13_lv_nmos w=10u l=0.13u ng=2 ad={10u*0.19u} as={10u*0.21u} pd={10u+2*0.38u} ps={10u+2*0.38u}
xdiode dmid icore 0 0 sg13_lv_nmos w=20u l=1u ng=2 ad={20u*0.19u} as={20u*0.21u} pd={20u+2*0.38u} ps={20u+2*0.38u}
xtail tail icore 0 0 sg13_lv_nmos w=560u l=1u ng=56 ad={560u*0.19u} as={560u*0.21u} pd={560u+56*0.38u} ps={560u+56*0.38u}
xtailcas vdd ncas tail 0 sg13_lv_nmos w=480u l=0.13u ng=96 ad={480u*0.19u} as={480u*0.21u} pd={480u+96*0.38u} ps={480u+96*0.38u}

* load vgcore like the core's gate bias
xgatebias vgcore res 0 rhigh w=0.5u l=17u
xres res 0 cap_cmim w=44u l=44u

* load the detector and buffer taps
xdetsink vdd nbias 0 0 sg13_lv_nmos w=10.4u l=1u ad={10.4u*0.29u} as={10.4u*0.29u} pd={10.4u+0.58u} ps={10.4u+0.58u}
xdetsource 0 pbias vdd vdd sg13_lv_pmos w=8u l=1u ad={8u*0.29u} as={8u*0.29u} pd={8u+0.58u} ps={8u+0.58u}
xbufsink vdd nbias 0 0 sg13_lv_nmos w=4u l=1u ad={4u*0.29u} as={4u*0.29u} pd={4u+0.58u} ps={4u+0.58u}

* read a unit sink
vunit vdd unit_drain 0
xunitcas unit_drain ncas unit_mid 0 sg13_lv_nmos w=2u l=0.13u ad={2u*0.29u} as={2u*0.29u} pd={2u+0.58u} ps={2u+0.58u}
xunit unit_mid nbias 0 0 sg13_lv_nmos w=4u l=1u ad={4u*0.29u} as={4u*0.29u} pd={4u+0.58u} ps={4u+0.58u}

* open the loop
* The loop is reached only through the nbias and pbias ports. A test current at nbias gives the
* closed-loop impedance, and the same test with pbias held to vdd by 1 F gives it with the loop
* opened at the PMOS mirror gates, DC point kept. Blackman's relation Zcl = Z0 / (1 - T) then gives
* the positive-feedback loop gain T.
itest 0 nbias dc 0 ac 1
copen pbias vdd 1e-18

* start from the running state, because the stopped state is also a DC solution
.nodeset v(nbias)=0.36 v(ncas)=0.7

.control
op
let unit_ua = i(vunit) * 1e6
echo "unit_current_ua = $&unit_ua"
if unit_ua < 4
  echo "ERROR: the reference did not start in the operating point"
  echo "loop_gain_db = not_started"
  quit 1
end

ac dec 40 1k 10G
let zclosed = v(nbias)

alter copen 1
ac dec 40 1k 10G
let zopen = v(nbias)

let gain = 1 - zopen / ac1.zclosed
let gain_db = db(gain)
let peak_db = vecmax(gain_db)
let dc_db = gain_db[0]
echo "loop_gain_dc_db = $&dc_db"
echo "loop_gain_db = $&peak_db"
shell python3 $ROOT/falrin/cputime.py
.endc
.end

* Reference start-up

* load the bias lines like the core, detector and buffer
.subckt bias_loads vdd vss nbias ncas pbias vgcore icore
xdiodecas icore ncas dmid vss sg13_lv_nmos w=10u l=0.13u ng=2 ad={10u*0.19u} as={10u*0.21u} pd={10u+2*0.38u} ps={10u+2*0.38u}
xdiode dmid icore vss vss sg13_lv_nmos w=20u l=1u ng=2 ad={20u*0.19u} as={20u*0.21u} pd={20u+2*0.38u} ps={20u+2*0.38u}
xtail tail icore vss vss sg13_lv_nmos w=560u l=1u ng=56 ad={560u*0.19u} as={560u*0.21u} pd={560u+56*0.38u} ps={560u+56*0.38u}
xtailcas vdd ncas tail vss sg13_lv_nmos w=480u l=0.13u ng=96 ad={480u*0.19u} as={480u*0.21u} pd={480u+96*0.38u} ps={480u+96*0.38u}
xgatebias vgcore res vss rhigh w=0.5u l=17u
xres res vss cap_cmim w=44u l=44u
xdetsink vdd nbias vss vss sg13_lv_nmos w=10.4u l=1u ad={10.4u*0.29u} as={10.4u*0.29u} pd={10.4u+0.58u} ps={10.4u+0.58u}
xdetsource vss pbias vdd vdd sg13_lv_pmos w=8u l=1u ad={8u*0.29u} as={8u*0.29u} pd={8u+0.58u} ps={8u+0.58u}
xbufsink vdd nbias vss vss sg13_lv_nmos w=4u l=1u ad={4u*0.29u} as={4u*0.29u} pd={4u+0.58u} ps={4u+0.58u}
.ends

* read a cascoded unit sink at its drain
.subckt unit_monitor drain vss nbias ncas
xcas drain ncas mid vss sg13_lv_nmos w=2u l=0.13u ad={2u*0.29u} as={2u*0.29u} pd={2u+0.58u} ps={2u+0.58u}
xsink mid nbias vss vss sg13_lv_nmos w=4u l=1u ad={4u*0.29u} as={4u*0.29u} pd={4u+0.58u} ps={4u+0.58u}
.ends

* release power-down at t = 0 with the supply up
* amp_ok is low while the reference starts, so the boost branch is on
vsupply_p supply_p 0 {vdd}
rsupply_p supply_p vdd_p 0.2
vpd_p pd_drive_p 0 pwl(0 {vdd} 100p 0)
rpd_p pd_drive_p pd_a_p 100
xpd_p vdd_p 0 pd_a_p en_p enb_p vddm_p vddf_p nbias_p ncas_p pbias_p vgcore_p falrin_pd
xref_p vdd_p 0 en_p enb_p nbias_p ncas_p pbias_p vgcore_p icore_p 0 falrin_ref
xdecap_p vdd_p 0 vddc_p falrin_decap
xloads_p vdd_p 0 nbias_p ncas_p pbias_p vgcore_p icore_p bias_loads
vunit_p vdd_p unit_p 0
xunit_p unit_p 0 nbias_p ncas_p unit_monitor

* ramp the supply from 0 V in 10 us with pd_a low
vsupply_r supply_r 0 pwl(0 0 10u {vdd})
rsupply_r supply_r vdd_r 0.2
vpd_r pd_drive_r 0 0
rpd_r pd_drive_r pd_a_r 100
xpd_r vdd_r 0 pd_a_r en_r enb_r vddm_r vddf_r nbias_r ncas_r pbias_r vgcore_r falrin_pd
xref_r vdd_r 0 en_r enb_r nbias_r ncas_r pbias_r vgcore_r icore_r 0 falrin_ref
xdecap_r vdd_r 0 vddc_r falrin_decap
xloads_r vdd_r 0 nbias_r ncas_r pbias_r vgcore_r icore_r bias_loads
vunit_r vdd_r unit_r 0
xunit_r unit_r 0 nbias_r ncas_r unit_monitor

.tran 1n 12u 0 10n

.control
save i(vunit_p) i(vunit_r) v(vdd_r) v(nbias_p) v(nbias_r)
run

* take the settled unit currents
meas tran unit_final_p avg i(vunit_p) from=11.5u to=12u
meas tran unit_final_r avg i(vunit_r) from=11.5u to=12u
if unit_final_p < 1u
  echo "ERROR: the reference did not start after power-down release"
  echo "t_start_ns = not_started"
  quit 1
end
if abs(unit_final_r - unit_final_p) > 0.05 * unit_final_p
  echo "ERROR: the reference after the supply ramp settled away from the power-down release case"
  echo "t_start_ns = not_started"
  quit 1
end

* find the last exit from the 5 % band
let error_p = abs(i(vunit_p) - unit_final_p) / unit_final_p
let error_r = abs(i(vunit_r) - unit_final_r) / unit_final_r
let settle_p = -1
let settle_r = -1
meas tran settle_p when error_p=0.05 cross=last
meas tran settle_r when error_r=0.05 cross=last
if settle_p < 0
  echo "ERROR: no settling event after power-down release"
  echo "t_start_ns = no_event"
  quit 1
end
if settle_r < 0
  echo "ERROR: no settling event after the supply ramp"
  echo "t_start_ns = no_event"
  quit 1
end

* count the ramp case from the end of the ramp
let t_pd_ns = settle_p * 1e9
let t_ramp_ns = (settle_r - 10u) * 1e9
if t_ramp_ns < 0
  let t_ramp_ns = 0
end
let t_start_ns = t_pd_ns
if t_ramp_ns > t_pd_ns
  let t_start_ns = t_ramp_ns
end
let unit_ua = unit_final_p * 1e6
echo "t_pd_release_ns = $&t_pd_ns"
echo "t_supply_ramp_ns = $&t_ramp_ns"
echo "unit_current_ua = $&unit_ua"
echo "t_start_ns = $&t_start_ns"
shell python3 $ROOT/falrin/cputime.py
.endc
.end

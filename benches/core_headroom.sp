Falrin core headroom over the supply range
.include $ROOT/benches/resonator.inc
.param vdd=1.2
.param vpoint=1.2
.param astart=0.4

* supply at the point under test, the core's drain through a meter
vsupply vdd 0 {vpoint}
vmeter vdd vdd_core 0

* core with its reference, detector and buffer loads
vpd pd_a 0 0
vready amp_ok_low 0 0
vclken clk_en 0 0
xpd vdd 0 pd_a en enb vddm vddf nbias ncas pbias vgcore falrin_pd
xref vdd 0 en enb nbias ncas pbias vgcore icore falrin_ref
xcore vdd_core 0 res icore ncas vgcore falrin_core
xdet vdd 0 res nbias pbias en amp_ok falrin_det
xbuf 0 vddm vddf res nbias clk_int falrin_buf
xgate vddf 0 clk_int clk_en amp_ok_low clk_out clk_div falrin_gate
cload clk_out 0 50f
xres res 0 0 falrin_resonator astart={astart} cload=1.1p

* saturation voltages from replicas
* The extraction renames and splits the core's devices, so their own vdss cannot be probed. Each
* replica is one finger of its device, held by ideal followers at that device's gate, source and
* drain voltages, and draws nothing from the core. Its vdss is then the device's own at every step.
em1g m1g 0 xcore.gate 0 1
em1s m1s 0 xcore.src 0 1
xm1rep vdd m1g m1s 0 sg13_lv_nmos w=5u l=0.13u ad={5u*0.29u} as={5u*0.29u} pd={5u+0.58u} ps={5u+0.58u}
emcd mcd 0 xcore.src 0 1
emcs mcs 0 xcore.tail 0 1
xmcrep mcd ncas mcs 0 sg13_lv_nmos w=5u l=0.13u ad={5u*0.29u} as={5u*0.29u} pd={5u+0.58u} ps={5u+0.58u}
emtd mtd 0 xcore.tail 0 1
xmtrep mtd icore 0 0 sg13_lv_nmos w=10u l=1u ad={10u*0.29u} as={10u*0.29u} pd={10u+0.58u} ps={10u+0.58u}

.save v(res) v(xcore.gate) v(xcore.src) v(xcore.tail) v(icore) v(ncas) v(vdd) i(vmeter)
+ @n.xm1rep.nsg13_lv_nmos[vdss] @n.xmcrep.nsg13_lv_nmos[vdss] @n.xmtrep.nsg13_lv_nmos[vdss]
.tran 10p 700n 0 12p

.control
let points = 0
let least = 1e6
let amplitudes = vector(3)
foreach supply 1.08 1.2 1.32
  alterparam vpoint = $supply
  reset
  tran 10p 700n 0 12p

  * steady swing at res and at the source, and the core's current
  meas tran res_pp pp v(res) from=650n to=700n
  meas tran src_pp pp v(xcore.src) from=650n to=700n
  meas tran core_avg avg i(vmeter) from=650n to=700n
  let amplitude_mv = res_pp / 2 * 1000
  let source_mv = src_pp / 2 * 1000
  let core_ma = core_avg * 1000
  let amplitudes[points] = res_pp / 2
  let points = points + 1
  echo "amp_res_mv_$&points = $&amplitude_mv"
  echo "amp_src_mv_$&points = $&source_mv"
  echo "core_ma_$&points = $&core_ma"

  * saturation margins over the last cycles, node voltages less the replicas' vdss
  let m1 = v(vdd) - v(xcore.src) - @n.xm1rep.nsg13_lv_nmos[vdss]
  let mc = v(xcore.src) - v(xcore.tail) - @n.xmcrep.nsg13_lv_nmos[vdss]
  let mt = v(xcore.tail) - @n.xmtrep.nsg13_lv_nmos[vdss]
  meas tran m1_min min m1 from=650n to=700n
  meas tran mc_min min mc from=650n to=700n
  meas tran mt_min min mt from=650n to=700n
  let point_least = m1_min
  if mc_min < point_least
    let point_least = mc_min
  end
  if mt_min < point_least
    let point_least = mt_min
  end
  let point_least = point_least * 1000
  echo "sat_margin_mv_$&points = $&point_least"
  if point_least < least
    let least = point_least
  end
end
let slope = abs(amplitudes[2] - amplitudes[0]) / 0.24
echo "sat_margin_min_mv = $&least"
echo "amp_slope_v_per_v = $&slope"
shell python3 $ROOT/falrin/cputime.py
.endc
.end

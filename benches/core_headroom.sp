Falrin core headroom over the supply range
.include $ROOT/benches/resonator.inc
.param vdd=1.2
.param vpoint=1.2
.param astart=0.4

* supply at the point under test
vsupply vdd 0 {vpoint}

* core with its reference, detector and buffer loads
vpd pd_a 0 0
vready amp_ok_low 0 0
vclken clk_en 0 0
xpd vdd 0 pd_a en enb vddf nbias ncas pbias vgcore falrin_pd
xref vdd 0 en enb nbias ncas pbias vgcore falrin_ref
xcore vdd 0 res nbias ncas vgcore falrin_core
xdet vdd 0 res nbias pbias en amp_ok falrin_det
xbuf vdd 0 vddf res pbias clk_int falrin_buf
xgate vddf 0 clk_int clk_en amp_ok_low clk_out clk_div falrin_gate
cload clk_out 0 50f
xres res 0 0 falrin_resonator astart={astart} cload=1.1p

.save v(res) v(xcore.src) v(vdd)
+ @n.xcore.xm1.nsg13_lv_nmos[vds] @n.xcore.xm1.nsg13_lv_nmos[vdss]
+ @n.xcore.xmc.nsg13_lv_nmos[vds] @n.xcore.xmc.nsg13_lv_nmos[vdss]
+ @n.xcore.xmt.nsg13_lv_nmos[vds] @n.xcore.xmt.nsg13_lv_nmos[vdss]
.tran 10p 700n 0 12p

.control
let points = 0
let least = 1e6
let amplitudes = vector(3)
foreach supply 1.08 1.2 1.32
  alterparam vpoint = $supply
  reset
  tran 10p 700n 0 12p

  * steady swing at res and at the source
  meas tran res_pp pp v(res) from=650n to=700n
  meas tran src_pp pp v(xcore.src) from=650n to=700n
  let amplitude_mv = res_pp / 2 * 1000
  let source_mv = src_pp / 2 * 1000
  let amplitudes[points] = res_pp / 2
  let points = points + 1
  echo "amp_res_mv_$&points = $&amplitude_mv"
  echo "amp_src_mv_$&points = $&source_mv"

  * saturation margins over the last cycles
  let m1 = @n.xcore.xm1.nsg13_lv_nmos[vds] - @n.xcore.xm1.nsg13_lv_nmos[vdss]
  let mc = @n.xcore.xmc.nsg13_lv_nmos[vds] - @n.xcore.xmc.nsg13_lv_nmos[vdss]
  let mt = @n.xcore.xmt.nsg13_lv_nmos[vds] - @n.xcore.xmt.nsg13_lv_nmos[vdss]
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

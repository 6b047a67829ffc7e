Falrin supply pushing over 1.08 to 1.32 V
.include $ROOT/benches/resonator.inc
.param vdd=1.2
.param vpoint=1.2
.param astart=0.4
.param src_start=0.5

* supply feed at the point under test
vsupply feed 0 {vpoint}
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
vmeter vddc vdd_core 0
xcore vdd_core 0 res icore ncas vgcore falrin_core
xdet vdd 0 res nbias pbias en amp_ok falrin_det
xbuf 0 vddm vddf res nbias clk_int falrin_buf
xgate vddf 0 clk_int clk_en amp_ok_low clk_out clk_div falrin_gate
xdecap vdd 0 vddc falrin_decap
cload clk_out 0 50f
xres res 0 0 falrin_resonator astart={astart} cload=1.1p

* saturation voltages from replicas
.include $ROOT/benches/core_replicas.inc
xrep vdd_core xcore.gate xcore.src xcore.tail ncas icore core_replicas

.save v(res) v(xcore.src) v(clk_int) v(vddf) v(vdd) v(vdd_core) v(xcore.gate) v(xcore.tail) i(vmeter)
+ @n.xrep.xm1rep.nsg13_lv_nmos[vdss] @n.xrep.xmcrep.nsg13_lv_nmos[vdss] @n.xrep.xmtrep.nsg13_lv_nmos[vdss]

* core's source at its running level through the operating point
* M1 conducts only near the peaks of a large swing, so its source sits a few hundred mV higher
* than at rest. Started from rest, the source rises within a few cycles, C1 lifts the gate with it,
* and the gate then settles back through the 50 kOhm bias resistor over about a microsecond, moving
* the amplitude and the frequency all the while. The control block sets src_start for each run
* from the mean gate-source voltage that the trials read, which falls about linearly with amplitude.
.ic v(xcore.src)={src_start}
.tran 10p 80n 0 12p

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
let points = 0
let least = 1e6
let amplitudes = vector(3)
let run_end = 450e-9
let window_from = run_end - 50e-9
foreach supply 1.08 1.2 1.32
  let points = points + 1
  alterparam vpoint = $supply

  * gate bias at rest, which the running gate keeps on average (op does not apply the .ic)
  reset
  op
  let rest = v(xcore.gate)
  set gate_rest = "$&rest"
  let rest = v(xcore.src)
  set src_rest = "$&rest"

  * find the steady amplitude by the secant method on the envelope's growth rate
  * Each short run starts at a trial amplitude and reads the RMS swing over two 20 ns windows, which
  * the step size cannot bias. The rate is zero at the steady amplitude, where the core's negative
  * resistance has fallen to the resonator's loss. The first supply brackets it from 0.3 and 0.8 V,
  * with the source at rest, and takes two secant steps. The amplitude moves about 2 % between
  * supplies, so the next supplies start 1 and 4 % above the last one's, where one secant step lands
  * as close as two from the wide bracket.
  * Trial values are kept in shell variables, because each transient starts a plot of its own.
  if points = 1
    set trials = ( 1 2 3 4 )
  else
    set trials = ( 1 2 )
  end
  foreach step $trials
    if points = 1
      if $step = 1
        set a_run = 0.3
      end
      if $step = 2
        set a_run = 0.8
      end
    else
      if $step = 1
        let a_next = $a_settled * 1.01
        set a_run = "$&a_next"
      end
      if $step = 2
        let a_next = $a_settled * 1.04
        set a_run = "$&a_next"
      end
    end
    if $step > 2
      let a_next = $a_now * exp(-($g_now) * ln($a_now / $a_prev) / (($g_now) - ($g_prev)))
      set a_prev = "$a_now"
      set g_prev = "$g_now"
      set a_run = "$&a_next"
    end

    * source start from the last trial's mean gate-source voltage, moved along the slope that the
    * bracket gives, or at rest for the bracket itself
    if points = 1 & $step < 3
      set s_run = "$src_rest"
    else
      let s_next = $gate_rest - (($vgs_last) + ($vgs_slope) * ($a_run - $a_last))
      set s_run = "$&s_next"
    end
    alterparam astart = $a_run
    alterparam src_start = $s_run
    reset
    tran 10p 80n 0 12p
    meas tran rms_early rms v(res) from=30n to=50n
    meas tran avg_early avg v(res) from=30n to=50n
    meas tran rms_late rms v(res) from=60n to=80n
    meas tran avg_late avg v(res) from=60n to=80n
    meas tran gate_late avg v(xcore.gate) from=60n to=80n
    meas tran src_late avg v(xcore.src) from=60n to=80n
    let early = sqrt(2 * (rms_early * rms_early - avg_early * avg_early))
    let late = sqrt(2 * (rms_late * rms_late - avg_late * avg_late))
    let rate_run = ln(late / early) / 30e-9
    let vgs_run = gate_late - src_late
    echo "trial at $a_run V from a source at $s_run V grows at $&rate_run per second, mean vgs $&vgs_run V"
    if $step = 1
      set a_prev = "$a_run"
      set g_prev = "$&rate_run"
    else
      set a_now = "$a_run"
      set g_now = "$&rate_run"
    end
    if points = 1 & $step = 2
      let slope_run = (vgs_run - ($vgs_last)) / ($a_run - $a_last)
      set vgs_slope = "$&slope_run"
    end
    set a_last = "$a_run"
    set vgs_last = "$&vgs_run"
  end
  let settled = $a_now * exp(-($g_now) * ln($a_now / $a_prev) / (($g_now) - ($g_prev)))
  let settled_mv = settled * 1000
  set a_settled = "$&settled"
  echo "settled_mv_$&points = $&settled_mv"

  * restart at that amplitude, with the source at its running level, and keep the measuring window
  let s_next = $gate_rest - (($vgs_last) + ($vgs_slope) * ($a_settled - $a_last))
  set s_run = "$&s_next"
  echo "source start $s_run V"
  alterparam astart = $a_settled
  alterparam src_start = $s_run
  reset
  tran 10p $&run_end 0 12p
  wrdata push_$&points v(res) v(xcore.src) v(clk_int) v(vddf) v(xcore.gate)
  echo "push_point_$&points = $supply"

  * steady swing at res and at the source, and the core's current
  meas tran res_pp pp v(res) from=$&window_from to=$&run_end
  meas tran src_pp pp v(xcore.src) from=$&window_from to=$&run_end
  meas tran core_avg avg i(vmeter) from=$&window_from to=$&run_end
  let amplitude_mv = res_pp / 2 * 1000
  let source_mv = src_pp / 2 * 1000
  let core_ma = core_avg * 1000
  let amplitudes[points - 1] = res_pp / 2
  echo "amp_res_mv_$&points = $&amplitude_mv"
  echo "amp_src_mv_$&points = $&source_mv"
  echo "core_ma_$&points = $&core_ma"

  * saturation margins over the last cycles, node voltages less the replicas' vdss
  let m1 = v(vdd_core) - v(xcore.src) - @n.xrep.xm1rep.nsg13_lv_nmos[vdss]
  let mc = v(xcore.src) - v(xcore.tail) - @n.xrep.xmcrep.nsg13_lv_nmos[vdss]
  let mt = v(xcore.tail) - @n.xrep.xmtrep.nsg13_lv_nmos[vdss]
  meas tran m1_min min m1 from=$&window_from to=$&run_end
  meas tran mc_min min mc from=$&window_from to=$&run_end
  meas tran mt_min min mt from=$&window_from to=$&run_end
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

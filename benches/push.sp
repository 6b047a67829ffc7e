Falrin supply pushing over 1.08 to 1.32 V
.include $ROOT/benches/resonator.inc
.param vdd=1.2
.param vpoint=1.2
.param astart=0.4

* supply feed at the point under test
vsupply feed 0 {vpoint}
rfeed feed fl 0.2
lfeed fl vdd 0.5n

* core, reference, detector and buffer, with the gate as the buffer's load
vpd pd_a 0 0
vready amp_ok_low 0 0
vclken clk_en 0 0
xpd vdd 0 pd_a en enb vddm vddf nbias ncas pbias vgcore falrin_pd
xref vdd 0 en enb nbias ncas pbias vgcore icore falrin_ref
xcore vdd 0 res icore ncas vgcore falrin_core
xdet vdd 0 res nbias pbias en amp_ok falrin_det
xbuf 0 vddm vddf res nbias clk_int falrin_buf
xgate vddf 0 clk_int clk_en amp_ok_low clk_out clk_div falrin_gate
xdecap vdd 0 falrin_decap
cload clk_out 0 50f
xres res 0 0 falrin_resonator astart={astart} cload=1.1p

.save v(res) v(xcore.src) v(clk_int) v(vddf)
.tran 10p 80n 0 12p

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
let points = 0
foreach supply 1.08 1.2 1.32
  let points = points + 1

  * find the steady amplitude by the secant method on the envelope's growth rate
  * Each short run starts at a trial amplitude and reads the RMS swing over two 20 ns windows, which
  * the step size cannot bias. The rate is zero at the steady amplitude, where the core's negative
  * resistance has fallen to the resonator's loss.
  * Trial values are kept in shell variables, because each transient starts a plot of its own.
  alterparam vpoint = $supply
  foreach step 1 2 3 4
    if $step = 1
      set a_run = 0.3
    end
    if $step = 2
      set a_run = 0.8
    end
    if $step > 2
      let a_next = $a_now * exp(-($g_now) * ln($a_now / $a_prev) / (($g_now) - ($g_prev)))
      set a_prev = "$a_now"
      set g_prev = "$g_now"
      set a_run = "$&a_next"
    end
    alterparam astart = $a_run
    reset
    tran 10p 80n 0 12p
    meas tran rms_early rms v(res) from=30n to=50n
    meas tran avg_early avg v(res) from=30n to=50n
    meas tran rms_late rms v(res) from=60n to=80n
    meas tran avg_late avg v(res) from=60n to=80n
    let early = sqrt(2 * (rms_early * rms_early - avg_early * avg_early))
    let late = sqrt(2 * (rms_late * rms_late - avg_late * avg_late))
    let rate_run = ln(late / early) / 30e-9
    echo "trial at $a_run V grows at $&rate_run per second"
    if $step = 1
      set a_prev = "$a_run"
      set g_prev = "$&rate_run"
    else
      set a_now = "$a_run"
      set g_now = "$&rate_run"
    end
  end
  let settled = $a_now * exp(-($g_now) * ln($a_now / $a_prev) / (($g_now) - ($g_prev)))
  let settled_mv = settled * 1000
  echo "settled_mv_$&points = $&settled_mv"

  * restart at that amplitude and keep the measuring window
  alterparam astart = $&settled
  reset
  tran 10p 650n 0 12p
  wrdata push_$&points v(res) v(xcore.src) v(clk_int) v(vddf)
  echo "push_point_$&points = $supply"
end
shell python3 $ROOT/falrin/cputime.py
.endc
.end

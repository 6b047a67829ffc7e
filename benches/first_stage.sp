Falrin buffer first stage, duty and supply slope
* The resonator node is a 2.15 GHz sine behind 50 Ohm and 2.7 pF (C0 and the core's load). The
* source amplitude is raised by |1 + jwRC| so that res carries the stated amplitude.
.param amp=0.15 f0=2.15e9 rsrc=50 cres=2.7p
.param dv=0
.param ampsrc={amp*sqrt(1+(6.2832*f0*rsrc*cres)**2)}

* first stage rail stepped by dv, the chain's rail fixed
vdd vdd 0 {vdd}
vmsrc vmsrc 0 {vdd+dv}
rfiltm vmsrc vddm 25
cfiltm vddm 0 1n
rfilt vdd vddf 25
cfilt vddf 0 1n

* bias from one unit diode and an ideal source, in place of falrin_ref
ibias vdd nbias 10u
XMB nbias nbias 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad={4u*0.34u} as={4u*0.34u} pd={2*4u+0.68u} ps={2*4u+0.68u}

* resonator node
vres src 0 sin(0.9 {ampsrc} {f0})
rsrc src res {rsrc}
cres res 0 {cres}

* buffer and gate, amp_ok raised at 5 ns through 1 kOhm, gate closed
xbuf 0 vddm vddf res nbias clk_int falrin_buf
vok okdrv 0 pwl(0 0 5n 0 5.1n {vdd})
rok okdrv amp_ok 1k
ren clk_en 0 1k
xgate vddf 0 clk_int clk_en amp_ok clk_out clk_div falrin_gate
cdiv clk_div 0 3f

.control
set num_threads=1
save clk_int clk_div res vddf
let t0 = 40n
let nper = 20
set fails = 0
set duty_worst = 50
set slope_worst = 0
set divides = 1

foreach a 0.15 0.3
  foreach d -0.01 0.01
    echo "running amplitude $a V, vddm step $d V"
    alterparam amp = $a
    alterparam dv = $d
    reset
    tran 2p 60n 0 4p

    * clk_int edges, averaged over 20 periods, at half the local rail
    meas tran vf avg v(vddf) from=$&t0 to=60n
    let th = vf/2
    let tr1 = 0
    let trn = 0
    meas tran tr1 when v(clk_int)=$&th rise=1 td=$&t0
    meas tran trn when v(clk_int)=$&th rise=21 td=$&t0
    if (tr1 = 0) | (trn = 0)
      echo "Error: clk_int edges not found at amplitude $a, step $d"
      set fails = 1
      let tr1 = t0
      let trn = t0 + nper*465p
    end
    let per = (trn - tr1)/nper
    let rise_avg = 0
    let fall_avg = 0
    let i = 1
    while i <= nper
      let tri = 0
      let tfi = 0
      meas tran tri when v(clk_int)=$&th rise=$&i td=$&t0
      meas tran tfi when v(clk_int)=$&th fall=$&i td=tr1
      if (tri = 0) | (tfi = 0)
        set fails = 1
      end
      let rise_avg = rise_avg + tri/nper
      let fall_avg = fall_avg + tfi/nper
      let i = i + 1
    end
    let duty_run = 100*(fall_avg - rise_avg)/per

    * resonator amplitude actually seen
    meas tran rpp pp v(res) from=$&t0 to=60n
    let resamp = 500*rpp

    * clk_div rises once every four clk_int periods, each half close to two periods
    let j = 1
    while j <= 8
      let jn = j + 1
      let tda = 0
      let tdb = 0
      let tdf = 0
      meas tran tda when v(clk_div)=$&th rise=$&j td=$&t0
      meas tran tdb when v(clk_div)=$&th rise=$&jn td=$&t0
      meas tran tdf when v(clk_div)=$&th fall=1 td=tda
      if (tda = 0) | (tdb = 0) | (tdf = 0)
        set divides = 0
      else
        if abs((tdb - tda)/per - 4) > 0.25
          set divides = 0
        end
        if abs((tdf - tda)/per - 2) > 0.5
          set divides = 0
        end
      end
      let j = j + 1
    end

    if $d < 0
      set duty_lo = "$&duty_run"
      set rise_lo = "$&rise_avg"
      set fall_lo = "$&fall_avg"
    end
  end

  * edge slope of the first stage against vdd, the filtered rail held
  let mv = floor(1000*$a + 0.5)
  let duty = ($duty_lo + duty_run)/2
  let slope_rise = (rise_avg - $rise_lo)/0.02*1e12
  let slope_fall = (fall_avg - $fall_lo)/0.02*1e12
  echo "res_amp_mv_a$&mv = $&resamp"
  echo "duty_pct_a$&mv = $&duty"
  echo "stage_rise_ps_per_v_a$&mv = $&slope_rise"
  echo "stage_fall_ps_per_v_a$&mv = $&slope_fall"
  if abs(duty - 50) > abs($duty_worst - 50)
    set duty_worst = "$&duty"
  end
  let sa = abs(slope_rise)
  if sa > $slope_worst
    set slope_worst = "$&sa"
  end
  let sa = abs(slope_fall)
  if sa > $slope_worst
    set slope_worst = "$&sa"
  end
end

if $fails > 0
  echo "Error: clk_int edge measurements failed, figures withheld"
else
  echo "duty_pct = $duty_worst"
  echo "divides_ok = $divides"
  echo "stage_ps_per_v = $slope_worst"
end
.endc
.end

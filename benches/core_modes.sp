Falrin core modes with the motional branch removed
.include $ROOT/cells/falrin_analog.spice
.include $ROOT/benches/resonator.inc
.include $ROOT/benches/core_replicas.inc
.param vdd=1.2

vsupply vdd 0 {vdd}
vpd pd_a 0 0
ven clk_en 0 0
xana vdd 0 res pd_a clk_en clk_out clk_div amp_ok falrin_analog
cload clk_out 0 50f
xres res 0 0 top bot falrin_resonator_static kick=50m

* motional branch replaced by a test current for the AC scans
iprobe bot top dc 0 ac 1

* amp_ok is low at rest, so the start-up boost is on unless the bench lifts amp_ok through 1 Ohm
.param boost_off=0
rforce amp_ok force {boost_off ? 1 : 1e12}
vforce force 0 {vdd}

* top code of the trim bank to come, 0.7 pF with its switches' 1.5 ps of R C (a Q of 50)
.param bank=0
cbank res bank {bank ? 0.7p : 1e-18}
rbank bank 0 2.1

* saturation replicas of the core at rest
xrep xana.vddc xana.xcore.gate xana.xcore.src xana.xcore.tail xana.ncas xana.icore core_replicas

.save v(res) v(top) v(bot) v(vdd) v(xana.vddc) v(xana.xcore.src) v(xana.xcore.tail) i(vsupply)
+ @n.xrep.xm1rep.nsg13_lv_nmos[vdss] @n.xrep.xmcrep.nsg13_lv_nmos[vdss] @n.xrep.xmtrep.nsg13_lv_nmos[vdss]
.tran 5p 60n 0 5p

.control
run
meas tran spurious_pp pp v(res) from=50n to=60n
let spurious_mv = spurious_pp / 2 * 1000
echo "spurious_mv = $&spurious_mv"

* margin at the motional resonance, Lm 68.79 nH, Cm 82.26 fF, Rm 0.9145 Ohm
* Cases 1 to 4: boost on, boost off, then both again with the bank. Each reads n where the loop's
* reactance crosses zero.
foreach case 1 2 3 4
  if ($case = 2) | ($case = 4)
    alterparam boost_off = 1
  else
    alterparam boost_off = 0
  end
  if $case > 2
    alterparam bank = 1
  else
    alterparam bank = 0
  end
  reset
  op
  let core_ma = -i(vsupply) * 1000
  let rest_m1 = (v(xana.vddc) - v(xana.xcore.src) - @n.xrep.xm1rep.nsg13_lv_nmos[vdss]) * 1000
  let rest_cascode = (v(xana.xcore.src) - v(xana.xcore.tail) - @n.xrep.xmcrep.nsg13_lv_nmos[vdss]) * 1000
  let rest_tail = (v(xana.xcore.tail) - @n.xrep.xmtrep.nsg13_lv_nmos[vdss]) * 1000
  set case_ma = "$&core_ma"
  set case_m1 = "$&rest_m1"
  set case_cascode = "$&rest_cascode"
  set case_tail = "$&rest_tail"
  ac lin 2001 1.9g 2.4g
  let z = v(top) - v(bot)
  let freq = real(frequency)
  let xsum = imag(z) + 2 * pi * freq * 68.79e-9 - 1 / (2 * pi * freq * 82.26e-15)
  let zre = real(z)
  meas ac f_osc when xsum=0
  meas ac re_osc find zre at=f_osc
  let f_osc_mhz = f_osc / 1e6
  let n = -re_osc / 0.9145
  if $case = 1
    echo "f_osc_mhz = $&f_osc_mhz"
    echo "margin_n = $&n"
    echo "supply_boost_ma = $case_ma"
    echo "rest_sat_m1_mv = $case_m1"
    echo "rest_sat_cascode_mv = $case_cascode"
    echo "rest_sat_tail_mv = $case_tail"
  end
  if $case = 2
    echo "margin_off_n = $&n"
    echo "supply_running_ma = $case_ma"
    echo "rest_sat_tail_off_mv = $case_tail"
  end
  if $case = 3
    echo "margin_bank_n = $&n"
  end
  if $case = 4
    echo "margin_bank_off_n = $&n"
  end
end

* least resistance where the loop of C0 (1.5 pF), bumps and core resonates, with the boost on
alterparam boost_off = 0
alterparam bank = 0
reset
ac dec 400 1g 50g
let zs = v(top) - v(bot)
let omega = 2 * pi * real(frequency)
let zloop = 1 / (1 / zs - j(omega * 1.5e-12)) + 1 / j(omega * 1.5e-12)
let zim = imag(zloop)
let zsr = real(zloop)
let count = length(zim)
let k = 1
let least = 1e6
let found = 0
while k < count
  if zim[k - 1] < 0 & zim[k] >= 0
    let found = found + 1
    if zsr[k] < least
      let least = zsr[k]
    end
  end
  let k = k + 1
end
echo "zscan_crossings = $&found"
echo "zscan_min_re_ohm = $&least"
shell python3 $ROOT/falrin/cputime.py
.endc
.end

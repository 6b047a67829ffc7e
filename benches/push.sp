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
xpd vdd 0 pd_a en enb vddf nbias ncas pbias vgcore falrin_pd
xref vdd 0 en enb nbias ncas pbias vgcore falrin_ref
xcore vdd 0 res nbias ncas vgcore falrin_core
xdet vdd 0 res nbias pbias en amp_ok falrin_det
xbuf vdd 0 vddf res pbias clk_int falrin_buf
xgate vddf 0 clk_int clk_en amp_ok_low clk_out clk_div falrin_gate
xdecap vdd 0 falrin_decap
cload clk_out 0 50f
xres res 0 0 falrin_resonator astart={astart} cload=1.1p

.save v(res) v(xcore.src) v(clk_int) v(vddf)
.tran 10p 250n 0 12p

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
let points = 0
foreach supply 1.08 1.2 1.32
  let points = points + 1

  * settle once to find this point's steady amplitude
  alterparam vpoint = $supply
  alterparam astart = 0.4
  reset
  tran 10p 250n 0 12p
  meas tran settled_pp pp v(res) from=240n to=250n
  let settled = settled_pp / 2
  let settled_mv = settled * 1000
  echo "settled_mv_$&points = $&settled_mv"

  * restart at that amplitude and keep the measuring window
  alterparam astart = $&settled
  reset
  tran 10p 550n 0 12p
  wrdata push_$&points v(res) v(xcore.src) v(clk_int) v(vddf)
  echo "push_point_$&points = $supply"
end
shell python3 $ROOT/falrin/cputime.py
.endc
.end

Falrin passive resonator check
.include $ROOT/benches/resonator.inc
.param vdd=1.2
.param vpoint=1.2

* shared supply with a switching inverter chain
vsupply vdd 0 {vpoint}
vclock clock 0 pulse(0 {vpoint} 0.37n 40p 40p 1.3n 2.9n)
rclock clock c0 100
xinv1 c1 c0 vdd 0 sg13g2_inv_1
xinv2 c2 c1 vdd 0 sg13g2_inv_1
xinv3 c3 c2 vdd 0 sg13g2_inv_4
xinv4 c4 c3 vdd 0 sg13g2_inv_4
cchain c4 0 50f

* resonator, bumps and a 1.2 pF load, kicked to 100 mV
xres res 0 0 falrin_resonator astart=0.1 cload=1.2p
cload res 0 1.2p

.save v(res) v(c4)
.tran 10p 400n 0 12p

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
let points = 0
foreach supply 1.08 1.2 1.32
  let points = points + 1
  alterparam vpoint = $supply
  reset
  tran 10p 400n 0 12p
  meas tran chain_pp pp v(c4) from=100n to=110n
  wrdata resonator_$&points v(res)
  echo "resonator_point_$&points = $supply"
end
shell python3 $ROOT/falrin/cputime.py
.endc
.end

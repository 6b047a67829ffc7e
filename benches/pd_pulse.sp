Falrin short power-down pulse while running
.include $ROOT/cells/falrin_analog.spice
.include $ROOT/benches/resonator.inc
.include $ROOT/cosim/falrin_seq_cosim.inc
.param vdd=1.2
.param astart=0.4

* supply feed
vsupply feed 0 {vdd}
rfeed feed fl 0.2
lfeed fl vdd 0.5n

* 10 ns power-down pulse once the clock runs
vpd pdsrc 0 pwl(0 0 120n 0 120.1n {vdd} 130n {vdd} 130.1n 0)

.include $ROOT/benches/macro.inc

.save v(res) v(clk_out) v(clk_ready) v(pd_a) v(vdd) v(xana.vddf) v(pdsrc) i(l.xres.lm)
.tran 10p 1.5u 0 12p

.control
* run to the pulse, then until clk_ready has dropped and risen again
* Each stop is deleted before the next, because a stop that holds
* would fire again at once.
let half = @vsupply[dc] / 2
stop when time > 120n
run
delete all
stop when v(clk_ready) < $&half
resume
delete all
stop when v(clk_ready) > $&half
resume

let t_ready = -1
let t_again = -1
meas tran t_ready when v(clk_ready)='vdd/2' rise=1
meas tran t_again when v(clk_ready)='vdd/2' rise=2
if t_ready < 0 | t_again < 0
  echo "ERROR: clk_ready did not rise twice within 1.5 us"
  echo "t_ready_again_ns = not_ready"
  quit 1
end
delete all
let t_stop = t_again + 40n
stop when time > $&t_stop
resume

* current in Lm before the kick
meas tran ilm0 find l.xres.lm#branch at=0
let ilm0_ua = abs(ilm0) * 1e6
echo "ilm0_ua = $&ilm0_ua"

* second qualification from the end of the pulse
let t_pd_end = -1
meas tran t_pd_end when v(pdsrc)='vdd/2' fall=1
if t_pd_end < 0
  echo "ERROR: no end of the pd pulse"
  quit 1
end
let t_ready_ns = t_ready * 1e9
let t_ready_again_ns = (t_again - t_pd_end) * 1e9
echo "t_ready_ns = $&t_ready_ns"
echo "t_ready_again_ns = $&t_ready_again_ns"

* show whether the pulse reached the analog side
meas tran pd_a_peak max v(pd_a) from=120n
echo "pd_a peaks at $&pd_a_peak V after the pulse"

set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata pd_pulse.txt v(res) v(clk_out) v(xana.vddf) v(clk_ready) v(pdsrc)
shell python3 $ROOT/falrin/cputime.py
.endc
.end

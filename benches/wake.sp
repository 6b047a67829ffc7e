Falrin wake-up from a 10 mV resonator amplitude
.include $ROOT/cells/falrin_analog.spice
.include $ROOT/benches/resonator.inc
.include $ROOT/cosim/falrin_seq_cosim.inc
.include $ROOT/benches/data/wake_shake.inc
.param vdd=1.2
.param astart=10m
.param tstop=450n
.csparam tstop={tstop}

* shaken supply feed
vsupply feed 0 {vdd}
xshake shaken feed falrin_shake_wake_shake
rfeed shaken fl 0.2
lfeed fl vdd 0.5n

* power-down pin low
vpd pdsrc 0 0

.include $ROOT/benches/macro.inc

.save v(res) v(clk_out) v(clk_ready) v(amp_ok) v(vdd) v(xana.vddf) i(vsupply) i(l.xres.lm)
.tran 10p {tstop} 0 12p

.control
* run to 50 ns after clk_ready, or to tstop if it never rises
stop when v(clk_ready) > 0.5
run
let halted_at = time[length(time) - 1]
if halted_at < tstop - 1p
  let run_end = halted_at + 50e-9
  delete all
  stop when time > $&run_end
  resume
end

* current in Lm before the kick
meas tran ilm0 find l.xres.lm#branch at=0
let ilm0_ua = abs(ilm0) * 1e6
echo "ilm0_ua = $&ilm0_ua"

* wake-up time and rail extremes
meas tran t_amp_ok when v(amp_ok)='vdd/2' rise=1
meas tran t_ready when v(clk_ready)='vdd/2' rise=1
let t_amp_ok_ns = t_amp_ok * 1e9
let t_ready_ns = t_ready * 1e9
echo "t_amp_ok_ns = $&t_amp_ok_ns"
echo "t_ready_ns = $&t_ready_ns"
meas tran vdd_pin_min min v(vdd)
meas tran vdd_pin_max max v(vdd)
let run_end = time[length(time) - 1]
let current_from = run_end - 50e-9
meas tran idd_avg avg i(vsupply) from=$&current_from to=$&run_end

* hand the waveforms to the post script
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wake.txt v(res) v(clk_out) v(xana.vddf) v(clk_ready)
shell python3 $ROOT/falrin/cputime.py
.endc
.end

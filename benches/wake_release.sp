Falrin wake-up on power-down release
.include $ROOT/cells/falrin_analog.spice
.include $ROOT/benches/resonator.inc
.include $ROOT/cosim/falrin_seq_cosim.inc
.param vdd=1.2
.param astart=10m

* supply feed
vsupply feed 0 {vdd}
rfeed feed fl 0.2
lfeed fl vdd 0.5n

* power-down pin high from the start, released at 20 ns
vpd pdsrc 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)

.include $ROOT/benches/macro.inc

* hold pd_a high and vddf low through the operating point
* The sequencer's outputs only update once the transient starts, so without
* this the operating point is the running state with vddf charged. pd_a
* still dips for about 50 ps at the start, before the sequencer drives it.
* vddf is held at 0 V as after a long power-down, because the operating
* point does not converge at slow_cold with the gate on a floating rail.
.ic v(pd_a)={vdd} v(xana.vddf)=0

.save v(res) v(clk_out) v(clk_ready) v(amp_ok) v(vdd) v(xana.vddf) v(pdsrc) i(l.xres.lm)
.tran 10p 2u 0 12p

.control
* stop 40 ns after clk_ready rises
* The stop threshold comes from the supply source, because the saved
* v(vdd) does not exist before the run.
let half = @vsupply[dc] / 2
stop when v(clk_ready) > $&half
run

let t_ready = -1
meas tran t_ready when v(clk_ready)='vdd/2' rise=1
if t_ready < 0
  echo "ERROR: clk_ready did not rise within 2 us"
  echo "t_ready_ns = not_ready"
  quit 1
end
delete all
let t_stop = t_ready + 40n
stop when time > $&t_stop
resume

* current in Lm before the kick
meas tran ilm0 find l.xres.lm#branch at=0
let ilm0_ua = abs(ilm0) * 1e6
echo "ilm0_ua = $&ilm0_ua"

* wake-up times from the release
let t_release = -1
let t_amp_ok = -1
meas tran t_release when v(pdsrc)='vdd/2' fall=1
meas tran t_amp_ok when v(amp_ok)='vdd/2' rise=1
if t_release < 0 | t_amp_ok < 0
  echo "ERROR: no pd release or no amp_ok edge"
  quit 1
end
let t_amp_ok_ns = (t_amp_ok - t_release) * 1e9
let t_ready_ns = (t_ready - t_release) * 1e9
echo "t_amp_ok_ns = $&t_amp_ok_ns"
echo "t_ready_ns = $&t_ready_ns"

* hand the waveforms to the post script
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wake_release.txt v(res) v(clk_out) v(xana.vddf) v(clk_ready) v(pdsrc)
shell python3 $ROOT/falrin/cputime.py
.endc
.end

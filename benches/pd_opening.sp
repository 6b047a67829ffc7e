Falrin power-down near the first gate opening
.include $ROOT/cells/falrin_analog.spice
.include $ROOT/benches/resonator.inc
.include $ROOT/cosim/falrin_seq_cosim.inc
.param vdd=1.2
.param astart=0.4

* supply feed
vsupply feed 0 {vdd}
rfeed feed fl 0.2
lfeed fl vdd 0.5n

* power-down pin, edges placed by the control section
vpd pdsrc 0 pwl(0 0 1 0)

.include $ROOT/benches/macro.inc

.save v(res) v(clk_out) v(clk_ready) v(clk_en) v(clk_div) v(amp_ok) v(pd_a) v(vdd) v(xana.vddf) v(pdsrc) i(l.xres.lm)
.tran 10p 3u 0 12p

.control
* The five points run one after another in a single transient, because the
* Icarus sequencer cannot be restarted by reset. The first opens from the
* start and each later one after a wake from power-down. pd rises at an
* offset from the predicted clk_en rise, stays high until 10 ns after pd_a
* has risen, and is then released.
let half = @vsupply[dc] / 2
let level = 2 * half
let offsets = vector(5) * 0.45e-9 - 0.6e-9
let points = length(offsets)

* clk_en is launched by the 18th clk_div rise after amp_ok (two for the
* synchroniser, sixteen counted), and crosses vdd/2 about 0.12 ns after it
let launch = 18
let launch_delay = 0.115e-9

let point = 0
let release = 0
while point < points
  let number = point + 1

  * wait for amp_ok
  delete all
  let limit = release + 1u
  stop when time > $&release when v(amp_ok) > $&half
  stop when time > $&limit
  if point = 0
    run
  else
    resume
  end
  let last = length(time) - 1
  if v(amp_ok)[last] < half
    echo "ERROR: amp_ok did not rise within 1 us before point $&number"
    quit 1
  end
  let t_amp_ok = time[last]

  * count clk_div rises up to the one before the launching edge
  let count = 0
  let previous = 0
  let latest = 0
  while count < launch - 1
    delete all
    let limit = time[length(time) - 1] + 20n
    stop when v(clk_div) < $&half
    stop when time > $&limit
    resume
    delete all
    let limit = time[length(time) - 1] + 20n
    stop when v(clk_div) > $&half
    stop when time > $&limit
    resume
    let last = length(time) - 1
    if v(clk_div)[last] < half
      echo "ERROR: clk_div stopped after $&count rises at point $&number"
      quit 1
    end
    let previous = latest
    let latest = time[last - 1] + (half - v(clk_div)[last - 1]) / (v(clk_div)[last] - v(clk_div)[last - 1]) * (time[last] - time[last - 1])
    let count = count + 1
  end

  * raise pd at the offset from the predicted clk_en rise
  let t_pd = latest + (latest - previous) + launch_delay + offsets[point] - 50p
  let t_pd_top = t_pd + 100p
  alter @vpd[pwl] = [ 0 0 $&t_pd 0 $&t_pd_top $&level ]

  * wait for pd_a
  delete all
  let limit = t_pd + 200n
  stop when v(pd_a) > $&half
  stop when time > $&limit
  resume
  let last = length(time) - 1
  if v(pd_a)[last] < half
    echo "ERROR: pd_a did not rise within 200 ns of pd at point $&number"
    quit 1
  end
  let t_pd_a = time[last]

  * check the offset against the real clk_en rise
  let t_en = -1
  let t_pd_mid = -1
  meas tran t_en when v(clk_en)='vdd/2' rise=1 from=$&t_amp_ok
  meas tran t_pd_mid when v(pdsrc)='vdd/2' rise=1 from=$&t_amp_ok
  if t_en < 0 | t_pd_mid < 0
    echo "ERROR: no clk_en rise at point $&number"
    quit 1
  end
  let offset_ns = (t_pd_mid - t_en) * 1e9
  echo "pd_offset_ns_$&number = $&offset_ns"
  if abs(t_pd_mid - t_en - offsets[point]) > 0.1n
    echo "ERROR: clk_en rose away from its prediction at point $&number"
    quit 1
  end

  * release pd 10 ns after pd_a, except after the last point
  let t_release = t_pd_a + 10n
  let t_release_end = t_release + 100p
  if number < points
    alter @vpd[pwl] = [ 0 $&level $&t_release $&level $&t_release_end 0 ]
  else
    delete all
    stop when time > $&t_release
    resume
  end
  let release = t_release_end
  let point = point + 1
end

* current in Lm before the kick
meas tran ilm0 find l.xres.lm#branch at=0
let ilm0_ua = abs(ilm0) * 1e6
echo "ilm0_ua = $&ilm0_ua"

set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata pd_opening.txt v(res) v(clk_out) v(xana.vddf) v(clk_en) v(pdsrc)
shell python3 $ROOT/falrin/cputime.py
.endc
.end

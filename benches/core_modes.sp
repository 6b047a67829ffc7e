Falrin core modes with the motional branch removed
.include $ROOT/cells/falrin_analog.spice
.include $ROOT/benches/resonator.inc
.param vdd=1.2

vsupply vdd 0 {vdd}
vpd pd_a 0 0
ven clk_en 0 0
xana vdd 0 res pd_a clk_en clk_out clk_div amp_ok falrin_analog
cload clk_out 0 50f
xres res 0 0 top bot falrin_resonator_static kick=50m

* motional branch replaced by a test current for the AC scans
iprobe bot top dc 0 ac 1

.save v(res) v(top) v(bot)
.tran 5p 60n 0 5p

.control
run
meas tran spurious_pp pp v(res) from=50n to=60n
let spurious_mv = spurious_pp / 2 * 1000
echo "spurious_mv = $&spurious_mv"

* margin at the motional resonance, Lm 68.79 nH, Cm 82.26 fF, Rm 0.9145 Ohm
ac lin 2001 1.9g 2.4g
let z = v(top) - v(bot)
let freq = real(frequency)
let xsum = imag(z) + 2 * pi * freq * 68.79e-9 - 1 / (2 * pi * freq * 82.26e-15)
let zre = real(z)
meas ac f_osc when xsum=0
meas ac re_osc find zre at=f_osc
let f_osc_mhz = f_osc / 1e6
let margin_n = -re_osc / 0.9145
echo "f_osc_mhz = $&f_osc_mhz"
echo "margin_n = $&margin_n"

* least resistance where the loop of C0 (1.5 pF), bumps and core resonates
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

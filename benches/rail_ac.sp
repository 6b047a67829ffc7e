Falrin supply impedance at the pin
.include $ROOT/cells/falrin_analog.spice
.param vdd=1.2

* supply feed and a test current at the pin
vsupply feed 0 {vdd}
rfeed feed fl 0.2
lfeed fl vdd 0.5n
iprobe 0 vdd dc 0 ac 1

* macro biased as running, resonator node held by its load
vpd pd_a 0 0
ven clk_en 0 0
cres res 0 1.1p
xana vdd 0 res pd_a clk_en clk_out clk_div amp_ok falrin_analog
cload clk_out 0 50f

.control
ac dec 200 100meg 20g
let zmag = abs(v(vdd))
let freq = real(frequency)
let count = length(zmag)
let k = 0
let z_peak_ohm = 0
let f_peak_ghz = 0
while k < count
  if zmag[k] > z_peak_ohm
    let z_peak_ohm = zmag[k]
    let f_peak_ghz = freq[k] / 1e9
  end
  let k = k + 1
end
echo "z_peak_ohm = $&z_peak_ohm"
echo "f_peak_ghz = $&f_peak_ghz"
meas ac z_3rd_ohm find zmag at=6.45g
shell python3 $ROOT/falrin/cputime.py
.endc
.end

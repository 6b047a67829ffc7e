Falrin filtered-rail chain, edge delay against vddf
* The first stage stays on a fixed vddm. Only the chain's rail is stepped, through 25 Ohm and
* 1 nF like one of the macro's own filter sections, so every edge shift comes from the inverters, the gate and the
* output driver. Edges are taken at half the local rail, as a digital load sees them.
.param amp=0.3 f0=2.15e9 rsrc=50 cres=2.7p
.param dv=0
.param ampsrc={amp*sqrt(1+(6.2832*f0*rsrc*cres)**2)}

* supplies, the first stage's rail fixed and the chain's rail stepped
vdd vdd 0 {vdd}
rfiltm vdd vddm 25
cfiltm vddm 0 1n
vfsrc vfsrc 0 {vdd+dv}
rfilt vfsrc vddf 25
cfilt vddf 0 1n

* bias from one unit diode and an ideal source, in place of falrin_ref
ibias vdd nbias 10u
XMB nbias nbias 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad={4u*0.34u} as={4u*0.34u} pd={2*4u+0.68u} ps={2*4u+0.68u}

* resonator node
vres src 0 sin(0.9 {ampsrc} {f0})
rsrc src res {rsrc}
cres res 0 {cres}

* buffer and open gate into 50 fF
xbuf 0 vddm vddf res nbias clk_int falrin_buf
vok okdrv 0 pwl(0 0 5n 0 5.1n {vdd})
rok okdrv amp_ok 1k
ren okdrv clk_en 1k
xgate vddf 0 clk_int clk_en amp_ok clk_out clk_div falrin_gate
cout clk_out 0 50f
cdiv clk_div 0 3f

.control
set num_threads=1
save clk_int clk_out vddf
let t0 = 40n
let nper = 20
set fails = 0

foreach d -0.01 0.01
  echo "running filtered rail step $d V"
  alterparam dv = $d
  reset
  tran 2p 60n 0 4p
  meas tran vf avg v(vddf) from=$&t0 to=60n
  let th = vf/2
  let out_rise = 0
  let out_fall = 0
  let int_rise = 0
  let int_fall = 0
  let i = 1
  while i <= nper
    let tor = 0
    let tof = 0
    let tir = 0
    let tif = 0
    meas tran tor when v(clk_out)=$&th rise=$&i td=$&t0
    meas tran tof when v(clk_out)=$&th fall=$&i td=$&t0
    meas tran tir when v(clk_int)=$&th rise=$&i td=$&t0
    meas tran tif when v(clk_int)=$&th fall=$&i td=$&t0
    if (tor = 0) | (tof = 0) | (tir = 0) | (tif = 0)
      set fails = 1
    end
    let out_rise = out_rise + tor/nper
    let out_fall = out_fall + tof/nper
    let int_rise = int_rise + tir/nper
    let int_fall = int_fall + tif/nper
    let i = i + 1
  end
  if $d < 0
    set out_rise_lo = "$&out_rise"
    set out_fall_lo = "$&out_fall"
    set int_rise_lo = "$&int_rise"
    set int_fall_lo = "$&int_fall"
    set vf_lo = "$&vf"
  end
end

* slopes in ps per volt of the filtered rail
let dvf = vf - $vf_lo
let slope_out_rise = (out_rise - $out_rise_lo)/dvf*1e12
let slope_out_fall = (out_fall - $out_fall_lo)/dvf*1e12
let slope_int_rise = (int_rise - $int_rise_lo)/dvf*1e12
let slope_int_fall = (int_fall - $int_fall_lo)/dvf*1e12
let worst = abs(slope_out_rise)
if abs(slope_out_fall) > worst
  let worst = abs(slope_out_fall)
end
if $fails > 0
  echo "Error: clk_out or clk_int edges not found, figures withheld"
else
  echo "chain_rise_ps_per_v = $&slope_out_rise"
  echo "chain_fall_ps_per_v = $&slope_out_fall"
  echo "clk_int_rise_ps_per_v = $&slope_int_rise"
  echo "clk_int_fall_ps_per_v = $&slope_int_fall"
  echo "chain_ps_per_v = $&worst"
end
.endc
.end

Falrin buffer replica bias loops
* The three replicas of falrin_buf are single stages with input tied to output. The loop sits inside
* the cell, so this bench rebuilds each replica from the same devices and sizes, with its real
* loads (the bias resistors, the gate nodes and their coupling caps), and opens the gate-drain tie
* with a 1 GH choke and a 1 F injection cap. The real cell runs beside the copies, and both
* operating points are printed, so a change to one without the other shows up at once.
* Keep the copies in step with cells/falrin_buf.spice.
.param f0=2.15e9 cres=2.7p

* supplies through the two filter sections, and bias from unit diodes in place of falrin_ref
vfsrc vfsrc 0 {vdd}
rfiltm vfsrc vddm 25
cfiltm vddm 0 1n
rfilt vddm vddf 25
cfilt vddf 0 1n
ibiasn vddm nbias 10u
XMBN0 nbias nbias 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad={4u*0.34u} as={4u*0.34u} pd={2*4u+0.68u} ps={2*4u+0.68u}
ibias pbias 0 10u
XMB pbias pbias vddm vddm sg13_lv_pmos w=8u l=1u ng=1 ad={8u*0.34u} as={8u*0.34u} pd={2*8u+0.68u} ps={2*8u+0.68u}

* resonator node, AC ground through its own capacitance
vres src 0 0.9
rsrc src res 50
cres res 0 {cres}

* the real cell, for its operating point
xbuf 0 vddm vddf res nbias clk_int falrin_buf
cint clk_int 0 30f

* first-stage replica, opened between rep and the gate of its input device
XMSR ncsr pbias vddm vddm sg13_lv_pmos w=16u l=1u ng=2 ad={16u*0.19u} as={16u*0.21u} pd={16u+2*0.38u} ps={16u+2*0.38u}
XMCR rep 0 ncsr vddm sg13_lv_pmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u}
XMNR rep g1 s1r 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*1u+0.68u} ps={2*1u+0.68u}
XMLR s1r nb 0 0 sg13_lv_nmos w=7u l=0.5u ng=1 ad={7u*0.34u} as={7u*0.34u} pd={2*7u+0.68u} ps={2*7u+0.68u}
XMDR 0 rep 0 0 sg13_lv_nmos w=20u l=2u ng=4 ad={20u*0.19u} as={20u*0.21u} pd={20u+4*0.38u} ps={20u+4*0.38u}
XMBP nb pbias vddm vddm sg13_lv_pmos w=8u l=1u ng=1 ad={8u*0.34u} as={8u*0.34u} pd={2*8u+0.68u} ps={2*8u+0.68u}
XMBN nb nb 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u}
lbrk1 rep g1 1G
cinj1 ac1 g1 1
vinj1 ac1 0 dc 0 ac 1

* its load: the bias resistor into the first-stage gate, which the coupling cap ties to res
XRB rep in 0 rhigh w=0.5u l=100u
XCC res in cap_cmim w=7u l=7u
XCW1 in 0 cparasitic c=2f
XMN st1 in s1 0 sg13_lv_nmos w=12u l=0.13u ng=6 ad={12u*0.19u} as={12u*0.21u} pd={12u+6*0.38u} ps={12u+6*0.38u}
XML s1 nb 0 0 sg13_lv_nmos w=84u l=0.5u ng=12 ad={84u*0.19u} as={84u*0.21u} pd={84u+12*0.38u} ps={84u+12*0.38u}
XMS ncs pbias vddm vddm sg13_lv_pmos w=192u l=1u ng=24 ad={192u*0.19u} as={192u*0.21u} pd={192u+24*0.38u} ps={192u+24*0.38u}
XMC st1 0 ncs vddm sg13_lv_pmos w=24u l=0.13u ng=6 ad={24u*0.19u} as={24u*0.21u} pd={24u+6*0.38u} ps={24u+6*0.38u}

* inverter replica on vddf, opened between r2 and its gates
XMN2R r2 g2 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad={0.5u*0.34u} as={0.5u*0.34u} pd={2*0.5u+0.68u} ps={2*0.5u+0.68u}
XMP2R r2 g2 vddf vddf sg13_lv_pmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*1u+0.68u} ps={2*1u+0.68u}
XMD2R 0 r2 0 0 sg13_lv_nmos w=20u l=2u ng=4 ad={20u*0.19u} as={20u*0.21u} pd={20u+4*0.38u} ps={20u+4*0.38u}
lbrk2 r2 g2 1G
cinj2 ac2 g2 1
vinj2 ac2 0 dc 0 ac 1

* its load: the bias resistor into the second-stage input
XRB2 r2 x2 0 rhigh w=0.5u l=15u
XC2 st1 x2 cap_cmim w=7.5u l=7.5u
XMN2 o2 x2 0 0 sg13_lv_nmos w=3u l=0.13u ng=2 ad={3u*0.19u} as={3u*0.21u} pd={3u+2*0.38u} ps={3u+2*0.38u}
XMP2 o2 x2 vddf vddf sg13_lv_pmos w=6u l=0.13u ng=2 ad={6u*0.19u} as={6u*0.21u} pd={6u+2*0.38u} ps={6u+2*0.38u}

* third-stage replica, opened the same way, loaded by the third-stage input
XMN3R r3 g3 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad={0.5u*0.34u} as={0.5u*0.34u} pd={2*0.5u+0.68u} ps={2*0.5u+0.68u}
XMP3R r3 g3 vddf vddf sg13_lv_pmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*1u+0.68u} ps={2*1u+0.68u}
XMD3R 0 r3 0 0 sg13_lv_nmos w=20u l=2u ng=4 ad={20u*0.19u} as={20u*0.21u} pd={20u+4*0.38u} ps={20u+4*0.38u}
lbrk3 r3 g3 1G
cinj3 ac3 g3 1
vinj3 ac3 0 dc 0 ac 1
XRB3 r3 x3 0 rhigh w=0.5u l=15u
XC3 o2 x3 cap_cmim w=6u l=6u
XMN3 o3 x3 0 0 sg13_lv_nmos w=3u l=0.13u ng=2 ad={3u*0.19u} as={3u*0.21u} pd={3u+2*0.38u} ps={3u+2*0.38u}
XMP3 o3 x3 vddf vddf sg13_lv_pmos w=6u l=0.13u ng=2 ad={6u*0.19u} as={6u*0.21u} pd={6u+2*0.38u} ps={6u+2*0.38u}
co3 o3 0 10f

.control
set num_threads=1
op
let rep_cell = v(xbuf.rep)
let rep_copy = v(rep)
let r2_cell = v(xbuf.r2)
let r2_copy = v(r2)
let r3_cell = v(xbuf.r3)
let r3_copy = v(r3)
echo "rep_cell_v = $&rep_cell"
echo "rep_copy_v = $&rep_copy"
echo "r2_cell_v = $&r2_cell"
echo "r2_copy_v = $&r2_copy"
echo "r3_cell_v = $&r3_cell"
echo "r3_copy_v = $&r3_copy"

set pm = 180
set bad = 0
foreach n 1 2 3
  echo "running the open-loop AC sweep of loop $n"
  alter @vinj1[acmag] = 0
  alter @vinj2[acmag] = 0
  alter @vinj3[acmag] = 0
  if $n = 1
    alter @vinj1[acmag] = 1
    ac dec 40 1k 100G
    let tl = -v(rep)/v(g1)
  end
  if $n = 2
    alter @vinj2[acmag] = 1
    ac dec 40 1k 100G
    let tl = -v(r2)/v(g2)
  end
  if $n = 3
    alter @vinj3[acmag] = 1
    ac dec 40 1k 100G
    let tl = -v(r3)/v(g3)
  end
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  let gdc = tdb[0]
  let fu = 0
  meas ac fu when tdb=0 fall=1
  if fu = 0
    echo "Error: loop $n gain never crosses 0 dB"
    set bad = 1
  else
    meas ac pu find tph at=fu
    let pmn = 180 + pu
    let fum = fu/1e6
    echo "loop_gain_db_$n = $&gdc"
    echo "unity_mhz_$n = $&fum"
    echo "pm_deg_$n = $&pmn"
    if pmn < $pm
      set pm = "$&pmn"
    end
  end
end
if $bad = 0
  echo "phase_margin_deg = $pm"
end
.endc
.end

* Falrin squaring buffer
.subckt falrin_buf vss vddm vddf res nbias clk_int

* coupling from the resonator
XCC res in cap_cmim w=7u l=7u $ 74 fF into the input gate, 15 fF seen at res
XCW1 in vss cparasitic c=2f $ gate route

* local PMOS bias on vddm
* A pbias from the reference follows vdd, while this stage sits on the filtered vddm, so its own
* diode is fed from a vss-referred unit and the stage's current no longer moves with the rail.
XRN nbias nbf vss rhigh w=0.5u l=60u $ about 160 kOhm, nbias carries 0.8 mV of a 50 MHz vdd ripple at slow_cold
XCN nbf vss cap_cmim w=20u l=20u $ 0.6 pF, corner near 1.6 MHz, the ripple on the stage's current falls about 30 times
XMBS pbl nbf vss vss sg13_lv_nmos w=4u l=1u ng=1 ad={4u*0.34u} as={4u*0.34u} pd={2*4u+0.68u} ps={2*4u+0.68u} $ unit sink, 10 uA
XMBD pbl pbl vddm vddm sg13_lv_pmos w=8u l=1u ng=1 ad={8u*0.34u} as={8u*0.34u} pd={2*8u+0.68u} ps={2*8u+0.68u} $ unit diode, same size as the reference's
XCBD pbl vddm cap_cmim w=10u l=10u $ 0.15 pF holds pbl to vddm through the stage's current steps

* first stage on vddm, 240 uA
* The limiter caps the pull-down at 1.75 times the pull-up, so both edges of st1 slew alike at
* large amplitude and the duty holds from 0.15 to 0.6 V at res.
XMS ncs pbl vddm vddm sg13_lv_pmos w=192u l=1u ng=24 ad={192u*0.19u} as={192u*0.21u} pd={192u+24*0.38u} ps={192u+24*0.38u} $ 24 units from pbl, gm/ID 10; 16 units left 37 % pulses at 0.15 V at slow_cold
XMC st1 vss ncs vddm sg13_lv_pmos w=24u l=0.13u ng=6 ad={24u*0.19u} as={24u*0.21u} pd={24u+6*0.38u} ps={24u+6*0.38u} $ grounded-gate cascode hides the 60 fF of the source from st1, 10 uA/um
XMN st1 in s1 vss sg13_lv_nmos w=12u l=0.13u ng=6 ad={12u*0.19u} as={12u*0.21u} pd={12u+6*0.38u} ps={12u+6*0.38u} $ 20 uA/um, gm/ID 10, fT 90 GHz
XML s1 nb vss vss sg13_lv_nmos w=84u l=0.5u ng=12 ad={84u*0.19u} as={84u*0.21u} pd={84u+12*0.38u} ps={84u+12*0.38u} $ 42 times XMBN, saturates at 420 uA, in triode below
XCW2 st1 vss cparasitic c=3f $ route to the coupling cap

* limiter bias
XMBP nb pbl vddm vddm sg13_lv_pmos w=8u l=1u ng=1 ad={8u*0.34u} as={8u*0.34u} pd={2*8u+0.68u} ps={2*8u+0.68u} $ one unit
XMBN nb nb vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ 5 uA/um, gm/ID 13

* replica of the first stage at one twelfth, input tied to output
XMSR ncsr pbl vddm vddm sg13_lv_pmos w=16u l=1u ng=2 ad={16u*0.19u} as={16u*0.21u} pd={16u+2*0.38u} ps={16u+2*0.38u} $ two units
XMCR rep vss ncsr vddm sg13_lv_pmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ one twelfth of XMC
XMNR rep rep s1r vss sg13_lv_nmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*1u+0.68u} ps={2*1u+0.68u} $ one twelfth of XMN
XMLR s1r nb vss vss sg13_lv_nmos w=7u l=0.5u ng=1 ad={7u*0.34u} as={7u*0.34u} pd={2*7u+0.68u} ps={2*7u+0.68u} $ one twelfth of XML
XMDR vss rep vss vss sg13_lv_nmos w=20u l=2u ng=4 ad={20u*0.19u} as={20u*0.21u} pd={20u+4*0.38u} ps={20u+4*0.38u} $ 0.4 pF keeps rep quiet
XRB rep in vss rhigh w=0.5u l=100u $ 320 kOhm

* inverters on vddf
* The first two see their input through a cap and sit at their own trip point, so neither the
* level of st1 nor a skewed o2 shifts a threshold crossing.
XC2 st1 x2 cap_cmim w=7.5u l=7.5u $ 85 fF against about 18 fF at x2
XRB2 r2 x2 vss rhigh w=0.5u l=15u $ 50 kOhm, 3.5 ns with x2
XMN2 o2 x2 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad={3u*0.19u} as={3u*0.21u} pd={3u+2*0.38u} ps={3u+2*0.38u} $ 2 um gave a gain under 2 at slow_cold
XMP2 o2 x2 vddf vddf sg13_lv_pmos w=6u l=0.13u ng=2 ad={6u*0.19u} as={6u*0.21u} pd={6u+2*0.38u} ps={6u+2*0.38u} $ twice the NMOS for a mid-rail trip
XC3 o2 x3 cap_cmim w=6u l=6u $ 54 fF
XRB3 r3 x3 vss rhigh w=0.5u l=15u $ 50 kOhm, from its own replica so no loop closes through XMN2 and XC3
XMN3 o3 x3 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad={3u*0.19u} as={3u*0.21u} pd={3u+2*0.38u} ps={3u+2*0.38u} $ same as XMN2
XMP3 o3 x3 vddf vddf sg13_lv_pmos w=6u l=0.13u ng=2 ad={6u*0.19u} as={6u*0.21u} pd={6u+2*0.38u} ps={6u+2*0.38u} $ same as XMP2
XMN4 o4 o3 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad={3u*0.19u} as={3u*0.21u} pd={3u+2*0.38u} ps={3u+2*0.38u} $ taper 1.5
XMP4 o4 o3 vddf vddf sg13_lv_pmos w=6u l=0.13u ng=2 ad={6u*0.19u} as={6u*0.21u} pd={6u+2*0.38u} ps={6u+2*0.38u} $ taper 1.5
XMN5 clk_int o4 vss vss sg13_lv_nmos w=5u l=0.13u ng=2 ad={5u*0.19u} as={5u*0.21u} pd={5u+2*0.38u} ps={5u+2*0.38u} $ drives about 22 fF of gate input and the route
XMP5 clk_int o4 vddf vddf sg13_lv_pmos w=10u l=0.13u ng=4 ad={10u*0.19u} as={10u*0.21u} pd={10u+4*0.38u} ps={10u+4*0.38u} $ drives about 22 fF of gate input and the route, 2.5 um fingers
XCW3 clk_int vss cparasitic c=5f $ about 25 um from the last inverter to the edge of the block, the gap to the gate is in the analog top

* replicas of the AC-coupled inverters, input tied to output
XMN2R r2 r2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad={0.5u*0.34u} as={0.5u*0.34u} pd={2*0.5u+0.68u} ps={2*0.5u+0.68u} $ sixth of XMN2
XMP2R r2 r2 vddf vddf sg13_lv_pmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*1u+0.68u} ps={2*1u+0.68u} $ sixth of XMP2
XMD2R vss r2 vss vss sg13_lv_nmos w=20u l=2u ng=4 ad={20u*0.19u} as={20u*0.21u} pd={20u+4*0.38u} ps={20u+4*0.38u} $ 0.4 pF on r2
XMN3R r3 r3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad={0.5u*0.34u} as={0.5u*0.34u} pd={2*0.5u+0.68u} ps={2*0.5u+0.68u} $ sixth of XMN3
XMP3R r3 r3 vddf vddf sg13_lv_pmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*1u+0.68u} ps={2*1u+0.68u} $ sixth of XMP3
XMD3R vss r3 vss vss sg13_lv_nmos w=20u l=2u ng=4 ad={20u*0.19u} as={20u*0.21u} pd={20u+4*0.38u} ps={20u+4*0.38u} $ 0.4 pF on r3
.ends

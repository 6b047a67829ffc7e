* Falrin amplitude detector
.subckt falrin_det vdd vss res nbias pbias en amp_ok

* follower bias chain, 10 uA
XMP0 vbtop pbias vdd vdd sg13_lv_pmos w=8u l=1u ad={8u*0.29u} as={8u*0.29u} pd={8u+0.58u} ps={8u+0.58u} $ unit source
XRTH vbtop vb vss rppd w=0.5u l=8.5u $ 4.7 kOhm, a 47 mV step; the hold ripple's averaging loss makes up the rest of the 160 mV threshold at typ
XRDC vb vbd vss rhigh w=0.5u l=17u $ 50 kOhm lifts the follower gates to about 0.9 V
XMD vbd vbd vss vss sg13_lv_nmos w=4u l=1u ad={4u*0.29u} as={4u*0.29u} pd={4u+0.58u} ps={4u+0.58u} $ unit diode, tracks the comparator's Vgs

* peak follower and its replica
* The hold node droops at about 90 mV/ns (about 70 mV/ns at 8 uA, scaled to one 10 uA unit), so amp_ok
* falls within about 20 clock periods of a lost oscillation (det_stop: 9.0 ns to clk_ready low at slow_cold).
* The sawtooth of about 35 mV that this leaves on pk is averaged by the comparator and counted in the threshold.
XCC res dg cap_cmim w=6u l=6u $ 54 fF coupling, about 0.8 of the res swing reaches dg
XRG vb dg vss rhigh w=0.5u l=150u $ about 400 kOhm, pole well below the clock
XMF vdd dg pk vss sg13_lv_nmos w=4u l=0.5u ad={4u*0.29u} as={4u*0.29u} pd={4u+0.58u} ps={4u+0.58u} $ weak inversion at 10 uA, charges the hold cap on each peak
XMFS pk nbias vss vss sg13_lv_nmos w=4u l=1u ad={4u*0.29u} as={4u*0.29u} pd={4u+0.58u} ps={4u+0.58u} $ one unit, 10 uA droop
XCH pk vss cap_cmim w=8u l=8u $ 0.1 pF hold
XMR vdd vbtop rf vss sg13_lv_nmos w=4u l=0.5u ad={4u*0.29u} as={4u*0.29u} pd={4u+0.58u} ps={4u+0.58u} $ replica of the follower, gate one threshold step higher
XMRS rf nbias vss vss sg13_lv_nmos w=4u l=1u ad={4u*0.29u} as={4u*0.29u} pd={4u+0.58u} ps={4u+0.58u} $ same unit as the follower
XCR rf vss cap_cmim w=8u l=8u $ matches the hold node

* five-transistor comparator
XMA da pk ct vss sg13_lv_nmos w=8u l=0.5u ad={8u*0.29u} as={8u*0.29u} pd={8u+0.58u} ps={8u+0.58u} $ input pair, gm/ID about 20 at 5 uA, 4 um2 for offset
XMB cmp rf ct vss sg13_lv_nmos w=8u l=0.5u ad={8u*0.29u} as={8u*0.29u} pd={8u+0.58u} ps={8u+0.58u} $ input pair
XMLA da da vdd vdd sg13_lv_pmos w=4u l=0.5u ad={4u*0.29u} as={4u*0.29u} pd={4u+0.58u} ps={4u+0.58u} $ mirror load, 2 um2 for offset
XMLB cmp da vdd vdd sg13_lv_pmos w=4u l=0.5u ad={4u*0.29u} as={4u*0.29u} pd={4u+0.58u} ps={4u+0.58u} $ mirror load
XMT ct nbias vss vss sg13_lv_nmos w=4u l=1u ad={4u*0.29u} as={4u*0.29u} pd={4u+0.58u} ps={4u+0.58u} $ 10 uA tail
XMPK cmp enp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={0.5u+0.58u} ps={0.5u+0.58u} $ parks the comparator output high in power-down, where it floated and drew crowbar current in the inverter

* local enable
* The park device takes the enable one inverter after the NOR, so amp_ok is already forced low when cmp is parked high.
XMEI enl en vss vss sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={0.5u+0.58u} ps={0.5u+0.58u} $ minimum inverter
XMEIP enl en vdd vdd sg13_lv_pmos w=1u l=0.13u ad={1u*0.29u} as={1u*0.29u} pd={1u+0.58u} ps={1u+0.58u} $ minimum inverter
XMEPN enp enl vss vss sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={0.5u+0.58u} ps={0.5u+0.58u} $ minimum inverter
XMEPP enp enl vdd vdd sg13_lv_pmos w=1u l=0.13u ad={1u*0.29u} as={1u*0.29u} pd={1u+0.58u} ps={1u+0.58u} $ minimum inverter

* enable delay, charged by the bias itself
* A unit-derived current charges the delay, so amp_ok stays low while the reference is off during a supply ramp.
XMDC rcd pbias vdd vdd sg13_lv_pmos w=0.8u l=4u ad={0.8u*0.29u} as={0.8u*0.29u} pd={0.8u+0.58u} ps={0.8u+0.58u} $ a fortieth of a unit, about 550 ns to the inverter's trip at typ, longer than the core gate bias takes to settle after release
XCD rcd vss cap_cmim w=13u l=13u $ 0.25 pF
XMDIS rcd enl vss vss sg13_lv_nmos w=2u l=0.13u ad={2u*0.29u} as={2u*0.29u} pd={2u+0.58u} ps={2u+0.58u} $ clears the delay at once in power-down

* output logic, amp_ok = comparator high, delay done and enabled
XMI1N cmpb cmp vss vss sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={0.5u+0.58u} ps={0.5u+0.58u} $ minimum inverter
XMI1P cmpb cmp vdd vdd sg13_lv_pmos w=1u l=0.13u ad={1u*0.29u} as={1u*0.29u} pd={1u+0.58u} ps={1u+0.58u} $ minimum inverter
XMI2N rdyb rcd vss vss sg13_lv_nmos w=0.5u l=0.5u ad={0.5u*0.29u} as={0.5u*0.29u} pd={0.5u+0.58u} ps={0.5u+0.58u} $ long gate limits crowbar on the slow delay edge
XMI2P rdyb rcd vdd vdd sg13_lv_pmos w=1u l=0.5u ad={1u*0.29u} as={1u*0.29u} pd={1u+0.58u} ps={1u+0.58u} $ long gate limits crowbar on the slow delay edge
XMN1 amp_ok cmpb vss vss sg13_lv_nmos w=1u l=0.13u ad={1u*0.29u} as={1u*0.29u} pd={1u+0.58u} ps={1u+0.58u} $ NOR pull-down
XMN2 amp_ok rdyb vss vss sg13_lv_nmos w=1u l=0.13u ad={1u*0.29u} as={1u*0.29u} pd={1u+0.58u} ps={1u+0.58u} $ NOR pull-down
XMN3 amp_ok enl vss vss sg13_lv_nmos w=1u l=0.13u ad={1u*0.29u} as={1u*0.29u} pd={1u+0.58u} ps={1u+0.58u} $ NOR pull-down, holds amp_ok low from the moment en falls
XMP1 nor1 cmpb vdd vdd sg13_lv_pmos w=4u l=0.13u ad={4u*0.29u} as={4u*0.29u} pd={4u+0.58u} ps={4u+0.58u} $ NOR series pull-up
XMP2 nor2 rdyb nor1 vdd sg13_lv_pmos w=4u l=0.13u ad={4u*0.29u} as={4u*0.29u} pd={4u+0.58u} ps={4u+0.58u} $ NOR series pull-up
XMP3 amp_ok enl nor2 vdd sg13_lv_pmos w=4u l=0.13u ad={4u*0.29u} as={4u*0.29u} pd={4u+0.58u} ps={4u+0.58u} $ NOR series pull-up
.ends

* Falrin amplitude detector
.subckt falrin_det vdd vss res nbias pbias en amp_ok

* follower bias chain, 10 uA
XMP0 vbtop pbias vdd vdd sg13_lv_pmos w=8u l=1u ad={8u*0.29u} as={8u*0.29u} pd={8u+0.58u} ps={8u+0.58u} $ unit source
XRTH vbtop vb vss rppd w=0.5u l=15u $ 8.2 kOhm, an 82 mV step at 10 uA so the threshold at res stays near 150 mV where the unit current is 27 % low (slow_cold)
XRDC vb vbd vss rhigh w=0.5u l=17u $ 50 kOhm lifts the follower gates to about 0.9 V
XMD vbd vbd vss vss sg13_lv_nmos w=4u l=1u ad={4u*0.29u} as={4u*0.29u} pd={4u+0.58u} ps={4u+0.58u} $ unit diode, tracks the comparator's Vgs

* peak follower and its replica
XCC res dg cap_cmim w=6u l=6u $ 54 fF coupling, about 0.8 of the res swing reaches dg
XRG vb dg vss rhigh w=0.5u l=150u $ about 400 kOhm, pole well below the clock
XMF vdd dg pk vss sg13_lv_nmos w=4u l=0.5u ad={4u*0.29u} as={4u*0.29u} pd={4u+0.58u} ps={4u+0.58u} $ weak inversion at 2 uA, charges the hold cap on each peak
XMFS pk nbias vss vss sg13_lv_nmos w=0.8u l=1u ad={0.8u*0.29u} as={0.8u*0.29u} pd={0.8u+0.58u} ps={0.8u+0.58u} $ 2 uA droop, releases 0.1 V in about 100 ns
XCH pk vss cap_cmim w=18u l=18u $ 0.5 pF hold
XMR vdd vbtop rf vss sg13_lv_nmos w=4u l=0.5u ad={4u*0.29u} as={4u*0.29u} pd={4u+0.58u} ps={4u+0.58u} $ replica of the follower, gate one threshold step higher
XMRS rf nbias vss vss sg13_lv_nmos w=0.8u l=1u ad={0.8u*0.29u} as={0.8u*0.29u} pd={0.8u+0.58u} ps={0.8u+0.58u} $ same 2 uA as the follower
XCR rf vss cap_cmim w=18u l=18u $ matches the hold node

* five-transistor comparator
XMA da pk ct vss sg13_lv_nmos w=4u l=0.5u ad={4u*0.29u} as={4u*0.29u} pd={4u+0.58u} ps={4u+0.58u} $ input pair, gm/ID about 18 at 5 uA
XMB cmp rf ct vss sg13_lv_nmos w=4u l=0.5u ad={4u*0.29u} as={4u*0.29u} pd={4u+0.58u} ps={4u+0.58u} $ input pair
XMLA da da vdd vdd sg13_lv_pmos w=2u l=0.5u ad={2u*0.29u} as={2u*0.29u} pd={2u+0.58u} ps={2u+0.58u} $ mirror load
XMLB cmp da vdd vdd sg13_lv_pmos w=2u l=0.5u ad={2u*0.29u} as={2u*0.29u} pd={2u+0.58u} ps={2u+0.58u} $ mirror load
XMT ct nbias vss vss sg13_lv_nmos w=4u l=1u ad={4u*0.29u} as={4u*0.29u} pd={4u+0.58u} ps={4u+0.58u} $ 10 uA tail
XMPK cmp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={0.5u+0.58u} ps={0.5u+0.58u} $ parks the comparator output high in power-down, where it floated and drew crowbar current in the inverter

* enable delay, holds amp_ok low until the biases settle after release
XMEI enl en vss vss sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={0.5u+0.58u} ps={0.5u+0.58u} $ local enable inverter
XMEIP enl en vdd vdd sg13_lv_pmos w=1u l=0.13u ad={1u*0.29u} as={1u*0.29u} pd={1u+0.58u} ps={1u+0.58u} $ local enable inverter
XRD en rcd vss rhigh w=0.5u l=240u $ about 700 kOhm, amp_ok held for about 500 ns after release, longer than the slow_cold bias settling
XCD rcd vss cap_cmim w=26u l=26u $ 1 pF
XMDIS rcd enl vss vss sg13_lv_nmos w=2u l=0.13u ad={2u*0.29u} as={2u*0.29u} pd={2u+0.58u} ps={2u+0.58u} $ clears the delay at once in power-down

* output logic, amp_ok = comparator high and delay done
XMI1N cmpb cmp vss vss sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={0.5u+0.58u} ps={0.5u+0.58u} $ minimum inverter
XMI1P cmpb cmp vdd vdd sg13_lv_pmos w=1u l=0.13u ad={1u*0.29u} as={1u*0.29u} pd={1u+0.58u} ps={1u+0.58u} $ minimum inverter
XMI2N rdyb rcd vss vss sg13_lv_nmos w=0.5u l=0.5u ad={0.5u*0.29u} as={0.5u*0.29u} pd={0.5u+0.58u} ps={0.5u+0.58u} $ long gate limits crowbar on the slow RC edge
XMI2P rdyb rcd vdd vdd sg13_lv_pmos w=1u l=0.5u ad={1u*0.29u} as={1u*0.29u} pd={1u+0.58u} ps={1u+0.58u} $ long gate limits crowbar on the slow RC edge
XMN1 amp_ok cmpb vss vss sg13_lv_nmos w=1u l=0.13u ad={1u*0.29u} as={1u*0.29u} pd={1u+0.58u} ps={1u+0.58u} $ NOR pull-down
XMN2 amp_ok rdyb vss vss sg13_lv_nmos w=1u l=0.13u ad={1u*0.29u} as={1u*0.29u} pd={1u+0.58u} ps={1u+0.58u} $ NOR pull-down
XMP1 nor1 cmpb vdd vdd sg13_lv_pmos w=4u l=0.13u ad={4u*0.29u} as={4u*0.29u} pd={4u+0.58u} ps={4u+0.58u} $ NOR series pull-up
XMP2 amp_ok rdyb nor1 vdd sg13_lv_pmos w=4u l=0.13u ad={4u*0.29u} as={4u*0.29u} pd={4u+0.58u} ps={4u+0.58u} $ NOR series pull-up
XCW1 amp_ok vss cparasitic c=5f $ route to the sequencer
.ends

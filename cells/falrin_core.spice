* Falrin Colpitts core
.subckt falrin_core vdd vss res nbias ncas vgcore

* oscillator device and feedback divider
XM1 vdd res src vss sg13_lv_nmos w=400u l=0.13u ng=80 ad={400u*0.19u} as={400u*0.21u} pd={400u+80*0.38u} ps={400u+80*0.38u} $ 4.3 uA/um at 1.7 mA, gm/ID 16, n 3.4 from the AC margin at typ
XC1 res src cap_cmim w=24u l=24u $ 0.86 pF, about 1.2 pF with Cgs of M1
XC2 src vss cap_cmim w=52u l=52u $ 4.1 pF with the tail drain, C2 about 4 C1 so the source swings 0.1 V, and the 20 GHz loop keeps a positive resistance
XCW1 src vss cparasitic c=40f $ wide source strap to the tail

* cascoded tail, 1.7 mA from the 10 uA unit
XMC src ncas tail vss sg13_lv_nmos w=340u l=0.13u ng=68 ad={340u*0.19u} as={340u*0.21u} pd={340u+68*0.38u} ps={340u+68*0.38u} $ 2 um per unit, keeps the mirror drain steady against the source swing
XMT tail nbias vss vss sg13_lv_nmos w=560u l=1u ng=56 ad={560u*0.19u} as={560u*0.21u} pd={560u+56*0.38u} ps={560u+56*0.38u} $ 140 units less the gain of the low-Vds mirror, 1.7 mA

* gate bias
XRB vgcore res vss rhigh w=0.5u l=17u $ about 50 kOhm, 0.1 ohm added to Rm at the motional branch
XCW2 res vss cparasitic c=20f $ resonator bump route
.ends

* Falrin Colpitts core
.subckt falrin_core vdd vss res nbias ncas vgcore

* oscillator device and feedback divider
XM1 vdd res src vss sg13_lv_nmos w=480u l=0.13u ng=96 ad={480u*0.19u} as={480u*0.21u} pd={480u+96*0.38u} ps={480u+96*0.38u} $ 3.6 uA/um at 1.7 mA, gm/ID 18 for the slow corners' margin, kept short of the width where the 20 GHz loop rings at fast_hot
XC1 res src cap_cmim w=23.4u l=23.4u $ 0.82 pF, about 1.1 pF with Cgs of M1
XC2 src vss cap_cmim w=52u l=52u $ 4.1 pF with the tail drain, C2 about 4 C1 so the source swings 0.1 V, and the 20 GHz loop keeps a positive resistance
XCW1 src vss cparasitic c=40f $ wide source strap to the tail

* cascoded tail, 1.7 mA from the 10 uA unit
XMC src ncas tail vss sg13_lv_nmos w=340u l=0.13u ng=68 ad={340u*0.19u} as={340u*0.21u} pd={340u+68*0.38u} ps={340u+68*0.38u} $ 2 um per unit, keeps the mirror drain steady against the source swing
XMT tail nbias vss vss sg13_lv_nmos w=560u l=1u ng=56 ad={560u*0.19u} as={560u*0.21u} pd={560u+56*0.38u} ps={560u+56*0.38u} $ 140 units, 1.7 mA because 10 um fingers carry about 1.3 times the current of the 4 um unit finger

* gate bias
XRB vgcore res vss rhigh w=0.5u l=17u $ about 50 kOhm, 0.1 ohm added to Rm at the motional branch
XCW2 res vss cparasitic c=20f $ resonator bump route
.ends

* Falrin Colpitts core
.subckt falrin_core vdd vss res icore ncas vgcore

* oscillator device and feedback divider
XM1 vdd gate src vss sg13_lv_nmos w=480u l=0.13u ng=96 ad={480u*0.19u} as={480u*0.21u} pd={480u+96*0.38u} ps={480u+96*0.38u} $ 3.8 uA/um at 1.8 mA, gm/ID near 18 for the slow corners' margin
XC1 gate src cap_cmim w=21.2u l=21.2u $ 0.67 pF, about 1 pF with Cgs of M1, the middle unit of the array's lower row
XC2a src vss cap_cmim w=21.2u l=21.2u $ five units of C1's size, 3.4 pF, so the source swings about a quarter of the gate
XC2b src vss cap_cmim w=21.2u l=21.2u $ unit
XC2c src vss cap_cmim w=21.2u l=21.2u $ unit
XC2d src vss cap_cmim w=21.2u l=21.2u $ unit
XC2e src vss cap_cmim w=21.2u l=21.2u $ unit

* cascoded tail mirrored 28:1 from the icore diode
XMC src ncas tail vss sg13_lv_nmos w=480u l=0.13u ng=96 ad={480u*0.19u} as={480u*0.21u} pd={480u+96*0.38u} ps={480u+96*0.38u} $ 5 um per finger, wide so that its Vgs leaves the tail 10 mV more at slow_cold
XMT tail icore vss vss sg13_lv_nmos w=560u l=1u ng=56 ad={560u*0.19u} as={560u*0.21u} pd={560u+56*0.38u} ps={560u+56*0.38u} $ 56 fingers, 1.8 mA at typ
XMD dmid icore vss vss sg13_lv_nmos w=20u l=1u ng=2 ad={20u*0.19u} as={20u*0.21u} pd={20u+2*0.38u} ps={20u+2*0.38u} $ two tail fingers on one drain, in the middle of the tail's row
XMDC icore ncas dmid vss sg13_lv_nmos w=10u l=0.13u ng=2 ad={10u*0.19u} as={10u*0.21u} pd={10u+2*0.38u} ps={10u+2*0.38u} $ low-voltage cascode in the cascode's row, so the diode sees about the tail's Vds

* gate bias and damping
XRDa res gate vss rsil w=15.6u l=0.5u $ four in parallel, 0.2 Ohm that damps the 20 GHz loop of C0, bumps and core with the start-up boost on at fast_hot, for about 4 % of the margin at the clock
XRDb res gate vss rsil w=15.6u l=0.5u $ damping
XRDc res gate vss rsil w=15.6u l=0.5u $ damping
XRDd res gate vss rsil w=15.6u l=0.5u $ damping
XRB vgcore gate vss rhigh w=0.5u l=17u $ about 50 kOhm, 0.1 ohm added to Rm at the motional branch
.ends

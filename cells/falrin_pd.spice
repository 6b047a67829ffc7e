* Falrin power-down switches
.subckt falrin_pd vdd vss pd_a en enb vddm vddf nbias ncas pbias vgcore

* drive en and enb
XMIP1 en pd_a vdd vdd sg13_lv_pmos w=2u l=0.13u ad={2u*0.29u} as={2u*0.29u} pd={2u+0.58u} ps={2u+0.58u} $ drives the detector, the pbias clamp and the start-up arming
XMIN1 en pd_a vss vss sg13_lv_nmos w=1u l=0.13u ad={1u*0.29u} as={1u*0.29u} pd={1u+0.58u} ps={1u+0.58u} $ inverter
XMIP2 enb en vdd vdd sg13_lv_pmos w=4u l=0.13u ad={4u*0.29u} as={4u*0.29u} pd={4u+0.58u} ps={4u+0.58u} $ drives the clamps, the header and the start-up cut-off
XMIN2 enb en vss vss sg13_lv_nmos w=2u l=0.13u ad={2u*0.29u} as={2u*0.29u} pd={2u+0.58u} ps={2u+0.58u} $ inverter

* clamp the bias lines
XMCN nbias enb vss vss sg13_lv_nmos w=1u l=0.13u ad={1u*0.29u} as={1u*0.29u} pd={1u+0.58u} ps={1u+0.58u} $ empties the tail gate in about 10 ns
XMCC ncas enb vss vss sg13_lv_nmos w=1u l=0.13u ad={1u*0.29u} as={1u*0.29u} pd={1u+0.58u} ps={1u+0.58u} $ clamp
XMCV vgcore enb vss vss sg13_lv_nmos w=1u l=0.13u ad={1u*0.29u} as={1u*0.29u} pd={1u+0.58u} ps={1u+0.58u} $ clamp, the drop resistor feeding vgcore is cut off in power-down
XMCP pbias en vdd vdd sg13_lv_pmos w=2u l=0.13u ad={2u*0.29u} as={2u*0.29u} pd={2u+0.58u} ps={2u+0.58u} $ clamp

* switch and filter the local rails
* Two RC sections give about 36 dB less 50 MHz ripple at vddf, against 21 dB for one, for the same
* total R and C. The first stage of the buffer sits on vddm and the inverter chain on vddf.
* The rail capacitors are thick-oxide devices, which take three times the area of thin oxide. A
* thin-oxide nF leaks about 31 uA through the gate while running at typ and 300 uA at fast_hot.
XRF vdd hsrc vss rppd w=20u l=1.65u $ 25 Ohm, first section corner near 6 MHz
XRH enb hgate vss rhigh w=0.5u l=6u $ 17 kOhm into the header gate, the rails rise in about 100 ns
XMH vddm hgate hsrc vdd sg13_lv_pmos w=340u l=0.2u ng=34 ad={340u*0.19u} as={340u*0.21u} pd={340u+34*0.38u} ps={340u+34*0.38u} $ 14 mV at 1 mA at slow_hot, l=0.2u halves its power-down leakage against l=0.13u
XCM vss vddm vss vss sg13_hv_nmos w=100u l=10u ng=10 m=240 ad={100u*0.19u} as={100u*0.21u} pd={100u+10*0.38u} ps={100u+10*0.38u} $ 1.0 nF at 4.2 fF/um2, 10 um fingers keep each unit under 40 Ohm of channel, cut off with the header in power-down
XRF2 vddm vddf vss rppd w=20u l=1.65u $ 25 Ohm, second section
XCF vss vddf vss vss sg13_hv_nmos w=100u l=10u ng=10 m=240 ad={100u*0.19u} as={100u*0.21u} pd={100u+10*0.38u} ps={100u+10*0.38u} $ 1.0 nF at 4.2 fF/um2, same array as XCM
.ends

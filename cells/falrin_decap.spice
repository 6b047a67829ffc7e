* Falrin supply decoupling
.subckt falrin_decap vdd vss vddc

* damp the supply feed
XRD vdd top vss rppd w=60u l=0.5u $ 3.3 Ohm, close to sqrt(0.5 nH / 55 pF) so the feed is damped

* store 56 pF on MIM
* MIM is used in place of MOS because thin-oxide gate current (about 4 nA/um2 at ff, 1.32 V, 85 C)
* would leak 16 uA in power-down. The bank can sit over the MOS decoupling of vddf.
XC1 top vss cap_cmim w=58u l=58u $ 5.06 pF unit
XC2 top vss cap_cmim w=58u l=58u $ 5.06 pF unit
XC3 top vss cap_cmim w=58u l=58u $ 5.06 pF unit
XC4 top vss cap_cmim w=58u l=58u $ 5.06 pF unit
XC5 top vss cap_cmim w=58u l=58u $ 5.06 pF unit
XC6 top vss cap_cmim w=58u l=58u $ 5.06 pF unit
XC7 top vss cap_cmim w=58u l=58u $ 5.06 pF unit
XC8 top vss cap_cmim w=58u l=58u $ 5.06 pF unit
XC9 top vss cap_cmim w=58u l=58u $ 5.06 pF unit
XC10 top vss cap_cmim w=58u l=58u $ 5.06 pF unit
XC11 top vss cap_cmim w=58u l=58u $ 5.06 pF unit

* filter the core's drain supply
* M1's gate-drain capacitance and output conductance carry a supply ripple onto res, and the buffer
* turns a moving mean at res into duty modulation of the clock, so M1's drain gets its own RC filter.
* The filter has no header, because the core draws nothing in power-down, and its capacitor is thick
* oxide, so it adds no gate leakage there.
XRC vdd vddc vss rppd w=40u l=1.3u $ 10 Ohm, 16 mV at the core's 1.6 mA
XCC vss vddc vss vss sg13_hv_nmos w=100u l=10u ng=10 m=180 ad={100u*0.19u} as={100u*0.21u} pd={100u+10*0.38u} ps={100u+10*0.38u} $ 0.75 nF, corner near 21 MHz
.ends

* Falrin supply decoupling
.subckt falrin_decap vdd vss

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
.ends

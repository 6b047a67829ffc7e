* Falrin bias reference
.subckt falrin_ref vdd vss en enb nbias ncas pbias vgcore icore amp_ok

* set the unit current
XMN1 a1 nbias vss vss sg13_lv_nmos w=4u l=1u ad={4u*0.29u} as={4u*0.29u} pd={4u+0.58u} ps={4u+0.58u} $ nbias diode, 10 uA at gm/ID 13
XMNC1 nbias ncas a1 vss sg13_lv_nmos w=2u l=0.13u ad={2u*0.29u} as={2u*0.29u} pd={2u+0.58u} ps={2u+0.58u} $ low-voltage cascode, gives MN1 the same Vds as the core tail
XMN2 b1 nbias s2 vss sg13_lv_nmos w=32u l=1u ng=8 ad={32u*0.19u} as={32u*0.21u} pd={32u+8*0.38u} ps={32u+8*0.38u} $ K = 8, gm/ID 24, loop gain near -8 dB
XMNC2 pbias ncas b1 vss sg13_lv_nmos w=8u l=0.5u ad={8u*0.29u} as={8u*0.29u} pd={8u+0.58u} ps={8u+0.58u} $ long cascode because its drain follows vdd
XRS s2 vss vss rppd w=1u l=42.5u $ 11 kOhm, drops the 0.1 V Vgs difference at 10 uA; 42.5 um rather than 43 um because the extracted mirrors ran 1.4 % below the schematic
XMP1 p1 pbias vdd vdd sg13_lv_pmos w=8u l=1u ad={8u*0.29u} as={8u*0.29u} pd={8u+0.58u} ps={8u+0.58u} $ pbias diode, 10 uA at gm/ID 10
XMPC1 pbias pcas p1 vdd sg13_lv_pmos w=8u l=0.5u ad={8u*0.29u} as={8u*0.29u} pd={8u+0.58u} ps={8u+0.58u} $ low-voltage cascode
XMP2 p2 pbias vdd vdd sg13_lv_pmos w=8u l=1u ad={8u*0.29u} as={8u*0.29u} pd={8u+0.58u} ps={8u+0.58u} $ 1:1 mirror
XMPC2 nbias pcas p2 vdd sg13_lv_pmos w=8u l=0.5u ad={8u*0.29u} as={8u*0.29u} pd={8u+0.58u} ps={8u+0.58u} $ holds MP2 at MP1's Vds, so vdd moves the current by about 2 %/V

* bias the NMOS cascodes
XMP3 p3 pbias vdd vdd sg13_lv_pmos w=8u l=1u ad={8u*0.29u} as={8u*0.29u} pd={8u+0.58u} ps={8u+0.58u} $ unit source
XMPC3 ncas pcas p3 vdd sg13_lv_pmos w=8u l=0.5u ad={8u*0.29u} as={8u*0.29u} pd={8u+0.58u} ps={8u+0.58u} $ cascode
XMNR ncas ncas c1 vss sg13_lv_nmos w=10u l=0.13u ng=2 ad={10u*0.19u} as={10u*0.21u} pd={10u+2*0.38u} ps={10u+2*0.38u} $ two 5 um fingers as in the core cascode, sigma of Vt 3.4 mV against 7.7 mV for one 2 um device
XRC c1 vss vss rppd w=0.5u l=65.5u $ 33.4 kOhm, makes up most of the replica's 100 mV lower Vgs, which leaves the core cascode and tail about 20 mV each at slow_hot and slow_cold

* bias the PMOS cascodes
XRP vdd p4 vss rppd w=0.5u l=38u $ 20 kOhm, 0.22 V across each PMOS mirror device
XMPR pcas pcas p4 vdd sg13_lv_pmos w=8u l=0.5u ad={8u*0.29u} as={8u*0.29u} pd={8u+0.58u} ps={8u+0.58u} $ replica of the PMOS cascodes
XMN5 pcas nbias vss vss sg13_lv_nmos w=4u l=1u ad={4u*0.29u} as={4u*0.29u} pd={4u+0.58u} ps={4u+0.58u} $ unit sink

* hang the core's gate bias from vdd
* The drop is taken from vdd so that M1 keeps its gate-drain voltage over the supply range, because
* its overlap and channel capacitances move with that voltage and set the supply pushing. The drop
* is I*R of the reference, so it grows at fast_hot where the swing is largest.
XMSV vtop enb vdd vdd sg13_lv_pmos w=4u l=0.2u ad={4u*0.29u} as={4u*0.29u} pd={4u+0.58u} ps={4u+0.58u} $ cut-off, 8 mV when on, l=0.2u for leakage
XRV vtop vgcore vss rppd w=0.5u l=44u $ 22.5 kOhm, 0.22 V below vdd at typ, 0.18 V at slow_cold and 0.29 V at fast_hot, which leaves the core cascode about 23 mV at slow_hot and M1 about 70 mV at fast_hot
XMNCV vgcore ncas w1 vss sg13_lv_nmos w=2u l=0.13u ad={2u*0.29u} as={2u*0.29u} pd={2u+0.58u} ps={2u+0.58u} $ unit cascode, keeps the drop independent of vdd
XMNV w1 nbias vss vss sg13_lv_nmos w=4u l=1u ad={4u*0.29u} as={4u*0.29u} pd={4u+0.58u} ps={4u+0.58u} $ unit sink

* kick the loop out of its zero-current state
* The followers stop injecting as nbias and ncas rise, and MSR then pulls start low. No path is left
* conducting once the loop runs, and MSC opens the injectors' supply in power-down.
XMSC cut enb vdd vdd sg13_lv_pmos w=1u l=0.13u ad={1u*0.29u} as={1u*0.29u} pd={1u+0.58u} ps={1u+0.58u} $ cut-off
XMSN cut start nbias vss sg13_lv_nmos w=0.3u l=2u ad={0.3u*0.29u} as={0.3u*0.29u} pd={0.3u+0.58u} ps={0.3u+0.58u} $ follower into the diode, tens of uA at most
XMSK cut start ncas vss sg13_lv_nmos w=0.3u l=2u ad={0.3u*0.29u} as={0.3u*0.29u} pd={0.3u+0.58u} ps={0.3u+0.58u} $ follower into the cascode bias, which the loop needs before it can conduct
XMSP start en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={0.5u+0.58u} ps={0.5u+0.58u} $ arms the injectors in power-down
XCS start vdd cap_cmim w=8u l=8u $ 0.1 pF, keeps start at vdd through a supply ramp
XMSR start nbias vss vss sg13_lv_nmos w=1u l=1u ad={1u*0.29u} as={1u*0.29u} pd={1u+0.58u} ps={1u+0.58u} $ quarter unit, disarms the injectors

* core bias current
* The core's share is mirrored from a PMOS diode whose source hangs on rhigh, so the output sees the
* diode's Vsg plus the rhigh drop. The drop grows at cold and at the slow corner (rhigh's negative
* temperature coefficient and wide spread), which offsets most of the unit current's fall there.
* The output's cascode has a bias of its own, a unit-current drop below vdd, because pcas would push
* the output, with its larger overdrive, out of saturation at 1.08 V.
XRK vdd kr vss rhigh w=1u l=4.8u $ about 6.4 kOhm, sets the 1.6 mA tail at typ
XMPX kg kg kr vdd sg13_lv_pmos w=16u l=2u ng=4 ad={16u*0.19u} as={16u*0.21u} pd={16u+4*0.38u} ps={16u+4*0.38u} $ unit diode
XMNCX kg ncas kn vss sg13_lv_nmos w=2u l=0.13u ad={2u*0.29u} as={2u*0.29u} pd={2u+0.58u} ps={2u+0.58u} $ unit cascode
XMNX kn nbias vss vss sg13_lv_nmos w=4u l=1u ad={4u*0.29u} as={4u*0.29u} pd={4u+0.58u} ps={4u+0.58u} $ unit sink
XMPK k1 kg vdd vdd sg13_lv_pmos w=44u l=2u ng=11 ad={44u*0.19u} as={44u*0.21u} pd={44u+11*0.38u} ps={44u+11*0.38u} $ 60 uA into the core's diode at typ, 52 uA at slow_cold, 73 uA at fast_hot
XMPCK icore kc k1 vdd sg13_lv_pmos w=44u l=0.5u ng=11 ad={44u*0.19u} as={44u*0.21u} pd={44u+11*0.38u} ps={44u+11*0.38u} $ cascode
XRKC vdd kt vss rppd w=0.5u l=73u $ 38 kOhm, 0.3 V for the output at slow_cold
XMPKR kc kc kt vdd sg13_lv_pmos w=8u l=0.5u ad={8u*0.29u} as={8u*0.29u} pd={8u+0.58u} ps={8u+0.58u} $ replica of the cascode at its current density
XMNKR kc nbias vss vss sg13_lv_nmos w=4u l=1u ad={4u*0.29u} as={4u*0.29u} pd={4u+0.58u} ps={4u+0.58u} $ unit sink
* start-up boost, removed by amp_ok
* The tail gate carries about 7 pF, so the boost decays over some 10 ns once amp_ok rises, and the
* source and gate of M1 move slowly enough for the buffer's coupling to follow.
XMSB kb amp_ok vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad={8u*0.19u} as={8u*0.21u} pd={8u+2*0.38u} ps={8u+2*0.38u} $ switch on the source side, a few mV at 21 uA
XMPB k2 kg kb vdd sg13_lv_pmos w=24u l=2u ng=6 ad={24u*0.19u} as={24u*0.21u} pd={24u+6*0.38u} ps={24u+6*0.38u} $ six fingers of XMPK, about 50 % more tail current while amp_ok is low
XMPCB icore kc k2 vdd sg13_lv_pmos w=24u l=0.5u ng=6 ad={24u*0.19u} as={24u*0.21u} pd={24u+6*0.38u} ps={24u+6*0.38u} $ cascode at XMPCK's density
XMKP kg en vdd vdd sg13_lv_pmos w=1u l=0.13u ad={1u*0.29u} as={1u*0.29u} pd={1u+0.58u} ps={1u+0.58u} $ holds the output off in power-down
XMKN icore enb vss vss sg13_lv_nmos w=1u l=0.13u ad={1u*0.29u} as={1u*0.29u} pd={1u+0.58u} ps={1u+0.58u} $ empties the core's diode and tail gate in power-down

.ends

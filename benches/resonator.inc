* BAW resonator with bumps
.subckt falrin_resonator res res_gnd vss params: astart=10m cload=1.1p fs=2.1158e9
.param c0=1.5p cm=82.26f lm=68.79n rm=0.9145
* Another series resonance fs keeps C0, Cm and the unloaded Q, so Lm and Rm scale from their values
* at 2.1158 GHz above.
.param lm_fs={lm*(2.1158e9/fs)*(2.1158e9/fs)} rm_fs={rm*2.1158e9/fs}
* The kick is a pulse of half an oscillation period in series with Cm. Its rising step starts the
* motional branch at half the amplitude around a shifted rest point, and its falling step at the
* opposite peak doubles the swing and returns the rest point, so no DC offset is left at res to
* relax through the gate bias resistor over hundreds of ns. Each step divides between Cm and the
* capacitance it meets, so Cm is counted in the sum.
.param vkick={astart*(c0 + cload + cm)/cm/2}
.param thalf={0.5/(2.148e9*fs/2.1158e9)}

* flip-chip bumps
lbump1 res b1 50p
rbump1 b1 top 0.1
cbump1 res vss 30f
lbump2 res_gnd b2 50p
rbump2 b2 bot 0.1
cbump2 res_gnd vss 30f

* Butterworth-Van Dyke model
c0 top bot {c0}
vkick top m0 pwl(0 0 5p {vkick} {thalf} {vkick} {thalf + 5p} 0)
cm m0 m1 {cm}
lm m1 m2 {lm_fs}
rm m2 bot {rm_fs}
.ends

* static arm only, for the core's spurious modes
.subckt falrin_resonator_static res res_gnd vss top bot params: kick=50m
lbump1 res b1 50p
rbump1 b1 top 0.1
cbump1 res vss 30f
lbump2 res_gnd b2 50p
rbump2 b2 bot 0.1
cbump2 res_gnd vss 30f
vkick top k0 pwl(0 0 5p {kick} 10p 0)
c0 k0 bot 1.5p
.ends

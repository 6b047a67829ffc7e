* Falrin analog top
.subckt falrin_analog vdd vss res pd_a clk_en clk_out clk_div amp_ok
xpd vdd vss pd_a en enb vddm vddf nbias ncas pbias vgcore falrin_pd
xref vdd vss en enb nbias ncas pbias vgcore icore amp_ok falrin_ref
xcore vddc vss res icore ncas vgcore falrin_core
xdet vdd vss res nbias pbias en amp_ok falrin_det
xbuf vss vddm vddf res nbias clk_int falrin_buf
xgate vddf vss clk_int clk_en amp_ok clk_out clk_div falrin_gate
xdecap vdd vss vddc falrin_decap

* estimated route loads between blocks
* Each block is about 100 um across. Routes are taken at 0.2 fF/um, and res at 0.1 fF/um because it
* runs alone with a track of space on each side.
XCW1 res vss cparasitic c=6f $ about 60 um from the core's gate to the detector and buffer inputs, which face it, about 40 ppm of pull
XCW2 nbias vss cparasitic c=30f $ about 150 um from the reference to the detector, the buffer and the clamp
XCW3 ncas vss cparasitic c=10f $ about 50 um from the reference to the core and the clamp
XCW4 pbias vss cparasitic c=20f $ about 100 um from the reference to the detector and the clamp
XCW5 vgcore vss cparasitic c=10f $ about 50 um from the reference to the core and the clamp
XCW6 icore vss cparasitic c=6f $ about 30 um, the reference sits next to the core's pins
XCW7 en vss cparasitic c=30f $ about 150 um from the switches to the reference and the detector
XCW8 enb vss cparasitic c=20f $ about 100 um from the switches to the reference
XCW9 vddm vss cparasitic c=15f $ about 100 um of 4 um strap to the buffer's first stage
XCW10 vddf vss cparasitic c=30f $ about 200 um of 4 um strap to the buffer's chain and the gate
XCW11 clk_int vss cparasitic c=4f $ about 20 um, the buffer and the gate abut
XCW12 amp_ok vss cparasitic c=40f $ about 200 um from the detector to the gate, the reference and the sequencer
XCW13 clk_en vss cparasitic c=20f $ about 100 um from the sequencer to the gate
XCW14 clk_out vss cparasitic c=10f $ about 50 um from the gate to the macro pin
XCW15 clk_div vss cparasitic c=20f $ about 100 um from the gate to the sequencer
XCW16 pd_a vss cparasitic c=20f $ about 100 um from the sequencer to the switches
XCW17 vddc vss cparasitic c=10f $ about 50 um of 10 um strap from the filter to the core's drain
.ends

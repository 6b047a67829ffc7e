* Falrin macro in its bench
* The deck supplies vdd (through its feed), pdsrc and the .param astart.

* resonator, kicked to astart at t = 0
* The kick divides by the load at res, 0.98 pF from the core's 2150.6 MHz at typ.
.param resonator_fs=2.1158e9
xres res 0 0 falrin_resonator astart={astart} cload=0.98p fs={resonator_fs}

* power-down pin through a driver resistance
rpd pdsrc pd 1k
cpd pd 0 5f

* macro and sequencer
xana vdd 0 res pd_a clk_en clk_out clk_div amp_ok falrin_analog
* The routed sequencer launches clk_en 0.30 to 0.82 ns after its clk_div pin (its clock gate and
* flop, fast and slow Liberty corners with the 5 % derate). The bench's own buffers and bridges take
* about 0.1 to 0.2 ns of that, so a bench row sweeps c2q from 0.17 to 0.65 ns. current.sp defines falrin_seq_cosim over the synthesised kit cells
* in place of the d_cosim model, so keep its ports in step with this line.
.param c2q=10p
xseq vdd 0 pd clk_div amp_ok clk_en clk_ready pd_a falrin_seq_cosim clock_to_output={c2q}
cload clk_out 0 50f

* The operating point holds the prescaler's clock low, and the transient releases it at t = 0. With res at
* rest, the buffer's self-biased stages sit at their trip points and its last inverter may too (mismatch
* sample 10 at typ: o4 at 0.48 V); the prescaler's flip-flops on a mid-rail clock left ngspice without an
* operating point, and its transient search ran past 30 minutes.
.ic v(xana.clk_int)=0

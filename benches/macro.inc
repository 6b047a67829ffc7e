* Falrin macro in its bench
* The deck supplies vdd (through its feed), pdsrc and the .param astart.

* resonator, kicked to astart at t = 0
xres res 0 0 falrin_resonator astart={astart} cload=1.1p

* power-down pin through a driver resistance
rpd pdsrc pd 1k
cpd pd 0 5f

* macro and sequencer
xana vdd 0 res pd_a clk_en clk_out clk_div amp_ok falrin_analog
xseq vdd 0 pd clk_div amp_ok clk_en clk_ready pd_a falrin_seq_cosim
cload clk_out 0 50f

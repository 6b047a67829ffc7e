* Falrin sequencer through d_cosim

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt falrin_seq_cosim vdd vss pd clk_div amp_ok clk_en clk_ready pd_a
+ clock_to_output=10p

* Load the analog nets with real gates
xin_clk clk_div_gate clk_div vdd vss sg13g2_buf_1
xin_amp amp_ok_gate amp_ok vdd vss sg13g2_buf_1
xin_pd pd_gate pd vdd vss sg13g2_buf_1

* Cross into the logic
* The bridges take absolute levels, so they follow the deck's vdd. Every delay
* is set here because XSPICE defaults to 1 ns. clock_to_output stands for the
* clock gate and flip-flops' own delay (macro.inc gives its range) and applies
* to every output of the logic.
.model falrin_seq_adc adc_bridge(in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p)
.model falrin_seq_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=10p t_fall=10p)
.model falrin_seq_logic d_cosim(simulation="/usr/local/lib/ngspice/ivlng.so"
+ sim_args=["$ROOT/build/cosim/falrin_seq.vvp"] delay={clock_to_output})

aadc [clk_div_gate amp_ok_gate pd_gate] [clk_div_d amp_ok_d pd_d] falrin_seq_adc
aseq [clk_div_d amp_ok_d pd_d] [clk_en_d clk_ready_d pd_a_d] falrin_seq_logic
adac [clk_en_d clk_ready_d pd_a_d] [clk_en_raw clk_ready_raw pd_a_raw] falrin_seq_dac

* Drive the analog side through kit buffers
xout_en clk_en clk_en_raw vdd vss sg13g2_buf_1
xout_ready clk_ready clk_ready_raw vdd vss sg13g2_buf_1
xout_pd pd_a pd_a_raw vdd vss sg13g2_buf_1

.ends falrin_seq_cosim

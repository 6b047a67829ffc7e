Falrin sequencer d_cosim demo

.param vdd=1.2
.include falrin_seq_cosim.inc

* Supply
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.2
vground vss 0 0

* Drive the sequencer through 100 Ohm
vclk clk_source vss pulse(0 {vdd} 1n 50p 50p 881p 1.862n)
rclk clk_source clk_div 100
vamp amp_source vss pwl(0 0 20n 0 20.05n {vdd})
ramp amp_source amp_ok 100
vpd pd_source vss pwl(0 0 150n 0 150.05n {vdd})
rpd pd_source pd 100

xseq vdd vss pd clk_div amp_ok clk_en clk_ready pd_a falrin_seq_cosim

* Load the outputs with kit cells
xload_en clk_en_load clk_en vdd vss sg13g2_inv_1
xload_ready clk_ready_load clk_ready vdd vss sg13g2_buf_1
xload_pd pd_a_load pd_a vdd vss sg13g2_inv_1

.control
save v(vdd) v(amp_ok) v(pd) v(clk_en) v(clk_ready) v(pd_a)
tran 10p 180n

* Measure the output edges
let vhalf = v(vdd)[0] / 2
let t_clk_en = -1
let t_ready = -1
let t_pd_a = -1
meas tran t_clk_en when v(clk_en)=vhalf rise=1
meas tran t_ready when v(clk_ready)=vhalf rise=1
meas tran t_pd_a when v(pd_a)=vhalf rise=1

* Stop on a missing edge
if t_clk_en < 0 | t_ready < 0 | t_pd_a < 0
  echo "demo error: an output edge was not found"
  quit 1
end

let t_clk_en_ns = t_clk_en * 1e9
let t_ready_ns = t_ready * 1e9
let t_pd_a_ns = t_pd_a * 1e9
print t_clk_en_ns t_ready_ns t_pd_a_ns
.endc

.end

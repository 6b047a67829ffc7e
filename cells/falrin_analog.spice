* Falrin analog top
.subckt falrin_analog vdd vss res pd_a clk_en clk_out clk_div amp_ok
xpd vdd vss pd_a en enb vddm vddf nbias ncas pbias vgcore falrin_pd
xref vdd vss en enb nbias ncas pbias vgcore icore falrin_ref
xcore vdd vss res icore ncas vgcore falrin_core
xdet vdd vss res nbias pbias en amp_ok falrin_det
xbuf vss vddm vddf res nbias clk_int falrin_buf
xgate vddf vss clk_int clk_en amp_ok clk_out clk_div falrin_gate
xdecap vdd vss falrin_decap
.ends

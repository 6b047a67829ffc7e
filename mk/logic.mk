# Sequencer logic

COSIM_VVP := build/cosim/falrin_seq.vvp
COSIM_DEMO := build/cosim/demo
OSDI_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
SEQ_VERILOG := build/logic/falrin_seq.v
SEQ_SPICE := build/logic/falrin_seq.spice
SEQ_LIBERTY := $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQ_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
SEQ_PORTS := clk_div amp_ok pd clk_en clk_ready pd_a
SEQ_DONT_USE := $(foreach cell,sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2,-dont_use $(cell))

.PHONY: logic cosim_demo

# Build the d_cosim image
# ivlng.so loads its VPI module (ivlng.vpi) at run time, so the image needs
# no -m option. FALRIN_COSIM gives the registers their time-zero reset edge.
$(COSIM_VVP): rtl/falrin_seq.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -DFALRIN_COSIM -s falrin_seq -o $@ $<

# Synthesise the sequencer to kit cells
# Yosys alone maps the RTL with the flow's typical Liberty and its platform's
# dont-use cells, because the flow's own netlist needs the whole place and route.
$(SEQ_VERILOG): rtl/falrin_seq.sv
	@mkdir -p $(dir $@)
	yosys -q -l build/logic/falrin_seq_synth.log -p "read_liberty -lib $(SEQ_LIBERTY); \
	  read_slang $<; synth -top falrin_seq -flatten; \
	  dfflibmap -liberty $(SEQ_LIBERTY) $(SEQ_DONT_USE); abc -liberty $(SEQ_LIBERTY) $(SEQ_DONT_USE); \
	  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; opt_clean -purge; \
	  check -assert; write_verilog -noattr $@"

# Write its transistor netlist for the power-down current bench
# The ports keep the RTL's order, which the benches instantiate.
$(SEQ_SPICE): $(SEQ_VERILOG) scripts/verilog_to_spice.py
	python3 scripts/verilog_to_spice.py $< $(SEQ_CELLS) --ports $(SEQ_PORTS) --out $@

# Run the testbenches
logic:
	bash scripts/logic_bench.sh

# Run the d_cosim demo in plain ngspice
# The copy gets the typical models and a .vvp path relative to its own
# folder, because ngspice lowercases string parameters such as sim_args.
cosim_demo: $(COSIM_VVP)
	@mkdir -p $(COSIM_DEMO)
	sed 's|\$$ROOT|../../..|' cosim/falrin_seq_cosim.inc > $(COSIM_DEMO)/falrin_seq_cosim.inc
	{ sed -n 1p cosim/demo.sp; \
	  echo ".lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt"; \
	  sed 1d cosim/demo.sp; } > $(COSIM_DEMO)/demo.sp
	{ echo "set num_threads=1"; \
	  for model in $(OSDI_DIR)/*.osdi; do echo "osdi $$model"; done; } > $(COSIM_DEMO)/.spiceinit
	cd $(COSIM_DEMO) && ngspice -b demo.sp > demo.log 2>&1 || { tail -n 20 demo.log; exit 1; }
	grep -E '^t_[a-z_]+_ns = ' $(COSIM_DEMO)/demo.log

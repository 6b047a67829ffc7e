# Sequencer logic

COSIM_VVP := build/cosim/falrin_seq.vvp
COSIM_DEMO := build/cosim/demo
OSDI_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi

.PHONY: logic cosim_demo

# Build the d_cosim image
# ivlng.so loads its VPI module (ivlng.vpi) at run time, so the image needs
# no -m option. FALRIN_COSIM gives the registers their time-zero reset edge.
$(COSIM_VVP): rtl/falrin_seq.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -DFALRIN_COSIM -s falrin_seq -o $@ $<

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

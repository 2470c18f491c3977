PYTHON   ?= python3
IVERILOG ?= iverilog
YOSYS    ?= yosys
PDK_ROOT ?= /opt/pdk

LOGIC_KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
LOGIC_KIT_SPICE   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
LOGIC_KIT_LIB     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_RTL         := rtl/capo_null_cal.sv
LOGIC_COSIM       := rtl/capo_null_cal_cosim.sv

.PHONY: logic synth

# the d_cosim model, then the self-checking testbench and the reset tests
logic: build/logic/capo_null_cal.vvp
	PDK_ROOT=$(PDK_ROOT) python3 benches/logic_bench.py --out build/logic/bench

# The kit's functional Verilog supplies the model of sky130_fd_sc_hd__dlclkp_1;
# -s picks the wrapper as the only root, because d_cosim takes one vector each way.
build/logic/capo_null_cal.vvp: $(LOGIC_RTL) $(LOGIC_COSIM) mk/logic.mk
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s capo_null_cal_cosim -o $@ \
	    $(LOGIC_COSIM) $(LOGIC_RTL) $(LOGIC_KIT_VERILOG)/primitives.v $(LOGIC_KIT_VERILOG)/sky130_fd_sc_hd.v

synth: build/synth/capo_null_cal_gates.spice

build/synth/capo_null_cal.v build/synth/capo_null_cal.json &: $(LOGIC_RTL) scripts/synth_logic.tcl mk/logic.mk
	@mkdir -p build/synth
	PDK_ROOT=$(PDK_ROOT) $(YOSYS) -q -l build/synth/yosys.log -c scripts/synth_logic.tcl

build/synth/capo_null_cal_gates.spice: build/synth/capo_null_cal.json scripts/netlist_to_spice.py
	$(PYTHON) scripts/netlist_to_spice.py $< $(LOGIC_KIT_SPICE) $@

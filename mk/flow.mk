FLOW_HOME    ?= /opt/orfs/flow
FLOW_RESULTS := build/flow/results/sky130hd/capo_null_cal/base
FLOW_INPUTS  := $(LOGIC_RTL) flow/run.sh flow/config.mk flow/constraint.sdc \
                flow/write_cell_netlist.tcl

.PHONY: flow

flow: build/flow/capo_null_cal_gates.spice

# run.sh starts from an empty build/flow, so the whole flow reruns on any change
$(FLOW_RESULTS)/6_final.odb $(FLOW_RESULTS)/6_final_cells.v &: $(FLOW_INPUTS)
	FLOW_HOME=$(FLOW_HOME) PDK_ROOT=$(PDK_ROOT) flow/run.sh

build/flow/capo_null_cal_cells.json: $(FLOW_RESULTS)/6_final_cells.v
	$(YOSYS) -q -p "read_liberty -lib $(LOGIC_KIT_LIB); read_verilog $<; hierarchy -top capo_null_cal; select capo_null_cal; write_json -selected $@"

# the powerdown bench presets the flip-flops to states that Icarus reads off the same netlist
build/flow/capo_null_cal_states.txt: build/flow/capo_null_cal_cells.json $(FLOW_RESULTS)/6_final_cells.v scripts/logic_states.py scripts/netlist_to_spice.py | venv
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) scripts/logic_states.py $< $(FLOW_RESULTS)/6_final_cells.v $@

build/flow/capo_null_cal_gates.spice: build/flow/capo_null_cal_cells.json build/flow/capo_null_cal_states.txt scripts/netlist_to_spice.py | venv
	$(PYTHON) scripts/netlist_to_spice.py $< $(LOGIC_KIT_SPICE) $@ --states build/flow/capo_null_cal_states.txt

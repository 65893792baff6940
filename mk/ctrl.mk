# ============================================================================
# ctrl.mk: controller flow, SPICE netlist and cosim build
# ============================================================================
# Included by the project Makefile, run from the project root.

CTRL_KIT         := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CTRL_LIBERTY     := $(CTRL_KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CTRL_KIT_SPICE   := $(CTRL_KIT)/spice/sky130_fd_sc_hd.spice
CTRL_KIT_VERILOG := $(CTRL_KIT)/verilog/primitives.v $(CTRL_KIT)/verilog/sky130_fd_sc_hd.v

CTRL_FLOW        := build/flow
CTRL_NETLIST     := $(CTRL_FLOW)/results/sky130hd/holsram16_ctrl/base/6_final.v
CTRL_GATES       := build/spice/holsram16_ctrl_gates.sp
CTRL_COSIM       := build/cosim/holsram16_pattern.vvp

# subcircuit pins in the RTL's port order, as the benches instantiate it
CTRL_PORTS       := clk rst_n ce we addr din act wr a_q d_q ready

.PHONY: ctrl-flow ctrl-spice ctrl-cosim ctrl-smoke

ctrl-flow: $(CTRL_NETLIST)
ctrl-spice: $(CTRL_GATES)
ctrl-cosim: $(CTRL_COSIM)

# stock OpenROAD flow, the script that the flow bench runs
$(CTRL_NETLIST): rtl/holsram16_ctrl.sv $(wildcard flow/*)
	@test -n "$(FLOW_HOME)" || { echo "ctrl.mk: FLOW_HOME is not set"; exit 1; }
	rm -rf $(CTRL_FLOW)
	mkdir -p build
	$(TCLSH) flow/run_flow.tcl $(CTRL_FLOW) > $(CTRL_FLOW).log
	cat $(CTRL_FLOW).log

# kit cells as SPICE instances, from the flow's final netlist
# 6_final.v already leaves out fill, tap and antenna diode cells (the flow
# placed no diode); the converter drops any cell whose kit subcircuit
# holds no device and keeps the rest, decaps and tie cells too, since each
# loads a rail or a net.
$(CTRL_GATES): $(CTRL_NETLIST) generators/gates_to_spice.tcl
	mkdir -p build/spice
	$(TCLSH) generators/gates_to_spice.tcl $(CTRL_NETLIST) $(CTRL_KIT_SPICE) $(CTRL_LIBERTY) \
	    $@ holsram16_ctrl_gates "$(CTRL_PORTS)"

# Icarus image for d_cosim
# The kit's functional models supply the address and act_rise flip-flops,
# which the RTL places as kit cells. They run without the kit's unit delay
# (1 ns on kit cells alone), which would put a_q and act 1 ns behind d_q and
# wr; d_cosim's own delay moves every output together.
$(CTRL_COSIM): rtl/holsram16_pattern_driver.sv rtl/holsram16_ctrl.sv
	mkdir -p build/cosim
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s holsram16_pattern_driver -o $@ \
	    rtl/holsram16_pattern_driver.sv rtl/holsram16_ctrl.sv $(CTRL_KIT_VERILOG)

# d_cosim link check: the loopback stand-in gives 256 of 512 bits
ctrl-smoke: $(CTRL_COSIM)
	sed 's|\$$ROOT|$(CURDIR)|g' benches/cosim_smoke.sp > build/cosim/cosim_smoke.sp
	cd build/cosim && ngspice -b cosim_smoke.sp > cosim_smoke.log 2>&1
	@grep -E '^bits_ok +=' build/cosim/cosim_smoke.log
	@grep -Eq '^bits_ok += +2\.56000e\+02' build/cosim/cosim_smoke.log

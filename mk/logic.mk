LOGIC_RTL     := rtl/sar_controller.sv
COSIM_DIR     := build/cosim
LOGIC_DIR     := build/logic
VERILATOR     ?= verilator
IVERILOG      ?= iverilog
VVP           ?= vvp
NGSPICE       ?= ngspice

.PHONY: cosim logic-bench logic-reset

# CO-SIMULATION LIBRARY
# vlnggen names the library after the first .v argument, so the wrapper is
# linked in under that extension. The port order it finds is checked, because
# d_cosim maps nodes to bits by that order alone.
cosim: $(COSIM_DIR)/newsar_cosim.so

$(COSIM_DIR)/newsar_cosim.so: rtl/newsar_cosim.sv $(LOGIC_RTL)
	rm -rf $(COSIM_DIR)/newsar_cosim_obj_dir $@
	mkdir -p $(COSIM_DIR)
	ln -sf ../../rtl/newsar_cosim.sv $(COSIM_DIR)/newsar_cosim.v
	cd $(COSIM_DIR) && $(NGSPICE) vlnggen -- --top-module newsar_cosim \
	  newsar_cosim.v ../../rtl/sar_controller.sv > vlnggen.log 2>&1
	test "$$(grep -o 'out_bus[0-9],[0-9]*,0' $(COSIM_DIR)/newsar_cosim_obj_dir/outputs.h \
	  | tr '\n' ' ')" = 'out_bus0,25,0 out_bus1,22,0 ' || (rm -f $@; \
	  echo 'cosim: unexpected output port order' >&2; exit 1)
	test -f $@

# LOGIC BENCH
$(LOGIC_DIR)/obj/logic_bench: tb/logic_bench.sv $(LOGIC_RTL)
	mkdir -p $(LOGIC_DIR)
	$(VERILATOR) --binary --timing -Wno-fatal --top-module logic_bench \
	  -Mdir $(LOGIC_DIR)/obj -o logic_bench tb/logic_bench.sv $(LOGIC_RTL) \
	  > $(LOGIC_DIR)/build.log 2>&1 || (cat $(LOGIC_DIR)/build.log >&2; exit 1)

logic-bench: $(LOGIC_DIR)/obj/logic_bench
	$(LOGIC_DIR)/obj/logic_bench +verilator+quiet > $(LOGIC_DIR)/run.log 2>&1; \
	  status=$$?; grep -v '^- ' $(LOGIC_DIR)/run.log; exit $$status

# RESET TEST
$(LOGIC_DIR)/reset_test.vvp: tb/reset_test.sv $(LOGIC_RTL)
	mkdir -p $(LOGIC_DIR)
	$(IVERILOG) -g2012 -o $@ tb/reset_test.sv $(LOGIC_RTL) > $(LOGIC_DIR)/reset_build.log 2>&1 \
	  || (cat $(LOGIC_DIR)/reset_build.log >&2; exit 1)

logic-reset: $(LOGIC_DIR)/reset_test.vvp
	$(VVP) -n $< > $(LOGIC_DIR)/reset.log 2>&1; \
	  status=$$?; grep -v -e '^VCD' -e '\$$finish' $(LOGIC_DIR)/reset.log; exit $$status

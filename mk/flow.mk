FLOW_WORK   := build/flow
FLOW_INPUTS := rtl/sar_controller.sv flow/config.mk flow/constraint.sdc \
               flow/post_cts.tcl flow/corner_slack.tcl flow/typical.tcl flow/output_delay.tcl \
               flow/run.sh

.PHONY: flow flow-figures controller-delays

# IMPLEMENTATION
# The stamp starts a fresh run whenever the RTL or any part of the flow
# changes, because the stock flow tracks neither its config nor its hooks.
flow: $(FLOW_WORK)/flow.done

$(FLOW_WORK)/flow.done: $(FLOW_INPUTS)
	rm -f $@
	flow/run.sh
	touch $@

# FIGURES
flow-figures: $(FLOW_WORK)/flow.done
	@flow/figures.sh

# CONTROLLER DELAYS
# The converter bench applies the routed controller's clock-to-output delays
# from benches/controller_delays.txt, which this target writes again.
controller-delays: $(FLOW_WORK)/flow.done
	python3 -m newsar.delays write

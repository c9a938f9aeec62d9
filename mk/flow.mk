FLOW_WORK   := build/flow
FLOW_INPUTS := rtl/sar_controller.sv flow/config.mk flow/constraint.sdc \
               flow/post_cts.tcl flow/corner_slack.tcl flow/typical.tcl flow/run.sh

.PHONY: flow flow-figures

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

SIGNOFF_CONFIG := signoff/newsar.toml
ARRAY_CONFIG := signoff/dac_array.toml
CORNER ?= tt
DRAWN := array-gds switch-gds comparator-gds bias-gds

include mk/logic.mk
include mk/flow.mk
include mk/array.mk
include mk/switch.mk
include mk/comparator.mk
include mk/bias.mk
include mk/datasheet.mk
include mk/study.mk

.PHONY: all typ corners model crossings test pytest signoff signoff-newsar signoff-switch signoff-comparator \
  pending clean datasheet datasheet-check

all: cosim

typ: cosim $(DRAWN)
	signoff sim $(SIGNOFF_CONFIG) converter --corner tt

# Each corner runs the converter's five fixed-seed mismatch samples as well.
corners: cosim $(DRAWN)
	signoff sim $(SIGNOFF_CONFIG) converter --corner tt
	signoff sim $(SIGNOFF_CONFIG) converter --corner ss
	signoff sim $(SIGNOFF_CONFIG) converter --corner ff

model: $(DRAWN)
	signoff sim $(SIGNOFF_CONFIG) model --corner $(CORNER)

# CORNER CROSSINGS
# Each block bench once at the crossings beyond the sign-off corners, outside CI.
CROSSING_BENCHES := comparator comparator_noise preamp startup bridge sample_switch
CROSSING_CORNERS := ss_hot_low ff_hot_low ff_cold_high ss_passives_low ff_passives_high

crossings: $(DRAWN)
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	  signoff sim benches/crossings.toml $$bench --corner $$corner || exit 1; done; done

pytest:
	python3 -m pytest -q tests

# The switch and comparator configurations run beside the converter's, one
# core each, so that the whole run stays within CI's 30 minutes. -O keeps
# each run's report in one piece. MAKEFLAGS is cleared for signoff, because
# the stock OpenROAD flow under the flow bench breaks when it inherits the
# job server.
signoff: cosim $(DRAWN)
	signoff run $(ARRAY_CONFIG)
	$(MAKE) --no-print-directory -j 3 -O signoff-newsar signoff-switch signoff-comparator

signoff-newsar:
	MAKEFLAGS= MFLAGS= signoff run $(SIGNOFF_CONFIG)

signoff-switch:
	MAKEFLAGS= MFLAGS= signoff run $(SWITCH_CONFIG) -j 1

signoff-comparator:
	MAKEFLAGS= MFLAGS= signoff run $(COMPARATOR_CONFIG) -j 1

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: pytest pending signoff datasheet-check

clean:
	rm -rf build

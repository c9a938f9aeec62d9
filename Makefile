SIGNOFF_CONFIG := signoff/newsar.toml
ARRAY_CONFIG := signoff/dac_array.toml
CORNER ?= tt
DRAWN := array-gds switch-gds

include mk/logic.mk
include mk/flow.mk
include mk/array.mk
include mk/switch.mk
include mk/comparator.mk
include mk/bias.mk
include mk/datasheet.mk
include mk/study.mk

.PHONY: all typ corners model crossings test pytest signoff pending clean datasheet datasheet-check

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

signoff: cosim $(DRAWN)
	signoff run $(ARRAY_CONFIG)
	signoff run $(SWITCH_CONFIG)
	signoff run $(SIGNOFF_CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: pytest pending signoff datasheet-check

clean:
	rm -rf build

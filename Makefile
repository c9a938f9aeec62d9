SIGNOFF_CONFIG := signoff/newsar.toml
CORNER ?= tt

include mk/logic.mk
include mk/flow.mk

.PHONY: all typ corners model test pytest signoff pending clean

all: cosim

typ: cosim
	signoff sim $(SIGNOFF_CONFIG) converter --corner tt

corners: cosim
	signoff sim $(SIGNOFF_CONFIG) converter --corner tt
	signoff sim $(SIGNOFF_CONFIG) converter --corner ss
	signoff sim $(SIGNOFF_CONFIG) converter --corner ff
	signoff sim $(SIGNOFF_CONFIG) converter --corner tt --samples 5

model:
	signoff sim $(SIGNOFF_CONFIG) model --corner $(CORNER)

pytest:
	python3 -m pytest -q tests

signoff: cosim
	signoff run $(SIGNOFF_CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: pytest pending signoff

clean:
	rm -rf build

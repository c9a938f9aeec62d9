SWITCH_CONFIG := signoff/sample_switch.toml

.PHONY: switch switch-gds switch-figure

# DRAWN SAMPLING SWITCH
switch-gds:
	$(PYTHON_EXE) layout/sample_switch.py

switch: switch-gds array-gds
	signoff run $(SWITCH_CONFIG)

switch-figure: switch-gds
	$(PYTHON_EXE) layout/plot.py sample_switch

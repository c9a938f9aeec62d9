PYTHON_EXE ?= python3
COMPARATOR_CONFIG := signoff/comparator.toml

.PHONY: comparator comparator-gds comparator-figure

# DRAWN COMPARATOR
# Both cells are redrawn on every call, as the array is, so that a patched
# script is never judged on an old GDS.
comparator-gds:
	$(PYTHON_EXE) layout/comparator.py

comparator: comparator-gds bias-gds
	signoff run $(COMPARATOR_CONFIG)

comparator-figure: comparator-gds
	$(PYTHON_EXE) layout/plot.py preamp
	$(PYTHON_EXE) layout/plot.py latch

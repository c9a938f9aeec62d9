PYTHON_EXE ?= python3

.PHONY: array array-gds array-figure

# DRAWN ARRAY
# The script takes well under a second, so the GDS is always redrawn rather
# than tracked, and a patched copy of the script is never judged on an old GDS.
array-gds:
	$(PYTHON_EXE) layout/dac_array.py

array: array-gds
	signoff run $(ARRAY_CONFIG)

array-figure: array-gds
	$(PYTHON_EXE) layout/plot.py dac_array

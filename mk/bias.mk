.PHONY: bias-gds bias-figure

# DRAWN BIAS
# Every newsar and comparator run extracts the drawn bias, so the cell joins
# the drawn blocks that those targets build first.
DRAWN += bias-gds

bias-gds:
	$(PYTHON_EXE) layout/bias.py

comparator: bias-gds

bias-figure: bias-gds
	$(PYTHON_EXE) layout/plot.py bias

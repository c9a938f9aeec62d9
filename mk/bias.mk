.PHONY: bias-gds bias-figure

# DRAWN BIAS
bias-gds:
	$(PYTHON_EXE) layout/bias.py

bias-figure: bias-gds
	$(PYTHON_EXE) layout/plot.py bias

DATASHEET_RUN := build/signoff

# DATASHEET
# A missing run is made first, which takes about 25 minutes. The generator runs
# under python3, where matplotlib is installed, and not under PYTHON_EXE, which
# the array scripts may point at a klayout Python without it.
datasheet:
	@if ! ls $(DATASHEET_RUN)/newsar/report.json $(DATASHEET_RUN)/dac_array/report.json \
	  $(DATASHEET_RUN)/sample_switch/report.json $(DATASHEET_RUN)/comparator/report.json >/dev/null 2>&1; then \
	  echo "datasheet: no sign-off run in $(DATASHEET_RUN), running make signoff"; \
	  $(MAKE) signoff || exit 1; \
	fi
	python3 -m newsar.datasheet --run $(DATASHEET_RUN) --out doc

# CHECK IN CI
# The datasheet of the run that make test has just made, written under build/
# so that the committed one is not touched.
datasheet-check:
	python3 -m newsar.datasheet --run $(DATASHEET_RUN) --out build/datasheet

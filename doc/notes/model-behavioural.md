# Behavioural model

The model (newsar/model.py) converts with the controller's own arithmetic around an analog front end whose parameters come from block simulations at the same corner and mismatch sample. `python3 -m newsar.model` runs the block simulations in `$SIGNOFF_DIR`, builds the front end, calibrates once and measures the figures.

## Front end

The comparator sees the held top-plate difference minus the steps of the capacitors lowered so far. Every parameter below is taken from ngspice on the cells, with the corner header and the cell netlist included.

| Parameter | Simulation | Notes |
|---|---|---|
| Step of each of the 26 capacitors (fraction of vref) | transient, both dac_array instances with the four sampling gates off, the preamp, bias and latch; each bottom plate lowered for 3 ns in turn after the top plates float | the differential step, so bridge, sub-node and top-plate parasitics and any coupling through the preamp input are included |
| Top-plate capacitance per side | the same transient, 100 fC into each floating top plate | sets kT/C |
| Tracking time constant tau(v) per side | tracked 4 MHz full-scale transient of sample_switch into the arrays through 50 ohm, fitted as source minus top = tau(top) d(top)/dt with tau quadratic | the model reproduces the transient's HD2 and HD3 within 0.2 dB |
| Comparator noise | benches/comparator_noise.sp at this corner | an estimate from .noise |
| Comparator offset and trim step | operating point of the preamp at trim codes 0, 32 and 63, referred to its input by its gain at 1 kHz | the latch offset is left out |

Each sampled pin is the input minus tau(v) times its slope, plus kT/C. Each decision adds Gaussian comparator noise from a numpy generator seeded by `SIGNOFF_SEED` (1 when unset). Measurement frames take their own noise (noise_cal_v, the preamp's quiet setting) when the comparator results give one, and the conversion noise otherwise; the trim search and the offset frames take the conversion noise.

## Controller

The controller is copied frame by frame from rtl/sar_controller.sv: the trim search, both offset frames, the sub-DAC frames and the restoring divider, the C3 frames with the deferred sub-DAC decisions, the C2 and C1 frames, the offset decode and the correction with its rounding and clipping. With the array of the Verilator logic bench it stores every register and trim code that the RTL stores there and gives the same codes (tests/cases/logic_bench_registers.csv).

## Figures

DNL, INL and missing codes come from the histogram of a uniform ramp of 2^20 conversions from -1.06 to +1.06 V, before calibration (reset weights) and after it. The end codes that take the overdrive are left out of DNL and INL. missing_codes counts every code of 0 to 1023 that never occurs, including those beyond the reachable range. sndr_db is the coherent FFT of 8192 conversions of a -0.5 dBFS tone at 4093/8192 of 8 MS/s (3.997 MHz).

The log and model_details.txt also hold the ideal-array DNL (dnl_ideal_lsb, whole-unit capacitors with this sample's sub unit and exactly stored weights) and each stored weight's error against the block simulation, on the code scale that C7 sets (c1_error_lsb, c2_error_lsb, c3_error_lsb, sub_unit_error_lsb).

`newsar.model.dc_codes(array, vref, inputs_v)` returns the noiseless, calibrated codes for the given DC inputs on the weights of an array simulation, and `dc_fine_codes` the same codes before the controller's final shift. The converter bench runs the same block decks as the model bench, in its own `model_blocks` folder, and passes their results. The effects that the front end is built from, and how each is switched off, are in the note on model effects.

Note that ngspice draws mismatch per instance in netlist order, so the weight simulation sees a draw of the same seed but not the devices of the whole-converter netlist.

Design review
=============

Cases R1 to R9 come from the design review of the architecture plan and
cases S1 to S3 from a second reading of it. Findings A1 to A7 come from the
review of the first cut against the plan's second revision, and B1 to B5
from the review of the third revision. C1 comes from a converter run at
the routed controller's delay. All worked concrete cases by hand,
with no simulation. Every case from R1 to A7 has a fix in the design as
built. Of B1 to B5, B4 is fixed, B1, B2 and B3 (at ss) are open with the
rows that cover them listed in signoff/pending, and B5 belongs to the I/Q
pair, which is not built yet. The last column names the test or run that covers
each case and says whether it has run. Figures of R1 to S3 come from the
CI run of 2026-12-24 on a clean clone of commit 16c7e6a unless the row
names another run; figures of A1 to B5 come from the runs of 2026-12-24
that each row names.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R1
     - The sub-DAC step saturated on ordinary comparator offset (6 to 9 mV
       sigma), so the stored sub-DAC weight came out about 30 % high.
     - fatal
     - Six-bit offset trim by successive approximation before any
       measurement; the sub-DAC step has its own calibration-only unit Sx
       (see S3); cal_fault flags a saturated measurement.
     - Logic bench with offsets of +25 and -25 mV and sub-DAC weights of
       1.0, 1.1 and 1.2 Cu (run in CI). Converter mismatch samples print the
       trim code and the stored sub unit (run in CI, met).
   * - R2
     - Weights stored only to half an LSB gave DNL of -0.8 at C3's
       transitions.
     - fatal
     - Two half-unit terminations Sta and Stb take part in every
       measurement, and weights are kept with four fractional bits.
     - Logic bench cases with C3 0.1 LSB heavy and +0.95 LSB offset, and
       the mirror: stored C3 within 0.15 LSB (run in CI).
   * - R3
     - The code range did not hold the +/-0.95 V inputs.
     - fatal
     - Weights are anchored to C7, now at 83/16 LSB (see A3), and the array
       of 98 Cu spans the whole code range with Cp up to 3.5 Cu.
     - Own rows code_range_low and code_range_high (run in CI): codes 7 to
       12 at -0.95 V and 1012 to 1018 at +0.95 V over tt, ss and ff on the
       extracted arrays (``signoff sim signoff/newsar.toml converter``,
       2026-12-24). Met.
   * - R4
     - The sub-DAC node could be driven below ground and followed the input
       pins during calibration.
     - serious
     - The sub node is reset to vref through a pfet in every sampling
       phase.
     - Own row sub_node_minimum (run in CI): at least 0.22 V at tt, ss and
       ff on the extracted arrays (converter runs of 2026-12-24). Met.
   * - R5
     - The preamp tail had no headroom at 0.9 V common mode, ss, 1.62 V,
       -40 C.
     - serious
     - Wide pair with a low-Vdsat tail; redundancy of 35 LSB behind the
       first decision.
     - Preamp design bench (tail_ratio) and the comparator bench starting
       at 0.9 V (run in CI at ss, both temperature ends).
   * - R6
     - Bleed sources from vdda lowered the preamp gain.
     - serious
     - nfet bleed sinks beside the diode loads carry most of the pair
       current.
     - Preamp design bench (gain_min) and comparator_noise (run in CI).
   * - R7
     - A 300 ohm transmission gate could not reach the planned HD3.
     - serious
     - The switch budget is the even part of Ron for HD3 at or below
       -63 dBFS at ss.
     - Own row sampling_hd3 on the sample-switch bench at ss, both
       temperature ends (run in CI). The transmission gate gave -34 dBFS at
       -40 C, because both devices are near threshold at 1.62 V and 0.9 V;
       the gate's nfet is now bootstrapped, which gives -72.4 dBFS at -40 C
       and -72.0 dBFS at 85 C at ss (``signoff sim signoff/newsar.toml
       sample_switch``, 2026-12-24). Met. At the crossing of ff, 85 C and
       1.62 V it gives -60.2 dBFS, listed in signoff/pending.
   * - R8
     - The CI time estimate left out agreement runs and planted faults.
     - serious
     - One converter run per corner, held under 6 minutes on one thread.
     - One typical converter run took 4 min 29 s on one thread. The whole
       CI run on a clean clone took 25 min 27 s on 8 cores on 2026-12-24.
   * - R9
     - The offset was decoded with nominal weights.
     - minor
     - Offset decisions are kept and decoded after the weights are stored.
     - Logic bench (run in CI).
   * - S1
     - With a raw sub step of 1.1 LSB, about 64 codes were missing even
       with perfect weights, because rounding to 10 bits cannot add levels.
     - fatal
     - Main array resized to 46, 25, 13, 7, 4, 2, 1 Cu, so one Cu weighs
       about 5.0 LSB and one sub unit about 0.69 LSB. Rounding to 10 bits
       then gives code widths of 0.69 or 1.38 LSB.
     - Model DNL and missing-code rows (run in CI). The codes 0 to 16 and
       1008 to 1023 lay beyond the array's range until the code unit became
       83/16 LSB; since then the model reaches both end codes and misses no
       code at tt, ss and ff (``signoff sim signoff/newsar.toml model``,
       four samples each, 2026-12-24). Met.
   * - S2
     - Offset and C2 frames ended near 0.2 V common mode, below the
       comparator's specified range.
     - serious
     - Offset frames are ordinary conversions of the common mode; C2 and C3
       frames leave C1 at vref. The lowest calibration common mode is then
       the C1 frame's, about 0.45 V.
     - Logic bench decodes the offset frames as conversions (run in CI).
       Own row comparator_common_mode (run in CI): 0.412 V at ss, the
       lowest corner.
   * - S3
     - Noise after a single trim search left 0.64 LSB of range in the
       sub-DAC step, so about 6 % of parts raised cal_fault.
     - serious
     - One calibration-only sub unit Sx per side, switched as an extra
       decision in the sub-DAC step, adds about 0.7 LSB of range. The
       sub-DAC step takes 10 cycles, and the first code still comes at
       154 cycles.
     - Logic bench with sub-DAC weights of 1.0 to 1.2 Cu (run in CI). The
       transistor runs are noiseless, and the model does not yet count how
       often cal_fault is raised under comparator noise.
   * - A1
     - The DNL budget ignored the code scale and the sign of each weight:
       at 5.2 LSB a unit an ideal array already shows 0.45 to 0.49 LSB of
       DNL, and 0.38 mV of comparator noise leaves 0.14 LSB rms on a stored
       weight.
     - serious
     - Sub-DAC near 1.0 Cu through the bridge (S1 near 0.67 LSB); a quiet
       setting of the preamp in calibration frames, two capacitors switched
       onto its outputs in the trim search and the measurement frames,
       which cuts the noise by a third at no current.
     - Model rows model_dnl and model_missing_codes, and comparator_noise,
       which prints the calibration setting's noise (run in CI). ``signoff
       run signoff/newsar.toml`` in the CI run of 2026-12-24, four samples
       at tt, ss and ff: calibrated DNL 0.41 to 0.60 LSB, ideal-array DNL
       0.33 to 0.47 LSB, no missing code; calibration noise at 0.4 V common
       mode 0.14 mV (ss) to 0.25 mV (ff) against 0.22 to 0.38 mV in
       conversion. Met.
   * - A2
     - No accuracy measure reduced frame quantisation: both frames of a pair
       keep the same error of up to 0.18 LSB.
     - serious
     - A calibration-only quarter unit Sq as the last step of each
       measurement frame; a one-cycle precharge in calibration frames.
     - Logic bench case c3_midway (residue just short of midway between
       odd quarters, stored weight within S1/8) and logic_first_code (run
       in CI): 12 cases, no failure, first code at 154 cycles. Met.
   * - A3
     - A Cp budget of 5 Cu clips the +/-0.95 V inputs under the digital
       code scale.
     - serious
     - Cp at most 3.5 Cu on the extracted array with the gates; the
       converter bench prints Cp beside the codes at +/-0.95 V.
     - Own rows code_range_low and code_range_high on the extracted arrays
       (run in CI); figures in the README's results.
   * - A4
     - Top-plate metal over the C4 to C7 bottom lines adds to their weight,
       about 2.9 LSB at every C6 transition for a bare C7 line.
     - serious
     - Top-plate metal4 only over the capm plates and joined in row gaps
       with only C1 to C3 beside them; odd counts on the axes.
     - Own rows c4_share, c5_share and c6_share of the array_caps bench on
       the extracted array (run in CI): -0.044, -0.033 and -0.006 fF
       against 0.1 fF. Met.
   * - A5
     - Removing all estimated wire loads with the drawn array also removed
       the routes outside it, about 0.4 Cu of Cp.
     - minor
     - spice/wire_loads.spice keeps only the routes outside the drawn cell:
       5 fF on each top plate to the gates and the preamp, 1 fF on each sub
       node to its reset, and the comparator and clock wires.
     - Read against the drawn cell, whose ports sit on its edge, on
       2026-12-24. The extracted array brings its own 12.0 fF of top-plate
       parasitic. No run checks the estimate itself.
   * - A6
     - A vcm budget of 0.1 V let offset frames end near 0.32 V.
     - minor
     - vcm within 0.02 V of 0.9 V at each calibration sample.
     - The converter bench prints vcm_error_mv and cm_offset_min_v (run in
       CI at tt, ss and ff); figures in the README's results.
   * - A7
     - Sizing the nfet dummy from a bench could depart from half-size
       dummies.
     - minor
     - Dummies are half the width of their device at the same length.
     - The sample_switch bench prints hold_error_mv and cm_shift_mv (run in
       CI at tt, ss and ff): at most 0.67 mV held error (ss, 85 C) against
       the plan's 0.5 LSB (about 0.93 mV), and -0.22 to -0.33 mV common-mode
       shift (``signoff sim signoff/newsar.toml sample_switch`` at tt, ss and
       ff, 2026-12-24). Met.
   * - B1
     - Weighting the cross-gated bleed halves for gain makes the preamp
       latch on mismatch: at ss, -40 C and 0.9 V each half has about 76 uS
       against 12 uS for the rest of the node.
     - serious
     - No gain from cancellation. A cascode, a larger diode share and
       larger bleed devices were tried; none kept the comparator rows, so
       the preamp is as before and its gain and margin rows are open.
     - The preamp bench prints the gain and the net load margin at every
       corner and temperature end, with an own row on the margin at ss,
       -40 C over four mismatch samples (run in CI). Gain 4.52 at ff, 85 C
       against 6, margin 0.053 to 0.093 against 0.3 (CI run of commit
       24488ab). Open, in signoff/pending with its recorded attempts.
   * - B2
     - The planned oxide remedies miss where the excess is: the pull-down's
       channel charge at the hold edge, and the boost node's overshoot at
       track start.
     - serious
     - The capacitor bottom is held until the upper node has risen, and
       the pull-down has its own slow drive. No clamp.
     - sampling_oxide on the sample switch bench at every corner (run in
       CI): 1.037 at tt, 1.042 at ss, 1.037 at ff, read on the simulator's
       time points (CI run of commit 24488ab), against 1.068 first built.
       Open, in signoff/pending: the phase nets from clock_gen pass the
       rails by 2 to 5 %. sampling_hd3 is met at ss and at the
       ff, 85 C, 1.62 V crossing (-79.3 dBFS).
   * - B3
     - The model-agreement row had no margin, with a fine difference of
       1.04 LSB at +0.95 V at tt that grew with the input.
     - serious
     - The model takes each step from the charge curve of its own top
       plate, swept in a block simulation; fine codes are built alike on
       both sides from the residual.
     - Own row model_fine_agreement (at most 0.5 LSB) on the converter
       bench at every corner (run in CI): 0.098, 0.575 and 0.147 LSB at
       tt, ss and ff (CI run of commit 24488ab). The trend with the input
       is gone; at ss the transistors' measurement frames store C1 to C3
       up to 0.25 LSB lower than the model, and the row is open in
       signoff/pending.
   * - B4
     - A sub-DAC window of 1.06 to 1.08 Cu fails on mismatch alone.
     - serious
     - The bridge is drawn for 1.07 Cu and the window comes from the
       model's own sweep.
     - Sweep of 1.00 to 1.10 Cu with 20 noise seeds a point in the note on
       the sub-DAC weight; the bridge bench on the extracted array gave
       1.059 to 1.079 Cu over tt, ss, ff and eight mismatch samples
       (commit 54587d9); the model prints the weight of each sample (run in
       CI). The window holds; model_dnl itself stays open in
       signoff/pending.
   * - B5
     - The planned I/Q crosstalk test cannot show crosstalk, because
       full-scale inputs of both signs draw the same reference charge.
     - minor
     - The other channel steps between mid-scale and +/-0.95 V and between
       +0.3 and +0.95 V.
     - Not built yet: belongs to the I/Q pair.
   * - C1
     - With the routed controller's DAC delay the preamp re-amplified the
       last residue; DC error 4.7 LSB at tt.
     - fatal
     - Latch clock held until a delay line passes the DAC move.
     - Converter bench at routed delays (run in CI); ss open.

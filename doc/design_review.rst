Design review
=============

Cases R1 to R9 come from the design review of the architecture plan and
cases S1 to S3 from a second reading of it. Both worked concrete cases by
hand, with no simulation. Every case below has a fix in the design as built.
The last column names the test or run that covers it and says whether it
has run. Figures come from the sign-off run of 2026-12-23 unless the row
names another run.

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
     - Weights are anchored to C7 at 5.0 LSB and the array of 98 Cu spans
       about +/-0.98 V with Cp at 2.5 Cu.
     - Own rows code_range_low and code_range_high (run in CI): codes 19 to
       26 at -0.95 V and 997 to 1005 at +0.95 V over tt, ss and ff.
   * - R4
     - The sub-DAC node could be driven below ground and followed the input
       pins during calibration.
     - serious
     - The sub node is reset to vref through a pfet in every sampling
       phase.
     - Own row sub_node_minimum (run in CI): 0.31 V at ff, the lowest
       corner.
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
       temperature ends (run in CI). Missed: the transmission gate gives
       -34 dBFS at -40 C and -41 dBFS at 85 C, because both devices are near
       threshold at 1.62 V and 0.9 V. The row and model_sndr stay pending; a
       gate with a bootstrapped nfet reached -90 dBFS in a scratch run.
   * - R8
     - The CI time estimate left out agreement runs and planted faults.
     - serious
     - One converter run per corner, held under 6 minutes on one thread.
     - One typical converter run took 4 min 29 s on one thread. The whole
       CI run on a clean clone took 20 min 50 s on 8 cores on 2026-12-23.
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
     - Model DNL and missing-code rows (run in CI). No code inside the
       reached range is missing, and the ideal array gives DNL of about
       0.4 LSB. The row stays pending because the codes 0 to 16 and 1008 to
       1023 lie beyond the array's range of about 0.967 V, a separate cause.
   * - S2
     - Offset and C2 frames ended near 0.2 V common mode, below the
       comparator's specified range.
     - serious
     - Offset frames are ordinary conversions of the common mode; C2 and C3
       frames leave C1 at vref. The lowest calibration common mode is then
       the C1 frame's, about 0.45 V.
     - Logic bench decodes the offset frames as conversions (run in CI).
       Own row comparator_common_mode (run in CI): 0.414 V at ss, the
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

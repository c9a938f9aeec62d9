# onb driven past the rails by its own tracks

## Failure

The first single-channel drawing raised oxide_ratio at ss from 1.042 (schematic) to 1.074, and the figure was set by the phase nets (phase_ratio 1.074). An ngspice run of that bench deck at ss, -40 C, cut at 300 ns, showed onb reaching -0.073 and 1.068 of vdda, while on stayed within 1.027 and charge within 1.033.

## Cause

The onb track lay between the bottom track and the on track over most of the row. Magic found 4.4 fF from onb to bottom and 4.0 fF from onb to on, against about 1 fF from onb to any other signal. Both neighbours move at the phase edges, on by the full supply and bottom by the input voltage, and onb follows them through that coupling before clock_gen's output stage has turned.

## Fix

The vss track runs between bottom and onb, and the vdda track between onb and on. The couplings fell to 0.9 fF (onb to bottom) and below 0.5 fF (onb to on), and the added load on the supply tracks also damps the overshoot of clock_gen's outputs.

| Run (2026-12-25) | Tracks | oxide_ratio at ss | phase_ratio at ss |
|---|---|---|---|
| `signoff sim signoff/sample_switch.toml sample_switch --corner ss --samples 0 -j 2 --out build/runs/swx3_ss` | bottom, onb, on side by side | 1.074 | 1.074 |
| `signoff sim signoff/sample_switch.toml sample_switch --corner ss --samples 0 -j 2 --out build/runs/swx4_ss` | supply tracks between them | 1.040 | 1.033 |

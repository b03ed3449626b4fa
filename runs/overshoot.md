# Overshoot of the settling step on the model

Made by `make overshoot` at commit 18d6c9d on 2026-12-25 13:41 UTC.
The tree had uncommitted changes: `alcentro/plots.py`, `benches/settling.sp`, `runs/overshoot.py`, `runs/plots.py`, `alcentro/frontend.py`, `runs/overshoot.md`, `tests/cases/frontend_noise_record.md`, `tests/cases/frontend_scan_cut.log`, `tests/cases/frontend_scan_post.log`, `tests/test_frontend.py`.
Note that signoff/alcentro.toml gives alcentro_stage1 its layout (build/gds/alcentro_stage1.gds), so the first stage is the core as extracted and every other block is its schematic.

The `model` bench is run at tt with the first stage extracted and, with `-D core=`, as its schematic. Each case below writes a model card from those parameters, changes what its name says, and runs the settling row's step (-0.2 V to +0.2 V differential, 1 ns edge at 100.5 ns) in the same loop and loads as the transistors, at the settling deck's tolerances. The settling time is read as in the `settling` bench, the overshoot is the peak of the differential output above its final value, and the common-mode excursion is the largest departure of the output common mode from its level before the step.

Parameters that differ by more than 0.1% between the two cores: a1_cm, b1_cm, b2_cm, c1, c_forward, c_in, r1.

| Case | Settling (ns) | Overshoot (mV) | Common-mode excursion (mV) |
|---|---|---|---|
| model, extracted core | 61.6 | 3.32 | 4.68 |
| model, schematic core | 46.6 | 1.23 | 4.47 |
| extracted, a1_cm from the schematic | 61.6 | 3.32 | 4.63 |
| extracted, b1_cm from the schematic | 61.6 | 3.32 | 4.72 |
| extracted, b2_cm from the schematic | 61.6 | 3.32 | 4.68 |
| extracted, c1 from the schematic | 60.7 | 2.76 | 4.42 |
| extracted, c_forward from the schematic | 61.4 | 3.13 | 4.66 |
| extracted, c_in from the schematic | 56.6 | 1.71 | 4.77 |
| extracted, r1 from the schematic | 61.6 | 3.32 | 4.68 |
| extracted, every change but c1 undone | 45.7 | 1.58 | 4.74 |
| extracted, r_z = 1.4 kOhm | 63.2 | 5.72 | 4.85 |
| extracted, r_z = 2.2 kOhm | 57.8 | 1.81 | 4.54 |
| extracted, r_z = 2.6 kOhm | 48.5 | 0.75 | 4.40 |
| extracted, r_z = 3 kOhm | 52.2 | 0.20 | 4.27 |
| transistors, extracted core (the `settling` bench at tt, below) | 62.5 | 3.15 | 28.88 |

## Rz on the transistors

The `settling` and `loop_gain` benches are run at the five corners with the first stage extracted, once as drawn (both Rz at w=2, l=10) and once for each longer Rz, through a copy of signoff/alcentro.toml under build/overshoot/ that gives `alcentro_miller` a schematic with that length.

| Rz length (um) | Corner | Settling (ns) | Differential margin (deg) | Common-mode margin (deg) |
|---|---|---|---|---|
| 10 | tt | 62.5 | 70.2 | 66.4 |
| 10 | ss_cold | 68.9 | 68.5 | 70.2 |
| 10 | ss_hot | 72.0 | 72.7 | 68.5 |
| 10 | ff_cold | 51.4 | 67.6 | 63.9 |
| 10 | ff_hot | 52.8 | 72.2 | 62.6 |
| 14 | tt | 48.2 | 71.5 | 70.3 |
| 14 | ss_cold | 67.6 | 70.1 | 74.8 |
| 14 | ss_hot | 79.1 | 74.1 | 72.7 |
| 14 | ff_cold | 51.2 | 68.9 | 67.4 |
| 14 | ff_hot | 57.1 | 73.2 | 65.7 |
| 16 | tt | 50.7 | 72.2 | 72.2 |
| 16 | ss_cold | 65.9 | 70.9 | 77.1 |
| 16 | ss_hot | 82.3 | 74.7 | 74.7 |
| 16 | ff_cold | 50.9 | 69.5 | 69.2 |
| 16 | ff_hot | 59.2 | 73.8 | 67.3 |

Worst-corner settling: 72.0 ns at l=10, 79.1 ns at l=14, 82.3 ns at l=16.

# Corner crossings

Made by `make crossings` at commit ef52c90 on 2026-12-25 11:44 UTC.
Note that signoff/alcentro.toml gives alcentro_stage1 its layout (build/gds/alcentro_stage1.gds), so the first stage is the core as extracted and every other block is its schematic. signoff's status column reads 'on the schematic' for such a mix all the same.

Every bench of `signoff/alcentro.toml` ran once at each crossing below, at typical samples (no mismatch), through `signoff run build/crossings/crossings.toml`, which ended in SIGNOFF PASS. runs/crossings.py writes that configuration from `signoff/alcentro.toml` and its locked limits, with the same benches, rows and limits and these corners in place of the locked ones.

| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_1v98_cold | ss | 1.98 | -20 | high |
| ss_1v98_hot | ss | 1.98 | 105 | high |
| ff_1v62_cold | ff | 1.62 | -20 | low |
| ff_1v62_hot | ff | 1.62 | 105 | low |
| sf_1v62_cold | sf | 1.62 | -20 | typical |
| sf_1v62_hot | sf | 1.62 | 105 | typical |
| fs_1v62_cold | fs | 1.62 | -20 | typical |
| fs_1v62_hot | fs | 1.62 | 105 | typical |
| ss_rc_low_cold | ss | 1.62 | -20 | low |
| ss_rc_low_hot | ss | 1.62 | 105 | low |
| ff_rc_high_cold | ff | 1.98 | -20 | high |
| ff_rc_high_hot | ff | 1.98 | 105 | high |
| tt_1v62_hot | tt | 1.62 | 105 | typical |

## Rows

Rows that the locked limits hold at named corners only are judged at every crossing with their own limit: `settling_typical` (tt), `gain_mismatch` (ss_cold and ss_hot), `cm_mismatch` (ss_cold and ss_hot), `supply_current` (tt).
The mismatch rows (`gain_mismatch`, `cm_mismatch`) are judged at typical samples.
This asks more of the crossings than the specification does, so a miss of one of these rows alone is a finding for review rather than a missed row of the specification.

These rows are left out:

- `offset_sigma`, because a sigma needs mismatch samples.
- `offset_sigma_stretch`, because a sigma needs mismatch samples.
- `model_agreement`, because no bench `model` is in the configuration yet.
- `hd3_model`, because no bench `model` is in the configuration yet.

signoff runs no bench that no row reads, so the offset bench is run at every crossing on its own, by `signoff sim build/crossings/crossings.toml offset --samples 0`. Its figure is the systematic offset, which the specification does not bound.

## Results

The table is signoff's own `spec/table.md` of the run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop differential DC gain | at least 60 | 69.943 | dB | ff_1v62_hot | 69.943 | 76.344 | met on the schematic |
| Closed-loop -3 dB bandwidth, gain of 4 | at least 8 | 10.618 | MHz | ss_1v98_hot | 10.618 | 18.372 | met on the schematic |
| Phase margin of the differential loop | at least 55 | 76.985 | deg | ss_rc_low_cold | 76.985 | 80.299 | met on the schematic |
| Phase margin of the common-mode loop | at least 50 | 60.739 | deg | ss_rc_low_hot | 60.739 | 72.933 | met on the schematic |
| Output common mode back within 30 mV of target, outputs starting at either rail | at most 1000 | 175.2 | ns | ff_rc_high_hot | 36.373 | 175.2 | met on the schematic |
| Settling to 0.1% of a 0.4 V differential input step, typical | at most 200 | 107.43 | ns | ss_1v98_hot | 63.04 | 107.43 | met on the schematic |
| Settling to 0.1% of a 0.4 V differential input step | at most 200 | 107.43 | ns | ss_1v98_hot | 63.04 | 107.43 | met on the schematic |
| Open-loop gain, every mismatch sample | at least 55 | 69.943 | dB | ff_1v62_hot | 69.943 | 76.344 | met on the schematic |
| Output common mode off its target, every mismatch sample | at most 30 | 9.2575 | mV | ss_1v98_hot | 0.109 | 9.2575 | met on the schematic |
| Supply current | at most 1.2 | 0.57758 | mA | ff_rc_high_hot | 0.45242 | 0.57758 | met on the schematic |

## Systematic offset

| Corner | Offset (mV) |
|---|---|
| ss_1v98_cold | -2.31e-10 |
| ss_1v98_hot | -1.29e-10 |
| ff_1v62_cold | -8.1e-11 |
| ff_1v62_hot | -1.74e-10 |
| sf_1v62_cold | -1.22e-10 |
| sf_1v62_hot | -1.52e-10 |
| fs_1v62_cold | -2.2e-10 |
| fs_1v62_hot | -1.14e-10 |
| ss_rc_low_cold | -1.54e-10 |
| ss_rc_low_hot | -2.46e-10 |
| ff_rc_high_cold | -1.45e-10 |
| ff_rc_high_hot | -2.3e-10 |
| tt_1v62_hot | -1.63e-10 |

## Misses

None. Every row holds at every crossing.

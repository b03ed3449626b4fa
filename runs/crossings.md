# Corner crossings

Made by `make crossings` at commit 1bbac38 on 2026-12-25 14:24 UTC.
The tree had uncommitted changes: `README.md`, `doc/datasheet.rst`.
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

Rows that the locked limits hold at named corners only are judged at every crossing with their own limit: `isolation_mismatch` (ss_hot), `settling_typical` (tt), `gain_mismatch` (ss_cold and ss_hot), `cm_mismatch` (ss_cold and ss_hot), `supply_current` (tt).
The mismatch rows (`isolation_mismatch`, `gain_mismatch`, `cm_mismatch`) are judged at typical samples.
This asks more of the crossings than the specification does, so a miss of one of these rows alone is a finding for review rather than a missed row of the specification.

These rows are left out:

- `offset_sigma`, because a sigma needs mismatch samples.
- `offset_sigma_stretch`, because a sigma needs mismatch samples.
- `logic_failures`, because its bench `sequencer` runs once with no corner, so no crossing bears on it.
- `logic_unknown_outputs`, because its bench `sequencer` runs once with no corner, so no crossing bears on it.
- `flow_route_violations`, because its bench `flow` runs once with no corner, so no crossing bears on it.
- `flow_setup_slack_slow`, because its bench `flow` runs once with no corner, so no crossing bears on it.
- `flow_hold_slack_slow`, because its bench `flow` runs once with no corner, so no crossing bears on it.
- `flow_setup_slack_fast`, because its bench `flow` runs once with no corner, so no crossing bears on it.
- `flow_hold_slack_fast`, because its bench `flow` runs once with no corner, so no crossing bears on it.

signoff runs no bench that no row reads, so the offset bench is run at every crossing on its own, by `signoff sim build/crossings/crossings.toml offset --samples 0`. Its figure is the systematic offset, which the specification does not bound.

## Results

The table is signoff's own `spec/table.md` of the run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Scan mode: largest difference between the output at a strobe and the position's settled output | at most 1.6 | 0.031579 | mV | ss_rc_low_cold | 0.015465 | 0.031579 | met on the schematic |
| Fixed mode: largest difference between the output at a strobe and the position's settled output | at most 1.6 | 0.031544 | mV | ss_rc_low_cold | 0.015433 | 0.031544 | met on the schematic |
| Scan mode: settling to 0.1% of full scale from the later of the enable edge and the end of the conversion | at most 200 | 59.564 | ns | ff_rc_high_hot | 46.521 | 59.564 | met on the schematic |
| Fixed mode: settling to 0.1% of full scale after the ADC's capacitor returns at the opposite full scale | at most 200 | 61.953 | ns | ss_1v98_cold | 47.624 | 61.953 | met on the schematic |
| Scan mode: narrowest strobe | at least 19 | 20 | ns | ss_1v98_cold | 20 | 20 | met on the schematic |
| Fixed mode: narrowest strobe | at least 19 | 20 | ns | ss_1v98_cold | 20 | 20 | met on the schematic |
| Change of the differential output with the other channels' legs at the rails | at most 0.78 | 0.00075066 | mV | sf_1v62_hot | 1e-08 | 0.00075066 | met on the schematic |
| Change of the differential output with the other channels' legs at the rails, every mismatch sample | at most 0.78 | 0.00075066 | mV | sf_1v62_hot | 1e-08 | 0.00075066 | met on the schematic |
| Switch on-resistance, worst leg over 0.3 to 0.5 V | at most 100 | 79.974 | Ohm | ss_rc_low_hot | 19.119 | 79.974 | met on the schematic |
| Open-loop differential DC gain | at least 60 | 70.444 | dB | ff_1v62_hot | 70.444 | 77.068 | met on the schematic |
| Closed-loop -3 dB bandwidth, gain of 4 | at least 8 | 13.847 | MHz | ff_rc_high_hot | 13.847 | 24.825 | met on the schematic |
| Phase margin of the differential loop | at least 55 | 67.592 | deg | ss_rc_low_cold | 67.592 | 72.868 | met on the schematic |
| Phase margin of the common-mode loop | at least 50 | 60.305 | deg | ss_rc_low_hot | 60.305 | 72.656 | met on the schematic |
| Output common mode back within 30 mV of target, outputs starting at either rail | at most 1000 | 166.45 | ns | ff_rc_high_hot | 33.64 | 166.45 | met on the schematic |
| Settling to 0.1% of a 0.4 V differential input step, typical | at most 200 | 68.551 | ns | ff_rc_high_hot | 53.364 | 68.551 | met on the schematic |
| Settling to 0.1% of a 0.4 V differential input step | at most 200 | 68.551 | ns | ff_rc_high_hot | 53.364 | 68.551 | met on the schematic |
| Open-loop gain, every mismatch sample | at least 55 | 70.444 | dB | ff_1v62_hot | 70.444 | 77.068 | met on the schematic |
| Output common mode off its target, every mismatch sample | at most 30 | 9.1057 | mV | ss_1v98_hot | 0.17037 | 9.1057 | met on the schematic |
| Supply current | at most 1.2 | 0.57763 | mA | ff_rc_high_hot | 0.45273 | 0.57763 | met on the schematic |
| Verilog-A model against the transistors, closed-loop -3 dB bandwidth | at most 10 | 0.3124 | % | ss_1v98_hot | 0.0529 | 0.3124 | met on the schematic |
| HD3 at 1 Vpp differential output and 1 MHz, on the model (stretch) | at most -60 | -84.22 | dBc | fs_1v62_hot | -95.13 | -84.22 | met on the schematic (stretch) |

## Systematic offset

| Corner | Offset (mV) |
|---|---|
| ss_1v98_cold | 3.66e-10 |
| ss_1v98_hot | 2.02e-10 |
| ff_1v62_cold | 1.84e-10 |
| ff_1v62_hot | 1.52e-10 |
| sf_1v62_cold | 1.08e-10 |
| sf_1v62_hot | 1.86e-10 |
| fs_1v62_cold | 1.83e-10 |
| fs_1v62_hot | 2.25e-10 |
| ss_rc_low_cold | 1.57e-10 |
| ss_rc_low_hot | 2.2e-10 |
| ff_rc_high_cold | 1.8e-10 |
| ff_rc_high_hot | 2.02e-10 |
| tt_1v62_hot | 2.18e-10 |

## Misses

None. Every row holds at every crossing.

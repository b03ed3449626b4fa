# Corner crossings

Made by `make crossings` at commit c8b7a7a on 2026-12-25 16:22 UTC.
Note that signoff/alcentro.toml gives every block of the amplifier its layout under build/gds, so all six are simulated as extracted and the multiplexer as its schematic. signoff's status column reads 'on the schematic' for every row whose bench holds a block simulated from its schematic.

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
| Scan mode: largest difference between the output at a strobe and the position's settled output | at most 1.6 | 0.023935 | mV | ss_rc_low_cold | 0.012566 | 0.023935 | met on the schematic |
| Fixed mode: largest difference between the output at a strobe and the position's settled output | at most 1.6 | 0.023726 | mV | ss_rc_low_cold | 0.01223 | 0.023726 | met on the schematic |
| Scan mode: settling to 0.1% of full scale from the later of the enable edge and the end of the conversion | at most 200 | 61.501 | ns | ss_1v98_cold | 48.324 | 61.501 | met on the schematic |
| Fixed mode: settling to 0.1% of full scale after the ADC's capacitor returns at the opposite full scale | at most 200 | 63.452 | ns | ss_1v98_cold | 49.272 | 63.452 | met on the schematic |
| Scan mode: narrowest strobe | at least 19 | 20 | ns | ss_1v98_cold | 20 | 20 | met on the schematic |
| Fixed mode: narrowest strobe | at least 19 | 20 | ns | ss_1v98_cold | 20 | 20 | met on the schematic |
| Change of the differential output with the other channels' legs at the rails | at most 0.78 | 0.00075067 | mV | sf_1v62_hot | 1e-08 | 0.00075067 | met on the schematic |
| Change of the differential output with the other channels' legs at the rails, every mismatch sample | at most 0.78 | 0.00075067 | mV | sf_1v62_hot | 1e-08 | 0.00075067 | met on the schematic |
| Switch on-resistance, worst leg over 0.3 to 0.5 V | at most 100 | 79.974 | Ohm | ss_rc_low_hot | 19.119 | 79.974 | met on the schematic |
| Open-loop differential DC gain | at least 60 | 70.459 | dB | ff_1v62_hot | 70.459 | 77.075 | met |
| Closed-loop -3 dB bandwidth, gain of 4 | at least 8 | 13.418 | MHz | ff_rc_high_hot | 13.418 | 23.826 | met |
| Phase margin of the differential loop | at least 55 | 67.427 | deg | ss_rc_low_cold | 67.427 | 72.604 | met |
| Phase margin of the common-mode loop | at least 50 | 60.677 | deg | ss_rc_low_hot | 60.677 | 72.182 | met |
| Output common mode back within 30 mV of target, outputs starting at either rail | at most 1000 | 197.96 | ns | ff_rc_high_hot | 35.38 | 197.96 | met |
| Settling to 0.1% of a 0.4 V differential input step, typical | at most 200 | 70.12 | ns | ff_rc_high_hot | 55.784 | 70.12 | met |
| Settling to 0.1% of a 0.4 V differential input step | at most 200 | 70.12 | ns | ff_rc_high_hot | 55.784 | 70.12 | met |
| Open-loop gain, every mismatch sample | at least 55 | 70.459 | dB | ff_1v62_hot | 70.459 | 77.075 | met |
| Output common mode off its target, every mismatch sample | at most 30 | 9.4481 | mV | ff_rc_high_hot | 0.014869 | 9.4481 | met |
| Supply current | at most 1.2 | 0.57795 | mA | ff_rc_high_hot | 0.45191 | 0.57795 | met |
| Verilog-A model against the transistors, closed-loop -3 dB bandwidth | at most 10 | 1.328 | % | ss_rc_low_hot | 0.8574 | 1.328 | met |
| HD3 at 1 Vpp differential output and 1 MHz, on the model (stretch) | at most -60 | -83.94 | dBc | fs_1v62_hot | -95.2 | -83.94 | met (stretch) |

## Systematic offset

| Corner | Offset (mV) |
|---|---|
| ss_1v98_cold | 6.62e-11 |
| ss_1v98_hot | 2.92e-10 |
| ff_1v62_cold | 3.48e-10 |
| ff_1v62_hot | 2.89e-10 |
| sf_1v62_cold | -3.35e-11 |
| sf_1v62_hot | 2.1e-10 |
| fs_1v62_cold | 1.55e-10 |
| fs_1v62_hot | 2.18e-10 |
| ss_rc_low_cold | 5.16e-11 |
| ss_rc_low_hot | 1.89e-10 |
| ff_rc_high_cold | 1.77e-10 |
| ff_rc_high_hot | 2.4e-10 |
| tt_1v62_hot | 1.12e-10 |

## Misses

None. Every row holds at every crossing.

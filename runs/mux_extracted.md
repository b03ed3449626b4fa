# Multiplexer, schematic and extracted

Made by `make mux-record` at commit 68062ce on 2026-12-25 19:47 UTC.
Note that signoff/alcentro.toml gives every block of the amplifier and the multiplexer its layout under build/gds, so all seven are simulated as extracted.

The front end was simulated twice at tt, ss_cold, ss_hot, ff_cold, ff_hot, with the amplifier's six blocks extracted both times. In the schematic pass the multiplexer is its schematic, design/alcentro_mux.spice, selected by `-D mux=` for signoff/alcentro.toml and by `--schematic` for signoff/alcentro_mux.toml. In the extracted pass it is the netlist that Magic extracts from build/gds/alcentro_mux.gds. Each pass is one `signoff sim` call of the front-end benches and one of the `mux` bench, on 8 cores.

The `cells.spice` of every run folder was read. The schematic pass held the schematic of alcentro_mux in all 325 of its runs, and the extracted pass held Magic's extraction in all 325 of its own. Every front-end run held the amplifier's six blocks extracted.

| Pass | Command | Exit status | Time (min) |
|---|---|---|---|
| schematic | `signoff sim signoff/alcentro.toml front_scan front_fixed positions isolation --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -D mux= -j 8 --out build/mux_extracted/schematic` | 0 | 4.2 |
| schematic | `signoff sim signoff/alcentro_mux.toml mux --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic -j 8 --out build/mux_extracted/schematic/mux` | 0 | 0.1 |
| extracted | `signoff sim signoff/alcentro.toml front_scan front_fixed positions isolation --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 8 --out build/mux_extracted/extracted` | 0 | 9.7 |
| extracted | `signoff sim signoff/alcentro_mux.toml mux --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 8 --out build/mux_extracted/extracted/mux` | 0 | 0.7 |

A corner of each bench, without samples, took the time below, from the netlist that signoff writes into its run folder to the post log that ends the run. The time of a call also holds the mismatch samples and, in the extracted pass, the extraction of the multiplexer.

| Corner | Pass | `front_scan` (s) | `front_fixed` (s) | `positions` (s) | `isolation` (s) | `mux` (s) |
|---|---|---|---|---|---|---|
| tt | schematic | 28 | 23 | 3 | 8 | 3 |
| tt | extracted | 36 | 34 | 6 | 20 | 36 |
| ss_cold | schematic | 28 | 23 | 3 | 8 | 3 |
| ss_cold | extracted | 39 | 32 | 5 | 21 | 36 |
| ss_hot | schematic | 26 | 21 | 3 | 8 | 3 |
| ss_hot | extracted | 43 | 32 | 5 | 22 | 35 |
| ff_cold | schematic | 28 | 22 | 4 | 11 | 5 |
| ff_cold | extracted | 38 | 34 | 6 | 31 | 38 |
| ff_hot | schematic | 26 | 22 | 3 | 8 | 2 |
| ff_hot | extracted | 36 | 35 | 4 | 15 | 37 |

## Figures

The on-resistance, the leg difference, the capacitance on `sig` and the gate edge come from the `mux` bench, which holds the multiplexer alone. The on-resistance is the worst leg over a DC sweep of the leg from 0.3 to 0.5 V, and the leg difference is the largest difference between the two legs of one position at one leg voltage. The extracted netlist holds the devices and their capacitance but no wire resistance, so these two move only with the devices as drawn. The gain error comes from the `positions` bench, which compares each channel's output with four times its sense voltage, the ideal gain, and it is given for the channel where it is largest. Track settling and sample error are those of `front_scan` and `front_fixed`. The calibration residual and the isolation are the worst of the 30 mismatch samples that the rows calibration_residual and isolation_mismatch ask for, run at each corner of the record. Note that the extracted netlist holds the multiplexer's devices under other names and in another order and number than its schematic, so a sample of the extracted pass is another mismatch draw than the same sample of the schematic pass, for the amplifier's devices as well. The worst samples of the two passes therefore differ by the spread of the draws as well as by the drawing.

The last column names the run folder of each figure under build/mux_extracted/schematic and build/mux_extracted/extracted, which are kept until the next `make clean`. Where the two passes' worst samples differ, both are given, the schematic's first.

### tt

| Figure | Schematic | Extracted | Extracted less schematic | Run |
|---|---|---|---|---|
| On-resistance, worst leg (Ohm) | 41.07 | 41.07 | 0 | `mux/spec/mux/tt` |
| Largest leg difference of a position (Ohm) | 1e-09 | 2e-09 | +1e-09 | `mux/spec/mux/tt` |
| Capacitance on sig_p (fF) | 199 | 267.8 | +68.8 | `mux/spec/mux/tt` |
| Capacitance on sig_n (fF) | 199 | 267.8 | +68.8 | `mux/spec/mux/tt` |
| Capacitance on sig, larger pin (fF) | 199 | 267.8 | +68.8 | `mux/spec/mux/tt` |
| Gate edge, 10 to 90% (ns) | 0.2201 | 0.2559 | +0.0358 | `mux/spec/mux/tt` |
| Enable charge on a leg, largest common mode (fC) | 34.52 | 36.48 | +1.96 | `mux/spec/mux/tt` |
| Enable charge, largest leg difference (fC) | 1.3e-07 | 0.00646 | +0.00646 | `mux/spec/mux/tt` |
| Gain error, worst position (%) | -1.653 | -1.653 | 0 | `spec/positions/tt` |
| Scan track settling (ns) | 61.83 | 61.88 | +0.043 | `spec/front_scan/tt` |
| Fixed track settling (ns) | 61.83 | 61.88 | +0.046 | `spec/front_fixed/tt` |
| Scan sample error (mV) | 0.05373 | 0.05373 | 0 | `spec/front_scan/tt` |
| Fixed sample error (mV) | 0.05554 | 0.05528 | -0.000268 | `spec/front_fixed/tt` |
| Calibration residual, worst sample (mV) | 0.07265 | 0.08771 | +0.0151 | `spec/positions/tt_sample_15`, `spec/positions/tt_sample_5` |
| Isolation, worst sample (mV) | 1.91e-06 | 1.96e-06 | +5e-08 | `spec/isolation/tt_sample_6`, `spec/isolation/tt_sample_29` |

### ss_cold

| Figure | Schematic | Extracted | Extracted less schematic | Run |
|---|---|---|---|---|
| On-resistance, worst leg (Ohm) | 65.65 | 65.96 | +0.318 | `mux/spec/mux/ss_cold` |
| Largest leg difference of a position (Ohm) | 1e-09 | 2e-09 | +1e-09 | `mux/spec/mux/ss_cold` |
| Capacitance on sig_p (fF) | 206.5 | 277.1 | +70.6 | `mux/spec/mux/ss_cold` |
| Capacitance on sig_n (fF) | 206.5 | 277.1 | +70.6 | `mux/spec/mux/ss_cold` |
| Capacitance on sig, larger pin (fF) | 206.5 | 277.1 | +70.6 | `mux/spec/mux/ss_cold` |
| Gate edge, 10 to 90% (ns) | 0.287 | 0.3426 | +0.0555 | `mux/spec/mux/ss_cold` |
| Enable charge on a leg, largest common mode (fC) | 24.99 | 26.44 | +1.45 | `mux/spec/mux/ss_cold` |
| Enable charge, largest leg difference (fC) | 1.302e-07 | 0.002966 | +0.00297 | `mux/spec/mux/ss_cold` |
| Gain error, worst position (%) | -1.819 | -1.824 | -0.0045 | `spec/positions/ss_cold` |
| Scan track settling (ns) | 66.59 | 66.65 | +0.065 | `spec/front_scan/ss_cold` |
| Fixed track settling (ns) | 74.91 | 74.91 | 0 | `spec/front_fixed/ss_cold` |
| Scan sample error (mV) | 0.03427 | 0.03426 | -2e-06 | `spec/front_scan/ss_cold` |
| Fixed sample error (mV) | 0.03452 | 0.03452 | -1e-06 | `spec/front_fixed/ss_cold` |
| Calibration residual, worst sample (mV) | 0.1086 | 0.1003 | -0.00839 | `spec/positions/ss_cold_sample_15`, `spec/positions/ss_cold_sample_8` |
| Isolation, worst sample (mV) | 4e-08 | 4e-08 | 0 | `spec/isolation/ss_cold_sample_1`, `spec/isolation/ss_cold_sample_5` |

### ss_hot

| Figure | Schematic | Extracted | Extracted less schematic | Run |
|---|---|---|---|---|
| On-resistance, worst leg (Ohm) | 79.75 | 80.06 | +0.304 | `mux/spec/mux/ss_hot` |
| Largest leg difference of a position (Ohm) | 1e-09 | 3e-09 | +2e-09 | `mux/spec/mux/ss_hot` |
| Capacitance on sig_p (fF) | 207.6 | 279.6 | +71.9 | `mux/spec/mux/ss_hot` |
| Capacitance on sig_n (fF) | 207.6 | 279.6 | +71.9 | `mux/spec/mux/ss_hot` |
| Capacitance on sig, larger pin (fF) | 207.6 | 279.6 | +71.9 | `mux/spec/mux/ss_hot` |
| Gate edge, 10 to 90% (ns) | 0.2592 | 0.3069 | +0.0478 | `mux/spec/mux/ss_hot` |
| Enable charge on a leg, largest common mode (fC) | 26.57 | 28.07 | +1.5 | `mux/spec/mux/ss_hot` |
| Enable charge, largest leg difference (fC) | 1.419e-07 | 0.003082 | +0.00308 | `mux/spec/mux/ss_hot` |
| Gain error, worst position (%) | -1.924 | -1.927 | -0.0038 | `spec/positions/ss_hot` |
| Scan track settling (ns) | 70.75 | 72.19 | +1.44 | `spec/front_scan/ss_hot` |
| Fixed track settling (ns) | 68.95 | 68.95 | -0.001 | `spec/front_fixed/ss_hot` |
| Scan sample error (mV) | 0.05024 | 0.05024 | 0 | `spec/front_scan/ss_hot` |
| Fixed sample error (mV) | 0.05042 | 0.05068 | +0.000266 | `spec/front_fixed/ss_hot` |
| Calibration residual, worst sample (mV) | 0.1107 | 0.1012 | -0.00948 | `spec/positions/ss_hot_sample_15`, `spec/positions/ss_hot_sample_8` |
| Isolation, worst sample (mV) | 0.0003842 | 0.0003802 | -4.07e-06 | `spec/isolation/ss_hot_sample_6`, `spec/isolation/ss_hot_sample_29` |

### ff_cold

| Figure | Schematic | Extracted | Extracted less schematic | Run |
|---|---|---|---|---|
| On-resistance, worst leg (Ohm) | 19.12 | 19.09 | -0.03 | `mux/spec/mux/ff_cold` |
| Largest leg difference of a position (Ohm) | 1e-09 | 1e-09 | 0 | `mux/spec/mux/ff_cold` |
| Capacitance on sig_p (fF) | 189.6 | 255.6 | +66 | `mux/spec/mux/ff_cold` |
| Capacitance on sig_n (fF) | 189.6 | 255.6 | +66 | `mux/spec/mux/ff_cold` |
| Capacitance on sig, larger pin (fF) | 189.6 | 255.6 | +66 | `mux/spec/mux/ff_cold` |
| Gate edge, 10 to 90% (ns) | 0.2014 | 0.2305 | +0.0291 | `mux/spec/mux/ff_cold` |
| Enable charge on a leg, largest common mode (fC) | 44.31 | 46.83 | +2.52 | `mux/spec/mux/ff_cold` |
| Enable charge, largest leg difference (fC) | 1.144e-07 | 0.0115 | +0.0115 | `mux/spec/mux/ff_cold` |
| Gain error, worst position (%) | -1.593 | -1.593 | +0.0004 | `spec/positions/ff_cold` |
| Scan track settling (ns) | 48.78 | 48.81 | +0.03 | `spec/front_scan/ff_cold` |
| Fixed track settling (ns) | 55.34 | 55.34 | 0 | `spec/front_fixed/ff_cold` |
| Scan sample error (mV) | 0.05278 | 0.05278 | -1e-06 | `spec/front_scan/ff_cold` |
| Fixed sample error (mV) | 0.05281 | 0.05281 | 0 | `spec/front_fixed/ff_cold` |
| Calibration residual, worst sample (mV) | 0.08285 | 0.09128 | +0.00844 | `spec/positions/ff_cold_sample_28`, `spec/positions/ff_cold_sample_5` |
| Isolation, worst sample (mV) | 2e-08 | 2e-08 | 0 | `spec/isolation/ff_cold_sample_1` |

### ff_hot

| Figure | Schematic | Extracted | Extracted less schematic | Run |
|---|---|---|---|---|
| On-resistance, worst leg (Ohm) | 39 | 38.92 | -0.076 | `mux/spec/mux/ff_hot` |
| Largest leg difference of a position (Ohm) | 1e-09 | 2e-09 | +1e-09 | `mux/spec/mux/ff_hot` |
| Capacitance on sig_p (fF) | 186.7 | 253.8 | +67.1 | `mux/spec/mux/ff_hot` |
| Capacitance on sig_n (fF) | 186.7 | 253.8 | +67.1 | `mux/spec/mux/ff_hot` |
| Capacitance on sig, larger pin (fF) | 186.7 | 253.8 | +67.1 | `mux/spec/mux/ff_hot` |
| Gate edge, 10 to 90% (ns) | 0.1897 | 0.2174 | +0.0277 | `mux/spec/mux/ff_hot` |
| Enable charge on a leg, largest common mode (fC) | 44.14 | 46.61 | +2.47 | `mux/spec/mux/ff_hot` |
| Enable charge, largest leg difference (fC) | 1.956e-07 | 0.00984 | +0.00984 | `mux/spec/mux/ff_hot` |
| Gain error, worst position (%) | -1.85 | -1.849 | +0.0009 | `spec/positions/ff_hot` |
| Scan track settling (ns) | 44.69 | 44.71 | +0.022 | `spec/front_scan/ff_hot` |
| Fixed track settling (ns) | 50.39 | 50.39 | 0 | `spec/front_fixed/ff_hot` |
| Scan sample error (mV) | 0.07091 | 0.07091 | -2e-06 | `spec/front_scan/ff_hot` |
| Fixed sample error (mV) | 0.07123 | 0.07123 | +1e-06 | `spec/front_fixed/ff_hot` |
| Calibration residual, worst sample (mV) | 0.07935 | 0.09543 | +0.0161 | `spec/positions/ff_hot_sample_28`, `spec/positions/ff_hot_sample_5` |
| Isolation, worst sample (mV) | 0.0001888 | 0.0001996 | +1.08e-05 | `spec/isolation/ff_hot_sample_6`, `spec/isolation/ff_hot_sample_29` |

## Misses

None. Every row held in both passes.

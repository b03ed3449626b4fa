# HD3 of the model and the transistors

Made by `make hd3` at commit 74325dc on 2026-12-25 12:29 UTC.
The tree had uncommitted changes: `Makefile`, `benches/closed_loop.sp`, `doc/design_notes.rst`, `signoff/alcentro.toml`, `alcentro/characterise.py`, `alcentro/macromodel.py`, `alcentro/plots.py`, `alcentro/spectrum.py`, `benches/model.py`, `benches/model/`, `benches/noise.sp`, `benches/rejection.sp`, `benches/slew.sp`, `benches/swing.sp`, `model/`, `runs/characterisation.md`, `runs/characterise.py`, `runs/hd3.py`, `runs/plots.py`, `tests/cases/characterise_cells.spice`, `tests/cases/characterise_slew_ragged.dat`, `tests/cases/characterise_swing_nan.dat`, `tests/cases/characterise_totals.txt`, `tests/cases/characterise_totals_garbled.txt`, `tests/cases/characterise_totals_no_total.txt`, `tests/cases/model_admittance.dat`, `tests/cases/model_admittance_empty.dat`, `tests/cases/model_admittance_garbled.dat`, `tests/cases/model_admittance_nan.dat`, `tests/cases/model_admittance_short.dat`, `tests/cases/plots_closed_loop.dat`, `tests/cases/plots_closed_loop.log`, `tests/cases/plots_model/`, `tests/cases/plots_offset/`, `tests/cases/plots_schematic/`, `tests/cases/plots_spectrum_garbled.csv`, `tests/cases/plots_spectrum_header.csv`, `tests/cases/plots_spectrum_unreferenced.csv`, `tests/faults/miller_crossed.patch`, `tests/test_characterise.py`, `tests/test_macromodel.py`, `tests/test_plots.py`, `tests/test_spectrum.py`.
Note that signoff/alcentro.toml gives alcentro_stage1 its layout (build/gds/alcentro_stage1.gds), so the first stage is the core as extracted and every other block is its schematic. signoff's status column reads 'on the schematic' for such a mix all the same.

The bench `hd3` (`signoff sim signoff/alcentro.toml hd3 --corner`) extracts the model's parameters from the block runs at tt, then drives the model and the transistors, in the same closed loop with the kit's feedback network and 1 pF loads, with a 1 MHz sine sized for 1 Vpp differential output. Each record is sampled coherently and read with numpy's FFT. The transistor record is 4 periods after 2 periods of settling, and the model is also run over that same short record beside its 16-period record of the `model` bench.

| Figure | Model | Transistors |
|---|---|---|
| Closed-loop gain | 3.9527 | 3.9527 |
| -3 dB bandwidth (MHz) | 18.81 | 18.85 |
| Output swing (Vpp differential) | 0.9989 | 0.9989 |
| HD3, 4-period record (dBc) | -90.72 | -92.23 |
| HD3, 16-period record (dBc) | -90.72 | not run |

The model's HD3 lies 1.52 dB above the transistors' over the same record.
That is within the 6 dB that the model's distortion is held to.

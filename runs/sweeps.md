# Long sweeps

Made by `make sweeps` at commit ef52c90 on 2026-12-25 11:44 UTC.
The tree had uncommitted changes: `runs/crossings.md`.
Note that signoff/alcentro.toml gives alcentro_stage1 its layout (build/gds/alcentro_stage1.gds), so the first stage is the core as extracted and every other block is its schematic. signoff's status column reads 'on the schematic' for such a mix all the same.

Each figure comes from `signoff sim signoff/alcentro.toml` on one bench, with the options given in its table. Mismatch samples are signoff's fixed-seed draws, so a rerun of the same netlist draws the same samples. The runs' own tables and values are kept under `build/sweeps/` until the next `make clean`.

## Offset

The sigma is signoff's figure of the row `offset_sigma` (at most 2.5 mV, stretch 1.5 mV). The range is the one that signoff prints for the samples.

| Corner | Samples | Options | Sigma (mV) | Least (mV) | Greatest (mV) |
|---|---|---|---|---|---|
| ss_cold | 30 | the row's samples | 1.674 | -2.354 | 3.972 |
| ss_cold | 300 | `--samples 300` | 1.408 | -3.909 | 4.422 |

## Gain, common mode and bandwidth over mismatch

Options `--corner CORNER --samples 300`. Gain and common-mode error are read from every sample's value, and sigma is the sample standard deviation. The bandwidth row holds at typical samples, so only the range that signoff prints is known for it, and a sample below the limit cannot be named.

| Figure | Corner | Samples | Mean | Sigma | Least | Greatest | Worst | Limit |
|---|---|---|---|---|---|---|---|---|
| `gain_mismatch` (dB) | ss_cold | 300 | 75.89 | 0.0396 | 75.74 | 75.99 | 75.74 (ss_cold sample 1) | at least 55 dB |
| `gain_mismatch` (dB) | ss_hot | 300 | 71.52 | 0.0139 | 71.48 | 71.56 | 71.48 (ss_hot sample 117) | at least 55 dB |
| `cm_mismatch` (mV) | ss_cold | 300 | 3.838 | 2.599 | 0.04266 | 13.88 | 13.88 (ss_cold sample 94) | at most 30 mV |
| `closed_loop.bw_mhz` (MHz) | ss_cold | 300 | | 0.247 | 13.44 | 14.94 | 13.44 | at least 8 MHz |
| `cm_mismatch` (mV) | ss_hot | 300 | 2.472 | 1.859 | 0.02329 | 9.958 | 9.958 (ss_hot sample 94) | at most 30 mV |
| `closed_loop.bw_mhz` (MHz) | ss_hot | 300 | | 0.136 | 9.882 | 10.71 | 9.882 | at least 8 MHz |

## Settling over supply and temperature

Options `--corner tt --at vdd=1.62,1.8,1.98 --at temp=-20,27,105`, against the row `settling` (at most 200 ns). Times are in ns.

| Temperature (C) | 1.62 V | 1.8 V | 1.98 V |
|---|---|---|---|
| -20 | 71.76 | 69.53 | 67.91 |
| 27 | 82.73 | 80.7 | 79.11 |
| 105 | 98.32 | 96.43 | 94.87 |

The slowest point is tt temp=105.0 vdd=1.62 at 98.32 ns.

## Misses

| Row | Where | Figure | Limit |
|---|---|---|---|
| offset_sigma_stretch | ss_cold, sigma of 30 samples | 1.67416 | at most 1.5 mV |

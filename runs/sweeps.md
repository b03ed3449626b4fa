# Long sweeps

Made by `make sweeps` at commit 6aedd0a on 2026-12-25 12:03 UTC.
Note that signoff/alcentro.toml gives alcentro_stage1 its layout (build/gds/alcentro_stage1.gds), so the first stage is the core as extracted and every other block is its schematic. signoff's status column reads 'on the schematic' for such a mix all the same.

Each figure comes from `signoff sim signoff/alcentro.toml` on one bench, with the options given in its table. Mismatch samples are signoff's fixed-seed draws, so a rerun of the same netlist draws the same samples. The runs' own tables and values are kept under `build/sweeps/` until the next `make clean`.

## Offset

The sigma is signoff's figure of the row `offset_sigma` (at most 2.5 mV, stretch 1.5 mV). The range is the one that signoff prints for the samples.

| Corner | Samples | Options | Sigma (mV) | Least (mV) | Greatest (mV) |
|---|---|---|---|---|---|
| ss_cold | 30 | the row's samples | 1.017 | -2.148 | 2.322 |
| ss_cold | 300 | `--samples 300` | 1.075 | -3.131 | 3.381 |

## Gain, common mode and bandwidth over mismatch

Options `--corner CORNER --samples 300`. Gain and common-mode error are read from every sample's value, and sigma is the sample standard deviation. The bandwidth row holds at typical samples, so only the range that signoff prints is known for it, and a sample below the limit cannot be named.

| Figure | Corner | Samples | Mean | Sigma | Least | Greatest | Worst | Limit |
|---|---|---|---|---|---|---|---|---|
| `gain_mismatch` (dB) | ss_cold | 300 | 76.57 | 0.05382 | 76.36 | 76.73 | 76.36 (ss_cold sample 1) | at least 55 dB |
| `gain_mismatch` (dB) | ss_hot | 300 | 72.03 | 0.01837 | 71.96 | 72.07 | 71.96 (ss_hot sample 1) | at least 55 dB |
| `cm_mismatch` (mV) | ss_cold | 300 | 4.168 | 2.456 | 0.03964 | 10.81 | 10.81 (ss_cold sample 39) | at most 30 mV |
| `closed_loop.bw_mhz` (MHz) | ss_cold | 300 | | 0.373 | 17.98 | 20 | 17.98 | at least 8 MHz |
| `cm_mismatch` (mV) | ss_hot | 300 | 2.214 | 1.621 | 0.006047 | 7.704 | 7.704 (ss_hot sample 296) | at most 30 mV |
| `closed_loop.bw_mhz` (MHz) | ss_hot | 300 | | 0.212 | 12.85 | 14 | 12.85 | at least 8 MHz |

## Settling over supply and temperature

Options `--corner tt --at vdd=1.62,1.8,1.98 --at temp=-20,27,105`, against the row `settling` (at most 200 ns). Times are in ns.

| Temperature (C) | 1.62 V | 1.8 V | 1.98 V |
|---|---|---|---|
| -20 | 60.97 | 59.72 | 58.66 |
| 27 | 62.28 | 62.49 | 62.26 |
| 105 | 63.5 | 61.02 | 58.95 |

The slowest point is tt temp=105.0 vdd=1.62 at 63.5 ns.

## Misses

None. Every sample and every sweep point holds its row's limit.

# Long sweeps

Made by `make sweeps` at commit c8b7a7a on 2026-12-25 16:24 UTC.
The tree had uncommitted changes: `runs/crossings.md`.
Note that signoff/alcentro.toml gives every block of the amplifier its layout under build/gds, so all six are simulated as extracted and the multiplexer as its schematic. signoff's status column reads 'on the schematic' for every row whose bench holds a block simulated from its schematic.

Each figure comes from `signoff sim signoff/alcentro.toml` on one bench, with the options given in its table. Mismatch samples are signoff's fixed-seed draws, so a rerun of the same netlist draws the same samples. The runs' own tables and values are kept under `build/sweeps/` until the next `make clean`.

## Offset

The sigma is signoff's figure of the row `offset_sigma` (at most 2.5 mV, stretch 1.5 mV). The range is the one that signoff prints for the samples.

| Corner | Samples | Options | Sigma (mV) | Least (mV) | Greatest (mV) |
|---|---|---|---|---|---|
| ss_cold | 30 | the row's samples | 1.004 | -1.5 | 2.69 |
| ss_cold | 300 | `--samples 300` | 0.9982 | -2.816 | 2.69 |

## Gain, common mode and bandwidth over mismatch

Options `--corner CORNER --samples 300`. Gain and common-mode error are read from every sample's value, and sigma is the sample standard deviation. The bandwidth row holds at typical samples, so only the range that signoff prints is known for it, and a sample below the limit cannot be named.

| Figure | Corner | Samples | Mean | Sigma | Least | Greatest | Worst | Limit |
|---|---|---|---|---|---|---|---|---|
| `gain_mismatch` (dB) | ss_cold | 300 | 76.58 | 0.04881 | 76.44 | 76.73 | 76.44 (ss_cold sample 250) | at least 55 dB |
| `gain_mismatch` (dB) | ss_hot | 300 | 72.03 | 0.01727 | 71.99 | 72.08 | 71.99 (ss_hot sample 10) | at least 55 dB |
| `cm_mismatch` (mV) | ss_cold | 300 | 4.297 | 2.813 | 0.03483 | 13.31 | 13.31 (ss_cold sample 172) | at most 30 mV |
| `closed_loop.bw_mhz` (MHz) | ss_cold | 300 | | 0.358 | 17.26 | 19.46 | 17.26 | at least 8 MHz |
| `cm_mismatch` (mV) | ss_hot | 300 | 2.513 | 1.875 | 0.04889 | 9.699 | 9.699 (ss_hot sample 181) | at most 30 mV |
| `closed_loop.bw_mhz` (MHz) | ss_hot | 300 | | 0.204 | 12.35 | 13.6 | 12.35 | at least 8 MHz |

## Settling over supply and temperature

Options `--corner tt --at vdd=1.62,1.8,1.98 --at temp=-20,27,105`, against the row `settling` (at most 200 ns). Times are in ns.

| Temperature (C) | 1.62 V | 1.8 V | 1.98 V |
|---|---|---|---|
| -20 | 63.38 | 62.05 | 60.94 |
| 27 | 65.24 | 65.27 | 64.95 |
| 105 | 65.44 | 62.86 | 60.71 |

The slowest point is tt temp=105.0 vdd=1.62 at 65.44 ns.

## Misses

None. Every sample and every sweep point holds its row's limit.

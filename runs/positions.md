# Positions of the front end

Made by `make positions` at commit 7df34b9 on 2026-12-26 00:29 UTC.
Note that signoff/alcentro.toml gives every block of the amplifier and the multiplexer its layout under build/gds, so all seven are simulated as extracted.

`signoff sim signoff/alcentro.toml positions --out build/positions` closes each of the nine positions in turn in one DC sweep, with a different sense level at each channel, first straight and then crossed, then `zero`, and then channel 0 at zero differential and 0.30 to 0.50 V common mode, straight and crossed. The gain error is a position's output against four times its sense voltage; the position error is its distance from the corner's mean gain line, and the swap error is half the straight-minus-crossed pair's distance from the mean gain line of the pairs. The rows' own corners run 30 mismatch samples at ss_cold and ss_hot.

| Corner | Gain error 0 (%) | Gain error 1 (%) | Gain error 2 (%) | Gain error 3 (%) | Gain error 4 (%) | Gain error 5 (%) | Gain error 6 (%) | Gain error 7 (%) | Position error (mV) | Swap error (mV) | Zero output (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -1.690 | -1.690 | -1.627 | -1.740 | -1.735 | -1.660 | -1.705 | -1.625 | 0.227 | 0.227 | 1.1e-10 |
| ss_cold | -1.807 | -1.807 | -1.623 | -1.967 | -1.947 | -1.712 | -1.854 | -1.615 | 0.702 | 0.702 | 6e-11 |
| ss_hot | -1.947 | -1.947 | -1.783 | -2.082 | -2.067 | -1.865 | -1.987 | -1.776 | 0.599 | 0.599 | 3.6e-10 |
| ff_cold | -1.626 | -1.626 | -1.605 | -1.639 | -1.637 | -1.615 | -1.629 | -1.603 | 0.071 | 0.071 | 2e-10 |
| ff_hot | -1.916 | -1.916 | -1.880 | -1.935 | -1.932 | -1.898 | -1.920 | -1.878 | 0.117 | 0.117 | 4.3e-10 |

Over 30 mismatch samples, with `zero` selected (least to greatest, and sigma):

| Corner | Output offset (mV) | Sigma (mV) | At the sense point (mV) | Sigma (mV) | Largest calibration residual (mV) |
|---|---|---|---|---|---|
| ss_cold | -26.39 to 20.69 | 10.40 | -6.699 to 5.262 | 2.640 | 0.091 |
| ss_hot | -26.82 to 21.35 | 10.60 | -6.817 to 5.437 | 2.690 | 0.093 |

Residual of a sense point at zero differential, largest of the samples, against its common mode. The `zero` calibration subtracts the `zero` reading from the straight one; swap mode takes half the straight-minus-crossed pair. Both readings of each sample come from one mismatch draw.

| Corner | Calibration | 0.30 V (mV) | 0.35 V (mV) | 0.40 V (mV) | 0.45 V (mV) | 0.50 V (mV) |
|---|---|---|---|---|---|---|
| ss_cold | `zero` | 1.745 | 0.878 | 0.091 | 0.843 | 1.687 |
| ss_cold | swap | 0.020 | 0.033 | 0.053 | 0.087 | 0.145 |
| ss_hot | `zero` | 1.714 | 0.862 | 0.093 | 0.827 | 1.659 |
| ss_hot | swap | 0.023 | 0.037 | 0.056 | 0.085 | 0.131 |

The largest position error is 0.702 mV (at most 0.8 mV), and the largest calibration residual 0.093 mV (at most 0.78 mV on every sample). The largest swap error is 0.702 mV (at most 0.8 mV), and the largest swap residual 0.145 mV (at most 0.39 mV on every sample). Over the samples the swap error reaches 0.860 mV at ss_cold and 0.742 mV at ss_hot, where the switches' mismatch moves each position's gain; its row is taken without mismatch.

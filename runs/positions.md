# Positions of the front end

Made by `make positions` at commit 874388d on 2026-12-25 17:36 UTC.
Note that signoff/alcentro.toml gives every block of the amplifier its layout under build/gds, so all six are simulated as extracted and the multiplexer as its schematic.

`signoff sim signoff/alcentro.toml positions --out build/positions` closes each of the nine positions in turn in one DC sweep, with a different sense level at each channel, and then channel 0 at zero differential. The gain error is a position's output against four times its sense voltage; the position error is its distance from the corner's mean gain line. The rows' own corners run 30 mismatch samples at ss_cold and ss_hot.

| Corner | Gain error 0 (%) | Gain error 1 (%) | Gain error 2 (%) | Gain error 3 (%) | Gain error 4 (%) | Gain error 5 (%) | Gain error 6 (%) | Gain error 7 (%) | Position error (mV) | Zero output (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -1.612 | -1.612 | -1.559 | -1.653 | -1.649 | -1.586 | -1.624 | -1.556 | 0.191 | 9.6e-10 |
| ss_cold | -1.687 | -1.687 | -1.531 | -1.819 | -1.802 | -1.607 | -1.725 | -1.525 | 0.586 | 5.6e-13 |
| ss_hot | -1.813 | -1.813 | -1.675 | -1.924 | -1.911 | -1.744 | -1.845 | -1.669 | 0.498 | 1.5e-10 |
| ff_cold | -1.583 | -1.583 | -1.565 | -1.593 | -1.592 | -1.574 | -1.586 | -1.564 | 0.059 | 3.2e-12 |
| ff_hot | -1.836 | -1.836 | -1.805 | -1.850 | -1.847 | -1.820 | -1.838 | -1.803 | 0.096 | 3.4e-11 |

Over 30 mismatch samples, with `zero` selected (least to greatest, and sigma):

| Corner | Output offset (mV) | Sigma (mV) | At the sense point (mV) | Sigma (mV) | Largest calibration residual (mV) |
|---|---|---|---|---|---|
| ss_cold | -15.38 to 18.80 | 7.97 | -3.922 to 4.777 | 2.030 | 0.254 |
| ss_hot | -15.62 to 19.18 | 8.07 | -3.987 to 4.882 | 2.050 | 0.280 |

The largest position error is 0.586 mV (at most 0.8 mV), and the largest calibration residual 0.280 mV (at most 0.78 mV on every sample).

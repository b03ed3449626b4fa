# Positions of the front end

Made by `make positions` at commit 0c0440c on 2026-12-25 21:01 UTC.
The tree had uncommitted changes: `runs/front_end.md`.
Note that signoff/alcentro.toml gives every block of the amplifier and the multiplexer its layout under build/gds, so all seven are simulated as extracted.

`signoff sim signoff/alcentro.toml positions --out build/positions` closes each of the nine positions in turn in one DC sweep, with a different sense level at each channel, and then channel 0 at zero differential. The gain error is a position's output against four times its sense voltage; the position error is its distance from the corner's mean gain line. The rows' own corners run 30 mismatch samples at ss_cold and ss_hot.

| Corner | Gain error 0 (%) | Gain error 1 (%) | Gain error 2 (%) | Gain error 3 (%) | Gain error 4 (%) | Gain error 5 (%) | Gain error 6 (%) | Gain error 7 (%) | Position error (mV) | Zero output (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -1.612 | -1.612 | -1.559 | -1.653 | -1.649 | -1.586 | -1.624 | -1.556 | 0.191 | 4.4e-11 |
| ss_cold | -1.690 | -1.690 | -1.533 | -1.824 | -1.807 | -1.609 | -1.729 | -1.527 | 0.592 | 4.9e-11 |
| ss_hot | -1.816 | -1.816 | -1.677 | -1.927 | -1.915 | -1.746 | -1.848 | -1.670 | 0.502 | 4.2e-11 |
| ff_cold | -1.583 | -1.583 | -1.565 | -1.593 | -1.592 | -1.574 | -1.585 | -1.564 | 0.059 | 2.7e-11 |
| ff_hot | -1.835 | -1.835 | -1.805 | -1.849 | -1.846 | -1.819 | -1.837 | -1.802 | 0.096 | 1.2e-11 |

Over 30 mismatch samples, with `zero` selected (least to greatest, and sigma):

| Corner | Output offset (mV) | Sigma (mV) | At the sense point (mV) | Sigma (mV) | Largest calibration residual (mV) |
|---|---|---|---|---|---|
| ss_cold | -11.09 to 19.74 | 8.87 | -2.824 to 5.008 | 2.260 | 0.100 |
| ss_hot | -11.21 to 20.01 | 9.05 | -2.859 to 5.083 | 2.300 | 0.101 |

The largest position error is 0.592 mV (at most 0.8 mV), and the largest calibration residual 0.101 mV (at most 0.78 mV on every sample).

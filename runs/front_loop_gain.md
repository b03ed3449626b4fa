# Loop gain of the front end

Made by `make front-loop` at commit 0c0440c on 2026-12-25 21:02 UTC.
The tree had uncommitted changes: `runs/front_end.md`, `runs/positions.md`.
Note that signoff/alcentro.toml gives every block of the amplifier and the multiplexer its layout under build/gds, so all seven are simulated as extracted.

`signoff sim signoff/alcentro.toml front_loop_zero front_loop_open --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out build/front_loop` runs the loop_gain bench's Tian probes on the amplifier behind `alcentro_mux`, with every sense point and `zero_ref` at mid-scale behind 100 Ohm a leg, once with `zero` selected and once with every switch open. The operating point is checked as in the loop_gain bench, with the mux's switches and buffers left out of the saturation check.

| Corner | State | Differential margin (deg) | Crossover (MHz) | Common-mode margin (deg) | Crossover (MHz) |
|---|---|---|---|---|---|
| tt | zero selected | 70.0 | 11.50 | 66.3 | 34.55 |
| tt | every switch open | 45.7 | 15.75 | 66.3 | 34.24 |
| ss_cold | zero selected | 68.2 | 11.33 | 69.9 | 33.20 |
| ss_cold | every switch open | 43.5 | 15.05 | 70.0 | 33.01 |
| ss_hot | zero selected | 72.4 | 8.68 | 68.2 | 27.32 |
| ss_hot | every switch open | 48.8 | 12.16 | 68.3 | 27.09 |
| ff_cold | zero selected | 67.6 | 15.01 | 64.0 | 42.06 |
| ff_cold | every switch open | 42.8 | 20.16 | 64.1 | 41.65 |
| ff_hot | zero selected | 72.1 | 11.34 | 62.7 | 34.01 |
| ff_hot | every switch open | 48.5 | 16.14 | 62.8 | 33.68 |

The least differential margin is 67.6 degrees with `zero` selected and 42.8 degrees with every switch open, against the specification's 55 degrees. The sequencer leaves every switch open only for the one-cycle break between two positions, and for one cycle after a reset arrives.

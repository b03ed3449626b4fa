# Loop gain of the front end

Made by `make front-loop` at commit 874388d on 2026-12-25 17:36 UTC.
The tree had uncommitted changes: `runs/positions.md`.
Note that signoff/alcentro.toml gives every block of the amplifier its layout under build/gds, so all six are simulated as extracted and the multiplexer as its schematic.

`signoff sim signoff/alcentro.toml front_loop_zero front_loop_open --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out build/front_loop` runs the loop_gain bench's Tian probes on the amplifier behind `alcentro_mux`, with every sense point and `zero_ref` at mid-scale behind 100 Ohm a leg, once with `zero` selected and once with every switch open. The operating point is checked as in the loop_gain bench, with the mux's switches and buffers left out of the saturation check.

| Corner | State | Differential margin (deg) | Crossover (MHz) | Common-mode margin (deg) | Crossover (MHz) |
|---|---|---|---|---|---|
| tt | zero selected | 69.9 | 11.53 | 66.3 | 34.55 |
| tt | every switch open | 45.9 | 16.11 | 66.3 | 34.20 |
| ss_cold | zero selected | 68.1 | 11.36 | 69.9 | 33.20 |
| ss_cold | every switch open | 43.6 | 15.41 | 69.9 | 32.96 |
| ss_hot | zero selected | 72.3 | 8.72 | 68.2 | 27.32 |
| ss_hot | every switch open | 49.2 | 12.44 | 68.3 | 27.06 |
| ff_cold | zero selected | 67.6 | 15.03 | 64.0 | 42.06 |
| ff_cold | every switch open | 42.9 | 20.61 | 64.1 | 41.60 |
| ff_hot | zero selected | 72.0 | 11.37 | 62.7 | 34.01 |
| ff_hot | every switch open | 49.0 | 16.47 | 62.7 | 33.64 |

The least differential margin is 67.6 degrees with `zero` selected and 42.9 degrees with every switch open, against the specification's 55 degrees. The sequencer leaves every switch open only for the one-cycle break between two positions, and for one cycle after a reset arrives.

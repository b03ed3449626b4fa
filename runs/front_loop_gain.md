# Loop gain of the front end

Made by `make front-loop` at commit 9e4c1fd on 2026-12-26 02:13 UTC.
The tree had uncommitted changes: `runs/front_end.md`.
Note that signoff/alcentro.toml gives every block of the amplifier, the multiplexer and the crossing its layout under build/gds, so every one is simulated as extracted.

`signoff sim signoff/alcentro.toml front_loop_zero front_loop_open --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out build/front_loop` runs the loop_gain bench's Tian probes on the amplifier behind `alcentro_mux` and `alcentro_swap`, with every sense point and `zero_ref` at mid-scale behind 100 Ohm a leg, once with `zero` and `straight` selected and once with every switch open, the crossing's too. The operating point is checked as in the loop_gain bench, with the switches and buffers of the multiplexer and the crossing left out of the saturation check.

| Corner | State | Differential margin (deg) | Crossover (MHz) | Common-mode margin (deg) | Crossover (MHz) |
|---|---|---|---|---|---|
| tt | zero selected | 70.0 | 11.50 | 66.3 | 34.55 |
| tt | every switch open | 45.7 | 15.42 | 66.4 | 34.27 |
| ss_cold | zero selected | 68.2 | 11.33 | 69.9 | 33.20 |
| ss_cold | every switch open | 43.7 | 14.72 | 70.0 | 33.04 |
| ss_hot | zero selected | 72.4 | 8.69 | 68.2 | 27.32 |
| ss_hot | every switch open | 48.7 | 11.91 | 68.3 | 27.12 |
| ff_cold | zero selected | 67.6 | 15.01 | 64.0 | 42.06 |
| ff_cold | every switch open | 42.9 | 19.74 | 64.1 | 41.69 |
| ff_hot | zero selected | 72.1 | 11.34 | 62.7 | 34.01 |
| ff_hot | every switch open | 48.3 | 15.82 | 62.8 | 33.70 |

The least differential margin is 67.6 degrees with `zero` selected and 42.9 degrees with every switch open, against the specification's 55 degrees. The sequencer leaves every switch open only for the one-cycle break between two positions, and for one cycle after a reset arrives.

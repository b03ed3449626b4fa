# Loop gain of the front end

Made by `make front-loop` at commit d392af9 on 2026-12-25 14:12 UTC.
Note that signoff/alcentro.toml gives alcentro_stage1 its layout (build/gds/alcentro_stage1.gds), so the first stage is the core as extracted and every other block is its schematic.

`signoff sim signoff/alcentro.toml front_loop_zero front_loop_open --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out build/front_loop` runs the loop_gain bench's Tian probes on the amplifier behind `alcentro_mux`, with every sense point at mid-scale behind 100 Ohm a leg, once with `zero` selected and once with every switch open. The operating point is checked as in the loop_gain bench, with the mux's switches and buffers left out of the saturation check.

| Corner | State | Differential margin (deg) | Crossover (MHz) | Common-mode margin (deg) | Crossover (MHz) |
|---|---|---|---|---|---|
| tt | zero selected | 70.1 | 12.01 | 66.5 | 38.14 |
| tt | every switch open | 46.3 | 16.77 | 66.5 | 38.13 |
| ss_cold | zero selected | 68.3 | 11.80 | 70.3 | 36.55 |
| ss_cold | every switch open | 44.1 | 15.96 | 70.2 | 36.54 |
| ss_hot | zero selected | 72.6 | 9.02 | 68.6 | 30.02 |
| ss_hot | every switch open | 49.6 | 12.90 | 68.6 | 30.01 |
| ff_cold | zero selected | 67.6 | 15.78 | 64.0 | 46.70 |
| ff_cold | every switch open | 43.1 | 21.55 | 64.0 | 46.69 |
| ff_hot | zero selected | 72.1 | 11.90 | 62.8 | 37.80 |
| ff_hot | every switch open | 49.1 | 17.24 | 62.7 | 37.79 |

The least differential margin is 67.6 degrees with `zero` selected and 43.1 degrees with every switch open, against the specification's 55 degrees.

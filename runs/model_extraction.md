# Model bandwidth error with the blocks extracted

Made by `python3 runs/model_extraction.py --before aff2176` at commit e8fb9ba on 2026-12-26 00:36 UTC.
Note that signoff/alcentro.toml gives every block of the amplifier and the multiplexer its layout under build/gds, so all seven are simulated as extracted.

The `model` bench fits the Verilog-A model to block runs and compares its closed-loop -3 dB bandwidth with the transistors'. Its error grew when every block was extracted. Here the bench runs with each block of the amplifier extracted alone, and with none and all of them, at the five locked corners, on this tree and on a copy of commit aff2176. A block alone is extracted by a copy of `signoff/alcentro.toml` under `build/model_extraction` that adds the block's layout and is run with `-D drawn=`, so that every other block stays a schematic. The runs were:

- `signoff sim signoff/alcentro.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --schematic`
- `signoff sim build/model_extraction/only_CELL.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 -D drawn=`, for each block
- `signoff sim signoff/alcentro.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`

## Bandwidth error

The error in percent, on commit aff2176 and on this tree, each pair at one corner.

| Extracted | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| none (schematics) | 0.284 / 0.0275 | 0.268 / 0.0138 | 0.301 / 0.0712 | 0.213 / 0.0479 | 0.283 / 0.0312 |
| alcentro_stage1 | 0.201 / 0.0502 | 0.143 / 0.0911 | 0.277 / 0.0532 | 0.0434 / 0.21 | 0.217 / 0.0276 |
| alcentro_stage2 | 0.863 / 0.0209 | 0.775 / 0.00508 | 0.821 / 0.0674 | 0.832 / 0.0575 | 0.951 / 0.0258 |
| alcentro_miller | 0.628 / 0.0404 | 0.585 / 0.0322 | 0.599 / 0.0766 | 0.601 / 0.0236 | 0.652 / 0.0364 |
| alcentro_cmfb | 0.319 / 0.061 | 0.301 / 0.0459 | 0.352 / 0.121 | 0.231 / 0.0314 | 0.322 / 0.0678 |
| alcentro_bias | 0.284 / 0.0275 | 0.269 / 0.0142 | 0.303 / 0.0724 | 0.212 / 0.0493 | 0.281 / 0.0292 |
| alcentro_feedback | 0.25 / 0.00662 | 0.224 / 0.0125 | 0.28 / 0.0561 | 0.18 / 0.0755 | 0.261 / 0.0164 |
| all six | 1.09 / 0.0261 | 0.931 / 0.0748 | 1.12 / 0.097 | 1.03 / 0.197 | 1.25 / 0.00274 |

On commit aff2176 the worst error over the corners is 0.301% with no block extracted and 1.25% with all of them. Of the blocks alone, alcentro_stage2 and alcentro_miller more than doubled it (alcentro_stage2 0.951%, alcentro_miller 0.652%), and every other block stayed within 0.352%. On this tree no configuration exceeds 0.21%.

## Cause

Both blocks were measured as a two-port of one side with the p side's mid and the n side's out driven together, at 1 V each. Extraction adds capacitance between the two sides, which that drive misreads. A capacitor between `mid_p` and `mid_n` carried the current of `mid_p`'s drive into the `mid_n` source and was read as gate-drain capacitance, where the differential loop sees it as twice its value to ground. The block runs now drive each pair of nets differentially, mid first and out second, and read one side, so that every capacitor between the sides counts as it does in the differential loop. The schematics have no such capacitors, so either drive reads them alike.

The model also left out the wire loads that `alcentro_ota` holds itself between its blocks, 10 fF on each mid, 15 fF on each output and 10 fF on `cm_control`, because no block run holds them. They are now read from `design/alcentro_ota.spice` and added to the model's nodes, which accounts for the change of the error with no block extracted.

The capacitors between the sides in the extracted netlists:

| Cell | Net | Net | Capacitance (fF) |
|---|---|---|---|
| alcentro_stage2 | mid_n | mid_p | 1.902 |
| alcentro_stage2 | mid_n | out_p | 0.1589 |
| alcentro_stage2 | mid_p | out_n | 0.2043 |
| alcentro_stage2 | out_n | out_p | 1.775 |
| alcentro_miller | mid_n | mid_p | 0.3244 |
| alcentro_miller | out_n | out_p | 0.5994 |
| alcentro_miller | out_n | zero_p | 0.03296 |
| alcentro_miller | out_p | zero_n | 0.03296 |
| alcentro_miller | zero_n | zero_p | 0.8828 |

The parameters that moved at tt when the block alone was extracted, on commit aff2176 and on this tree:

| Extracted | Parameter | Schematics, aff2176 | Extracted, aff2176 | Schematics, this tree | Extracted, this tree |
|---|---|---|---|---|---|
| alcentro_stage2 | c_gs | 88.8 fF | 91.62 fF | 88.8 fF | 95.84 fF |
| alcentro_stage2 | c_gd | 7.61 fF | 11.01 fF | 7.61 fF | 8.905 fF |
| alcentro_stage2 | c_out | 36.27 fF | 75.79 fF | 51.27 fF | 94.99 fF |
| alcentro_miller | c_out | 36.27 fF | 42.02 fF | 51.27 fF | 58.89 fF |
| alcentro_miller | c1 | 62.17 fF | 67.13 fF | 72.17 fF | 79.28 fF |
| alcentro_miller | c_c | 508.8 fF | 531.7 fF | 508.8 fF | 530.4 fF |
| alcentro_miller | r_z | 1829 Ohm | 1840 Ohm | 1829 Ohm | 1846 Ohm |

## Bandwidths on this tree

The model's and the transistors' -3 dB bandwidth in MHz with every block extracted.

| Corner | Model (MHz) | Transistors (MHz) | Error (%) |
|---|---|---|---|
| tt | 18.18 | 18.18 | 0.0261 |
| ss_cold | 18.44 | 18.43 | 0.0748 |
| ss_hot | 13 | 13.01 | 0.097 |
| ff_cold | 24.93 | 24.88 | 0.197 |
| ff_hot | 17.23 | 17.23 | 0.00274 |

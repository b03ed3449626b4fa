# Characterisation

Made by `make characterise` at commit 6d86211 on 2026-12-25 12:40 UTC.
Note that every block is simulated from its schematic.

## Idle power

| Corner | Supply current (mA) | Power (mW) |
|---|---|---|
| tt | 0.5183 | 0.933 |

## Noise

The output noise is the rms of the differential output density over 1 kHz to 1 GHz.

| Corner | Input at 1 MHz (nV/rtHz) | Output, 1 kHz to 1 GHz (uV rms) |
|---|---|---|
| tt | 48.12 | 862.1 |
| ss_hot | 56.75 | 904.2 |

### Contributors at tt

| Group | Output (uV rms) | Share (%) |
|---|---|---|
| stage-1 loads | 524.2 | 37.0 |
| bench source resistors | 33.58 | 0.2 |

## Area

| Cell | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|
| alcentro_stage1 | 35.59 | 76.42 | 2720 |

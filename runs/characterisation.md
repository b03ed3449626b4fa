# Characterisation

Made by `make characterise` at commit 6d86211 on 2026-12-25 12:40 UTC.
Note that signoff/alcentro.toml gives alcentro_stage1 its layout (build/gds/alcentro_stage1.gds), so the first stage is the core as extracted and every other block is its schematic.

Every figure comes from transistors, with the first stage as its extracted layout and the other blocks as their schematics, in the surroundings that every bench shares: 100 Ohm source resistors, the 1 pF MIM loads, the 10 uA bench current and the 0.8 V target through 1 kOhm. The runs were:

- `signoff sim signoff/alcentro.toml supply slew swing noise rejection --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`
- `signoff sim signoff/alcentro.toml rejection --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --samples 30`

Their run folders and logs are kept under `build/characterise/` until the next `make clean`. None of these figures is a row of the specification, so none is held to a limit.

| Corner | Process | Supply (V) | Temperature (C) |
|---|---|---|---|
| tt | tt | 1.8 | 27 |
| ss_cold | ss | 1.62 | -20 |
| ss_hot | ss | 1.62 | 105 |
| ff_cold | ff | 1.98 | -20 |
| ff_hot | ff | 1.98 | 105 |

## Idle power

The `supply` bench averages the current from `vdd` over the last 200 ns of a 2 us idle transient, with both sources at 0.4 V. It includes the 10 uA bench current. The power is that current times the corner's supply.

| Corner | Supply current (mA) | Power (mW) |
|---|---|---|
| tt | 0.5183 | 0.933 |
| ss_cold | 0.4659 | 0.7548 |
| ss_hot | 0.5055 | 0.8189 |
| ff_cold | 0.5419 | 1.073 |
| ff_hot | 0.5776 | 1.144 |

## Slew rate

The `slew` bench applies the settling row's step, -0.2 V to +0.2 V differential about the 0.4 V source common mode with 1 ns edges, rising at 100.5 ns and falling back at 700.5 ns, through the 100 Ohm source resistors to the closed loop. The rate is the slope of the differential output between 20% and 80% of its 1.6 V step. The levels before and after each step are 20 ns means that end 1 ns before its own edge and before the next edge (or the end of the record). This is the slope that the step really shows, part slewing and part linear settling, so it is lower than the peak rate.

| Corner | Rising (V/us) | Falling (V/us) |
|---|---|---|
| tt | 60.36 | 60.36 |
| ss_cold | 56.42 | 56.42 |
| ss_hot | 47.08 | 47.08 |
| ff_cold | 76.21 | 76.2 |
| ff_hot | 62.56 | 62.56 |

## Output swing

The `swing` bench sweeps the differential source voltage at DC from -0.45 to +0.45 V in 2 mV steps, with the source common mode held at 0.4 V. The gain is incremental, the slope of the differential output against the differential source voltage. Its small-signal value is taken where the output crosses zero, and the compression levels are the differential outputs at which it has fallen 1% below that value on each side. The swing is the smaller of the two magnitudes, so the output can move by that much either way from zero.

| Corner | Small-signal gain (V/V) | Highest (V) | Lowest (V) | Swing (V) |
|---|---|---|---|---|
| tt | 3.953 | 1.361 | -1.361 | 1.361 |
| ss_cold | 3.958 | 1.375 | -1.375 | 1.375 |
| ss_hot | 3.956 | 1.265 | -1.265 | 1.265 |
| ff_cold | 3.946 | 1.403 | -1.403 | 1.403 |
| ff_hot | 3.944 | 1.291 | -1.291 | 1.291 |

## Noise

The `noise` bench runs ngspice's `.noise` from 1 kHz to 1 GHz, 20 points a decade, on the differential output, with `vsrc_p` as the input, which carries the whole differential input. Input-referred densities are referred to the source voltage (`src_p - src_n`), ahead of the 100 Ohm source resistors, whose noise is counted. The output noise is the rms of the differential output density over 1 kHz to 1 GHz, and the run fails unless it agrees with ngspice's own integral within 2%. Noise below 1 kHz is not counted.

The specification gives no full scale for the ADC, so the 1.6 V differential output step of the settling row is taken as full scale. One LSB of the 10-bit ADC is then 1.5625 mV, and the ratio to it is an estimate on that basis. The ADC samples the output, and ngspice has no periodic noise analysis, so the sampled noise is estimated by the continuous-time rms of `.noise`, into which sampling folds the whole band.

Each run also checks that the kit's res_high_po resistors make noise in `.noise`. The output density of R_in (its head and body resistors) at 1 kHz must be within 10% of 4kTR times the gain, with R taken from the operating point, and every poly resistor group must make noise. The last column gives the measured over expected ratio.

| Corner | Input at 10 kHz (nV/rtHz) | Input at 1 MHz (nV/rtHz) | Output, 1 kHz to 1 GHz (uV rms) | Ratio to 1 LSB | R_in noise over 4kTR |
|---|---|---|---|---|---|
| tt | 188.3 | 48.12 | 862.1 | 0.552 | 0.9992 |
| ss_cold | 179.3 | 44.55 | 789.4 | 0.505 | 0.9888 |
| ss_hot | 196.8 | 56.75 | 904.2 | 0.579 | 1.022 |
| ff_cold | 176.7 | 41.96 | 843 | 0.54 | 0.9888 |
| ff_hot | 194.4 | 53.7 | 969.2 | 0.62 | 1.022 |

### Contributors at tt

ngspice's integrated noise of each device, over the same band, is summed in power over the groups below. Devices of the extracted first stage are grouped by their gate nets, because extraction renames them. A share is of the output noise power.

| Group | Output (uV rms) | Share (%) |
|---|---|---|
| stage-1 loads | 524.2 | 37.0 |
| stage-1 input pair | 388.1 | 20.3 |
| shunt resistors R_sh | 362.7 | 17.7 |
| input resistors R_in | 334.8 | 15.1 |
| feedback resistors R_f | 167 | 3.8 |
| stage-2 common-source devices | 150 | 3.0 |
| nulling resistors R_z | 116.6 | 1.8 |
| stage-2 loads | 94.25 | 1.2 |
| bench source resistors | 33.58 | 0.2 |
| CMFB sense resistors | 4.659 | 0.0 |
| CMFB error amplifier and mirrors | 0.1554 | 0.0 |
| bias mirrors | 0.07686 | 0.0 |
| stage-1 tail | 0.04875 | 0.0 |
| bench target resistor | 0.01935 | 0.0 |
| stage-1 dummies | 2.542e-16 | 0.0 |

## Supply and common-mode rejection

The `rejection` bench runs three AC analyses from 1 Hz to 1 MHz: a differential input, 1 V on the `vdd` source, and 1 V of common mode on both sources. DC figures are those at 1 Hz. The differential gain A_d is the differential output over the differential source voltage. PSRR is A_d over the differential output per volt on `vdd`, and CMRR is A_d over the differential output per volt of input common mode. The bench current and the 0.8 V target are ideal sources, so supply ripple reaches the circuit through its own `vdd` pins only.

A symmetric nominal circuit gives no differential output from `vdd` or from common mode, so PSRR and CMRR are taken over 30 fixed-seed mismatch samples at each corner. The worst is the lowest sample. Rejection into the output common mode is given on the nominal circuit, as the gain from `vdd` and from the input common mode to the output common mode, where the CMFB holds it.

| Corner | PSRR DC worst (dB) | DC median (dB) | 1 MHz worst (dB) | 1 MHz median (dB) | `vdd` to output CM, DC (dB) | Same at 1 MHz (dB) |
|---|---|---|---|---|---|---|
| tt | 72.16 | 86.46 | 70.66 | 85.04 | -31.59 | -30.91 |
| ss_cold | 68.15 | 82.79 | 67.06 | 81.69 | -29.67 | -28.92 |
| ss_hot | 72 | 86.1 | 70.3 | 84.66 | -30.16 | -29.35 |
| ff_cold | 72.8 | 87.02 | 71.48 | 85.75 | -31.99 | -31.46 |
| ff_hot | 74.21 | 88.23 | 72 | 86.37 | -32.52 | -31.77 |

| Corner | CMRR DC worst (dB) | DC median (dB) | 1 MHz worst (dB) | 1 MHz median (dB) | Input common mode to output CM, DC (dB) | Same at 1 MHz (dB) |
|---|---|---|---|---|---|---|
| tt | 48.16 | 55.37 | 48.16 | 55.37 | -56.04 | -53.15 |
| ss_cold | 48.12 | 55.45 | 48.12 | 55.46 | -46.59 | -46.08 |
| ss_hot | 48.41 | 55.26 | 48.41 | 55.26 | -53.16 | -50.76 |
| ff_cold | 47.97 | 55.33 | 47.97 | 55.34 | -58.38 | -55.06 |
| ff_hot | 48.27 | 55.34 | 48.27 | 55.34 | -58.62 | -54.13 |

## Area

The area is the bounding box of the top cell of `build/gds/alcentro_stage1.gds`, which `make layout` draws. Only the first stage is drawn, so it is the area of the drawn core alone.

| Cell | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|
| alcentro_stage1 | 35.59 | 76.42 | 2720 |

## Not covered

Slew, swing and noise are taken on the nominal circuit only, without mismatch, and only at the five corners above, not at the corner crossings. Slew is taken at the settling row's step alone. No transient noise was run, because ngspice's devices are silent in transient.

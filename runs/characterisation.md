# Characterisation

Made by `make characterise` at commit e8fb9ba on 2026-12-26 00:28 UTC.
Note that signoff/alcentro.toml gives every block of the amplifier and the multiplexer its layout under build/gds, so all seven are simulated as extracted.

Every figure comes from transistors, with every block of the amplifier as its extracted layout, except the noise contributors, which come from the schematics. The surroundings are those that every bench shares: 100 Ohm source resistors, the 1 pF MIM loads, the 10 uA bench current and the 0.8 V target through 1 kOhm. The runs were:

- `signoff sim signoff/alcentro.toml supply slew swing noise rejection --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`
- `signoff sim signoff/alcentro.toml rejection --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --samples 30`
- `signoff sim signoff/alcentro.toml noise --corner tt --schematic`

Each run's netlist was checked to hold every block extracted, or every block as its schematic for the last run.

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
| tt | 0.5184 | 0.9331 |
| ss_cold | 0.4657 | 0.7544 |
| ss_hot | 0.5053 | 0.8186 |
| ff_cold | 0.5423 | 1.074 |
| ff_hot | 0.5779 | 1.144 |

## Slew rate

The `slew` bench applies the settling row's step, -0.2 V to +0.2 V differential about the 0.4 V source common mode with 1 ns edges, rising at 100.5 ns and falling back at 700.5 ns, through the 100 Ohm source resistors to the closed loop. The rate is the slope of the differential output between 20% and 80% of its 1.6 V step. The levels before and after each step are 20 ns means that end 1 ns before its own edge and before the next edge (or the end of the record). This is the slope that the step really shows, part slewing and part linear settling, so it is lower than the peak rate.

| Corner | Rising (V/us) | Falling (V/us) |
|---|---|---|
| tt | 58.01 | 58.01 |
| ss_cold | 54.57 | 54.57 |
| ss_hot | 45.58 | 45.58 |
| ff_cold | 72.61 | 72.61 |
| ff_hot | 59.68 | 59.67 |

## Output swing

The `swing` bench sweeps the differential source voltage at DC from -0.45 to +0.45 V in 2 mV steps, with the source common mode held at 0.4 V. The gain is incremental, the slope of the differential output against the differential source voltage. Its small-signal value is taken where the output crosses zero, and the compression levels are the differential outputs at which it has fallen 1% below that value on each side. The swing is the smaller of the two magnitudes, so the output can move by that much either way from zero.

| Corner | Small-signal gain (V/V) | Highest (V) | Lowest (V) | Swing (V) |
|---|---|---|---|---|
| tt | 3.953 | 1.362 | -1.362 | 1.362 |
| ss_cold | 3.958 | 1.375 | -1.375 | 1.375 |
| ss_hot | 3.956 | 1.265 | -1.265 | 1.265 |
| ff_cold | 3.946 | 1.403 | -1.403 | 1.403 |
| ff_hot | 3.944 | 1.292 | -1.292 | 1.292 |

## Noise

The `noise` bench runs ngspice's `.noise` from 1 kHz to 1 GHz, 20 points a decade, on the differential output, with `vsrc_p` as the input, which carries the whole differential input. Input-referred densities are referred to the source voltage (`src_p - src_n`), ahead of the 100 Ohm source resistors, whose noise is counted. The output noise is the rms of the differential output density over 1 kHz to 1 GHz, and the run fails unless it agrees with ngspice's own integral within 2%. Noise below 1 kHz is not counted.

The specification gives no full scale for the ADC, so the 1.6 V differential output step of the settling row is taken as full scale. One LSB of the 10-bit ADC is then 1.5625 mV, and the ratio to it is an estimate on that basis. The ADC samples the output, and ngspice has no periodic noise analysis, so the sampled noise is estimated by the continuous-time rms of `.noise`, into which sampling folds the whole band.

Each run also checks that the kit's res_high_po resistors make noise in `.noise`. Every poly resistor of the feedback network, the Miller network and the CMFB must make noise at the output. R_in is found by its nets, as the resistors from `sig_p` to `in_p` and from `sig_n` to `in_n`, because extraction renames them, and its resistance is its drop over the source resistor's current at the operating point. Its output density at 1 kHz must be within 10% of 4kTR times the gain. The last column gives the measured over expected ratio.

| Corner | Input at 10 kHz (nV/rtHz) | Input at 1 MHz (nV/rtHz) | Output, 1 kHz to 1 GHz (uV rms) | Ratio to 1 LSB | R_in noise over 4kTR |
|---|---|---|---|---|---|
| tt | 188.3 | 48.12 | 846.6 | 0.542 | 1 |
| ss_cold | 179.2 | 44.54 | 777.8 | 0.498 | 1 |
| ss_hot | 196.7 | 56.74 | 890 | 0.57 | 1 |
| ff_cold | 176.7 | 41.98 | 825.3 | 0.528 | 1 |
| ff_hot | 194.5 | 53.71 | 948.1 | 0.607 | 1 |

### Contributors at tt

Extraction renames the devices of every block, so the breakdown by device is taken on the schematics, by the last run above. ngspice's integrated noise of each device, over the same band, is summed in power over the groups below, and a share is of that run's output noise power. The schematics give 859.1 uV rms at tt, against 846.6 uV rms extracted.

| Group | Output (uV rms) | Share (%) |
|---|---|---|
| stage-1 loads | 522.5 | 37.0 |
| stage-1 input pair | 386.8 | 20.3 |
| shunt resistors R_sh | 362.1 | 17.8 |
| input resistors R_in | 334.2 | 15.1 |
| feedback resistors R_f | 166.9 | 3.8 |
| stage-2 common-source devices | 144 | 2.8 |
| nulling resistors R_z | 120.5 | 2.0 |
| stage-2 loads | 90.82 | 1.1 |
| bench source resistors | 33.52 | 0.2 |
| CMFB sense resistors | 4.51 | 0.0 |
| bias mirrors | 5.783e-11 | 0.0 |
| CMFB error amplifier and mirrors | 1.823e-11 | 0.0 |
| stage-1 tail | 5.646e-12 | 0.0 |
| bench target resistor | 2.142e-12 | 0.0 |
| stage-1 dummies | 0 | 0.0 |

## Supply and common-mode rejection

The `rejection` bench runs three AC analyses from 1 Hz to 1 MHz: a differential input, 1 V on the `vdd` source, and 1 V of common mode on both sources. DC figures are those at 1 Hz. The differential gain A_d is the differential output over the differential source voltage. PSRR is A_d over the differential output per volt on `vdd`, and CMRR is A_d over the differential output per volt of input common mode. The bench current and the 0.8 V target are ideal sources, so supply ripple reaches the circuit through its own `vdd` pins only.

A symmetric nominal circuit gives no differential output from `vdd` or from common mode, so PSRR and CMRR are taken over 30 fixed-seed mismatch samples at each corner. The worst is the lowest sample. Rejection into the output common mode is given on the nominal circuit, as the gain from `vdd` and from the input common mode to the output common mode, where the CMFB holds it.

| Corner | PSRR DC worst (dB) | DC median (dB) | 1 MHz worst (dB) | 1 MHz median (dB) | `vdd` to output CM, DC (dB) | Same at 1 MHz (dB) |
|---|---|---|---|---|---|---|
| tt | 74.43 | 87.39 | 71.81 | 85.7 | -31.46 | -30.57 |
| ss_cold | 70.31 | 84.01 | 68.6 | 82.91 | -29.63 | -28.71 |
| ss_hot | 74.57 | 87.03 | 71.67 | 85.05 | -30.04 | -28.96 |
| ff_cold | 75.02 | 88.2 | 72.65 | 86.51 | -31.87 | -31.15 |
| ff_hot | 76.68 | 89.24 | 72.94 | 86.79 | -32.41 | -31.35 |

| Corner | CMRR DC worst (dB) | DC median (dB) | 1 MHz worst (dB) | 1 MHz median (dB) | Input common mode to output CM, DC (dB) | Same at 1 MHz (dB) |
|---|---|---|---|---|---|---|
| tt | 48.83 | 55.14 | 48.83 | 55.13 | -55.91 | -52.92 |
| ss_cold | 48.83 | 55.09 | 48.82 | 55.09 | -46.4 | -45.81 |
| ss_hot | 48.78 | 55.37 | 48.78 | 55.37 | -52.99 | -50.48 |
| ff_cold | 48.88 | 54.95 | 48.88 | 54.95 | -58.27 | -54.86 |
| ff_hot | 48.82 | 55.24 | 48.82 | 55.24 | -58.5 | -53.9 |

## Area

Each area is the bounding box of the top cell of the block's GDS, which `make layout` draws under build/gds. The blocks are not yet assembled, so the sum leaves out the wiring between them.

| Cell | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|
| alcentro_stage1 | 35.59 | 76.42 | 2720 |
| alcentro_stage2 | 12.55 | 56.09 | 703.9 |
| alcentro_miller | 34.37 | 37.34 | 1284 |
| alcentro_cmfb | 92.62 | 69.84 | 6469 |
| alcentro_bias | 30.98 | 51.05 | 1581 |
| alcentro_feedback | 36.98 | 138.9 | 5136 |
| sum |  |  | 1.789e+04 |

## Not covered

Slew, swing and noise are taken on the nominal circuit only, without mismatch, and only at the five corners above, not at the corner crossings. Slew is taken at the settling row's step alone. No transient noise was run, because ngspice's devices are silent in transient.

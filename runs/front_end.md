# Front end

Made by `make front-end` at commit 0c0440c on 2026-12-25 20:53 UTC.
Note that signoff/alcentro.toml gives every block of the amplifier and the multiplexer its layout under build/gds, so all seven are simulated as extracted.

`signoff sim signoff/alcentro.toml front_scan front_fixed isolation --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 8 --out build/front_end` ran the three front-end benches at the five corners in 7.8 minutes on 8 cores. Their run folders are kept under `build/front_end/` until the next `make clean`. Most of that time is the isolation bench's 30 mismatch samples at each corner. A corner of each bench, without samples, took the time below, from the netlist that signoff writes into its run folder to the post log that ends the run.

| Corner | `front_scan` (s) | `front_fixed` (s) | `isolation` (s) |
|---|---|---|---|
| tt | 46 | 36 | 21 |
| ss_cold | 45 | 39 | 20 |
| ss_hot | 43 | 39 | 22 |
| ff_cold | 48 | 37 | 28 |
| ff_hot | 49 | 36 | 14 |

## Sampling

`front_scan` scans -full scale, +full scale and mid-scale (positions 0, 1 and 2) and wraps to position 0 for a fourth strobe, and the ADC returns from each conversion holding its last sample. `front_fixed` takes strobes of position 1 at +full scale while the ADC clears both capacitors to `vss` as it converts, and a reset arrives in the second strobe cycle and is held for three cycles. The sample error is the largest difference between the differential sample held on the ADC's capacitors, read 15 ns after the strobe, and that position's settled output, or for the strobe that the reset cuts the output settled before it. Track settling is the time to 0.1% of full scale from the later of the enable edge and the return of the capacitors, and the strobe width is the narrowest strobe.

| Corner | Scan sample error (mV) | Fixed sample error (mV) | Scan track settling (ns) | Fixed track settling (ns) | Scan strobe (ns) | Fixed strobe (ns) |
|---|---|---|---|---|---|---|
| tt | 0.05373 | 0.05528 | 61.88 | 61.88 | 19.99 | 20 |
| ss_cold | 0.03426 | 0.03452 | 66.65 | 74.91 | 19.99 | 20 |
| ss_hot | 0.05024 | 0.05068 | 72.19 | 68.95 | 19.99 | 20 |
| ff_cold | 0.05278 | 0.05281 | 48.81 | 55.34 | 19.99 | 20 |
| ff_hot | 0.07091 | 0.07123 | 44.71 | 50.39 | 19.99 | 20 |

## Gain error and offset

The settled outputs are those that `front_scan` prints for each strobe. Positions 0 and 1 are -0.2 V and +0.2 V differential at the sense point, ahead of the 100 Ohm source resistors and the switches, so the gain error is the settled output over four times that voltage, less one. Position 2 is at mid-scale and gives the output offset, which is zero to the 1 uV that the bench prints, because the circuit is nominal and symmetric. Mismatch is not included.

| Corner | -Full scale (mV) | -Full-scale gain error (%) | +Full scale (mV) | +Full-scale gain error (%) | Mid-scale (mV) |
|---|---|---|---|---|---|
| tt | -787.103 | -1.612 | 787.103 | -1.612 | 0.000 |
| ss_cold | -786.483 | -1.690 | 786.483 | -1.690 | 0.000 |
| ss_hot | -785.469 | -1.816 | 785.469 | -1.816 | 0.000 |
| ff_cold | -787.337 | -1.583 | 787.337 | -1.583 | 0.000 |
| ff_hot | -785.321 | -1.835 | 785.321 | -1.835 | 0.000 |

## Isolation and on-resistance

The `isolation` bench holds channel 0 at +full scale and at -full scale and moves every other channel from the middle of its range to the rails, both ways round. The isolation is the largest change of the differential output. The on-resistance is the largest of either leg over a DC sweep of the leg from 0.3 to 0.5 V.

| Corner | Isolation (mV) | On-resistance (Ohm) |
|---|---|---|
| tt | 1.8e-06 | 41.1 |
| ss_cold | 3e-08 | 66.17 |
| ss_hot | 0.000357 | 80.28 |
| ff_cold | 2e-08 | 19.09 |
| ff_hot | 0.000186 | 38.94 |

## Sampled noise

No noise analysis of the front end was run. The amplifier's output noise is taken from the Characterisation record, section Noise (`make characterise` at commit 6d86211, 2026-12-25 12:40 UTC), where `.noise` gives the rms of the differential output over 1 kHz to 1 GHz with the first stage extracted, behind 100 Ohm source resistors and without the multiplexer. ngspice has no periodic noise analysis, so that continuous-time rms stands for the noise of one sample.

The 10-bit ADC over the 1.6 V differential full scale has an LSB of 1.562 mV and a quantisation noise of 451.1 uV rms. The total is their root-sum-square, and the effective number of bits is that of an ideal ADC over the same full scale whose quantisation noise alone is the total. The mean of four samples in fixed mode divides the amplifier's noise by 2 and leaves the quantisation noise as it is. This takes the four samples' noise as uncorrelated. They are 480 ns apart, which is long against the loop's settling, but the flicker noise at the lowest frequencies is common to them, so the effective bits given for four samples are an upper bound.

| Corner | Amplifier (uV rms) | Total, one sample (uV rms) | Effective bits, one sample | Amplifier, mean of four (uV rms) | Total, mean of four (uV rms) | Effective bits, mean of four |
|---|---|---|---|---|---|---|
| tt | 862.1 | 973 | 8.89 | 431.1 | 623.9 | 9.53 |
| ss_cold | 789.4 | 909.2 | 8.99 | 394.7 | 599.4 | 9.59 |
| ss_hot | 904.2 | 1010 | 8.84 | 452.1 | 638.6 | 9.50 |
| ff_cold | 843 | 956.1 | 8.92 | 421.5 | 617.3 | 9.55 |
| ff_hot | 969.2 | 1069 | 8.76 | 484.6 | 662 | 9.45 |

### Switch noise, an estimate

Each closed switch is a channel in triode with no drain-source voltage, whose thermal noise is close to that of a resistor of its on-resistance. It sits in series with the 100 Ohm source resistor of its leg, whose output noise at tt the same record gives (33.58 uV rms for both legs). The switch's share is that figure scaled by the square root of the on-resistance over 100 Ohm, at every corner, which leaves out the corners' own temperatures and bandwidths. This is a hand estimate, not a simulation.

| Corner | On-resistance (Ohm) | Switch noise (uV rms) | Change of the total (%) | Effective bits, one sample |
|---|---|---|---|---|
| tt | 41.1 | 21.5 | 0.02 | 8.89 |
| ss_cold | 66.17 | 27.3 | 0.05 | 8.99 |
| ss_hot | 80.28 | 30.1 | 0.04 | 8.84 |
| ff_cold | 19.09 | 14.7 | 0.01 | 8.92 |
| ff_hot | 38.94 | 21 | 0.02 | 8.75 |

## Rows

signoff's verdicts on the rows that these benches feed, as it printed them:

| Row | Verdict | Figure |
|---|---|---|
| scan_sample_error | met | 0.070907 mV (at most 1.6) at ff_hot; 5 values from 0.034265 to 0.070907 |
| fixed_sample_error | met | 0.0712296 mV (at most 1.6) at ff_hot; 5 values from 0.034522 to 0.07123 |
| scan_track_settle | met | 72.1908 ns (at most 200) at ss_hot; 5 values from 44.709 to 72.191 |
| fixed_track_settle | met | 74.9087 ns (at most 200) at ss_cold; 5 values from 50.389 to 74.909 |
| scan_strobe_width | met | 19.99 ns (at least 19) at tt; 5 values from 19.99 to 19.99 |
| fixed_strobe_width | met | 20 ns (at least 19) at tt; 5 values from 20 to 20 |
| isolation | met | 0.00035741 mV (at most 0.78) at ss_hot; 5 values from 2e-08 to 0.00035741 |
| isolation_mismatch | met | 0.00038016 mV (at most 0.78) at ss_hot sample 29; 150 values from 1e-08 to 0.00038016 |
| on_resistance | met | 80.2801 Ohm (at most 100) at ss_hot; 5 values from 19.089 to 80.28 |

Every row was found met.

# Front end

Made by `make front-end` at commit 9e4c1fd on 2026-12-26 02:02 UTC.
Note that signoff/alcentro.toml gives every block of the amplifier, the multiplexer and the crossing its layout under build/gds, so every one is simulated as extracted.

`signoff sim signoff/alcentro.toml front_scan front_fixed front_swap isolation --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 8 --out build/front_end` ran the four front-end benches at the five corners in 10.6 minutes on 8 cores. Their run folders are kept under `build/front_end/` until the next `make clean`. Most of that time is the isolation bench's 30 mismatch samples at each corner. A corner of each bench, without samples, took the time below, from the netlist that signoff writes into its run folder to the post log that ends the run.

| Corner | `front_scan` (s) | `front_fixed` (s) | `front_swap` (s) | `isolation` (s) |
|---|---|---|---|---|
| tt | 60 | 48 | 58 | 22 |
| ss_cold | 60 | 47 | 58 | 23 |
| ss_hot | 58 | 48 | 58 | 26 |
| ff_cold | 58 | 51 | 59 | 31 |
| ff_hot | 59 | 50 | 62 | 22 |

## Sampling

`front_scan` scans -full scale, +full scale and mid-scale (positions 0, 1 and 2) and wraps to position 0 for a fourth strobe, and the ADC returns from each conversion holding its last sample. `front_fixed` takes strobes of position 1 at +full scale while the ADC clears both capacitors to `vss` as it converts, and a reset arrives in the second strobe cycle and is held for three cycles. The sample error is the largest difference between the differential sample held on the ADC's capacitors, read 15 ns after the strobe, and that position's settled output, or for the strobe that the reset cuts the output settled before it. `front_swap` takes strobes of position 1 at +full scale in swap mode, so that they come straight and crossed in turn and the output steps by the full 1.6 V under each conversion, and the ADC returns holding the sample of the other sign. Track settling is the time to 0.1% of full scale from the later of the last enable edge (the position's or the crossing's) and the return of the capacitors, and the strobe width is the narrowest strobe.

| Corner | Scan sample error (mV) | Fixed sample error (mV) | Swap sample error (mV) | Scan track settling (ns) | Fixed track settling (ns) | Swap track settling (ns) | Scan strobe (ns) | Fixed strobe (ns) | Swap strobe (ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.05369 | 0.05588 | 0.05373 | 64.44 | 61.91 | 61.91 | 19.99 | 20 | 20 |
| ss_cold | 0.03422 | 0.03456 | 0.0342 | 69.52 | 74.91 | 66.64 | 19.99 | 20 | 20 |
| ss_hot | 0.0502 | 0.05333 | 0.05018 | 78.82 | 68.9 | 66.63 | 19.99 | 20 | 20 |
| ff_cold | 0.05274 | 0.05278 | 0.05276 | 49.13 | 55.34 | 48.82 | 19.99 | 20 | 20 |
| ff_hot | 0.07082 | 0.07116 | 0.0708 | 45.55 | 50.35 | 47.21 | 19.99 | 20 | 20 |

## Gain error and offset

The settled outputs are those that `front_scan` prints for each strobe. Positions 0 and 1 are -0.2 V and +0.2 V differential at the sense point, ahead of the 100 Ohm source resistors and the switches, so the gain error is the settled output over four times that voltage, less one. Position 2 is at mid-scale and gives the output offset, which is zero to the 1 uV that the bench prints, because the circuit is nominal and symmetric. Mismatch is not included.

| Corner | -Full scale (mV) | -Full-scale gain error (%) | +Full scale (mV) | +Full-scale gain error (%) | Mid-scale (mV) |
|---|---|---|---|---|---|
| tt | -786.478 | -1.690 | 786.478 | -1.690 | 0.000 |
| ss_cold | -785.544 | -1.807 | 785.544 | -1.807 | 0.000 |
| ss_hot | -784.421 | -1.947 | 784.421 | -1.947 | 0.000 |
| ff_cold | -786.995 | -1.626 | 786.995 | -1.626 | 0.000 |
| ff_hot | -784.674 | -1.916 | 784.674 | -1.916 | 0.000 |

## Isolation and on-resistance

The `isolation` bench holds channel 0 at +full scale and at -full scale and moves every other channel from the middle of its range to the rails, both ways round. The isolation is the largest change of the differential output. The on-resistance is the largest of either leg over a DC sweep of the leg from 0.3 to 0.5 V.

| Corner | Isolation (mV) | On-resistance (Ohm) |
|---|---|---|
| tt | 1.81e-06 | 41.1 |
| ss_cold | 4e-08 | 66.17 |
| ss_hot | 0.000357 | 80.28 |
| ff_cold | 2e-08 | 19.09 |
| ff_hot | 0.000185 | 38.94 |

## Sampled noise

No noise analysis of the front end was run. The amplifier's output noise is taken from the Characterisation record, section Noise (`make characterise` at commit e8fb9ba, 2026-12-26 00:28 UTC), where `.noise` gives the rms of the differential output over 1 kHz to 1 GHz, behind 100 Ohm source resistors and without the multiplexer or the crossing. ngspice has no periodic noise analysis, so that continuous-time rms stands for the noise of one sample.

The 10-bit ADC over the 1.6 V differential full scale has an LSB of 1.562 mV and a quantisation noise of 451.1 uV rms. The total is their root-sum-square, and the effective number of bits is that of an ideal ADC over the same full scale whose quantisation noise alone is the total. The mean of four samples in fixed mode divides the amplifier's noise by 2 and leaves the quantisation noise as it is. This takes the four samples' noise as uncorrelated. They are 480 ns apart, which is long against the loop's settling, but the flicker noise at the lowest frequencies is common to them, so the effective bits given for four samples are an upper bound.

| Corner | Amplifier (uV rms) | Total, one sample (uV rms) | Effective bits, one sample | Amplifier, mean of four (uV rms) | Total, mean of four (uV rms) | Effective bits, mean of four |
|---|---|---|---|---|---|---|
| tt | 846.6 | 959.3 | 8.91 | 423.3 | 618.6 | 9.54 |
| ss_cold | 777.8 | 899.1 | 9.00 | 388.9 | 595.6 | 9.60 |
| ss_hot | 890 | 997.8 | 8.85 | 445 | 633.6 | 9.51 |
| ff_cold | 825.3 | 940.5 | 8.94 | 412.6 | 611.3 | 9.56 |
| ff_hot | 948.1 | 1050 | 8.78 | 474.1 | 654.4 | 9.46 |

### Switch noise, an estimate

Each closed switch is a channel in triode with no drain-source voltage, whose thermal noise is close to that of a resistor of its on-resistance. A leg passes one switch of the multiplexer and one of the crossing, taken at its row's limit of 15 Ohm, in series with the 100 Ohm source resistor of its leg, whose output noise at tt the same record gives (33.52 uV rms for both legs). The switches' share is that figure scaled by the square root of their resistance over 100 Ohm, at every corner, which leaves out the corners' own temperatures and bandwidths. This is a hand estimate, not a simulation.

| Corner | Multiplexer on-resistance (Ohm) | Switch noise (uV rms) | Change of the total (%) | Effective bits, one sample |
|---|---|---|---|---|
| tt | 41.1 | 25.1 | 0.03 | 8.91 |
| ss_cold | 66.17 | 30.2 | 0.06 | 9.00 |
| ss_hot | 80.28 | 32.7 | 0.05 | 8.85 |
| ff_cold | 19.09 | 19.6 | 0.02 | 8.94 |
| ff_hot | 38.94 | 24.6 | 0.03 | 8.78 |

## Rows

signoff's verdicts on the rows that these benches feed, as it printed them:

| Row | Verdict | Figure |
|---|---|---|
| scan_sample_error | met | 0.0708224 mV (at most 1.6) at ff_hot; 5 values from 0.034225 to 0.070822 |
| fixed_sample_error | met | 0.071161 mV (at most 1.6) at ff_hot; 5 values from 0.034556 to 0.071161 |
| scan_track_settle | met | 78.8212 ns (at most 200) at ss_hot; 5 values from 45.548 to 78.821 |
| fixed_track_settle | met | 74.9048 ns (at most 200) at ss_cold; 5 values from 50.354 to 74.905 |
| scan_strobe_width | met | 19.99 ns (at least 19) at tt; 5 values from 19.99 to 19.99 |
| fixed_strobe_width | met | 20 ns (at least 19) at tt; 5 values from 20 to 20 |
| swap_sample_error | met | 0.0707986 mV (at most 1.6) at ff_hot; 5 values from 0.034202 to 0.070799 |
| swap_track_settle | met | 66.6407 ns (at most 200) at ss_cold; 5 values from 47.209 to 66.641 |
| swap_strobe_width | met | 20 ns (at least 19) at tt; 5 values from 20 to 20 |
| isolation | met | 0.00035667 mV (at most 0.78) at ss_hot; 5 values from 2e-08 to 0.00035667 |
| isolation_mismatch | met | 0.00037967 mV (at most 0.78) at ss_hot sample 29; 150 values from 1e-08 to 0.00037967 |
| on_resistance | met | 80.2801 Ohm (at most 100) at ss_hot; 5 values from 19.089 to 80.28 |

Every row was found met.

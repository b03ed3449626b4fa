# HD3 of the model and the transistors

Made by `make hd3` at commit e8fb9ba on 2026-12-26 00:35 UTC.
Note that signoff/alcentro.toml gives every block of the amplifier and the multiplexer its layout under build/gds, so all seven are simulated as extracted.

The bench `hd3` (`signoff sim signoff/alcentro.toml hd3 --corner tt --out build/hd3`) extracts the model's parameters from the block runs at tt, then drives the model and the transistors, in the same closed loop with the kit's feedback network and 1 pF loads, with a 1 MHz sine sized for 1 Vpp differential output. Both records are 16 periods after 4 periods of settling, the record of the `model` bench, sampled coherently and read with numpy's FFT.

| Figure | Model | Transistors |
|---|---|---|
| Closed-loop gain | 3.9527 | 3.9527 |
| -3 dB bandwidth (MHz) | 18.18 | 18.18 |
| Output swing (Vpp differential) | 0.9989 | 0.9989 |
| HD3, 16-period record (dBc) | -90.35 | -92.09 |

The model's HD3 lies 1.74 dB above the transistors' over the same record.
That is within the 6 dB that the model's distortion is held to.

# Alcentro

Alcentro is the analog front end of an accelerator's on-die supply-droop and thermal telemetry.
A transistor multiplexer connects one of eight differential sense points, or a reference at their
common mode (`zero`, for offset calibration), through a crossing that passes the legs straight or
crossed, to a fully differential two-stage Miller OTA with continuous-time common-mode
feedback, closed in a gain-of-4 resistive loop. The amplifier drives the 1 pF sampling capacitors
of the 10-bit ADC and settles to 0.1% of a 0.4 V differential input step within 200 ns. A
synchronous SystemVerilog sequencer chooses the position with a break before every change, lets
the amplifier track for ten clock cycles, and strobes the ADC. In swap mode it reads every position
straight and then crossed, and half the pair's difference cancels the offset and the common-mode
error of everything after the crossing, at any sense level. It is built from SKY130 1.8 V
devices and sky130hd cells, runs from 1.62 to 1.98 V and covers junction temperatures from -20 to
105 C.

```
                       alcentro_frontend
           +------------------------------------------------------------------+
 ch0_p/n --|-+ alcentro_mux        sig_p +---------------+ amp_p +----------+ | out_p  +-------------+
 ch1_p/n --|-+ nfet_01v8 30/0.15 --------| alcentro_swap |-------| alcentro |-|------->| ADC: 1 pF   |
   ...     | | a leg; zero ties ---------| 162/0.15,     |-------| (below)  |-|------->| lower-plate |
 ch7_p/n --|-+ both to zero_ref    sig_n | straight or   | amp_n +----------+ | out_n  | sampled     |
zero_ref --|-+                           | crossed       |                    |        +-------------+
           |   ^ on0..on8                +---------------+                    |               ^
           |   |                           ^ straight, crossed                |               |
           +---|---------------------------|----------------------------------+               |
               | switch_on[8:0]            | swap_on[1:0]                                     | sample
           +---+---------------------------+------+                                           |
 clk ------| alcentro_sequencer (sky130hd)        |-------------------------------------------+
 rst_n ----| break 1, track 10, convert 14        |---- sample_channel[3:0]
 scan -----| cycles of the 50 MHz clock           |---- sample_crossed
 mask -----|                                      |
 channel --|                                      |
 swap -----|                                      |
           +--------------------------------------+
```

The amplifier, `alcentro`:

```
                 r_in                                        r_f (4 r_in)
 sig_p ---/\/\/---+------------------------------------------/\/\/\/\---- out_n
                  |in_p   +---------+  mid_p  +---------+
                  +-------| stage 1 |---------| stage 2 |---+--------------- out_p
                  |       | pfet    |  mid_n  | nfet cs |   |
                 r_sh     | pair,   |---------| pmos    |---|-+------------- out_n
                  |       | nmos    |    |    | loads   |   | |
                 vss      | loads   |    +-- cc + rz ---+   | |
                          +---------+       (each side)     | |
                            ^ cm_control                    | |
                            |      +------------------+     | |
                            +------| cmfb: 300 k sense|<----+-+
                                   | lvt error pair   |<---- cm_target (0.8 V)
                                   +------------------+
          ibias (10 uA) --> alcentro_bias --> bias_p, bias_n
```

The loop is drawn for `sig_p` only; `sig_n` feeds `in_n` the same way, and R_f returns `out_p`
to `in_n`. `out_p - out_n` is 4 (`sig_p - sig_n`), less the small loss in the 100 Ohm source.

## Results

Every row is held with every block of the amplifier, the multiplexer and the crossing drawn and
extracted.

### Amplifier

The extracted column comes from the whole `signoff run signoff/alcentro.toml` at commit c8b7a7a,
which simulates the six blocks of the amplifier from their extracted layouts, and the schematic
column from `signoff run signoff/alcentro.toml -D drawn=` at the same commit, which gives no block
a layout. Both ended in SIGNOFF PASS, and so does `signoff run` of each block's own configuration.
Each figure is the worst over the five corners (tt at 1.8 V and 27 C; ss at 1.62 V, -20 and 105
C; ff at 1.98 V, -20 and 105 C), and over 30 fixed-seed mismatch samples where the row names
them. The datasheet (`doc/datasheet.rst`) gives the same run corner by corner, with the model's
figures and the characterisation.

| Row | Limit | Schematic | Every block extracted | Where (extracted) | Status |
|---|---|---|---|---|---|
| Open-loop differential DC gain | at least 60 dB | 71.0 dB | 71.0 dB | ff_hot | met |
| Closed-loop -3 dB bandwidth | at least 8 MHz | 13.2 MHz | 13.0 MHz | ss_hot | met |
| Phase margin, differential loop | at least 55 deg | 68.7 deg | 67.5 deg | ff_cold | met |
| Phase margin, common-mode loop | at least 50 deg | 64.0 deg | 62.7 deg | ff_hot | met |
| Common-mode recovery from either rail | at most 1000 ns | 124 ns | 153 ns | ss_hot | met |
| Settling to 0.1%, typical | at most 200 ns | 47.5 ns | 65.3 ns | tt | met |
| Settling to 0.1% | at most 200 ns | 77.4 ns | 73.2 ns | ss_hot | met |
| Untrimmed offset sigma at the OTA's inputs | at most 2.5 mV | 1.21 mV | 1.00 mV | ss_cold, 30 samples | met |
| Untrimmed offset sigma at the OTA's inputs (stretch) | at most 1.5 mV | 1.21 mV | 1.00 mV | ss_cold, 30 samples | met |
| Open-loop gain, every mismatch sample | at least 55 dB | 72.0 dB | 72.0 dB | ss_hot | met |
| Output common mode off target, every sample | at most 30 mV | 12.2 mV | 11.4 mV | ss_cold | met |
| Supply current | at most 1.2 mA | 0.518 mA | 0.518 mA | tt | met |
| Model against transistors, closed-loop bandwidth | at most 10% | 0.071% | 0.197% | ff_cold | met |
| HD3 at 1 Vpp and 1 MHz, on the model (stretch) | at most -60 dBc | -85.3 dBc | -84.5 dBc | ss_hot | met |

The two model rows come from the model's mended fit: extracted, the whole run at commit cc31730, and
on the schematics, `signoff sim signoff/alcentro.toml model --schematic` at the five corners at commit
3bd0547. The supply current includes the 10 uA bench current. Over 300 samples at ss_cold the offset sigma
is 0.998 mV with every block extracted (`make sweeps`, recorded in `runs/sweeps.md` with the
other 300-sample figures and the settling time over supply and temperature). The offset rows are
referred to the OTA's own inputs, as the closed-loop output offset over the noise gain of 9.6.
Referred to sig_p and sig_n, over the signal gain of 3.95, the offset is 2.4 times as large (2.64 mV
sigma at the sense point in the front end, over 30 samples at ss_cold with every block extracted,
`make positions` at commit 7df34b9, `runs/positions.md`), so the stretch row is met at the OTA's
inputs only. The mismatch samples are drawn in the order of the devices in the netlist, so the
extracted blocks, which list their devices finger by finger, draw other samples than the schematic,
and a sigma taken from 30 samples moves by about 13% from one draw to the next. `make crossings`
runs every bench at the corner crossings of the specification's ranges, and with every block
extracted every row holds there, the slowest settling being 70.1 ns (`runs/crossings.md`, at
commit c8b7a7a).
`signoff/pending` lists what is not met or not built yet, and CI prints it. Every row is met. The
list holds two targets of the crossing that its drawing misses, the capacitance of at most 0.6 pF a
pin and, with the wiring's resistance extracted, the 15 Ohm of its row (see Drawn blocks), and the
parts not built yet: the power-down mode, and the amplifier and the front end drawn as macros.

### Front end and logic

These rows come from the whole `signoff run signoff/alcentro.toml` at commit cc31730, which ended in
SIGNOFF PASS (36 of 36 rows, 7 of 7 faults), with every block of the amplifier, the multiplexer and
the crossing extracted. The front-end rows are the project's own and hold at the five
corners; the logic rows are the specification's and run once, in Icarus and in the OpenROAD flow.
The transient rows run `alcentro_frontend` with the sequencer inside ngspice through Icarus, and
each output loaded by the ADC's 1 pF sampled on its lower plate. In `front_scan` the ADC returns
holding its last sample and the scan wraps; in `front_fixed` it clears its capacitors to `vss`
while converting, and a reset arrives in a strobe cycle; in `front_swap` one position at +full scale
is read straight and crossed in turn, so the output steps by 1.6 V under every conversion and the
ADC returns holding the sample of the other sign.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Held-sample error, scan mode | at most 1.6 mV | 0.071 mV | ff_hot | met |
| Held-sample error, fixed mode, through a reset | at most 1.6 mV | 0.071 mV | ff_hot | met |
| Held-sample error, swap mode | at most 1.6 mV | 0.071 mV | ff_hot | met |
| Track settling to 0.1%, scan mode | at most 200 ns | 78.8 ns | ss_hot | met |
| Track settling to 0.1% after the ADC returns cleared, fixed mode | at most 200 ns | 74.9 ns | ss_cold | met |
| Track settling to 0.1% after the flip, swap mode | at most 200 ns | 66.6 ns | ss_cold | met |
| Strobe width, every mode | at least 19 ns | 19.99 ns | every corner | met |
| Position error against the mean gain line, nine positions, through the crossing | at most 0.8 mV | 0.702 mV | ss_cold | met |
| Swap error, half of each pair against the pairs' mean gain line | at most 0.8 mV | 0.702 mV | ss_cold | met |
| Output with `zero` selected | at most 0.8 mV | under 1 nV | ff_hot | met |
| Calibration residual, `zero` against a sense point at zero and `zero_ref`'s common mode, every sample | at most 0.78 mV | 0.093 mV | ss_hot, 30 samples | met |
| Swap residual, half the pair of a sense point at zero, worst of 0.30 to 0.50 V common mode, every sample | at most 0.39 mV | 0.145 mV | ss_cold, 30 samples | met |
| Isolation from the other channels at the rails | at most 0.78 mV | 0.00036 mV | ss_hot | met |
| Isolation, every mismatch sample | at most 0.78 mV | 0.00038 mV | ss_hot, 30 samples | met |
| Switch on-resistance, worst leg | at most 100 Ohm | 80.3 Ohm | ss_hot | met |
| Failed checks of the sequencer's testbench | 0 | 0 | Icarus | met |
| Unknown outputs after reset | 0 | 0 | Icarus | met |
| Violations left in the routed sequencer | 0 | 0 | OpenROAD flow | met |
| Setup slack, slow and fast corners | at least 0 | 4.12 ns and 4.64 ns | OpenROAD flow | met |
| Hold slack, slow and fast corners | at least 0 | 0.26 ns and 0.16 ns | OpenROAD flow | met |

Calibrating on `zero` holds only at `zero_ref`'s common mode: a sense point at zero differential
and 0.30 V reads up to 1.75 mV off the `zero` reading over 30 samples, and swap mode leaves at most
0.145 mV of it at any common mode from 0.30 to 0.50 V (`make positions`, `runs/positions.md`).

`make positions` recorded the gain error of each position at each corner (-1.60% to -2.08%), the
swap error, the offset and both calibrations' residuals by common mode over 30 mismatch samples in
`runs/positions.md` at commit 7df34b9: 10.6 mV sigma at the output at ss_hot, 2.69 mV at the sense
point, at most 0.093 mV left after calibrating on `zero` at `zero_ref`'s common mode, and at most
0.145 mV left in swap mode at any common mode. `make front-end` recorded the front end corner by
corner in `runs/front_end.md` at commit 9e4c1fd, with the sampled noise estimate (8.78 to 9.00
effective bits for one sample, up to 9.60 for the mean of four in fixed mode), and `make front-loop`
the loop margins in `runs/front_loop_gain.md` at the same commit: at least 67.6 degrees
differential with `zero` selected, and 42.9 degrees with every switch open, a state that the
sequencer holds only for one-cycle breaks and for one cycle after a reset arrives. All three ran
with every block extracted, the crossing included. One corner of `front_scan` takes 58 to 60 s, of
`front_fixed` 47 to 51 s and of `front_swap` 58 to 62 s, each ngspice run on one thread with eight
running at once (`runs/front_end.md`). The planted fault `sequencer_no_break` closes the next
position's switch in the cycle in which the last one opens, and in the fault run of the same whole
run the testbench counts 3439 failed checks, and `sequencer_no_swap_break` drops the break between
the crossing's enables, 1832 failed checks; `mux_legs_crossed` crosses the legs of channel 5 and
moves its output 1033 mV off the gain line, and `swap_crossed_landed` lands the crossed switch from
`sig_n` on `amp_n` and moves half the pair up to 473 mV off its gain line.

## Model

`model/alcentro_ota.va` is a Verilog-A macromodel of `alcentro_ota`, compiled by OpenVAF. Its
parameters come from block runs of the leaf cells at each corner, made by the `model` bench
(`benches/model.py` and the decks in `benches/model/`). The bench closes the model and the
transistors in the same loop and load, prints the error of the model's closed-loop bandwidth,
and reads the model's HD3 at 1 MHz and 1 Vpp from a 16-period record. With every block extracted
the model's bandwidth agrees with the transistors' within 0.20% at every corner, and within 0.071% on
the schematics (`make model-extraction`, `runs/model_extraction.md`, at commit e8fb9ba), after the
block runs of the second stage and the Miller network were made to drive each pair of nets
differentially. `make hd3` ran the transistors over the same 16-period record at tt at commit e8fb9ba,
with every block extracted (`runs/hd3.md`): -90.35 dBc on the model against -92.09 dBc on the
transistors, 1.74 dB apart. The model follows the
differential response only. In the settling step its output common mode moves by 4.7 mV where the
transistors' moves by 28.9 mV at tt (`make overshoot`, `runs/overshoot.md`). The planted fault
`miller_crossed` returns each Miller network to the other side's first-stage output, which no
block run sees, and in the fault run of the same whole `signoff run` the model's bandwidth error
rises to between 41% and 64%.

## Drawn blocks

Each block of the amplifier, the multiplexer and the crossing is drawn by its own gdstk script,
`layout/alcentro_BLOCK.py`, from placement strings, which the placement checker
(`alcentro/placement.py`) reads first for centroids and diffusion joints of MOS rows, for the
mirror image of two rows, and for the centroids and series order of resistor segments. The
scripts share one module of layers, rules and unit devices, `layout/units.py`: MOS finger rows
with their buses (minimum-length fingers joined in one poly bar a unit), tap rings, labels, a row
of like res_high_po segments and a cap_mim_m3_1. `make layout` draws the eight GDS files under
`build/gds/`, and `make picture` draws them side by side in `doc/layout.png`.

| Block | Arrangement | Area (um2) | Own row | Worst, extracted |
|---|---|---|---|---|
| `alcentro_stage1` | input pair ABBA over BAAB with end dummies in its own n-well on the common source; tail in the `vdd` well in an N guard ring; loads interdigitated with shared sources in a P guard ring | 2720 | gm1, at least 0.242 mS | 0.339 mS (ss_hot) |
| `alcentro_stage2` | common-source devices interdigitated, three fingers a side in each of two rows, and the PMOS loads the same way, with end dummies, so that `out_p` and `out_n` carry the same wiring | 704 | gm2, at least 1.31 mS | 1.59 mS (ss_hot) |
| `alcentro_miller` | the two Cc side by side in one orientation, the two Rz side by side between dummies | 1284 | Cc, at most 0.625 pF | 0.596 pF (ss_cold, ss_hot) |
| `alcentro_cmfb` | lvt error pair ABBA over BAAB with dummies; the four sense resistors as one row of 16 like segments, interdigitated, with end dummies; the two feed-forward capacitors side by side; the three 68/4 sources interdigitated; the `cm_control` and replica diodes drawn as the first stage's load unit | 6469 | common-mode transconductance, at least 0.0726 mS | 0.139 mS (ss_hot) |
| `alcentro_bias` | reference, sink and `bias_n` diode units interdigitated in two rows, and the PMOS diode and mirror units likewise, with end dummies | 1581 | largest mirror error, at most 10% | 8.5% (ss_cold) |
| `alcentro_feedback` | R_in and the four R_f units of both sides as one row of like 2/60 units with the p and n sides on one centroid, dummies at both ends and in the middle; the two shunts as a pair between dummies | 5136 | side-to-side offset at the input, at most 0.3 mV | under 1 nV |
| `alcentro_mux` | the p and n legs as two rows of 36 fingers, mirror images about the line between the `sig` rails, each switch sharing its outer drains on `sig`; `zero` in the middle, with `zero_ref` entering there; the nine enables in met3 on one length across both legs; the buffers at the switches' pitch behind N and P guard rings | 995 | on-resistance, at most 100 Ohm | 80.1 Ohm (ss_hot) |
| `alcentro_swap` | the p leg above and the n leg below as its mirror image; in each leg the straight and crossed switches share the `sig` drain in the middle as left-right reflections; `amp_p` and `amp_n` cross once between the legs, in met3 and met4 | 1325 | on-resistance of each path, at most 15 Ohm | 14.87 Ohm (ss_hot) |

Each block has its own configuration, `signoff/alcentro_BLOCK.toml`, of kind analog around its
locked corners, with a testbench of the block alone (`benches/BLOCK.sp`) that sets its own operating
point. Each passes DRC in KLayout and Magic, LVS against `design/alcentro_BLOCK.spice` and its row
at the five corners, in `signoff run` at commit c8b7a7a for the amplifier's blocks, at 54cfab5 for
the multiplexer and at cc31730 for the crossing. The KLayout deck that the sign-off runs holds npc
round a poly licon only inside the core area, so the kit's 0.1 um rule outside it (licon.15) is read
on all eight drawings by `tests/test_head_npc.py`. Each row's limit comes from the architecture's
budget or, for the multiplexer, from the front end's on-resistance row, and is derived in the
configuration. The areas are the bounding boxes that signoff reports, 20213 um2 in all, without the
wiring between the blocks, which are not yet assembled. The first stage's planted fault `load_joint`
types one load unit the wrong way round, so that `mid_p` shares a diffusion with `vss`, and LVS
catches it. The multiplexer's `mux_strap_moved` lands enable 5's strap on the gate pad of position
6, and the crossing's `swap_strap_moved` lands the `amp_p` strap on the `amp_n` bus, and LVS catches
both.

The multiplexer's bench holds it alone and prints, besides the on-resistance, the largest
difference between the two legs of a position, the capacitance on each `sig` pin, the 10 to 90%
edge at a switch gate and the charge that an enable edge puts on each leg. The table gives the
worst over the five corners of `make mux-record` (`runs/mux_extracted.md`, at commit 68062ce),
schematic against extracted, in the same front-end runs with the amplifier's six blocks extracted.
The extracted netlist carries capacitance only, so the DC leg difference reads the devices alone,
and the legs' matching shows in the enable's charge.

| Figure | Schematic | Extracted | Where (extracted) |
|---|---|---|---|
| On-resistance, worst leg | 79.75 Ohm | 80.06 Ohm | ss_hot |
| Capacitance on each `sig` pin | 208 fF | 280 fF | ss_hot |
| Gate edge, 10 to 90% | 0.287 ns | 0.343 ns | ss_cold |
| Enable charge on a leg, p less n | under 1e-6 fC | 0.0115 fC, of 47 fC | ff_cold |
| Gain error, worst position | -1.924% | -1.927% | ss_hot |
| Track settling, scan and fixed | 74.9 ns | 74.9 ns | ss_cold, fixed |
| Held-sample error, scan and fixed | 0.071 mV | 0.071 mV | ff_hot |
| Calibration residual, 30 samples | 0.111 mV | 0.101 mV | ss_hot |
| Isolation, 30 samples | 0.38 uV | 0.38 uV | ss_hot |

The crossing's own bench (`signoff/alcentro_swap.toml`, at commit cc31730) reads 14.87 Ohm on each
of its four paths at ss_hot, equal to the print resolution, a gate edge of 0.37 ns at worst, and
735 to 809 fF on each `sig` pin and 719 to 768 fF on each `amp` pin, the whole leg with its switch
closed. That misses the architecture's 0.6 pF a pin, because a switch of 15 Ohm holds 635 fF even on
the schematic. With the wiring's resistance extracted as well (`python3 runs/swap_wiring.py`,
`runs/swap_wiring.md`) the four paths still agree within 0.014 Ohm, so the pair cancels what
follows the crossing, and the wiring adds 4.4 Ohm, which takes a path to 19.31 Ohm at ss_hot.

![the eight drawn blocks, from the left: stage 1, stage 2, the Miller network and the CMFB above, the bias block, the feedback network, the multiplexer and the crossing below, drawn by make layout and pictured by make picture](doc/layout.png)

## Pins

`alcentro_frontend` has the pins of `alcentro` less `sig_p` and `sig_n`, and these:

| Pin | Direction | Function |
|---|---|---|
| `ch0_p`, `ch0_n` to `ch7_p`, `ch7_n` | input | sense points, each leg 0.3 to 0.5 V about 0.4 V, 100 Ohm a leg |
| `on0` to `on7` | input | switch enables of the sense points, from `switch_on[7:0]` |
| `zero_ref` | input | 0.4 V, the sense points' common mode, behind at most 100 Ohm; `zero` ties both legs to it |
| `on8` | input | enable of `zero`, from `switch_on[8]` |
| `straight` | input | crossing enable, `sig_p` to the amplifier's `sig_p` and `sig_n` to its `sig_n`, from `swap_on[0]` |
| `crossed` | input | crossing enable, `sig_p` to the amplifier's `sig_n` and `sig_n` to its `sig_p`, from `swap_on[1]` |

The sequencer's ports:

| Port | Direction | Width | Function |
|---|---|---|---|
| `clk` | input | 1 | 50 MHz telemetry clock |
| `rst_n` | input | 1 | clears `switch_on` and `swap_on` at once and closes `zero` and `straight` at the second rising edge, for as long as it is held; released through two flops, which also clear `sample`, `sample_channel` and `sample_crossed`; held across two rising edges at power-up |
| `scan` | input | 1 | 1: scan the positions set in `mask`, ascending and wrapping; 0: hold `channel` |
| `mask` | input | 9 | positions of the scan, bit 8 being `zero` |
| `channel` | input | 4 | position in fixed mode, 0 to 7, or 8 to 15 for `zero` |
| `switch_on` | output | 9 | switch enables, at most one set, registered |
| `sample` | output | 1 | one-cycle strobe to the ADC, registered |
| `sample_channel` | output | 4 | the position on at the strobe |
| `swap` | input | 1 | 1: read every position straight, then crossed; taken where a step starts, so a pair is never split |
| `swap_on` | output | 2 | crossing enables, bit 0 `straight` and bit 1 `crossed`, at most one set, registered; `straight` closes with `zero` in a reset |
| `sample_crossed` | output | 1 | the polarity on at the strobe, registered with `sample_channel` |

The amplifier's pins:

| Pin | Direction | Function |
|---|---|---|
| `sig_p`, `sig_n` | input | differential input, 0.4 V common mode, through R_in |
| `out_p`, `out_n` | output | differential output, 0.8 V common mode, 1 pF load each |
| `cm_target` | input | output common-mode target, 0.8 V |
| `ibias` | input | 10 uA bias current flowing into the pin |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |

## Set-up

Two commands work on a fresh machine of this kind, from the repository root:

```
python3 -m pip install -r requirements.txt && make
bash .ci/run
```

The first draws the eight blocks of the amplifier, the multiplexer and the crossing and runs the main job, the
settling bench at typical with every block extracted, and prints the settling time. The second is
what CI runs: it installs the Debian and PyPI packages that the project uses, then runs `make
test`, which is pytest, the eight blocks' GDS drawn from source, the model and the front-end logic compiled from source, and `signoff run` on
each block's configuration and on `signoff/alcentro.toml`. The latter runs the stock OpenROAD
flow on the sequencer from its RTL.

The project needs these tools, which the machine provides: ngspice 45 with its Icarus
co-simulation libraries, Icarus Verilog 13, OpenVAF, the SKY130 kit under `$PDK_ROOT`,
OpenROAD-flow-scripts under `$FLOW_HOME` with Yosys and OpenROAD, and `signoff`, the sign-off
command. `signoff run` ends in one verdict line, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the
pending list.

## Make targets

| Target | Does |
|---|---|
| `make` | the GDS, then the settling bench at tt |
| `make test` | pytest, the GDS, the model and the logic, then `signoff run` on every configuration |
| `make layout` | `build/gds/alcentro_BLOCK.gds` of the eight blocks, drawn from their placement strings |
| `make model` | `build/model/alcentro_ota.osdi`, compiled by OpenVAF |
| `make rtl` | `build/rtl/front_logic.vvp`, the sequencer and the ADC's conversion timer for the front-end decks, compiled by Icarus |
| `make flow` | the stock OpenROAD flow on the sequencer under `build/flow/`, and its violations and slack |
| `make picture` | `doc/layout.png`, the eight blocks side by side, through KLayout |
| `make plots` | the datasheet's curves in `doc/plots/`, from signoff runs kept under `build/plots/` |
| `make hd3` | the model's HD3 against the transistors over the same 16-period record at tt, recorded in `runs/hd3.md` |
| `make front-end` | sampling in scan, fixed and swap mode, gain error, isolation, on-resistance and the sampled noise estimate of the front end at the five corners, recorded in `runs/front_end.md` |
| `make front-loop` | both loop margins of the front end with `zero` selected and with every switch open, recorded in `runs/front_loop_gain.md` |
| `make mux-record` | the front-end benches and the multiplexer's own bench at the five corners with the multiplexer as its schematic and as extracted, recorded in `runs/mux_extracted.md` |
| `make positions` | each position's gain error, position error and swap error at the five corners, and the offset and both calibrations' residuals by common mode over 30 mismatch samples, recorded in `runs/positions.md` |
| `make overshoot` | the settling tail traced on the model one parameter at a time, and Rz tried on the transistors, recorded in `runs/overshoot.md` |
| `make characterise` | slew, swing, noise, rejection, power and area at the five corners with every block extracted, and the noise by device on the schematics, recorded in `runs/characterisation.md` |
| `make model-extraction` | the model's bandwidth error with each block extracted alone, against the earlier fit, recorded in `runs/model_extraction.md` |
| `make tables` | the gm/ID tables under `sizing/tables/`, from ngspice sweeps of the kit's devices |
| `make sizes` | the device sizes of `sizing/budget.toml`, from the tables |
| `make crossings` | every bench once at the corner crossings of the specification's ranges, recorded in `runs/crossings.md` |
| `make sweeps` | 300 mismatch samples of offset, gain, bandwidth and common mode at ss_cold and ss_hot, and settling over supply and temperature at tt, recorded in `runs/sweeps.md` |
| `make tolerance` | the settling bench again at a tenth of its tolerances, recorded in `runs/settling_tolerance.txt` |

## Layout of the repository

| Folder | Contents |
|---|---|
| `design/` | one hand-written SPICE subcircuit a block |
| `rtl/` | the sequencer in SystemVerilog |
| `flow/` | the OpenROAD flow's configuration, constraints, run script and slack report |
| `benches/` | ngspice decks, one a figure group, their shared fixtures, the model bench with its block-run decks, the sequencer's testbench, and the front end's co-simulated logic |
| `model/` | the Verilog-A model |
| `alcentro/` | Python measurements (settling time, loop gain, operating-point guard, transconductance, model parameters, spectra, characterisation, strobed samples, isolation, the logic and flow reports), plots, gm/ID lookup and the placement checker |
| `layout/` | the gdstk script of each drawn block, their shared unit devices, and the script of the picture |
| `sizing/` | table generator, tables, budget and sizing script |
| `signoff/` | the configuration of the whole circuit and one a drawn block, the locked limits and the pending list |
| `tests/` | pytest tests, their inputs (`cases/`) and the planted faults (`faults/`) |
| `doc/` | datasheet, its plots, design review and design notes |
| `runs/` | records of runs made outside CI |

Alcentro datasheet
==================

Alcentro is a fully differential two-stage Miller OTA with continuous-time common-mode feedback,
closed in a gain-of-4 resistive loop. It drives the 1 pF sampling capacitors of the 10-bit ADC in
an accelerator's on-die supply-droop and thermal telemetry, and settles a 1.6 V differential
output step to 0.1% in 73 ns at its slowest corner. It is built from SKY130 1.8 V devices and
draws 0.52 mA from a 1.62 to 1.98 V supply. Both figures are from the transistors with every
block extracted from its layout, in the whole run of the specification table below. Ahead of the amplifier, an
eight-channel multiplexer and a SystemVerilog sequencer make the telemetry's front end, described
in its own section below.

Design
------

The first stage is a pfet_01v8 differential pair of four 40/1 units a side, on a 50 uA tail, with
NMOS current-source loads whose gates are driven by the common-mode feedback. The second stage is
an NMOS common-source device per side, 150 uA on a PMOS current-source load. Each side is
compensated by a 0.5 pF cap_mim_m3_1 Miller capacitor in series with a 1.8 kOhm res_high_po
nulling resistor. The CMFB senses the outputs through 300 kOhm res_high_po resistors, bypassed by
0.2 pF, and an lvt differential pair compares their midpoint with ``cm_target``. The loop around
the amplifier is a res_high_po network per side: R_in of 9.9 kOhm, R_f of four R_in units in
series, and a shunt of 8.6 kOhm from each input to ``vss`` that sets the input common mode near
0.25 V. A 10 uA bench current into ``ibias`` sets every bias through simple NMOS and PMOS mirrors.

::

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

The loop is drawn for ``sig_p`` only. ``sig_n`` feeds ``in_n`` the same way, and R_f returns
``out_p`` to ``in_n``.

============================ ================================ ===============================================
Block                        File                             Contents
============================ ================================ ===============================================
``alcentro``                 design/alcentro.spice            amplifier and feedback network
``alcentro_ota``             design/alcentro_ota.spice        the five blocks and the estimated wire loads between them
``alcentro_bias``            design/alcentro_bias.spice       reference diode and mirrors for ``bias_p``, ``bias_n`` (drawn)
``alcentro_stage1``          design/alcentro_stage1.spice     input pair, tail and loads (drawn)
``alcentro_stage2``          design/alcentro_stage2.spice     common-source stages and their loads (drawn)
``alcentro_miller``          design/alcentro_miller.spice     Cc and Rz of each side (drawn)
``alcentro_cmfb``            design/alcentro_cmfb.spice       sense network and error amplifier (drawn)
``alcentro_feedback``        design/alcentro_feedback.spice   R_in, R_f and shunt of each side (drawn)
``alcentro_frontend``        design/alcentro_frontend.spice   the multiplexer ahead of the amplifier
``alcentro_mux``             design/alcentro_mux.spice        switches and their enable buffers (drawn)
============================ ================================ ===============================================

Pins
----

===================== ========= ==========================================================
Pin                   Direction Function
===================== ========= ==========================================================
``sig_p``, ``sig_n``  input     differential input, 0.4 V common mode, through R_in
``out_p``, ``out_n``  output    differential output, 0.8 V common mode, 1 pF load each
``cm_target``         input     output common-mode target, 0.8 V, a gate input
``ibias``             input     10 uA bias current flowing into the pin
``vdd``               supply    1.62 to 1.98 V
``vss``               supply    ground
===================== ========= ==========================================================

Operating conditions
--------------------

=================================== ======================================================
Condition                           Value
=================================== ======================================================
Supply                              1.62 to 1.98 V
Junction temperature                -20 to 105 C
Bias current into ``ibias``          10 uA
``cm_target``                       0.8 V, through 1 kOhm in every testbench
Input common mode                   0.4 V at the sources
Source resistance                   100 Ohm a side
Load                                1 pF cap_mim_m3_1 a side
=================================== ======================================================

The five corners of every figure below are tt (1.8 V, 27 C), ss_cold and ss_hot (1.62 V, -20 and
105 C), and ff_cold and ff_hot (1.98 V, -20 and 105 C).

Specification
-------------

Every row comes from the whole ``signoff run signoff/alcentro.toml`` at commit c8b7a7a, which
ended in SIGNOFF PASS. The extracted column has every block of the amplifier as its Magic
extraction. The schematic column is ``signoff run signoff/alcentro.toml -D drawn=`` at the same
commit, which gives no block a layout and also ended in SIGNOFF PASS. Each figure is the worst over
the five corners, and over 30 fixed-seed mismatch samples where the row names them. The model
column is the Verilog-A model, closed in the same loop by the ``model`` bench of the extracted run.
The two model rows were taken again after the model's fit was mended: the extracted figures come
from the whole run at commit cc31730, which ended in SIGNOFF PASS with the crossing drawn, and the
schematic figures from ``signoff sim signoff/alcentro.toml model --schematic`` at the five corners
at commit 3bd0547.

==================================================== =============== ============ ============ ========== ================= ==============
Row                                                  Limit           Schematic    Extracted    Model      Worst (extracted) Bench
==================================================== =============== ============ ============ ========== ================= ==============
Open-loop differential DC gain                       at least 60 dB  70.96 dB     70.97 dB     not run    ff_hot            open_loop
Closed-loop -3 dB bandwidth                          at least 8 MHz  13.18 MHz    13.01 MHz    12.86 MHz  ss_hot            closed_loop
Phase margin, differential loop                      at least 55     68.7 deg     67.5 deg     not run    ff_cold           loop_gain
Phase margin, common-mode loop                       at least 50     64.0 deg     62.7 deg     not run    ff_hot            loop_gain
Common mode within 30 mV of target from either rail  at most 1000 ns  124.3 ns     152.7 ns     not run    ss_hot            cm_start
Settling to 0.1%, typical                            at most 200 ns  47.5 ns      65.3 ns      not run    tt                settling
Settling to 0.1%                                     at most 200 ns  77.4 ns      73.2 ns      not run    ss_hot            settling
Untrimmed offset sigma at the OTA's inputs           at most 2.5 mV  1.21 mV      1.00 mV      not run    ss_cold           offset
Untrimmed offset sigma at the OTA's inputs (stretch) at most 1.5 mV  1.21 mV      1.00 mV      not run    ss_cold           offset
Open-loop gain, every mismatch sample                at least 55 dB  71.95 dB     71.99 dB     not run    ss_hot            open_loop
Output common mode off target, every sample          at most 30 mV   12.2 mV      11.4 mV      not run    ss_cold           closed_loop
Supply current                                       at most 1.2 mA  0.518 mA     0.518 mA     0.518 mA   tt                supply
Model against transistors, closed-loop bandwidth     at most 10%     0.071%       0.197%       (the row)  ff_cold           model
HD3 at 1 Vpp and 1 MHz, on the model (stretch)       at most -60     -85.3 dBc    -84.5 dBc    (the row)  ss_hot            model
==================================================== =============== ============ ============ ========== ================= ==============

The supply current includes the 10 uA bench current. The model's supply current is the sum of
the block runs' currents. Over 300 samples at ss_cold the extracted offset sigma is 0.998 mV
(``make sweeps``, runs/sweeps.md). The offset rows are referred to the OTA's own inputs, as the
closed-loop output offset over the noise gain of 9.6. Referred to sig_p and sig_n, over the signal
gain of 3.95, the offset is 2.4 times as large (2.64 mV sigma at the sense point in the front end,
over 30 samples at ss_cold with every block extracted, ``make positions`` at commit 7df34b9,
runs/positions.md), so the stretch row is met at the OTA's inputs only. Every row also holds at the
13 corner crossings of the specification's ranges with every block extracted (``make crossings``
at commit c8b7a7a, runs/crossings.md), where the slowest settling is 70.1 ns.

The extracted figures at each corner are given below.

=========================== ========== ========== ========== ========== ==========
Figure (extracted)          tt         ss_cold    ss_hot     ff_cold    ff_hot
=========================== ========== ========== ========== ========== ==========
Open-loop DC gain (dB)      74.5       76.6       72.0       75.5       71.0
Closed-loop bandwidth (MHz) 18.18      18.43      13.01      24.88      17.23
Model bandwidth (MHz)       18.18      18.44      13.00      24.93      17.23
Phase margin, diff (deg)    70.0       68.1       72.4       67.5       72.1
Phase margin, cm (deg)      66.3       69.9       68.2       64.0       62.7
Settling to 0.1% (ns)       65.3       71.2       73.2       53.7       55.4
Model HD3 (dBc)             -90.35     -91.72     -84.51     -93.48     -86.59
=========================== ========== ========== ========== ========== ==========

Characterisation
----------------

These figures are not rows of the specification and are held to no limit. They come from the
transistors with every block of the amplifier extracted, through ``make characterise`` at commit
e8fb9ba, which runs the benches slew, swing, noise, rejection and supply with ``signoff sim`` at the
five corners and records them in runs/characterisation.md with their methods. Extraction renames
every device, so the noise bench finds R_in by its nets, and the breakdown of the noise by device
comes from a run of the schematics at tt.

============================================== ======== ======== ======== ======== ========
Figure                                         tt       ss_cold  ss_hot   ff_cold  ff_hot
============================================== ======== ======== ======== ======== ========
Slope of the 1.6 V step, 20 to 80% (V/us)      58.0     54.6     45.6     72.6     59.7
Swing at 1% gain compression (V differential)  +-1.36   +-1.38   +-1.27   +-1.40   +-1.29
Input noise at 10 kHz (nV/rtHz)                188      179      197      177      195
Input noise at 1 MHz (nV/rtHz)                 48.1     44.5     56.7     42.0     53.7
Output noise, 1 kHz to 1 GHz (uV rms)          847      778      890      825      948
Output noise over one LSB (estimate)           0.54     0.50     0.57     0.53     0.61
PSRR at DC, worst of 30 samples (dB)           74.4     70.3     74.6     75.0     76.7
PSRR at 1 MHz, worst of 30 samples (dB)        71.8     68.6     71.7     72.7     72.9
CMRR at DC and 1 MHz, worst of 30 samples (dB) 48.8     48.8     48.8     48.9     48.8
Idle power (mW)                                0.933    0.754    0.819    1.074    1.144
============================================== ======== ======== ======== ======== ========

The slew figure is the slope of the settling row's step between 20% and 80% of its 1.6 V swing,
which is part slewing and part linear settling, so the peak slew rate is higher. The swing is
the differential output at which the incremental closed-loop gain has fallen 1% below its
small-signal value of 3.95. Input noise is referred to the source voltage ahead of the 100 Ohm
source resistors. At tt the schematics' output noise power comes from the stage-1 loads (37%), the
input pair (20%), the shunt resistors (18%), R_in (15%), R_f (4%) and the stage-2 devices (3%), and
their total of 859 uV rms lies 1.5% above the extracted 847 uV rms.

The specification gives no full scale for the ADC, so the 1.6 V differential step is taken as its
full scale, which makes one LSB 1.5625 mV. The ratio to the LSB is an estimate on that basis, and
because ngspice has no periodic noise analysis the sampled noise is estimated by the whole-band
rms of ``.noise``. PSRR and CMRR are the differential gain over the differential output per volt
of ``vdd`` ripple or of input common mode. A symmetric circuit gives none, so they are taken over
30 mismatch samples. The CMRR of 49 dB is set by the mismatch of the feedback network, whose
resistor ratios turn input common mode into a differential error. The CMFB holds the output
common mode to -31.5 dB of ``vdd`` ripple at tt.

Model
-----

``model/alcentro_ota.va`` is a Verilog-A macromodel with the pins of ``alcentro_ota``, compiled
by OpenVAF (``make model``) to build/model/alcentro_ota.osdi. It uses continuous-time constructs
only. Its parameters are measured at each corner by the ``model`` bench, ``benches/model.py``, from
block runs of the leaf cells through the corner's kit header and netlists, with every block
extracted. No parameter is carried from another run. The tt values below are those of the
``model`` bench at tt in the extracted whole run at commit c8b7a7a (its model.params).

================================ ================================================ ===================
Element                          Measured from                                    tt value
================================ ================================================ ===================
input capacitance ``c_in``       differential input admittance, ``mid`` held      743 fF
``gm1`` and ``i_tail``           side current against a DC sweep of the input      0.404 mS, 50.0 uA
transcapacitance ``c_forward``   ``mid`` current per volt of differential input    230 fF
``r1``, ``c1``                   differential admittance of ``mid``               395 kOhm, 104 fF
``g_load``                       ``mid`` current against ``cm_control``           0.182 mS
``r_z``, ``c_c``                 series branch of the Miller block's two-port     1.84 kOhm, 532 fF
stage-2 sink current             cubic fit over ``mid`` +-30 mV and ``out`` 0.4    gm2 1.90 mS
                                 to 1.2 V
``c_gs``, ``c_gd``, ``c_out``    stage-2 and Miller two-ports                      92, 11, 82 fF
``v_low``, ``v_high``            open-output stage-2 transfer, 10% of peak gain   0.15 V, 1.66 V
``g_sense``, ``c_sense``         CMFB admittance under differential drive         3.6 uS, 231 fF
common-mode loop                 ``cm_control`` per volt of output common mode,   -0.86 V/V
                                 one zero and two poles fitted up to 100 MHz
``i_supply``, ``r_ibias``        block supply currents, reference diode           0.518 mA, 64 kOhm
================================ ================================================ ===================

The input stage is ``i_tail / 2 tanh(gm1 vid / i_tail)`` a side, so its current limit sets the
slew. The pair's drain charge follows its gate without a matching gate charge, and this
transcapacitance puts a right-half-plane zero near 280 MHz that the closed loop needs for its
phase. The stage-2 cubic is only used within its fit. Beyond 30 mV of ``mid`` excursion the
excursion is saturated, and the outputs are clamped softly at ``v_low`` and ``v_high``.

The ``model`` bench then closes the model and the transistors in the same ``alcentro`` wiring,
kit feedback network and 1 pF loads, compares their closed-loop -3 dB bandwidths and prints the
error, and runs a 1 MHz record of the model of 16 periods, 64 points a period, at 1 Vpp
differential output for its HD3. With every block extracted the bandwidths agree within 0.20% at
every corner, and within 0.071% on the schematics (``python3 runs/model_extraction.py --before
aff2176`` at commit e8fb9ba, runs/model_extraction.md). The error had reached 1.25% with every
block extracted, because the block runs of the second stage and the Miller network drove one side
at a time and read the capacitance between the two sides, which extraction adds, as gate-drain
capacitance. Those runs now drive each pair of nets differentially, and the model also carries the
wire loads that ``alcentro_ota`` places between its blocks. The crossings record
(runs/crossings.md, within 1.33% at the 13 crossings) was made with the earlier fit. ``make hd3``
ran the transistors over the model's 16-period record at tt at commit e8fb9ba, with every block
extracted: -90.35 dBc on the model and -92.09 dBc on the transistors, 1.74 dB apart
(runs/hd3.md).

The model follows the differential response. Its common-mode loop is a linear fit of small-signal
block runs, so it does not carry the large-signal common-mode excursion of a step: in the settling
row's step at tt the model's output common mode moves by 4.7 mV and the transistors' by 28.9 mV
(``make overshoot``, runs/overshoot.md, at commit 18d6c9d with the first stage the only block
extracted). The same record traces that circuit's settling tail, 3.3 mV of overshoot that decays in about 10 ns, to the pair's input capacitance, which
the drawn gate wiring raises from 708 to 743 fF.

Front end
---------

``alcentro_frontend`` puts the multiplexer ``alcentro_mux`` and the crossing ``alcentro_swap``
ahead of ``alcentro``. Each sense point reaches ``sig_p`` and ``sig_n`` through one nfet_01v8
switch a leg, 30/0.15 in four fingers, with its body on ``vss``. The ninth position, ``zero``, ties each of ``sig_p`` and ``sig_n``
through a switch of the same size to the ``zero_ref`` pin, which is held at the sense points'
common mode. The amplifier, the feedback network and its currents then stand as with a sense point
at zero differential, and zero's legs have a channel's resistance, junctions and gate charge, so
the output with ``zero`` selected is the offset that a sense point sees, and an offset calibrated
on it is the one to subtract. Each enable drives its switch gates through two inverters of
2/0.15 and 4/0.15 in four fingers, sized for a gate edge well under 1 ns. The crossing then
passes ``sig_p`` and ``sig_n`` to the amplifier's inputs straight or crossed (see Swap mode). Both
blocks are drawn, and every front-end bench runs their extracted netlists (see Layout).

========================= ========= ==========================================================
Pin                       Direction Function
========================= ========= ==========================================================
``ch0_p`` to ``ch7_n``    input     sense points, 0.3 to 0.5 V a leg, 0.4 V common mode
``zero_ref``              input     0.4 V, the sense points' common mode, behind at most 100 Ohm
``on0`` to ``on8``        input     switch enables from the sequencer, ``on8`` for ``zero``
``straight``              input     crossing enable, ``sig_p`` to the amplifier's ``sig_p``, from ``swap_on[0]``
``crossed``               input     crossing enable, ``sig_p`` to the amplifier's ``sig_n``, from ``swap_on[1]``
``out_p``, ``out_n``      output    to the ADC's sampling capacitors
========================= ========= ==========================================================

The amplifier's own pins (``cm_target``, ``ibias``, ``vdd``, ``vss``) are as above.

The sequencer ``alcentro_sequencer`` (rtl/alcentro_sequencer.sv) runs on the 50 MHz telemetry
clock. A step of a new position opens every switch for one cycle, closes the position's switch
for a track window of ten cycles, and raises ``sample`` for one cycle. The ADC takes its sample at
that edge and converts for 14 cycles, the strobe's included, while the position stays on. A scan
step therefore takes 25 cycles (500 ns), so the nine positions are visited at 222 kS/s each. In
fixed mode the strobe repeats every 24 cycles (480 ns, about 2.1 MS/s), because every strobe
follows a full track window after the ADC's capacitors return. A change of ``scan``, ``mask`` or
``channel`` takes effect at the next step.

``rst_n`` opens every switch at once. While it is held, ``zero`` closes at the second rising edge,
a whole cycle later, and stays closed, so the amplifier never rests with ``sig`` floating. After
its release through two flops, ``zero`` tracks for one window, the sequencer breaks to the first
requested position, and the first strobe comes at the 26th rising edge after release (500 to
520 ns), in either mode, because the ADC is not reset with the sequencer and may still be
converting. If ``zero`` is requested, that strobe is of ``zero``. At power-up ``rst_n`` must be held
low across two rising edges, because ``zero``'s enable is known only from the second.

============================ ================ ============================================================
Parameter                    Value            Meaning
============================ ================ ============================================================
``BREAK_CYCLES``             1                cycles with every switch open between two positions
``SETTLE_CYCLES``            10               track window before every strobe
``CONVERT_CYCLES``           14               cycles for which the ADC's capacitors are off the output
============================ ================ ============================================================

Swap mode
~~~~~~~~~

Calibrating on ``zero`` removes the front end's offset only for a sense point whose common mode is
that of ``zero_ref``. The feedback network's ratio mismatch turns the rest of the common mode into
a differential output, so a sense point at zero differential and 0.30 V reads up to 1.7 mV off the
``zero`` reading (table below). In swap mode every position is read twice, once straight and once
with its legs crossed, and the host takes half the difference of the pair. The signal changes sign
between the two readings, and everything after the crossing does not: the amplifier's offset, the
network's ratio mismatch and its conversion of the common mode, and the flicker noise below the
pair's rate.

The crossing ``alcentro_swap`` is one block between the multiplexer and the amplifier, so its four
switches serve every position. Each is an nfet_01v8 of 162/0.15 in 24 fingers, body on ``vss``.
Each leg's current is (v_leg - 0.25 V) / R_in, so a switch whose resistance rises with the leg
voltage bends the gain line, and the switch is sized to stay under 15 Ohm at every corner over
0.3 to 0.5 V rather than from the gain error. Each enable drives its two switch gates through
inverters of 2/0.15 and 4/0.15 and then 8/0.15 and 16/0.15, for a gate edge of 0.37 ns at worst
(ss_cold, extracted).
The sequencer never turns both enables on, which would short a sense point's legs through two
switches.

============================ ========= ===== ==================================================================
Sequencer port               Direction Width Function
============================ ========= ===== ==================================================================
``swap``                     input     1     1: read every position straight, then crossed; taken where a step starts
``swap_on``                  output    2     crossing enables, bit 0 ``straight`` and bit 1 ``crossed``, at most one set, registered
``sample_crossed``           output    1     the polarity on at the strobe, registered with ``sample_channel``
============================ ========= ===== ==================================================================

With ``swap`` low only ``straight`` is ever on, and the front end behaves as without the crossing.
With ``swap`` high each step is a pair. The straight reading tracks and is strobed as before. At
the edge after its strobe ``straight`` opens, both crossing enables stay open for ``BREAK_CYCLES``
while the position's own switch stays closed, and ``crossed`` closes, all inside the straight
sample's conversion. The crossed reading then tracks for ``SETTLE_CYCLES`` after the ADC's
capacitors return and is strobed 24 cycles after the straight one, and the flip back to
``straight`` comes the same way under the crossed sample's conversion. A pair takes 49 cycles in
scan mode and 48 in fixed mode, whose strobes keep their 24-cycle period. ``swap``, ``scan``,
``mask`` and ``channel`` are taken where a step starts, so a pair is never split, and a change of
``swap`` takes effect at the next step. A reset opens both crossing enables at once, closes
``straight`` with ``zero`` at the second edge, and abandons a pair, so the first reading after
release is straight.

The host pairs the two samples of one ``sample_channel``, the straight one with ``sample_crossed``
low and the crossed one that follows it, and takes half their difference,
v = (v_straight - v_crossed) / 2, whose gain is that of one straight reading. The pair's two
readings are 480 ns apart in either mode.

The table compares what is left of a sense point's offset at zero differential after each
calibration, the largest of 30 mismatch samples with every block extracted, from ``make
positions`` at commit 7df34b9 (runs/positions.md). Both readings of a sample come from one DC
sweep on one mismatch draw.

========== ============ ======== ======== ======== ======== ========
Corner     Calibration  0.30 V   0.35 V   0.40 V   0.45 V   0.50 V
========== ============ ======== ======== ======== ======== ========
ss_cold    ``zero``     1.745    0.878    0.091    0.843    1.687
ss_cold    swap mode    0.020    0.033    0.053    0.087    0.145
ss_hot     ``zero``     1.714    0.862    0.093    0.827    1.659
ss_hot     swap mode    0.023    0.037    0.056    0.085    0.131
========== ============ ======== ======== ======== ======== ========

The figures are in mV at the output, where the ADC's half LSB is 0.78 mV. Swap mode holds the
residual under its row's 0.39 mV on every sample. What is left of it comes from ahead of the
crossing, the mismatch of the multiplexer's two legs, whose resistance difference carries the leg
current, so it grows with the common mode. The pair does not straighten the bend of the gain
line, which both readings share: the swap error is 0.702 mV at ss_cold without mismatch, as the
position error is, and reaches 0.860 mV over the 30 samples at ss_cold, because the switches'
mismatch moves each position's gain. Its row is taken without mismatch, as the position row is.

.. image:: plots/front_timing.png

The timing diagram comes from the ``front_scan``, ``front_fixed`` and ``front_swap`` runs at tt,
on the transistors with every block extracted, drawn by ``python3 runs/plots.py timing`` (the
timing figure of ``make plots``) at commit 69e5f27. In fixed mode it shows the strobe in whose cycle
the reset arrives: the sample stays whole, position 1 opens at once, and ``zero`` closes two edges
later. The swap pair shows position 1 at +full scale read straight and then crossed: the output
steps by 1.6 V under the straight sample's conversion, and the crossed sample settles from the
return of the capacitors, which still hold the straight sample of the other sign.

Characteristics of the front end
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from ``make front-end`` at commit 9e4c1fd (runs/front_end.md) and ``make
positions`` at commit 7df34b9 (runs/positions.md): ``signoff sim`` of the ``front_scan``,
``front_fixed``, ``front_swap``, ``isolation`` and ``positions`` benches at the five corners, on the
transistors with every block extracted, the crossing included. In the
transient benches the sequencer runs inside ngspice as Icarus code, its outputs reach the
buffers of the multiplexer and the crossing through bridges with 0.1 ns edges, and each output is
loaded by the ADC's sampling network, 1 pF sampled on its lower plate: the lower-plate switch opens
first and the top-plate gate 1 to 3.3 ns later, so that the gate's charge does not reach the held
sample. In ``front_scan`` the ADC returns from each conversion holding its last sample, and the
scan wraps to its first position. In ``front_fixed`` the ADC clears both capacitors to ``vss``
while it converts, and a reset arrives in one strobe cycle. In ``front_swap`` position 1 at
+full scale is read straight and crossed in turn, and the ADC returns holding the sample of the
other sign.

================================================ ======== ======== ======== ======== ========
Figure                                           tt       ss_cold  ss_hot   ff_cold  ff_hot
================================================ ======== ======== ======== ======== ========
Held-sample error, scan (mV)                     0.054    0.034    0.050    0.053    0.071
Held-sample error, fixed (mV)                    0.056    0.035    0.053    0.053    0.071
Held-sample error, swap (mV)                     0.054    0.034    0.050    0.053    0.071
Track settling to 0.1%, scan (ns)                64.4     69.5     78.8     49.1     45.6
Track settling to 0.1%, fixed (ns)               61.9     74.9     68.9     55.3     50.4
Track settling to 0.1%, swap (ns)                61.9     66.6     66.6     48.8     47.2
Strobe width (ns)                                20       20       20       20       20
Position error (mV)                              0.227    0.702    0.599    0.071    0.117
Swap error (mV)                                  0.227    0.702    0.599    0.071    0.117
Output with ``zero`` selected (mV)               0.000    0.000    0.000    0.000    0.000
Switch on-resistance, worst leg (Ohm)            41.1     66.2     80.3     19.1     38.9
Isolation (uV)                                   0.0018   0.00004  0.36     0.00002  0.19
================================================ ======== ======== ======== ======== ========

The project's own rows hold the held-sample error to 1.6 mV, the track settling to 200 ns, the
strobe width to at least 19 ns, the position error, the swap error and the output with ``zero``
selected to 0.8 mV, the isolation to 0.78 mV (half an LSB), also over 30 mismatch samples at ss_hot, and the
on-resistance to 100 Ohm. The held-sample error is the difference between the differential sample
on the ADC's capacitors, read 15 ns after the strobe, and the position's settled output. With the
same gate sampling on its top plate, the error is 6.06 mV at tt and 5.69 mV at ss_hot, from
``signoff sim`` of both decks on a copy of commit 675d7f5 whose lower-plate switch has its gate on
``vdd``.

The gain error of each position is its output against four times its sense voltage. It comes
mostly from the 100 Ohm source and the two switches in series with R_in, and it moves with the sense
point's common mode, most at ss_cold, where it is -1.62% at 0.35 V and -1.97% at 0.45 V. The
position error is a position's distance from the corner's mean gain line.

The table gives each position's sense voltage and common mode, and its gain error in percent, from
``make positions`` at commit 7df34b9 (runs/positions.md).

================ ======= ======= ======= ======= ======= ======= ======= =======
Position         0       1       2       3       4       5       6       7
================ ======= ======= ======= ======= ======= ======= ======= =======
Sense (mV)       +200    -200    +100    -100    +50     -150    +150    -50
Common mode (V)  0.40    0.40    0.35    0.45    0.45    0.38    0.42    0.35
tt               -1.690  -1.690  -1.627  -1.740  -1.735  -1.660  -1.705  -1.625
ss_cold          -1.807  -1.807  -1.623  -1.967  -1.947  -1.712  -1.854  -1.615
ss_hot           -1.947  -1.947  -1.783  -2.082  -2.067  -1.865  -1.987  -1.776
ff_cold          -1.626  -1.626  -1.605  -1.639  -1.637  -1.615  -1.629  -1.603
ff_hot           -1.916  -1.916  -1.880  -1.935  -1.932  -1.898  -1.920  -1.878
================ ======= ======= ======= ======= ======= ======= ======= =======

The output offset is nil at the nominal corners, which have no mismatch. Over 30 mismatch samples,
in the same record,
it is as below, with ``zero`` selected. The calibration residual is the difference between that
reading and channel 0's at zero differential, both taken in one DC sweep on one mismatch draw, so
it is what remains of a sense point's offset after subtracting the ``zero`` reading. Its row holds
it to 0.78 mV on every sample.

================================================ ================= =================
Over 30 mismatch samples                         ss_cold           ss_hot
================================================ ================= =================
Output offset, sigma (mV)                        10.40             10.60
Output offset, least to greatest (mV)            -26.39 to 20.69   -26.82 to 21.35
Offset at the sense point, sigma (mV)            2.64              2.69
Calibration residual, largest (mV)               0.091             0.093
================================================ ================= =================

The residual was 0.280 mV at commit 874388d, with the multiplexer as its schematic and ``zero``'s
legs 10/0.15 in one finger. The drawing made them channel switches, 30/0.15 in four fingers, so
that ``zero`` now differs from a sense point by its 100 Ohm alone, and the schematic pass of
``make mux-record`` at commit 68062ce, with those legs, reads 0.111 mV at ss_hot. The extracted multiplexer lists
its devices finger by finger, so these 30 samples are other draws than the schematic's, for the
amplifier's devices as well, and the crossing's devices moved the draws again; the spread of the
output offset moved with the draw.

The sampled noise is an estimate, because ngspice has no periodic noise analysis. The amplifier's
output noise from ``.noise`` (runs/characterisation.md, every block extracted) is taken for the
noise of one sample and added in power to the 451 uV rms quantisation noise of a 10-bit ADC over
1.6 V (runs/front_end.md). The switches of the multiplexer and the crossing add about 20 to 33 uV
rms, a hand estimate that moves the total by under 0.1%.

================================================ ======== ======== ======== ======== ========
Noise                                            tt       ss_cold  ss_hot   ff_cold  ff_hot
================================================ ======== ======== ======== ======== ========
Amplifier, at the output (uV rms)                847      778      890      825      948
With quantisation, one sample (uV rms)           959      899      998      941      1050
Effective bits, one sample                       8.91     9.00     8.85     8.94     8.78
Effective bits, mean of four in fixed mode       9.54     9.60     9.51     9.56     9.46
================================================ ======== ======== ======== ======== ========

The mean of four takes the samples' noise as uncorrelated, which the flicker noise is not, so
those figures are an upper bound.

With ``zero`` selected the differential loop keeps at least 67.6 degrees of margin at the five
corners, and with every switch open, the crossing's included, it falls to 42.9 degrees at ff_cold
(``make front-loop``, runs/front_loop_gain.md, at commit 9e4c1fd), because the amplifier's inputs
float and the feedback factor rises.
The sequencer leaves the amplifier's inputs open only for the one-cycle break between two positions,
for one cycle after a reset arrives, and in swap mode for the one-cycle break between the two
readings of a pair, which falls inside a conversion.

Logic implementation
~~~~~~~~~~~~~~~~~~~~

The sequencer goes through the kit's stock OpenROAD flow on sky130hd by one script,
flow/run.sh (``make flow``), with a 20 ns clock, a 5% timing derate, and the flow's slow and fast
corners (sky130_fd_sc_hd ss at 100 C and 1.60 V, ff at -40 C and 1.95 V), on a 100 um square die.
The inputs are constrained as a register bank of the same clock domain, and ``rst_n`` to a 5 ns
bound on its paths to the clears. The ``flow`` bench of the whole run at commit 675d7f5 reads the routed
block, and times it at each corner in its own OpenROAD run with that corner's library alone
and the routed parasitics.

================================================ ==================
Figure                                           Value
================================================ ==================
Cells                                            275, 35 of them flops, and 77 tap cells
Cell area                                        2602 um2, 41% of the 6277 um2 core
Violations left after routing, antenna included  0
Setup slack, slow / fast                         4.24 ns / 4.68 ns
Hold slack, slow / fast                          0.63 ns / 0.16 ns
================================================ ==================

The setup figure is that of the 5 ns bound on ``rst_n``. The paths from the register inputs keep
8.51 ns at the slow corner, in the same run's slow-corner slack report. The flow's own ``make
lvs`` fails as installed and is not used, and the routed GDS is not run through DRC or LVS here.

Curves
------

Every curve is drawn by ``make plots`` from signoff's run folders at commit b8aa427. The
settling, Bode and offset curves come from the transistors with every block extracted, and the
spectrum from the model.

.. image:: plots/settling.png

.. image:: plots/closed_loop.png

.. image:: plots/loop_gain.png

.. image:: plots/offset.png

.. image:: plots/hd3.png

Layout
------

Every block of the amplifier and the multiplexer is drawn by its own gdstk script from placement
strings, on one module of layers, rules and unit devices (``layout/units.py``), and ``make layout``
writes the eight GDS files. Each block passes DRC in KLayout and Magic, matches its schematic in
netgen, and meets a row of its own in its own configuration, ``signoff run
signoff/alcentro_BLOCK.toml``, the amplifier's blocks at commit c8b7a7a, the multiplexer at
54cfab5 and the crossing at cc31730, each with SIGNOFF PASS. The KLayout deck that the sign-off
runs holds npc round a poly licon only inside the core area, so the kit's 0.1 um rule outside it
(licon.15) is read on all eight drawings by ``tests/test_head_npc.py``. The areas are the bounding
boxes that signoff reports.

===================== ============================================================== =========== ================================ ====================
Block                 Arrangement                                                    Area (um2)  Own row                          Worst, extracted
===================== ============================================================== =========== ================================ ====================
``alcentro_stage1``   input pair ABBA over BAAB with end dummies, in its own n-well   2720        gm1 at least 0.242 mS            0.339 mS (ss_hot)
                      on the common source; tail in the ``vdd`` well; loads
                      interdigitated with shared sources; N and P guard rings
``alcentro_stage2``   common-source devices and PMOS loads each interdigitated,      704         gm2 at least 1.31 mS             1.59 mS (ss_hot)
                      three fingers a side a row, with end dummies
``alcentro_miller``   the two Cc side by side in one orientation, the two Rz side    1284        Cc at most 0.625 pF              0.596 pF (ss)
                      by side between dummy resistors
``alcentro_cmfb``     lvt error pair ABBA over BAAB with dummies; 16 like sense       6469        cm transconductance at least     0.139 mS (ss_hot)
                      segments interdigitated between the sides; the feed-forward                 0.0726 mS
                      capacitors side by side; the 68/4 sources interdigitated;
                      diodes drawn as the first stage's load unit
``alcentro_bias``     reference, sink and ``bias_n`` diode units interdigitated,      1581        mirror error at most 10%         8.5% (ss_cold)
                      the PMOS diode and mirror units likewise, end dummies
``alcentro_feedback`` R_in and R_f of both sides as one row of like 2/60 units, the   5136        side-to-side offset at most      under 1 nV
                      sides on one centroid, dummies at the ends and the middle;                  0.3 mV
                      the shunts as a pair between dummies
``alcentro_mux``      the p and n legs as two rows, mirror images about the line      995         on-resistance at most 100 Ohm    80.1 Ohm (ss_hot)
                      between the sig rails, every switch sharing its outer drains
                      on sig; the nine enables in met3 across both legs; the
                      buffers in a row of their own behind N and P guard rings
``alcentro_swap``     the p leg above and the n leg below as its mirror image; in     1310        on-resistance at most 15 Ohm     14.87 Ohm (ss_hot)
                      each leg the straight and crossed switches share the ``sig``
                      drain in the middle as left-right reflections, fed from met4;
                      ``amp_p`` and ``amp_n`` cross between the legs on met3
                      risers and met4 jogs of equal length; pins on met4
===================== ============================================================== =========== ================================ ====================

The blocks are not yet assembled, so the 20198 um2 in all leaves out the wiring between them, and
the estimated wire loads on the nets between the amplifier's blocks stay in ``alcentro_ota`` and
``alcentro``. The picture shows stage 1, stage 2, the Miller network and the CMFB in the upper row,
and the bias block, the feedback network, the multiplexer and the crossing in the lower row, drawn
by ``make picture``.

.. image:: layout.png

In the multiplexer the p legs stand in the upper row of switches and the n legs in the lower, each
position's two legs at one place along the rows, and the nine gate pads on the line between them.
Each ``sig`` rail runs outside its row, with the channel pins beyond it, and leaves on the right.
``zero`` is the middle position, and ``zero_ref`` enters there in met3. The enables rise in met3
from the buffers below, through both rows to the top ring. The pins are on met2 (``ch0_p`` to
``ch7_n``, ``sig_p``, ``sig_n``), met3 (``on0`` to ``on8`` at the lower edge, ``zero_ref``) and
met1 (``vdd``, ``vss``). The n channel pins lie inside the block under the enable straps and are
reached from above.

The table compares the multiplexer as its schematic and as extracted, in the same front-end runs
with the amplifier's six blocks extracted both times, from ``make mux-record`` at commit 68062ce
(runs/mux_extracted.md). Each cell gives the schematic's figure, then the extracted one. The
on-resistance, the capacitance on each ``sig`` pin, the gate edge and the enable's charge come
from the multiplexer's own bench, and the rest from ``front_scan``, ``front_fixed``, ``positions``
and ``isolation``. The calibration residual and the isolation are the worst of 30 mismatch samples.
The extracted netlist holds no wire resistance, and its devices draw other mismatch samples than
the schematic's.

======================================= ================= ================= ================= ================= =================
Figure                                  tt                ss_cold           ss_hot            ff_cold           ff_hot
======================================= ================= ================= ================= ================= =================
On-resistance, worst leg (Ohm)          41.07 / 41.07     65.65 / 65.96     79.75 / 80.06     19.12 / 19.09     39.00 / 38.92
Capacitance on each sig pin (fF)        199 / 268         207 / 277         208 / 280         190 / 256         187 / 254
Gate edge, 10 to 90% (ns)               0.220 / 0.256     0.287 / 0.343     0.259 / 0.307     0.201 / 0.231     0.190 / 0.217
Enable charge, p less n (fC)            0 / 0.0065        0 / 0.0030        0 / 0.0031        0 / 0.0115        0 / 0.0098
Gain error, worst position (%)          -1.653 / -1.653   -1.819 / -1.824   -1.924 / -1.927   -1.593 / -1.593   -1.850 / -1.849
Track settling, scan (ns)               61.83 / 61.88     66.59 / 66.65     70.75 / 72.19     48.78 / 48.81     44.69 / 44.71
Track settling, fixed (ns)              61.83 / 61.88     74.91 / 74.91     68.95 / 68.95     55.34 / 55.34     50.39 / 50.39
Held-sample error, scan (mV)            0.054 / 0.054     0.034 / 0.034     0.050 / 0.050     0.053 / 0.053     0.071 / 0.071
Held-sample error, fixed (mV)           0.056 / 0.055     0.035 / 0.035     0.050 / 0.051     0.053 / 0.053     0.071 / 0.071
Calibration residual (mV)               0.073 / 0.088     0.109 / 0.100     0.111 / 0.101     0.083 / 0.091     0.079 / 0.095
Isolation (uV)                          0.0019 / 0.0020   0.00004 / 0.00004 0.38 / 0.38       0.00002 / 0.00002 0.19 / 0.20
======================================= ================= ================= ================= ================= =================

The enable's common-mode charge on a leg is 25 to 47 fC, so the drawn legs differ by at most
0.025% of it. The schematic's enable charge difference is under 1e-6 fC.

The crossing's own bench gives each of its four paths over a DC sweep of the leg from 0.3 to 0.5 V,
the difference between the straight and the crossed path of one leg, the gate edge and the
capacitance on each pin, all on the extracted netlist from ``signoff run
signoff/alcentro_swap.toml`` at commit cc31730. Each pin is driven at 10 MHz with the switch
closed, so its figure is that of the whole leg, both sides of the closed switch included. The four
paths agree to the print resolution at every corner, because the extraction holds no wire
resistance.

========================================= ======== ======== ======== ======== ========
Figure (extracted)                        tt       ss_cold  ss_hot   ff_cold  ff_hot
========================================= ======== ======== ======== ======== ========
On-resistance, each path (Ohm)            7.62     12.28    14.87    3.57     7.26
Gate edge, 10 to 90% (ns)                 0.280    0.366    0.340    0.247    0.253
Capacitance on ``sig_p``, ``sig_n`` (fF)  774      801      809      735      742
Capacitance on ``amp_p``, ``amp_n`` (fF)  750      768      767      723      719
========================================= ======== ======== ======== ======== ========

The architecture allows 0.6 pF on each of these pins, so that the pole with the 180 Ohm of
source and switches stays above 1.4 GHz, and that target is missed (signoff/pending). The
product of a switch's resistance and its capacitance is about 9.4 ps on the schematic and 12.0 ps
as drawn at ss_hot, where both targets together need at most 9.0 ps. The first drawing at
124.8/0.15 read 606 fF and 19.6 Ohm at ss_hot, and the schematic at 162/0.15 already holds 635 fF.
The redrawn wiring below added about 32 fF a pin.
The pole stays near 1.1 GHz, and every loop and settling row holds with the crossing in series.

The capacitance-only extraction leaves the wiring's resistance out of the crossing's row, as of
every block. ``python3 runs/swap_wiring.py`` at commit 2d4622a (runs/swap_wiring.md) runs the
crossing's bench once more with the wiring extracted as well. The first drawing added 13.5 to
28.2 Ohm a path, unequally, through a met4 jog with single vias and a ``sig`` pin at one end of its
bus, which would have left an uncancelled swap residual of about 0.3 mV at 0.5 V common mode. The
straps were redrawn so that every path carries the same wiring: with it extracted the four paths
agree within 0.014 Ohm, and the wiring adds 4.4 Ohm, so a path reads 19.31 Ohm at ss_hot and
16.72 Ohm at ss_cold, over the 15 Ohm of the row (signoff/pending). A constant resistance adds to
the gain error and does not bend the gain line, which the row is there to limit. No front-end bench
was run with the wiring extracted.

Verification
------------

CI (``bash .ci/run``) runs pytest, draws the eight GDS files and compiles the model and the
front-end logic from source, then ``signoff run`` on each block's configuration and on the whole
circuit's, which runs the sequencer's testbench in
Icarus and the OpenROAD flow from the RTL. Ten faults are planted in copies of the project, and
each must turn a passing item into a failing one.

=========================== ============================================ =========================
Fault                       Planted in                                   Caught by
=========================== ============================================ =========================
``cmfb_inputs_swapped``     ``alcentro_cmfb``, schematic and layout      cmfb_recovery
``miller_tenth``            ``alcentro_miller``, schematic and layout    phase_margin_diff
``miller_crossed``          ``alcentro_ota``, each Miller network on the model_agreement (42 to
                            other side's stage-1 output                  66% error)
``load_joint``              placement string of the layout script        LVS
``sequencer_no_break``      ``alcentro_sequencer``, the next position    logic_failures
                            closes in the cycle the last one opens
``sequencer_no_swap_break`` ``alcentro_sequencer``, no break between the logic_failures
                            two crossing enables
``mux_legs_crossed``        ``alcentro_mux``, the legs of channel 5,     position_error (1033 mV)
                            schematic and layout
``mux_strap_moved``         layout script of ``alcentro_mux``, enable 5  LVS
                            landed on position 6's gate pad
``swap_crossed_landed``     ``alcentro_swap``, the crossed switch from   swap_error (470 to
                            ``sig_n`` landed on ``amp_n``, schematic     473 mV)
                            and layout
``swap_strap_moved``        layout script of ``alcentro_swap``, the      LVS
                            ``amp_p`` strap landed on the ``amp_n`` bus
=========================== ============================================ =========================

Not covered: slew, swing and noise are nominal only, the model is not run on the rows other than
bandwidth, supply current and HD3, and no transient noise was run, because ngspice's devices are
silent in transient. The blocks are extracted one by one, with capacitance only, and with
estimated loads on the nets between the amplifier's blocks. The wire resistance that the
capacitance-only extraction leaves out is large in the switches' wiring (see the crossing's wiring
under Layout). The crossing's target of 0.6 pF a pin is missed, and swap mode's rows hold with the
capacitance it has. The
isolation row cannot tell an lvt switch from the nfet_01v8 one, because the kit's leakage is far below the review's estimate (design notes), so the
device is held by the sizing budget's test instead. The sampled noise of the front end is an
estimate from ``.noise``. The ADC's sampling network in the front-end benches is a model of the
converter's input made of kit devices, not a drawn or specified circuit.

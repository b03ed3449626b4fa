Design review
=============

Before design work began, the plan was read against the specification, by reading only, to find
cases that break it. Each finding below is such a failing case, with its fix and the run that
covers it. A second reading of the plan added the row on drawing the multiplexer's legs, whose case
was also run once. The last two rows come from a review of the front end with every block extracted.
The positions bench prints the zero calibration's residual of the first of them beside swap mode's.

.. list-table::
   :header-rows: 1
   :widths: 34 9 33 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With the plain 4:1 network the input common mode is 0.48 V, so at 1.62 V, ss, -20 C the
       pfet_01v8 pair's common source sits at 1.53 to 1.65 V and the tail has under 0.1 V.
       From a rail start the pair carries nanoamps.
     - serious
     - A res_high_po shunt from each input to vss sets the input common mode near 0.25 V, and the
       pair's n-well is tied to its common source. The feedback factor falls to about 0.1, so the
       GBW is doubled.
     - Operating-point guard of every AC bench (every device saturated), cmfb_recovery from both
       rails, every row at ss_cold.
   * - At 9.6 MHz closed loop and 60 degrees the ringing stays inside 0.1% only after about
       178 ns, and at 55 degrees after about 240 ns.
     - serious
     - Settling is the sizing constraint: 65 degrees differential and 60 common mode, and at least
       11 MHz closed-loop bandwidth at the worst corner.
     - settling and settling_typical at every corner, phase_margin_diff, closed_loop_bandwidth.
   * - The 0.1% band (1.6 mV) is as narrow as ngspice's default tolerance on a 1.2 V node.
     - serious
     - The settling deck runs with reltol 1e-4, vntol 1e-7 and a step of at most 0.2 ns. The
       post-processor fails when the output moves by more than 0.2 mV over its last 20 ns.
     - pytest of the settling measure (a drifting tail fails).
   * - ngspice falls back to a transient operating point when the operating point fails, and an
       AC analysis of an amplifier at a rail still prints numbers.
     - serious
     - Every AC bench checks its operating point (outputs within 50 mV, every MOS device
       saturated, no transient fallback in the log) and fails otherwise. The open-loop bench
       breaks the loop at the OTA inputs, so its DC point is the closed loop's.
     - gain_mismatch and cm_mismatch over 30 samples at ss_cold and ss_hot, pytest of the guard.
   * - A pair sized for 1 mV offset has 0.25 to 0.3 pF of gate capacitance on a node of about
       8 kOhm, so a model without it reads 18 to 23% under the transistors' bandwidth.
     - serious
     - The model carries the pair's gate capacitance, measured by the stage-1 block run.
     - model_agreement at every corner, with c_in taken from the stage-1 block run.
   * - With the cm_control diode at half the load current its pole costs 27 degrees at a 46 MHz
       crossover, and the common-mode margin falls to 45 to 50 degrees.
     - serious
     - The cm_control diode carries the full load current, and every common-mode pole is
       budgeted.
     - phase_margin_cm at every corner, cm_mismatch.
   * - The feedback network carries 0.4 V between source and output common mode, so its ratio
       mismatch is an offset, about 1.3 mV at 0.35 um width.
     - serious
     - Feedback resistors are 2 um wide, and the offset budget carries the term.
     - offset_sigma and offset_sigma_stretch.
   * - The planned Miller cross-wiring fault lives in alcentro_ota, which no block run sees, so no
       circuit fault moves a figure of the model.
     - serious
     - A second fault puts the Miller capacitor at a tenth of its size inside alcentro_miller.
     - The [[fault]] entries.
   * - The model's HD3 straddles the -60 dBc row depending on how the second stage is fitted.
     - serious
     - The second stage's large-signal transfer is fitted from a block sweep, and the model's HD3
       is compared once with a short transistor transient.
     - hd3_model, and ``make hd3`` (runs/hd3.md), which runs the model and the transistors over
       the same 16-period record at tt.
   * - In a differential step the loads stay fixed, so each Miller capacitor gets half the tail.
     - minor
     - Slew is budgeted as I_tail / (2 Cc).
     - settling at every corner.
   * - The feedback network and 100 kOhm sense resistors load each output with about 33 kOhm.
     - minor
     - Sense resistors of 300 kOhm, and the gain budget counts every resistive load.
     - dc_gain and gain_mismatch.
   * - A loop-gain probe at the OTA pins cuts only the R_f path, and one at the stage-2 drains also
       cuts the Miller loop, so a poorly damped common-mode loop can read 70 to 80 degrees.
     - serious
     - The loop_gain bench wires the leaf blocks itself and breaks the loop between stage 2 with
       its Miller network on one side and the CMFB sense, R_f and the load on the other, for both
       modes.
     - phase_margin_diff and phase_margin_cm at every corner. One run of the schematic at tt with
       the probe moved onto the stage-2 drains, which also cuts the Miller loop, read crossovers
       of 146 MHz (differential) and 163 MHz (common mode), where the bench reads 11 MHz and
       39 MHz.

Front end
---------

The multiplexer and sequencer were read the same way before design work, with hand calculations,
across the front end and the amplifier together.

.. list-table::
   :header-rows: 1
   :widths: 34 9 33 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With a fixed-mode strobe every 15 cycles and 14 of them converting, the ADC's 1 pF returns
       20 ns before the next strobe. It steps the output by about 0.77 of the difference, and 15%
       of that is left at the strobe: 5 LSB for a 50 mV droop, 120 mV after a mid-scale reset.
     - serious
     - Every strobe follows a track window of SETTLE_CYCLES with its position on and the ADC
       not converting, in both modes, so the fixed-mode period is 24 cycles. The front-end decks
       load each output with the ADC's switched 1 pF, preset to the opposite full scale while it
       converts.
     - The sequencer bench's track-window rule, and fixed_sample_error and fixed_track_settle at
       every corner.
   * - With the selected channel at mid-scale and the others at one rail, the off switches load
       sig_p and sig_n alike, so the isolation bench reads zero whatever the leakage.
     - serious
     - The selected channel sits at plus and minus full scale, the other channels' p legs at vss
       and n legs at vdd, then swapped, against the same selection with every channel in range.
     - isolation at every corner, isolation_mismatch over 30 samples at ss_hot.
   * - A 20/0.15 switch reaches about 107 Ohm on the 0.5 V leg at ss, 1.62 V, 105 C.
     - minor
     - Switches of 30/0.15 nfet_01v8, not lvt, and the on-resistance printed from a DC sweep.
     - on_resistance at every corner.
   * - With every switch open sig floats, the feedback factor rises from 0.104 to 0.178 at low
       frequency, and the differential margin falls to about 46 to 49 degrees.
     - minor
     - A ninth position, zero, is selected whenever no sense point is. It first shorted sig_p to
       sig_n, and now ties each of them to zero_ref (the landed front end's fourth row below).
     - ``make front-loop`` (runs/front_loop_gain.md), with zero selected and with every switch
       open.
   * - The network and the amplifier give about 0.56 to 0.89 mV rms at the output, above the
       0.45 mV quantisation noise, which no transient row sees.
     - minor
     - The datasheet states the noise estimate and the effective resolution beside the front-end
       rows.
     - The noise bench of the characterisation, quoted in the datasheet's front-end section
       (runs/front_end.md).
   * - A 3 us front-end transient at a 0.2 ns step would take about 12 minutes a corner.
     - minor
     - Three levels in scan mode and three strobes in fixed mode, in two decks that run in
       parallel.
     - The time of one corner of each deck, in the datasheet's front-end section.
   * - An asynchronous reset on the edge that raises sample clears it 0.3 to 0.6 ns later, and
       the ADC may start a conversion on the runt.
     - minor
     - switch_on is cleared at once, while sample and sample_channel are cleared on the edge of
       the synchronised reset.
     - The sequencer bench's reset-in-strobe cases and its strobe-width rule, and the
       strobe_width rows of both front-end decks.

Landed front end
----------------

The front end as built was read against its plan by one reviewer, and the failing cases were run
outside the project's benches: a scan of all nine positions at seven corners, the ADC holding its
last sample and reset to vss, a reset in a strobe cycle, the sample held on the ADC's capacitors,
and zero's output against a sense point at zero differential over 30 mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 34 9 33 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - No row compares an output with its sense point, and positions 3 to 7 and zero are never
       sampled, so a wrong enable or crossed legs in those channels pass every row.
     - serious
     - A DC bench closes each of the nine positions in turn, each channel at its own sense level
       (each sign, full and part scale, common modes 0.35 to 0.45 V), and reads every output
       against the corner's mean gain line.
     - position_error and zero_output at every corner (positions bench), and the
       mux_legs_crossed fault, which crosses the legs of channel 5.
   * - The sample error reads the amplifier's output at the foot of the strobe, not what the ADC
       holds, while the top-plate sampler adds 8 mV of its own charge at full scale.
     - serious
     - The ADC's network samples on the bottom plate, and the sample error is the held
       differential charge, read before the capacitors leave for the conversion, against the
       position's settled output.
     - scan_sample_error and fixed_sample_error at every corner.
   * - The ADC's capacitor returns preset to the opposite of the last output, which in a scan is
       the new target, so a scan is never kicked, and never in common mode.
     - minor
     - In front_scan the ADC returns holding its last sample and the scan wraps to its first
       position; in front_fixed it resets both capacitors to vss while converting.
     - scan_track_settle and fixed_track_settle at every corner.
   * - With zero the two sig nodes are shorted but float, so R_in carries no current and the
       network's ratio mismatch is missing from the zero reading, which differs from a sense point
       at zero differential by about 2.3 mV sigma.
     - serious
     - zero ties sig_p and sig_n each through an nfet_01v8 to a zero_ref pin at 0.4 V, so the
       network's currents are those of a sense point at zero differential.
     - calibration_residual over 30 samples at ss_cold and ss_hot (positions bench), with both
       readings on one mismatch draw.
   * - A held reset leaves every switch open, where the differential margin is 43 degrees at
       ff_cold.
     - minor
     - rst_n still opens every switch at once, and zero closes at the second edge after it and
       stays closed through the reset, so only the breaks leave every switch open.
     - The sequencer bench's reset rules and cases, and ``make front-loop``
       (runs/front_loop_gain.md) with zero selected.
   * - A drawing that gives one leg of a position more drain, wire or enable overlap than the
       other turns the enable's charge and the sig capacitance into a differential error, which no
       row run on the schematic can see.
     - minor
     - The two legs of every position are drawn as mirror images about the centre line between
       the sig rails, from placement strings; the nine enables cross both legs on one length, and
       zero_ref enters on the centre line.
     - The placement checker's mirror rule on the strings, a layout test that compares every
       shape of the legs below met3 with its mirror image, LVS, and the mux bench's leg
       difference, sig capacitance of each pin and enable charge on each leg, extracted at the
       five corners (runs/mux_extracted.md).
   * - Calibrating on zero removes the offset only for a sense point at zero_ref's common mode.
       The network's ratio mismatch turns the common mode into about 8.4 mV per volt sigma at the
       output, so a sense point at zero differential reads up to 1.0 mV off the zero reading at
       0.35 or 0.45 V and up to 2.1 mV at 0.30 or 0.50 V, against the half LSB of 0.78 mV.
     - serious
     - Swap mode reads each position straight and with its legs crossed in the crossing block
       alcentro_swap, between the multiplexer and the amplifier, and the host takes half the
       pair's difference, which cancels the offset and the common-mode conversion of everything
       after the crossing.
     - swap_residual over 30 samples at ss_cold and ss_hot at 0.30 to 0.50 V common mode and
       swap_error at the five corners (positions bench), front_swap, the sequencer bench's swap
       rules and cases, and the planted fault swap_crossed_landed, which swap_error catches.
   * - Each leg carries (v_leg - 0.25 V) / R_in, so a swap switch whose resistance rises with the
       leg voltage bends the gain line. A 50 Ohm swap switch adds 62% of the multiplexer's slope
       and takes position_error to about 0.95 mV at ss_cold.
     - serious
     - The swap switch is sized from position_error, at most 15 Ohm a leg at every corner over
       0.3 to 0.5 V (162/0.15 in 24 fingers), with gate buffers of 8/0.15 and 16/0.15 for an edge
       under 1 ns.
     - position_error with the crossing in series and swap_error (positions bench, five corners),
       and the crossing's own on_resistance row (signoff/alcentro_swap.toml).

Design notes
============

Each note gives a failure met while designing, its cause and its fix, and each departure from the
architecture with its reason. Figures are from ngspice runs of the schematic as it stood at each
step, through ``signoff sim signoff/alcentro.toml BENCH --corner CORNER``.

Output common-mode error of the first cut
-----------------------------------------

The first cut mirrored the error amplifier's reference-side current into the ``cm_control``
diode through a 2.5:1 PMOS mirror of 4/0.5 devices. At tt its output common mode was up to
38.6 mV off target over 30 mismatch samples (sigma 9.6 mV), against the specification's 30 mV.
The static common-mode error is the current imbalance at ``cm_control`` divided by the
common-mode transconductance, and the imbalance came from small mirrors in moderate inversion.

A scratch sweep of delvto over every MOS device at tt, which is not kept in the project, gave each
device's share of the error. The CMFB was then rebuilt in four steps: the sense-side device of the
error pair sinks its current straight from ``cm_control``, which removes the PMOS mirror and its
pole from the loop; fixed 45 uA PMOS sources of 68/4 in strong inversion feed ``cm_control`` and a
replica node on the reference side, so both error devices see the same drain voltage; the error pair
grew to 20/1 with a 40 uA tail; the ``bias_n`` regeneration got four units a side. The largest error
over 30 samples at tt fell to 7.9 mV (RMS 3.4 mV), and the common-mode phase margin at tt is 68
degrees.

Stage-2 current after the bias unit moved to L = 2
---------------------------------------------------

The stage-2 PMOS loads (L = 0.5) mirror the ``bias_p`` diode, whose unit went from 12/1 to
25.38/2 for tail accuracy. Each load then carried 257 uA instead of 150 uA, because the current
ratio of devices of unequal length follows their threshold and not only W/L. The load width was
cut from 150 um to 90 um, which gives 154 uA at tt.

``bias_n`` is regenerated
-------------------------

``alcentro_bias`` has separate ``ibias`` and ``bias_n`` pins, and a subcircuit cannot join two of
its ports without an element between them. The reference diode on ``ibias`` therefore sets
``bias_p`` only, and ``bias_n`` is a second NMOS diode fed from ``bias_p``. This costs 20 uA.

The CMFB departs from the architecture
--------------------------------------

The architecture mirrors the reference-side drain current into the ``cm_control`` diode. Here
the sense-side drain sinks from ``cm_control`` instead, and fixed sources supply the rest of the
load current. The polarity is the same (a rise in output common mode lowers ``cm_control``), the
loop has one pole fewer, and the common-mode transconductance is half the error pair's gm, set
by the pair's size and tail rather than by a mirror ratio.

The load is a kit capacitor
---------------------------

The ADC's 1 pF sampling capacitor is modelled in every bench by a cap_mim_m3_1 of 22.2 um square,
so it follows the kit's capacitance corners.

Phase margin above 180 degrees
------------------------------

With the loop-gain probe moved onto the stage-2 drains, so that it also cut the Miller loop, the
common-mode record crossed unity at 163 MHz with an unwrapped phase 247 degrees above zero, and
the measure printed a margin of 427 degrees. A margin is now taken on the circle, in
(-180, 180] degrees, so that run reads 67 degrees. A test winds the phase of a known loop by a
whole turn in both directions.

Drawn first stage
-----------------

``layout/alcentro_stage1.py`` draws the first stage from three pairs of placement strings and
writes ``build/gds/alcentro_stage1.gds`` (``make layout``). The input pair is ``XABBAX`` over
``XBAABX`` with 4-finger 10/1 units, the tail ``XTTTTTX`` twice with 2-finger 12.69/2 units,
and the loads ``X|aB|X`` over ``X|bA|X`` with 3/2 fingers, where an upper-case letter starts a
unit with its source on the left and ``|`` is a diffusion break. The pair's n-well is tied to
``tail`` by an n-tap ring and sits 1.27 um from the ``vdd`` well that holds the tail and the N
guard ring. ``mid_p`` and ``mid_n`` each reach both pair rows and both load rows on one met3
column, on the left and on the right. The script runs the placement checker first and draws
nothing if it reports a problem.

The load dummies need the breaks. A dummy has gate, source and drain on ``vss``, and each
interdigitated load row ends on a drain, so a dummy that butted the row would join ``mid_p`` or
``mid_n`` to ``vss``. The checker reports that joint (``XaB|X`` gives ``drain of X (vss) meets
drain of A (mid_p)``), and the planted fault ``load_joint`` draws one for LVS to catch.

Met2 enclosure of via2 in the first layout
------------------------------------------

The first GDS failed DRC at the eight via2 cuts where the met2 buses meet the ``mid_p`` and
``mid_n`` columns, in KLayout (``via2.5``) and in Magic (``via2.4a``). Each bus stopped 60 nm
past the cut, and the rule asks 85 nm on two adjacent edges. Every met2 bus now runs 85 nm past
its outermost via2, and ``signoff run signoff/alcentro_stage1.toml`` passes DRC and LVS.

Dummies in the operating-point guard
------------------------------------

With the extracted core back in the whole circuit, the operating-point guard of the AC benches
rejected every run: the 12 dummies of the core have zero ``vds`` and were read as devices in
triode. The benches now print ``vgs`` too, and the guard leaves out a device whose ``vds`` and
``vgs`` are both under 1 uV, counts it in its summary, and still fails a device with zero
``vds`` and a gate bias. LVS shows that the only such devices are the shorted dummies.

Offset with the extracted core, and the wider pair
--------------------------------------------------

With the extracted core in the whole circuit, the offset sigma over the 30 CI samples at ss_cold
read 1.67 mV, against 1.49 mV on the schematic, and missed the specification's 1.5 mV stretch
row. The extracted netlist lists its devices finger by finger and in another order, so signoff
draws other samples. Over 300 samples the sigma was 1.41 mV extracted and 1.35 mV on the
schematic, above the architecture's 1.2 mV budget, so the draws alone did not explain the miss.
Three changes were tried on the schematic, each with ``signoff sim signoff/alcentro.toml offset
--corner ss_cold --samples 300 -D core=`` and ``loop_gain`` at the five corners.

============================================ ================ ==============================
Change                                       Sigma, 300 (mV)  Result
============================================ ================ ==============================
none (4 units of 20/1 a side, loads 3/2)     1.35
loads and ``cm_control`` diodes 6/4          1.13             common-mode margin 37 deg at ff_hot
loads and ``cm_control`` diodes 3/4          1.13             common-mode margin 43 deg at ff_hot
pair units 40/1 with 4 fingers               1.09             kept
============================================ ================ ==============================

Longer loads raise the gate capacitance at ``cm_control``, whose pole sets the common-mode loop's
margin, so both load changes fail the specification's 50 degrees. The wider pair adds
transconductance at the same tail current, which lowers the loads' share of the offset, and it
leaves the common-mode loop alone. Its differential margin fell from 77.9 to 68.7 degrees at the
worst corner, still above the architecture's 65, and the worst settling fell from 112 ns to 77 ns
because the loop crosses over higher. The pair now takes 160 um2 a side and gm1 is 0.40 mS at tt
(the extracted stage alone), above the architecture's 0.35 mS.

Schematic against extracted core
--------------------------------

At tt, with no mismatch, the extracted core changes the whole circuit as below (``signoff sim
signoff/alcentro.toml BENCH --corner tt --samples 0``, with ``--schematic`` for the first column,
both with the 40/1 pair units).

============================== ========== ==============
Figure                         Schematic  Extracted core
============================== ========== ==============
Settling to 0.1%               47.5 ns    62.5 ns
Closed-loop bandwidth          18.54 MHz  18.85 MHz
Phase margin, differential     71.2 deg   70.2 deg
Phase margin, common mode      67.6 deg   66.4 deg
============================== ========== ==============

Magic puts 34.8 fF of wiring on each of ``mid_p`` and ``mid_n`` (within 0.1% of each other) and
184 fF on ``tail``, much of it the pair's n-well to the substrate. The bandwidth and both margins
move by under 2%. The settling time moves by 31% although the response hardly changes: after the
slew, the output overshoots its final value by 1.2 mV on the schematic and by 3.2 mV with the
extracted core, and then returns with a time constant of about 10 ns. The band is 1.6 mV either side, so
on the schematic the overshoot stays inside it and the run settles at the first entry, while the
extracted run waits for the overshoot to decay. At ss_hot the extracted core settles in 72 ns
against 77 ns on the schematic. The cause of the larger overshoot is found with the model in the
note on the settling tail below.

Model bandwidth: the pair's transcapacitance
--------------------------------------------

The first cut of the Verilog-A model took each first-stage element from a single-ended drive of
the block, and its closed-loop bandwidth at tt read 15.67 MHz against the transistors' 18.85 MHz,
an error of 16.9% (``signoff sim`` of the ``model`` bench at tt, extracted core). Two causes were
found in the block runs. A single-ended drive lets the tail node move, so the input capacitance
read 417 fF where a differential drive, with the tail at AC ground as in the loop, reads 743 fF.
Then the transistors' closed loop had a phase lag that grew with frequency and a gain that fell
more slowly than the model's, the mark of a right-half-plane zero. The current into a held
``mid_p`` per volt of differential input has a capacitive part of -230 fF beside gm1. It is the
pair's drain charge following its gate, a transcapacitance that BSIM does not make reciprocal, so
it does not show up in the input or the ``mid`` admittance. With the block runs driven
differentially and this transcapacitance in the model as ``c_forward``, the error fell to 6.6% and
then 0.32%, and it is under 0.5% at every corner.

Model distortion: a fold inside the fit
---------------------------------------

The first comparison of the model's HD3 with the short transistor transient at tt, with the core
extracted (``signoff sim signoff/alcentro.toml hd3 --corner tt``, the bench that ``make hd3``
runs), read -77.7 dBc on the model and -92.2 dBc on the transistors, 14.5 dB apart. The model passed the
``mid`` excursion through ``u_span tanh(u / u_span)`` to keep the stage-2 cubic inside its fit of
+-30 mV. That fold bends the linear term by ``u**2 / (3 u_span**2)``, which at the few millivolts
of ``mid`` swing is a third-order term near -45 dB before the loop takes it down. The fold now
leaves ``u`` alone inside the span and only saturates beyond it, and the two figures agree within
1.5 dB (runs/hd3.md).

Model common-mode loop fit
--------------------------

In the ``cmfb`` block run of the ``model`` bench at tt (schematic of the CMFB), the response from
output common mode to ``cm_control`` is -0.9 V/V, with a pole-zero pair near 1 MHz where the 0.2
pF bypass meets the 300 kOhm sense pole, and more poles above 100 MHz. A fit of a gain over two
poles up to 100 MHz gave a negative second coefficient, an unstable pole, and so did a fit with a
zero up to 300 MHz. The fit now has one zero and two poles and is taken up to 100 MHz, past the
common-mode crossover of 39 MHz, where it stays within 7% of the block run. The differential
figures do not depend on it.

The settling tail with the extracted core
-----------------------------------------

The model reproduces the extracted core's tail at tt: 61.6 ns and 3.32 mV of overshoot, against
62.5 ns and 3.15 mV on the transistors (``make overshoot``, runs/overshoot.md). Its parameters from
the schematic core give 46.6 ns and 1.23 mV. Seven parameters differ between the two cores, and
each was returned to its schematic value alone in the extracted card. The input capacitance
``c_in`` (743 fF extracted against 708 fF) accounts for most of it: undone alone, it brings the
overshoot to 1.71 mV and the settling to 56.6 ns. The first-stage node ``c1`` (104 fF against
62 fF, the 35 fF of wiring on ``mid``) gives 2.76 mV, ``c_forward`` 3.13 mV, and the
common-mode loop's terms and ``r1`` change nothing. With every change but ``c1`` undone the
overshoot is 1.58 mV and the run settles at 45.7 ns. The cause is therefore the gate wiring of
the drawn pair: ``c_in`` sits on the ``in`` nodes of the feedback network, about 3.5 kOhm, and its
pole near 60 MHz lowers the differential loop's damping a little, enough to lift the overshoot
past the 1.6 mV band.

On the model a longer Rz removes the overshoot (0.75 mV at 2.6 kOhm, against 3.32 mV at the
drawn 1.83 kOhm). On the transistors, Rz drawn 14 um long settles in 48.2 ns at tt against 62.5 ns,
but in 79.1 ns at ss_hot against 72.0 ns, and 16 um long gives 82.3 ns there (same record, five
corners of the ``settling`` and ``loop_gain`` benches). Both margins rise by 1 to 4 degrees. The
worst-corner settling, the main figure, loses margin, so Rz stays at 10 um.

The model's common mode in the step
-----------------------------------

In the settling step the model's output common mode moves by 4.7 mV at most, where the
transistors' moves by 28.9 mV at tt (runs/overshoot.md). The model's common-mode loop is a linear
fit of small-signal block runs, and the transistors' excursion comes from the slewing first stage
and the second stage's large-signal current, which the loop's fit does not carry. The model is
held to the differential bandwidth and distortion only, and the datasheet says so.

Two Icarus builds in one deck
-----------------------------

The first front-end deck ran the sequencer and a separate ADC timer as two ``d_cosim``
instances. Icarus's library runs one simulation a process, and the second instance stopped with
"This VVP simulation has already run and can not be reused". The decks now load one build,
benches/front/front_logic.sv, that holds the sequencer and the ADC's conversion timer, with one
input vector and one output vector.

Strobe one nanosecond after the clock
-------------------------------------

``d_cosim`` delays its outputs by 1 ns unless told otherwise, so the strobe rose 1.08 ns after the
clock edge and the measurement refused it as not on a rising edge. The model line now gives a
delay of 0.3 ns, near a sky130hd flop's clock-to-output time, and the bridges keep 0.1 ns edges.

The ADC's switch kicks the output at the strobe
-----------------------------------------------

The first front_scan run at tt read a sample error of 24.2 mV at full scale with a settled output.
The sample was read at the strobe's 50% point, and by then the ADC's transmission gate had
coupled its gate edge into the output: the differential output dips by 24 mV within 0.05 ns of
the edge's start and recovers in about 2 ns. The conversion timer also switched the preset gate
in the same instant as the track gate, so the two briefly conducted together. The ADC's sample is
taken as the track gate opens, so the measurement reads the output at the foot of the strobe's
edge (0.1% of its swing), and the preset gate now closes one cycle after the strobe and opens one
cycle before the capacitor returns. The error then reads 0.027 mV at tt.

DC point with every switch open
-------------------------------

The plan starts each front-end deck from a DC point with the first position selected. The
sequencer's reset clears every switch at once and the decks start in reset, so the DC point has
every switch open. After release the sequencer holds every switch off for the break, tracks
``zero`` for its window and only then breaks to the first position, about 280 ns into the run.
The ADC is not reset with the sequencer and may still be converting, so the first strobe after a
reset is held back by CONVERT_CYCLES + SETTLE_CYCLES - 1 cycles from release. The runs are longer
by that much, 1.84 us for front_scan and 1.8 us for front_fixed, and each still takes about 14 s a
corner.

Mux switches outside the gm/ID tables
-------------------------------------

The switches and gate buffers are drawn at L = 0.15, which the gm/ID tables do not hold, and are
sized for on-resistance and edge rate, not for a current. sizing/budget.toml lists them as
``[[switch]]`` entries with their width, fingers and reason, and ``make sizes`` gives their
junctions like those of the other devices.

Operating-point guard on the front end
--------------------------------------

The first loop-gain run of the front end failed its operating-point guard on the mux's switches,
which sit in triode or off by design, and on the enable buffers, whose inverters sit at a rail.
The guard now takes prefixes of devices to leave out (``--switches m.xmux.``), counts them in its
report, and fails if a prefix matches no device.

Isolation and the switch leakage
--------------------------------

The review's isolation case estimated 0.2 to 0.6 uA of leakage a switch for an lvt device at ff,
105 C. The kit's models give much less: an nfet_01v8 switch leaks about 0.1 nA at ss_hot, and
isolation reads 0.37 uV there. One run outside the repository with lvt switches at ff_hot leaked
11.7 nA a switch and read 0.044 mV. The isolation row would therefore not catch an lvt switch, so
the switch device is held by sizing/budget.toml and the design-size test instead.

Loop margins of the front end
-----------------------------

With ``zero`` selected the front end keeps the amplifier's margins: at least 67.6 degrees
differential and 62.8 degrees common mode over the five corners. With every switch open the
differential margin falls to 43.1 to 49.6 degrees, with the crossover 35 to 45% higher, as the
review expected (``make front-loop``, runs/front_loop_gain.md). The loop rings more there but stays
stable. The sequencer holds that state for the one-cycle break and during reset only, and selects
``zero`` three cycles after reset is released.

Sampled noise against the budget
--------------------------------

The front end's plan gave 9.0 to 9.3 effective bits for one sample, from 0.56 to 0.89 mV rms at
the output. The amplifier's ``.noise`` runs give 0.79 to 0.97 mV rms (runs/characterisation.md),
so one sample has 8.76 to 8.99 effective bits, and the mean of four in fixed mode 9.45 to 9.59
(runs/front_end.md). The specification sets no noise row, so the figures are stated in the
datasheet and nothing was changed.

One flow work folder for every run
----------------------------------

The first ``make crossings`` with the logic rows ran the ``flow`` bench at all 13 crossings at
once, because the crossings' configuration judges every row at every crossing, and every run
wrote the same build/flow/work. Twelve of the thirteen runs lost their files to another one. The
flow bench now keeps its work in its own run folder, and ``make crossings`` leaves out the benches
that run once with no corner (``flow`` and ``sequencer``) and says so in its record.

The other five blocks drawn
---------------------------

Every block of the amplifier is now drawn by its own gdstk script under ``layout/``, on the shared
module ``layout/units.py``, which holds the layers, the rules and a handful of unit devices: MOS
finger rows with their buses (``Array``, and ``ShortGateArray`` for 0.5 um gates), tap rings and
bars, labels, a row of like res_high_po segments (``ResistorRow``) and a cap_mim_m3_1
(``Mim``). Each script runs the placement checker on its strings first. Each block passes DRC in
KLayout and Magic, LVS, and its own row in ``signoff run signoff/alcentro_BLOCK.toml``, and
``signoff/alcentro.toml`` gives all six their layout through one ``[vars]`` entry, ``drawn``, so
that ``-D drawn=`` gives the schematic column of the tables. The wire loads on the nets between
blocks stay in ``alcentro_ota`` and ``alcentro`` until the blocks are assembled. No block had
wire loads of its own to remove.

Short gates on the shared head contact
--------------------------------------

The second stage's first drawing on the shared MOS array gave 94 met1 spacing errors in Magic, 9
in KLayout, and licon.1 and licon.8 errors. The head contact and its met1 stub were sized for
gates of 1 um and longer. On a 0.5 um gate the gate licon overhung the poly, and the stubs of the
two rows came 40 nm apart at the 0.86 um finger pitch. ``ShortGateArray`` puts a poly pad round
each gate licon, narrows the stubs to the via's enclosure, and moves the contacts a quarter pitch
off the finger centre, so that the two rows' stubs alternate 170 nm apart. The first stage draws
the same shapes as before, compared shape by shape.

Lone drains at the second stage's row ends
------------------------------------------

Rows with sources at both ends (``AaBbAa`` over ``BbAaBb``) put the two sides' centroids at a
third and two thirds of the height, and the placement checker refuses them. Rows of three fingers
a side, ``X|aBbAaB|X`` over ``X|bAaBbA|X``, share one centroid but end on a drain, so each output
carries 29.1 um2 of drain junction against the 17.6 um2 that the schematic's ``ad`` gives. The
block's output capacitance with the outputs held reads 88 fF extracted against 44 fF on the
schematic, a few percent of the 1.3 pF that each output drives. The outputs differ by 0.35% in
wiring and 0.7% in total capacitance. The guard's expected ``mid`` level moved from 0.73 to
0.74 V, because ss_cold's 0.774 V passed by only 6 mV.

Resistor implant against its ring
---------------------------------

The first resistor row gave four psdm.1 errors in KLayout: the row's own implant stood 0.275 um
from the guard ring's, where 0.38 um is required. One PSDM now covers the row and its ring.

Head resistance of split segments
---------------------------------

Rz was first drawn as two 5 um segments a side, ``XABbaX``, for a common centroid. The extracted
Rz read 2.063 kOhm against 1.829 kOhm on the schematic, 12.8% high, and LVS passed all the same
because series resistors are merged by length. Each res_high_po instance carries its own head
resistance, about 160 Ohm at 2 um width, so two segments add it twice. Each Rz is now one
segment, ``XabX``, and reads 1.846 kOhm. For the same reason each shunt of the feedback network is
one 2/52 segment, and R_in and every R_f unit one 2/60 segment, so that the gain is a ratio of
like segments. The CMFB's sense resistors are four 0.35/37.5 segments each: the heads add about
0.3% to each 300 kOhm, alike on both sides.

MIM capacitance in the extraction
---------------------------------

Magic extracts each Miller capacitor with a further 21.7 fF from the top plate to the bottom
plate, the met4 over the met3 outside the capm, so the block alone reads Cc 4% above the
schematic (0.530 against 0.509 pF at tt, 0.596 against 0.574 pF at the high capacitance
corners). The kit's own generated cap_mim_m3_1 cell extracts 22.7 fF the same way. The drawing was
left as it is.

The first stage's row assumes Cc of 0.5 pF: gm1 of 0.242 mS gives 77 MHz with it. The
gain-bandwidth line of the budget would cap Cc at 0.50 pF, which the schematic already exceeds at
the high capacitance corners, so the Miller block's own row is taken from the slew line instead
(Cc at most 0.625 pF, for 40 V/us from half the 50 uA tail). The whole circuit's closed-loop
bandwidth, the specification's row, is 13.0 MHz at its worst corner against 8 MHz.

Mirror routing in the CMFB
--------------------------

The first CMFB drawing ran its met3 columns outside the rings, and ``cm_control`` carried 57.7 fF
of wiring, mostly parallel met2 buses. In the whole circuit that cost about 2 degrees of
common-mode margin (60.3 degrees at ff_hot, against the budget's 60). The mirror nets' columns
now stand beside the pair and diode arrays, ``cm_control`` carries 38.9 fF and the block shrank
from 6888 to 6469 um2. A trial with 17 um PMOS fingers for the 68/4 sources failed Magic's LU.3,
p-diffusion more than 15 um from an n-tap, so the fingers stay at 8.5 um.

With the CMFB drawn and the bias block still a schematic, the output common-mode error without
mismatch rose by about 2.5 mV at ff (ff_hot 7.9 to 10.4 mV). Two extracted 4.28 um fingers carry
0.9% more current than the schematic's 8.56 um unit with two fingers at the same gate voltage.
With the bias block drawn too, the worst error over the 30 samples at ss_cold and ss_hot is
11.4 mV, against 12.2 mV on the schematic.

A shared centroid for single-unit resistors
-------------------------------------------

R_in of each side is one 2/60 unit, and two single units cannot share a centroid. The network
row is therefore arranged so that the p side (R_in and the four R_f units of ``sig_p`` and
``out_n``) and the n side share a centroid, which ten units in a row allow only with a dummy in
the middle: ``XFGijgXfFGgfX``. The layout script checks the two sides' centroids besides the
placement checker's findings. A linear gradient then moves the two sides' ratios by 1.25 unit
pitches against each other, about 3 um.

Planted faults on drawn blocks
------------------------------

With the Miller network and the CMFB simulated from their layout, a patch of their schematics no
longer reaches the benches. ``miller_tenth`` and ``cmfb_inputs_swapped`` now change the layout
script and the schematic alike, as a designer's slip would, and each fault's build draws the GDS
again. Both are still caught by their rows.

Every block extracted
---------------------

At tt the whole circuit changes as below, from the whole ``signoff run signoff/alcentro.toml`` at
commit c8b7a7a, with every block extracted, and the same run with ``-D drawn=``.

============================== ========== ===================
Figure                         Schematic  Every block drawn
============================== ========== ===================
Settling to 0.1%               47.5 ns    65.3 ns
Closed-loop bandwidth          18.54 MHz  18.18 MHz
Phase margin, differential     71.2 deg   70.0 deg
Phase margin, common mode      67.6 deg   66.3 deg
============================== ========== ===================

The bandwidth moves by 2% and the margins by about a degree. Settling moves as it did with the
first stage alone, which gave 62.5 ns: the overshoot after the slew crosses the 1.6 mV band, as the
note on the settling tail traces. At its worst corner, ss_hot, the extracted amplifier settles in
73.2 ns. The model's bandwidth error rose from 0.30% to 1.25% (ff_hot), with the model about 1%
low at every corner. The cause was found later by extracting one block at a time (runs/model_extraction.md):
the block runs of the second stage and the Miller network drove ``mid_p`` and ``out_n`` together and
read the 1.9 fF that extraction puts between ``mid_p`` and ``mid_n`` as gate-drain capacitance, and
the model left out the wire loads of ``alcentro_ota``. With both mended the error is 0.197% with
every block extracted.

Zero read another offset than a sense point
-------------------------------------------

The first ``zero`` shorted ``sig_p`` to ``sig_n`` through one 10/0.15 switch. The shorted pair
floats at the amplifier's input level, about 0.14 V, so R_in carries none of the 15 uA that a sense
point drives through it, and the network's ratio mismatch, which that current turns into output
offset, was missing from the zero reading. The positions bench, run on a copy of commit 05d7ac0
whose zero was put back to the short, read the zero output against channel 0 at zero differential
on one mismatch draw: over 30 samples the difference reached 6.37 mV at ss_cold and 6.19 mV at
ss_hot, four LSB.

``zero`` now ties each of ``sig_p`` and ``sig_n`` through its own 10/0.15 nfet_01v8 to the
``zero_ref`` pin, driven like a sense point at 0.4 V behind 100 Ohm. The amplifier, the network
and its currents then stand as with a sense point at zero differential. The switch is a third of a
channel switch, so that its resistance is near a channel's 100 Ohm source plus its switch and the
noise gain seen from either is the same. The largest difference over the same 30 samples fell to
0.254 mV at ss_cold and 0.280 mV at ss_hot (``signoff sim signoff/alcentro.toml positions`` at
commits 05d7ac0 and d36f555), against 0.78 mV. The output offset itself has a sigma of 8.07 mV at ss_hot, 2.05 mV
at the sense point.

Zero's enable in a held reset
-----------------------------

A held reset opened every switch, the state with the least differential margin. ``zero`` now
closes at the second rising edge after ``rst_n`` falls and stays closed through the reset. Its
flop is cleared by ``rst_n`` or'ed with a flop that records a rising edge in reset, and loads 1
from that flop. The first cut also loaded 1 whenever ``rst_n`` was low at an edge, so that the
enable was known from the first edge after power-up. The flow's timing reports showed that path
from ``rst_n`` to the flop's data input, bounded only by the 5 ns spread of the reset input, and a
reset shorter than a cycle released within about 2 ns before an edge could then close ``zero``
after a break shorter than a cycle. The term was taken out. At power-up ``zero`` is known from the
second rising edge in reset, so ``rst_n`` must be held low across two rising edges at power-up,
and the front-end decks release it after the second edge.

The ADC's sampling network on its lower plate
---------------------------------------------

The sample error had read the amplifier's output at the foot of the strobe, where it differs from
the settled output only when the track settling does, while the top-plate transmission gate put
6.06 mV (tt) of its own charge on the held sample at full scale. Each capacitor is now sampled on
its lower plate: a 0.5/0.15 switch from the lower plate to ``vss`` opens first, and the top-plate
gate follows through a long-channel inverter into a 50 fF capacitor. The post reads the held
charge, top minus lower plate on each side, 15 ns after the strobe. Three failures were met on
the way, each in a ``signoff sim`` of front_scan and front_fixed.

* The first delay stage, L = 1 um into 100 fF, delayed the top-plate gate by 5.3 ns at tt. With
  L = 0.5 um into 50 fF it is 1.6 ns at tt, 3.3 ns at ss_cold and 1.0 ns at ff, well inside the
  15 ns before the read.
* A standard-threshold gate of 4/8 does not conduct near mid-rail at 1.62 V: it measures 21 kOhm at
  0.8 V and 98 kOhm at 0.9 V at ss_cold, so the mid-scale capacitor was still charging with a time
  constant of about 22 ns and held 0.29 mV of error. The gate is now nfet_01v8_lvt 4/0.15 with
  pfet_01v8_lvt 8/0.35, at most 2.6 kOhm at ss_cold.
* The lvt gate's charge then landed on the floating top plate and stepped it by up to -300 mV at
  ff_hot. The lower plate followed it below ``vss``, its switch leaked, and the held sample drifted
  by about 0.25 mV before the read, 0.51 mV of error. Half-size dummy switches helped at tt but not
  at ff_hot, because the gate's two halves open one inverter apart. A 100 fF capacitor from each
  top plate to ``vss`` keeps the step within about 40 mV, and the error is 0.034 to 0.071 mV over
  the five corners.

In front_scan the capacitors float through the conversion and return with the last sample, and
the scan wraps to its first position for a fourth strobe. In front_fixed both plates are cleared to
``vss`` from the second to the last but one cycle of the conversion, so a whole cycle separates the
clearing switches from the sampling switches. The records are 2.36 us and 1.92 us long and take
about 25 s and 20 s a corner. The note on the ADC's switch above describes the top-plate sampler
that this network replaced.

The multiplexer drawn
---------------------

``layout/alcentro_mux.py`` draws the multiplexer on the shared module from three pairs of
placement strings. The switches stand in two rows of 36 fingers of 7.5/0.15, the p legs above and
the n legs below, mirror images about the line between them that carries the nine gate pads. Each
position's four fingers start and end on a drain, so neighbouring positions share their outer
drains, and all 17 drain regions of a row are on its ``sig`` rail. Each row's ``sig`` rail runs
outside it in met2, with the channel pins beyond it on one level, and both rails leave on the
right at the same height from the centre line. The positions run from channel 0 to 3, ``zero``,
then 4 to 7, so ``zero`` sits in the middle, and ``zero_ref`` joins its four source regions in a
met3 strap beside zero's enable. The buffers stand below, the pmos in an N guard ring in their own
well and the nmos in a P guard ring under them, at the switches' pitch, so that each enable's met3
strap rises straight from its drivers across both legs to the switches' top ring. The nine straps
have one length, and each crosses the p and n rows and rails alike. The placement checker reads
the three pairs of strings for their joints, and a mirror rule added to it checks that every slot
of the n row holds the mirror of the p row's device. A layout test compares every shape of the
legs below met3 with its mirror image. DRC in KLayout and Magic and LVS passed at the first
drawing.

The drawing changed three sizes of the schematic. A position fills four finger slots between two
shared drains, so the zero switches are now channel switches, 30/0.15 in four fingers instead of
10/0.15 in one. A lone 10 um finger would have put zero's source against its neighbour's drain
and needed a row width of its own. Zero's legs now have a channel's resistance, junctions and
gate charge, and differ from a sense point only by its 100 Ohm. The first inverter of each
enable, 0.5/1 before, is now the driver's size, 2/4 in four fingers, and the drivers are four
fingers too, so that both fill a switch's pitch with no dummies. Fingers of 0.15 um cannot hold a
licon, and pads at the 0.51 um pitch would stand closer than the poly spacing, so ``CombArray``
joins each unit's fingers in one poly bar at the head, contacted under one li strip. The
schematic lost its estimated 20 fF of wiring on each ``sig`` pin.

Schematic against extracted, from ``make mux-record`` at commit 68062ce (runs/mux_extracted.md):
the capacitance on each ``sig`` pin rises from 199 to 268 fF at tt, and to 280 fF at ss_hot,
under the 0.3 pF of the budget. The schematic's junction areas follow the sizing script's
convention of drains inside, while the drawing puts them outside, and the wiring adds the rest.
The gate edge rises from 0.22 to 0.26 ns at tt and to 0.34 ns at ss_cold. Every front-end figure
moves little: the on-resistance by 0.3 Ohm, the gain error
by 0.005%, the track settling by 1.4 ns at most (scan, ss_hot) and the held-sample error by
under 0.3 uV.

Three problems were met in the multiplexer's own bench.

* The project extracts capacitance only, so the DC leg difference reads the devices alone, about
  1e-9 Ohm on the extracted netlist too, the print resolution, and cannot show how the drawing
  treats the two legs. The bench now also holds each ``sig`` pin at 0.4 V and integrates the
  charge that each enable edge puts on either leg. On the extracted netlist the largest p-to-n
  difference is 0.003 to 0.012 fC against 26 to 47 fC of common-mode charge, 0.01 to 0.025%. A
  0.18 fF strap over one rail, 1% of an edge's charge, reads 0.32 fC on the schematic, so the
  figure would show it. A coupling into ``zero_ref`` is not seen this way, because ``zero_ref``
  settles back and takes its charge back. It shows in the capacitance of each pin instead.
* Nine more multiplexers for the charge tripled the time of the transient, because loading grows
  with the device count. The nine that already run the gate edges now carry the charge too: the
  channel pins sit behind their 100 Ohm, bypassed for the DC sweep, and the ``sig`` holds are
  closed by ``alter`` before the transient.
* The held currents ring from one step to the next at about 1e-3 of their peak under the
  trapezoidal rule, even with an ideal source on ``sig``, so a settling check on the last sample
  sat at its own limit. A window is now judged on its mean current over its last tenth.

The extracted multiplexer makes a front-end corner slower: 36 to 43 s for ``front_scan`` against
26 to 28 s on the schematic, 32 to 35 s for ``front_fixed`` against 21 to 23 s, and 15 to 31 s for
``isolation`` against 8 to 11 s. The multiplexer's devices are listed finger by finger in the extracted netlist,
so its mismatch samples are other draws than the schematic's, for the amplifier's devices as well,
and the two passes' worst calibration residuals (0.111 and 0.101 mV at ss_hot) differ by the
spread of the draws as much as by the drawing.

The noise bench with every block extracted
------------------------------------------

The noise bench found R_in and grouped the contributors by the schematic's instance names, so with
every block extracted ngspice stopped on a device that the extracted netlist does not hold. The bench
now finds R_in by its nets, from ``sig_p`` to ``in_p`` and from ``sig_n`` to ``in_n``, and takes its
resistance from the drop over the source resistor's current, so it runs on either netlist. The total
comes from the extracted netlist, and the breakdown by device from a run of the schematics, each
labelled with the netlist it comes from.

The crossing
------------

The swap switch is sized from position_error, not from the gain error. Each leg carries
(v_leg - 0.25 V) / R_in, so a switch whose resistance rises with the leg voltage bends the gain line,
and the multiplexer's switch alone already gives 0.59 mV of position error at ss_cold. The crossing's
switches are 162/0.15 in 24 fingers, the narrowest that stays under 15 Ohm at ss_hot and 0.5 V
(14.87 Ohm extracted), and with them in series the position error at ss_cold is 0.702 mV
(runs/positions.md).

The architecture also asks for at most 0.6 pF on each of the crossing's pins, and the two targets
cannot be met together with this device. Three runs of the crossing's own bench at ss_hot show it:
162/0.15 on the schematic (635 fF and 14.79 Ohm), 162/0.15 drawn and extracted (777 fF and
14.87 Ohm) and 124.8/0.15 drawn and extracted (606 fF and 19.6 Ohm). The product of resistance and
capacitance is about 9.4 ps on the schematic and 11.5 ps as drawn, where both targets together need
9.0 ps or less. The resistance is a row and the capacitance a target
whose reason is a pole outside the amplifier's loop, now near 1.1 GHz, so the crossing keeps the
resistance, and the capacitance stands on the pending list. Of the 142 fF that the drawing adds,
about 126 fF is the coupling between the off switch's drain and source columns, counted twice
because the bench drives the legs differentially.

The crossing's schematic was first written with the junction areas of the drawing, which the sizing
check refused, because every schematic follows the sizing script's convention of drains inside. It
now follows that convention. The extracted netlist, which every bench simulates, is not affected.

With the crossing in series the scan deck's track settling at ss_hot rose from 72.2 to 78.8 ns
(runs/front_end.md), because each leg now carries about 0.8 pF more, and the position error at
ss_cold from 0.592 to 0.702 mV (runs/positions.md), because the crossing's resistance also rises
with the leg voltage and adds to the multiplexer's slope.

The sequencer flips the crossing at the edge after the straight strobe, not at the strobe, so that
the crossing's switches never move in the cycle in which the ADC's sampling switches open. The
testbench first counted unknown outputs with ``$isunknown`` on a concatenation that holds
``swap_on``, which Icarus misreads, so the reset checks count the unknown bits one by one.

The first ``make front-end`` with the crossing stopped on its own strobe lines, because the sampling
post now names each strobe's polarity (``position 0 straight``) and the record's reader did not allow
the word. The reader takes an optional polarity now, and a test holds both forms and refuses another
word.

The crossing's wiring
---------------------

The sign-off extracts capacitance only, so the crossing's bench read its four paths equal to the
print resolution whatever the wiring did. A run of the bench with the wiring extracted as well
(``parasitics = "rc"`` for the cell, in a copy of the configuration) showed the first drawing adding
13.5 to 28.2 Ohm a path, and unequally: the ``sig`` pins sat at one end of their 0.32 um met2 buses,
and ``amp_n`` crossed through a met4 jog with four single vias in series, so straight and crossed
differed by 8.8 Ohm on the p leg and 14.7 Ohm on the n leg. A path difference times the leg current
is an offset that the pair does not cancel, about 0.3 mV at the output at 0.5 V common mode against
the swap residual's 0.39 mV. Both ``amp`` nets now cross on met3 risers and met4 jogs of equal
length with 4x4 via3s at each corner, ``sig`` enters each leg at its shared middle drain from met4,
and the buses are widened with more vias. With the wiring extracted the paths agree within
0.014 Ohm and the wiring adds 4.4 Ohm (runs/swap_wiring.md), at the cost of about 32 fF a pin. A
path then reads 19.31 Ohm at ss_hot, over the row's 15 Ohm, which stands on the pending list. A
constant resistance adds gain error and no bend, so it should leave position_error where it is. No
front-end bench was run with the wiring extracted.

npc round the head contacts
---------------------------

The kit's rule licon.15 asks for 0.1 um of npc round every poly licon. The shared MOS array drew
its npc 0.1 um past the first and last gate, but an end finger's head contact sits off the finger
centre (``ShortGateArray``) or overhangs a lone finger (``CombArray``). Four licons each had 0.05 um
of npc in the second stage and 0.09 um in the multiplexer and the crossing. The sign-off's DRC did
not report them: its KLayout deck holds npc round a poly licon only inside the core area. The npc
now spans the outermost licons as well as the gates. Of the eight GDS files, only npc in those three
changed, compared layer by layer, and ``tests/test_head_npc.py`` reads the rule on all eight
drawings.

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
``XBAABX`` with 2-finger 10/1 units, the tail ``XTTTTTX`` twice with 2-finger 12.69/2 units,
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

Schematic against extracted core
--------------------------------

At tt, with no mismatch, the extracted core changes the whole circuit by a few percent
(``signoff sim signoff/alcentro.toml BENCH --corner tt --samples 0``, with ``--schematic`` for
the first column; the schematic is the one without ``cwire_tail``).

============================== ========== ==============
Figure                         Schematic  Extracted core
============================== ========== ==============
Settling to 0.1%               81.8 ns    80.7 ns
Closed-loop bandwidth          14.07 MHz  14.23 MHz
Phase margin, differential     79.1 deg   78.6 deg
Phase margin, common mode      67.7 deg   66.7 deg
============================== ========== ==============

Magic puts 21.8 fF of wiring on each of ``mid_p`` and ``mid_n`` (within 0.4% of each other) and
124 fF on ``tail``, of which 55 fF is the pair's n-well to the substrate. The settling time and
phase margins move by under 2%. The bandwidth rises by 1.1%, although the drawn drain junctions
are larger than the schematic's estimate, and the cause was not isolated.

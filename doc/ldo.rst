LDO
===

The LDO regulates the TIA's 1.2 V supply from the 3.3 V rail with no capacitor
outside its cell. It is a series-shunt regulator. The hv pass array PASS is a
current source: it is mirrored from the hv pMOS diode MD on the pass gate
``pg``, which the hv nMOS MH loads with four times the 10 uA reference, so the
array carries a fixed standing current of 1.63 mA to 1.85 mA by corner. A
thin-oxide flipped-voltage follower at ``vout`` sinks whatever the load does
not take. The thin pMOS MS senses ``vout`` at its source and passes the error
into node ``x``, where the cascoded mirror MI sinks a fixed current and the
lead network RZ and CZ sits, and ``x`` drives the gate of the thin nMOS shunt
MN from ``vout`` to ground. This fast loop carries every load step, and the
shunt is also the sink path for current that the TIA returns into its supply.

A slow loop sets the gate ``vgs`` of MS. The hv pMOS pair MP compares the
middle ``vfb`` of the rppd divider RD on ``vout`` with ``vref``, its hv nMOS
load ML1 and ML2 drives ``vgs``, and CC on ``vgs`` sets the loop's crossover
near 2 MHz. The pair and its tail MT run from ``vin``, so the slow loop works
before ``vout`` has risen. The thin bias of the shunt (``nb`` into MI and the
cascode gate ``vcn`` across the diode MK) comes from ``vout`` through the thin
pMOS mirror MQ, MQF and MQC, which the hv nMOS MG feeds from the reference.
Every device with a terminal on ``vin``, ``pg``, ``tail``, ``d1`` or
``ibias`` is sg13_hv, and the thin-oxide devices sit between ``vout`` and
ground.

The netlist is built from the library's primitives: hvpass_array for PASS, MD
and MT, mirror_cas for MI, diffpair_cc for MP, rppd_array for RD (two matched
halves) and RZ (its halves in series), and cmim_array for CZ, CC and COUT (the
halves in parallel). Each cap_cmim device lies below the single-device area
limit of MIM.g (the largest is 841 um2). The remaining single transistors are
kit devices. ``python3 -m blocks.ldo.ldo`` writes ``build/spice/ldo.spice``
and the symbol from ``blocks/ldo/sizes.json``.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - ``vin``
     - supply
     - 3.3 V rail, 3.0 V to 3.6 V by corner
   * - ``vout``
     - output
     - 1.2 V to the TIA
   * - ``vref``
     - input
     - 0.6 V reference from the bench, later from the bias generator
   * - ``ibias``
     - input
     - 10 uA reference pushed into the cell by the bench
   * - ``vss``
     - supply
     - ground

Sizes
-----

``make ldo-sizing`` runs ``python3 -m blocks.ldo.sizing``, which writes
``blocks/ldo/sizes.json`` and says so in the file. It runs one operating point
per corner at 50 uA, 500 uA and the TIA's peak, and prints for each corner the
branch currents by hand (mirror ratios corrected for the drain voltages) beside
the kit's operating point, the regulated output, every device's saturation
margin, the quiescent current, the shunt loop's crossover and margin from a
small-signal model, the droop of the load step from that model, and the pass
array's checks. It fails, writing the sizes with a list of what is short, when
a check is short.

The pass array is sized from the TIA's peak supply current on the avalanche
edge, the worst resting current of the TIA (438.5 uA at ff_cold) plus the
surge bound of 450 uA, 888.5 uA in all. The laid-out TIA with its wiring
resistance exceeds that peak (TIA, Supply surge). At that load the shunt must
keep the current at which the model's droop for the surge, rising in 1.5625 ns,
is 25 mV, which leaves 5 mV of the 30 mV of ``edge_vtia_droop`` to the layout.
That takes 70 fingers of 10 um at ss_hot, and the array has 72. With its gate
pulled to the lowest voltage that MH reaches (its saturation voltage, 0.17 V
to 0.23 V), the array carries 82 to 222 times the peak, far above the 1.5
times of the plan, so the standing-current check is the one that sizes it.

.. list-table::
   :header-rows: 1

   * - part
     - primitive or device
     - size
   * - PASS
     - hvpass_array
     - 12 fingers by 6 rows of 10/0.45
   * - MD, MT
     - hvpass_array
     - 2 fingers of 10/0.45, 2 fingers of 5/0.45
   * - MB, MH, MG
     - sg13_hv_nmos
     - 4/1, 16/1 (8 fingers), 4/1
   * - ML1, ML2
     - sg13_hv_nmos
     - 4/2 each
   * - MP
     - diffpair_cc, sg13_hv_pmos
     - 2 units of 2 fingers of 2/2 per side
   * - MQ, MQF, MQC
     - sg13_lv_pmos
     - 2/1, 2.5/1, 1.5/1
   * - MK
     - sg13_lv_nmos
     - 0.5/1
   * - MI
     - mirror_cas, sg13_lv_nmos
     - 1 to 8 units of 2 fingers of 2/1, cascodes 4/0.5
   * - MS
     - sg13_lv_pmos
     - 16/0.5 (8 fingers)
   * - MN
     - sg13_lv_nmos
     - 40/0.13 (4 fingers)
   * - RD
     - rppd_array
     - 3 units of 0.5/19.4 per half, about 30 kohm each
   * - RZ
     - rppd_array
     - 2 units of 0.5/3.7 in series, 4.0 kohm
   * - CZ, CC
     - cmim_array
     - 4 units of 18.2 by 18.2 um, 2.0 pF each
   * - COUT
     - cmim_array
     - 12 units of 29 by 29 um, 15.2 pF

Figures on the schematic
------------------------

The LDO has no layout yet, so the sign-off holds each LDO row to the schematic
and lists the row in ``signoff/pending`` until the extracted figure exists.
Every figure below is from ``signoff run signoff/frontend.toml -j 3`` at commit
e166e0c, at the four corners of the specification. The bench supplies 10 uA
into ``ibias``, 0.6 V on ``vref`` and ``vin`` at the corner's ``vdd``.

.. list-table::
   :header-rows: 1

   * - row (limit)
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - ``ldo_vout`` at 50 uA / 500 uA (1.14 V to 1.26 V)
     - 1.2099 / 1.2099
     - 1.2128 / 1.2128
     - 1.2074 / 1.2073
     - 1.2118 / 1.2118
   * - ``ldo_droop`` (at most 30 mV)
     - 17.0
     - 18.9
     - 14.9
     - 14.5
   * - ``ldo_settle`` (at most 200 ns)
     - 4.9
     - 6.9
     - 3.3
     - 3.6
   * - ``ldo_startup_peak``, highest of 1 us and 10 us at 50 uA and 500 uA
       (at most 1.32 V)
     - 1.2099
     - 1.2128
     - 1.2074
     - 1.2118
   * - ``ldo_startup_end``, lowest of the same four runs (1.14 V to 1.26 V)
     - 1.2099
     - 1.2128
     - 1.2073
     - 1.2118
   * - overshoot after the step back to 50 uA (mV, printed)
     - 17.1
     - 19.0
     - 15.0
     - 14.6
   * - quiescent current at 50 uA / 500 uA (uA, printed)
     - 1748 / 1298
     - 1658 / 1208
     - 1879 / 1429
     - 1686 / 1236
   * - pass gate ``vpg_v`` (V, printed)
     - 2.451
     - 2.134
     - 2.772
     - 2.044

``ldo_vout_mc`` gives 1.1888 V to 1.2216 V over the 16 mismatch samples at tt
at both loads. The start-up peak equals the final value within 0.1 mV at
every corner, so the output rises without overshoot on both ramps.

The project's own configuration (``signoff run signoff/frontend_own.toml
-j 6`` at commit 03b5144) adds rows that the specification does not state.

.. list-table::
   :header-rows: 1

   * - own row (limit)
     - figure on the schematic
   * - ``ldo_loop_pm``, shunt loop broken at the gate of MN, least of 50 uA
       and 500 uA (at least 45 deg)
     - 58.5 deg (ff_cold_wcs) to 67.4 deg (ss_hot_bcs) at the 16 corners
       and crossings; at the four corners 59.7 deg to 65.2 deg at 50 uA,
       with crossovers of 189 MHz to 285 MHz
   * - ``ldo_loop_pm_slow``, slow loop broken at the gate of MS (at least
       45 deg)
     - 90.4 deg to 91.6 deg, crossover about 2 MHz
   * - ``ldo_vout_crossing`` at 50 uA and 500 uA (1.14 V to 1.26 V)
     - 1.2067 V to 1.2128 V at the 12 crossings
   * - ``ldo_droop_crossing`` (at most 30 mV)
     - 13.4 mV (ff_cold_wcs) to 21.3 mV (ss_hot_bcs)
   * - ``ldo_settle_crossing`` (at most 200 ns)
     - 3.0 ns to 6.6 ns
   * - ``ldo_startup_tia_peak`` and ``ldo_startup_tia_end``, the TIA as the
       load, 1 us and 10 us ramps (at most 1.32 V; 1.14 V to 1.26 V)
     - peak at most 1.2128 V, end 1.2073 V to 1.2128 V
   * - ``ldo_psrr_10mhz``, the LDO alone at 50 uA and 500 uA (at least 30 dB)
     - 38.3 dB (ss_hot, 500 uA) to 43.5 dB; 23.6 dB to 26.6 dB at 200 MHz
       (printed)
   * - ``ldo_overload_peak``, 600 ohm on ``vout`` for 1 us, then released
       (at most 1.32 V)
     - missed: 2.22 V (ff_cold) to 2.41 V (ss_cold)

The overload row is the review's finding L4. While ``vout`` is held low the
slow loop drives ``vgs`` up to about 1.6 V, and after the release the shunt
stays off until ``vout`` has risen to ``vgs`` plus the source-gate voltage of
MS. An overload beyond the standing current lies outside the TIA's bounded
peak, but a short on the supply must not leave the thin-oxide devices above
1.32 V, so the row stays in ``signoff/pending`` until the slow loop's output is
bounded.

Faults
------

``pass_half_fingers`` (tests/faults/pass_half_fingers.patch) halves the rows of
the pass array in the generator, so the netlist loses half the fingers, and the
layout, drawn from the same parts list, will lose them too. The array is sized
for the TIA's surge, so the halved array still carries about 0.8 mA. At 500 uA
the shunt is then left with too little current for its gain, and the fault is
caught by ``ldo_droop`` on the schematic: 25.4 mV to 33.6 mV, over 30 mV at two
corners (sign-off run of commit e166e0c). The second entry,
``pass_half_fingers_vout`` against ``ldo_vout`` at 500 uA, misses, because the
halved array still regulates (1.2073 V to 1.2127 V), and stands in
``signoff/pending``. The row that the plan names for an array sized for the
edge, ``edge_vtia_droop``, waits for ``frontend_edge``.

Second calculations
-------------------

Three figures are compared at one point with a second calculation in the tests.

.. list-table::
   :header-rows: 1

   * - figure
     - first
     - second
     - test
   * - pass array current at tt, 500 uA
     - kit operating point
     - mirror ratio times the reference, corrected for the drain voltages
       (within 5 %)
     - tests/test_ldo_sizing.py
   * - droop of ``ldo_step`` at tt
     - the bench
     - the sizing's charge estimate from its loop model (ratio 0.8 to 1.25)
     - tests/test_ldo_sizing.py
   * - shunt loop crossover at tt, 500 uA
     - Tian probe of ``ldo_loop``
     - the closed loop's output impedance (within 10 %, margin within
       3 deg), and a hand calculation from the operating point (0.8 to 1.25
       times), which reads 1.25 times the probe and is listed as a miss
     - tests/test_ldo_loop.py

Topology study
--------------

The series-shunt topology of the product was chosen on a short probe before the
LDO was sized. This study runs the sized product against two other topologies
on the schematic, at the four corners of the specification (tt, ss_hot, ff_cold
and ss_cold), with the product's benches ``ldo_dc``, ``ldo_step`` and
``ldo_startup``, a loop probe, and the TIA's own supply current on the
avalanche edge. Every candidate is a ``.subckt ldo`` with the product's ports
(``vin``, ``vout``, ``vref``, ``ibias``, ``vss``), built from the same kit
devices and library primitives (hv pass arrays, cascoded mirrors,
common-centroid pairs, rppd and cap_cmim arrays), with the same 15 pF output
array COUT, the same rppd divider RD and the same bench reference of 10 uA
pushed into ``ibias``. ``python3 -m blocks.ldo.candidates`` writes the three
netlists, and ``blocks/ldo/candidates.py`` holds the sizes of B and C in the
tables that ``blocks/ldo/ldo.py`` uses for the product.

Candidates
~~~~~~~~~~

A is the product, ``build/spice/ldo.spice`` as ``blocks/ldo/ldo.py`` writes it
at commit ef10197, unchanged. The hv pass array (480 um, L = 0.45 um) is
mirrored from the diode MD on ``pg`` and carries a fixed current. The thin
follower MS with the 80 um shunt MN sinks whatever the load does not take, and
a slow hv loop sets the gate ``vgs`` of MS so that the divider's middle meets
``vref``.

B is the level-shifted flipped-voltage follower that the checkercell
architecture lists among the candidates (LDO, Topology). The thin pMOS MS (96
um, L = 0.13 um) has its source on ``vout`` and its gate on ``vgs``, and takes
its current from the cascoded lv sink MI at ``x`` (eight times the 30 uA of MF
by ratio, 297 uA at tt). The hv nMOS MG, a common gate on ``x``, passes the
rest of MI's current up to ``pg``, where the diode-connected replica MR carries
it. MR is 1/8 of the 24 um pass array, so the pass current is eight times the
current of MG. Its gate bias ``vcg`` is a replica of ``x`` plus the gate drive
of MG (MGD on the thin diode MY). The slow loop is the product's (MP, ML1, ML2,
CC on ``vgs``). MS is the sink path, because a falling load turns MS up to all
of MI's current and lifts ``pg`` until the pass array shuts. The fast loop is a
current loop with a gain near eight, so its output resistance is about 1/(9
gm(MS)), and that sets the width of MS and the current of MI.

C is a two-stage error amplifier. The hv pMOS pair MP (160 um per side, L = 1
um, 40 uA of tail by ratio) compares the divider's middle with ``vref`` into
the hv nMOS diodes ML1 and ML2. The hv output stage MG mirrors ML2 3.75 times
against the hv pMOS source MU (80 uA by ratio) onto ``pg``, so ``pg`` swings over the
whole range that the 48 um pass array needs at every corner. The Miller
capacitor CM (2,650 um2 of cap_cmim, about 4 pF) with the rppd RM in series
runs from ``vout`` to ``pg`` across the pass array, and RM moves the zero of CM
into the left half plane. MI bleeds current from ``vout`` as the sink path (120
uA by ratio, 156 uA at tt).

B and C were sized on the same benches at the four corners before the recorded
run, in runs of the study's own functions on variants that are not kept. For B,
a 40 um pass array with a 1/16 replica gave a margin of only 35 to 40 degrees
at 50 uA, and a 1/8 replica on a 24 um array raised it to 62 to 67 degrees. The
droop of the first sizes (31 to 39 mV) was then the fast loop's output
resistance, which a wider MS and a larger MI current brought down at a
quiescent current of about 450 uA. For C, the pass gate was first driven by an
hv pMOS follower from the pair's output, which could not span the pass-gate
range across the corners, about 1 V wide (1.69 V to 2.68 V for the 48 um array
of the final C). ``vout`` was 1.07 V at ss_hot and 500 uA in one sizing and
1.29 V at ff_cold and 50 uA in another, so the common-source output stage
replaced it. A doubled bleeder and tail current in C left ss_hot without
regulation and did not lower the droop below 120 mV at the other corners.

The fast loop is broken by a Tian double-injection probe at a gate of its
main path, with the loop-gain formula and margin rules of
``benches/tia_loop.py``. In A it is the gate of the shunt MN, behind ``x``. In
B it is the gate of the pass array, behind ``pg``, where MR stays on the
driving side. In C it is the gate of MG, behind ``o1``, so that the Miller loop
through CM around the pass array stays closed, as in the usual measurement of a
Miller-compensated amplifier. A break at ``pg`` would open the main loop but
leave the path from ``vout`` through CM to ``pg`` closed, which the Tian
formula then reads as a positive local loop. The probe keeps the operating
point, and the slow loops of A and B are inside the broken loop.

The droop under the TIA's own edge is found in two steps.
``benches/tia_edge.py`` runs its avalanche edge (13 mA, held 10 ns, then a
quench of 1 ns or 0.1 ns) on the TIA schematic at the corner, fed from an ideal
``vtia``, and the study takes the TIA's supply current from the bench's
waveform file. That current is then replayed as a piecewise-linear load on the
LDO, 100 ns after the operating point, with the LDO's supply and reference as
in ``ldo_dc``. The droop is the fall of ``vout`` below its value at the start
of the replay, and the peak is the highest ``vout`` during the replay. The
replay does not let the TIA answer its own supply, which ``frontend_edge``
will.

Runs
~~~~

Every figure below comes from one run at commit fc76d98 on branch study13,
``python3 -m blocks.ldo.study --run-dir RUN -j 2``, which took 13.4 minutes on
two workers and finished with every run printing its figures. The command
prints the tables and writes ``results.json`` and ``tables.txt`` into the run
folder. ``-j`` sets the number of workers (one ngspice thread each, one folder
per run), and ``--candidates`` and ``--benches`` restrict a run. The study
builds its own decks from the bench files with the kit's corner libraries of lv
and hv MOS, rppd and cap_cmim, and does not run ``signoff``.

No mismatch, layout or wiring is in any figure, and neither PSRR nor the LDO
feeding the TIA (``frontend_edge``) was run.

Operating point
~~~~~~~~~~~~~~~

Output voltage in V (``ldo_dc``, ``vout_v``):

.. list-table::
   :header-rows: 1

   * - candidate, load
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - A, 50 uA
     - 1.2103
     - 1.2129
     - 1.2080
     - 1.2121
   * - A, 500 uA
     - 1.2103
     - 1.2129
     - 1.2080
     - 1.2120
   * - B, 50 uA
     - 1.2051
     - 1.2070
     - 1.2037
     - 1.2087
   * - B, 500 uA
     - 1.2047
     - 1.2064
     - 1.2034
     - 1.2083
   * - C, 50 uA
     - 1.2001
     - 1.1929
     - 1.2047
     - 1.1919
   * - C, 500 uA
     - 1.1953
     - 1.1855
     - 1.2010
     - 1.1877

Quiescent current in uA at 50 uA of load (``ldo_dc``, ``iq_ua``, the current
from ``vin`` less the load plus the bias reference):

.. list-table::
   :header-rows: 1

   * - candidate
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - A
     - 1195
     - 1133
     - 1286
     - 1152
   * - B
     - 453
     - 428
     - 488
     - 435
   * - C
     - 396
     - 375
     - 426
     - 382

A regulates within 1.208 V to 1.213 V at both loads, with no measurable load
regulation, because its pass current does not change with the load. B lies
within 1.203 V to 1.209 V. C moves by up to 7.4 mV between the loads and spans
1.186 V to 1.205 V, an offset that follows the mirror ratio of its output
stage. A draws about 2.6 times the quiescent current of B and 3.0 times that of
C, because its pass array carries the load step and the TIA's surge at all
times.

Load step
~~~~~~~~~

Droop in mV for the 50 uA to 500 uA step with 1 ns edges (``ldo_step``,
``droop_mv``; the specification's limit is 30 mV):

.. list-table::
   :header-rows: 1

   * - candidate
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - A
     - 20.3
     - 22.3
     - 18.0
     - 17.8
   * - B
     - 23.9
     - 27.0
     - 20.6
     - 21.0
   * - C
     - 167.3
     - 222.1
     - 143.5
     - 147.6

Settling time in ns, the longer of the two edges (``ldo_step``, ``settle_ns``;
the specification's limit is 200 ns):

.. list-table::
   :header-rows: 1

   * - candidate
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - A
     - 3.9
     - 4.9
     - 3.0
     - 3.5
   * - B
     - 51.4
     - 80.7
     - 28.2
     - 42.3
   * - C
     - 75.3
     - 103.6
     - 55.5
     - 67.2

A's droop bottoms out 1.7 ns after the edge at ff_cold and recovers without
ringing, and A settles in 3 ns to 5 ns. In B the fast loop leaves a step of
about 450 uA / (9 gm(MS)) on ``vout``, about 20 mV at ss_hot, which the slow
loop removes over some 200 ns. B's droop is that step and a dip of about 6 mV
on top, and its settling time is the slow loop's. B keeps 3 mV to the limit at
ss_hot, A 7.7 mV. C misses the limit 4.8 to 7.4 times. Its loop crosses over at
7 MHz to 19 MHz, and until it answers the output capacitor carries the step
alone (450 uA for 10 ns is 300 mV on 15 pF).

Droop under the TIA's edge
~~~~~~~~~~~~~~~~~~~~~~~~~~

The TIA's supply current in uA on its edge bench (``benches/tia_edge.py`` on
the TIA schematic):

.. list-table::
   :header-rows: 1

   * - figure, quench
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - i_rest_ua, 1 ns
     - 424
     - 409
     - 439
     - 356
   * - i_peak_ua, 1 ns
     - 785
     - 750
     - 836
     - 622
   * - i_rest_ua, 0.1 ns
     - 424
     - 409
     - 439
     - 356
   * - i_peak_ua, 0.1 ns
     - 1103
     - 1086
     - 1163
     - 1112

Droop of ``vout`` in mV while the LDO carries that current:

.. list-table::
   :header-rows: 1

   * - candidate, quench
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - A, 1 ns
     - 8.3
     - 8.5
     - 11.8
     - 5.8
   * - A, 0.1 ns
     - 8.3
     - 7.4
     - 11.8
     - 7.1
   * - B, 1 ns
     - 13.0
     - 13.1
     - 12.3
     - 8.9
   * - B, 0.1 ns
     - 12.6
     - 12.0
     - 12.6
     - 11.8
   * - C, 1 ns
     - 66.5
     - 51.1
     - 70.9
     - 46.2
   * - C, 0.1 ns
     - 66.4
     - 47.9
     - 70.9
     - 49.4

Highest ``vout`` in V during the same runs:

.. list-table::
   :header-rows: 1

   * - candidate, quench
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - A, 1 ns
     - 1.2211
     - 1.2202
     - 1.2212
     - 1.2190
   * - A, 0.1 ns
     - 1.2205
     - 1.2195
     - 1.2206
     - 1.2205
   * - B, 1 ns
     - 1.2062
     - 1.2073
     - 1.2057
     - 1.2096
   * - B, 0.1 ns
     - 1.2060
     - 1.2072
     - 1.2055
     - 1.2108
   * - C, 1 ns
     - 1.2357
     - 1.2053
     - 1.2593
     - 1.2158
   * - C, 0.1 ns
     - 1.2338
     - 1.2042
     - 1.2574
     - 1.2149

The TIA's surge is at most 398 uA above rest with the 1 ns quench, below the
450 uA of the load step, so every droop here is smaller than the candidate's
``ldo_step`` droop. The 0.1 ns quench adds a short spike of up to 1.16 mA,
which the output capacitor absorbs, so its droop is close to that of the 1 ns
quench. The peaks of A and B stay below 1.222 V, and C's reaches 1.259 V at
ff_cold.

Loop margin
~~~~~~~~~~~

Phase margin in degrees of the fast loop by the probe, at 50 uA and 500 uA of
load:

.. list-table::
   :header-rows: 1

   * - candidate, load
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - A, 50 uA
     - 43.0
     - 45.3
     - 39.7
     - 39.7
   * - A, 500 uA
     - 46.8
     - 49.1
     - 43.3
     - 44.6
   * - B, 50 uA
     - 59.3
     - 60.5
     - 58.3
     - 60.5
   * - B, 500 uA
     - 65.6
     - 67.0
     - 64.3
     - 66.7
   * - C, 50 uA
     - 56.4
     - 62.0
     - 51.1
     - 59.0
   * - C, 500 uA
     - 69.4
     - 76.0
     - 62.3
     - 70.0

Crossover frequency in MHz of the same runs:

.. list-table::
   :header-rows: 1

   * - candidate, load
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - A, 50 uA
     - 198
     - 167
     - 244
     - 215
   * - A, 500 uA
     - 156
     - 129
     - 197
     - 168
   * - B, 50 uA
     - 156
     - 127
     - 197
     - 159
   * - B, 500 uA
     - 170
     - 136
     - 220
     - 175
   * - C, 50 uA
     - 11
     - 7
     - 15
     - 11
   * - C, 500 uA
     - 13
     - 8
     - 19
     - 15

A has the least margin of the three, 39.7 degrees at ff_cold and ss_cold with
50 uA. The feasibility probe of an earlier series-shunt sizing reported 55 to
60 degrees at 50 uA (checkercell architecture, LDO, Topology), with no break
point stated. The closed-loop output impedance of A agrees with the probe. An
ac run on a copy of the recorded probe deck at ff_cold and 50 uA (the probe at
rest and a 1 A ac current into ``vout``), which the study does not make, peaks
at 64 ohm near 263 MHz, 1.6 times the 40 ohm of 15 pF there. The ``ldo_step``
waveform of the same corner, written out from a copy of the recorded deck,
still rises without a fall of more than 0.1 mV after its minimum. B keeps 58
degrees or more at every corner and load, and C 51 degrees or more at about a
tenth of A's crossover frequency.

Start-up
~~~~~~~~

Highest ``vout`` in V while the rail ramps from 0 V (``ldo_startup``,
``vout_peak_v``; the specification's limit is 1.32 V), by ramp time and load:

.. list-table::
   :header-rows: 1

   * - candidate, ramp, load
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - A, 1 us, 50 uA
     - 1.2136
     - 1.2139
     - 1.2112
     - 1.2144
   * - A, 1 us, 500 uA
     - 1.2136
     - 1.2139
     - 1.2112
     - 1.2144
   * - A, 10 us, 50 uA
     - 1.2107
     - 1.2133
     - 1.2083
     - 1.2124
   * - A, 10 us, 500 uA
     - 1.2107
     - 1.2133
     - 1.2083
     - 1.2124
   * - B, 1 us, 50 uA
     - 1.2068
     - 1.2070
     - 1.2056
     - 1.2094
   * - B, 1 us, 500 uA
     - 1.2071
     - 1.2095
     - 1.2056
     - 1.2102
   * - B, 10 us, 50 uA
     - 1.2054
     - 1.2072
     - 1.2039
     - 1.2089
   * - B, 10 us, 500 uA
     - 1.3500
     - 1.3584
     - 1.3423
     - 1.4013
   * - C, 1 us, 50 uA
     - 1.2427
     - 1.2497
     - 1.2358
     - 1.2276
   * - C, 1 us, 500 uA
     - 1.2362
     - 1.2430
     - 1.2322
     - 1.2236
   * - C, 10 us, 50 uA
     - 1.2042
     - 1.1987
     - 1.2078
     - 1.1954
   * - C, 10 us, 500 uA
     - 1.1994
     - 1.1916
     - 1.2041
     - 1.1913

``vout`` in V 20 us after the start of the ramp (``ldo_startup``,
``vout_end_v``):

.. list-table::
   :header-rows: 1

   * - candidate, ramp, load
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - A, 1 us, 50 uA
     - 1.2103
     - 1.2129
     - 1.2080
     - 1.2121
   * - A, 1 us, 500 uA
     - 1.2103
     - 1.2129
     - 1.2080
     - 1.2120
   * - A, 10 us, 50 uA
     - 1.2103
     - 1.2129
     - 1.2080
     - 1.2121
   * - A, 10 us, 500 uA
     - 1.2103
     - 1.2129
     - 1.2080
     - 1.2120
   * - B, 1 us, 50 uA
     - 1.2051
     - 1.2070
     - 1.2037
     - 1.2087
   * - B, 1 us, 500 uA
     - 1.2047
     - 1.2064
     - 1.2034
     - 1.2083
   * - B, 10 us, 50 uA
     - 1.2051
     - 1.2070
     - 1.2037
     - 1.2087
   * - B, 10 us, 500 uA
     - 1.2047
     - 1.2064
     - 1.2034
     - 1.2083
   * - C, 1 us, 50 uA
     - 1.2001
     - 1.1929
     - 1.2047
     - 1.1919
   * - C, 1 us, 500 uA
     - 1.1953
     - 1.1856
     - 1.2010
     - 1.1877
   * - C, 10 us, 50 uA
     - 1.2001
     - 1.1929
     - 1.2047
     - 1.1919
   * - C, 10 us, 500 uA
     - 1.1953
     - 1.1856
     - 1.2010
     - 1.1877

A rises at most 3.3 mV above its final value. C overshoots its final value by
up to 57 mV with the 1 us ramp (1.2497 V at ss_hot) and stays below 1.25 V. B
rises to 1.34 V to 1.40 V with the 10 us ramp and the 500 uA load, above the
specification's 1.32 V at every corner. The waveform of that run at tt, written
out from a copy of the recorded deck, shows why. With the heavy load ``vout``
lags the rail, so the slow loop drives ``vgs`` up to 1.38 V, MS turns off and
MG holds ``pg`` near 0.1 V. The pass array is then fully on, ``vout`` follows
the rail to its peak of 1.35 V at a rail of 1.73 V, and it settles within 5 mV
of its final value only once the rail has reached 1.88 V. A clamp of ``vgs``
below ``vout`` or a start-up hold on ``pg`` would be the usual remedy, and
neither was tried.

Capacitor area
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - candidate
     - cap_cmim
     - um2
   * - A
     - COUT, CC, CZ
     - 11,747
   * - B
     - COUT, CC
     - 11,417
   * - C
     - COUT, CM
     - 12,742

The area is the sum of the unit capacitors in each netlist, without dummies.
COUT alone is 10,092 um2 in every candidate.

Crossings of the product
~~~~~~~~~~~~~~~~~~~~~~~~

A also runs ``ldo_dc`` at 50 uA and 500 uA and ``ldo_step`` at every crossing of the project's own sign-off configuration
(``frontend_own``), which combines values that the specification's ranges
allow and its four corners do not take, in the same run:

.. list-table::
   :header-rows: 1

   * - crossing
     - vout_v at 50 uA
     - vout_v at 500 uA
     - iq_ua at 50 uA
     - droop_mv
     - settle_ns
   * - ff_hot_low
     - 1.2070
     - 1.2070
     - 1168
     - 23.8
     - 4.9
   * - ss_cold_high
     - 1.2128
     - 1.2128
     - 1236
     - 17.5
     - 3.1
   * - sf_hot_low
     - 1.2096
     - 1.2096
     - 1151
     - 22.9
     - 4.7
   * - sf_cold_high
     - 1.2101
     - 1.2101
     - 1261
     - 17.2
     - 3.0
   * - fs_hot_low
     - 1.2103
     - 1.2102
     - 1148
     - 23.9
     - 5.0
   * - fs_cold_high
     - 1.2107
     - 1.2107
     - 1259
     - 17.6
     - 3.1
   * - ff_cold_wcs
     - 1.2080
     - 1.2080
     - 1286
     - 16.3
     - 3.0
   * - ss_hot_bcs
     - 1.2129
     - 1.2129
     - 1133
     - 24.7
     - 4.6
   * - ff_hot_low_wcs
     - 1.2070
     - 1.2070
     - 1168
     - 22.7
     - 5.1
   * - ss_cold_high_bcs
     - 1.2128
     - 1.2128
     - 1236
     - 18.4
     - 3.1
   * - ff_hot_high_wcs
     - 1.2078
     - 1.2078
     - 1239
     - 21.7
     - 4.7
   * - fs_hot_low_wcs
     - 1.2103
     - 1.2102
     - 1148
     - 22.7
     - 5.1

Over the four corners and the twelve crossings ``vout`` spans 1.2070 V to
1.2129 V at both loads. The largest droop, 24.7 mV at ss_hot_bcs, lies 2.4 mV
above the largest of the four corners (22.3 mV at ss_hot), and the low-supply
hot crossings (ff_hot_low, fs_hot_low, sf_hot_low) come next at 22.9 mV to 23.9
mV. The longest settling time is 5.1 ns. ``iq_ua`` stays within the 1133 to
1286 of the four corners.

Choice
~~~~~~

A stays the LDO topology. It has the least droop at each of the four corners
(at most 22.3 mV, against 27.0 mV for B and 222 mV for C, and at most 24.7 mV
at the crossings), settles 9 to 17 times faster than B, starts up with at most 3.3 mV of
overshoot and shows no measurable load regulation. B comes within 3 mV of the
droop limit at ss_hot before any layout, wiring or mismatch, fails the start-up
row with the 10 us ramp and 500 uA, and its settling is set by the slow loop. C
misses the droop row 4.8 to 7.4 times. Its Miller-compensated loop crosses over
at 7 MHz to 19 MHz, far below the roughly 160 MHz that the droop budget asks of
a 15 pF output (checkercell architecture, LDO, The droop budget).

A is worse in two respects. Its standing current of 1133 uA to 1286 uA at 50 uA
of load is about 2.6 times that of B (428 uA to 488 uA) and 3.0 times that of C
(375 uA to 426 uA), because the pass array carries the largest load all the
time and the shunt burns what the load does not take. Its fast-loop margin of
39.7 to 49.1 degrees is the least of the three and shows as a 64 ohm peak of
the output impedance near 263 MHz, so the margin must be watched once layout
and wiring add capacitance at ``x`` and ``vout``. The capacitor area differs by
less than 12 % among the three and does not decide.

The product after the review
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The review of the chosen LDO (see the design review, Review of the chosen LDO)
found the shunt loop's margin too small and the rail's path through the thin
bias too strong. The product was then changed: MS and its sink doubled, MN
halved to 40/0.13, RZ lowered to 4 kohm and CZ raised to 2 pF, the thin bias
taken from ``vout``, and the pass array raised to 72 fingers by the sizing's
surge check. The same study command at commit e166e0c
(``python3 -m blocks.ldo.study --run-dir RUN -j 4``, 17 minutes) gives the
figures below for A. B and C are built from unchanged netlists and gave the
same figures as the recorded run.

.. list-table::
   :header-rows: 1

   * - figure (A)
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - ``vout_v`` at 50 uA / 500 uA (V)
     - 1.2099 / 1.2099
     - 1.2128 / 1.2127
     - 1.2074 / 1.2073
     - 1.2118 / 1.2118
   * - ``iq_ua`` at 50 uA
     - 1748
     - 1658
     - 1879
     - 1686
   * - ``droop_mv``
     - 17.0
     - 18.9
     - 14.9
     - 14.5
   * - ``settle_ns``
     - 4.9
     - 6.9
     - 3.3
     - 3.6
   * - droop under the TIA edge, 1 ns / 0.1 ns quench (mV)
     - 6.8 / 6.8
     - 8.8 / 8.2
     - 9.4 / 9.4
     - 4.7 / 7.6
   * - margin at 50 uA / 500 uA (deg)
     - 63.4 / 66.3
     - 65.2 / 68.0
     - 61.1 / 63.9
     - 59.7 / 62.6
   * - crossover at 50 uA / 500 uA (MHz)
     - 229 / 188
     - 189 / 154
     - 285 / 239
     - 250 / 208
   * - highest start-up peak, 1 us and 10 us at 50 uA and 500 uA (V)
     - 1.2099
     - 1.2128
     - 1.2074
     - 1.2118

At the twelve crossings the output lies within 1.2067 V to 1.2128 V, the droop
reaches at most 21.3 mV (ss_hot_bcs) and the settling at most 6.9 ns. The
capacitor area of A is now 12,742 um2. The choice stands with a larger
standing current (1658 uA to 1879 uA at 50 uA), which the sizing sets from the
TIA's surge, and a margin that is now at least 59.7 deg.

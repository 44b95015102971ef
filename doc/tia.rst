TIA
===

The TIA keeps the topology of "A 2-GHz Bandwidth, Integrated Transimpedance
Amplifier for Single-Photon Timing Applications" (Section II-A). The avalanche
current enters ``in``, the drain of M1 and the source of the pMOS M2. M2 passes
part of the current into R1 at node ``g``, and ``g`` drives the gate of M1,
which sinks the current. C1 from ``in`` to ``g`` is the feedforward path around
M2. The positive loop is M3, a pMOS with its gate on ``g`` and R2 in its
source, driving node ``p``, where the wide diode M4 and C2 sit. ``p`` drives the
gate of M2. M6 supplies ``in`` and M9 adds a small fixed current into ``p``,
both mirrored from the diode MB that the bench's reference current flows
through. The output stage is current mode. M5, a scaled copy of M1, has its gate
on ``g``, the pMOS mirror M7 and M8 copies its current into RL, and that node
drives ``out`` through the R3/C3 filter.

Every transistor is sg13_lv_nmos or sg13_lv_pmos. M2 has its body on its
source ``in`` and M3 on its source, each in its own well. Resistors are rppd
arrays (the two halves of the array in series) and capacitors cap_cmim arrays
(the two halves in parallel), so the netlist is built from the library's
primitives. The sizing, the netlist, the symbol and the schematic benches are
built. The layout is not, so every row stands open until it is drawn.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - ``in``
     - input
     - SPAD anode current
   * - ``out``
     - output
     - filtered output, where every figure is measured
   * - ``vdd``
     - supply
     - 1.2 V from the LDO
   * - ``vss``
     - supply
     - ground
   * - ``ibias``
     - input
     - bias reference, 20 uA drawn out of the pin by the bench

Sizes
-----

``make sizing`` runs ``python3 -m blocks.tia.sizing``, which writes
``blocks/tia/sizes.json``. The file says that it is generated and by which
command. The netlist writer, the Makefile and the ``tia_loop`` command bench
of the sign-off read that one file, and a test runs the sizing again and
requires the same file. The table is from that file at commit 1085f70.

.. list-table::
   :header-rows: 1

   * - part
     - kind
     - size
   * - MB
     - sg13_lv_pmos
     - 8 um / 0.32 um, 2 fingers
   * - M6
     - sg13_lv_pmos
     - 128 um / 0.32 um, 32 fingers (16 times MB)
   * - M9
     - sg13_lv_pmos
     - 2 um / 0.32 um
   * - M1
     - sg13_lv_nmos
     - 90 um / 0.13 um, 18 fingers
   * - M2
     - sg13_lv_pmos
     - 132 um / 0.13 um, 22 fingers
   * - M3
     - sg13_lv_pmos
     - 40 um / 0.13 um, 8 fingers
   * - M4
     - sg13_lv_nmos
     - 200 um / 0.13 um, 40 fingers
   * - M5
     - sg13_lv_nmos
     - 10 um / 0.13 um, 2 fingers
   * - M7, M8
     - sg13_lv_pmos
     - 4 um / 0.13 um
   * - R1
     - rppd
     - 4.20 kohm (2 x 2 units of 1 um x 3.81 um)
   * - R2
     - rppd
     - 40.0 kohm (2 x 4 units of 0.5 um x 9.57 um)
   * - RL
     - rppd
     - 362 ohm (2 x 1 unit of 2 um x 1.13 um)
   * - R3
     - rppd
     - 30.1 ohm (2 x 1 unit of 24 um x 1.12 um)
   * - C1
     - cap_cmim
     - 189 fF (2 x 2 units of 5.56 um x 5.56 um)
   * - C2
     - cap_cmim
     - 1.25 pF (2 x 4 units of 10.15 um x 10.15 um)
   * - C3
     - cap_cmim
     - 29.9 fF (2 x 2 units of 2.18 um x 2.18 um)

Every resistance and capacitance in the table is the kit model's value at tt
and 27 C, as the sizing realizes it. The current budget is set by M6
(320 uA), the output stage and the small positive-loop branch. M9 carries
about 5 uA, and the input resistance at 1 kHz depends on it. Without M9 it
fell to 1.3 ohm at ss_cold, below the 5 ohm limit, because the positive loop
then nears unity. That figure is from the ngspice runs of finding D2 in
"Design review findings" (Review of four departures from the plan), which
record no commit. Its current follows
the bias reference, so the bias generator of the next release must hold it.
RL was made low (362 ohm) and the mirror M7/M8 fast to keep the output poles
well above 1 GHz with the 50 fF load, which leaves a low transimpedance of
36 ohm to 45 ohm at rest (``zt_ohm`` of ``tia_ac`` in the sign-off run of
commit 1085f70).

Sizing
------

The sizing realizes every resistor and capacitor from the kit's models at tt,
runs an operating point of the whole TIA at each corner of the specification
and reads gm, gds and the capacitances of every device. A small-signal model
then gives the loop gain broken at the gate of M1, the input impedance with and
without the 0.5 pF and the transimpedance to ``out``. The model is equation (5)
of the paper, extended with the ``in`` and ``g`` node poles, the C1 zero, the
output conductance of M1 and M6, the positive loop through M3 with its
degeneration and the output stage. C1 starts at 189 fF and is stepped by 10 %
until the model meets its targets at all four corners. C1 holds up the phase
margin and costs bandwidth, as the design review found, so it is the knob. At
commit 1085f70 the first value meets every target. The sizing also requires,
at every corner, that M6 keeps at least 50 mV above its saturation voltage and
that R2 drops at least 0.15 V. ss_cold is the tightest corner for both.

The model's margin reads below ``tia_loop``, because it leaves out the dynamics
of the positive loop around its C2 pole, and its bandwidth reads above
``tia_ac``. The bandwidth is also taken at the first point of a sweep with 100
points a decade, which adds up to 2.3 %. The errors below are the bench margin
less the model margin and the model bandwidth over the bench bandwidth less
one. The model figures are from ``make sizing`` and the bench figures from
``signoff run signoff/frontend.toml -j 2``, both at commit 1085f70.

.. list-table::
   :header-rows: 1

   * - corner
     - model margin (deg)
     - ``tia_loop`` margin (deg)
     - margin error (deg)
     - model bandwidth (GHz)
     - ``tia_ac`` bandwidth (GHz)
     - bandwidth error
   * - tt
     - 56.20
     - 65.69
     - 9.49
     - 1.259
     - 1.205
     - 4.5 %
   * - ss_hot
     - 57.61
     - 67.72
     - 10.11
     - 1.148
     - 1.080
     - 6.3 %
   * - ff_cold
     - 54.33
     - 63.15
     - 8.82
     - 1.413
     - 1.383
     - 2.2 %
   * - ss_cold
     - 53.49
     - 62.38
     - 8.89
     - 1.380
     - 1.283
     - 7.6 %

The margin error spans 8.8 to 10.1 degrees and the bandwidth error 2.2 % to
7.6 %. With the previous sizing (C1 = 208 fF, commit c5ad025, ``signoff sim
signoff/frontend.toml BENCH --schematic --corner CORNER`` for ``tia_loop`` and
``tia_ac`` at each corner) they spanned 8.8 to 10.2 degrees and 1.9 % to 8.6 %.
The tests hold every corner inside a band of 8.5 to 10.5 degrees and 1.5 % to
9 %, and the targets on the model take the worst edge of each band. The margin
target is the specification's 60 degrees less 8.5, or 51.5 degrees, and the
bandwidth target is its 1 GHz times 1.09, or 1.09 GHz. A bench therefore clears
the specification even where the model is off by the worst error in the band.

The tests also hold the predicted crossover within 20 % of ``tia_loop``, the
predicted ``zin_max_ohm``, ``zin_tia_max_ohm`` and ``rin_1khz_ohm`` within
20 % of ``tia_zin`` at every corner, and the predicted input resistance at
1 kHz within 20 % of the one from two operating points at tt. The predicted
transimpedance is within 5 % of ``tia_ac`` at tt only. At the other corners it
reads 8 % to 9 % off ``zt_ohm`` in the runs above, because the model takes
every resistor and capacitor at its tt value at 27 C, while the transimpedance
follows RL, whose value moves with the resistor corner and the temperature.
Those three cases stand in the tests as expected failures.

Predicted by the model (``make sizing`` at commit 1085f70):

.. list-table::
   :header-rows: 1

   * - corner
     - margin (deg)
     - crossover (GHz)
     - bandwidth (GHz)
     - margin without C1
     - bandwidth without C1
   * - tt
     - 56.2
     - 0.96
     - 1.26
     - 40.8
     - 1.78
   * - ss_hot
     - 57.6
     - 0.89
     - 1.15
     - 40.9
     - 1.62
   * - ff_cold
     - 54.3
     - 1.07
     - 1.41
     - 40.9
     - 1.95
   * - ss_cold
     - 53.5
     - 1.08
     - 1.38
     - 42.3
     - 1.91

Operating points
----------------

The operating points are from the report of ``make sizing`` at commit 1085f70.
They do not depend on C1.

.. list-table::
   :header-rows: 1

   * - corner
     - vdd (V)
     - current (uA)
     - ``in`` (V)
     - ``g`` (V)
     - ``p`` (V)
     - M6 above saturation (mV)
     - R2 drop (mV)
   * - tt
     - 1.20
     - 412
     - 0.723
     - 0.419
     - 0.306
     - 310
     - 418
   * - ss_hot
     - 1.14
     - 393
     - 0.749
     - 0.437
     - 0.309
     - 202
     - 333
   * - ff_cold
     - 1.26
     - 430
     - 0.718
     - 0.409
     - 0.315
     - 400
     - 488
   * - ss_cold
     - 1.14
     - 340
     - 0.945
     - 0.502
     - 0.411
     - 56
     - 175

Schematic figures
-----------------

The figures below are from ``signoff run signoff/frontend.toml -j 2`` at commit
1085f70, which runs every TIA row on the schematic. Mismatch rows are 16
samples at tt. Every TIA bench places 0.5 pF at ``in`` (``tia_zin`` also
without it) and 50 fF at ``out``.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - mismatch
   * - ``bw_ghz``
     - at least 1
     - 1.205
     - 1.080
     - 1.383
     - 1.283
     - 1.182 to 1.238
   * - ``pm_deg``
     - at least 60
     - 65.7
     - 67.7
     - 63.2
     - 62.4
     - 65.6 to 65.9
   * - ``zin_max_ohm``
     - at most 300
     - 198
     - 212
     - 180
     - 184
     - 195 to 202
   * - ``zin_tia_max_ohm``
     - at most 300
     - 193
     - 217
     - 162
     - 166
     -
   * - ``rin_1khz_ohm``
     - at least 5
     - 24.1
     - 24.9
     - 22.2
     - 15.4
     - 23.4 to 24.7
   * - ``itia_ua``
     - at most 500
     - 412
     - 393
     - 430
     - 340
     -
   * - ``jitter_ps`` (stretch)
     - at most 1
     - 0.49
     - 0.54
     - 0.44
     - 0.46
     -

The bandwidth at ss_hot is 8.0 % above its limit and the margin at ss_cold
2.4 degrees above its limit on the schematic. The layout's wiring capacitance
and the wells of M2 and M3 will take part of the bandwidth, so the layout issue
must measure both again.

Without C1 (the fault patch ``c1_deleted``, run by the same sign-off run on a
patched copy whose only difference is C1), the margin falls to 49.1 to 49.9
degrees, the bandwidth rises to 1.54 GHz to 1.88 GHz and ``zin_max_ohm`` falls
to 127 ohm to 206 ohm. Only ``tia_loop_pm`` catches the fault, so
``c1_deleted_bw`` and ``c1_deleted_zin`` stand in the pending list as misses.

Crossings
---------

The ranges of the specification allow combinations that none of its four
corners takes, for example fast transistors at 85 C on the lowest TIA supply.
The own configuration ``signoff/frontend_own.toml`` holds the six TIA rows of
the specification at twelve such crossings, with the specification's limits,
under the row names with ``_crossing`` added (``tia_bw_crossing`` for
``tia_bw``). It lists the four corners of the specification too, but no row
runs there, because ``signoff/frontend.toml`` covers them. Its benches are those
of the frontend configuration. Mismatch is not run at the crossings, and neither
is ``tia_jitter``, which no row of the configuration uses.

.. list-table::
   :header-rows: 1

   * - crossing
     - MOS
     - temperature (C)
     - vtia (V)
     - resistors and capacitors
   * - ff_hot_low
     - ff
     - 85
     - 1.14
     - typical
   * - ss_cold_high
     - ss
     - -40
     - 1.26
     - typical
   * - sf_hot_low
     - sf
     - 85
     - 1.14
     - typical
   * - sf_cold_high
     - sf
     - -40
     - 1.26
     - typical
   * - fs_hot_low
     - fs
     - 85
     - 1.14
     - typical
   * - fs_cold_high
     - fs
     - -40
     - 1.26
     - typical
   * - ff_cold_wcs
     - ff
     - -40
     - 1.26
     - wcs
   * - ss_hot_bcs
     - ss
     - 85
     - 1.14
     - bcs
   * - ff_hot_low_wcs
     - ff
     - 85
     - 1.14
     - wcs
   * - ss_cold_high_bcs
     - ss
     - -40
     - 1.26
     - bcs
   * - ff_hot_high_wcs
     - ff
     - 85
     - 1.26
     - wcs
   * - fs_hot_low_wcs
     - fs
     - 85
     - 1.14
     - wcs

In the kit, sf is a slow nMOS with a fast pMOS and fs the reverse, and the bcs
resistors and capacitors lie about 10 % below typical, the wcs ones about 10 %
above. The 3.3 V rail is set to 3.0 V with the low vtia and to 3.6 V with the
high one, but no TIA bench uses it.

The first eight crossings pair fast transistors with heat and the low supply,
slow transistors with cold and the high supply, the sf and fs corners with
both, and fast transistors with slow passives and the reverse. The last four
come from a sweep of every combination of the five MOS corners, -40 C, 27 C
and 85 C, vtia of 1.14 V and 1.26 V, and typical, bcs and wcs passives (90
cases, with the same rows and benches on the schematic at commit 6a38e02, in a
configuration that the project does not keep). Each of the four is the worst
case of at least one row in that sweep. The worst case of ``tia_rin_lf`` there
is ss_cold itself, and no other case of the sweep missed a row.

The figures below are from ``signoff run signoff/frontend_own.toml -j 2`` at
commit 6541485, on the schematic with the sizes of commit 1085f70. The run took
16 s.

.. list-table::
   :header-rows: 1

   * - crossing
     - ``bw_ghz``
     - ``zt_ohm``
     - ``pm_deg``
     - ``fc_ghz``
     - ``zin_max_ohm``
     - ``zin_tia_max_ohm``
     - ``rin_1khz_ohm``
     - ``itia_ua``
   * - limit
     - at least 1
     -
     - at least 60
     -
     - at most 300
     - at most 300
     - at least 5
     - at most 500
   * - ff_hot_low
     - 1.027
     - 48.9
     - 73.0
     - 0.740
     - 209
     - 221
     - 39.4
     - 454
   * - ss_cold_high
     - 1.404
     - 38.2
     - 60.4
     - 1.040
     - 177
     - 153
     - 16.7
     - 367
   * - sf_hot_low
     - 1.091
     - 44.3
     - 68.6
     - 0.790
     - 211
     - 217
     - 31.5
     - 425
   * - sf_cold_high
     - 1.378
     - 44.9
     - 61.9
     - 1.005
     - 180
     - 160
     - 19.3
     - 403
   * - fs_hot_low
     - 1.058
     - 40.2
     - 70.0
     - 0.767
     - 214
     - 222
     - 31.0
     - 418
   * - fs_cold_high
     - 1.363
     - 41.0
     - 62.4
     - 0.992
     - 182
     - 163
     - 18.8
     - 396
   * - ff_cold_wcs
     - 1.274
     - 52.1
     - 65.9
     - 0.932
     - 183
     - 173
     - 20.8
     - 433
   * - ss_hot_bcs
     - 1.159
     - 33.1
     - 65.0
     - 0.841
     - 211
     - 209
     - 26.5
     - 389
   * - ff_hot_low_wcs
     - 0.985
     - 53.0
     - 75.0
     - 0.723
     - 209
     - 222
     - 39.4
     - 455
   * - ss_cold_high_bcs
     - 1.443
     - 35.2
     - 59.8
     - 1.058
     - 172
     - 148
     - 17.5
     - 365
   * - ff_hot_high_wcs
     - 1.002
     - 58.8
     - 74.8
     - 0.733
     - 208
     - 220
     - 39.1
     - 475
   * - fs_hot_low_wcs
     - 1.016
     - 43.6
     - 71.8
     - 0.749
     - 214
     - 224
     - 30.3
     - 420

Two rows are missed on the schematic. The bandwidth is 0.985 GHz at
ff_hot_low_wcs, 1.5 % below the limit, and the margin is 59.8 degrees at
ss_cold_high_bcs, 0.2 degrees below it. Both stand in the pending list as
misses of the schematic items. The least bandwidth comes with a fast nMOS at
85 C, not with slow transistors, and five crossings read below the 1.080 GHz of
ss_hot. The least margin comes with slow transistors at -40 C and
the high supply, where ss_cold_high reads 60.4 degrees against the 62.4 degrees
of ss_cold. The current reaches 475 uA at ff_hot_high_wcs, 45 uA above the
430 uA of ff_cold. Wiring and well capacitance will lower the bandwidth and the
margin further, so the layout estimate must be held at these crossings as well
as at the four corners.

Role of C1
----------

In the paper M2 alone would hold the input stage below 1 GHz, and C1 bypasses
it. Above the singularities of C1 the main loop closes through C1 and M1 works
as a diode, so deleting C1 lowers the bandwidth and raises the input impedance
(Section II-A and Fig. 3 of the paper). In this design the input carries
0.5 pF and M2 is wide and fast, and C1 is the compensation of the main loop
instead. Deleting it raises the bandwidth and lowers the phase margin, as
finding R4 of "Design review of the plan" showed, and here it also lowers the
input impedance.

Above the pole of ``g``, C1 and the rest of the capacitance on ``g``
(:math:`C_g`) divide the voltage of ``in`` by :math:`k = C_1 / (C_1 + C_g)`,
and M1 sinks :math:`g_{m1} k` times that voltage. ``in`` sees the conductance
:math:`g_{in} = g_{m2} + g_{ds2} + g_{ds1} + g_{ds6}` and the capacitance
:math:`C_{in}`, which is the 0.5 pF with the drains of M1 and M6 and the source
of M2. Along this path alone, M1 takes the share

.. math::

   \frac{i_{M1}}{i_{in}} = \frac{t}{1 + t} \, \frac{1}{1 + s / \omega_p},
   \qquad t = \frac{g_{m1} k}{g_{in}},
   \qquad \omega_p = \frac{g_{m1} k + g_{in}}{C_{in} + k C_g}

of the input current. As sized, k is 0.56 and t is about 1, so C1 alone
carries half of the current and its path has no -3 dB point at all (the shelf
:math:`t / (1 + t)` lies below 0.707). The bandwidth comes from the loop
through M2, which carries about 100 uA into R1. C1 (189 fF) more than doubles
the 175 fF of the rest of ``g``, so it lowers the pole of ``g`` and holds the
crossover at 0.80 GHz to 0.98 GHz. Without C1 the crossover rises to 1.04 GHz
to 1.29 GHz, further above the pole of ``in``, and the margin falls from 62.4
to 67.7 degrees to 49.1 to 49.9 degrees. This is the picture of the plan's study
(checkercell architecture, TIA, Sizing).

For C1 to act as in the paper, M2 must be slow and t large, so that above the
pole of ``g`` the path through C1 carries nearly all of the current. As k
nears one, the pole tends to the ceiling :math:`g_{m1} / 2 \pi (C_{in} + C_g)`.
The current of M1 sets :math:`g_{m1}`, and M1 can carry no more than M6
supplies within the 500 uA of ``tia_current``, while the 0.5 pF is most of
:math:`C_{in}`. The shelf then moves the -3 dB point below the pole. t stays
near 10, because the output conductance of the short M1 is most of
:math:`g_{in}` once :math:`g_{m2}` is small. The output stage adds its own
poles between ``g`` and ``out``. The plan's study found this ceiling too, with
bandwidths near 1.0 GHz to 1.16 GHz with C1 against 0.56 GHz to 0.76 GHz
without it. The slowed attempts below reach 0.81 GHz to 1.04 GHz with C1.

Attempts
~~~~~~~~

Each attempt follows one idea from the analysis above. It changes only the
parts in the table below, and every other part keeps its size from the sizes
file.

``slow_m2``
   M2 slowed as in the paper. R1 is raised to 60 kohm, so that M2 carries
   about 7 uA and M1 nearly all of the current of M6, and M2 is cut to 10 um,
   so that its current density, its source-gate voltage and the headroom of M6
   stay as sized. C1 is raised to 1.2 pF, nine tenths of the capacitance on
   ``g``.

``slow_m2_wide_m1``
   ``slow_m2`` with the rest of the current budget in M1. M6 is raised from 16
   to 17.5 times MB and M1 is made 1.5 times wider, for more transconductance
   at the same current. M5 follows M1, so that the transimpedance is kept, and
   C1 is doubled to keep k near 0.95. This leaves 8 uA of the budget at
   ff_cold.

``m2_third_current``
   M2 biased at about a third of its current (R1 12 kohm, M2 46.4 um at the
   same current density). The loop through M2 stays, slower, so that without C1
   its margin falls to about 45 degrees and the impedance of ``in`` peaks near
   1 GHz, and C1 is cut to 80 fF to keep the bandwidth. The attempt aims at the
   other half of the paper's function, the lower input impedance with C1 of
   Fig. 3, and C1 stays the compensation.

.. list-table::
   :header-rows: 1

   * - part
     - sized
     - ``slow_m2``
     - ``slow_m2_wide_m1``
     - ``m2_third_current``
   * - R1
     - 4.20 kohm
     - 60.0 kohm (2 x 4 units of 0.5 um x 14.49 um)
     - as ``slow_m2``
     - 12.0 kohm (2 x 4 units of 0.5 um x 2.68 um)
   * - M2
     - 132 um / 0.13 um, 22 fingers
     - 10 um / 0.13 um, 2 fingers
     - as ``slow_m2``
     - 46.4 um / 0.13 um, 8 fingers
   * - C1
     - 189 fF
     - 1.20 pF (2 x 4 units of 9.95 um x 9.95 um)
     - 2.40 pF (2 x 4 units of 14.09 um x 14.09 um)
     - 80.1 fF (2 x 2 units of 3.6 um x 3.6 um)
   * - M6
     - 128 um / 0.32 um, 32 fingers
     - as sized
     - 140 um / 0.32 um, 35 fingers
     - as sized
   * - M1
     - 90 um / 0.13 um, 18 fingers
     - as sized
     - 135 um / 0.13 um, 27 fingers
     - as sized
   * - M5
     - 10 um / 0.13 um, 2 fingers
     - as sized
     - 15 um / 0.13 um, 3 fingers
     - as sized

The hand estimate below uses the kit's operating point of each attempt at
ss_hot, where the bandwidth is least. ``bw_g_ghz`` is ``tia_ac`` read at
``g``, whose voltage carries the current of M1, and ``bw_ghz`` is the
bandwidth at ``out``. The figures in this section are from
``python3 -m blocks.tia.attempts`` at commit 361670f unless another run is
named. For the sizes as they stand that run gives exactly the figures of the
sign-off run above.

.. list-table::
   :header-rows: 1

   * - at ss_hot
     - ``sized``
     - ``slow_m2``
     - ``slow_m2_wide_m1``
     - ``m2_third_current``
   * - :math:`g_{m1}` (mS)
     - 4.11
     - 5.25
     - 6.29
     - 4.91
   * - :math:`C_{in}` (fF)
     - 605
     - 592
     - 609
     - 596
   * - :math:`C_g` (fF)
     - 175
     - 108
     - 135
     - 128
   * - k
     - 0.56
     - 0.92
     - 0.95
     - 0.47
   * - t
     - 1.03
     - 9.87
     - 11.18
     - 2.26
   * - ceiling (GHz)
     - 0.84
     - 1.19
     - 1.34
     - 1.08
   * - hand -3 dB (GHz)
     - none
     - 0.99
     - 1.16
     - none
   * - ``bw_g_ghz``
     - 1.183
     - 0.953
     - 1.109
     - 1.106
   * - ``bw_ghz``
     - 1.080
     - 0.811
     - 0.883
     - 1.025

The hand estimate of the two slowed attempts is within 5 % of the current of
M1 at ``g``. As sized and in ``m2_third_current`` the bandwidth at ``g`` lies
above the ceiling of the path through C1, because the loop through M2 carries
it.

The figures of each attempt at the four corners follow, with C1 and without it
(the netlist written with the fault patch ``c1_deleted``). ``rin_1khz_ohm``
and ``itia_ua`` do not depend on C1.

``slow_m2``, with C1 and without it:

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - C1
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - ``bw_ghz``
     - at least 1
     - with
     - 0.866
     - 0.811
     - 0.933
     - 0.825
   * -
     -
     - without
     - 0.708
     - 0.648
     - 0.796
     - 0.825
   * - ``bw_g_ghz``
     -
     - with
     - 0.997
     - 0.953
     - 1.058
     - 0.991
   * -
     -
     - without
     - 0.726
     - 0.667
     - 0.815
     - 0.856
   * - ``pm_deg``
     - at least 60
     - with
     - 101.2
     - 100.9
     - 101.4
     - 101.6
   * -
     -
     - without
     - 61.2
     - 62.0
     - 59.5
     - 56.4
   * - ``zin_max_ohm``
     - at most 300
     - with
     - 174
     - 184
     - 162
     - 166
   * -
     -
     - without
     - 388
     - 414
     - 361
     - 370
   * - ``zin_tia_max_ohm``
     - at most 300
     - with
     - 173
     - 183
     - 161
     - 165
   * -
     -
     - without
     - 396
     - 425
     - 363
     - 367
   * - ``rin_1khz_ohm``
     - at least 5
     - either
     - 18.8
     - 19.4
     - 17.3
     - 11.1
   * - ``itia_ua``
     - at most 500
     - either
     - 431
     - 409
     - 454
     - 357

``slow_m2_wide_m1``, with C1 and without it:

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - C1
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - ``bw_ghz``
     - at least 1
     - with
     - 0.955
     - 0.883
     - 1.044
     - 0.910
   * -
     -
     - without
     - 0.630
     - 0.577
     - 0.710
     - 0.741
   * - ``bw_g_ghz``
     -
     - with
     - 1.167
     - 1.109
     - 1.250
     - 1.192
   * -
     -
     - without
     - 0.651
     - 0.600
     - 0.732
     - 0.780
   * - ``pm_deg``
     - at least 60
     - with
     - 100.3
     - 100.0
     - 100.4
     - 100.5
   * -
     -
     - without
     - 68.8
     - 69.5
     - 67.2
     - 64.3
   * - ``zin_max_ohm``
     - at most 300
     - with
     - 145
     - 153
     - 134
     - 136
   * -
     -
     - without
     - 324
     - 346
     - 301
     - 307
   * - ``zin_tia_max_ohm``
     - at most 300
     - with
     - 144
     - 153
     - 133
     - 136
   * -
     -
     - without
     - 329
     - 351
     - 304
     - 309
   * - ``rin_1khz_ohm``
     - at least 5
     - either
     - 16.1
     - 16.7
     - 14.6
     - 9.3
   * - ``itia_ua``
     - at most 500
     - either
     - 468
     - 444
     - 492
     - 386

``m2_third_current``, with C1 and without it:

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - C1
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - ``bw_ghz``
     - at least 1
     - with
     - 1.136
     - 1.025
     - 1.294
     - 1.255
   * -
     -
     - without
     - 1.406
     - 1.288
     - 1.575
     - 1.603
   * - ``bw_g_ghz``
     -
     - with
     - 1.213
     - 1.106
     - 1.373
     - 1.382
   * -
     -
     - without
     - 1.485
     - 1.369
     - 1.658
     - 1.750
   * - ``pm_deg``
     - at least 60
     - with
     - 65.7
     - 68.6
     - 61.9
     - 61.6
   * -
     -
     - without
     - 45.5
     - 45.9
     - 44.6
     - 42.7
   * - ``zin_max_ohm``
     - at most 300
     - with
     - 234
     - 245
     - 220
     - 217
   * -
     -
     - without
     - 298
     - 320
     - 258
     - 241
   * - ``zin_tia_max_ohm``
     - at most 300
     - with
     - 228
     - 247
     - 200
     - 196
   * -
     -
     - without
     - 222
     - 257
     - 183
     - 168
   * - ``rin_1khz_ohm``
     - at least 5
     - either
     - 20.4
     - 21.1
     - 18.7
     - 12.4
   * - ``itia_ua``
     - at most 500
     - either
     - 425
     - 404
     - 446
     - 351

Conclusion
~~~~~~~~~~

With M2 slowed, C1 works as in the paper. Without it ``tia_bw`` fails at every
corner (0.577 GHz to 0.825 GHz) and ``tia_zin`` at every corner (301 ohm to
414 ohm). With it the bandwidth reaches at best 0.883 GHz at ss_hot
(``slow_m2_wide_m1``) and stays below the limit at three corners. The current
of M1 reaches 1.109 GHz there, and the output stage takes the rest. The margin
of 100 degrees cannot be traded for bandwidth, because a smaller C1 lowers k
and with it the pole. With 0.5 pF at the input and 500 uA, the paper's role for
C1 and the bandwidth exclude each other.

``m2_third_current`` meets every row of the TIA at the four corners, and
without C1 ``tia_zin`` fails at ss_hot (320 ohm). Its bandwidth still rises
without C1 (1.29 GHz to 1.60 GHz), so ``c1_deleted_bw`` is missed in this attempt
as well. The attempt gives up margin for the layout. Its bandwidth at ss_hot is
2.5 % above the limit (8.0 % as sized), and its margin at ss_cold 1.6 degrees
(2.4 degrees as sized). At the crossings it misses ``tia_bw`` at ff_hot_low
(0.941 GHz) and fs_hot_low (0.978 GHz) and ``tia_loop_pm`` at ss_cold_high
(58.6 degrees), where the sizes as they stand hold 1.027 GHz, 1.058 GHz and
60.4 degrees. Those figures are from ``python3 -m blocks.tia.attempts sized
m2_third_current --limits FILE`` at commit 361670f, where FILE is a copy of the
specification's limits file whose corners are tt and the eight crossings of
the project's own configuration (the copy is not committed). The impedance
peak without C1 and the bandwidth with C1 come from the same loop, so a faster
loop lowers the one and raises the other, and the attempt sits where both just
pass.

The sizes file is unchanged by the attempts. C1 stays the compensation of the
main loop, whose margin without it (49.1 to 49.9 degrees) shows its function,
and ``c1_deleted_bw`` and ``c1_deleted_zin`` stay listed with these figures.

The bandwidth at ``out`` of every attempt includes the output stage, which
takes 9 % of the bandwidth at ``g`` at ss_hot as sized, 15 % in ``slow_m2``,
20 % in ``slow_m2_wide_m1`` and 7 % in ``m2_third_current``. The conclusion on
the slowed attempts therefore holds for this output stage and its current.
``slow_m2_wide_m1`` holds at least 1.109 GHz at ``g`` at every corner, so an
output stage that took less than 9 % at ss_hot and no more current would let
it meet ``tia_bw``. The figures without C1 of ``tia_zin`` and ``tia_loop_pm``
do not involve the output stage. The mismatch twins of the rows were not run
for the attempts.

``python3 -m blocks.tia.attempts [NAME ...]`` runs the named attempts, or all
of them. It realizes the changed resistors and capacitors from the kit's models
at tt as the sizing does, writes the netlist with the TIA generator of a copy
of the checkout, and writes the netlist without C1 by applying the fault patch
``c1_deleted`` to a second copy. It fails unless the two netlists differ by
exactly C1. It runs ``tia_op``, ``tia_ac`` (also read at ``g``), ``tia_zin``
and the command bench ``tia_loop`` at every corner of the specification
(``--limits`` names another limits file), prints a table for each attempt with
the worst corner of each row with and without C1, and the hand estimate. A
failed run, a missing or unreadable figure or a patch that no longer applies
fails the command. The attempts are kept as changes to the sizes file, so the
same command runs them on any later sizing.

Loop probe
----------

``benches/tia_loop.py`` is the command bench of ``tia_loop``. It reads the
netlist that the sign-off gives it, moves the gate of every device with its
gate on ``g`` and its channel between ``in`` and ``vss`` (in either order) onto
a new node, and places a Tian probe between the two. It fails when the moved
width differs from M1's by more than 1 %, when a device is left across ``g`` and
``in``, when a line cannot be read and when the loop gain never crosses unity.
On an extracted netlist with resistance the terminals sit on pieces of ``g`` and
``in`` with other names, so the probe will need a rule for those pieces once the
layout exists.

Output load
-----------

``out`` drives the pMOS input pair of the comparator. Every TIA bench places
50 fF from ``out`` to ground. The 50 fF is a ceiling that the comparator input
and its wiring must meet, and the comparator's own rows will hold it to that.

The output stage drives its current into the load resistor RL, and R3 and C3
filter that node. With the load attached the filter pole is

.. math::

   f_{out} = \frac{1}{2 \pi (R_L + R_3)(C_3 + 50\,\mathrm{fF})}

This pole and the pole of the output mirror node must lie well above 1 GHz,
and the sizing model includes both in its bandwidth. RL + R3 must stay below
about 2 kohm whatever C3 is. Of the two ways of keeping the bandwidth, a lower
RL with more output-stage current or a smaller C3 or R3, the design takes the
first (RL + R3 = 392 ohm, C3 = 30 fF, the smallest that the cap_cmim array
draws), which puts the filter pole near 5 GHz within the 500 uA budget.

The load is the worst case for the bandwidth and the best case for the jitter
figure, because it lowers the output noise more than the slope. The jitter
bench therefore prints its figure with the load and also without it (0.49 ps
and 0.54 ps at tt in the sign-off run of commit 1085f70).

Benches
-------

Edge bench
~~~~~~~~~~

``tia_edge`` feeds the TIA alone from ``vtia``, with 20 uA drawn out of
``ibias``, 0.5 pF from ``in`` to ground and 50 fF on ``out``, as the other TIA
benches do. The transient starts from the operating point and carries no input
for 5 ns. A current into ``in`` then rises linearly to 13 mA in 1.5625 ns,
which is the 1.25 ns 10-90 % rise of the avalanche edge in Section III-C of the
paper, holds 13 mA for 10 ns and falls linearly to zero in ``tfall`` (the
quench). The run ends 200 ns after the start of the quench, with time steps of
at most 10 ps. The deck sets ``tfall`` to 0.1 ns, and a row that sets it
overrides that value, because the sign-off places its parameters after the
deck's own and ngspice keeps the last definition.

The bench is a command bench. ``benches/tia_edge.py`` reads the netlist that
the sign-off gives it, finds the devices of every transistor of the netlist
writer's wiring table by their gate, drain and source nets, writes their probes
for the deck ``benches/tia_edge.sp``, runs it and prints the figures. The list
of transistors therefore follows the wiring table, and an extracted netlist,
whose devices are renumbered, is read the same way. There every inner net of
the table must carry its schematic name as a label in the top cell. Fingers
listed source first are read in the table's sense, and the pieces ``NET__*`` of
an extraction with resistance count as ``NET``. A transistor of the table with
no device, or one that lies inside a subcell of ``tia``, fails the run.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``i_rest_ua``
     - current from the ``vtia`` supply at the start of the edge, which
       includes the bias reference, as ``itia_ua`` counts it
   * - ``i_peak_ua``
     - greatest supply current from the start of the edge to the end of the run
   * - ``surge_ua``
     - ``i_peak_ua`` less ``i_rest_ua``
   * - ``i_least_ua``
     - least supply current over the same span (below zero, the TIA returns
       current into its supply)
   * - ``in_peak_v``
     - highest ``in`` over the same span
   * - ``in_margin_mv``
     - ``vtia`` less ``in_peak_v``
   * - ``in_fall_mv``
     - greatest fall of ``in`` below its value at the start of the edge, after
       the start of the quench
   * - ``recover_ns``
     - time from the start of the quench until ``in`` and ``out`` both stay
       within 10 mV of their values at the start of the edge
   * - ``sat_NAME_mv``
     - for each transistor of the wiring table, the least drain-source voltage
       less the model's saturation voltage ``vdss``, in the sense of the
       device's polarity, from the start of the edge to the start of the quench

The bench prints no figure when ``in`` leaves 0.2 V to ``vtia`` - 0.05 V before
the edge, when ``in`` or ``out`` moves by more than 1 mV in the 5 ns before the
edge, when ``in`` rises above ``vtia`` (M6 would then conduct backwards), and
when ``in`` or ``out`` is outside the 10 mV band later than 50 ns before the end
of the run, which limits ``recover_ns`` to 150 ns.

ngspice 45 gives ``vdss`` of the kit's PSP devices in a transient. The bench's
tests hold it at rest within 10 uV of the operating point on every transistor
of the TIA at tt. On a 1 um nMOS whose drain slews at 0.6 V/ns it trails the
operating point by 34 uV, and the tests allow 50 uV there. The model reports ``vds`` and ``vdss`` with
source and drain swapped when a device conducts in reverse, so the bench takes
the drain-source voltage from the node voltages, and a reversed device reads a
negative margin.

Figures on the schematic, 0.1 ns / 1 ns quench where they differ, from
``signoff sim signoff/frontend.toml tia_edge --schematic --at tfall=0.1n,1n``
at commit d6b637a:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - ``i_rest_ua``
     - 412
     - 393
     - 430
     - 340
   * - ``i_peak_ua``
     - 1750 / 1625
     - 1460 / 1245
     - 2189 / 2108
     - 1476 / 1286
   * - ``surge_ua``
     - 1338 / 1213
     - 1068 / 852
     - 1759 / 1679
     - 1136 / 946
   * - ``i_least_ua``
     - 365
     - 339
     - 379 / 388
     - 261 / 276
   * - ``in_peak_v``
     - 0.871
     - 0.928
     - 0.834
     - 1.029
   * - ``in_margin_mv``
     - 329
     - 212
     - 426
     - 111
   * - ``in_fall_mv``
     - 302 / 177
     - 314 / 192
     - 311 / 161
     - 383 / 167
   * - ``recover_ns``
     - 7.26 / 7.92
     - 9.80 / 10.52
     - 4.77 / 5.40
     - 6.58 / 7.49
   * - ``sat_mb_mv``
     - 330
     - 327
     - 330
     - 425
   * - ``sat_m6_mv``
     - 168
     - 29
     - 289
     - -22
   * - ``sat_m9_mv``
     - 715
     - 630
     - 792
     - 578
   * - ``sat_m1_mv``
     - 533
     - 570
     - 500
     - 685
   * - ``sat_m2_mv``
     - -174
     - -197
     - -141
     - -44
   * - ``sat_m3_mv``
     - 349
     - 359
     - 346
     - 458
   * - ``sat_m4_mv``
     - 162
     - 158
     - 192
     - 310
   * - ``sat_m5_mv``
     - -233
     - -273
     - -172
     - -242
   * - ``sat_m7_mv``
     - 352
     - 368
     - 346
     - 461
   * - ``sat_m8_mv``
     - 415
     - 452
     - 398
     - 499

With this output stage the edge adds 0.85 mA to 1.76 mA to the supply current,
and the faster quench gives the larger surge at every corner. M2 and M5 leave
saturation on the edge at every corner and M6 at ss_cold. The deck that this
run wrote at tt with the 0.1 ns quench, run again by ``ngspice -b`` with a step
of at most 2 ps, gives a surge of 1337.5 uA and a recovery of 7.27 ns, so the
10 ps step costs less than 0.1 % of the surge and 20 ps of the recovery.

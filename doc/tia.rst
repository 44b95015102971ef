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
through.

The output stage is current mode. M5, a scaled copy of M1, has its gate on
``g``, and the pMOS mirror M7 and M8 copies its current, about two times, into
RL. That node drives ``out`` through the R3/C3 filter. The sources of M7 and M8
sit on ``s78``, which the clamp M10 feeds from ``vdd``. M10 is a copy of MB, so
the whole stage draws little more than its saturation current, which bounds the
supply current on the avalanche edge at the source. At rest M10 is in
triode and carries the stage's small resting current. Its gate ``bc`` is the
bias node filtered by RF and CF, because M10's gate-drain capacitance would
otherwise kick the bias node, and with it M6, on every edge.

Every transistor is sg13_lv_nmos or sg13_lv_pmos. M2 has its body on its
source ``in`` and M3 on its source, each in its own well. Resistors are rppd
arrays (the two halves of the array in series) and capacitors cap_cmim arrays
(the two halves in parallel), so the netlist is built from the library's
primitives. The sizing, the netlist, the symbol, the first placement with its
layout estimate and the schematic benches are built. The layout is not, so
every row stands open until it is drawn.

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
command. The netlist writer, the Makefile, the placement and the ``tia_loop``
command bench of the sign-off read that one file, and a test runs the sizing
again and requires the same file. The table is from that file at commit
aec8cba. Every transistor has an even number of fingers and a finger width of
0.5 um to 10 um, so it can be drawn as rows of units of two to eight fingers,
and every array lies within the ranges of the library's generators. The sizing
checks both.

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
     - 152 um / 0.32 um, 38 fingers (19 times MB)
   * - M9
     - sg13_lv_pmos
     - 1 um / 0.32 um, 2 fingers
   * - M1
     - sg13_lv_nmos
     - 72 um / 0.13 um, 18 fingers
   * - M2
     - sg13_lv_pmos
     - 168 um / 0.13 um, 28 fingers, own well
   * - M3
     - sg13_lv_pmos
     - 40 um / 0.13 um, 8 fingers, own well
   * - M4
     - sg13_lv_nmos
     - 300 um / 0.13 um, 60 fingers
   * - M5
     - sg13_lv_nmos
     - 5 um / 0.13 um, 2 fingers
   * - M7
     - sg13_lv_pmos
     - 1.5 um / 0.13 um, 2 fingers
   * - M8
     - sg13_lv_pmos
     - 2.8 um / 0.13 um, 2 fingers
   * - M10
     - sg13_lv_pmos
     - 120 um / 0.32 um, 30 fingers (15 times MB)
   * - R1
     - rppd
     - 2.50 kohm (2 x 2 units of 1 um x 2.16 um)
   * - R2
     - rppd
     - 80.0 kohm (2 x 4 units of 0.5 um x 19.42 um)
   * - RL
     - rppd
     - 401 ohm (2 x 1 unit of 2 um x 1.28 um)
   * - R3
     - rppd
     - 199 ohm (2 x 1 unit of 2 um x 0.5 um)
   * - RF
     - rppd
     - 40.0 kohm (2 x 4 units of 0.5 um x 9.57 um)
   * - C1
     - cap_cmim
     - 175 fF (2 x 2 units of 5.35 um x 5.35 um)
   * - C2
     - cap_cmim
     - 1.25 pF (2 x 4 units of 10.15 um x 10.15 um)
   * - C3
     - cap_cmim
     - 29.9 fF (2 x 2 units of 2.18 um x 2.18 um)
   * - CF
     - cap_cmim
     - 500 fF (2 x 2 units of 9.08 um x 9.08 um)

Every resistance and capacitance in the table is the kit model's value at tt
and 27 C, as the sizing realizes it. The current budget is set by M6
(380 uA), the output stage and the small positive-loop branch. It closes at
the crossing ff_hot_low (fast transistors at 85 C and 1.14 V), where the sizing
reads 490 uA, 10 uA inside the specification's 500 uA. M9 carries about
2.5 uA, and the input resistance at 1 kHz depends on it. Its current follows
the bias reference, so the bias generator of the next release must hold it.

Output stage
------------

The output stage of the first sizing followed M1: M5 copies the avalanche, and
the mirror draws two to three times M5's current from ``vdd`` on every edge.
Two ways of bounding that surge at the source were studied on the schematic
with the sized input stage and the layout estimate in place:

- clamp: the chosen stage, the mirror fed through M10 as described above, set
  so that the output still rises at the 1.65 mA threshold;
- steering: a fixed total current. A pMOS copy of MB feeds 2.5 times the
  reference into ``o1``, M5 takes its share and RL the rest, so ``vdd`` always
  gives the same current and ``out`` falls with the input until M5 takes all of
  it. M5 (2 um) keeps its share at 1.65 mA below that current, and RL is an
  ideal 1.5 kohm, the least that keeps M5 saturated at rest.

The study also runs the first sizing's stage without a clamp ("follower", the
mirror on ``vdd``) on the same input stage. ``python3 -m blocks.tia.study`` at
commit 9b7120f gave, with ``tia_op`` for the current, an ac sweep of ``out``
for the transimpedance and bandwidth, and the sizing's edge (below) for the
surge with the 1 ns quench and for the swing of ``out`` at a 1.65 mA input:

.. list-table::
   :header-rows: 1

   * - stage
     - corner
     - current (uA)
     - transimpedance (ohm)
     - bandwidth (GHz)
     - surge (uA)
     - swing at 1.65 mA (mV)
   * - clamp
     - tt / ss_hot / ff_cold / ss_cold
     - 450 / 434 / 466 / 380
     - 43.1 / 39.9 / 45.6 / 37.4
     - 1.142 / 1.027 / 1.290 / 1.090
     - 422 / 411 / 444 / 342
     - 53.2 / 51.4 / 52.4 / 53.2
   * - follower
     - tt / ss_hot / ff_cold / ss_cold
     - 451 / 434 / 467 / 380
     - 44.4 / 41.2 / 47.0 / 38.0
     - 1.169 / 1.050 / 1.323 / 1.118
     - 718 / 550 / 1020 / 555
     - 62.1 / 59.4 / 64.3 / 59.2
   * - steering
     - tt / ss_hot / ff_cold / ss_cold
     - 462 / 451 / 473 / 412
     - 9.8 / 8.9 / 11.3 / 6.8
     - 1.880 / 1.821 / 1.935 / 2.346
     - 211 / 235 / 196 / 157
     - 20.6 / 19.4 / 22.4 / 20.0

The steering stage meets the surge bound with the most room, but its fixed
current must exceed M5's share at the threshold, so within the 500 uA budget
M5 stays small and the transimpedance falls to 7 to 11 ohm. Its resting output
also sits at 78 mV to 82 mV (``vout_v`` of ``tia_op`` in the same study), near
the saturation voltage of M5, so a larger RL would be needed, which costs the
bandwidth. Its surge of 157 uA to
235 uA is the input stage's own share of the edge (M6, the bias node and the
fall of ``in`` at the quench), the floor for any output stage. The clamp keeps
the transimpedance of the follower within 4 % and cuts the surge to 342 uA to
444 uA. The clamp is chosen.

The clamp is set from the comparator's threshold. The comparator fires where
``out`` is at its level for a 1.65 mA input, so ``out`` must still rise there
and the clamp must stand clear above it. The sizing requires the output at
13 mA to be at least 5 % above the output at 1.65 mA at every corner and
crossing (the clamp levels of 56 mV to 66 mV against threshold levels of 44 mV
to 60 mV, in the table of the sizing below). A clamp set higher buys threshold
swing only with surge, and a larger RL or mirror gain buys it only with
bandwidth or current, so the surge bound, ``tia_bw`` at the hot corners and
``tia_current`` at ff_hot_low together set the transimpedance.

Supply surge
~~~~~~~~~~~~

The bound on the TIA's peak supply current above rest on the avalanche edge is
450 uA. The LDO must hold its output within 30 mV for a 450 uA step with 1 ns
edges (``ldo_droop``), and ``edge_vtia_droop`` holds the TIA's own edge to the
same 30 mV, so the edge may load the LDO with no larger step than the one it is
already held to. The TIA's edge rises in 1.25 ns (10-90 %), slower than the
step of ``ldo_droop``. The bound is ``SURGE_BOUND_UA`` of the sizing, written
into the sizes file, and the sizing fails when the surge exceeds it at any
corner or crossing. The LDO's pass array and sink path are sized from the
TIA's peak, which is its resting current plus at most 450 uA.

The sizing's edge is the paper's (Section III-C): a current into ``in`` rising
linearly to 13 mA in 1.5625 ns (1.25 ns 10-90 %), held 10 ns, then the quench
in 1 ns or 0.1 ns, the two fall times of the front end's rows, with 0.5 pF at
``in``, 50 fF at ``out``, 20 uA out of ``ibias`` and the layout estimate. The
surge is the greatest supply current during the edge and the quench less the
current before the edge. The bound holds for the edge and for the 1 ns quench.
The 0.1 ns quench adds a spike of 145 ps to 200 ps at half height, the fall of
``in`` through its capacitance to ``vdd`` (M6's drain and its gate overlap) and
through the bias node, which reaches 704 uA to 779 uA above rest. Its charge
above the current just before the quench is 66 fC to 110 fC, no more than the
65 fC to 140 fC of the slower bump of the 1 ns quench, so the LDO's output
capacitor carries it before the LDO's loop can answer, and it is printed, not
bounded (a script integrating the supply current of the sizing's edge at tt,
ss_hot, ff_cold and ss_cold, at commit 9b7120f). ``frontend_edge`` measures the
droop that both quenches cause.

The row that the project's own front-end configuration gains for the edge bench
``tia_edge`` is therefore on ``surge_ua`` with a maximum of 450 uA at the 1 ns
quench.

Transimpedance
~~~~~~~~~~~~~~

``zt_ohm`` of ``tia_ac`` is the transimpedance at rest, from ``signoff run
signoff/frontend.toml -j 2`` at commit 9b7120f. The paper's output moves about
280 ohm per mA of threshold current (Table IV, 1.7 V at 0.035 mA to 1.0 V at
2.54 mA).

.. list-table::
   :header-rows: 1

   * - corner
     - ``zt_ohm`` (ohm)
     - paper (ohm)
   * - tt
     - 43.1
     - 280
   * - ss_hot
     - 39.9
     - 280
   * - ff_cold
     - 45.6
     - 280
   * - ss_cold
     - 37.4
     - 280

The first sizing gave 36 ohm to 45 ohm with the output pole near 5 GHz and no
layout estimate. The present stage holds the same range with the layout
estimate in place and the surge bounded, because the bandwidth at ss_hot and
the current at ff_hot_low have no room left and the surge bound sets the clamp.

Layout estimate
---------------

``python3 -m blocks.tia.placement`` makes the first placement from the sizes
file and writes ``blocks/tia/estimate.json`` (every block with its place, the
routes and the capacitance of each node term by term) and
``blocks/tia/estimate.sp``, the capacitors that every TIA bench includes with
``.include $ROOT/blocks/tia/estimate.sp``. Both files say that they are
generated, and a test runs the placement again and requires the same files.
The estimate stays out of the cell's netlist, which LVS will compare with the
layout.

The transistors are drawn as the library's rows draw them: each is probed with
the kit's generator in Magic as units of the largest even finger count up to
eight that divides its fingers, with source and drain tracks below and the
gate track above each row. The rppd arrays are built by the library's
generator and measured from their GDS, and the cap_cmim arrays are planned by
theirs. The blocks stand in four rows (the pMOS of the ``vdd`` well, M2, M3 and
the mirror, the nMOS, the resistors), and C1, C2, C3 and CF stand over the
devices. A node's capacitance is the sum of:

- the route between the centres of its blocks, 1.5 times their half
  perimeter, as a 0.4 um Metal3 track;
- the tracks of its devices inside their blocks;
- for a capacitor, the TopMetal1 wiring of the top plate on the top node and
  the Metal5 sheet under the array on the bottom node;
- the well of M2 on ``in`` and of M3 on ``s3``, each the devices' outline plus
  1.5 um for the n-tap ring.

Wires count over substrate with the area and edge capacitances of the kit's
Magic extraction rules. The wells take the kit's ddnwpsub junction at 0.5 V of
reverse bias, below every resting voltage of ``in`` and ``s3`` at every corner
and crossing of the sizing. The rppd models carry their own body capacitance
and the transistor models their junctions, so neither is counted again.

.. list-table::
   :header-rows: 1

   * - node
     - estimate (fF)
     - largest terms
   * - ``in``
     - 75.8
     - M2's well 49.3, C1's top-plate wiring 15.1
   * - ``g``
     - 22.0
     - C1's Metal5 sheet 12.2
   * - ``p``
     - 44.6
     - C2's top-plate wiring 31.8
   * - ``s3``
     - 25.7
     - M3's well 20.5
   * - ``o5``
     - 4.0
     - route 3.5
   * - ``o1``
     - 6.5
     - route 5.0
   * - ``out``
     - 16.3
     - C3's top-plate wiring 10.3
   * - ``s78``
     - 6.3
     - route 4.2
   * - ``bc``
     - 29.0
     - CF's top-plate wiring 20.8
   * - ``ibias``
     - 14.5
     - route 8.3

The values are from the files of commit aec8cba. The placement spans about
105 um by 81 um, over the stretch rows' 60 um by 70 um. In the loop probe's
testbench ``g`` is a port of the probed copy, so its share sits on the
top-level net there. After the first extraction the extracted values take the
place of the estimate, and the include must then be emptied so that nothing
counts twice.

Sizing
------

The sizing realizes every resistor and capacitor from the kit's models at tt,
runs an operating point of the whole TIA with the layout estimate at each
corner of the specification and at each crossing of the project's own
front-end configuration (signoff/frontend_own.limits.toml), and reads gm, gds
and the capacitances of every device. A small-signal model then gives the loop
gain broken at the gate of M1, the input impedance with and without the 0.5 pF
and the transimpedance to ``out``. The model is equation (5) of the paper,
extended with the ``in`` and ``g`` node poles, the C1 zero, the output
conductance of M1 and M6, the positive loop through M3 with its degeneration,
the output stage and the estimate on every node. C1 starts at 175 fF and is
stepped by 10 % until the model meets its targets at the four corners. C1
holds up the phase margin and costs bandwidth, so it is the knob. At commit
aec8cba the first value meets every target.

The sizing then runs its own benches on the sized netlist at the four corners
and the eight crossings: ``tia_op``, ``tia_ac`` and ``tia_zin`` from
``benches/``, the loop probe of ``tia_loop`` and the edge above. It fails
unless every figure clears its row with a margin (bandwidth at least 1.02 GHz,
margin at least 61 degrees, both input impedances at most 285 ohm, input
resistance at 1 kHz at least 7 ohm, current at most 490 uA), the surge stays
within its bound, the clamp stands above the threshold, M6 keeps at least
50 mV above its saturation voltage and R2 drops at least 0.15 V. It also
requires that at a 13 mA input M1 sinks at least 97 % of it with ``g`` and
``in`` below vtia (the rest reaches ground through M2 and R1), which at ss_hot
reads 12.97 mA with ``g`` at 0.969 V and ``in`` at 0.982 V against 1.14 V.

The figures below are from ``make sizing`` at commit aec8cba, stored in the
sizes file. The crossing corners are read from the own configuration's limits
file, and until that file is merged the tests pass a copy of its corner list.

.. list-table::
   :header-rows: 1

   * - corner
     - current (uA)
     - bandwidth (GHz)
     - ``zt_ohm``
     - margin (deg)
     - ``zin_max_ohm``
     - ``zin_tia_max_ohm``
     - ``rin_1khz_ohm``
     - surge, 1 ns quench (uA)
     - surge, 0.1 ns quench (uA)
     - out at 1.65 mA / 13 mA (mV)
   * - tt
     - 450
     - 1.142
     - 43.1
     - 63.7
     - 171
     - 163
     - 28.1
     - 422
     - 704
     - 53.2 / 61.1
   * - ss_hot
     - 434
     - 1.027
     - 39.9
     - 64.3
     - 186
     - 188
     - 28.9
     - 411
     - 715
     - 51.4 / 64.4
   * - ff_cold
     - 466
     - 1.290
     - 45.6
     - 62.9
     - 148
     - 133
     - 26.2
     - 444
     - 741
     - 52.4 / 57.0
   * - ss_cold
     - 380
     - 1.090
     - 37.4
     - 62.8
     - 156
     - 143
     - 19.7
     - 342
     - 779
     - 53.2 / 66.5
   * - ff_hot_low
     - 490
     - 1.031
     - 48.6
     - 70.3
     - 176
     - 186
     - 50.3
     - 425
     - 648
     - 52.4 / 57.3
   * - ss_cold_high
     - 405
     - 1.182
     - 39.6
     - 62.0
     - 147
     - 132
     - 21.4
     - 366
     - 782
     - 53.5 / 63.9
   * - sf_hot_low
     - 462
     - 1.051
     - 44.5
     - 66.7
     - 181
     - 185
     - 38.3
     - 442
     - 683
     - 52.6 / 60.7
   * - sf_cold_high
     - 440
     - 1.229
     - 46.3
     - 62.0
     - 150
     - 135
     - 23.8
     - 433
     - 769
     - 57.0 / 64.1
   * - fs_hot_low
     - 458
     - 1.049
     - 40.8
     - 66.3
     - 184
     - 189
     - 34.4
     - 404
     - 661
     - 48.9 / 58.0
   * - fs_cold_high
     - 436
     - 1.249
     - 42.7
     - 61.6
     - 151
     - 135
     - 22.3
     - 378
     - 757
     - 54.2 / 61.7
   * - ff_cold_wcs
     - 471
     - 1.226
     - 53.5
     - 62.1
     - 157
     - 144
     - 23.9
     - 440
     - 732
     - 60.4 / 65.2
   * - ss_hot_bcs
     - 429
     - 1.055
     - 33.5
     - 65.7
     - 180
     - 179
     - 31.9
     - 411
     - 720
     - 43.8 / 55.7

The least bandwidth is 1.027 GHz at ss_hot, the least margin 61.6 degrees at
fs_cold_high, the largest current 490 uA at ff_hot_low and the largest surge
444 uA at ff_cold. M6 keeps 70 mV above its saturation voltage at ss_cold and
R2 drops 186 mV there, the tightest corner for both.

Model error
~~~~~~~~~~~

The model's margin reads below ``tia_loop``, because it leaves out the dynamics
of the positive loop around its C2 pole and of the bias node, and its bandwidth
reads above ``tia_ac``. The errors below are the bench margin less the model
margin and the model bandwidth over the bench bandwidth less one, from ``make
sizing`` at commit aec8cba (the benches with the estimate, as above).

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
     - 55.13
     - 63.67
     - 8.54
     - 1.259
     - 1.142
     - 10.3 %
   * - ss_hot
     - 56.13
     - 64.30
     - 8.17
     - 1.175
     - 1.027
     - 14.4 %
   * - ff_cold
     - 54.02
     - 62.86
     - 8.85
     - 1.413
     - 1.290
     - 9.5 %
   * - ss_cold
     - 55.55
     - 62.76
     - 7.21
     - 1.230
     - 1.090
     - 12.9 %

The tests hold every corner inside a band of 7.0 to 9.5 degrees and 8 % to
16 %, and the model's targets take the worst edge of each band: a margin of
53 degrees and a bandwidth of 1.16 GHz. With the first sizing and no estimate
the bands were 8.5 to 10.5 degrees and 1.5 % to 9 %. The bandwidth error grew
because the model takes the sources of M7 and M8 as ground, while the clamp
M10 sits there in triode, and leaves out the bias node. The tests also hold the
predicted crossover within 20 % of ``tia_loop``, the predicted
``zin_max_ohm``, ``zin_tia_max_ohm`` and ``rin_1khz_ohm`` within 20 % of
``tia_zin`` at every corner, and the predicted input resistance at 1 kHz
within 20 % of the one from two operating points at tt. The predicted
transimpedance is within 5 % of ``tia_ac`` at tt only and reads 7 % to 11 %
off at the other corners, because the model takes every resistor and capacitor
at its tt value at 27 C, while the transimpedance follows RL. Those three cases
stand in the tests as expected failures.

Without C1 the model gives, at tt, ss_hot, ff_cold and ss_cold, a margin of
49.2, 49.3, 49.4 and 53.4 degrees and a bandwidth of 1.62, 1.51, 1.78 and
1.45 GHz (``make sizing`` at commit aec8cba). The least margin plus the worst
model error stays below 60 degrees, which a test requires, so
``c1_deleted_pm`` stays caught.

Schematic figures
-----------------

The figures below are from ``signoff run signoff/frontend.toml -j 2`` at commit
9b7120f, which runs every TIA row on the schematic with the layout estimate in
every bench (58 s). Mismatch rows are 16 samples at tt. Every TIA bench places
0.5 pF at ``in`` (``tia_zin`` also without it) and 50 fF at ``out``.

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
     - 1.142
     - 1.027
     - 1.290
     - 1.090
     - 1.108 to 1.186
   * - ``pm_deg``
     - at least 60
     - 63.7
     - 64.3
     - 62.9
     - 62.8
     - 63.3 to 63.9
   * - ``zin_max_ohm``
     - at most 300
     - 171
     - 186
     - 148
     - 156
     - 168 to 174
   * - ``zin_tia_max_ohm``
     - at most 300
     - 163
     - 188
     - 133
     - 143
     -
   * - ``rin_1khz_ohm``
     - at least 5
     - 28.1
     - 28.9
     - 26.2
     - 19.7
     - 26.9 to 28.7
   * - ``itia_ua``
     - at most 500
     - 450
     - 434
     - 466
     - 380
     -
   * - ``jitter_ps`` (stretch)
     - at most 1
     - 0.61
     - 0.79
     - 0.51
     - 0.60
     -

The bandwidth at ss_hot is 2.7 % above its limit with the layout estimate in
place. Under mismatch the bandwidth at tt spreads 3.0 % below its value without
mismatch, and the specification runs its mismatch twin at tt only, so at ss_hot
the bandwidth has no margin left for mismatch on top of the estimate.

Without C1 (the fault patch ``c1_deleted``, run by the same sign-off run on a
patched copy whose only difference is C1), the margin falls to 55.7 to 58.5
degrees, the bandwidth rises to 1.28 GHz to 1.60 GHz and ``zin_max_ohm`` falls
to 102 ohm to 149 ohm. Only ``tia_loop_pm`` catches the fault, so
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
``in``, when a line cannot be read, when the layout estimate is missing and
when the loop gain never crosses unity. No device of the output stage has a
channel terminal on ``in``, so M5 is never moved. On an extracted netlist with
resistance the terminals sit on pieces of ``g`` and ``in`` with other names, so
the probe will need a rule for those pieces once the layout exists.

Output load
-----------

``out`` drives the pMOS input pair of the comparator. Every TIA bench places
50 fF from ``out`` to ground. The 50 fF is a ceiling that the comparator input
and its wiring must meet, and the comparator's own rows will hold it to that.

The output stage drives its current into the load resistor RL, and R3 and C3
filter that node. With the load attached the filter pole is

.. math::

   f_{out} = \frac{1}{2 \pi (R_L + R_3)(C_3 + 50\,\mathrm{fF})}

This pole and the pole of the mirror node ``o5`` must lie well above 1 GHz, and
the sizing model includes both in its bandwidth. With RL at 401 ohm, R3 at
199 ohm and C3 at 30 fF the filter pole lies near 3 GHz. The mirror node is the
slower of the two at ss_cold, where M5 carries least, which is why M5, M7 and
M8 are not made smaller.

The load is the worst case for the bandwidth and the best case for the jitter
figure, because it lowers the output noise more than the slope. The jitter
bench therefore prints its figure with the load and also without it.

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

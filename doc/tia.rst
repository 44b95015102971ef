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

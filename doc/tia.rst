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
primitives. The resistor arrays carry a dummy unit at each end, except R3,
which is ratioed to nothing. The sizing, the netlist, the symbol, the floor plan with its
layout estimate, the layout and its extraction are built, and the sign-off runs
every bench on the extracted netlist (Layout, Extracted figures).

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
d6bbc18, the second attempt of the resizing after extraction (Resizing after
extraction) with C2 and R3 set for the LDO's supply (Supply from the LDO). Every
transistor is drawn as rows of units, one kit device of two to six fingers
each, and the transistors of a matched group share one unit: M1 and M5 units
of 2 fingers of 2 um, the MB, M6 and M10 mirror units of 2 fingers of
4 um, M7 and M8 units of 2 fingers of 0.5 um. M9 is an eighth of a mirror unit
and has a row of its own. Every array lies within the ranges of the library's
generators. The sizing checks the arrays, and the floor plan refuses a
transistor whose fingers do not divide into its group's unit.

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
     - 144 um / 0.32 um, 36 fingers (18 times MB)
   * - M9
     - sg13_lv_pmos
     - 1 um / 0.32 um, 2 fingers
   * - M1
     - sg13_lv_nmos
     - 72 um / 0.13 um, 36 fingers (9 times M5)
   * - M2
     - sg13_lv_pmos
     - 120 um / 0.13 um, 12 fingers, own well
   * - M3
     - sg13_lv_pmos
     - 40 um / 0.13 um, 8 fingers, own well
   * - M4
     - sg13_lv_nmos
     - 300 um / 0.13 um, 60 fingers
   * - M5
     - sg13_lv_nmos
     - 8 um / 0.13 um, 4 fingers
   * - M7
     - sg13_lv_pmos
     - 1 um / 0.13 um, 2 fingers
   * - M8
     - sg13_lv_pmos
     - 1 um / 0.13 um, 2 fingers (equal to M7)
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
     - 429 ohm (2 x 1 unit of 2 um x 1.39 um)
   * - R3
     - rppd
     - 99.9 ohm (2 x 1 unit of 4 um x 0.5 um, no dummy units)
   * - RF
     - rppd
     - 40.0 kohm (2 x 4 units of 0.5 um x 9.57 um)
   * - C1
     - cap_cmim
     - 61 fF (2 x 2 units of 3.14 um x 3.14 um)
   * - C2
     - cap_cmim
     - 750 fF (2 x 2 units of 11.13 um x 11.13 um)
   * - C3
     - cap_cmim
     - 29.9 fF (2 x 2 units of 2.18 um x 2.18 um)
   * - CF
     - cap_cmim
     - 500 fF (2 x 2 units of 9.08 um x 9.08 um)

Every resistance and capacitance in the table is the kit model's value at tt
and 27 C, as the sizing realizes it. The current budget is set by M6
(360 uA), the output stage and the small positive-loop branch. It closes at
the crossing ff_hot_high_wcs (fast transistors and slow passives at 85 C and
1.26 V), where the sizing reads 472 uA, 28 uA inside the specification's
500 uA. M9 carries about 3 uA, and the input resistance at 1 kHz depends on
it. Its current follows
the bias reference, so the bias generator of the next release must hold it.

The unit sizes replaced those of commit 8b98afa so that matched transistors
share one unit. M1 went from 18 fingers of 4 um to 36 fingers of 2 um, so
that M5 (5 um before, 4 um now) is one unit of it at the same ratio of 18. M7
and M8 went from 1.5 um and 2.8 um to 1 um and 2 um, a mirror gain of exactly
2 from units of 0.5 um. M2 went from 24 fingers of 5 um to 12 of 10 um, and C2
from 4 to 2 units a half, which fit the floor plan. With these sizes and the
floor plan's estimate (85.8 fF on ``in`` against the 58.7 fF of the first
placement), ``python3 -m blocks.tia.sizing`` at commit eeb2ffd set C1 to
145 fF. Its benches hold every row of the specification at every corner and
crossing, but ``tia_loop`` falls short of the sizing's own margin of 1 degree
above the limit at fs_cold_high (60.7 deg) and ff_cold_wcs (60.5 deg). The
sizing writes the sizes file with these two entries under
``short_of_margins`` and fails, and the shortfall is listed in the pending
list. The resizing after extraction then made M5 two units and M8 equal to M7
and took C1 to 61 fF (Resizing after extraction).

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
commit 7e62793 (the sizes of commit 8b98afa) gave, with ``tia_op`` for the current, an ac sweep of ``out``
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
     - 425 / 409 / 440 / 357
     - 46.2 / 42.8 / 49.1 / 39.9
     - 1.169 / 1.051 / 1.320 / 1.086
     - 408 / 395 / 430 / 336
     - 57.2 / 55.3 / 56.7 / 57.0
   * - follower
     - tt / ss_hot / ff_cold / ss_cold
     - 426 / 410 / 441 / 357
     - 47.6 / 44.0 / 50.4 / 40.5
     - 1.195 / 1.073 / 1.352 / 1.112
     - 717 / 544 / 1023 / 550
     - 66.2 / 63.5 / 68.5 / 63.1
   * - steering
     - tt / ss_hot / ff_cold / ss_cold
     - 441 / 430 / 452 / 392
     - 9.2 / 8.4 / 10.7 / 6.2
     - 1.990 / 1.932 / 2.046 / 2.546
     - 190 / 215 / 173 / 146
     - 20.4 / 19.3 / 22.2 / 19.8

The steering stage meets the surge bound with the most room, but its fixed
current must exceed M5's share at the threshold, so within the 500 uA budget
M5 stays small and the transimpedance falls to 6 to 11 ohm. Its resting output
also sat at 78 mV to 82 mV in the study of commit 9b7120f (``vout_v`` of
``tia_op``), near the saturation voltage of M5, so a larger RL would be needed,
which costs the bandwidth. Its surge of 146 uA to 215 uA is the input stage's
own share of the edge (M6, the bias node and the fall of ``in`` at the quench),
the floor for any output stage. The clamp keeps the transimpedance of the
follower within 3 % and cuts the surge to 336 uA to 430 uA. The clamp is
chosen.

The clamp is set from the comparator's threshold. The comparator fires where
``out`` is at its level for a 1.65 mA input, so ``out`` must still rise there
and the clamp must stand clear above it. The sizing requires the output at
13 mA to be at least 5 % above the output at 1.65 mA at every corner and
crossing (the clamp levels of 60 mV to 72 mV against threshold levels of 47 mV
to 66 mV, in the table of the sizing below). A clamp set higher buys threshold
swing only with surge, and a larger RL or mirror gain buys it only with
bandwidth or current, so the surge bound, ``tia_bw`` at the hot crossings and
``tia_current`` at ff_hot_high_wcs together set the transimpedance (Sizing,
Resizing for the crossings).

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
current before the edge. On the schematic with the layout estimate the bound
holds for the edge and for the 1 ns quench, and so it does on the netlist
extracted with capacitance alone at the four corners (at the crossing
ff_hot_high_wcs that netlist reaches 456 uA, Extracted figures). With the
wiring resistance of the layout, the surge at the
1 ns quench exceeds it at tt, ss_hot and ff_cold: 479 uA, 512 uA, 497 uA and
422 uA at tt, ss_hot, ff_cold and ss_cold (``signoff sim signoff/frontend.toml
tia_edge --samples 0 --at tfall=1n`` at commit d2bbe20). The resistance of the
wiring of ``in`` lifts that node at 13 mA, so it falls further at the quench
and draws more current through its capacitance to the supply.
The 0.1 ns quench adds a spike, the fall of ``in`` through its capacitance to
``vdd`` (M6's drain and its gate overlap) and through the bias node, which
reaches 648 uA to 767 uA above rest at the corners and crossings of the sizing
(``make sizing`` at commit 8b98afa). For the sizes of commit 9b7120f it lasted
145 ps to 200 ps at half height, and its charge above the current just before
the quench was 66 fC to 110 fC, no more than the 65 fC to 140 fC of the slower
bump of the 1 ns quench (a script integrating the supply current of the
sizing's edge at tt, ss_hot, ff_cold and ss_cold at that commit, which was not
run again). The LDO's output capacitor carries the spike before the LDO's loop
can answer, so it is printed, not bounded. ``frontend_edge`` measures the
droop that both quenches cause.

The row that the project's own front-end configuration gains for the edge bench
``tia_edge`` is therefore on ``surge_ua`` with a maximum of 450 uA at the 1 ns
quench.

Transimpedance
~~~~~~~~~~~~~~

``zt_ohm`` of ``tia_ac`` is the transimpedance at rest, from ``signoff run
signoff/frontend.toml -j 6`` at commit 8b98afa. The paper's output moves about
280 ohm per mA of threshold current (Table IV, 1.7 V at 0.035 mA to 1.0 V at
2.54 mA).

.. list-table::
   :header-rows: 1

   * - corner
     - ``zt_ohm`` (ohm)
     - paper (ohm)
   * - tt
     - 46.2
     - 280
   * - ss_hot
     - 42.8
     - 280
   * - ff_cold
     - 49.1
     - 280
   * - ss_cold
     - 39.9
     - 280

The first sizing gave 36 ohm to 45 ohm with the output pole near 5 GHz and no
layout estimate. The present sizing raises it by 7 % through RL (401 ohm to
429 ohm) with the layout estimate in place and the surge bounded, and the
crossings read 35.7 ohm (ss_hot_bcs) to 62.9 ohm (ff_hot_high_wcs). The
bandwidth at ff_hot_low_wcs binds it (Sizing, Resizing for the crossings).

Floor plan and layout estimate
------------------------------

``python3 -m blocks.tia.placement`` makes the floor plan that the layout
draws, from the sizes file, and writes ``blocks/tia/estimate.json`` (the place
of every part, the trunks of the routing channel and the capacitance of each
node term by term) and ``blocks/tia/estimate.sp``, the capacitors that the
sizing adds to its own benches. Both files say that they are generated, and a
test runs the placement again and requires the same files. The estimate stays
out of the cell's netlist, which LVS compares with the layout, and out of the
benches of the sign-off, which run on the extracted netlist.

The parts stand in two columns either side of a vertical routing channel,
whose Metal4 trunks carry every net that leaves its row. Each transistor group
is a ``mosrow`` cell with its own ring, each resistor an rppd array and each
capacitor a cap_cmim array over the devices of its column. The output stage
keeps its nets off the channel: M5, M7 and M8, RL and R3 share one row, so
``o5`` and ``o1`` join their parts on Metal3 beside the row. Every trunk and
lane of the fast nets ``in``, ``g``, ``o5``, ``o1`` and ``out`` keeps 1.2 um
from its neighbours, the others 0.3 um.

.. list-table::
   :header-rows: 1

   * - column
     - rows from the top
   * - left
     - M10 (clamp, under CF); MB and M6 (mirror); M5 (under C3), M7 and M8,
       R3 and RL; M1 beside R1, under C1
   * - channel
     - trunks of ``vdd``, ``s78``, ``bc``, ``ibias``, ``in``, ``g``, ``p``,
       ``vss`` and ``s3``; ``in`` is 1.2 um wide and ``vdd`` and ``vss`` 1 um
   * - right
     - M9 beside RF; M4 (under C2); M2 in its own well; M3 in its own well
       beside R2

A node's capacitance in the estimate is the area and edge capacitance over
substrate of every wire the floor plan draws on it, row tracks included, with
the kit's Magic extraction rules, the sidewall coupling of neighbouring wires
on the same layer, the Metal5 sheet of a capacitor's bottom plate, and the
wells of M2 on ``in`` and of M3 on ``s3`` with the kit's ddnwpsub junction at
0.45 V of reverse bias. The sizing fails unless every resting voltage of
``in`` and ``s3`` lies above that bias at every corner and crossing. The rppd
models carry their own body capacitance and the transistor models their
junctions, so neither is counted again. The estimate leaves out the metal
inside the device units and the crossings between layers, so it stays below
the extraction, which the sizing takes once there is one (Resizing after
extraction). The table gives the estimate of commit d6bbc18 beside the
extraction of the sign-off run of that commit (``python3 -m
blocks.tia.extracted``, which sums every capacitor from a piece of a node to
another net). The extraction leaves the wells to the device models.

.. list-table::
   :header-rows: 1

   * - node
     - estimate (fF)
     - largest terms of the estimate (fF)
     - extracted (fF)
   * - ``in``
     - 122.0
     - M2's well 54.6, Metal3 sidewall 32.6, Metal3 13.1
     - 180.9
   * - ``g``
     - 45.1
     - Metal3 sidewall 20.0, Metal3 11.6
     - 105.6
   * - ``p``
     - 76.5
     - Metal3 sidewall 28.2, TopMetal1 13.0, Metal3 12.0
     - 227.7
   * - ``s3``
     - 52.6
     - M3's well 39.6, Metal3 sidewall 6.4
     - 29.9
   * - ``o5``
     - 8.8
     - Metal3 sidewall 5.4, Metal3 2.6
     - 13.5
   * - ``o1``
     - 10.9
     - Metal3 sidewall 4.3, Metal3 3.3
     - 12.1
   * - ``out``
     - 17.1
     - TopMetal1 5.4, Metal3 3.3
     - 19.6
   * - ``s78``
     - 41.3
     - Metal3 sidewall 16.8, Metal4 sidewall 13.1
     - 69.7
   * - ``bc``
     - 48.3
     - Metal3 sidewall 15.6, TopMetal1 11.2
     - 69.8
   * - ``ibias``
     - 47.1
     - Metal3 sidewall 24.3, Metal3 10.6
     - 65.5

In the loop probe's testbench ``g`` is a port of the probed copy, so its share
of the estimate sits on the top-level net there.

Layout
------

``python3 -m blocks.tia.layout`` (``make``) draws the floor plan in Magic
into ``build/gds/tia.gds``: every row cell, array and capacitor is a subcell,
the router of the floor plan joins their ports through the channel, and a
double guard ring surrounds the block, a p+ ring tied to ``vss`` inside an n+
ring in its own n-well band tied to ``vdd``, because the pixel's counter logic
sits next to it. The ports ``in``, ``out``, ``vdd``, ``vss`` and ``ibias`` are
labelled on metal in the top cell, and ``g`` and ``p`` are labelled too, for
benches and faults.

The layout measures 115.6 um by 101.5 um (11,732 um2), 1.93 times the
60 um width and 1.45 times the 70 um height of the stretch rows, in the
sign-off run of commit d6bbc18 (``signoff run signoff/frontend.toml -j 8``).
The first layout (sign-off run of commit a1684e1) measured 105.4 um by
105.0 um; the room around the fast nets and the output stage's row cost the
difference. The capacitors cover the devices, so the area is set by the
transistor rows and the channel: M4 (60 fingers), the mirror (36 fingers of M6
and 2 of MB with dummies) and the clamp M10 (30 fingers) are the largest rows.

In both runs the kit's DRC deck, LVS with pins and device sizes, and the
extraction with resistance (``parasitics = "rc"``) pass. The guard-ring check
(``make rings``) finds the 270 MOS devices and the 11 rings that
``python3 -m blocks.tia.layout --devices`` states (9 row rings and the double
ring), and the antenna check (``make antenna``) finds no violation. Two faults
guard the layout: ``c1_deleted_layout`` leaves C1 out of the layout alone and
LVS fails on it, and ``ring_removed_tia`` draws the TIA without its double
ring and the guard-ring check fails with 9 rings of 11 stated.

Extracted figures
-----------------

The sign-off extracts the layout with wiring resistance and runs every TIA
bench on the extracted netlist. The table gives each figure at the four
corners on the extracted netlist of the sign-off run of commit d6bbc18
(``signoff run signoff/frontend.toml -j 8``), and in parentheses on the
schematic without wiring, in the run of the same commit with ``-D tia_layout=
--only spec -j 8``. Both were read from the run folders by ``python3 -m
blocks.tia.figures``. ``tia_loop_pm_ldo`` and ``tia_bw_ldo`` are the project's
own rows of the margin and the bandwidth with the TIA on the LDO (Supply from
the LDO). ``tia_bw_ldo`` runs at ff_cold only, and the LDO holds 1.207 V there.

.. list-table::
   :header-rows: 1

   * - row
     - unit
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - ``tia_current``
     - uA
     - 426 (424)
     - 410 (409)
     - 441 (439)
     - 355 (356)
   * - ``tia_bw``
     - GHz
     - 0.922 (1.588)
     - 0.827 (1.454)
     - 1.037 (1.760)
     - 0.770 (1.551)
   * - ``tia_bw_ldo``
     - GHz
     - not run
     - not run
     - 1.016 (1.737)
     - not run
   * - ``transimpedance``
     - ohm
     - 49.5 (34.3)
     - 45.5 (31.8)
     - 53.6 (36.6)
     - 43.2 (29.9)
   * - ``tia_zin``
     - ohm
     - 194 (148)
     - 208 (170)
     - 173 (123)
     - 180 (129)
   * - ``tia_zin_alone``
     - ohm
     - 188 (129)
     - 213 (149)
     - 157 (108)
     - 167 (113)
   * - ``tia_rin_lf``
     - ohm
     - 36.3 (33.4)
     - 37.1 (34.3)
     - 34.1 (31.2)
     - 27.8 (24.8)
   * - ``tia_loop_pm``
     - deg
     - 62.5 (62.8)
     - 62.8 (62.3)
     - 62.0 (63.4)
     - 63.0 (63.9)
   * - ``loop crossover``
     - GHz
     - 0.842 (1.112)
     - 0.782 (1.039)
     - 0.929 (1.213)
     - 0.875 (1.156)
   * - ``tia_loop_pm_ldo``
     - deg
     - 62.3 (62.7)
     - 62.1 (61.7)
     - 62.2 (63.7)
     - 60.8 (61.8)
   * - ``loop crossover on the LDO``
     - GHz
     - 0.845 (1.116)
     - 0.794 (1.056)
     - 0.921 (1.200)
     - 0.918 (1.213)
   * - ``tia_jitter``
     - ps
     - 1.13 (1.17)
     - 1.80 (2.65)
     - 0.59 (0.63)
     - 1.38 (1.90)
   * - ``slope at threshold``
     - V/ns
     - 0.182 (0.186)
     - 0.122 (0.088)
     - 0.314 (0.307)
     - 0.127 (0.098)

In the 16 mismatch samples at tt the extracted bandwidth is 0.874 GHz to
0.945 GHz (1.553 GHz to 1.629 GHz on the schematic), the phase margin 62.24 deg
to 63.37 deg, ``tia_zin`` 190 ohm to 203 ohm and ``tia_rin_lf`` 35.2 ohm to
39.2 ohm. ``tia_current``, ``tia_loop_pm``, ``tia_loop_pm_ldo``, ``tia_zin``,
``tia_zin_alone`` and ``tia_rin_lf`` and their mismatch twins hold after
extraction. ``tia_bw`` and ``tia_bw_ldo`` hold at ff_cold, and ``tia_bw``
misses at tt, ss_hot and ss_cold and in every sample, at 50 % to 58 % of its
schematic value (Resizing after extraction). ``tia_jitter``, a stretch row,
misses its 1 ps at tt, ss_hot and ss_cold (1.13 ps to 1.80 ps), because the
slope at the threshold falls with the bandwidth and with C1.

The project's own configuration, ``signoff/frontend_own.toml``, runs the
twelve crossings and the edge bench on the netlist extracted with capacitance
alone, because of the time: the edge bench runs 117 ns at 10 ps steps at 32
corners and fall times, and with the resistance network, at the pace of the
jitter bench on it (about 200 s for 4 ns at 1 ps steps and its noise run at
tt, by ``ngspice -b`` on the deck of a sign-off run), that would be about
8 minutes a run. The loop probe gives 1.1 deg to 2.1 deg more margin and an
8 % higher crossover on the netlist with capacitance alone than with
resistance at the four corners (Loop probe), so the crossings' margins there
read slightly high. In its run of commit d6bbc18 (``signoff run
signoff/frontend_own.toml -j 6``) the bandwidth at the crossings is
0.849 GHz (ss_cold_high_bcs) to 1.133 GHz (ff_cold_wcs) and misses at 9 of
12, while the phase margin (61.9 deg at ff_cold_wcs to 69.4 deg),
``tia_zin`` (at most 192 ohm), ``tia_zin_alone`` (at most 198 ohm),
``tia_rin_lf`` (at least 26.7 ohm) and the current (at most 480 uA, at
ff_hot_high_wcs) hold. On the edge the surge is 315 uA to 456 uA with the
1 ns quench, over the 450 uA bound at ff_hot_high_wcs, and 818 uA to 969 uA
with the 0.1 ns quench. ``in`` stays at least 86 mV below ``vtia`` (ss_cold)
and the recovery takes 7.8 ns to 15.6 ns. With the wiring resistance of the
layout the surge at the 1 ns quench exceeds 450 uA at tt, ss_hot and ff_cold,
and ``in`` rises to within 32 mV of ``vtia`` at ss_hot and 11 mV at ss_cold
(Supply surge).

Resizing after extraction
-------------------------

The first layout (sign-off run of commit a1684e1) gave 0.59 GHz to 0.82 GHz,
about half the schematic bandwidth. Lumped runs of the schematic with the
extracted capacitance of each node (to ground, and between nodes as
capacitors between them) reproduce most of the loss and show where it comes
from. At tt, the 12.6 fF of wiring on ``o5`` alone took the bandwidth from
1.387 GHz to 0.973 GHz. ``o5`` is the output mirror's node: M7 carries M5's
copy of M1's resting current, 9 uA at tt and 4.4 uA at ss_cold, with a
transconductance of 95 uS and 68 uS, against about 6.5 fF of device
capacitance, so its pole sits near 2.3 GHz without wiring and near 0.8 GHz
with it. ``g`` comes next. Its 68 fF of coupling to ``in``, most of it inside
M2's row, stands beside C1, so the sizing now counts it there.

Since then the sizing takes the extracted capacitance
(``python3 -m blocks.tia.extracted NETLIST --write`` writes
``blocks/tia/extracted.json`` and ``extracted.sp``, generated files). Its
model adds the coupling of ``in`` to ``g`` to C1 and counts every other
coupling as ground on both nodes, and its benches carry every capacitor as
extracted. It writes the sizes file even when the model's targets or the
benches' margins are missed, with ``short_of_targets`` and
``short_of_margins``, and then fails. Three attempts were made.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - bandwidth at tt, ss_hot, ff_cold, ss_cold (GHz)
     - run
   * - 1
     - M5 of two units and M8 equal to M7, which keeps the gain of the
       output stage and doubles the current through M7 (10 uA more supply
       current); C1 sized on the first extraction, which took it to its
       least, 61 fF, short of the model's bandwidth targets
     - 0.840, 0.751, 0.944, 0.680 (extracted)
     - sign-off run of commit 805d8c2, ``--only drc,lvs,pex,spec``; no loop
       figure, because the probe did not read the pieces of ``g`` yet
   * - 2
     - attempt 1 on a floor plan with less wiring on the fast nodes (Floor
       plan and layout estimate): ``o1`` 74 % less, ``out`` 25 %, ``g`` 13 %,
       ``o5`` 10 %, ``in`` 5 %
     - 0.915, 0.819, 1.031, 0.758 (extracted), margin 60.8 deg to 61.7 deg
     - sign-off run of commit 0a00038
   * - 3
     - attempt 2 with M5 of three units
     - 1.003, 0.908, 1.118, 0.871 (the sizing's benches with attempt 2's
       extracted capacitance, lumped); supply current 506 uA at
       ff_hot_high_wcs, over its 500 uA, and the output clamp 0.9 mV above
       the threshold swing at ff_cold
     - ``python3 -m blocks.tia.sizing`` at commit d27b7cc (branch
       i12-att3, not merged)

Attempt 2 is kept. The lumped runs of attempt 3 at ss_cold show what is left:
with no wiring on ``o5`` the bandwidth would reach 1.135 GHz, and with none on
``g`` 0.986 GHz. The wiring of ``o5`` is about 13 fF however the row cells are
placed, because the row primitive runs separate gate and drain tracks for M7
at 0.3 um pitch the length of its row (a single-cell extraction of the output
row and of M5's row by Magic without resistance, made with a script that is
not kept). Meeting ``tia_bw`` needs the
output mirror drawn with a few fF on ``o5``, or more current through M7, which
the supply current's 500 uA does not leave room for at ff_hot_high_wcs. Both
are open, and ``tia_bw`` stays in the pending list with the figures of
the present layout, which is attempt 2 with C2 and R3 set for the LDO's
supply (Supply from the LDO).

Supply from the LDO
-------------------

At -40 C the margin of the main loop falls as the supply rises. At ss_cold and
the corner's 1.14 V, M6 stands 56 mV above its saturation voltage and its
output conductance, about 230 uS, loads ``in``. At the 1.21 V that the LDO
delivers there, M6 saturates (160 uS) and passes 4 % more current, all of it
into M1, whose transconductance rises 6 %, and the crossover rises with it
(operating points of the schematic at ss_cold with 1.14 V and 1.2116 V, from a
deck that is not kept, at commit 215b581). The corner table pairs ss with
1.14 V, so the benches fed from vtia do not see this case, and
``tia_loop_ldo`` runs the probe with the TIA on the LDO's netlist.

C2 sets the pole of the positive loop, and a smaller C2 raises the margin at
every corner and lowers the bandwidth. It is 0.75 pF, which holds the margin
on the LDO at 60.8 degrees at ss_cold (Extracted figures). With 0.45 pF, and
R3 at 199 ohm, the margin on the LDO is at least 61.5 degrees, but ``tia_bw``
at ff_cold falls 2.5 % below its value with 0.75 pF (sign-off of that layout
with ``--only drc,lvs,pex,spec``, made before commit a9b2fd1 and recorded in
its message). C1, R1, R2 and M3 move the margin too, at a larger cost in
bandwidth for each degree in edits of the netlist extracted at commit 215b581.

The bandwidth at -40 C falls as the supply falls, and at ff_cold the LDO holds
1.207 V where the corner gives the benches 1.26 V. The output mirror node
``o5`` sits a source-gate voltage of M7 below the supply, so the drain voltage
of M5 follows the supply. With the output conductance of the 0.13 um M5 its
current falls 7 % from 1.26 V to 1.207 V, and with it the transconductance of
M7 and the pole of ``o5``, the slowest of the output path (operating points of
the schematic with the extracted capacitance at ff_cold, from a deck that is
not kept, at commit 2fe4611). The input stage takes no part: with only M10,
M7, M8 and CF on 1.26 V the bandwidth is within 0.3 % of that of the whole
TIA at 1.26 V.
``tia_ac_ldo`` measures the bandwidth with the TIA on the LDO's netlist, and
the project's row ``tia_bw_ldo`` holds it to the 1 GHz of ``tia_bw`` at
ff_cold, the one corner where the LDO's output lies below the corner's vtia.
R3 is 100 ohm, which puts the pole of the output filter (Output load), the
next slowest of the output path and outside both loops, near 3.1 GHz. At
ff_cold the bandwidth is then 1.016 GHz on the LDO and 1.037 GHz from vtia
(Extracted figures).

Plots
-----

``python3 -m blocks.tia.plots`` draws the plots below as SVG files from the
data that the benches write into the run folders of a sign-off run, with one
curve for each corner of the specification. The loop gain, the transimpedance
and the input impedance are from the netlist extracted with resistance, in the
sign-off run of commit d6bbc18 (Extracted figures). The edge is from the
netlist extracted with capacitance alone in the run of
``signoff/frontend_own.toml`` of the same commit, which runs ``tia_edge`` at
every corner and crossing with both quenches. The plots were drawn by the
command below from copies of the two run folders, and every file repeats it
with its commit in a comment::

    python3 -m blocks.tia.plots build/runs/fe_d6bbc18 build/runs/own_d6bbc18 -o doc/tia_plots

.. list-table::
   :header-rows: 1

   * - bench
     - file in the run folder
     - content
   * - ``tia_ac``
     - ``transimpedance.txt``
     - ``v(out)`` of the sweep from 1 kHz to 100 GHz
   * - ``tia_zin``
     - ``zin.txt``, ``zin_alone.txt``
     - ``v(in)`` of the sweeps from 1 kHz to 1 GHz with and without the 0.5 pF
   * - ``tia_loop``
     - ``voltage.txt``, ``current.txt``
     - the voltage and the current injection of the probe
   * - ``tia_edge``
     - ``edge.txt``
     - the transient with the probes of every transistor

The ac source of ``tia_ac`` and ``tia_zin`` is 1 A, so ``v(out)`` and ``v(in)``
read in ohm. The script takes the reader and the return ratio of the loop probe
from ``benches/tia_loop.py`` and the reader of the edge bench from
``benches/tia_edge.py``. It fails and writes no file when a run folder, the
folder of a bench at one of the four corners or a data file is missing, when a
file holds no rows, a line that is not a row of numbers or a value that is not
finite, and when the frequencies of a sweep differ between the corners, between
the two sweeps of ``tia_zin`` or from the sweep of the probe.

.. figure:: tia_plots/loop_gain.svg

   Loop gain of the main loop broken at the gate of M1, on the netlist
   extracted with resistance.

.. figure:: tia_plots/transimpedance.svg

   Transimpedance from ``in`` to ``out`` with 0.5 pF at the input and 50 fF at
   the output.

.. figure:: tia_plots/zin.svg

   Input impedance with the 0.5 pF attached and of the TIA alone.

.. figure:: tia_plots/edge_tfall_0.1n.svg

   The 13 mA avalanche edge from 5 ns, held 10 ns and quenched in 0.1 ns, on
   the netlist extracted with capacitance alone. The supply current is the
   current drawn from ``vtia``, and the plot shows the first 60 ns of the
   117 ns run.

.. figure:: tia_plots/edge_tfall_1n.svg

   The same edge quenched in 1 ns.

Sizing
------

The sizing realizes every resistor and capacitor from the kit's models at tt,
runs an operating point of the whole TIA with the wiring capacitance (the
extraction's since the first layout, Resizing after extraction) at each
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
8b98afa one step, to 159 fF, meets every target.

The sizing then runs its own benches on the sized netlist at the four corners
and the twelve crossings: ``tia_op``, ``tia_ac`` and ``tia_zin`` from
``benches/``, the loop probe of ``tia_loop`` and the edge above. The probe runs
twice, from the corner's vtia and with the TIA on the LDO's netlist fed from the
corner's rail, as the sign-off's ``tia_loop_ldo`` runs it (Loop probe), and
``tia_ac_ldo`` gives the bandwidth on the LDO (Bandwidth on the LDO). It fails
unless every figure clears its row with a margin (both bandwidths at least 1.03 GHz,
both margins at least 62.7 degrees, both input impedances at most 285 ohm, input
resistance at 1 kHz at least 7 ohm, current at most 490 uA), the surge stays
within its bound, the clamp stands above the threshold, M6 keeps at least
50 mV above its saturation voltage, R2 drops at least 0.15 V and ``in`` and
``s3`` stay above the well bias of the layout estimate. The bandwidth margin of
3 % equals the spread of the bandwidth under mismatch at tt (Schematic figures).
The margin keeps 2.2 degrees, by which the probe on the lumped wiring read above
the probe on the netlist extracted with resistance (ff_cold, 62.99 against
60.8 degrees, ``make sizing`` at commit 703cca0 against the sign-off run of
commit 0a00038), and 0.5 degrees more. It also requires that at a 13 mA input
M1 sinks at least 97 % of it with ``g`` and ``in`` below vtia (the rest reaches ground through M2 and R1), which at
ss_hot reads 12.95 mA with ``g`` at 0.968 V and ``in`` at 0.987 V against
1.14 V.

The figures below are from ``make sizing`` at commit 8b98afa, stored in the
sizes file. The crossing corners are read from the own configuration's limits
file, and the tests read the same file.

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
     - 425
     - 1.169
     - 46.2
     - 63.3
     - 179
     - 166
     - 32.7
     - 408
     - 705
     - 57.2 / 66.6
   * - ss_hot
     - 409
     - 1.051
     - 42.8
     - 64.0
     - 195
     - 192
     - 33.6
     - 395
     - 715
     - 55.3 / 70.0
   * - ff_cold
     - 440
     - 1.320
     - 49.1
     - 62.5
     - 154
     - 136
     - 30.5
     - 430
     - 740
     - 56.7 / 62.1
   * - ss_cold
     - 357
     - 1.086
     - 39.9
     - 63.0
     - 166
     - 149
     - 24.1
     - 336
     - 767
     - 57.0 / 72.0
   * - ff_hot_low
     - 463
     - 1.070
     - 52.4
     - 68.9
     - 187
     - 192
     - 51.5
     - 418
     - 652
     - 57.0 / 62.8
   * - ss_cold_high
     - 382
     - 1.186
     - 42.4
     - 62.0
     - 157
     - 138
     - 26.0
     - 360
     - 765
     - 57.4 / 69.3
   * - sf_hot_low
     - 437
     - 1.083
     - 47.8
     - 66.0
     - 190
     - 189
     - 42.3
     - 432
     - 685
     - 56.8 / 66.2
   * - sf_cold_high
     - 415
     - 1.248
     - 49.8
     - 61.7
     - 157
     - 139
     - 28.1
     - 420
     - 763
     - 61.5 / 69.7
   * - fs_hot_low
     - 433
     - 1.080
     - 43.8
     - 65.8
     - 193
     - 193
     - 39.3
     - 391
     - 663
     - 52.7 / 63.2
   * - fs_cold_high
     - 412
     - 1.272
     - 45.9
     - 61.3
     - 158
     - 139
     - 26.4
     - 369
     - 745
     - 58.3 / 67.0
   * - ff_cold_wcs
     - 446
     - 1.256
     - 57.8
     - 61.6
     - 164
     - 146
     - 27.5
     - 427
     - 732
     - 65.6 / 71.2
   * - ss_hot_bcs
     - 405
     - 1.074
     - 35.7
     - 65.8
     - 190
     - 184
     - 37.7
     - 395
     - 720
     - 47.0 / 60.5
   * - ff_hot_low_wcs
     - 466
     - 1.031
     - 56.8
     - 69.4
     - 188
     - 196
     - 51.6
     - 415
     - 648
     - 61.3 / 67.2
   * - ss_cold_high_bcs
     - 379
     - 1.151
     - 38.7
     - 64.4
     - 154
     - 138
     - 28.5
     - 362
     - 765
     - 52.8 / 64.4
   * - ff_hot_high_wcs
     - 482
     - 1.052
     - 62.9
     - 68.8
     - 188
     - 194
     - 50.6
     - 425
     - 656
     - 63.0 / 66.5
   * - fs_hot_low_wcs
     - 435
     - 1.047
     - 47.6
     - 66.0
     - 196
     - 198
     - 37.9
     - 390
     - 660
     - 56.9 / 67.8

The least bandwidth is 1.031 GHz at ff_hot_low_wcs, the least margin 61.3
degrees at fs_cold_high, the largest current 482 uA at ff_hot_high_wcs and the
largest surge 432 uA at sf_hot_low. M6 keeps 57 mV above its saturation
voltage at ss_cold and R2 drops 191 mV there, the tightest corner for both.

Resizing for the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~

The sizes of commit 8f16e3e (M2 168 um, M6 19 times MB, RL 401 ohm, C1
175 fF) were held at the four corners and the first eight crossings. At the
last four crossings they draw 509 uA at ff_hot_high_wcs and give 0.995 GHz at
ff_hot_low_wcs. ``python3 -m blocks.tia.variants`` runs the sizing's benches
and its checks at every corner and crossing for named changes of the sizing's
tables, each with a placement and layout estimate of its own and with C1 at its
sized value unless the change names it. ``--points`` prints the operating point
of every transistor. The table below is from ``python3 -m blocks.tia.variants
former sized -j 6 --points tt,ff_hot_high_wcs,ff_hot_low_wcs,ss_cold`` at
commit 7e62793, where ``former`` holds the sizes of commit 8f16e3e and gives
the figures of their sizing within 0.1 % (its layout estimate takes the present
well bias of 0.45 V).

.. list-table::
   :header-rows: 1

   * - figure
     - former, tt
     - former, ff_hot_high_wcs
     - sized, tt
     - sized, ff_hot_high_wcs
   * - supply current (uA)
     - 450
     - 509
     - 425
     - 482
   * - M6 (uA)
     - 379
     - 403
     - 358
     - 381
   * - M10, the output stage (uA)
     - 43
     - 75
     - 39
     - 70
   * - M1 (uA)
     - 206
     - 270
     - 187
     - 250
   * - M2 (uA)
     - 173
     - 134
     - 171
     - 131
   * - M2 above saturation (mV)
     - 134
     - -47
     - 151
     - -28
   * - M2 gm (mS)
     - 3.46
     - 2.29
     - 3.18
     - 2.15
   * - ``in`` (V)
     - 0.704
     - 0.478
     - 0.719
     - 0.494

Of the 59 uA that the supply current of the former sizes gains from tt to
ff_hot_high_wcs, M6 gives 24 uA and the output stage 33 uA. M6 gains because its
drain sits 0.78 V below ``vdd`` there against the 0.43 V of the diode MB. The
output stage gains more, because M1 takes 63 uA more of the current of M6 and
M5 copies M1 with its drain 0.24 V above M1's. The share of M2 is the gate
voltage of M1 over R1, which falls at the fast, hot crossings together with the
threshold of the nMOS. M2 then carries 23 % less than at tt and leaves
saturation, its transconductance falls by a third, and the loop's crossover
and the bandwidth fall with it. The margin there rises to 70 degrees, while
the cold crossings sit near 62 degrees, so C1 cannot buy the bandwidth back.

The changes below were each run alone on the present sizes with ``python3 -m
blocks.tia.variants -j 6`` at commit 96c3286, and the two with the shorter
mirror with ``python3 -m blocks.tia.variants mirror_short mirror_short_c1_140
-j 6`` at commit c4c16c5. The figures are the worst over the four corners and
twelve crossings, and the last column names what falls short of the sizing's
own limits.

.. list-table::
   :header-rows: 1

   * - variant
     - current (uA)
     - bandwidth (GHz)
     - margin (deg)
     - ``zt_ohm`` at tt
     - short of the sizing
   * - sized
     - 481.8 at ff_hot_high_wcs
     - 1.031 at ff_hot_low_wcs
     - 61.27 at fs_cold_high
     - 46.2
     - nothing
   * - ``m2_168``, M2 at 168 um
     - 483.8 at ff_hot_high_wcs
     - 0.982 at ff_hot_low_wcs
     - 61.51 at fs_cold_high
     - 46.7
     - bandwidth at ss_hot and five crossings
   * - ``m6_19``, M6 at 19 times MB
     - 506.9 at ff_hot_high_wcs
     - 1.057 at ff_hot_low_wcs
     - 60.88 at fs_cold_high
     - 45.6
     - current at ff_hot_high_wcs, margin at fs_cold_high
   * - ``c1_175``, C1 at 175 fF
     - 481.8 at ff_hot_high_wcs
     - 1.010 at ff_hot_low_wcs
     - 61.84 at fs_cold_high
     - 46.2
     - bandwidth at ss_hot, ff_hot_low_wcs and fs_hot_low_wcs
   * - ``mirror_long``, MB, M6, M9 and M10 at 0.5 um
     - 474.6 at ff_hot_high_wcs
     - 1.036 at ff_hot_low_wcs
     - 58.63 at fs_cold_high
     - 46.3
     - margin at eight corners and crossings, surge at three, clamp at one
   * - ``mirror_short``, MB, M6 and M10 at 0.25 um
     - 488.4 at ff_hot_high_wcs
     - 1.024 at ff_hot_low_wcs
     - 62.75 at fs_cold_high
     - 46.2
     - bandwidth at ff_hot_low_wcs
   * - ``mirror_short_c1_140``, the same with C1 at 140 fF
     - 488.4 at ff_hot_high_wcs
     - 1.051 at ff_hot_low_wcs
     - 61.99 at ff_cold_wcs
     - 46.2
     - nothing
   * - ``r1_2200``, R1 at 2.2 kohm
     - 477.5 at ff_hot_high_wcs
     - 1.002 at ss_cold
     - 62.71 at ff_cold_wcs
     - 46.1
     - bandwidth at ss_cold, ss_hot_bcs and ss_cold_high_bcs
   * - ``rl_470``, RL at 470 ohm
     - 481.7 at ff_hot_high_wcs
     - 1.022 at ff_hot_low_wcs
     - 61.27 at fs_cold_high
     - 50.6
     - bandwidth at ff_hot_low_wcs
   * - ``m5_5p5``, M5 at 5.5 um
     - 488.7 at ff_hot_high_wcs
     - 1.033 at ff_hot_low_wcs
     - 61.36 at fs_cold_high
     - 50.5
     - clamp at ff_hot_high_wcs (64.3 mV against 62.3 mV at 1.65 mA)

M2 was narrowed from 168 um to 120 um. Its well and source then load ``in``
with 18 fF less estimate and less device capacitance, and its larger
source-gate voltage brings it 19 mV nearer saturation at the hot crossings.
The bandwidth at ff_hot_low_wcs rises by 5 % (``m2_168``), and the headroom of
M6 at ss_cold falls from 70 mV to 57 mV, because ``in`` rises with the
source-gate voltage of M2. M6 was cut from 19 to 18 times MB, which takes
25 uA off the largest current for 2.5 % of the bandwidth at ff_hot_low_wcs
(``m6_19``). With these sizes the model's bandwidth at ss_hot falls short of its
target at 175 fF, and the sizing steps C1 to 159 fF, which gives 2 % of
bandwidth for 0.6 degrees of margin at fs_cold_high (``c1_175``). The two
other ways of cutting the current spread were not taken. Longer mirror devices
lower the output conductance of M6 and save 7 uA, but the margin at the cold
corners and crossings falls by up to 2.6 degrees, and the clamp M10, a copy of
MB, lets more surge through (``mirror_long``). A lower R1 gives M2 more of the
current at the hot crossings, but at the slow, cold corners the gate voltage of
M1 is highest, M1 is left with too little current and the bandwidth falls
there (``r1_2200``).

The mirror works the other way when it is shortened. At 0.25 um the margin at
the cold crossings rises by 1.5 degrees, and C1 at 140 fF turns that into 2 %
more bandwidth with 0.7 degrees more margin than the sizes hold
(``mirror_short_c1_140``). It was not taken, because the current at
ff_hot_high_wcs then comes within 1.6 uA of the sizing's 490 uA and the
headroom of M6 at ss_cold within 3 mV of its 50 mV, and because the sizing's
model, which leaves out the bias node, does not see the margin gained, so C1
would have to be set outside the model. It is the first change to try if the
extraction takes more bandwidth or margin than the estimate.

The transimpedance was then raised by RL from 401 ohm to 429 ohm, 7 %, which
leaves the bandwidth at ff_hot_low_wcs at 1.031 GHz, just above the sizing's
1.03 GHz. The row that binds it is therefore ``tia_bw`` at ff_hot_low_wcs with
its 3 % margin. RL at
470 ohm (``rl_470``) gives 50.6 ohm at tt and 1.022 GHz there, which meets the
row but not the margin. A wider M5 (``m5_5p5``) raises it as much for 7 uA
more current, and it brings the clamp within 5 % of the output at the
threshold at ff_hot_high_wcs, so a larger clamp and with it a larger surge
would be needed.

Model error
~~~~~~~~~~~

The model's margin reads below ``tia_loop``, because it leaves out the dynamics
of the positive loop around its C2 pole and of the bias node, and its bandwidth
reads above ``tia_ac``. The errors below are the bench margin less the model
margin and the model bandwidth over the bench bandwidth less one, from ``make
sizing`` at commit 8b98afa (the benches with the estimate, as above).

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
     - 55.20
     - 63.33
     - 8.12
     - 1.288
     - 1.169
     - 10.2 %
   * - ss_hot
     - 56.33
     - 63.99
     - 7.66
     - 1.175
     - 1.051
     - 11.8 %
   * - ff_cold
     - 53.95
     - 62.48
     - 8.54
     - 1.413
     - 1.320
     - 7.0 %
   * - ss_cold
     - 55.82
     - 63.00
     - 7.18
     - 1.202
     - 1.086
     - 10.7 %

The tests hold every corner inside a band of 7.0 to 9.5 degrees and 6 % to
16 %, and the model's targets take the worst edge of each band: a margin of
53 degrees and a bandwidth of 1.16 GHz. The low edge of the bandwidth band was
8 % for the sizes of commit aec8cba and was lowered for ff_cold, where the error
is now 7.0 %. With the first sizing and no estimate the bands were 8.5 to 10.5
degrees and 1.5 % to 9 %. The bandwidth error grew because the model takes the
sources of M7 and M8 as ground, while the clamp M10 sits there in triode, and
leaves out the bias node. The tests also hold the predicted crossover within
20 % of ``tia_loop``, the predicted ``zin_max_ohm``, ``zin_tia_max_ohm`` and
``rin_1khz_ohm`` within 20 % of ``tia_zin`` at every corner, and the predicted
input resistance at 1 kHz within 20 % of the one from two operating points at
tt. The predicted transimpedance is within 5 % of ``tia_ac`` at tt only and
reads 7 % to 11 % off at the other corners, because the model takes every
resistor and capacitor at its tt value at 27 C, while the transimpedance
follows RL. Those three cases stand in the tests as expected failures.

Without C1 the model gives, at tt, ss_hot, ff_cold and ss_cold, a margin of
49.3, 49.7, 49.3 and 53.7 degrees and a bandwidth of 1.62, 1.51, 1.78 and
1.41 GHz (``make sizing`` at commit 8b98afa). The least margin plus the worst
model error stays below 60 degrees, which a test requires, so
``c1_deleted_pm`` stays caught.

Schematic figures
-----------------

The figures below are from ``signoff run signoff/frontend.toml -j 6`` at commit
8b98afa, before the layout, which ran every TIA row on the schematic with the
layout estimate in every bench (48 s). Since the layout the benches carry no
estimate and run on the extracted netlist (Extracted figures). Mismatch rows are 16 samples at tt. Every TIA bench places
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
     - 1.169
     - 1.051
     - 1.320
     - 1.086
     - 1.134 to 1.216
   * - ``pm_deg``
     - at least 60
     - 63.3
     - 64.0
     - 62.5
     - 63.0
     - 63.0 to 63.6
   * - ``zin_max_ohm``
     - at most 300
     - 179
     - 195
     - 154
     - 166
     - 176 to 183
   * - ``zin_tia_max_ohm``
     - at most 300
     - 166
     - 192
     - 136
     - 149
     -
   * - ``rin_1khz_ohm``
     - at least 5
     - 32.7
     - 33.6
     - 30.5
     - 24.1
     - 31.2 to 33.4
   * - ``itia_ua``
     - at most 500
     - 425
     - 409
     - 440
     - 357
     -
   * - ``jitter_ps`` (stretch)
     - at most 1
     - 0.59
     - 0.76
     - 0.50
     - 0.59
     -

Under mismatch the bandwidth at tt spreads 3.0 % below its value without
mismatch, and the specification runs its mismatch twin at tt only. The sizing
holds every corner and crossing at least 3 % above the row for that reason,
and the least, 1.031 GHz at ff_hot_low_wcs, is 3.1 % above it. The mismatch
twins at tt keep 13 % of bandwidth, 3.0 degrees of margin, 117 ohm of input
impedance and 26 ohm of input resistance.

Without C1 (the fault patch ``c1_deleted``, run by the same sign-off run on a
patched copy whose only difference is C1), the margin falls to 55.5 to 58.8
degrees, the bandwidth rises to 1.26 GHz to 1.64 GHz and ``zin_max_ohm`` falls
to 106 ohm to 149 ohm. Only ``tia_loop_pm`` catches the fault, so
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

The figures below are from ``signoff run signoff/frontend_own.toml -j 6`` at
commit 8b98afa, on the schematic with the layout estimate in every bench, the
sizes of the same commit. The run took 64 s with the edge bench, whose figures
are given under Benches.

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
     - 1.070
     - 52.4
     - 68.9
     - 0.826
     - 187
     - 192
     - 51.5
     - 463
   * - ss_cold_high
     - 1.186
     - 42.4
     - 62.0
     - 1.025
     - 157
     - 138
     - 26.0
     - 382
   * - sf_hot_low
     - 1.083
     - 47.8
     - 66.0
     - 0.851
     - 190
     - 189
     - 42.3
     - 437
   * - sf_cold_high
     - 1.248
     - 49.8
     - 61.7
     - 1.028
     - 157
     - 139
     - 28.1
     - 415
   * - fs_hot_low
     - 1.080
     - 43.8
     - 65.8
     - 0.846
     - 193
     - 193
     - 39.3
     - 433
   * - fs_cold_high
     - 1.272
     - 45.9
     - 61.3
     - 1.039
     - 158
     - 139
     - 26.4
     - 412
   * - ff_cold_wcs
     - 1.256
     - 57.8
     - 61.6
     - 1.014
     - 164
     - 146
     - 27.5
     - 446
   * - ss_hot_bcs
     - 1.074
     - 35.7
     - 65.8
     - 0.866
     - 190
     - 184
     - 37.7
     - 405
   * - ff_hot_low_wcs
     - 1.031
     - 56.8
     - 69.4
     - 0.811
     - 188
     - 196
     - 51.6
     - 466
   * - ss_cold_high_bcs
     - 1.151
     - 38.7
     - 64.3
     - 1.000
     - 154
     - 138
     - 28.5
     - 379
   * - ff_hot_high_wcs
     - 1.052
     - 62.9
     - 68.8
     - 0.824
     - 188
     - 194
     - 50.6
     - 482
   * - fs_hot_low_wcs
     - 1.047
     - 47.6
     - 66.0
     - 0.832
     - 196
     - 198
     - 37.9
     - 435

Every row is met at every crossing. The least bandwidth comes with a fast nMOS
at 85 C and slow passives, 1.031 GHz at ff_hot_low_wcs, and fs_hot_low_wcs
(1.047 GHz) also reads below the 1.051 GHz of ss_hot (Sizing, Resizing for the
crossings). The least margin comes with a fast nMOS and a slow
pMOS at -40 C and the high supply, 61.3 degrees at fs_cold_high against the
62.5 degrees of ff_cold. The current reaches 482 uA at ff_hot_high_wcs, 42 uA
above the 440 uA of ff_cold. For the sizes of commit 1085f70 the same run at
commit 6541485, without the layout estimate, missed ``tia_bw`` at
ff_hot_low_wcs (0.985 GHz) and ``tia_loop_pm`` at ss_cold_high_bcs
(59.8 degrees).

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
:math:`C_{in}`, which is the 0.5 pF with the drains of M1 and M6, the source
of M2 and the layout estimate of ``in``. Along this path alone, M1 takes the
share

.. math::

   \frac{i_{M1}}{i_{in}} = \frac{t}{1 + t} \, \frac{1}{1 + s / \omega_p},
   \qquad t = \frac{g_{m1} k}{g_{in}},
   \qquad \omega_p = \frac{g_{m1} k + g_{in}}{C_{in} + k C_g}

of the input current. As sized, k is 0.51 to 0.52 and t is 0.35 to 0.56, so
C1 alone carries about a third of the current and its path has no -3 dB point
at all (the shelf :math:`t / (1 + t)` lies below 0.707). The bandwidth comes
from the loop through M2, which carries 131 uA to 186 uA into R1. C1 (159 fF)
nearly doubles the 172 fF to 183 fF of the rest of ``g``, so it lowers the pole
of ``g`` and holds the crossover at 0.86 GHz to 1.04 GHz. Without C1 the
crossover rises to 1.11 GHz to 1.27 GHz, further above the pole of ``in``, and
the margin of ``tia_loop`` falls from 62.5 to 64.0 degrees to 55.5 to 58.8
degrees. This is the picture of the plan's study (checkercell architecture,
TIA, Sizing).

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
without it. The slowed attempts below reach 0.61 GHz to 0.80 GHz with C1.

After extraction (sign-off run of commit d6bbc18, whose faults delete C1
from the parts list, so from the netlist and the layout alike) C1 is 61 fF,
and the wiring adds 58.6 fF of coupling between ``in`` and ``g`` beside it.
Without C1 the extracted margin falls to 58.5 deg to 60.15 deg, under 60 deg
at three corners, so ``c1_deleted_pm`` is caught on the extracted layout.
``tia_zin`` without C1 reads 156 ohm to 203 ohm, inside its 300 ohm, so ``c1_deleted_zin`` is not
caught, and ``c1_deleted_bw`` cannot be judged while ``tia_bw`` misses with C1.
The conclusion below, that C1 serves the margin and not the bandwidth in this
design, holds after extraction.

Attempts
~~~~~~~~

Each attempt follows one idea from the analysis above. It changes only the
parts in the table below, and every other part keeps its size from the sizes
file. The attempts were first made on the sizes of commit 361670f and were
carried over to the present sizes with the same ideas.

``slow_m2``
   M2 slowed as in the paper. R1 is raised to 60 kohm, so that M2 carries
   about 7 uA and M1 nearly all of the current of M6, and M2 is cut to 5 um,
   so that its current density, its source-gate voltage and the headroom of M6
   stay as sized. C1 is raised to 1.2 pF, nine tenths of the capacitance on
   ``g``.

``slow_m2_wide_m1``
   ``slow_m2`` with more of the current budget in M1. M6 is raised from 18 to
   18.5 times MB and M1 is made 1.5 times wider, for more transconductance at
   the same current. M5 follows M1, so that the transimpedance is kept, and C1
   is doubled to keep k near 0.95. This leaves 17 uA of the budget at
   ff_cold.

``m2_third_current``
   M2 biased at about a third of its current (R1 7.5 kohm, M2 40 um at the
   same current density). The loop through M2 stays, slower, so that without
   C1 its margin falls to about 42 degrees, and C1 is cut to 80 fF to keep the
   bandwidth. The attempt aims at the other half of the paper's function, the
   lower input impedance with C1 of Fig. 3, and C1 stays the compensation.

.. list-table::
   :header-rows: 1

   * - part
     - sized
     - ``slow_m2``
     - ``slow_m2_wide_m1``
     - ``m2_third_current``
   * - R1
     - 2.50 kohm
     - 60.0 kohm (2 x 4 units of 0.5 um x 14.49 um)
     - as ``slow_m2``
     - 7.50 kohm (2 x 4 units of 0.5 um x 1.57 um)
   * - M2
     - 120 um / 0.13 um, 24 fingers
     - 5 um / 0.13 um, 2 fingers
     - as ``slow_m2``
     - 40 um / 0.13 um, 8 fingers
   * - C1
     - 159 fF
     - 1.20 pF (2 x 4 units of 9.95 um x 9.95 um)
     - 2.40 pF (2 x 4 units of 14.09 um x 14.09 um)
     - 80.1 fF (2 x 2 units of 3.6 um x 3.6 um)
   * - M6
     - 144 um / 0.32 um, 36 fingers
     - as sized
     - 148.2 um / 0.32 um, 38 fingers
     - as sized
   * - M1
     - 72 um / 0.13 um, 18 fingers
     - as sized
     - 108 um / 0.13 um, 18 fingers
     - as sized
   * - M5
     - 5 um / 0.13 um, 2 fingers
     - as sized
     - 7.5 um / 0.13 um, 2 fingers
     - as sized

The hand estimate below uses the kit's operating point of each attempt at
ss_hot, where the bandwidth of the sized TIA is least among the four corners,
and it counts the layout estimate of ``in`` and ``g``. ``bw_g_ghz`` is
``tia_ac`` read at ``g``, whose voltage carries the current of M1, and
``bw_ghz`` is the bandwidth at ``out``. The figures in this section are from
``python3 -m blocks.tia.attempts -j 6`` at commit 5ec55db unless another run
is named. For the sizes as they stand that run gives exactly the figures of
the sign-off run above.

.. list-table::
   :header-rows: 1

   * - at ss_hot
     - ``sized``
     - ``slow_m2``
     - ``slow_m2_wide_m1``
     - ``m2_third_current``
   * - :math:`g_{m1}` (mS)
     - 3.47
     - 5.29
     - 6.18
     - 4.74
   * - :math:`C_{in}` (fF)
     - 672
     - 656
     - 665
     - 661
   * - :math:`C_g` (fF)
     - 172
     - 110
     - 131
     - 129
   * - k
     - 0.52
     - 0.92
     - 0.95
     - 0.46
   * - t
     - 0.56
     - 9.71
     - 11.14
     - 1.58
   * - ceiling (GHz)
     - 0.65
     - 1.10
     - 1.24
     - 0.96
   * - hand -3 dB (GHz)
     - none
     - 0.90
     - 1.07
     - none
   * - ``bw_g_ghz``
     - 1.316
     - 0.852
     - 1.008
     - 1.227
   * - ``bw_ghz``
     - 1.051
     - 0.629
     - 0.674
     - 1.039

The hand estimate of the two slowed attempts is within 6 % of the bandwidth at
``g``. As sized and in ``m2_third_current`` the bandwidth at ``g`` lies above
the ceiling of the path through C1, because the loop through M2 carries it.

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
     - 0.676
     - 0.629
     - 0.733
     - 0.610
   * -
     -
     - without
     - 0.623
     - 0.569
     - 0.702
     - 0.688
   * - ``bw_g_ghz``
     -
     - with
     - 0.892
     - 0.852
     - 0.949
     - 0.855
   * -
     -
     - without
     - 0.652
     - 0.598
     - 0.734
     - 0.734
   * - ``pm_deg``
     - at least 60
     - with
     - 101.5
     - 101.3
     - 101.5
     - 102.5
   * -
     -
     - without
     - 56.4
     - 56.9
     - 55.1
     - 53.4
   * - ``zin_max_ohm``
     - at most 300
     - with
     - 172
     - 182
     - 161
     - 167
   * -
     -
     - without
     - 434
     - 464
     - 402
     - 409
   * - ``zin_tia_max_ohm``
     - at most 300
     - with
     - 172
     - 181
     - 160
     - 166
   * -
     -
     - without
     - 442
     - 472
     - 410
     - 416
   * - ``rin_1khz_ohm``
     - at least 5
     - either
     - 22.6
     - 23.2
     - 20.9
     - 14.4
   * - ``itia_ua``
     - at most 500
     - either
     - 451
     - 431
     - 471
     - 378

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
     - 0.731
     - 0.674
     - 0.798
     - 0.662
   * -
     -
     - without
     - 0.558
     - 0.510
     - 0.628
     - 0.622
   * - ``bw_g_ghz``
     -
     - with
     - 1.059
     - 1.008
     - 1.130
     - 1.051
   * -
     -
     - without
     - 0.593
     - 0.545
     - 0.666
     - 0.679
   * - ``pm_deg``
     - at least 60
     - with
     - 100.3
     - 100.1
     - 100.3
     - 100.9
   * -
     -
     - without
     - 64.6
     - 65.1
     - 63.4
     - 60.9
   * - ``zin_max_ohm``
     - at most 300
     - with
     - 147
     - 156
     - 137
     - 141
   * -
     -
     - without
     - 363
     - 388
     - 336
     - 345
   * - ``zin_tia_max_ohm``
     - at most 300
     - with
     - 147
     - 155
     - 137
     - 140
   * -
     -
     - without
     - 367
     - 392
     - 341
     - 347
   * - ``rin_1khz_ohm``
     - at least 5
     - either
     - 19.8
     - 20.5
     - 18.2
     - 12.5
   * - ``itia_ua``
     - at most 500
     - either
     - 462
     - 441
     - 483
     - 387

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
     - 1.156
     - 1.039
     - 1.316
     - 1.204
   * -
     -
     - without
     - 1.469
     - 1.351
     - 1.631
     - 1.565
   * - ``bw_g_ghz``
     -
     - with
     - 1.346
     - 1.227
     - 1.519
     - 1.486
   * -
     -
     - without
     - 1.697
     - 1.576
     - 1.875
     - 1.927
   * - ``pm_deg``
     - at least 60
     - with
     - 58.0
     - 60.3
     - 55.1
     - 56.0
   * -
     -
     - without
     - 42.0
     - 42.3
     - 41.3
     - 41.1
   * - ``zin_max_ohm``
     - at most 300
     - with
     - 223
     - 234
     - 208
     - 206
   * -
     -
     - without
     - 245
     - 279
     - 200
     - 186
   * - ``zin_tia_max_ohm``
     - at most 300
     - with
     - 207
     - 230
     - 176
     - 177
   * -
     -
     - without
     - 175
     - 203
     - 144
     - 136
   * - ``rin_1khz_ohm``
     - at least 5
     - either
     - 24.9
     - 25.8
     - 23.0
     - 16.4
   * - ``itia_ua``
     - at most 500
     - either
     - 443
     - 424
     - 462
     - 372

Conclusion
~~~~~~~~~~

With M2 slowed, C1 works as in the paper. Without it ``tia_bw`` fails at every
corner (0.510 GHz to 0.702 GHz) and ``tia_zin`` at every corner (336 ohm to
464 ohm). With it the bandwidth reaches at best 0.674 GHz at ss_hot and
0.798 GHz at ff_cold (``slow_m2_wide_m1``) and stays below the limit at every
corner. The current of M1 reaches 1.008 GHz at ``g`` at ss_hot, and the
output stage takes a third of it (a fifth as sized), because a loop with
100 degrees of margin gives the response at ``g`` no peak that would offset the
pole of ``o5``. The margin of
100 degrees cannot be traded for bandwidth, because a smaller C1 lowers k and
with it the pole. With 0.5 pF at the input and 500 uA, the paper's role for C1
and the bandwidth exclude each other.

``m2_third_current`` meets ``tia_bw`` at the four corners (1.039 GHz at
ss_hot) but misses ``tia_loop_pm`` at tt, ff_cold and ss_cold (55.1 to
58.0 degrees), and C1 does not work as in the paper there: without it the
bandwidth still rises (1.35 GHz to 1.63 GHz) and ``zin_max_ohm`` stays within
its row (278.6 ohm at ss_hot). For the sizes of commit 361670f the same attempt
met every row at the four corners with 2.5 % of bandwidth to spare and missed
``tia_zin`` without C1 at ss_hot. The impedance peak without C1 and the
bandwidth with C1 come from the same loop, so a faster loop lowers the one and
raises the other, and the present sizes, whose M2 already carries more of the
current of M6, leave no C1 at which both the margin and the bandwidth hold with
a loop slow enough to fail ``tia_zin`` without C1.

The sizes file is unchanged by the attempts. C1 stays the compensation of the
main loop, whose margin without it (55.5 to 58.8 degrees in ``tia_loop``)
shows its function, and ``c1_deleted_bw`` and ``c1_deleted_zin`` stay listed
with these figures.

The bandwidth at ``out`` of every attempt includes the output stage, which
takes 20 % of the bandwidth at ``g`` at ss_hot as sized, 26 % in ``slow_m2``,
33 % in ``slow_m2_wide_m1`` and 15 % in ``m2_third_current``. The conclusion on
the slowed attempts therefore holds for this output stage and its current.
``slow_m2_wide_m1`` holds 1.008 GHz to 1.130 GHz at ``g``, so even an output
stage that took nothing of the bandwidth would leave it 0.8 % above the
specification's 1 GHz at ss_hot, inside the margin that the sizing holds. The figures without C1 of
``tia_zin`` and ``tia_loop_pm`` do not involve the output stage. The mismatch
twins of the rows and the crossings were not run for the attempts.

``python3 -m blocks.tia.attempts [NAME ...]`` runs the named attempts, or all
of them. It realizes the changed resistors and capacitors from the kit's models
at tt as the sizing does, writes the netlist with the TIA generator of a copy
of the checkout, and writes the netlist without C1 by applying the fault patch
``c1_deleted`` to a second copy. It fails unless the two netlists differ by
exactly C1. It runs ``tia_op``, ``tia_ac`` (also read at ``g``), ``tia_zin``
and the command bench ``tia_loop`` at every corner of the specification
(``--limits`` names another limits file), each with the layout estimate
added to the bench (``tia_loop.py --estimate`` for the loop), prints a table for each attempt with the
worst corner of each row with and without C1, and the hand estimate. A failed
run, a missing or unreadable figure, a bench file that names the estimate
itself or a patch that no longer applies fails the command. The attempts are kept as changes to
the sizes file, so the same command runs them on any later sizing. Their sizes
are absolute, so an attempt follows its idea only for the sizes it was set
for, and a new sizing must carry them over as was done here.

Loop probe
----------

``benches/tia_loop.py`` is the command bench of ``tia_loop``. It reads the
netlist that the sign-off gives it and takes as M1 every MOS device with its
gate on ``g`` and its channel between ``in`` and ``vss``, in either order. It
moves the gates of M1 onto a new node ``g_loop``, brings ``g`` and ``g_loop``
out as ports of ``tia``, and places a Tian probe between the two in the
testbench (a voltage source from ``g_loop`` to ``g`` and a current injection
into ``g``). On whole nets every element of the cell is kept as it was but
for the gate terminals of M1. No device of the output stage has a channel
terminal on ``in``, so M5 is never moved.

The extraction with resistance splits every net into pieces joined by wire
resistors. One piece keeps the plain name and the others are named after it
(``g__label6xt11``), so the probe takes ``g``, ``in`` and ``vss`` together with
their pieces, and a finger of M1 may sit on any of them. A single probe must
sit at one point of the wiring of ``g``, and it sits on the plain ``g`` piece.
The gate pieces of M1 go to the driven side together with every bare piece
(one that holds nothing but wires, capacitors and gates of M1) that their
wiring reaches without passing the plain piece or a bare piece wired to the
piece of another element. These pieces are renamed ``g_loop__...`` and keep
their resistors and capacitors. Every element is therefore kept exactly once,
the gates of M1 still see their wiring up to the point where the probe drives
them, and the capacitance of that wiring is a load that the current injection
measures. A capacitor to another net follows its piece, so the coupling of
the gate wiring of M1 to ``in`` stays with M1, as its own gate-drain
capacitance does. A piece that holds a gate of M1 and another element stays
on the driving side, and those gates move onto ``g_loop`` itself. A copy of
the whole wiring for the driven side was not used, because it counts every
resistor twice and carries the gate current of M1 apart from the other
currents of ``g``.

Magic's network is a mesh, and in the extracted TIA no single piece separates
the wiring of M1 from the rest. The trunk of M1 is wired both to the plain
piece and to the bare piece that feeds C1 and R1 (``g__label6xn38``, 6.04 ohm
from the plain piece). A wire from the driven side to any piece other than the
plain one is therefore joined to ``g_loop`` instead. This is the one change to
the wiring, and the probe prints every such wire. In the sign-off run below,
44 pieces of ``g`` go behind the probe with the 36 fingers of M1, and Rw91
(23.9 ohm) and Rw121 (558.6 ohm) are joined to ``g_loop`` in place of
``g__label6xn38``.

The probe fails when the moved width differs from M1's by more than 1 %, when
a device is left with its gate on ``g`` and a channel terminal on ``in`` (any
piece of each), when a line cannot be read, and when the loop gain never
crosses unity. With pieces it also fails when none of them is the plain ``g``,
when gate pieces of M1 are wired to no other piece of ``g``, when a piece of
the driving side reaches the plain piece only through the wiring of M1, and
when the plain piece is wired to that wiring alone. It fails as well when the
layout estimate that the sizing asks for (``--estimate``) is missing. The
sign-off runs it without the estimate.

With ``--ldo NETLIST`` the testbench feeds ``vdd`` from the output of the
``ldo`` cell of that netlist in place of vtia, with the corner's rail on
``vin``, 0.6 V on ``vref`` and 10 uA into the LDO's ``ibias``, as the LDO's own
benches do. The ports of ``ldo`` are connected by name, and the probe fails when
the netlist cannot be read or its ``ldo`` has other ports. The bench
``tia_loop_ldo`` of ``signoff/frontend.toml`` runs it on the LDO's schematic,
because the LDO has no layout yet, and the project's row ``tia_loop_pm_ldo``
there holds it to the 60 degrees of ``tia_loop_pm``. A test runs the probe on a
small kit loop whose current follows the supply, once from a fixed supply and
once from a stand-in LDO that holds the same voltage, and requires the same
margin from both at two supplies.

On the schematic the rewritten cell and both ac results are byte for byte
those of the probe of commit f29e091, which matched whole nets only, at the
four corners and in the 16 samples
(``signoff sim signoff/frontend.toml tia_loop --schematic -j 2`` at commits
f29e091 and d5bd23d). The table gives the extracted figures of the sign-off
run of commit d5bd23d (``signoff run signoff/frontend.toml --only spec -j 2``,
1081 s) beside the netlist extracted with capacitance alone, which has whole
nets (``signoff sim signoff/frontend_own.toml tia_loop --corner
tt,ss_hot,ff_cold,ss_cold --samples 0 -j 2``, commit d5bd23d).

.. list-table::
   :header-rows: 1

   * - corner
     - margin, rc (deg)
     - crossover, rc (GHz)
     - margin, c (deg)
     - crossover, c (GHz)
   * - tt
     - 65.06
     - 0.747
     - 66.58
     - 0.805
   * - ss_hot
     - 65.96
     - 0.689
     - 67.09
     - 0.741
   * - ff_cold
     - 63.76
     - 0.831
     - 65.81
     - 0.898
   * - ss_cold
     - 64.53
     - 0.767
     - 66.12
     - 0.825

The 16 mismatch samples at tt give 64.87 deg to 65.25 deg on the extraction
with resistance. The netlist with capacitance alone gives 1.1 deg to 2.1 deg
more margin and a crossover about 8 % higher, because it carries much the same
capacitance without the wiring resistance. Shorting the wires of one net at a
time in the netlist of the sign-off run (by a script that is not kept) showed
that the resistance in the wiring of ``in`` lowers the loop gain, and the
resistance in the wiring of ``g`` and ``p`` adds phase lag at the crossover.

Magic lumps the capacitance of ``g`` in four equal parts of 31.5 fF on pieces
that differ from one extraction to the next. In the sign-off run one part,
17 fF of it to ``in``, sat on a gate piece of M1 and went behind the probe.
Two later extractions of the same layout put all four parts on the driving
side, and the probe gave 65.11 deg and 0.769 GHz at tt in both
(``signoff sim signoff/frontend.toml tia_loop --corner tt --samples 0 -j 2``,
run twice at commit d5bd23d). The three extractions hold the same total
wiring resistance and capacitance on every net, so the placement of these
parts moves the extracted margin by about 0.05 deg and the crossover by
about 3 %.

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
the sizing model includes both in its bandwidth. With RL at 429 ohm, R3 at
100 ohm and C3 at 30 fF the filter pole lies near 3.8 GHz, and near 3.1 GHz
with the 17 fF of the layout estimate on ``out``. The mirror node is the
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
of the run, which limits ``recover_ns`` to 50 ns.

ngspice 45 gives ``vdss`` of the kit's PSP devices in a transient. The bench's
tests hold it at rest within 10 uV of the operating point on every transistor
of the TIA at tt. On a 1 um nMOS whose drain slews at 0.6 V/ns it trails the
operating point by 34 uV, and the tests allow 50 uV there. The model reports ``vds`` and ``vdss`` with
source and drain swapped when a device conducts in reverse, so the bench takes
the drain-source voltage from the node voltages, and a reversed device reads a
negative margin.

Figures on the schematic, 0.1 ns / 1 ns quench where they differ, from
``signoff sim signoff/frontend_own.toml tia_edge --schematic --at
tfall=0.1n,1n -j 6`` at commit 944124b (the sizes of commit 8b98afa), which
runs the bench at every corner and crossing of the own configuration. The
four corners of the specification are:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - ``i_rest_ua``
     - 425
     - 409
     - 440
     - 357
   * - ``i_peak_ua``
     - 1138 / 834
     - 1136 / 805
     - 1181 / 870
     - 1135 / 693
   * - ``surge_ua``
     - 713 / 408
     - 727 / 395
     - 741 / 430
     - 778 / 336
   * - ``i_least_ua``
     - 361
     - 338
     - 382
     - 273
   * - ``in_peak_v``
     - 0.925
     - 0.991
     - 0.880
     - 1.043
   * - ``in_margin_mv``
     - 275
     - 149
     - 380
     - 97
   * - ``in_fall_mv``
     - 224 / 117
     - 236 / 126
     - 233 / 106
     - 340 / 103
   * - ``recover_ns``
     - 11.29 / 12.10
     - 14.50 / 15.44
     - 7.81 / 8.50
     - 9.53 / 10.78
   * - ``sat_mb_mv``
     - 328
     - 323
     - 330
     - 425
   * - ``sat_m6_mv``
     - 111
     - -38
     - 242
     - -38
   * - ``sat_m9_mv``
     - 746
     - 666
     - 815
     - 604
   * - ``sat_m1_mv``
     - 543
     - 578
     - 521
     - 696
   * - ``sat_m2_mv``
     - -217
     - -245
     - -180
     - -88
   * - ``sat_m3_mv``
     - 369
     - 380
     - 362
     - 470
   * - ``sat_m4_mv``
     - 135
     - 132
     - 167
     - 291
   * - ``sat_m5_mv``
     - -325
     - -336
     - -316
     - -303
   * - ``sat_m7_mv``
     - 363
     - 380
     - 354
     - 467
   * - ``sat_m8_mv``
     - 447
     - 467
     - 437
     - 534
   * - ``sat_m10_mv``
     - -156
     - -179
     - -131
     - -135

With the clamped output stage the edge adds 336 uA to 430 uA to the supply
current with the 1 ns quench and 713 uA to 778 uA with the 0.1 ns quench at
these corners. At the twelve crossings the same run gives 360 uA to 432 uA
and 650 uA to 777 uA, so ``tia_edge_surge`` holds at the 1 ns quench and
misses at the 0.1 ns quench (Output stage, Supply surge). M2, M5 and the clamp
M10 leave saturation on the edge at every corner, M10 by design, and M6 does
at ss_hot and ss_cold, where ``in`` rises to within 149 mV and 97 mV of
``vtia``. The recovery after the quench takes 7.8 ns to 15.4 ns. For the
unclamped stage of commit d6b637a the same bench gave a surge of 0.85 mA to
1.76 mA, and the deck that run wrote at tt with the 0.1 ns quench, run again by
``ngspice -b`` with a step of at most 2 ps, gave a surge of 1337.5 uA and a
recovery of 7.27 ns, so the 10 ps step cost less than 0.1 % of the surge and
20 ps of the recovery.

Bandwidth on the LDO
~~~~~~~~~~~~~~~~~~~~

``benches/tia_ac_ldo.sp`` is ``tia_ac`` with the TIA's ``vdd`` taken from the
``ldo`` cell, which is fed as in the LDO's own benches: the corner's rail on
``vin``, 0.6 V on ``vref`` and 10 uA into its ``ibias``. It prints the LDO's
output ``vdd_v`` beside ``bw_ghz`` and ``zt_ohm``, and no figure when ``in``
leaves 0.2 V to 50 mV below the LDO's output.

Until the LDO has a layout the sign-off judges a deck that instantiates it on
the schematic alone, so ``tia_ac_ldo`` of ``signoff/frontend.toml`` is a
command bench. ``benches/with_ldo.py`` includes the corner's header, the TIA's
extracted netlist and the LDO's schematic after the deck's title line, runs
the deck and prints its figures. It fails when the LDO netlist does not define
``ldo`` exactly once with the ports ``vin vout vref ibias vss`` in that order,
when the deck has no title or ``.end`` line, when ngspice fails and when a
printed figure is not a finite number. Its tests run it on the ideal stand-in
TIA and a stand-in LDO against the deck run directly, and the deck's tests hold
the bandwidth on the stand-ins to the hand value of ``tia_ac``. The sizing runs
the deck at every corner and crossing, and a test holds its bandwidth at
ff_cold within 0.3 % of ``tia_ac`` on an ideal supply at the voltage that the
LDO held.

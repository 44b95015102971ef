Design review findings
======================

The plan was examined before any design work in three independent readings, as
recorded in *Design review of the plan*. Each reading hunted one kind of failure
(ordinary operation in the first, limits, errors and mode changes in the second,
budgets in the third). Each had only the requirements and the plan, and worked
cases through it with hand calculations and short schematic-level ngspice decks
on the models of the kit. No layout, extraction or ``signoff`` run was made. The
plan was then fixed as listed below, and no finding led to an easier limit.

Every finding names the test, bench or run that covers it. The primitives and
the TIA on the schematic are built, so the TIA's findings are covered on the
schematic and wait for the layout. The LDO's findings are covered on the
schematic where the table says so, and the rest are open. The table is
kept current as findings are covered.

Findings from the three readings
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - A plain flipped-voltage follower LDO needs its pass gate below vout
       (about 1.05 V), while the pass device needs 1.5 V to 2.6 V on its gate
       from a 3.0 V to 3.6 V rail. In simulation vout reached 1.51 V at tt and
       500 uA and 2.62 V at ff_cold and 50 uA. Only ss_hot at 500 uA
       regulated.
     - serious
     - The FVF is dropped. The error amplifier drives the pass gate from the
       3.3 V domain, as a two-stage amplifier with an hv output stage or as a
       follower with a level shift. Every device that can see more than vout
       is sg13_hv.
     - covered on the schematic: ``ldo_vout`` 1.2073 V to 1.2128 V at 50 uA
       and 500 uA and ``ldo_startup_peak`` at most 1.2128 V at the four
       corners (sign-off run of commit e166e0c); the LDO sizing prints every device's saturation margin
       and fails when one is short (least 11.9 mV, MI's reference cascode at
       ss_hot); waits for the layout
   * - R2
     - Under the 13 mA avalanche at ss_hot with vtia = 1.14 V, ``in`` rose to
       1.198 V, M6 conducted in reverse and the TIA returned 201 uA into its
       supply. At the quench it drew 1.39 mA with a 0.1 ns fall. A pass device
       cannot sink, so about 10 ns of avalanche on 10 pF lifts vtia by about
       200 mV. No bench joined the blocks under the edge.
     - serious
     - M1 sinks the 13 mA with ``in`` below the supply, or ``in`` is clamped.
       The LDO gets a sink path. The new bench ``frontend_edge`` carries the
       rows ``edge_vtia_peak`` (1.32 V) and ``edge_recovery`` (50 ns).
     - open: ``frontend_edge`` at all corners with ``tfall`` of 0.1 ns and
       1 ns
   * - R3
     - The loop-probe rule (drain on ``in``, gate on ``g``) broke only half of
       M1, because Magic writes source and drain of alternate fingers in
       swapped order, as seen on an extracted 4-finger sg13_lv_nmos. With half
       of M1 left in place the probe read a loop gain of -0.6 dB and a margin
       of 108.9 degrees, against 29.5 dB and 52.3 degrees.
     - serious
     - The probe accepts either channel order, checks that the moved width
       equals the width of M1 within 1 %, checks that no device is left across
       ``g`` and ``in``, and fails when the gain never crosses unity or a line
       is not parsed.
     - covered: the tests of ``benches/tia_loop.py`` with M1's fingers in
       alternating order, all swapped, a continuation line, M1 missing, one
       finger left unmoved and a garbled line, where every wrong case fails
   * - R4
     - Removing C1 raised the bandwidth at every corner at the trial sizes
       (1.46 GHz to 2.18 GHz ideal, 1.00 GHz to 1.40 GHz at tt with a real M6
       and output stage) and lowered the phase margin (60.3 to 45.2 degrees).
       A fault aimed only at ``tia_bw`` could therefore never be caught.
     - serious
     - The sizing prints every figure with and without C1 at all corners, and
       C1 and M2 are chosen for reasons of the design itself. Fault entries aim
       at ``tia_bw``, ``tia_loop_pm`` and ``tia_zin``. An entry that is not
       caught stays listed with its numbers.
     - partly covered: ``c1_deleted_pm`` is caught on the extracted layout
       (57.3 deg to 58.8 deg without C1, sign-off run of commit 0a00038),
       and ``c1_deleted_layout`` fails LVS. Without C1 the input impedance
       stays inside its row and the bandwidth misses with C1 after
       extraction, so ``c1_deleted_bw`` and ``c1_deleted_zin`` stand as
       misses with their numbers.
   * - R5
     - The fault ``pass_half_fingers`` named no row. With any gate-drive
       margin half the array still regulates, and the droop can move either
       way. Sizing the array to its limit would catch the fault but fail the
       clean design once wiring resistance is added.
     - serious
     - The array carries 500 uA at ss_hot with a gate drive of about 2.2 V,
       about 1.5 times the current at the lowest gate voltage of the driver.
       Half the array then gives about 370 uA to 450 uA at the ss corners and
       fails ``ldo_vout`` at 500 uA for a real reason.
     - partly covered: ``pass_half_fingers`` is caught by ``ldo_droop`` on the
       schematic (25.4 mV to 33.6 mV, over 30 at two corners) and
       ``pass_half_fingers_vout`` misses, because the array is sized for the
       TIA's surge (see S2; sign-off run of commit e166e0c); ``ldo_dc`` prints ``vpg_v``
   * - R6
     - The input stack does not fit 1.14 V at ss_cold, because Vgs4 (0.479 V),
       Vsg2 (0.577 V) and Vdsat6 (0.115 V) add up to 1.171 V. M6 went into
       triode, its current fell from 216 uA to 121 uA, the transimpedance rose
       from 332 ohm to 526 ohm and the input impedance reached 362 ohm.
     - serious
     - At least 150 mV is taken out of the stack (a lower ``p`` with a
       weak-inversion M4 or a resistor R4, and a wide M2 with its body on its
       source). ``sizing.py`` asserts the headroom of M6 and the drop across R2
       at ss_cold.
     - covered on the schematic: the sizing asserts 56 mV above saturation
       for M6 and a 175 mV drop on R2 at ss_cold, and a test compares the
       headroom with the ``tia_op`` bench
   * - R7
     - No output stage driven from ``g`` fit 1.14 V and rejected its supply.
       A pMOS follower sat at 1.178 V at ss_cold, an nMOS follower was cut
       off, and an inverting stage loaded to vdd passed ripple at about 0 dB.
       The TIA core alone rejected 14 dB to 25 dB at 10 MHz.
     - serious
     - A current-mode output stage (a scaled copy of M1, a pMOS mirror and a
       resistor to ground) fits and rejects vtia. The PSRR budget is shared
       between the LDO and this stage, and both shares are printed.
     - open: ``frontend_psrr`` at all corners, with the LDO and TIA rejection
       printed
   * - R8
     - Equation (5) of the plan holds only the C2 pole, but with 0.5 pF at the
       input the crossover is set by the poles at ``in`` and ``g``. At the
       trial point the margin was 52, 53, 48 and 51 degrees and the input
       impedance 329, 340, 288 and 316 ohm (tt, ss_hot, ss_cold, ff_cold), so
       three binding rows failed.
     - serious
     - ``sizing.py`` adds the ``in`` and ``g`` poles, the C1 zero and the real
       r0 of M6 to equations (1) and (5), takes gm and capacitances from kit
       operating points at each corner, and iterates until all rows close.
     - covered on the schematic: the comparison test at tt, and
       ``signoff sim --schematic`` of ``tia_loop``, ``tia_zin`` and ``tia_ac``
       at all corners, where every row is met. The model reads 4 to 10
       degrees below the loop bench.
   * - R9
     - The droop budget needs
       :math:`C_{out} \geq \Delta I / (2 \pi f_{cl} \Delta V)`, which is
       2.4 pF at 1 GHz, 8 pF at 300 MHz and 24 pF at 100 MHz of closed-loop
       bandwidth. That is 1,600 um2 to 16,000 um2 of cap_cmim, and more than
       one MIM device above 5,625 um2 (MIM.g).
     - serious
     - The LDO plan states the budget and closes it at ff_cold with bcs
       capacitors.
     - covered on the schematic: ``ldo_droop`` 14.5 mV to 18.9 mV with
       15.2 pF of COUT and ``ldo_settle`` 3.3 ns to 6.9 ns (sign-off run of commit e166e0c); waits for
       the layout
   * - m1
     - ``frontend_psrr`` and ``ldo_step`` report good figures when vout never
       regulates.
     - minor
     - Benches print no figure outside their working point.
     - covered for ``ldo_step`` by tests/test_bench_ldo.py (an output just
       outside 1.14 V to 1.26 V at each check point prints no figure); open:
       ``frontend_psrr``
   * - m2
     - No bench ramps the rail, so a start-up that never regulates or
       overshoots goes unseen.
     - minor
     - The bench ``ldo_startup`` is added with rows ``ldo_startup_peak`` and
       ``ldo_startup_end``.
     - covered on the schematic: ``ldo_startup_peak`` and
       ``ldo_startup_end`` at the four corners with 1 us and 10 us ramps at
       50 uA and 500 uA, peak equal to the end value within 0.1 mV
       (sign-off run of commit e166e0c); waits for the layout
   * - m3
     - With a triode nMOS as R1 the low-frequency input resistance turned
       negative at the ss corners (positive loop gain above one).
     - minor
     - R1 is an rppd array unless the sizing shows otherwise. Row
       ``tia_rin_lf`` is added with its mismatch twin.
     - covered on the schematic: ``tia_rin_lf`` at least 15.4 ohm and its
       twin at least 23.4 ohm
   * - m4
     - ``tia_op`` could count the bias reference twice.
     - minor
     - The plan defines ``itia_ua``.
     - covered: ``tia_op`` and its stand-in test of the count
   * - m5
     - An ideal current step hides ringing of the LDO, and the PSRR bench
       reads only one bin.
     - minor
     - Row ``ldo_settle`` is added, ``frontend_edge`` loads the LDO with the
       real TIA, and the rms outside the bin is printed.
     - ``ldo_settle`` covered on the schematic (3.3 ns to 6.9 ns, sign-off run of commit e166e0c);
       open: ``frontend_edge`` with the real TIA, and the rms outside the bin
       printed by ``frontend_psrr``
   * - m6
     - The area stretch row holds only with the MIM capacitors placed over
       the devices (C2 with dummies about 2600 um2, inner area about
       3456 um2).
     - minor
     - None. The condition is noted in the plan.
     - measured, missed: the layout with the capacitors over the devices
       is 122.4 um by 101.6 um (sign-off run of commit 0a00038) against
       60 um by 70 um
   * - m7
     - The current budget closes at ff_cold with about 30 uA to spare.
     - minor
     - None. The small margin is noted in the plan.
     - covered on the schematic: 440 uA at ff_cold in the sign-off run of
       ``frontend`` at commit 8b98afa, and 482 uA at the crossing
       ff_hot_high_wcs in the run of ``frontend_own`` at the same commit,
       where the budget is tightest
   * - m8
     - CI was estimated at 35 to 45 minutes on two cores, and the time of the
       extracted transients is unknown.
     - minor
     - CI prints the time of each sign-off run.
     - covered: CI prints the time of each sign-off run
   * - m9
     - The jitter closed at 0.47 ps at ``g``, but the slope at the 1.65 mA
       threshold was 4.7 times lower than the resting transimpedance
       predicts.
     - minor
     - The plan takes the slope from the transient.
     - covered on the schematic: ``tia_jitter`` takes the slope at ``out``
       from the transient, 0.45 ps to 0.56 ps

Seven rows were added to the specification as a result: ``tia_rin_lf`` and
its twin, ``edge_vtia_peak``, ``edge_recovery``, ``ldo_settle``,
``ldo_startup_peak`` and ``ldo_startup_end``.

Findings from a second reading of the plan
------------------------------------------

A second reading of the plan was filed as an issue and added one case.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - S1
     - The TIA output ``out`` is the passive R3/C3 node and will drive a
       comparator input, yet no bench loads it and the plan gives no figure
       for the load. With R3 = 1 kohm and C3 = 50 fF, a comparator gate of
       50 fF plus wiring seen through about 2 kohm pulls the bandwidth down
       from 1.1 GHz to about 0.9 GHz.
     - serious
     - The TIA description states that ``out`` drives 50 fF to ground, and
       every TIA bench attaches it. The change went through a design review
       before it was adopted, which corrected the numbers of the case (see
       below).
     - covered: every TIA bench attaches the 50 fF, and the sizing model
       includes it

Review of the output-load rule
------------------------------

The rule of S1 was given, with the plan and the specification, to a reviewer
who had no part in it. The reviewer worked the cases with ngspice decks of
ideal elements, one deck on the kit's pMOS model for the input capacitance,
and hand calculations for the noise bandwidth, the supply rejection, the
current budget and the wiring. The faults below were found, and the Output load
section of the TIA description was written with them.

.. list-table::
   :header-rows: 1
   :widths: 5 40 35 20

   * - id
     - failing case
     - handling
     - covered by
   * - S1.1
     - The numbers of the case were wrong. ``out`` is fed by a current into
       the load resistor RL, so the filter pole is 1/(2 pi (RL + R3) C3),
       1.59 GHz for 1 kohm, 1 kohm and 50 fF. The load adds to C3, the time
       constant goes from 100 ps to 200 ps, and a TIA at 1.1 GHz unloaded
       falls to about 0.69 GHz.
     - The corrected figures are recorded here and in the TIA description.
     - this table
   * - S1.2
     - The sizing was left unchanged, so it would predict about 1.1 GHz where
       the loaded ``tia_ac`` reads about 0.69 GHz.
     - The sizing predicts the bandwidth with the load, from
       (RL + R3)(C3 + 50 fF) and the pole of the output mirror node.
     - covered: the sizing model includes the load, and a test compares its
       crossover with the loop bench
   * - S1.3
     - Holding 1 GHz with C3 = 50 fF needs RL of 574 ohm or less, which at
       the same transimpedance takes 1.74 times the output-stage current,
       about 37 uA more for a 50 uA stage and about 507 uA at ff_cold against
       the 500 uA limit. Removing C3 or R3 holds about 1.05 GHz at no cost.
       RL + R3 must stay below about 1.96 kohm in every case.
     - The sizing prints both ways (lower RL, or smaller C3 or R3) and the
       choice is made there with the current budget.
     - covered on the schematic: the lower RL was taken, with 430 uA at
       ff_cold and at least 1.06 GHz
   * - S1.4
     - 50 fF is not an estimate of the comparator input. The thin-oxide
       capacitance is about 17 fF/um2, and a pMOS pair sized for low flicker
       noise (W 20 um, L 0.5 um) presents about 76 fF with its Miller part.
     - 50 fF is stated as a ceiling that the comparator input plus its wiring
       must meet.
     - open: the comparator rows of the next release
   * - S1.5
     - The load lowers the output noise more than the slope, so the jitter
       figure improves with it, and a lighter real load gives more jitter.
     - ``tia_jitter`` prints the figure with the load, and also without it.
     - covered: ``jitter_ps`` and ``jitter_noload_ps``
   * - S1.6
     - The first wording tied the load to the benches that measure ``out``,
       which left ``tia_loop`` and ``tia_zin`` unclear.
     - Every TIA bench attaches the load, because a capacitor on ``out``
       changes nothing in ``tia_op``.
     - covered: every TIA bench

Cases that held in the same review: the load moves the 10 MHz bin of
``frontend_psrr`` by less than 0.001 dB, a 200 ps time constant is small
against the 50 ns recovery of ``frontend_edge``, and no row of the
specification must be measured without the load.

Review of four departures from the plan
---------------------------------------

Four choices of the design that depart from the plan were given, with the plan
and the specification, to a reviewer who had no part in them. The reviewer ran
ngspice on copies of the TIA netlist at the four corners in seven variants,
with 16-sample mismatch at ss_cold and ss_hot, and reasoned about the rest.

.. list-table::
   :header-rows: 1
   :widths: 5 40 35 20

   * - id
     - failing case
     - handling
     - covered by
   * - D1
     - The pair has a sixth port ``body``. A five-port call fails loudly,
       but an nMOS pair with ``body`` wired to ``tail`` simulates without
       complaint while on silicon it shorts ``tail`` to ground.
     - The datasheet states that ``body`` of an nMOS pair is the block's
       ground.
     - the datasheet; LVS of the block once it is drawn
   * - D2
     - M9 carries the input resistance at ss_cold: without it
       ``rin_1khz_ohm`` falls to 1.3 ohm. A 10 mV offset on its gate moves it
       between 14.6 ohm and 16.2 ohm, and 16 mismatch samples at ss_cold give
       14.8 ohm to 15.9 ohm. The well of M3 costs about 1 % of bandwidth at
       ss_hot if it adds 40 fF.
     - Kept. The TIA description says that the row depends on M9 and that
       the bias generator must hold its current.
     - partly covered: ``tia_rin_lf`` holds after extraction (27.7 ohm at
       ss_cold, sign-off run of commit 0a00038); open: the bias generator's
       rows
   * - D3
     - The model's bandwidth reads up to 8 % high, and its 1.0 GHz target
       never bound, so the sizing accepted C1 from 251 fF to 334 fF, where
       ``tia_ac`` reads 1.013 GHz down to 0.948 GHz at ss_hot. At 251 fF, 4 of
       16 mismatch samples at ss_hot fell below 1 GHz.
     - The bandwidth target on the model is now 1.1 GHz and the margin target
       54 degrees, which brings C1 to 208 fF. ``tia_ac`` then reads
       1.058 GHz at ss_hot and ``tia_loop`` at least 63.4 degrees.
     - covered on the schematic: the sign-off's schematic items
   * - D4
     - Rows under the project's own key gate nothing, so deleting one changes
       no verdict. Four faults of the plan stand only there, and the guard-ring
       check of the TIA and the LDO is listed nowhere, because ``make rings``
       takes only the primitives.
     - The pending rows of the TIA layout and the LDO now name the guard-ring
       check, and the faults keep their rows until they can be written as
       ``[[fault]]`` entries with the parts they test.
     - partly covered: ``make rings`` takes the TIA with its stated 270
       devices and 11 rings, and ``ring_removed_tia`` and
       ``c1_deleted_layout`` are ``[[fault]]`` entries caught in the sign-off
       run of commit a1684e1; open: the LDO

Review of the revised plan
--------------------------

The plan's TIA sizing (the role of C1, the margin for the layout and the output
stage) and its LDO section were revised once the first sized TIA existed on the
schematic and a short feasibility probe of the LDO had been run. The revision
was given, with the requirements and the locked specification, to a reviewer
who had no part in it. The reviewer worked cases through it with short ngspice
decks of the output stage and the pass device on the kit's models, not with the
project's netlists, and the plan was fixed as listed below. No finding led to
an easier limit. One binding row, ``edge_vtia_droop``, was added to the
specification.

The ids S1 to S3 are the review's own, so S1 here is not the output-load case
of the second reading. The review gives its minor findings no ids, and they are
numbered n1 to n4 here.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - S1
     - The current-mode output stage follows the avalanche. With M5 a scaled
       copy of M1 and a mirror gain of two, the supply current of the TIA
       rises on every edge by 0.9 mA at tt and by 0.3 mA to 1.9 mA across the
       corners. On the LDO budget of the plan (15 pF, 15 mS) that is 87 mV to
       125 mV of droop at ff_cold, and the overshoot at the quench takes vtia
       from 1.26 V to between 1.35 V and 1.39 V, above the 1.32 V of
       ``edge_vtia_peak``. At ss_hot the pass array carries 0.75 mA at its
       extreme gate voltage, less than the 0.8 mA to 1.6 mA that the TIA
       draws, so the LDO drops out for the 10 ns hold, vtia falls towards
       ``in`` and M6 conducts in reverse.
     - serious
     - The peak supply current of the TIA on the edge becomes an output of
       the sizing and is bounded inside the TIA, by an output stage with a
       fixed total current or by a clamp that keeps the swing the comparator
       needs. The droop budget, the pass array and the sink path of the LDO
       are sized from that peak. The row ``edge_vtia_droop`` holds the fall
       of the TIA supply on the avalanche edge to the 30 mV of ``ldo_droop``,
       because the edge is the real load step that the TIA puts on the LDO.
       ``frontend_edge`` prints the peak supply current of the TIA and prints
       no figure while ``in`` is above vtia.
     - partly covered: the output stage's mirror draws its supply through
       the clamp M10, the sizing asserts the surge, and ``tia_edge`` with the
       own row ``tia_edge_surge`` (450 uA) gives 309 uA to 454 uA with a 1 ns
       quench at every corner and crossing on the extracted netlist, over the
       bound at ff_hot_high_wcs (sign-off run of ``frontend_own`` at commit
       2ff8ac6). With a 0.1 ns quench a spike reaches 819 uA to 970 uA. Both
       stand in the pending list. Open: ``frontend_edge`` with the rows
       ``edge_vtia_droop``, ``edge_vtia_peak`` and ``edge_recovery``
   * - S2
     - ``pass_half_fingers`` is caught by ``ldo_vout`` at 500 uA only while
       the pass array is too small for the edge current. An array sized for
       1.5 times 0.8 mA (about 18 um) still carries 0.6 mA at ss_hot and
       0.72 mA at ss_cold with half its fingers, so ``ldo_vout`` passes and
       the fault is missed. Keeping the array small enough to catch it would
       weaken the design.
     - serious
     - The array is sized from the peak current of the TIA first. The fault
       then aims at the row that the halved array really fails at that size
       (``ldo_vout`` at 500 uA, or ``edge_vtia_droop`` at ss_hot), with one
       named entry for each row tried. An entry that is not caught stays
       listed with its numbers.
     - partly covered: the array is sized from the TIA's peak (72 fingers,
       1.63 mA to 1.85 mA standing), so the halved array still regulates at
       500 uA and ``pass_half_fingers_vout`` is listed as a miss; the entry
       ``pass_half_fingers`` catches it through ``ldo_droop`` on the
       schematic (sign-off run of commit e166e0c); the entry against ``edge_vtia_droop`` waits for
       ``frontend_edge``. The tests of the pass array still hold the size of
       R5 (500 uA at ss_hot with 2.2 V of gate drive), which this finding
       replaces.
   * - S3
     - ``ldo_startup`` loaded by an ideal ``{iload}`` current source has no
       physical state while the rail is at 0 V. With 500 uA the operating
       point puts ``vout`` at -33.5 V, and ``vout`` crosses 0 V only 0.82 us
       into a 1 us ramp, so the start-up figures mean nothing in either
       direction.
     - serious
     - The start-up load collapses with the voltage (a resistor of
       1.2 V / iload, or a source limited by ``vout``), and one start-up run
       uses the TIA as the load.
     - covered on the schematic: ``ldo_startup`` with a resistive load, and
       ``ldo_startup_tia`` with the TIA as the load and the project's rows
       ``ldo_startup_tia_peak`` and ``ldo_startup_tia_end``; waits for the
       layout
   * - n1
     - The pass widths quoted in the plan (about 8 um at 2.2 V of gate drive
       and 22 um at 1.5 V) carry 1.0 times the current. The rule of 1.5 times
       makes them about 11.5 um and 33 um.
     - minor
     - The widths are corrected in the plan.
     - covered: the LDO sizing checks that the array carries at least 1.5
       times the TIA's peak with its gate at the lowest voltage of its driver
       (82 to 222 times), and ``ldo_dc`` prints ``vpg_v``
   * - n2
     - To sink 13 mA at ss_hot with ``in`` at 1.1 V, M1 at 40/0.13 needs
       ``g`` at 1.19 V, above the 1.14 V supply.
     - minor
     - ``sizing.py`` asserts that M1 sinks 13 mA at ss_hot with ``g`` below
       vtia. The sized M1 is 90/0.13.
     - covered on the schematic: the sizing asserts at ss_hot that M1 takes
       at least 97 % of a 13 mA input with ``g`` and ``in`` below vtia (12.95 mA,
       ``g`` at 0.97 V against 1.14 V in ``make sizing`` at commit 8b98afa), and
       ``tia_edge`` prints ``in_margin_mv`` at every corner
   * - n3
     - The series-shunt LDO needs a standing current of at least the load
       step plus the surge of the TIA on the edge, and its pass array must
       carry that sum.
     - minor
     - The LDO is sized for the sum.
     - covered in the sizing: the standing current carries the TIA's peak of
       888.5 uA (its worst rest current plus the 450 uA bound) with the shunt
       at the current that holds the model's droop for the surge to 25 mV;
       open: ``frontend_edge``
   * - n4
     - A clamp on the output mirror that bounds the surge also bounds the
       swing at ``out``.
     - minor
     - The clamp level is set from the threshold of the comparator at a
       1.65 mA input.
     - covered on the schematic: the sizing chose a clamp and asserts that
       its level stays at least 5 % above the output at the 1.65 mA threshold
       at every corner and crossing (1.055 at ff_hot_high_wcs, ``make sizing``
       at commit 8b98afa); ``tia_jitter`` takes its slope at that threshold

Review of the chosen LDO
------------------------

The series-shunt LDO was examined before its detailed sizing by one reading
that had no part in the design. It had the specification's limits, the plan,
the earlier findings and the chosen topology as a scratch schematic with raw
kit devices (pass array mirrored to about 1.2 mA, thin-oxide flipped-voltage
follower shunt with its lead network, slow hv loop on the follower's gate).
It worked the cases below in ngspice on that schematic, with ideal resistors
and capacitors scaled by hand to the kit's corners, and ran no layout and no
``signoff``. The product differs from the scratch schematic in the points that
the table names (shunt compensation, thin bias, pass array), and every figure
in the last column comes from the product netlist.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - L1
     - The rail reached vout through the shunt's bias: the sink at ``x``
       was mirrored from a current that an hv pMOS on the pass gate took from
       ``vin``, and the pass gate lags the rail. Rejection from ``vin`` to
       ``vout`` was 23.1 dB to 25.4 dB at 10 MHz and 14 dB to 19 dB at 100 MHz
       to 300 MHz, at the four corners and seven crossings.
     - serious
     - The thin bias ``nb`` and the cascode bias ``vcn`` come from ``vout``
       through the pMOS mirror MQ, MQF and MQC, fed by the hv nMOS MG off the
       reference. A second fix that the reading tried, a thin diode stacked
       under the reference, raised the start-up peak to 1.39 V to 1.40 V.
     - covered on the schematic in part: ``ldo_psrr`` with the project's
       row ``ldo_psrr_10mhz`` (at least 30 dB, the LDO alone) gives 38.3 dB
       to 43.5 dB at 10 MHz and prints 23.6 dB to 26.6 dB at 200 MHz;
       ``psrr_10mhz`` waits for ``frontend_psrr``
   * - L2
     - The shunt loop's margin was 34.6 deg to 38.4 deg at 0 A to 50 uA and
       fell by about 5 deg for every 50 fF of wiring at ``x``. A voltage
       probe had overstated it, because the gate of MN does not load ``x``
       lightly at the crossover.
     - serious
     - MS and its sink doubled, MN halved to 40/0.13, RZ lowered to 4 kohm
       and CZ raised to 2 pF, so that the pole of ``x`` sits well above the
       crossover. The droop rose by about 2 mV.
     - ``ldo_loop`` with the project's row ``ldo_loop_pm`` (at least 45 deg)
       at 16 corners and crossings; tests/test_ldo_loop.py compares the probe
       with the closed-loop output impedance
   * - L3
     - The standing current is 1.3 mA to 1.5 mA at 50 uA, three times the
       TIA's own current, against the plan's wish that it stay well below.
     - serious
     - None. A series-shunt stage must carry the TIA's peak plus the shunt's
       least current, so its standing current cannot fall below the TIA's
       peak of 0.89 mA. The topology study records the cost beside the
       follower's 0.43 mA to 0.49 mA, which misses the start-up peak. The
       sizing now sets the standing current from the droop of the TIA's
       surge (1.63 mA to 1.85 mA).
     - open: the plan's sentence does not hold for this topology; the
       quiescent current is printed by ``ldo_dc``
   * - L4
     - After an overload is released, ``vout`` overshoots far above 1.32 V:
       the slow loop winds ``vgs`` up to about 1.6 V while ``vout`` is held
       low, and the shunt stays off until ``vout`` reaches ``vgs`` plus the
       source-gate voltage of MS. With 600 ohm held for 1 us the peak was
       2.19 V to 2.41 V.
     - serious
     - Not fixed. A clamp from ``vgs`` to ``x`` was tried and latched the
       LDO at 0.05 V after the overload, because the thin bias from ``vout``
       vanishes with it and the clamp then lifts ``x``. The overload lies
       beyond the TIA's bounded peak.
     - open: ``ldo_overload`` with the project's row ``ldo_overload_peak``,
       2.22 V to 2.41 V on the schematic, listed in ``signoff/pending``
   * - L5
     - Under a steady overload or a short, MS sees up to 1.64 V from gate to
       drain and 1.62 V from gate to source.
     - serious
     - The same cause as L4.
     - open, with L4
   * - L6
     - The slow loop's gain is only 18 dB to 28 dB, because the load mirror's
       output sits at ``vgs`` (0.37 V to 0.46 V) while its diode sits at
       0.92 V to 1.01 V, so ``vout`` lies 13 mV to 24 mV high. Over 64
       samples ``vout`` spans 1.192 V to 1.241 V.
     - minor
     - None yet. The offset is inside ``ldo_vout``.
     - ``ldo_vout`` and ``ldo_vout_mc``; the sizing prints the offset of the
       pair
   * - L7
     - ``pass_half_fingers`` against ``ldo_vout`` is missed: the halved
       array still regulates at 500 uA.
     - minor
     - The fault has a second entry against ``ldo_droop``, and the row that
       the plan names for an array sized for the edge is
       ``edge_vtia_droop``.
     - ``pass_half_fingers`` and ``pass_half_fingers_vout`` in
       ``signoff/frontend.toml``
   * - L8
     - The thin mirror that feeds MS ran at 5 to 5.7 times its reference,
       not 4, because its two sides had different finger widths.
     - minor
     - In the product the sink is the cascoded mirror primitive, whose two
       sides share one finger width.
     - the sizing's hand and operating-point currents of MS (within 3 %)
   * - L9
     - A 0.6 V rail step in 1 ns took ``vout`` to 1.304 V to 1.313 V.
     - minor
     - The same cause as L1.
     - with L1

Cases that the reading ran without a fault: headroom at ss_hot from a 3.0 V
rail (the least saturation margin was the load mirror's output, 61 mV); light
load at ss_cold down to 0 A; start-up from 1 us and 10 us ramps at 50 uA and
500 uA and with ``ibias`` or ``vref`` arriving 5 us late, a 100 ns ramp and
brown-outs to 1.5 V and 1.2 V, with no second stable state; the avalanche as a
current load at the four corners, with a 0.1 ns quench spike of 0.97 mA and
of 1.42 mA and with 201 uA returned into the supply (droop 11.8 mV to 18.6 mV,
peak at most 1.244 V); the slow loop's margin (90 deg to 96 deg).

Finding after the sign-off
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - A1
     - At ss_cold the LDO gives the TIA 1.21 V, not vtia's 1.14 V, and the
       extracted loop margin fell to 59.55 deg.
     - minor
     - C2 0.75 pF, and a probe on the LDO.
     - ``tia_loop_pm_ldo``, 60.77 to 62.28 deg (commit a9b2fd1)
   * - A2
     - At ff_cold the LDO gives the TIA 1.207 V, not vtia's 1.26 V, and the
       extracted bandwidth fell to 0.991 GHz.
     - minor
     - R3 100 ohm, and tia_ac on the LDO.
     - ``tia_bw_ldo``, 1.016 GHz (commit d6bbc18)

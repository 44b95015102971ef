Primitives
==========

Every primitive is drawn by a Python generator that writes a Magic Tcl script
and runs it in batch with the kit's rc file, in a run folder of its own. Single
transistors come from the kit's device generator (``sg13g2::sg13_lv_nmos`` and
its pMOS and hv twins). Finger order, dummies, straps, vias, rings and ports
are drawn by checkercell. The same parameter object feeds the netlist writer
and the layout writer, which are separate code paths, so LVS compares two
independent views.

``python3 -m checkercell.build CELL`` writes, for each cell:

.. list-table::
   :header-rows: 1

   * - view
     - file
   * - schematic netlist, one subcircuit
     - ``build/spice/CELL.spice``
   * - Magic layout with its device cells
     - ``build/mag/CELL/``
   * - GDS
     - ``build/gds/CELL.gds``
   * - xschem symbol, also committed
     - ``build/xschem/CELL.sym``, ``xschem/CELL.sym``

Ports are labelled on metal in the top cell. The kit minimum length is
0.13 um for the lv devices and 0.45 um for the hv devices. The parameter
ranges given in the tables below are those that the parameter sweep draws
from.

Symbols
-------

Each symbol in ``xschem/`` has no schematic behind it. Its ``spice_sym_def``
attribute includes the cell's own netlist. An instance netlists to a line ``x1
nets CELL`` and one ``.include`` of ``build/spice/CELL.spice``, and its nets
follow the port order of that file's ``.subckt`` line. The netlist is looked up
relative to the symbol, in ``../build/spice/`` of the same checkout, which must
have been built with ``make``. Because the symbol finds its own folder through
the xschem library path, ``xschem/`` must be on that path and the symbol is
placed by its bare name, for example ``mirror_cas.sym``. The kit's xschemrc
adds the folders named in the environment variable ``XSCHEM_USER_LIBRARY_PATH``
to that path. The copies in ``build/xschem/`` are written only for comparison
with the committed ones and are not meant to be placed. Note that xschem 3.4.7
writes the include even when the netlist file is missing, and the fault shows
only when ngspice reads the deck.

Routing scheme
--------------

Transistors are placed in rows of units. A unit is one kit device with an even
number of fingers, so that it starts and ends on its source. Gates are
contacted at the top only. Every source and drain column carries a Metal2 strap
that runs down to a Metal3 track of its net below the row, and every unit's
gate bar rises on Metal2 to a Metal3 track above the row. Tracks of the same
net are joined by Metal4 spines in channels at both sides of the rows. Dummy
units have gate, source and drain on the rail, which LVS drops as shorted
devices.

Guard ring
----------

``checkercell.cells.ring`` draws a closed tap ring, contacted along its whole
length and covered by Metal1. A p+ ring sits in the substrate. An n+ ring sits
in an nwell that covers the ring and everything inside it. The hv kinds use the
hv tap layers.

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - ``tie``
     - the ring's Metal1

.. list-table::
   :header-rows: 1

   * - parameter
     - default
     - meaning
   * - ``kind``
     - ``p``
     - ``p`` for a substrate ring, ``n`` for a ring in nwell
   * - ``hv``
     - false
     - hv tap layers
   * - ``width``, ``height``
     - 10 um
     - opening inside the ring, at least 2 um
   * - ``tap``
     - 0.36 um
     - ring width, at least 0.36 um

Inside a primitive the ring is drawn 0.8 um outside the rows and tied to the
rail track at both sides through a Metal1 tab and a Via1/Via2 stack. The ring
check ``python3 -m checkercell.checks.rings FILE.gds`` fails unless every MOS
device of the top cell lies inside a closed ring of the kind its body needs,
with no point of the ring more than 1 um from a contact, tied to a port label.

Cascoded current mirror
-----------------------

``checkercell.cells.mirror`` draws a wide-swing cascoded mirror. The mirror
transistors M1 (reference) and M2 (output) share their gate on ``iref``, the
cascodes M3 and M4 share their gate on ``vcas``, and the reference current
enters the drain of M3. The mirror row holds M1 and M2 in common centroid, the
cascode row above it holds M3 and M4 in the same order, and both rows end in a
dummy unit at each side. The cell is drawn inside its own ring tied to
``rail``. Every device type of the kit can be used. For a pMOS mirror
``rail`` is the positive supply and the ring is an n+ ring in nwell.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - ``iref``
     - input
     - reference current, also the mirror gate
   * - ``iout``
     - output
     - output current
   * - ``vcas``
     - input
     - cascode gate bias
   * - ``rail``
     - supply
     - sources of M1 and M2, bodies, dummies and ring

.. list-table::
   :header-rows: 1

   * - parameter
     - default
     - meaning
   * - ``device``
     - ``sg13_lv_nmos``
     - kit device of every transistor, any of the four
   * - ``w``, ``l``
     - 4 um, 4 um
     - finger width (1 um to 8 um) and length (kit minimum to 4 um) of M1 and M2
   * - ``w_cas``, ``l_cas``
     - 16 um, 2 um
     - finger width (1 um to 16 um) and length (kit minimum to 4 um) of M3 and M4
   * - ``nf``
     - 2
     - fingers per unit, 2 or 4
   * - ``units``, ``out_units``
     - 2, 2
     - units of the reference and output side (1 to 3 each), which set the ratio
   * - ``guard``
     - true
     - draw the ring

The units follow a common-centroid order that is mirror-symmetric where both
counts are even. The reference instance ``mirror_cas`` uses the defaults, so
each of M1 to M4 has 4 fingers. Its rows read, left to right:

.. list-table::
   :header-rows: 1

   * - row
     - dummy
     - unit 1
     - unit 2
     - unit 3
     - unit 4
     - dummy
   * - cascode (16/2 fingers)
     - D
     - M3
     - M4
     - M4
     - M3
     - D
   * - mirror (4/4 fingers)
     - D
     - M1
     - M2
     - M2
     - M1
     - D

.. list-table::
   :header-rows: 1

   * - device
     - W (um)
     - L (um)
     - fingers
   * - M1, M2
     - 16
     - 4
     - 4
   * - M3, M4
     - 64
     - 2
     - 4

The cell measures 63.74 um by 35.20 um (2243.6 um2). The same generator also
builds ``mirror_cas_p`` (sg13_lv_pmos), ``mirror_cas_hvn`` (sg13_hv_nmos) and
``mirror_cas_hvp`` (sg13_hv_pmos) with the same sizes. Sign-off runs DRC, LVS
and extraction on all four, and the bench on ``mirror_cas``.

Design notes
~~~~~~~~~~~~

With the kit's low threshold (about 0.25 V to 0.3 V for these sizes) the mirror
gate sits only a little above the two saturation voltages that the stack
needs, so the cascode bias has a narrow window. Within it both M1 and M3 are
saturated. Below it M1 drops into triode, and above it M3 does, and either
sets the drains of M1 and M2 apart, which the output conductance turns into
ratio error. M1 and M2 are long (4 um) to keep their output conductance low,
and M3 and M4 are wide so that their gate voltage, and with it the drain
voltage of M1 and M2, stays close to the mirror gate.

Bench ``mirror_dc``
~~~~~~~~~~~~~~~~~~~

The bench drives 50 uA from ``vdd`` into ``iref``, holds ``iout`` at vdd/2 with
a voltage source and holds ``vcas`` 0.15 V above the mirror gate with an ideal
level shift, which keeps both stacks in their window at every corner. The
ratio error is taken from the operating point and the output resistance from
an ac analysis at 1 Hz. The deck stops without a figure when ``iref`` is
within 0.1 V of the supply or below 0.2 V. Because a 0.1 % current difference
is below ngspice's default tolerance, the configuration sets
``reltol=1e-6``.

Sign-off figures
~~~~~~~~~~~~~~~~

Extracted figures are from ``signoff run signoff/primitives.toml`` (parasitics
``rc``) in the CI run of commit 2207a3e. Schematic figures are from
``signoff sim signoff/primitives.toml mirror_dc --schematic`` at the same
commit.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - netlist
     - tt
     - ss_hot
     - ff_cold
   * - ``ratio_err_pct`` (%)
     - at most 1
     - extracted
     - 0.153
     - 0.056
     - 0.245
   * - ``ratio_err_pct`` (%)
     - at most 1
     - schematic
     - 0.100
     - 0.014
     - 0.178
   * - ``rout_mohm`` (Mohm)
     - at least 1
     - extracted
     - 2.64
     - 1.85
     - 2.90
   * - ``rout_mohm`` (Mohm)
     - at least 1
     - schematic
     - 2.66
     - 1.88
     - 2.91

The same run passed DRC, LVS and extraction on the four mirror cells, the
guard-ring check passed on all four, and the planted fault ``ring_removed``
(the mirror drawn without its ring) was caught by the ring check.

Common-centroid differential pair
---------------------------------

``checkercell.cells.diffpair`` draws two matched transistors MA and MB with a
common source ``tail``. The device with its gate on ``inp`` has its drain on
``outp``. Two arrangements are offered. The cross-coupled quad (style
``quad``) places A B over B A in two rows, so that the cell is mirror-symmetric
about its vertical axis with A and B exchanged, and the source strap, the
ports and every wire of A have their mirror image in B. ABBA in one row
(style ``abba``) is shorter. Its units fall into pairs of one A and one B unit
(A B and B A for two units per side), and each pair has its own piece of the
Metal3 tail track. A Via3 in the gap between the two units of a pair ties that
piece to a Metal4 bar over the track, and the middle of the bar is the
``tail`` port. A and B of a pair are mirror images about their feed, so they
see the same strap resistance wherever the pair sits in the row. Every row
ends in a dummy unit at each side, with gate, source and drain on ``body``.
Port labels sit at the middle of their tracks, and in ABBA the ``tail`` label
sits at the middle of the Metal4 bar. A block must connect ``tail`` on that
bar. The Metal4 spines at the sides carry ``tail`` too, but a feed there
reaches the outer pair from its end and unbalances it.

The plan gives the pair the ports ``inp``, ``inn``, ``outp``, ``outn`` and
``tail``. A sixth port ``body`` carries the bodies, the dummies and the ring,
because an nMOS body is the substrate and no other port can tie it. In an
nMOS pair ``body`` must be the block's ground. A schematic that ties it to
``tail`` simulates, but the drawn ring shorts ``tail`` to the substrate.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - ``inp``, ``inn``
     - input
     - gates of MA and MB
   * - ``outp``, ``outn``
     - output
     - drains of MA and MB
   * - ``tail``
     - supply
     - common source
   * - ``body``
     - supply
     - bodies, dummies and ring

.. list-table::
   :header-rows: 1

   * - parameter
     - default
     - meaning
   * - ``device``
     - ``sg13_lv_nmos``
     - kit device, any of the four
   * - ``w``, ``l``
     - 4 um, 4 um
     - finger width (1 um to 8 um) and length (kit minimum to 4 um)
   * - ``nf``
     - 2
     - fingers per unit, 2 or 4
   * - ``units``
     - 2
     - units per side, 2 or 4 for the quad, 1 to 4 for ABBA
   * - ``style``
     - ``quad``
     - ``quad`` or ``abba``
   * - ``guard``
     - true
     - draw the ring

The reference instance ``diffpair_cc`` is the nMOS quad with the defaults, so
MA and MB are each 16 um / 4 um in 4 fingers:

.. list-table::
   :header-rows: 1

   * - row
     - dummy
     - unit 1
     - unit 2
     - dummy
   * - top
     - D
     - MB
     - MA
     - D
   * - bottom
     - D
     - MA
     - MB
     - D

The cell covers 1189.2 um2. The configuration also signs off the layout views
of ``diffpair_abba_p`` (sg13_lv_pmos, ABBA), ``diffpair_cc_hvn``
(sg13_hv_nmos, quad) and ``diffpair_abba_hvp`` (sg13_hv_pmos, ABBA). The
project's own configuration ``signoff/own.toml`` signs off
``diffpair_abba_n``, the same nMOS devices as ``diffpair_cc`` in one ABBA row
(898.8 um2), with a row on its offset.

Bench ``diffpair_dc``
~~~~~~~~~~~~~~~~~~~~~

The bench sinks 50 uA from ``tail``, holds both drains at vdd, drives ``inp``
and ``inn`` symmetrically about vdd/2 and sweeps ``inp - inn`` from -10 mV to
10 mV. ``vos_mv`` is the input at which the two drain currents are equal, and
``vos_abs_mv`` is its magnitude. The deck prints nothing when the tail node is
below 0.05 V, when either drain carries less than 20 % of the tail current,
when the drain currents add up to less than 98 % of it, when the currents do
not cross within the sweep, or when the output current falls as ``inp`` rises
(a pair wired backwards).

Offset and mismatch
~~~~~~~~~~~~~~~~~~~

The kit gives the threshold mismatch of one device as
sg13g2_lv_nmos_delvto_mm / sqrt(W L), with 3.9 mV um for sg13_lv_nmos
(2.2 mV um for sg13_lv_pmos, 7.0 mV um for sg13_hv_nmos, 4.5 mV um for
sg13_hv_pmos). For the drawn 16 um x 4 um per side this is 0.49 mV per
device and 0.69 mV for the pair. The current-factor mismatch (0.5 % um) adds
about 0.05 mV at this bias and is left out. Simulated over 16 samples at tt,
the standard deviation of ``vos_mv`` is 0.53 mV on the schematic and 0.66 mV
after extraction, where each finger draws its own mismatch. The standard
deviation of 16 samples scatters by about 18 %, so both agree with the
prediction.

The systematic offset of the extracted quad is below 0.04 uV at every corner,
because its wiring is mirror-symmetric.

ABBA offset
~~~~~~~~~~~

The bench ``diffpair_abba_dc`` is ``diffpair_dc`` with ``diffpair_abba_n`` as
the device under test. The own configuration holds its ``vos_abs_mv`` at
0.001 mV (1 uV) or less at the three corners of the specification, extracted
with ``rc``. This bar is the project's own. The specification's 0.1 mV applies
to ``diffpair_cc``, and the quad reaches nanovolts, so 1 uV is what a strap of
equal resistance for both halves is expected to reach.

Drawn with one Metal3 tail track and the port at its middle, the row fed the
inner B units over less strap than the outer A units, and the offset was
15.3 uV to 15.7 uV, with ``inp`` above ``inn`` at balance. With the strap split
into pairs as described above it is 0.41 uV to 0.49 uV, of the same sign. The
remainder comes from the drain tracks, not from the strap. The outer A units
reach the ``outp`` label over 16.39 ohm each and the inner B units reach the
``outn`` label over 13.96 ohm, and with both ports held at vdd the output
conductance turns the difference in drain voltage into offset. The tt deck of
the run at commit 0ba673b, run again in ngspice with the two ``outp``
resistors of the extracted netlist set to 13.96 ohm, gives -0.002 uV.

Extracted figures are from ``signoff run signoff/own.toml`` at commit 5a2e037
(one track) and from ``make signoff`` at commit 0ba673b (split strap). The
schematic figures are from ``signoff sim signoff/own.toml diffpair_abba_dc
--schematic`` at commit 0ba673b. All values are ``vos_abs_mv`` in uV.

.. list-table::
   :header-rows: 1

   * - strap
     - own limit
     - netlist
     - tt
     - ss_hot
     - ff_cold
   * - one track, port at its middle
     - at most 1
     - extracted
     - 15.48
     - 15.69
     - 15.28
   * - split into pairs
     - at most 1
     - extracted
     - 0.451
     - 0.491
     - 0.408
   * - split into pairs
     - at most 1
     - schematic
     - 3.6e-6
     - 2.5e-6
     - 5.6e-6

At both commits ``signoff run signoff/primitives.toml`` passed, with DRC and
LVS clean on every cell, and gave the same quad figures to every printed
digit, which round to those in the table below. The own configuration passed
DRC and LVS on ``diffpair_abba_n`` at both commits, and ``make rings`` passed
on every catalogue cell at commit 0ba673b.

Sign-off figures
~~~~~~~~~~~~~~~~

Extracted figures are from ``signoff run signoff/primitives.toml`` at commit
ede3d8f, schematic figures from ``signoff sim signoff/primitives.toml
diffpair_dc --schematic`` at the same commit.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - netlist
     - tt
     - ss_hot
     - ff_cold
   * - ``vos_abs_mv`` (mV)
     - at most 0.1
     - extracted
     - 3.1e-5
     - 3.3e-5
     - 2.8e-5
   * - ``vos_abs_mv`` (mV)
     - at most 0.1
     - schematic
     - 3.6e-9
     - 2.5e-9
     - 5.6e-9
   * - sigma of ``vos_mv`` (mV), 16 samples
     - at most 1.5
     - extracted
     - 0.66
     -
     -
   * - sigma of ``vos_mv`` (mV), 16 samples
     - at most 1.5
     - schematic
     - 0.53
     -
     -

rppd array
----------

``checkercell.cells.rppd`` draws two resistors A and B of equal nominal value
as unit rppd resistors in one row, interleaved in common-centroid order, with
a dummy unit at each end. The whole row is one call of the kit's rppd
generator with ``bar 0`` (the default bar trips CntB.h1) and without its own
guard, so the implant and salicide-block layers are merged across the row.
Magic writes rppd without EXTBlock (111/0), so the generator adds it after the
GDS is written, as the union of SalBlock and pSD around the bodies, the shape
that the kit's own rppd cell uses. Units of one resistor are joined in series
(a zigzag over Metal3 tracks above and below the row, two via2 cuts at each
landing) or in parallel. The four ends reach their ports over identical Metal2
straps. Each dummy is shorted over its body and tied to the next unit, so LVS
drops it. The cell has no ring, because no port could tie one.

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - ``a1``, ``a2``
     - ends of resistor A
   * - ``b1``, ``b2``
     - ends of resistor B

.. list-table::
   :header-rows: 1

   * - parameter
     - default
     - meaning
   * - ``w``, ``l``
     - 1 um, 5 um
     - unit width (0.5 um to 2 um) and length (0.5 um to 10 um)
   * - ``units``, ``units_b``
     - 4, 4
     - units of A and B, 1 to 6 each
   * - ``join``
     - ``series``
     - ``series`` or ``parallel``
   * - ``dummies``
     - true
     - a dummy unit at each end

The reference instance ``rppd_array`` uses the defaults. Its row reads
D A B A B B A B A D, and the cell measures 14.72 um by 10.01 um (147.35 um2).
Each resistor is 5418 ohm at tt in the schematic.

Bench ``rppd_dc`` drives both resistors from vdd to ground with the bodies on
the grounded substrate and prints ``ratio_err_pct``, which is ``|RA/RB - 1|`` x 100. It
prints nothing when the operating point fails or a resistance lies outside
10 ohm to 10 Mohm.

Every wiring element of A has a twin in B, so the ratio error comes only from
the difference in wiring. From the resistance section of the kit's Magic
extraction rules (Metal3 0.088 ohm/sq), A carries 2.96 um more of 0.4 um
Metal3 track (0.65 ohm) and B slightly longer risers (0.31 ohm), a difference
of 0.34 ohm against about 5.5 kohm, or 0.006 %. The extracted figure at tt is
0.0063 %. Magic's resistance extraction ran on this cell without fault, so it
is extracted with ``rc`` like the other primitives. The figures below are from
``signoff run signoff/primitives.toml`` at commit ede3d8f and ``signoff sim
signoff/primitives.toml rppd_dc --schematic`` at the same commit.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - netlist
     - tt
     - ss_hot
     - ff_cold
   * - ``ratio_err_pct`` (%)
     - at most 0.5
     - extracted
     - 0.0063
     - 0.0057
     - 0.0069
   * - ``ratio_err_pct`` (%)
     - at most 0.5
     - schematic
     - 0
     - 0
     - 0

cap_cmim array
--------------

``checkercell.cells.cmim`` draws two capacitors A and B of equal value as unit
cap_cmim devices in two rows, in common centroid, inside a ring of dummy units.
Every unit is the same cell of the kit's generator, which is never given
``guard 1`` (that turns it into a cap_rfcmim). The bottom row follows the
common-centroid order of the other primitives and the top row is its
complement, so each column holds one unit of A and one of B. All bottom plates
sit on one Metal5 sheet. Top plates are wired on TopMetal1. Every unit of A
reaches a wire above its row and every unit of B a wire below it, the wires of
A join a spine at the left and those of B a spine at the right, and both
capacitors have the same wires, bridges and spine. For four and eight units the
wiring of B is that of A turned by half a turn. Each dummy has its top plate
tied to the sheet through one TopVia1 on a tab pointing out of the array, so
LVS drops it as a shorted device. Magic writes the same layers as the kit's
own cmim cell (MIM, Vmim, TopMetal1, Metal5), and nothing is added to the GDS.

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - ``a``
     - top plate of A, on the left TopMetal1 spine
   * - ``b``
     - top plate of B, on the right TopMetal1 spine
   * - ``bot``
     - shared bottom plate (Metal5 sheet), labelled at the centre of the array

.. list-table::
   :header-rows: 1

   * - parameter
     - default
     - meaning
   * - ``w``, ``l``
     - 6 um, 6 um
     - unit width and length, 2 um to 30 um in steps of 0.01 um
   * - ``units``
     - 4
     - units of each capacitor, even, 2 to 8
   * - ``dummies``
     - true
     - ring of dummy units

The generator clamps w and l to 2 um to 30 um without saying so, which is why
the cell refuses values outside that range. One 30 um x 30 um unit is 900 um2,
far below the 5,625 um2 that rule MIM.g allows for one MIM device.

The schematic writes each capacitor as one kit instance, top plate first
(``XCA a bot cap_cmim w=6e-6 l=6e-6 m=4``). The reference instance
``cmim_array`` uses the defaults, so each capacitor is 4 units of 6 um x 6 um
(219.8 fF at tt). The cell measures 52.64 um by 44.72 um (2354.1 um2). Its
rows read, top to bottom:

.. list-table::
   :header-rows: 1

   * - row
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
   * - dummies
     - D
     - D
     - D
     - D
     - D
     - D
   * - top
     - D
     - B
     - A
     - A
     - B
     - D
   * - bottom
     - D
     - A
     - B
     - B
     - A
     - D
   * - dummies
     - D
     - D
     - D
     - D
     - D
     - D

Bench ``cmim_ac`` drives ``bot`` with 1 V ac at 1 MHz on a dc level of vdd,
holds ``a`` and ``b`` at ac ground, takes each capacitance from the imaginary
part of the current into its port and prints ``ratio_err_pct``, which is
``|CA/CB - 1|`` x 100, and the two capacitances ``ca_ff`` and ``cb_ff``. It
prints nothing when the analysis fails or a capacitance lies outside 1 fF to
1 nF. Because both top plates sit at ground, the coupling between ``a`` and
``b`` and the capacitance to the substrate belong to neither capacitor and do
not count. Routing capacitance that couples a top plate to the bottom plate
counts, and it is the same for A and B.

The cell is extracted with ``rc``. From the resistance section of the kit's
Magic extraction rules (TopMetal1 18 mohm/sq, TopVia1 2.2 ohm per cut), the
longest wire of A (47.2 um of 1.64 um TopMetal1) and its spine come to about
0.7 ohm. Against the 655 kohm of 243 fF at 1 MHz this changes a reading by
(wRC) squared, about 2e-11, so resistance plays no part in the ratio.

The figures below are from ``signoff run signoff/primitives.toml`` at commit
5c55873 and ``signoff sim signoff/primitives.toml cmim_ac --schematic`` at
the same commit.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - netlist
     - tt
     - ss_hot
     - ff_cold
   * - ``ratio_err_pct`` (%)
     - at most 1
     - extracted
     - 7.8e-14
     - 5.6e-14
     - 7.8e-14
   * - ``ratio_err_pct`` (%)
     - at most 1
     - schematic
     - 0
     - 0
     - 0

HV pass-device array
--------------------

``checkercell.cells.hvpass`` draws an sg13_hv_pmos pass device for supplies of
3.0 V to 3.6 V. Every row is one kit device with an even number of fingers, so
it starts and ends on a source column, and gate contacts at the top. Each
source and drain column drops through its own Via2 cuts onto a 0.5 um Metal3
stripe. Source stripes rise to a source strap above the row and drain stripes
fall to a drain strap below it. Each strap is 1.6 um of Metal3, Metal4 and
Metal5 stacked, joined by Via3 and Via4 arrays along its whole length. Drain
straps meet a spine on the left and source straps a spine on the right, of the
same three metals, 1.6 um wide for every two rows. The Metal1 gate bars of the
rows join a gate bus to the right of the source spine, so the gate wiring adds
no overlap with the drain. The array sits in an hv n+ ring in nwell, which is
the ``well`` port.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - ``s``
     - supply
     - source, Metal3 label at the middle of the right spine
   * - ``d``
     - output
     - drain, Metal3 label at the middle of the left spine
   * - ``g``
     - input
     - gate, Metal1 gate bus
   * - ``well``
     - supply
     - nwell and ring, Metal1

.. list-table::
   :header-rows: 1

   * - parameter
     - default
     - meaning
   * - ``w``
     - 0.9 um
     - finger width, 0.6 um to 10 um in steps of 10 nm
   * - ``l``
     - 0.45 um
     - length, 0.45 um to 1.0 um in steps of 10 nm
   * - ``nf``
     - 4
     - fingers per row, 2 to 16, even
   * - ``rows``
     - 2
     - 1 to 6

The kit's generator rounds w and l to 10 nm, so other values would fail LVS.
Below w = 0.6 um a column's Metal2 is under the least area (M2.d). Above
l = 1.0 um the widest and tallest arrays place P+ diffusion more than 20 um
from the ring (LU.a).

The reference instance ``hvpass_array`` has two rows of 4 fingers of
0.9 um / 0.45 um, which is 7.2 um in 8 fingers. It is sized for 500 uA at ss,
85 C, with 3.0 V on the source and the gate 2.2 V below it. One kit device of
this size carries 494.9 uA at that point with Vsd = 1.8 V, and half of it
247 uA, in the ngspice runs of the project's sizing test, which holds the
full array between 475 uA and 525 uA and half of it below 300 uA. The cell measures 12.28 um by 13.24 um (162.59 um2).

Bench ``hvpass_dc`` holds source and well at vhv, the gate at 0 V and the
drain at vhv - 0.1 V. It does the same to one sg13_hv_pmos of the array's
total width, length and finger count in the same deck. ``wiring_pct`` is
(R_array / R_device - 1) x 100, taken from the two drain currents. The deck
prints nothing when either current lies outside 1 uA to 100 mA or the
operating point fails.

Each column of the reference has two diffusion contacts and two cuts each of
Via1 and Via2. With the values in the resistance section of the kit's Magic
extraction rules (17 ohm for a contact, 9 ohm for a via), that is 17.5 ohm a
column, and with equal finger currents about 7.7 ohm for the array. The
extracted array reads 7.9 ohm above the kit device at every corner, so the
figure moves only with the device's own on-resistance (680 ohm at tt, 1046 ohm
at ss_hot and 444 ohm at ff_cold).

The figures below are from ``signoff run signoff/primitives.toml`` at commit
7ce3d13 and ``signoff sim signoff/primitives.toml hvpass_dc --schematic`` at
the same commit.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - netlist
     - tt
     - ss_hot
     - ff_cold
   * - ``wiring_pct`` (%)
     - at most 10
     - extracted
     - 1.16
     - 0.76
     - 1.78
   * - ``wiring_pct`` (%)
     - at most 10
     - schematic
     - 0
     - 0
     - 0

Parameter sweep
---------------

``make sweep SEED=N COUNT=M`` draws M parameter sets of every primitive from
the ranges in the tables above, builds them under ``build/sweep/`` and runs the
drc and lvs checks of ``signoff`` on them through a generated configuration.
Each primitive draws from its own stream of the seed, so the same seed always
draws the same sets.

``make sweep SEED=2026 COUNT=20`` at commit 7ce3d13 came out as follows:

.. list-table::
   :header-rows: 1

   * - primitive
     - clean sets
     - failures
   * - mirror
     - 18 of 20
     - two sets with a length of 0.335 um and 0.265 um failed LVS
   * - diffpair
     - 19 of 20
     - one set with a length of 0.365 um failed LVS
   * - rppd
     - 20 of 20
     -
   * - cmim
     - 20 of 20
     -
   * - hvpass
     - 20 of 20
     -

The kit's device generator rounds w and l to 10 nm, so the layout drew 0.34 um
where the netlist said 0.335 um. The generators now refuse a size off the 10 nm
grid, and the sweep draws on it (commit d6170ec). The same command at that
commit gave 20 of 20 clean sets for every primitive.

Antenna rules
-------------

``make antenna`` runs the antenna deck of the kit's KLayout DRC
(``run_drc.py --antenna_only``) on the GDS of every cell that
``python3 -m checkercell.build --list`` names, and is a step of ``make test``.
The TIA and the LDO join the list when their layouts are drawn. For each gate
the deck divides the area connected to it on a layer by the gate area and
flags the net when the ratio reaches the kit's limit:

.. list-table::
   :header-rows: 1

   * - rule
     - area connected to the gate
     - limit
   * - Ant.a
     - GatPoly over field oxide
     - 200
   * - Ant.c
     - Cont
     - 20
   * - Ant.b
     - Metal1 up to each metal level, no diode on the net
     - 200
   * - Ant.e
     - Metal1 up to each metal level, with a diode
     - 20000
   * - Ant.d
     - Via1 up to each via level, no diode on the net
     - 20
   * - Ant.f
     - Via1 up to each via level, with a diode
     - 500

Ant.g (a protection diode of at least 0.16 um2), Ant.h and Ant.i (a diode in
the wrong well) complete the deck, which writes 31 rule categories in all.

``python3 -m checkercell.checks.antenna build/gds/*.gds`` runs the deck on
each cell in ``build/antenna/CELL``, two cells at a time with one KLayout
thread each (``make antenna ANTENNA_JOBS=N`` changes the count). A cell passes
only when the deck exits with status 0 and its report database names the
antenna deck as generator and the cell as top cell, holds all 31 categories,
parses completely and contains no item. A run that lasts longer than 600 s,
writes no report, or exits with another status than its report calls for (1
when it holds violations) fails the cell. The check prints one line per cell
with the number of violations, the verdict and every rule violated with its
count. In the antenna tests the deck flags a 0.13 um x 0.5 um gate tied to a
100 um long, 0.3 um wide Metal1 wire (ratio 461) under Ant.b at all seven
metal levels, and passes the same gate with a 2 um wire.

The ratios count only the metal drawn inside the cell. Routing at the block
level adds to the gate nets of a primitive, so a block must be checked on its
own layout. The rppd and cap_cmim arrays contain no Activ, so the deck finds
no gate in them and computes no ratio.

``make antenna`` at commit 7197f2c found no violation on any cell:

.. list-table::
   :header-rows: 1

   * - cell
     - violations
   * - ``mirror_cas``, ``mirror_cas_p``, ``mirror_cas_hvn``, ``mirror_cas_hvp``
     - 0
   * - ``diffpair_cc``, ``diffpair_abba_p``, ``diffpair_cc_hvn``, ``diffpair_abba_hvp``
     - 0
   * - ``rppd_array``, ``cmim_array``
     - 0
   * - ``hvpass_array``
     - 0

The run of all 11 cells took 34 s on the 8-core machine while other jobs held
its load average near 8.5. Most of that time is the start of KLayout, which
takes about 6 s for an empty DRC script on the same machine.

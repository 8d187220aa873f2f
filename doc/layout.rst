Core layout
===========

The core cell quell_core is drawn in Magic by ``layout/quell_core.tcl``,
which ``make layout`` runs into ``build/layout/quell_core.gds``. Every device
comes from the kit's generators (pfet_01v8_lvt, pfet_01v8 and nfet_01v8, one
finger each, at the schematic's sizes), and every device right of the axis is
placed flipped. The wiring is written out in the script. ``make layout-png``
draws ``doc/quell_core_layout.png`` from the GDS with ``layout/png.py``.

.. image:: quell_core_layout.png

Floorplan
---------

The cell is 87.2 um wide and 15.3 um tall (1334 um2). From the bottom up it
contains:

- the p-tap rail (vss), with N1/N2 and the start switches above it, each
  start switch sharing the tail diffusion of its N device;
- three metal2 tracks, start at the bottom and the low and high tracks of vin
  and vref above it, 1.0 um apart so that the crossover fits between them;
- P1/P2 with the tail and output reset switches beside them, in the n-well
  of the mirror array;
- the mirror array, one row of eight W=4 L=8 units at a pitch of 10 um, with
  the ``in`` and ``ref`` gate tracks above it.

The mirror row sets the width, and the latch takes the middle 25 um. Each half
of the row is moved 3 um out from the axis, so that the drops from the inner
mirror outputs pass outside the start switches. Metal2 runs along the cell and
metal3 across it. Each drop from a device to a track is a metal3 line with a
via stack at both ends.

Mirror array
------------

Each mirror copies a current into its latch node, so what matters is each
mirror's own ratio, not the match between the two mirrors. The outputs of each
mirror sit one column either side of its own diode. A linear gradient in any
direction then moves the two outputs by equal and opposite amounts, and the
ratio keeps its value.

.. list-table::
   :header-rows: 1

   * - x (um)
     - -38
     - -28
     - -18
     - -8
     - 8
     - 18
     - 28
     - 38
   * - Unit
     - dummy
     - MPIN1 (vin)
     - MPIND (in diode)
     - MPIN2 (vin)
     - MPREF2 (vref)
     - MPREFD (ref diode)
     - MPREF1 (vref)
     - dummy

Within a mirror all units face the same way (drains to the left in the ``in``
half, to the right in the ``ref`` half, which is the flipped copy). Each
unit's gate is joined to its gate track by a short metal2 jog, and each diode
has its drain strapped to the lower gate contact.

Every unit lies in the same row, so every diffusion is 1.62 um below the upper
n-well edge and 3.32 um above the lower one. The dummies take the ends of the
row, and the nearest active unit lies 11.6 um from a side edge of the well.
The kit's models have no well-proximity term, so the row is the only guard
against it and no simulation shows it. The dummies have gate, source and drain
on vdd, and Netgen drops them as shorted devices, so the schematic has none.

The layout script prints each matched group's centroid from the coordinates
that it places (``build/layout/magic.log``):

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - x (um)
     - y (um)
   * - in diode
     - MPIND
     - -18.000
     - 11.345
   * - in outputs
     - MPIN1, MPIN2
     - -18.000
     - 11.345
   * - ref diode
     - MPREFD
     - 18.000
     - 11.345
   * - ref outputs
     - MPREF1, MPREF2
     - 18.000
     - 11.345
   * - latch N
     - MN1, MN2
     - 0.000
     - 1.750
   * - latch P
     - MP1, MP2
     - 0.000
     - 7.145
   * - start switches
     - MNST1, MNST2
     - 0.000
     - 1.750
   * - output resets
     - MPRS1, MPRS2
     - 0.000
     - 6.895
   * - tail resets
     - MPRT1, MPRT2
     - 0.000
     - 6.895

The first layout had two rows, with each diode on the axis and its outputs on
a diagonal. Each diode then lay 2.7 um from its outputs' centroid, the two
mirrors in opposite directions, so their ratio errors added. Only the top row
was 1.62 um from the well edge. The trim removes such an offset at its own
temperature, but the trimmed threshold drifts in proportion to the code, so
the offset returns as drift.

Symmetry
--------

The right half is the flipped copy of the left half, with vin, ``in`` and
tail1 exchanged for vref, ``ref`` and tail2. On each side the high track
carries that side's own output (its mirror drops and its P, N and reset
drains) and the low track carries the other node to the cross-coupled gates.
vin and vref therefore change tracks on the axis, and this crossover is the
only place where the two halves differ.

Each node leaves its high track 1.0 um from the axis and reaches its low track
0.25 um from it, along a middle line between the tracks. Drawn as mirror
images, the two paths overlap on that line between -0.25 and +0.25 um, where
one must pass over the other. vref is drawn in metal3 through the whole
change. vin stays in metal2 and has a metal3 strip over its own riser at
x = -1.0 um, which matches the vref riser near the n-well edge.

We measured the threshold's sensitivity to each coupling by adding 0.5 fF to
the extracted core at ss_cold (``make core-coupling``, results in
``doc/results/core_coupling.md``):

.. list-table::
   :header-rows: 1

   * - Added between
     - Threshold change (nA per fF)
   * - vref and vdd, vss, ``in`` or ``ref``
     - +20.0 to +21.0
   * - vin and ``in`` or ``ref``
     - -20.0 to -20.5
   * - vref and start
     - +79.5

``in`` and ``ref`` act as quiet nodes, like the supplies. What counts for each
latch node is its total capacitance to the quiet nodes, and separately to
start, which moves during the decision and weighs four times as much.

In the first layout vin and vref together coupled 2.50 fF to ``in`` and
2.31 fF to ``ref``, and we took that to be the main part of the 2.1 nA that
the extracted threshold then showed. It acted the other way. Counted per latch
node, vin had 2.417 fF to the diode nodes and vref 2.390 fF, which by the
sensitivities above moved the threshold by about -0.5 nA. The crossover's
supply terms (vref 0.113 fF more to vss and 0.040 fF more to vdd) gave about
+3 nA.

The balance of the present extraction (``make core-balance``, results in
``doc/results/core_balance.md``, layout script at commit 8f53294):

.. list-table::
   :header-rows: 1

   * - Term
     - vin (fF)
     - vref (fF)
     - Difference (fF)
   * - vdd
     - 4.0170
     - 4.0336
     - -0.0166
   * - vss
     - 5.2211
     - 5.2198
     - +0.0013
   * - start
     - 1.3256
     - 1.3297
     - -0.0042
   * - ``in`` and ``ref`` together
     - 1.4244
     - 1.4132
     - +0.0112
   * - own diode (vin to ``in``, vref to ``ref``)
     - 1.3832
     - 1.3832
     - 0.0000
   * - other diode (vin to ``ref``, vref to ``in``)
     - 0.0412
     - 0.0300
     - +0.0112

With the sensitivities above, these terms add up to about +0.4 nA, which
agrees with the +0.50 nA between the extracted and schematic thresholds.
Each node couples 1.38 fF to its own diode node and almost nothing to the
other one, because each mirror lies in its own half. The couplings of vin and
vref to one and the same diode node therefore differ by 1.35 fF. Only the sums
and the exchanged pairs are held to the rule.

Magic's extraction is not mirror symmetric. A copy of the GDS mirrored about
the axis with KLayout and extracted with ``signoff extract`` gave vin
0.027 fF more to vdd than vref, where the cell as drawn gives 0.017 fF less.
About 0.02 fF of the vdd term is therefore the extractor's, and we keep the
cell as drawn.

Routing rule for the levels above
---------------------------------

- In every block that touches vin and vref (the output latch included),
  their capacitance to vdd, to vss and to start must agree within 0.02 fF.
- Their capacitance to ``in`` and ``ref`` must agree within 0.02 fF in the
  same way, taken together and as exchanged pairs (vin to ``in`` against
  vref to ``ref``, vin to ``ref`` against vref to ``in``).
- Nothing runs over one of them alone. A wire that crosses one must cross
  the other in the same way.
- Because start weighs four times as much as the quiet nodes, 0.02 fF on
  start is worth 1.6 nA, so start wiring should be kept away from both.

Taps
----

- N-tap rows run above and below the mirror row, with an n-tap strip
  between every two units. Each unit's source is joined in metal1 to the
  strip beside it. The lower row also ties the well of P1/P2 and the reset
  switches.
- One p-tap rail under N1/N2 and the start switches carries vss.

Ports
-----

Every port is labelled on metal in the top cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - vdd
     - metal1
     - upper n-tap row
   * - vss
     - metal1
     - p-tap rail
   * - in
     - metal2
     - gate track of the left half
   * - ref
     - metal2
     - gate track of the right half
   * - start
     - metal2
     - lowest latch track
   * - vin
     - metal2
     - high latch track, left half
   * - vref
     - metal2
     - high latch track, right half

Results
-------

All figures come from the extracted layout unless marked as schematic. They
were made with ``signoff run signoff/quell_core.toml -j 2``, which ended in
SIGNOFF PASS, with ``make core-threshold``, and with
``signoff sim signoff/quell_core.toml decision --corner ss_cold --schematic``
for the schematic's decision time.

.. list-table::
   :header-rows: 1
   :widths: 45 30 25

   * - Check
     - Result
     - Source
   * - Magic DRC, full rules
     - no errors
     - signoff drc
   * - KLayout DRC, sky130A_mr.drc with FEOL, BEOL and off-grid rules, one
       thread
     - no items
     - signoff drc
   * - LVS, netgen
     - 16 devices and 7 ports match
     - signoff lvs
   * - extraction, capacitance only
     - 160.8 fF of wiring
     - signoff pex
   * - decision_time at ss_cold (limit 500 ns)
     - 90.0 ns
     - signoff spec
   * - decision time at ss_cold, schematic
     - 81.3 ns
     - signoff sim
   * - threshold_na at tt, ss_cold and ff_hot
     - 0.38, 0.38 and 0.38 nA
     - make core-threshold
   * - threshold_na at tt, ss_cold and ff_hot, schematic
     - -0.13, -0.13 and -0.13 nA
     - make core-threshold
   * - area, bounding box
     - 1334 um2
     - signoff lvs

The decision bench resolves the threshold to 0.25 nA, so the difference of
+0.50 nA at every corner (``doc/results/core_threshold.md``) is good to
about 0.25 nA. It lies within the 1 nA that we hold the extraction to.

The planted fault ``mirror_gate_jog_missing`` leaves out the metal2 jog from
the gate contact of MPREF2 up to the ``ref`` gate track. LVS catches it as one
more pfet_01v8_lvt with a floating gate.

The decision bench loads the core with quell_outlatch, which has no layout.
Its schematic is included through ``[spice] include`` in the configuration,
because a cell listed without a layout holds the decision row to the
schematic.

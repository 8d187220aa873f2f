Core layout
===========

The core cell quell_core is drawn in Magic by ``layout/quell_core.tcl``,
which ``make layout`` runs into ``build/layout/quell_core.gds``. Every device
comes from the kit's generators (pfet_01v8_lvt, pfet_01v8 and nfet_01v8, one
finger each, at the schematic's sizes). The wiring is written out in the
script. ``make layout-png`` draws ``doc/quell_core_layout.png`` from the GDS
with ``layout/png.py``.

.. image:: quell_core_layout.png

Floorplan
---------

The cell is 51.2 um wide and 20.4 um tall. From the bottom up it contains:

- the p-tap rail (vss), with N1/N2 and the start switches above it, each
  start switch sharing the tail diffusion of its N device;
- three metal2 tracks for start, vin and vref;
- P1/P2 with the tail and output reset switches beside them, in the n-well
  of the mirror array;
- the mirror array, two rows of five W=4 L=8 units at a pitch of 10 um by
  5.4 um, with the gate channels of ``in`` and ``ref`` above and below it.

Metal2 runs along the cell and metal3 across it. Each drop from a device to a
track is a metal3 line with a via stack at both ends.

Mirror array
------------

The six mirror units sit in the middle three columns, and the four outer
units are dummies with gate, source and drain on vdd.

.. list-table::
   :header-rows: 1

   * - Row
     - Column -2
     - Column -1
     - Column 0
     - Column 1
     - Column 2
   * - top
     - dummy
     - MPREF1 (vref)
     - MPREFD (ref diode)
     - MPIN2 (vin)
     - dummy
   * - bottom
     - dummy
     - MPIN1 (vin)
     - MPIND (in diode)
     - MPREF2 (vref)
     - dummy

Both diodes are on the axis, and the two outputs of each mirror lie on a
diagonal, so both mirrors have their outputs centred on the middle of the
array. Each diode is half a row pitch (2.7 um) from that centre. The
schematic's single row would put each diode half a column pitch (5 um) away.

Netgen drops the dummies as shorted devices, so the schematic has none.

Symmetry
--------

N1/N2, P1/P2, the start switches and both pairs of reset switches are placed
as mirror images about the vertical axis. The outputs of vin in the mirror
array are the mirror images of those of vref, so each side of the latch
reaches its own mirror outputs the same way.

The vin and vref tracks change places on the axis. On each side, the upper
track carries that side's own output and the lower one the other side's,
which the cross-coupled gates take. Both nodes then run half their length on
each track and have the same neighbours. The crossover is one shape in metal3
(vin) over one in metal1 (vref).

We drew the first version with one fixed track per node (vref, start and vin
from the bottom up). There start coupled 1.855 fF to vref and 1.726 fF to
vin, and the threshold of the extracted core at ss_cold came out at 11.1 nA,
where the schematic gives -0.13 nA (decision bench, ``threshold_na``, no
mismatch). With the crossover, start couples 1.399 fF to vref and 1.405 fF
to vin, and the threshold is 2.1 nA.

The ``in`` and ``ref`` gate wiring can't be mirror images, because the two
diodes sit on the axis in different rows. In the extracted netlist vin and
vref together couple 2.50 fF to ``in`` and 2.31 fF to ``ref``. We take that
to be the main part of the remaining 2.1 nA, but have not verified it. The
offset is systematic and the trim removes it.

Taps
----

- N-tap rows run above and below the mirror array, with an n-tap strip
  between every two columns. Each unit's source is joined in metal1 to the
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
     - second gate track above the array
   * - ref
     - metal2
     - gate channel above the top row
   * - start
     - metal2
     - lowest latch track
   * - vin
     - metal2
     - upper latch track, left half
   * - vref
     - metal2
     - upper latch track, right half

Results
-------

All figures come from the extracted layout unless marked as schematic. They
were made with ``signoff run signoff/quell_core.toml -j 2``, which ended in
SIGNOFF PASS, and with ``signoff sim signoff/quell_core.toml decision
--corner CORNER`` (add ``--schematic`` for the schematic figures).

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
     - 147.2 fF of wiring
     - signoff pex
   * - decision_time at ss_cold (limit 500 ns)
     - 91.0 ns
     - signoff spec
   * - decision time at ss_cold, schematic
     - 81.3 ns
     - signoff sim
   * - threshold_na at ss_cold and tt
     - 2.1 and 2.6 nA
     - signoff sim
   * - threshold_na at ss_cold and tt, schematic
     - -0.13 and -0.13 nA
     - signoff sim
   * - area, bounding box
     - 1044 um2
     - signoff lvs

The schematic figures have no wire loads, because the estimated wire-load
capacitors were taken out of the schematic once the layout existed.

The planted fault ``mirror_gate_jog_missing`` leaves out the metal2 jog from
the gate contact of MPREF2 to its ref track. LVS catches it as one more
pfet_01v8_lvt with a floating gate.

The decision bench loads the core with quell_outlatch, which has no layout.
Its schematic is included through ``[spice] include`` in the configuration,
because a cell listed without a layout holds the decision row to the
schematic.

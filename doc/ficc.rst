=====================================
FiCC memory element datasheet
=====================================

1 Design
========

The memory element ``ficc`` is a fishbone-in-cage capacitor with its floating-gate transistor under it. The inner electrode (FG) is a fishbone on met2, a vertical spine with ribs on both sides. Outer ribs on met2 interleave with the inner ribs and join a closed met2 ring. A solid met1 floor lies under the comb and a solid met3 roof over it, and via1 and via2 rows join the ring to both at the minimum legal pitch. The ring, the outer ribs, the floor and the roof form the control gate (CG).

FG leaves the cage through the one opening in the floor, straight down through via1, a met1 island, mcon and licon to the poly gate of a ``sky130_fd_pr__nfet_g5v0d10v5`` (W = 1 um, L = 0.8 um) that lies wholly under the cage. The drain, source and substrate tap are brought out on li1 below the cage to met1 pads.

The schematic holds the transistor alone. The FiCC exists only in the layout, and its capacitance comes from extraction.

2 Ports
=======

The ports of ``ficc`` are listed below. ``ficc_probe`` and ``comb_probe`` add AGG.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Meaning
   * - FG
     - met2
     - Floating gate, labelled on the spine for the benches
   * - CG
     - met3
     - Control gate, the cage
   * - D, S
     - met1
     - Drain and source of the FG transistor
   * - VSS
     - met1
     - Substrate tap
   * - AGG
     - met3
     - Aggressor line of the probes

3 Geometry
==========

``libcage size`` asks for 26.55 fF (doc/nvreg8.rst, section 4), and the FiCC generator of ``libcage cap`` chooses the geometry below for it. Rib width and space are the met2 minimum, 0.14 um. The ring is 0.32 um wide, so that the via1 cuts keep 0.085 um of enclosure on both sides and the via2 cuts, set 0.165 um in from the outer edge, keep the 0.065 um roof enclosure (m3.4). The corner via2 cuts move 0.02 um along the ring to keep 0.085 um on two adjacent edges (via2.5).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Inner ribs
     - 13 a side, arm 3.19 um
   * - Outer ribs
     - 12 a side
   * - Spine width
     - 0.30 um
   * - Cage outline
     - 7.32 x 7.78 um (56.95 um2)
   * - Cell area with the transistor's pads and tap
     - 69.17 um2
   * - Via1 and via2 on the ring
     - 82 and 66, largest gaps 0.36 and 0.47 um
   * - FG exit in the floor
     - 0.85 x 0.88 um

4 Capacitance
=============

The prediction sums the three terms of Magic's sky130A extraction rules over the drawn rectangles: sidewall coupling k / (s + offset) between facing edges on one layer, parallel-plate coupling between layers with nothing drawn between them, and fringe from an edge onto a plate on another layer, spread over the lateral distance d as (2/pi) atan(d / h) and cut at the nearest shape on the edge's own layer. The coefficients are the nominal ones of the tech file's extract section (defaultsidewall, defaultoverlap and defaultsideoverlap for metal1 to metal3).

The figures below come from ``make test`` on this tree, through ``signoff run signoff/nvreg8.toml`` (signoff 1.6c) and ``libcage compare``. The extraction is the same at every corner of the specification, so each figure holds at all seven.

.. list-table::
   :header-rows: 1

   * - Figure
     - Predicted
     - Extracted
     - Limit
   * - C(FG,CG) of ``ficc``
     - 26.74 fF
     - 25.81 fF
     - cap.c_ratio 0.965, within 0.7 to 1.4
   * - Density over the cage
     - 0.470 fF/um2
     - 0.453 fF/um2
     -
   * - C(FG,CG) of ``comb_probe``
     - 26.81 fF
     - 26.53 fF
     - coupling.c_match 1.028, within 0.9 to 1.1
   * - C(FG,AGG) of ``comb_probe``
     - 1.75 fF
     - 1.71 fF
     -
   * - C(FG,AGG) of ``ficc_probe``
     - 0
     - 0
     -
   * - Aggressor coupling ratio (coupling.ratio)
     - 0
     - 0
     - at most 0.2 (0.1 stretch)

The small-comb unit test in ``src/ficc/model.rs`` compares the model with a calculation from the tech file's numbers, and ``libcage compare`` compares the prediction with the extracted netlists, each tight enough to catch a factor of 2.

5 Coupling probes
=================

In both probes the aggressor is a stack of met1, met2 and met3 lines joined by vias along the left side, each line at the minimum space from the shape it faces. Against the cage these spaces are the wide-metal ones (0.28 um on met1, 0.40 um on met3) and 0.14 um on met2. Against the comb they are 0.14, 0.14 and 0.30 um. The comb's fingers facing the aggressor are FG fingers on every layer.

Magic's extraction is 2.5-dimensional, and the met2 ring, floor and roof shield FG from the aggressor completely in it, so the caged coupling is exactly zero. Removing one via column from the wall that faces the aggressor leaves the coupling at zero (fault cage_via_coupling), and the fault stays listed in ``signoff/pending`` as a miss. ``libcage cage-check`` finds the same damage (fault cage_via_check) as a via1 gap of 0.71 um against the 0.48 um bound.

6 Closed cage
=============

``Cage::close`` is the only way to get the cage type that a ``Ficc`` accepts, and ``libcage cage-check`` runs the same rules on a written GDS, once for each floating gate of the cell. A floating gate is marked by a met2 label named FG, or FG followed by capitals or digits (FGA and FGB in ``nvpair``). The check also traces every net from poly up to met3, and a net whose only terminals are gates and which is no port must carry such a label, so a cage that lost its label is not skipped. Each cage's outline is the hole inside its ring grown by the ring width, so metal that joins two rings from outside does not merge two cages into one. The rules and their bounds are listed below.

.. list-table::
   :header-rows: 1

   * - Rule
     - Bound
   * - The met2 ring keeps the outside from the inner electrode
     - no gap of any size
   * - The met3 roof covers the inner electrode's bounding box grown by the margin
     - margin 0.30 um
   * - The met1 floor covers the same area but for one opening that holds the FG exit
     - one opening, at most 1.2 um a side
   * - Via1 and via2 rows along the ring
     - gap along the ring at most 0.48 um (via1) and 0.60 um (via2)

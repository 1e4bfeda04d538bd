Layout model
============

A cell is placed and routed by one constraint model, which the generator writes in SMT-LIB2 for each cell and z3 solves for the least width in sites. This document describes what the model can draw, the rules it holds, what its proof of a least width covers and what it leaves out. The model is written by src/model.rs, one function for each constraint group, and the drawing of a solution by src/realise.rs. Every length in the model is in 5 nm units and every number is a 12-bit vector, so that z3 can turn the whole model into one SAT problem.

Placement
---------

The cell has four bands: the lower nfet band, the lower pfet band, the upper pfet band and the upper nfet band, the upper half mirroring the lower one about the middle rail. Devices sit in columns that all four bands share. Each device takes one band of its type and one column, and a flip that decides which of its terminals faces left. Node slot s lies left of column s, so a column has a slot on each side.

Two devices side by side in a band share the diffusion between them, and the model allows that only where their facing terminals are one net. A node slot is contacted unless it joins exactly two devices on a net of their own (the series node of a stack), which needs no contact. Strips that do not touch keep difftap.3 between their diffusion, which costs an empty column between them.

Column positions are integers, not a fixed pitch. A gate lies at least 0.215 um from a contacted slot beside it, gates on uncontacted shared diffusion lie 0.36 um apart, strips keep 0.52 um between the centres of their end contacts, and the first and last contact centres keep 0.26 um from the cell edges. A column may also stay empty as a routing channel. Columns that are not used close up at the right, where their lines collapse and carry nothing.

Poly and pads
-------------

Each column has a gate line in each half, on the net of the devices it gates there, and the nfet and pfet of one column in one half must share their gate net. A line may run on through the middle to the other half (a join) when both halves gate the same net in that column, so one pad serves both. Every line needs a pad in its own half, or a join and a pad in the other half.

A pad is a poly square with a licon in the npc channel of its half, centred on its gate or moved 0.06 um to either side. It keeps poly.2 to the neighbouring gate lines and li.3 between its li1 and a neighbouring pad. Its li1 is 0.33 um wide, wider than a wire, so it covers the slot points on both sides of it on the channel level. A point of another net two lines away on the channel level is allowed only where the slot point between them carries the pad's net, or where it is a pad itself.

Routing grid
------------

The grid has a vertical line at every slot and at every gate column, and a horizontal level at each of the fourteen y values below. Levels 2 to 5 and 8 to 11 are the kit's tracks (y = 0.17 + 0.34 k), levels 6 and 7 lie under the middle rail, and levels 0, 1, 12 and 13 sit 0.06 um below the kit's tracks in the nfet bands so that a wire there keeps li.3 from a pad.

.. list-table::
   :header-rows: 1

   * - Level
     - y (um), lower half
     - Carries
   * - 0, 1
     - 0.45, 0.79
     - li1; met1 on level 1
   * - 2
     - 1.19
     - li1 and met1, the channel level with the pads
   * - 3 to 5
     - 1.53, 1.87, 2.21
     - li1 and met1
   * - 6
     - 2.55
     - li1 only, under the VPWR rail

The upper levels 7 to 13 mirror these (level l maps to 13 - l). li1 may sit on every line and level. met1 sits only on slot lines, on the levels listed as met1 above, so it never crosses the middle rail and stays inside its half.

A net holds a point of li1 or met1 at a line and level. Two points of one net next to each other are always drawn joined: along a level li1 joins the next line and met1 the next slot line, and both join the level above and below on the same line. An mcon joins the li1 and met1 of one net at a slot point. The positions of the lines are the slot and gate positions of the placement, so the routing adds no position of its own.

The rules of the grid come from the geometry of the template:

- Lines next to each other are at most 0.215 um apart at the optimum, closer than li.3 allows, so two nets never hold li1 on neighbouring lines of one level. Slot lines are at least 0.36 um apart, which li.3 and m1.2 allow.
- Levels are 0.34 um apart at least, so wires on neighbouring levels are legal.
- An mcon and its met1 pad exclude any other mcon on a level closer than 0.37 um on the same slot line, whatever its net, and on the next slot line they need 0.43 um between the lines.
- A diffusion contact puts its net's li1 on the levels its strap covers and keeps other nets off the levels its strap overlaps. A supply contact in a pfet band runs its li1 up to the middle rail.
- Every li1 point away from a contact or a pad, and every met1 point, has a neighbour of its net, so no piece falls under li.6 or m1.6.
- A wire ends only at a terminal or, for a pin, on an access level, so every other point has two neighbours of its net. No square of four points of one net is allowed away from its terminals. These two rules keep stray stubs and loops out of the drawing; they are restrictions of the model, not of the kit.

Diffusion contacts in a pfet band come in three kinds. Between full-width devices a contact has the two licons nearest the channel, or only the lowest one, so its li1 stays clear of the level under the middle rail and of the levels above it; the single contact opens levels 4 and 5 as lanes. Next to a narrower device the licons are placed from the rail side down and the li1 covers the whole band. An nfet contact always covers levels 0 and 1.

Connectivity
------------

Every point of a net is either the net's one root, which must be a terminal point, or has a parent: a neighbour of the same net, or the point on the other layer through an mcon, whose rank is lower. Ranks are written in order encoding (one Boolean for "rank at least k", k up to 23), so every point of a net falls in rank towards the root, the net is in one piece, and contacts and pads, which are forced points of their net, are all joined. The rank limit is a restriction: a net whose tree from its root is deeper than 23 steps cannot be drawn.

Pins
----

Every input and output has at least two access points. An access point is a crossing of a vertical platform track (x = 0.23 + 0.46 k) and a track level, where the pin's li1 covers the router's mcon: a point on a line exactly on the track, a wire between two neighbouring points across it, or a pad whose centre lies within 0.08 um of it. Around it, the router's met1 and via must keep m1.2: no other net's met1 point within 0.37 um on the same level, no other net's mcon within 0.445 um on that level or the levels beside it, and no other net's met1 wire passing over it.

Symmetry and the lower bound
----------------------------

A cell mirrored left to right is the same cell, and so is one with its halves exchanged about the middle rail or with two equal devices swapped. The model keeps one of each. The first device that has no equal sits in the lower half and no further right than the middle of the active columns, and equal devices come in order of band and column. The platform tracks map onto themselves when a cell of whole sites is mirrored, and the template is symmetric about the middle rail, so none of these costs an optimum. A test on small cells counted by hand holds the width equal with and without them.

The placement groups alone (placement, diffusion, contacts, positions, poly, pads) are a relaxation of the full model. The runner solves them first from the least width upward, and every width where they are unsat is unsat for the full model too. The search of the full model starts at the first width they allow.

What the proof covers
---------------------

The claimed width is the least one under this model's grid and rules: every narrower width was answered unsat, by the placement groups or by the full model. It is not a claim about every legal layout. The model leaves out, among others:

- wires off the grid lines, met1 on gate lines, and li1 of two nets on neighbouring lines that are spread wider than 0.34 um;
- a poly bar that joins a gate contact to a neighbouring gate of the same net;
- folded fingers held to adjacent columns;
- pfet contacts between full-width devices with the licon nearest the rail;
- supply contacts that reach the rail through met1;
- stubs, loops and squares of four points, which the drawing would not want;
- more than two columns beyond those that the fullest band needs.

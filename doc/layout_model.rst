Layout model
============

A cell is placed and routed by one constraint model for each width, which the generator writes in SMT-LIB2 and z3 solves from the least width upward. This document describes what the model can draw, the rules it holds, how its nets are kept in one piece, what its proof of a least width covers and what it leaves out. The model is written by src/model.rs, one function for each constraint group, the search by solve/z3_run.py, and the drawing of a solution by src/realise.rs. Every x in the model is a constant of the width, so the model holds only Booleans and cardinality constraints.

Placement
---------

The cell has four bands: the lower nfet band, the lower pfet band, the upper pfet band and the upper nfet band, the upper half mirroring the lower one about the middle rail. Devices sit in gate columns that all four bands share. Each device takes one band of its type and one column, and a flip that decides which of its terminals faces left. Node slot s lies left of column s, so a column has a slot on each side.

Columns sit on a fixed pitch of 0.43 um, two contact-to-gate distances (0.085 + 0.055 + 0.075 um), with a slot line halfway between neighbouring gates. The first and last slots keep 0.26 um from the cell edges, and the grid is centred in the cell, so a cell of W sites holds floor((0.46 W - 0.52) / 0.43) columns:

.. list-table::
   :header-rows: 1

   * - Sites
     - Columns
     - First slot x (um)
   * - 3
     - 2
     - 0.26
   * - 4
     - 3
     - 0.275
   * - 5
     - 4
     - 0.29
   * - 6
     - 5
     - 0.305

Two devices side by side in a band share the diffusion between them, and the model allows that only where their facing terminals are one net. A node slot is contacted unless it joins exactly two devices on a net of their own (the series node of a stack), which needs no contact. Strips that do not touch keep difftap.3 between their end contacts (0.52 um between centres), which on the fixed pitch costs two empty columns between them.

Poly and pads
-------------

Each column has a gate line in each half, on the net of the devices it gates there, and the nfet and pfet of one column in one half must share their gate net. A line may run on through the middle to the other half (a join) when both halves gate the same net in that column, so one pad serves both. Every line needs a pad in its own half, or a join and a pad in the other half. A line is drawn from its outermost gate to its pad, so it crosses an empty band only where it is joined. A joined line crosses both pfet bands, and where one of them has no device in its column the slots on either side must hold no diffusion, because one contact pitch is too close for poly.4.

A pad is a poly rectangle with a licon in the npc channel of its half, centred on its gate or moved 0.07 um to either side. It keeps poly.2 to the neighbouring gate lines, so it never moves towards a neighbouring line, and it keeps poly.2 and li.3 to a neighbouring pad, so of two pads side by side at least one moves away from the other. Its li1 is 0.33 um wide, wider than a wire, so it covers the slot points on both sides of it on the channel level. A pad moved towards an empty neighbouring column comes within li.3 of that column's gate point on the channel level, which is then allowed only where the slot point between them bridges the two.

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

The upper levels 7 to 13 mirror these (level l maps to 13 - l), and so do the tracks a pad blocks (kit track k maps to 15 - k). li1 may sit on every line and level. met1 sits on the met1 levels listed above, so it never crosses the middle rail and stays inside its half. mcons sit on slot lines only.

A net holds a point of li1 or met1 at a line and level. Two points of one net next to each other are always drawn joined, along a level and between neighbouring levels of one line. An mcon joins the li1 and met1 of one net at a slot point.

The rules of the grid come from the geometry of the template:

- Neighbouring lines are 0.215 um apart, closer than li.3 and m1.2 allow, so two nets never hold li1 or met1 on neighbouring lines of one level. Slot lines are 0.43 um apart, which both allow.
- Levels are 0.34 um apart at least, so wires on neighbouring levels are legal.
- An mcon and its met1 pad exclude any other mcon on a level closer than 0.37 um on the same slot line, whatever its net. Two mcons of one net on neighbouring levels are refused as well.
- A diffusion contact puts its net's li1 on the levels its strap covers and keeps other nets off the levels its strap overlaps. A supply contact in a pfet band runs its li1 up to the middle rail. An nfet contact's li1 reaches 0.03 um past its last level, so the drawing widens a wire of its net that leaves that level along the band to the contact's extent. Without that, a wire that turns up on the next gate line leaves a notch of 0.045 by 0.03 um under li.3 between the two.
- Every li1 point away from a contact or a pad, and every met1 point, has a neighbour of its net, so no piece falls under li.6 or m1.6.
- A wire ends only at a terminal or, for a pin, on an access level, so every other point has two neighbours of its net. No square of four points of one net is allowed away from its terminals. These two rules keep stray stubs and loops out of the drawing. They are restrictions of the model, not of the kit.

Diffusion contacts in a pfet band come in three kinds. Between full-width devices a contact has the two licons nearest the channel, or only the lowest one, so its li1 stays clear of the level under the middle rail and of the levels above it, and the single contact opens levels 4 and 5 as lanes. Next to a narrower device the licons are placed from the rail side down and the li1 covers the whole band. An nfet contact always covers levels 0 and 1.

Connectivity
------------

A net must be in one piece, and we hold that with cuts. For a region of the grid, a net with terminals both inside and outside it must use a point next to the region, or an mcon that leaves it. Every connected layout meets every such cut, so adding cuts never removes a layout.

The model itself holds the cuts of a fixed family of regions: the part left of each line, the part below each level, and every band of neighbouring lines within each half. In these cuts any point the net holds stands for a terminal on its own side, because every point must reach a terminal: a net that holds a point inside the region and has a terminal outside it, or the other way round, uses a point next to the region. Each terminal and each held point feeds one indicator for its line and half and one for its level, and the sides of every region are read from those indicators, which keeps the group to a few clauses for each region. The rule that a point has two neighbours of its net is written as one clause for each neighbour, saying that the others hold at least one, with no auxiliary variable for the pairs. The runner solves the model, finds the pieces of every net in the answer, and for each piece adds the cut of its region and of that region grown by one and by two rings of neighbouring points (or, for a piece without a terminal, a cut that it needs a terminal or a way out). It then solves again in the same incremental solver, until an answer has every net in one piece or the width is unsat. An answer is accepted only when every net is one piece, and an unsat answer with cuts is unsat for the connected model too, because the cuts follow from connectivity. The cuts of each width are written to build/solve/CELL/cuts_W.smt2, so that the model and its cuts can be solved again on their own.

A search that runs out of its count of rounds (400) or of its rlimit fails, as does an unknown answer.

Pins
----

Every input and output has at least two access points, as the pin rule of the Yamuk architecture (section Template) asks. An access point is a crossing of a vertical platform track (x = 0.23 + 0.46 k) with a kit track level (levels 2 to 5 and 8 to 11) where the router can drop its own stack: an mcon on the pin's li1, the via's met1 pad of 0.32 by 0.26 um, which encloses the mcon's pad, and a via. The pin's li1 must cover the mcon, and the mcon and the pad must keep ct.2 and m1.2 from every mcon and met1 of the cell, the pin's own included. Whatever the LEF exposes of the pin, the router sees the cell's own met1 as an obstruction, and it does not see the cell's mcons at all, so an access point under the pin's own met1 bar is no access point. On the grid that means no met1 point on the same level within 0.37 um of the track, and no mcon within 0.445 um of it on that level or the levels beside it.

The platform tracks fall between the grid lines, except in the middle of a cell of odd width. So the li1 of a pin covers a track in one of three ways: a point on a line at the track, two joined points on the lines either side of it, or, at the outermost tracks, a stub that the drawing extends from the first or last line out to the track. Outside the outermost lines the cell holds no other li1, so a stub needs no rule of its own, and it keeps 0.085 um from the cell edge as every inner shape does. In a 5-site cell the five tracks are reached as a stub from line 0, the pair of lines 1 and 2, line 4, the pair 6 and 7, and a stub from line 8.

The LEF lists the pin's li1 only, and lists every met1 of the cell under OBS, the pin's own included. Each layer of a pin and of the OBS is written as a few rectangles that do not overlap, as the kit writes its LEF.

The routed block checks the rule where it matters. Every cell is placed between kit cells in all four orientations, and the router must find an access point on every pin. A fault entry of signoff/yamuk.toml drops this constraint group from the model, draws the cell again and routes the block again, and the router must then fail on a pin.

Solution format
---------------

A solver's answer is a JSON object whose ``values`` map holds the integer ``W`` and every Boolean that is true, by name. The drawing reads only the names below, so any solver that writes them in this form can be drawn and pinned into the other solver's model. Indices count from 0. Devices and nets are numbered as in instance.json, bands are 0 (lower nfet), 1 (lower pfet), 2 (upper pfet) and 3 (upper nfet), halves are 0 (lower) and 1 (upper), a grid line v is slot v / 2 when v is even and gate column v / 2 when odd, and layer 0 is li1 and layer 1 met1.

.. list-table::
   :header-rows: 1

   * - Name
     - True when
   * - ``pl_{device}_{band}_{column}``
     - the device sits in that band and column
   * - ``fl_{device}``
     - the device is flipped, so its drain faces left
   * - ``pd_{half}_{column}``
     - the column's gate line has a pad in that half
   * - ``sl_{half}_{column}``, ``sr_{half}_{column}``
     - that pad is moved 0.07 um to the left, or to the right
   * - ``jn_{column}``
     - the column's gate line runs on through the middle
   * - ``ct_{band}_{slot}``
     - the node slot has a diffusion contact
   * - ``sg_{band}_{slot}``
     - a pfet contact has only its lowest licon
   * - ``nw_{band}_{slot}``
     - a pfet contact sits beside a device narrower than the band, so its licons are placed from the rail side down
   * - ``p{layer}_{v}_{level}_{net}``
     - the net holds that point (a supply's points follow from its contacts and may be left out)
   * - ``mc_{v}_{level}_{net}``
     - an mcon of the net sits on that slot point
   * - ``ap_{net}_{k}_{level}``
     - the pin's net has an access point on platform track k at that level

Symmetry and the lower bound
----------------------------

A cell mirrored left to right is the same cell, and so is one with its halves exchanged about the middle rail or with two equal devices swapped. The model keeps one of each. The first device that has no equal sits in the lower half and no further right than the middle column, and equal devices come in order of band and column. The grid is centred, so the mirrored lines are lines of the same grid, and the template is symmetric about the middle rail, so none of these costs an optimum. A test on small cells counted by hand holds the width equal with and without them.

The placement groups alone (placement, diffusion, contacts, breaks, poly, pads) are a relaxation of the full model. The runner solves them first from the least width upward, and every width where they are unsat is unsat for the full model too. The search of the full model starts at the first width they allow.

Solver
------

The runner uses z3's finite-domain solver (logic QF_FD), which bit-blasts the model into its SAT core and stays incremental, so the cuts of each round join the same search. Seed, rlimit and the count of rounds are fixed, so every machine gives the same layout. The runner loads the model, reads each answer and adds each round's cuts through z3's C interface, which leaves the search as it was and saves the Python around it. `make bench-solve` prints each width's answer, seconds, rlimit count, rounds and cuts for every cell of cells/ and then for the bench instances in tests/cases/bench, the 14-device c2r_1 and the 26-device c2_8. A run at 3a2a49c on one core, beside a CI run on two others, gave these figures for the cells. The seconds are high by an unknown share, while the counts are exact. The mutex's placement groups already refuse 6 sites, so its row at 6 is the proof that the runner answers after the search.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Width
     - Answer
     - Seconds
     - rlimit count
     - Rounds
     - Cuts
   * - c2_1
     - 12
     - 4
     - unsat
     - 0.82
     - 3 057 691
     - 1
     - 0
   * - c2_1
     - 12
     - 5
     - sat
     - 15.92
     - 27 397 614
     - 6
     - 66
   * - ac2p_1
     - 8
     - 4
     - unsat
     - 1.74
     - 5 715 284
     - 3
     - 50
   * - ac2p_1
     - 8
     - 5
     - sat
     - 1.70
     - 5 198 902
     - 4
     - 55
   * - c2_2
     - 14
     - 5
     - unsat
     - 1.83
     - 5 898 026
     - 1
     - 0
   * - c2_2
     - 14
     - 6
     - sat
     - 21.36
     - 38 443 626
     - 15
     - 264
   * - c2_4
     - 18
     - 6
     - unsat
     - 7.65
     - 15 173 615
     - 2
     - 33
   * - c2_4
     - 18
     - 7
     - sat
     - 98.85
     - 152 645 832
     - 19
     - 434
   * - mutex2_1
     - 14
     - 6
     - unsat
     - 1.51
     - 6 523 288
     - 1
     - 0
   * - mutex2_1
     - 14
     - 7
     - sat
     - 358.78
     - 654 197 382
     - 55
     - 1546

The whole searches, placement bound and narrower widths included, took 17.7 s for c2_1, 4.6 s for ac2p_1, 24.7 s for c2_2, 108.6 s for c2_4 and 362.6 s for mutex2_1. So c2_1 is within its 30 s on one core, and c2_4 and mutex2_1 are over the 90 s of a central cell. The model of mutex2_1 at 7 sites has 13 279 variables and 121 218 assertions, and that of c2_4 13 275 and 122 781. Each piece's cut also covers its region grown by one and two rings of neighbouring points. Against cuts of the piece alone, that took the rlimit counts at the least widths from 51.2 to 27.4 million for c2_1, 38.3 to 5.2 for ac2p_1, 70.4 to 38.4 for c2_2 and 1409 to 654 for mutex2_1, and from 123.8 to 152.6 for c2_4 (local runs at dca971f, seed 1). One ring and three rings gave larger sums.

c2r_1 is not a library cell yet. Its 6 sites are unsat after 20.5 million rlimit (11.91 s in the run at 8fe1b43). On the model of f2abdae with cuts of the piece alone, its 7 sites gave no answer within 1.5e9 rlimit for seed 1 (1064.7 s, 9 rounds), nor within 2e9 for seed 3. With the pin rule of RESET_B alone, 9 sites was sat after 425.8 million, while 7 sites gave no answer within 6e8, so the pin of the gate-only RESET_B is what binds. Its pad sits on the channel level between the pads of its neighbours, and its li1 can reach a second platform track only where a neighbouring column has no pad in that half. With two rings, z3 found 7 sites after 3.68e9 rlimit (1464 s, 9 rounds, local run with the runner of 3a2a49c and other jobs on the machine), far over its 90 s and over the solve stage.

c2r_1 does have a layout at 7 sites. solve/cpsat_run.py, run by hand at 7 sites with two workers in place of the runner's one, found a connected layout after 2169 of deterministic time (2777 s, seed 1, local run on the model of b239314). It puts RESET_B in the last column of the lower half, where the pad reaches the two outermost platform tracks, and the ten devices of the core in the first three columns with the A and B lines joined through all four bands. z3 accepts that layout pinned into its own model in 4.4 million rlimit, and proves 6 sites unsat in 20.5 million, so 7 sites (17.52 um2, 1.75 times maj3_1) is the least width of c2r_1 under the model. With only the device places of that layout fixed, z3 found a routing in 108.2 s (76.6 million rlimit, 344 rounds of cuts). Asked only to keep RESET_B's two devices in an outermost column, it gave no answer in 30 minutes, so most of the search goes into the placement of the other twelve devices.

Two changes of f2abdae made the searches shorter without changing the layouts the model admits. In the partition cuts every held point stands for a terminal, and the two-neighbour rule is written as clauses. Before them, c2_1 at 5 sites took 45, 119, 108, 100, 81 and 62 million rlimit with seeds 1 to 6, and 51, 32, 73, 49, 66 and 46 million after. The old bench instance of c2r_1, with its RESET_B nfet next to SN, went from 295 million and 30 rounds to 111 million and one round to prove 6 sites unsat. Both narrowest widths are proved unsat in seconds, and the time goes into the widths that need routing. That time moves a great deal with the seed and with the text of the model, so a single figure says little.

Variants of the runner and of z3's settings that were measured on c2_1 at 5 sites, seed 1, on the model before f2abdae, against its 45.4 million rlimit count and 32 rounds, and rejected:

.. list-table::
   :header-rows: 1

   * - Variant
     - rlimit count (millions)
     - Rounds
   * - a second cut for each piece grown through the points no other net holds
     - 96.9
     - 52
   * - the least boundary cut (a max-flow) in place of the piece's neighbours
     - 93.1
     - 53
   * - cuts for one net a round
     - failed at 400 rounds
     -
   * - fixed cuts that forbid a loose pin fragment of two points on access levels
     - 77.3
     - 31
   * - sat.phase = always_false, or basic_caching
     - 55.8, 65.1
     - 9, 24
   * - sat.restart = luby, or sat.branching.heuristic = chb
     - 80.9, 112.7
     - 35, 35
   * - the band cuts of the partitions group dropped, or made full height
     - 117.9, 94.0
     - 108, 59

Variants measured over several seeds while f2abdae was written, and not kept. The figures are the rlimit counts of c2_1 at 5 sites in millions, one for each seed from 1 up:

.. list-table::
   :header-rows: 1

   * - Variant
     - Against
     - rlimit count (millions)
   * - a hold cut for every shift of a piece without a terminal along its level
     - the model before f2abdae: 45, 119, 108, 100, 81, 62
     - 72, 98, 49, 43, 108, 86
   * - every point and mcon starting false (z3's initial values)
     - held points in the partition cuts alone: 21, 79, 37, 75
     - 109, 126, 65, 143
   * - at-most-one written as pairs of clauses
     - the model before f2abdae: 45
     - 95
   * - the symmetry group dropped
     - f2abdae: 51, 32, 73
     - 53, 9, 47

A placement-first search was tried as well, with the placement groups as master and the full model under the master's device places as assumptions, and each unsat core added to the master as a clause. On the old c2r_1 instance it proved 6 sites unsat in 172 to 206 million rlimit over three seeds, against 276 to 314 million for the search above, but took as long in seconds over its 960 rounds. At 7 sites it found a layout after 1.02e9 with seed 1, the only seed tried, where the search above gave no answer within 1.5e9. It is not used.

What the proof covers
---------------------

The claimed width is the least one under this model's grid and rules: every narrower width was answered unsat, by the placement groups or by the full model with its cuts. It is not a claim about every legal layout. The model leaves out, among others:

- positions off the fixed pitch, so uncontacted shared diffusion (0.36 um between gates) gains nothing and a diffusion break costs two columns where 0.52 um would do;
- wires off the grid lines, and li1 of two nets on neighbouring lines that are spread wider than 0.34 um;
- a poly bar that joins a gate contact to a neighbouring gate of the same net;
- folded fingers held to adjacent columns;
- pfet contacts between full-width devices with the licon nearest the rail;
- supply contacts that reach the rail through met1;
- stubs, loops and squares of four points, which the drawing would not want;
- pin li1 that runs along a platform track between two grid lines, and stubs out to a platform track between lines.

For c2_1 the model gives 5 sites, against the 4 sites of a layout drawn by a script for comparison. At 4 sites the model is unsat before the runner adds any cut. We searched 4 sites again with the runner's cuts and one group dropped at a time: without the pins, crowding or ends group it stays unsat, and only without the spacing group is it satisfiable. So what stands in the way of 4 sites is the grid itself: neighbouring lines are 0.215 um apart, two nets can never hold them side by side, and the fixed pitch leaves no room to spread them. The answer without the spacing group breaks li.3 and was not drawn.

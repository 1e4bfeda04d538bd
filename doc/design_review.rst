Design review findings
======================

The plan of Yamuk was read by three reviewers who had no part in it, and each finding came with a failing case. Their report is *Design review of the architecture*, which holds findings R1 to R8 in its section "Serious" and R9 to R13 in its section "Minor". We keep this table so that every finding points at the fix we made and at the test or run that catches it if it comes back. Where that test is not built yet the row says so, and the item stands on signoff/pending until it is.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Two gates 0.46 µm apart in the core of c2_1 each need a 0.27 µm poly pad in the one npc channel, which leaves 0.19 µm against poly.2's 0.21 µm. The old model had no pad position, so z3 could prove a width that no legal drawing has.
     - serious
     - Every gate contact is a model object, a pad centred on its gate or shifted by 0.06 µm either way, that keeps poly.2 to the neighbouring gate lines and pads and li.3 to the neighbouring pads. A pad's li1 takes the channel level at both slots beside it, so no other net crosses the channel there, and a gate line joined under the middle rail to the other half's line may go without a pad of its own. The poly bar between two gates of one net is not in the model yet.
     - signoff drc on c2_1 in ``make check``. The folded output fingers of c2_4 are not built yet.
   * - R2
     - An nfet_01v8 of w = 0.36 µm stops ngspice with "could not find a valid modelname", and Magic extracts it as special_nfet_01v8, so LVS against the CDL fails.
     - serious
     - 0.42 µm is the floor. A width from 0.36 up to 0.42 µm is written as special_nfet_01v8, and anything narrower is refused with the file, the device and the width.
     - The bad specs in tests/cases/bad_specs, run by tests/spec_cases.rs, refuse an nfet of 0.355 µm and a pfet of 0.415 µm, and the case tests/cases/special_nfet.toml comes out as special_nfet_01v8. ``make cases`` takes that case, as yamuk__special_nfet, through signoff's lvs in signoff/yamuk-cases.toml and an ngspice operating point at tt (sim/op.py). Its drc fails poly.4 where diffusions of two widths share a contact, which stands on signoff/pending.
   * - R3
     - The weak-feedback keeper of c2r_1 could not be overwritten. With SN at VDD/2 and Q high, the two-high hvt pfet stack gives only 0.56 of the keeper's current at tt, 0.71 at ss and 0.17 at the skewed section at −40 °C, so Q never returns to 0.
     - serious
     - c2r_1 is the static majority core with a RESET_B nfet at the foot of the pull-down and a RESET_B pfet across SN, so nothing fights. Its Q-gated branch is the keeper, measured with Q held at its old rail.
     - Not built yet: the keeper bench behind the locked rows keeper_snm, keeper_snm_mismatch and keeper_hold, and signoff logic on c2r_1.
   * - R4
     - The flow's remove_buffers deleted all four matched delays in front of a latch, and the routed check still passed. OpenSTA also finds c2_1 and c2_2 equivalent, so repair can swap them.
     - serious
     - set_dont_touch on every delay and yamuk instance from PRE_FLOORPLAN_TCL, an own check that the final ODB holds exactly the netlist's instances, and an own check of the bundling margin at tt and ss.
     - Not built yet: both own checks of the block and the fault that deletes one delay cell.
   * - R5
     - One ngspice process per arc and corner loads the models 56 times at about 8 s each, and with the transients the stage needs 8.8 minutes on two cores against a budget of 8.
     - serious
     - One ngspice session per cell and corner that loops over arcs and points, with only the FET part of libs.tech/combined (0.25 s to load). Every stage prints its time against its budget.
     - The stage times that ``make`` and ``make check`` print in CI. The characterisation stage itself is not built yet.
   * - R6
     - On a 0.23 µm slot grid c2_1 takes 5 sites (12.51 µm², 1.25 times maj3_1), where the kit's own geometry fits its three columns a band in 4 sites (10.01 µm²).
     - serious
     - Column order is abstract in the model, positions are integers on the 5 nm grid at the rule distances, and only the cell width is rounded up to whole sites.
     - The z3 proof one site under every claim and the CP-SAT cross-check in ``make proofs``. The area table against maj3_1, maj3_2 and maj3_4 is doc/area.rst, written by ``yamuk area`` from the committed LEF files.
   * - R7
     - At handover under load, G1 is still falling through the filter nfet when G2 rises. The peak of min(G1, G2) is 9.2% of VDD at 10 fF and 17.8% at 20 fF at tt, and 12.8% at 10 fF at the skewed section at 100 °C. The planned bench tested acquisition only.
     - serious
     - The overlap bench also hands the grant over in both orders at the grants' max_capacitance, and the output stage is sized or buffered until every corner and section passes. The datasheet states the threshold with its load. Each filter nfet of mutex2_1 has two fingers (1.3 µm), sized for 10 fF. In local runs of the same bench on scratch netlists before dca971f, one finger gave 29% at 10 fF with the loads unequal, a wider filter pfet did not help, and two kit-sized inverters after each grant still gave 5.6%, because their own 0.65 µm nfet falls as slowly.
     - sim/mutex_overlap.py in ``make check`` (``make benches``) at tt: acquisition with the requests 1 fs to 100 ps apart in both orders, and handover in both orders with each grant at 0 and 10 fF. The worst overlap is 0.61% of VDD, with the released grant at 10 fF and the other unloaded (run on the reference netlist at dca971f). Its tests in sim/tests hold the overlap measurement to a hand calculation. Not built yet: the corners, sections and mismatch behind the locked rows mutex_overlap and mutex_overlap_mismatch.
   * - R8
     - The keeper ratio is worst at the skewed section at −40 °C, and the mutex handover fails at the other skew while tt and ss pass. The installed sf section holds the fast nfet, against its comment (a 0.65 µm nfet gives 327, 295 and 264 µA in sf, tt and fs).
     - serious
     - sf and fs corners with no Liberty, at 1.60 and 1.95 V and −40 and 100 °C, for the mutex and keeper rows. The sections are chosen by measured current.
     - The locked corner list, held by signoff lock. The measurement that picks the fast-nfet section is not built yet.
   * - R9
     - From idle, R1 = R2 = 1 turns on both NAND pull-downs and then both pull-ups, and the filter pfet's source is a latch node, which a pull-up expression cannot state.
     - minor
     - A stage names the node its pull-up or pull-down runs to (pull_up_source, pull_down_source), and a ``[[race]]`` table declares the input vector, the outputs it starts from and the output states it may settle in. The switch-level check accepts exactly those outcomes at that start.
     - tests/spec_cases.rs: the mutex spec passes the check with its filter pfets from the other latch node, and the bad specs in tests/cases/bad_specs refuse the same spec without its race (the error of the finding), with an outcome left out of the race, with an outcome no order reaches and with a pass device from an undriven node.
   * - R10
     - With poly.2 dropped from the SMT writer, z3 and CP-SAT disagreed and the build stopped before drawing, so signoff saw a crash or an old GDS instead of a DRC error.
     - minor
     - The drawing depends on z3's solution and unsat proof alone, and the CP-SAT agreement is a gated step of its own.
     - The fault tests/faults/poly2_dropped.patch, as two [[fault]] entries of signoff/yamuk.toml: one must fail drc on the cell drawn from z3, the other ``make proofs``. Since the runner's cuts grew by two rings (3a2a49c), z3's layout of ac2p_1 under the patch passes drc, so the drc entry is a listed miss on signoff/pending, and only the proof step catches the patch.
   * - R11
     - Yosys in the flow reads every Liberty with ``read_liberty -unit_delay -wb -ignore_miss_func`` and stops on a statetable output written as ``function : "IQ"``, which OpenSTA accepts.
     - minor
     - Outputs use state_function.
     - Not built yet: the block flow, which reads lib/\*.lib that way in every CI run.
   * - R12
     - Two one-output UDPs that read each other's grant both see the other low when R1 and R2 rise in one time step, so gate-level simulation shows G1 = G2 = 1. signoff logic moves one input at a time and does not see it.
     - minor
     - One model for both grants with a stated tie rule that drives both to x. verilog/yamuk__mutex2_1.v, written by ``yamuk verilog`` from the spec, has a UDP for each grant that reads both requests and the other grant, and the spec's race gives x in the row where both requests meet both grants low.
     - tests/verilog.rs runs tests/cases/verilog/mutex2_1_tb.v in Icarus Verilog: requests one at a time, a handover, and both requests in one time step, which must leave both grants at x, with a monitor that fails on both grants high. The same testbench fails on the model with its x rows turned into holds. The specify block, whose delays come from the Liberty, is not built yet.
   * - R13
     - The kit's deck wants li.5 (0.08 µm), m1.5 (0.06 µm) and via.5a (0.085 µm) on two opposite sides, and flagged a licon with 0.08 µm on the left and top only.
     - minor
     - The rule table states these enclosures on opposite sides.
     - signoff drc on c2_1 in ``make check``, and on every further cell once it is built.

Second review
-------------

A second reading of the plan found two cases that it did not cover yet.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Case
     - Status
   * - lctl4_1 needs a RESET_B pin, built on the c2r_1 core, that forces ROUT = 0, AIN = 0 and EN = 1.
     - Not built yet, on the pending list.
   * - The mutex overlap bench must load each grant at zero and at max_capacitance in all four combinations and report the worst, for the mismatch samples too.
     - Not built yet, on the pending list.

Grid model
----------

A reader of the reworked "Placement and routing model" found five faults in the grid model, recorded as G1 to G5 under "Grid model" in *Design review of the architecture*.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - z3 keeps one of the four equal layouts of c2_1, and CP-SAT may return another, which pinned into z3's model is unsat, so a fixed seed would report a disagreement on every run.
     - serious
     - Each solution is pinned into the other model without its symmetry constraints.
     - ``test_own_mirrored_and_exchanged_copies_are_accepted`` in solve/tests/test_pin.py pins nand2's layout, its mirror, its halves exchanged and both into z3's model without the symmetry group, and the proof step pins each solver's layout into the other's model in ``make check``.
   * - G2
     - The lower gate channel mirrored about y = 2.72 lies at 4.095 to 4.465 um, so the pads of the upper half block tracks 11 to 13, not 9 to 11 as the plan said.
     - serious
     - Pad blocking comes from the mirrored geometry, k to 15 - k.
     - The template test ``pad_blocks_the_mirrored_tracks_above`` in src/template.rs, and signoff drc on c2_1.
   * - G3
     - Two mcons on tracks 3 and 4 leave 0.17 um against ct.2's 0.19 um, and their met1 pads 0.11 um against m1.2's 0.14 um, whatever their nets.
     - serious
     - No two cuts and their pads on neighbouring points whatever their nets, and li.6 and m1.6 area for stubs.
     - ``test_two_mcons_on_neighbouring_levels_are_refused`` in solve/tests/test_model_rules.py, the stubs group of the model, and signoff drc on c2_1.
   * - G4
     - Caps of 60 s for c2_1 and 180 s for every other central cell take the whole solve stage on two cores for z3 alone.
     - serious
     - The solve stage has 12 minutes and signoff 21, split into 19 for the main run and 2 for the Magic views. c2_1 gets 30 s of z3 on one core and any central cell 90 s, as benchmark figures.
     - The stage times that ``make`` and ``make check`` print, and ``make bench-solve``. c2_1 is within its 30 s (17.7 s at 3a2a49c), and c2_4 (108.6 s), mutex2_1 (362.6 s) and c2r_1 (1464 s, not a library cell yet) are over their 90 s (pending rows yamuk-plan:bench:solve_mutex2_1 and yamuk-plan:bench:solve_c2r_1).
   * - G5
     - Contact spacing alone may set c2_1's width, so with poly.2 dropped the objective gains nothing and drc may pass by chance.
     - serious
     - The planted patch drops a spacing constraint that the width objective exploits on the cell it runs on.
     - The fault tests/faults/li1_spacing_dropped.patch keeps the spacing of neighbouring lines for met1 only. ac2p_1 then solves at 4 sites, one under its least width, and its drawing fails drc on li.3 in both of the kit's decks (local run at 9eace99 with the patch). It is a [[fault]] entry of signoff/yamuk.toml. The older fault tests/faults/poly2_dropped.patch drops poly.2 between pads and their neighbouring gate lines and pads, as two entries on ac2p_1: CP-SAT must refuse z3's layout in the proof step, and the drawn cell must fail drc. With that patch every cell stays unsat one site under its least width (local runs at aa94901), so the width objective does not exploit poly.2, and since the runner's cuts grew by two rings ac2p_1's layout passes drc. That entry stands on signoff/pending as a listed miss.

Pins and the routed block
-------------------------

A block of the 5-site c2_1 stopped at OpenROAD's pin access, and a reader of the changed plan found five more faults, P1 to P5 under "Pins and the routed block" in *Design review of the architecture*. The first row is the case from the block itself.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Pin access
     - In a Muller pipeline of the 5-site c2_1 the router found no access point on pin B (DRT-0073). B's only free li1 lay under a met1 bar of its own net, which the LEF lists as an obstruction, 0.2 um from the cell's right edge.
     - serious
     - The pin rule of the architecture's section Template: two access points on platform tracks, clear of every met1 and mcon of the cell, the pin's own included (doc/layout_model.rst, section Pins).
     - signoff routed on the block in ``make check``, where every cell sits between kit cells in R0, MY, MX and R180.
   * - P1
     - With B's met1 moved from OBS into the pin, the router's mcon at x = 1.61 um overlaps the cell's own mcon and forms a 0.20 by 0.17 um cut, which the LEF cannot show because it lists no cut layer.
     - serious
     - The pin's own met1 and mcons count as obstacles to an access point, and the LEF exposes li1 only.
     - signoff routed on the block, and the fault tests/faults/pin_rule_dropped.patch, which must fail routed.
   * - P2
     - The placer put double-height cells in R0 and MX only, and 3 of 32 between two kit cells, so a pin near one edge was never tried against a kit neighbour and a fault was caught by placement luck.
     - serious
     - The floorplan hook of the block places every cell in R0, MY, MX and R180 between sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__nand2_1, at fixed origins and FIRM.
     - The block in ``make check``; block/run.py prints the instances by master and orientation with their neighbours.
   * - P3
     - A spec dropped into cells/ is built and listed for signoff, but a hand-written block has no instance of it, so routed fails, and a c2_8 spec kept in cells/ for the benchmark would stop ``make`` for 20 minutes.
     - serious
     - The block's netlist, hooks and core are written by ``yamuk block`` from cells/, the Makefile builds every spec in cells/, and bench specs stay in tests/cases/bench.
     - The block in ``make check``. signoff's cell list in signoff/yamuk-library.toml is written by ``yamuk library-list`` from cells/ in every ``make``, and a cargo test in src/library.rs holds the committed file to what the generator writes.
   * - P4
     - The flow reads every cell's Liberty, and a hand-written stub would go stale when a width changes or fail the rebuilt check.
     - serious
     - ``yamuk block`` writes a provisional Liberty into build/block (area from the LEF, pins, statetable and state_function from the spec, input capacitance from the LEF's gate area times Cox). It holds no timing, is marked provisional and is never committed.
     - The block stage in ``make check``, and ``c2_1_input_capacitance_is_gate_area_times_cox`` in tests/liberty.rs against a hand calculation (0.495 um² at 8.32 fF/um², 4.12 fF).
   * - P5
     - The power grid stopped with PDN-0185 on cores 28.06 and 28.52 um wide and 27.20 um high.
     - serious
     - The block's core is at least 63 sites by 11 rows (28.98 by 29.92 um) and grows by double rows.
     - The block stage in ``make check``, and ``one_cell_fills_four_slots_in_the_first_double_row`` in src/block.rs.

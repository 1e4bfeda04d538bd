# Yamuk

Yamuk is a library of asynchronous handshake cells for SKY130 (C-elements and a mutex), together with the Rust generator that draws it. A cell starts as a short TOML spec in cells/. The generator writes its CDL, states the transistor placement and in-cell routing as a constraint model, solves it with z3 for the least width in sites and proves that width minimal. It then draws the GDS, Magic and LEF views. Every cell is double height (5.44 µm) on its own site, yamuk_double, and is placed in ordinary sky130_fd_sc_hd rows next to the kit's cells.

The library holds the C-elements c2_1, c2_2, c2_4 and ac2p_1 and the mutex mutex2_1. Each grant of mutex2_1 (G1 and G2) may drive at most 10 fF, pins and wire together. This is its max_capacitance, and the specification's overlap limit holds only up to that load. A grant that must drive more needs a buffer placed next to the cell.

## Cell specs

A spec in cells/ names the cell's pins, its next-state function, its stages as pull-down and pull-up networks, and its drive (cells/c2_1.toml is the smallest example). The drive is a whole number from 1 to 8, and the cells of the plan use 1, 2, 4 and 8. The last stage is scaled by it and folds into fingers of at most the band height, so at the template's sizing each of its devices has as many fingers as the drive. No device of any stage may fold into more than 8 fingers. The layout model grows with the square of the device count, and the solve stage's budget is planned for cells up to c2_8, whose 26 devices are the most in the plan. So a larger drive or a wider device is refused when the spec is read, with the file, the line and the reason, before anything is written.

A network runs from its stage's output to VGND (pull_down) or VPWR (pull_up), unless the stage names another node with pull_down_source or pull_up_source. Its devices then take their source from that node and pass its value, as the mutex's filter pfets do from the other latch node (cells/mutex2_1.toml). The switch-level check fires the excited stages in every order and holds each settled state to the state functions. Where the outcome is a race by design, a `[[race]]` table gives the input vector, the outputs it starts from and every output state it may settle in. The check then accepts exactly those outcomes at that start, and refuses an outcome the race leaves out and a declared outcome that no order reaches:

```toml
[[race]]
inputs = { R1 = 1, R2 = 1 }
from = { G1 = 0, G2 = 0 }
to = [{ G1 = 1, G2 = 0 }, { G1 = 0, G2 = 1 }]
```

## Building

Two commands build and check the library from the top of the tree:

```sh
make         # builds the default library into build/
make check   # runs the tests and sign-off
```

`make` creates the Python environment in .venv, builds the generator, writes the site LEF and builds every cell that has a spec in cells/. Each cell gives build/cdl, build/solve/CELL, build/gds, build/mag and build/lef files. It also writes signoff's cell list, signoff/yamuk-library.toml, from the specs in cells/ with `yamuk library-list`, so a new spec needs no other edit to be judged. A cell with a hand-written reference CDL in tests/cases is judged against it, and any other against the CDL that the generator writes from its spec in build/cdl. `make check` runs cargo test, the Python tests in solve/tests, block/tests and sim/tests, the rail test of every built cell, the proof step (`make proofs`, below), the test cases that are no library cells (`make cases`: the special_nfet case through signoff's lock, lvs and drc in signoff/yamuk-cases.toml and an ngspice operating point at tt), the mutex's grant overlap at acquisition and handover at tt (`make benches`: sim/mutex_overlap.py on the generator's CDL of mutex2_1, with its grants at 0 and 10 fF), the routed block (`make block`, below) and `signoff run signoff/yamuk.toml`, which judges the GDS and the block. It then runs drc, abutment, lvs and the Magic view's fault on the .mag files with `signoff run signoff/yamuk-mag.toml`, and prints signoff/pending. Either run failing fails the check. Every stage prints its time against its budget in minutes. `make verilog` writes each cell's Verilog model into verilog/, a sequential UDP for each output generated from the spec's state functions and races, in the kit's primitive style. The models are committed, and cargo test holds them to what the generator writes. `make redraw` draws every cell again from its last z3 result, without a new solve. `make bench-solve` prints the figures of the z3 search (each width's answer, seconds, rlimit count, rounds of connectivity cuts) for every cell of cells/ and then for two instances kept with the bench cases in tests/cases/bench, a 14-device c2r_1 and the 26-device c2_8. A search that fails prints its reason in place of its table.

### Routed block

`make block` places and routes a block of the whole library with OpenROAD-flow-scripts on sky130hd, so that every cell is judged by the router as our users' flows will judge it. `yamuk block` writes the block from cells/ and the built LEFs into build/block: its netlist, the floorplan hooks, the core size and a provisional Liberty (area, pins, statetable and input capacitance from the drawn gate area, no timing). That Liberty exists only for the block and is never the library's. block/cells/config.mk holds the rest of the flow's settings, and block/run.py runs the flow in build/block/flow.

Every cell is placed by the floorplan hook in R0, MY, MX and R180, each time with sky130_fd_sc_hd__inv_1 on its left and sky130_fd_sc_hd__nand2_1 on its right in both rows, at fixed origins and FIRM, with a sky130_fd_sc_hd__tapvpwrvgnd_1 in each row on the left of the inverters. The platform's tapcell step skips a place that a fixed cell covers, and with four cells it left a double row of slots with no tap within the 15 um of LU.2 and LU.3, so every slot brings its own. Around them the flow places a Muller pipeline of 16 c2_1 with a kit inverter on each acknowledge. The hook connects the supplies before it puts set_dont_touch on every yamuk instance and every fixed kit cell. The core is at least 63 sites by 11 rows, which the power grid needs, and grows by double rows as cells are added. block/run.py copies the routed database and GDS to build/block/final, which signoff's routed check reads. When the router stops at pin access, it prints the pins that have no access point and writes the placed block there unrouted instead, so that the routed check runs and fails on its open nets. A check that finds no file is no catch for a planted fault, so the files are never just left absent.

The run of .ci/run on a clean clone at 3393011, on two cores, gave these figures. The block stage took 2:43 against its budget of 6 minutes.

| figure | value |
|---|---|
| core | 63 sites by 19 rows, 28.98 by 51.68 um |
| yamuk__ac2p_1, yamuk__c2_2, yamuk__c2_4 | one in each of R0, MY, MX and R180, fixed between inv_1 and nand2_1 |
| yamuk__c2_1 | 20: 11 in R0, 2 in MY, 6 in MX, 1 in R180, of which one in each orientation is fixed between inv_1 and nand2_1 |
| sky130_fd_sc_hd__inv_1 | 48 |
| sky130_fd_sc_hd__nand2_1 | 32 |
| sky130_fd_sc_hd__tapvpwrvgnd_1 | 50, of which 32 come with the slots |
| buffer added by the flow | 1 sky130_fd_sc_hd__clkdlybuf4s50_1 |
| pin access | every pin reached |
| detailed route | violations after iterations 0 to 3: 30, 7, 4, 0 |

### Proof of the width

Every width that the generator claims is proved minimal and found again by a second solver. z3's runner answers the full model one site narrower than its claim and writes both answers, with the model's size and the rlimit count, into build/solve/CELL/z3.json. `make proofs` (solve/proofs.py) then fails unless that narrower width is unsat, unless OR-Tools CP-SAT (solve/cpsat_run.py, a formulation of its own from the instance and doc/layout_model.rst) finds the same width with every narrower one infeasible, either in the placement groups alone or in the full model, and unless each solver accepts the other's layout pinned into its own model without its symmetry constraints. The drawing uses z3's answer alone, so a broken SMT writer fails this step and the drawn checks separately.

The document *Layout views* in doc/ describes the three views and the known differences between the GDS and the Magic view.

## Tools

| tool | note |
|---|---|
| Rust 1.95 | cargo and rustc |
| Python 3.11 with venv | z3-solver, ortools and pytest, pinned in solve/requirements.txt |
| SKY130 PDK | in $PDK_ROOT |
| Magic, Netgen, KLayout | run by signoff for DRC, extraction and LVS |
| OpenROAD-flow-scripts | in $FLOW_HOME, for the routed block |
| signoff | the sign-off command |

## Sign-off

The library is signed off only when the last line of `signoff run signoff/yamuk.toml` is SIGNOFF PASS. SIGNOFF OPEN means that everything that failed stands on signoff/pending with its reason, which is not a sign-off. The run on the Magic views is limited to drawn checks, so its last line is SIGNOFF PARTIAL when they pass and SIGNOFF FAIL when any fails. The specification's part, signoff/yamuk.limits.toml, is a locked copy and must never be edited here.

# Yamuk

Yamuk is a library of asynchronous handshake cells for SKY130 (C-elements and a mutex), together with the Rust generator that draws it. A cell starts as a short TOML spec in cells/. The generator writes its CDL, states the transistor placement and in-cell routing as a constraint model, solves it with z3 for the least width in sites and proves that width minimal. It then draws the GDS, Magic and LEF views. Every cell is double height (5.44 µm) on its own site, yamuk_double, and is placed in ordinary sky130_fd_sc_hd rows next to the kit's cells.

## Cell specs

A spec in cells/ names the cell's pins, its next-state function, its stages as pull-down and pull-up networks, and its drive (cells/c2_1.toml is the smallest example). The drive is a whole number from 1 to 8, and the cells of the plan use 1, 2, 4 and 8. The last stage is scaled by it and folds into fingers of at most the band height, so at the template's sizing each of its devices has as many fingers as the drive. No device of any stage may fold into more than 8 fingers. The layout model grows with the square of the device count, and the solve stage's budget is planned for cells up to c2_8, whose 26 devices are the most in the plan. So a larger drive or a wider device is refused when the spec is read, with the file, the line and the reason, before anything is written.

## Building

Two commands build and check the library from the top of the tree:

```sh
make         # builds the default library into build/
make check   # runs the tests and sign-off
```

`make` creates the Python environment in .venv, builds the generator, writes the site LEF and builds every cell named in CELLS in the Makefile. Each cell gives build/cdl, build/solve/CELL, build/gds, build/mag and build/lef files. `make check` runs cargo test, the Python tests in solve/tests, the rail test of every built cell and `signoff run signoff/yamuk.toml`, which judges the GDS. It then runs drc, abutment, lvs and the Magic view's fault on the .mag files with `signoff run signoff/yamuk-mag.toml`, and prints signoff/pending. Either run failing fails the check. Every stage prints its time against its budget in minutes. `make redraw` draws every cell again from its last z3 result, without a new solve. `make bench-solve` prints the figures of the z3 search (each width's answer, seconds, rlimit count, rounds of connectivity cuts) for c2_1 and for a 14-device c2r_1 instance.

The document *Layout views* in doc/ describes the three views and the known differences between the GDS and the Magic view.

## Tools

| tool | note |
|---|---|
| Rust 1.95 | cargo and rustc |
| Python 3.11 with venv | z3-solver and pytest, pinned in solve/requirements.txt |
| SKY130 PDK | in $PDK_ROOT |
| Magic, Netgen, KLayout | run by signoff for DRC, extraction and LVS |
| signoff | the sign-off command |

## Sign-off

The library is signed off only when the last line of `signoff run signoff/yamuk.toml` is SIGNOFF PASS. SIGNOFF OPEN means that everything that failed stands on signoff/pending with its reason, which is not a sign-off. The run on the Magic views is limited to drawn checks, so its last line is SIGNOFF PARTIAL when they pass and SIGNOFF FAIL when any fails. The specification's part, signoff/yamuk.limits.toml, is a locked copy and must never be edited here.

# ibkeep

ibkeep is a library of footed domino standard cells for SKY130 with low-leakage keepers, and the generator that draws them. Each cell is written as a short text spec (the PDN as a series/parallel expression, the keeper type and the device sizes). The C++17 program `ibkeep` turns the spec into a CDL netlist, places the devices in columns on the sky130_fd_sc_hd site grid, routes the cell on li1 and met1, rebuilds its connectivity from the shapes and writes Magic layout and LEF. The cells are 2.72 um high on the 0.46 um unithd site, so they abut the kit's hd cells in a row, and every signal pin offers OpenROAD's router at least two access points on the sky130hd tracks, with met1 kept clear around them (doc/generator.rst, section Pin access). The LEF gives every input its ANTENNAGATEAREA and Z its ANTENNAGATEAREA and ANTENNADIFFAREA, measured from the drawn devices, and marks CLK as a clock.

The library holds the five central cells of the specification: dom_or8_mk_1, an 8-input OR with the modified keeper (a clock-gated nfet in series with the output-gated pfet), dom_or8_1, the same OR with the conventional keeper as a baseline, dom_or16_mk_2, a 16-input OR of drive 2, dom_a21o_mk_1 ((A1 & A2) | B1) and dom_and4_mk_1 (a series stack of four), the last three with the modified keeper. Their sizes come from a sizing bench on the extracted netlists (doc/sizing.rst), and doc/comparison.rst sets each beside the kit logic it replaces, measured from the kit's own layouts. The characteriser (char/) simulates each cell's extracted netlist with ngspice at the three locked corners and writes one Liberty file per corner (lib/), a Verilog model for each cell and a datasheet (doc/cells/). doc/characterisation.rst describes how each figure is measured. The hold, noise and leakage benches (benches/) give the figures of signoff's spec rows, in which signoff/ibkeep.toml states each cell's hold time, unity noise gain and leakage, and doc/benches.rst describes them. The other four cells and a 16-bit incrementer block come later.

## Getting started

```
make        # build the generator, generate and check every cell, extract it with
            # signoff extract, run the benches and characterise it at three corners
make test   # on what make built: the family, ctest, pytest, signoff run signoff/ibkeep.toml
            # and signoff run signoff/family.toml --only drc,abutment,lvs,lef
make char-cost          # runs and ngspice seconds of the last characterisation by kind
make constraint-report  # every constraint at ss against a full search of its pin
make sizing             # the sizing bench at every cell's drawn sizes (build/sizing/NAME.drawn.txt)
make sizing-sweep       # each cell's sweep over cells/NAME/sizing.toml into doc/reports/sizing/
make comparison         # the kit anchors and doc/comparison.rst
```

`make` stops if `ibkeep check` finds an open, a short, an off-grid shape, a pin without an li1 track point, a signal pin with fewer than two access points for OpenROAD's router, a width that is not a whole number of sites, or a break of the PSDM and NPC rules that Magic's own rules leave out (psdm.1, psdm.2, npc.1, npc.2, npc.4, licon.4 and licon.9). `build/cmake/ibkeep spec FILE` reads a spec and prints its devices without drawing, and doc/generator.rst describes how the generator places, routes and checks a cell. `make update` copies the built views (.mag, .lef, .cdl, .v) over the committed ones in cells/, the Liberty files over lib/ and the datasheets over doc/cells/, and `make clean` removes build/.

`make test` passes only when the last line of the library's sign-off run is SIGNOFF PASS or SIGNOFF OPEN and signoff exits with 0. Only SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, which `make test` prints after the run.

The family (signoff/family.toml) holds the generator to more than its own cells. It draws twenty-two specs from tests/cases/family/ (AND4, AO21, AO22, AO31, OA22, OR2 to OR8, split fingers in the foot, precharge and inverter, unequal foot fingers, series stacks of up to four, split series stacks, a drive-4 output stage with joined gate contacts, keepers of L 0.21 and 0.65 um, both keeper types) and runs signoff's drc, abutment, lvs and lef on them. With `--only` the best verdict is SIGNOFF PARTIAL, and `make test` fails on any other. Specs in tests/cases/family/ that the generator cannot draw yet (one today: AO22 with split stacks and the modified keeper) are refused by name, and tests/test_family.py keeps each of them as a listed miss with its row in signoff/pending.

tests/test_openroad_access.py places every library and family cell in a sky130hd row in all four orientations (N, FN, FS, S) between dfrtn_1 flip-flops, joins every signal pin to a flip-flop, and runs OpenROAD's pin access, global routing and detailed routing (64 iterations). It fails on any pin with fewer than two access points and on any violation left. tests/test_magic_views.py reads each cell's .mag in Magic and writes its GDS, and fails on any line Magic prints beyond its normal start-up and progress lines. Magic 8.3.629's mask-hint warning, which it prints for the kit's own tap cell too, is kept as a listed miss (signoff/pending, ibkeep-views:magic_mask_hints).

## Tools

| tool | used for | where it comes from |
|---|---|---|
| g++ with C++17 | the generator | Debian package g++ |
| CMake | building the generator, ctest | Debian package cmake |
| Boost Graph | the Euler walk over the PDN graph | Debian package libboost-graph-dev |
| Python 3 with pytest | the pytest harness | Debian packages python3 and python3-venv, and `make test` installs pytest with pip into build/venv |
| setpriv | output folder tests that drop root to an unprivileged user | Debian package util-linux |
| Magic | layout, extraction and DRC inside signoff | installed on the machine image (Debian 13 serves no magic package) |
| netgen | LVS inside signoff | installed on the machine image |
| ngspice | characterisation, simulation in tests and inside signoff | installed on the machine image (ngspice 45) |
| stdbuf | line-buffered ngspice output for the characteriser | Debian package coreutils |
| KLayout | the kit's DRC deck inside signoff | installed on the machine image (KLayout 0.30.8, newer than Debian's own) |
| OpenROAD | the routing test of every cell in a sky130hd row (tests/test_openroad_access.py) | installed on the machine image, with the ORFS sky130hd platform under `$FLOW_HOME` |
| `signoff` | the project's sign-off command | installed on the machine, on PATH |
| SKY130 PDK | device models, rules and the hd cells | `$PDK_ROOT/sky130A` on the machine |

`.ci/run` installs the Debian packages that are missing, and stops with a message if a tool from the machine image or the PDK is missing.

## Repository

| path | holds |
|---|---|
| src/ | the generator, with every layout number in src/hd_template.hpp |
| cells/NAME/ | NAME.spec, the sizing bench's points (sizing.toml) and the committed views NAME.cdl, NAME.mag, NAME.lef and NAME.v |
| sim/ | the testbench deck, the ngspice pipe, the cell, wave and spec-row readers, which char/ and benches/ share |
| char/ | the characteriser, with the Liberty, Verilog and datasheet writers (`python3 -m char CELL ...`) |
| benches/ | the hold, noise and leak benches that signoff's spec rows run (`python3 -m benches BENCH CELL`), `python3 -m benches.report CELL ...`, which gives the characteriser their figures, the sizing bench (`python3 -m benches.size CELL`), the kit anchors (`python3 -m benches.anchors`) and the comparison page (`python3 -m benches.comparison`) |
| tests/faults/ | planted faults, each a patch that signoff's faults check applies to a copy |
| lib/ | the committed Liberty, ibkeep__CORNER.lib for each locked corner |
| tests/unit/ | C++ unit tests, run by ctest |
| tests/ | pytest tests, with tests/cases/ for inputs we wrote (specs, the family and the fuzz seeds) |
| signoff/ | ibkeep.toml, family.toml, the locked ibkeep.limits.toml, and pending |
| doc/ | the generator's, the characteriser's, the benches' and the sizing pages, the design review tables, the comparison with the kit (generated), the datasheets in doc/cells/ and generated reports in doc/reports/ (the constraint report, the kit anchors and the sizing sweeps) |
| .ci/run | the CI script |
| build/ | everything that `make` writes, never committed |

The keeper study (study/), the block (block/) and inputs taken from elsewhere (tests/fixtures/) get their folders when they are built.

## Pending items

signoff/pending holds one row for each item that is not met yet. A row keyed `ibkeep:CHECK` is one of signoff's own items for signoff/ibkeep.toml (for example `ibkeep:liberty` until the characteriser exists). A row keyed `ibkeep-PART:ITEM` is on the project's own list of what is not built yet, such as a cell, a generator class (`ibkeep-gen`), bench, spec row, study, block, planted fault, budget row or review case. signoff reads only the first kind, and a row of that kind must be removed when nothing fails under it.

## CI

`.ci/run` installs what is missing, builds with `make` and then runs `make test`. It works with an empty HOME by pointing HOME at a scratch folder under build/. It prints the wall time of each step as it ends and a table of all of them with the total at the end, including when a step fails.

CI must end within 60 minutes on a 2-core machine. The table holds the wall times that `.ci/run` printed for fresh clones of commit f517e96 with an empty HOME on this 8-core machine, one limited to six of its cores with `taskset -c 2-7` and one limited to two with `taskset -c 0,1`, the two started together. `nproc` and every `-j` saw 6 and 2. No run has been made on a real 2-core machine yet.

| step | 6 cores (taskset) | 2 cores (taskset) |
|---|---|---|
| install (apt packages present, venv and pytest) | 7 s | 7 s |
| build: generator, the five cells generated and checked, and the cost report | 24 s | 46 s |
| build: extract the five cells (signoff extract) | 2 s | 4 s |
| build: benches for the views at three corners (`python3 -m benches.report`) | 14 s | 33 s |
| build: characterise the five cells at three corners | 147 s | 391 s |
| family (twenty-two specs generated and checked) | 9 s | 16 s |
| tests (ctest, then pytest with the fuzz, the undrawn family spec, the OpenROAD routing test, the Magic test, the characteriser's, the benches' and the sizing bench's checks) | 316 s | 308 s |
| signoff run of signoff/ibkeep.toml, with the spec rows and four faults | 117 s | 244 s |
| signoff run of signoff/family.toml, drc, abutment, lvs and lef | 29 s | 43 s |
| total | 665 s | 1,092 s |
| inc16 through ORFS | not built yet | not built yet |
| signoff run of signoff/inc16.toml | not built yet | not built yet |

Three steps stay outside CI, because their figures are written into committed pages. They were timed on this machine with other work running: `make sizing` (the sizing bench at the five cells' drawn sizes) took 88 s on eight cores, `make sizing-sweep` (128 size points of the five cells, each drawn once) 5 min 35 s on eight cores at commit ce55dca, and the kit anchors of `make comparison` 25 s on six.

`make char-cost`, which `.ci/run` calls after the build, prints the work of the benches and the characteriser by kind. In the two-core run of f517e96 it printed:

| kind | runs | ngspice s |
|---|---|---|
| main job and low job (CLK arcs, pulse widths, foot energy) | 2,727 | 138.8 |
| input energies | 315 | 8.8 |
| input arcs of the class representatives | 1,597 | 71.5 |
| constraint searches of the class representatives | 4,567 | 237.4 |
| class checks (every other input of a class) | 4,495 | 291.6 |
| benches (leakage, keeper rest, hold, noise) | 690 | 53.6 |
| model loads (73 loads, not runs) | | 17.9 |
| total | 14,391 | 819.6 |

That is 820 s of ngspice work for the five cells at three corners (253 s for the two OR8 cells at commit 2dbd2f7). From the measured cost of a cell's main job and benches, of an input's energies, of a class and of a class member, the projection for the nine cells of the library is 22.7 CPU minutes against the plan's 36 (11.4 minutes on two cores against eighteen). The six-core run printed 889.4 s and 24.7 CPU minutes. The projection assumes that the four cells not built yet cost what the built ones cost for each class and member. Arcs whose Z transition is under 40 ps are run a second time at a 2 ps step, and at 1 ps steps with the class members checked at every slew the same work came to 37.9 CPU minutes (two-core run of c50df45). doc/characterisation.rst describes the jobs and the classes.

Most of the test time is pytest. The fuzz and the family's checks (tests/test_fuzz.py and tests/test_family.py) take about 60 s on two cores, and every spec among them that the router refuses is refused within 10 s on this machine. `build/venv/bin/python tests/refusal_times.py` times each such refusal five times, one at a time. On the tree of eae7aa1 with the budget bound and the 40 million-step budget that followed it, the one refusal left in the fuzz (g04, 004-factor-mk, keeper nfet 4.2 um) took a median of 4.69 s, and four more measurements within about 15 minutes gave medians of 4.5 to 7.1 s, so this host's speed drifts. With the folded placements g04 draws, and the one refusal left is the family's listed miss:

| spec | result | steps | min s | median s | max s |
|---|---|---|---|---|---|
| dom_fam_ao22_mk_pdn084 | search budget spent | 40,000,001 | 4.01 | 4.58 | 5.19 |

The OpenROAD routing test takes about 80 s (24 cells in four orientations, two at a time), the characteriser's checks against second simulations about 60 s (14 s of it the listed miss at a 1 ps step), and the benches' checks about 90 s. In the sign-off run each of the faults keeper_shrunk, mcon_on_x and mcon_on_x_check rebuilds the generator in signoff's copy of the project, which is most of their time.

`make` generates, extracts and characterises each cell once, and `make test` runs on what it built. Generating the five cells takes 0.4 to 2.3 s each on this machine (one run each, with other work running): dom_or8_1 0.24 million search steps, dom_or8_mk_1 0.14 million, dom_and4_mk_1 2.2 million, dom_or16_mk_2 6.7 million and dom_a21o_mk_1 11.3 million.

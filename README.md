# Tapcal

Tapcal sizes analog blocks on SKY130 from hand equations, writes their netlists and Magic layouts, and checks every prediction it makes against ngspice. Its first customer is the auto-calibrating analog timer of "Built-In Self Test for Pipeline ADC's" (section 3.1). The ramp core of that timer is built now: one shared current source (`source`) steered into a master and a slave ramp cell (`ramp_m`, `ramp_s`), placed together as `core`. The loop cells are built as well: `trim`, which turns `vctrl` into the trim current and biases the source, and `integrator`, which moves `vctrl` by the master's error once a cycle. So are the ramp buffers `buffer_s` and `buffer_m`, which are checked on their own and not yet used by the ramp bench. The controller `timer_ctrl` is written too, with a loop model (`tapcal converge`) that predicts when `ready` rises. The rest of the timer and the charge-sensitive amplifier follow.

## Set-up and use

Two commands do everything on a fresh machine, from the project's root:

| Command | What it does |
| --- | --- |
| `make` | the main job on the shipped design: device tables, sizing with the loop gain and the trim range per corner, netlists, layouts, the controller's Verilator model, `tapcal check timer`, which prints every prediction beside its simulation and the kit Monte Carlo of master against slave, and the loop model's cycles |
| `make test` | the Tcl tests (the controller's Icarus check and its co-simulation among them), every netlist, layout and the Verilator model built from source, `tapcal check timer`, which fails when a prediction leaves its tolerance, one timed extracted `ramp` run, `signoff run signoff/timer.toml` whole, and the pending list |

CI runs `.ci/run`, which installs what is missing, checks that every tool is present, and then runs `make test`.

## Tools

| Tool | Used for |
| --- | --- |
| ngspice 45 | every simulation, with the kit's combined `sky130.lib.spice` |
| Magic | the layouts, drawn with the kit's device generators |
| netgen | LVS, inside the sign-off |
| Tcl 8.6 and tcllib | Tapcal itself (`cmdline`, `csv`, `tcltest`) |
| patch | applies each deliberate test bug of `tests/faults/` to a copy of the library, in the tests |
| Verilator | the controller's model for ngspice's `d_cosim`, built by ngspice's `vlnggen` script |
| Icarus Verilog | the controller's stand-alone testbench (`rtl/check.sh`) |
| g++ | compiles the Verilator model |
| `signoff` | the project's sign-off command, installed on the machine |

Tapcal reads the sky130A kit from `$PDK_ROOT`, or from `/opt/pdk` when it is not set. The device tables in `build/devices/` (DC sweeps, and the drain current noise of each length and width) are kept with the ngspice version and a checksum of every model file and of both sweep decks, and they are swept again when any of these changes.

## Sign-off

`signoff run signoff/timer.toml` is the sign-off. It runs the kit's DRC and LVS, extracts the layouts, runs the benches on the extracted netlists at every corner of `signoff/timer.limits.toml`, and holds each figure against the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails stands in `signoff/pending`, the one list of unmet rows, which `make test` prints.

## Tests

`tapcal/tests/all.tcl` runs every Tcl test and ends on `N passed, N failed`. A test that fails now and stays in is listed with its reason in `tapcal/tests/misses.txt`. It is printed as a listed miss and does not fail the run, while a listed test that passes does, so that the list stays true. A skipped test, a test name used twice, an error while a test file is read and a missing `misses.txt` each fail the run. `-testdir FOLDER` runs the test files and `misses.txt` of another folder, which is how `harness.test` checks the runner itself on the small cases in `tests/cases/harness/`. `-file PATTERN` runs only the test files of the folder whose names match the glob pattern (or any pattern of a list), and a pattern that matches no test file fails the run. A name in `misses.txt` that is no test is reported only when every file of the folder ran, because a listed miss from a file that was left out looks the same.

## Blocks

`tapcal size|netlist|layout|check BLOCK` loads `design/BLOCK/block.tcl` into a namespace of its own, and `tapcal/lib/` holds only what every block uses. A block's `block.tcl` defines the ranges of its spec keys and of its sizes (`spec_settings`, `size_settings`), its sizing (`size`, `report`), its cells with their templates and the parameters its benches read (`netlist_cells`, `cell_values`, `bench_parameters`), its layout generators (`layout_cells`, `layout_values`) and its check (`check`, which runs its benches and returns the rows of predictions beside simulations). A new cell of the timer therefore goes into `design/timer/`: its sizes and their ranges into `sizing.tcl`, its template and generator beside the others, its entries into the lists of `block.tcl`, and its predictions and runs into `check.tcl`, with its benches in `benches/`. `tapcal layout` draws every cell into `build/layout/draw` and replaces `build/mag` and `build/gds` only when every cell was drawn.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `tapcal/` | the tool (`tapcal/tapcal`), its package in `lib/` and its tests in `tests/` |
| `rtl/` | the controller `timer_ctrl.v`, its Icarus testbench and `check.sh`, which runs it |
| `design/timer/` | the timer's own Tcl (`block.tcl`, which reads `sizing.tcl` and `check.tcl`), `spec.tcl` (targets), the templates of `source`, `ramp_m`, `ramp_s` and `core`, `sizes.tcl` (written by `tapcal size`) and the layout generators |
| `benches/` | ngspice decks: `ramp.sp`, `noise.sp` and `core_ramp.sp` are the sign-off benches, and `tapcal measure` turns the files of the first two into figures. `source_op.sp`, `source_noise.sp` and `trim_settle.sp` are Tapcal's characterisation, and `source_bias.sp` makes the source's gate voltages from currents for all of them |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | test inputs written here (`cases/`) and deliberate test bugs (`faults/`), each a patch that `faults.test` applies to a copy of the library and that its tests must catch. Files taken from elsewhere go in `fixtures/`, which holds nothing yet |
| `doc/` | the design review table, the datasheets (`core.rst` for the ramp core, `loop.rst` for the loop cells, `buffer.rst` for the ramp buffers) and the controller with its loop model (`controller.rst`) |

# trevet

trevet is a library of matched layout primitives for the SKY130 1.8 V devices, written as Magic Tcl generators, and a current-mode microbolometer column readout built from them. The column reads a vanadium-oxide bolometer and cancels its self-heating with a replica ramp, after the current-mode readout in "Readout Electronics for Microbolometer Infrared Focal Plane Array" (chapter 5). It must hold its figures from 1.62 to 1.98 V and from -40 to 85 C.

What is built so far:

| Part | Where | State |
|---|---|---|
| Cascode current mirror generator, six cells; the column-size cells take their sizes from `sizing/column.params` | `layout/cascode_mirror.tcl`, `layout/cells.tcl` | DRC and LVS in sign-off |
| Argument checks and drawing helpers shared by every generator | `layout/arguments.tcl`, `layout/draw.tcl` | |
| Common-centroid nfet pair generator, four cells | `layout/pair.tcl`, `layout/cells.tcl` | DRC and LVS in sign-off, offset row met, see `doc/pair.md` |
| Switch with charge-injection dummies, NMOS or PMOS, seven cells with the column's precharge and reset switches | `layout/switch.tcl`, `layout/cells.tcl` | DRC and LVS in sign-off, pedestal row met, see `doc/switch.md` |
| Unit MiM array with dummy ring and grouped top plates, three cells with the column's C0 and C_int | `layout/mim_array.tcl`, `layout/cells.tcl` | DRC and LVS in sign-off, ratio row met, see `doc/mim_array.md` |
| Guard rings (p+ substrate, n+ in n-well, double), tap strip, six ring cells | `layout/guard_ring.tcl` | DRC and LVS in sign-off, see `doc/guard_rings.md` |
| Guard-ring check on the built GDS | `checks/guard_rings.py` | `make check-rings`, in `make test` |
| Generator sweep, 16 mirror, 7 switch, 8 MiM array and 7 pair sizes that no cell uses | `layout/sweep.tcl` | DRC and LVS in sign-off |
| Electro-thermal bolometer model on the vanadium-oxide thermistor law, pixel and reference | `model/bolometer.sp` | pytest against closed forms at -40, 27 and 85 C |
| Column sizing: the band table and the mirror sizes, with their asserts | `sizing/`, `doc/sizing.md` | `make sizing`, in `make test` |
| Trim calibration, the four-sample cubic fit | `sizing/calibration.py` | pytest |
| IBIAS source for the column benches: 1.2 V forced across a res_xhigh_po resistor and copied into the pin | `bench/ibias_source.sp`, `sizing/bias.py` | pytest; corner table from `python -m sizing.bias`, see `doc/ibias_source.md` |
| Mirror benches | `bench/cascode_mirror.sp`, `bench/cascode_mirror_mc.sp` | both mirror rows met at 12.5 uA, see `doc/cascode_mirror.md` for the hot band |
| Pair offset bench | `bench/pair_mc.sp` | pair_offset row met |
| Switch pedestal and MiM array benches | `bench/switch_pedestal.sp`, `bench/mim_array.sp` | switch_pedestal and mim_ratio_error rows met |
| Dummy-ratio study of the precharge switch | `doc/studies/switch/` | a script with its plot |
| Design review table | `doc/design_review.rst` | |

Everything else in the plan is still open and listed in `signoff/pending`.

## Set-up on a fresh machine

```
make        # every layout and netlist into build/
make test   # the sizing, unit tests, the guard-ring check, then sign-off of every configuration
```

Every Python step (the sizing, pytest and the guard-ring check) runs in a project environment, `build/venv`, which `make test` creates with `python3 -m venv --system-site-packages` and fills from `requirements.txt`. The distribution's own Python refuses a global `pip install`, and the system's packages stay visible, so the klayout module that the machine provides is found. On Debian the environment needs the `python3-venv` package.

CI runs `.ci/run`, which installs the missing system packages (`python3-venv` among them) and then runs `make test`.

`make sizing` reruns the sizing from `sizing/design.params` and the kit's models, fails on any missed assert, and fails when its outputs differ from the committed `sizing/column.params`, `doc/sizing.md` and `tests/cases/sizing/kit_figures.json`. The last holds every figure that the sizing takes from ngspice, and the sizing tests read it instead of running ngspice again. After a change of the design file or the scripts, `make sizing-update` writes all three; the layout's column-size mirrors read the first. The time of each stage on 2 cores is in `doc/ci_time.md`.

Pytest runs on two pytest-xdist workers (`make unit PYTEST_WORKERS=N` to change it). Runs that several tests share are made once per session through the `shared_run` fixture of `tests/conftest.py`.

`make` fails on any error that Magic reports while drawing, and leaves no GDS behind for a run that failed. The build's log check is described in `doc/cascode_mirror.md`.

## Tools

| Tool | Used for |
|---|---|
| Magic 8.3 with the sky130A tech files | drawing the cells, GDS |
| ngspice 45 | benches and model tests |
| Netgen | through `signoff` |
| KLayout 0.30 and its Python module | through `signoff`, and the guard-ring check |
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification's rows over corners and mismatch, planted faults |
| tclsh 8.6, GNU make, Python 3 with venv; pytest, pytest-xdist, numpy and matplotlib from `requirements.txt` | build, tests, the sizing and the study plots |

The PDK is read from `$PDK_ROOT/sky130A` (default `/opt/pdk`). The sizing and the tests write a section of the kit's combined model library out as its own `.param` and `.include` lines (`sizing/kit.py`), because a `.lib` line makes ngspice read every section and costs about 10 s a run. `tests/test_model_cards.py` compares the two.

## Sign-off

`make test` ends with `signoff run signoff/primitives.toml`. The column configuration follows once the column is drawn. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item is on `signoff/pending`, which the run prints, so those rows are still open. `SIGNOFF FAIL` fails the build.

The specification's limits are the locked files `signoff/primitives.limits.toml` and `signoff/column.limits.toml`, which are never edited here.

## Folders

| Folder | Contents |
|---|---|
| `layout/` | Magic Tcl: one file a primitive, the shared checks, drawing helpers and guard ring, the list of cells and the sweep, the build, its log check and the netlist script |
| `model/` | bolometer subcircuits for ngspice |
| `sizing/` | the sizing scripts, their input `design.params` and their output `column.params` |
| `bench/` | ngspice decks for sign-off |
| `checks/` | our own layout checks on the built GDS |
| `signoff/` | configurations, locked limits, `pending` |
| `doc/` | design notes and the design review table |
| `tests/` | pytest; `tests/cases/` inputs written here, `tests/fixtures/` files from elsewhere, `tests/faults/` planted faults |

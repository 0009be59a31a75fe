# CI time

CI must end within 60 minutes on a machine with 2 cores. Each stage below is timed from the stamps of one `.ci/run` on a clean clone, held to 2 cores with `taskset -c 0,1`, with `PATH=/usr/local/bin:/usr/bin:/bin`, an empty HOME and PDK_ROOT unset. Every later issue that adds a stage or a bench reruns it and updates the table.

Run: clean clone of c3b04e6, 2026-12-21, exit 0.

| Stage | Command | Time (s) |
|---|---|---|
| Layouts and netlists | `make all` | 6 |
| Python environment | `build/venv` from `requirements.txt` | 16 |
| Sizing | `make sizing` | 30 |
| Pytest, 1407 passed and 8 xfailed | `pytest -n 2 tests` | 100 |
| Ring check | `make check-rings` | 4 |
| Sign-off of the primitives | `signoff run signoff/primitives.toml` | 256 |
| In all | `.ci/run` | 412 |

Of the sign-off's 256 s, DRC, extraction and LVS of the 64 cells take about 115 s and the seven planted faults about 136 s. The column's configuration is not built yet, so it has no row.

The same run at edf9652 took 1,224 s, with 810 s of pytest and about 2 minutes of sizing. Two changes brought it down. A `.lib` line makes ngspice read every section of the kit's combined library, about 10 s a run before any device is simulated, so the sizing and the tests write the section they need out as its own `.param` and `.include` lines (`sizing/kit.py`), which loads in under half a second. The tests of the sizing's arithmetic read the kit figures that `make sizing` stores in `tests/cases/sizing/kit_figures.json` and compares on every run, and the bench tests run the decks' post-processing on stand-ins of ideal elements, keeping the live kit runs that compare each deck with a hand calculation or a second simulation. Pytest runs on two xdist workers, and runs that several tests share are made once a session.

The slowest tests of that run are the live comparisons that keep a `.lib` line on purpose or run a study: the mismatch seed study of the mirror and the pair (about 15 s each, from `doc/studies/mismatch_seeds.tcl`), the written-out model cards against the kit's own `.lib` line (about 10 s) and the dummy-ratio study's run at tt (about 10 s).

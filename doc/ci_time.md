# CI time

CI must end within 60 minutes on a machine with 2 cores. Each stage below is timed from the stamps of one `.ci/run` on a clean clone, held to 2 cores with `taskset -c 0,1`, with `PATH=/usr/local/bin:/usr/bin:/bin`, an empty HOME and PDK_ROOT unset. Every later issue that adds a stage or a bench reruns it and updates the table.

Run: clean clone of 9555adc, exit 0 after 410 s.

| Stage | Command | Time (s) |
|---|---|---|
| Layouts and netlists | `make all` | 3 |
| Python environment | `build/venv` from `requirements.txt` | 13 |
| Sizing | `make sizing` | 22 |
| Pytest, 1407 passed and 8 xfailed | `pytest -n 2 tests` | 115 |
| Ring check | `make check-rings` | 4 |
| Sign-off of the primitives | `signoff run signoff/primitives.toml` | 252 |
| In all | `.ci/run` | 410 |

Of the sign-off's 252 s, DRC, extraction and LVS of the 64 cells take about 115 s and the seven planted faults about 135 s. The column's configuration is not built yet, so it has no row.

A run of the same kind at edf9652 took 1,224 s, with 810 s of pytest and about 2 minutes of sizing. Most of the gain comes from the model library. A `.lib` line makes ngspice read every section of the kit's combined library, about 10 s a run before any device is simulated, so the sizing and the tests write the section they need out as its own `.param` and `.include` lines (`sizing/kit.py`), which loads in under half a second. Beyond that, the tests of the sizing's arithmetic read the kit figures that `make sizing` stores in `tests/cases/sizing/kit_figures.json` and compares on every run, and the bench tests run the decks' post-processing on stand-ins of ideal elements, keeping the live kit runs that compare each deck with a hand calculation or a second simulation. Pytest runs on two xdist workers, and runs that several tests share are made once a session.

Pytest prints its ten slowest tests. In the run above they are the live comparisons that keep a `.lib` line on purpose or run a study: the mirror's mismatch sample, which waits for the seed study of `doc/studies/mismatch_seeds.tcl` (22 s), the pair's seed study (21 s), the written-out model cards against the kit's own `.lib` line (16 s), the dummy-ratio study at tt (10 s) and the switch's pedestal against the charge on C0 (10 s).

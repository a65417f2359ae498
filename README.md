# asqcrit

asqcrit characterises single-event transients (SET) in sky130 low-power cells. For every
input state it finds the reverse-biased junctions from the operating point, searches the
critical charge of each by bisection under two current models (the double exponential and
the bias-dependent model), and measures the generated pulse width at LET 10 and 50
MeV cm2/mg. Every figure comes from the project's own ngspice runs on the kit's netlists and
device models.

This build holds the strike method on sky130_fd_sc_hd__lpflow_clkinvkapwr_8 and
sky130_fd_sc_hd__lpflow_inputiso1p_1 at tt_025C_1v80. The parts of the design that are not
built yet are listed, each with its reason, in `signoff/pending`.

## 1 Tools

The tools below must be on the machine.

| tool | use |
|---|---|
| Python 3.11 (`python3.11`) | the package, in a virtual environment made by `make` |
| ngspice 45 (`ngspice`) | every simulation, in batch mode |
| sky130A at `$PDK_ROOT` | device models (libs.tech/combined) and cell netlists (libs.ref/sky130_fd_sc_hd) |
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off |
| make, patch, git | set-up and the planted faults |

The Python packages (numpy, scipy, spicelib, matplotlib, pytest) are installed from PyPI by
`make` into `.venv/`.

## 2 Set-up and use

Each of the two commands below does its own set-up on a fresh machine.

| command | what it does |
|---|---|
| `make study` | runs the main study on the embedded default (local process pool, tt_025C_1v80) and writes `reports/side_by_side.md`, `reports/side_by_side.csv` and `reports/run_record.json` |
| `make test` | passes the unit and simulation tests |

The study keeps one run folder for each batch under `build/run/` and caches the figures of
every point under `build/cache/`, so a second run takes every point from the cache. The key
of a point covers its deck, the contents of every included file, the ngspice version and the
package sources. Other cells, corners or models are chosen on the command line, for example
`.venv/bin/asqcrit study --cells inputiso1p_1 --models dexp`. `--workers N` sets the number of
ngspice processes (default: the core count).

## 3 Sign-off

`signoff run signoff/set.toml` is the sign-off of the strike method, run with `.venv/bin` on
`PATH` because its benches call `python3 -m asqcrit bench`. Only a last line of
`SIGNOFF PASS` is signed off. Its spec rows are the hand checks `let_to_charge` and
`bias_model_charge`, the junction bias `struck_junction_bias` of each cell, and one recorded
row for the critical charge of every struck case (`signoff/set.strike.toml`, written by
`python3 -m asqcrit rows`). Two planted faults in `tests/faults/` must each fail their row.

`.ci/run` installs what it uses, runs `make test`, runs `signoff run signoff/set.toml`, prints
`signoff/pending`, and fails when sign-off fails or when an accuracy row stands on the pending
list.

## 4 Files

| path | content |
|---|---|
| asqcrit/ | the package: kit, deck, ngspice, raw, measure, strike, search, cache, executor, study, bench, report, cli |
| asqcrit/templates/ | SPICE deck templates and the bias-dependent subcircuit |
| bench/ | `points_per_second.py`, a batch deck against one ngspice process per point |
| signoff/ | the sign-off configuration, its generated strike rows, and the pending list |
| tests/ | unit and simulation tests, `cases/` for own decks, `faults/` for planted faults |
| doc/ | the design review table |
| reports/ | the side-by-side table and run record of the main study |

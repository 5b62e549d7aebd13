# Snic

Snic is a MOS current-mode logic (MCML) cell library for IHP SG13G2. Every gate steers a constant tail current through NMOS differential pairs into two PMOS loads, so the current drawn from VDD stays flat whatever the data. The library is meant for small key-dependent logic placed next to an RF front end on a secure-element chip.

The cells are drawn from Python sources on a fixed template, with devices from the kit's Magic generators, and ship as LEF blocks with their schematics. The reference manual is doc/library.rst, and doc/design_review.rst lists the design review's findings with the tests and runs that cover them.

## Set-up

The flow needs the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` and these tools on the path:

| tool | used for |
| --- | --- |
| Magic | device generation, extraction |
| Netgen | LVS |
| KLayout | DRC deck, `klayout.db` in Python |
| ngspice | benches and characterisation |
| GNU make, patch | the build, planted faults |
| signoff | the project's sign-off command |

and Python 3.10 or later with its venv module. The first `make` creates a virtual environment in build/venv and installs the package's own dependencies there, unless `PYTHON` names an interpreter that already has them. `make` and `make test` are then the whole set-up.

## Commands

| command | what it does |
| --- | --- |
| `make` | builds every view from source: the layouts in build/gds, the LEF abstracts in build/lef, the abutment array mcml_abut and its schematic, and the benches that scripts write, in build/benches |
| `make test` | rebuilds every view, runs pytest, then `signoff run signoff/mcml.toml` whole, and prints signoff/pending |
| `make lef-update` | copies the rebuilt LEF abstracts into lef/ for a commit |
| `make abut-update` | copies the rebuilt schematic of mcml_abut into cells/mcml_abut for a commit |
| `python3 benches/two_level_swing.py CELL` | writes the swing bench of mcml_and2, mcml_xor2 or mcml_ao21 (CELL and2, xor2 or ao21) |
| `python3 benches/ao21_ripple.py` | writes the ripple bench of mcml_ao21 |
| `python3 benches/ao21_multi.py` | writes the bench of mcml_ao21's transitions in which two or three inputs change at once |
| `python3 study/ripple_terms.py` | the ripple study, outside CI: the ripple bench with one element at a time made ideal |
| `python3 study/gate_style.py --buffer NETLIST` | the gate-style study, outside CI: the ripple bench with each candidate's devices added to an extraction of mcml_buf without a filter |
| `python3 study/two_level.py [--topology NAME ...]` | the two-level topologies of mcml_and2 behind the filter on schematics, driven and loaded by the extracted mcml_buf, outside CI |
| `python3 study/mismatch_terms.py [--cell CELL] [GROUP ...]` | the mismatch study, outside CI: a cell's mismatch rows over signoff's 30 samples on the schematics, with one group of devices at a time without mismatch (mcml_buf at tt; mcml_and2, mcml_xor2 or mcml_ao21 cold at ss; or mcml_and2_tt, mcml_xor2_tt or mcml_ao21_tt) |
| `python3 study/split_terms.py` | the misses of mcml_xor2 and mcml_ao21 outside the mismatch rows, on signoff's decks and extractions, with one element of the cell at a time made ideal, outside CI |
| `python3 study/bias_loop.py FOLDER [--sweep \| --second]` | the VBP loop study, outside CI: loop gain and phase margin of mcml_bias at MRL's gates on the netlists in FOLDER (as `signoff sim` leaves them), with one element at a time made ideal, over corners, IREF and gate counts, or against the closed loop's ring |

`make test` fails when signoff fails. Each phase prints its wall time and the core-minutes it used.

## Sign-off

`signoff` is the project's sign-off command, and the library depends on it. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, each row with its reason. No release is cut while that list holds a row.

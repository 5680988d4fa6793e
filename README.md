# kelbit

kelbit is a six-transistor SRAM bitcell on IHP SG13G2 with the thin-oxide devices `sg13_lv_nmos` and `sg13_lv_pmos` at 1.2 V. The cell is drawn under the kit's ordinary logic rules, without any marker layer that relaxes them, and is signed off after extraction at five process corners and under mismatch. A study of the read margin lost to random telegraph noise and a 6-bit resistor-string DAC that sets the lowered cell supply follow in later releases.

## Use

Two commands do all of the set-up, including a Python environment under `build/venv`:

| Command | What it does |
|---|---|
| `make` | sizes the schematics from the design point, writes their netlists, draws the layouts and LEF views, and tabulates the schematic figures at the five corners in `build/reports/bitcell_corners.md` |
| `make test` | runs the unit tests, then `signoff run signoff/bitcell.toml` |

`.ci/run` installs `patch` and `poppler-utils` where they are missing, checks that the tools below are present, calls `make test` and prints `signoff/pending`. It fails when `make test` fails or when no sign-off verdict is printed. After a change of the design point, `make views` copies the rebuilt LEF views into `lef/`, where `signoff` expects them to equal the built ones.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF, the specification over corners and mismatch, the planted faults |
| ngspice | benches, on the schematic and on the extracted netlists |
| xschem | schematics and their netlists, with the kit's `xschemrc` |
| KLayout (Python module `klayout`) | layouts, drawn with `klayout.db` |
| Magic and Netgen | extraction and comparison inside `signoff` |
| IHP SG13G2 under `PDK_ROOT` | models, symbols, layout rules and rule decks |
| `pdftotext` (poppler-utils) | reads the kit's layout rules document, against which a test holds `kelbit/layout/rules.py` |
| `patch` | plants the faults of `tests/faults/` in copies of the project |
| Python 3.11 with numpy, scipy, matplotlib, pytest | installed into `build/venv` by `make` |

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which names what is not built or not met yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| `kelbit/` | the Python package: design point (`cell`), ngspice runs (`spice`), butterfly figures (`butterfly`), layout generator (`layout/`) |
| `xschem/` | schematics and symbols of `bitcell` and `bitcell_tap`, and the script that writes the design point into them |
| `benches/` | ngspice decks run by `signoff` and by kelbit |
| `design/` | the committed design point and its report |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `lef/` | committed LEF views, compared with the built ones by `signoff` |
| `tests/` | unit tests, their inputs in `cases/`, and in `faults/` the patches that `signoff` plants as faults |
| `doc/` | the design review table |

Built files go to `build/`, which is not committed. `make clean` removes all of them but the Python environment, and `make distclean` removes `build/` whole.

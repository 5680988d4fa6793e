# kelbit

kelbit is a six-transistor SRAM bitcell on IHP SG13G2 with the thin-oxide devices `sg13_lv_nmos` and `sg13_lv_pmos` at 1.2 V. The cell is drawn under the kit's ordinary logic rules, without any marker layer that relaxes them, and is signed off after extraction at five process corners and under mismatch. An 8x8 array of the cell, with a tap at both ends of every column, is signed off with a write-and-read pattern of 20 cycles, which reads every row twice after each of its writes, on its extracted netlist. A 6-bit resistor-string DAC, `dac6`, sets the lowered cell supply of the accelerated margin tests. It is signed off on its own after extraction at the same five corners, with its D inputs at 1.08, 1.2 and 1.32 V. A study of the read margin lost to random telegraph noise follows in a later release.

## Use

Two commands do all of the set-up, including a Python environment under `build/venv`:

| Command | What it does |
|---|---|
| `make` | sizes the schematics from the design point, writes their netlists, draws the layouts and LEF views, tabulates the schematic figures at the five corners in `build/reports/bitcell_corners.md`, and runs `kelbit butterfly`, `kelbit mc` and `kelbit rtn` on the committed design point |
| `make test` | runs the unit tests and kelbit's own rule scripts, then `signoff run signoff/bitcell.toml` and `signoff run signoff/dac.toml`, both even when the first fails |

Every command that runs ngspice in parallel takes `--workers N`. The corner table, `kelbit mc`, `kelbit size` and the sizer's benchmark default to every core that is not busy (the cores less the load average), and `kelbit rtn` and its coefficient fit to 2. `make WORKERS=2` passes `--workers 2` to each of them (the corner table, `kelbit mc`, `kelbit rtn`, `kelbit size` and the sizer's benchmark).

`.ci/run` installs `patch` and `poppler-utils` where they are missing, checks that the tools below are present, calls `make test` and prints `signoff/pending`. It fails when `make test` fails or when either sign-off run prints no verdict. After a change of the design point, `make views` copies the rebuilt LEF views into `lef/`, where `signoff` expects them to equal the built ones.

## Commands

The `kelbit` command is installed into `build/venv/bin` by `make`. The user's flow runs in this order:

| Command | State | What it does |
|---|---|---|
| `kelbit size cell --vdd 1.2 --corners tt,ff,ss,fs,sf --objective area` | works | starts from the ratio equations, then searches with Optuna's TPE sampler (seed 1, 200 trials) for the least drawn area that meets every bench row at the five corners and at 1.08, 1.2 and 1.32 V, checks the read SNM over 40 mismatch samples, and writes `build/cell.json` and `build/reports/size.md`; `make size` runs it. A trial takes 45 ngspice runs (3 benches at 5 corners and 3 supplies), a trial that the layout generator refuses none, and the mismatch check 600 runs a candidate: the committed point took 154 trials, 40 of them refused, and one candidate, 114 x 45 + 600 = 5730 runs. The run and its wall time are given in the bitcell design point report, section "Sizing" |
| `kelbit butterfly CELL.json --mode hold\|read [--signed] [--corner NAME] [--vdd V]` | works | the hold or read butterfly: each lobe's nested square and, with `--signed`, its signed margin, the two curves as CSV and a plot in `build/butterfly/MODE_CORNER_VDDV/` (such as `build/butterfly/read_tt_1.2V/read_tt_1.2V_butterfly.png`) |
| `kelbit mc CELL.json --runs N --seed S [--corners ...] [--vcell V] [--vwl V]` | works | N mismatch samples of the snm bench at each corner with seeds S to S + N - 1, with the cell and bit lines at `--vcell` and the word line at `--vwl` (each the corner's vdd unless given): mean, sigma and mean minus 4 sigma of read SNM and of each lobe's signed margin, the least sample, a CSV row a sample, `summary.json` with the bias and the design point's sizes, and a plot a corner and supply in `build/mc/` with a histogram and a normal QQ plot of read SNM and of each lobe's signed margin |
| `python -m kelbit.rtn.coefficients CELL.json [--corner tt] [--vcell V] [--vwl V] [--samples 200 --seed 1]` | works | the equation 5 coefficients of margin_q0 by a series gate source on each device, checked against a regression on the delvto of mismatch samples, in `build/coefficients/` |
| `kelbit rtn CELL.json --traps n:0.52,p:1.90 --disturbs 16,1e4,1e13 [--form integrated\|sampled] [--corner tt] [--vcell V] [--vwl V] [--margin MEAN,SIGMA] [--trap-area 0.039] [--interval S] [--cells N] [--tolerance 0.005] [--seed 1]` | works | the fast Monte Carlo of RTN read-margin loss, steps S1 to S6, with each device's trap mean scaled by its gate area over `--trap-area` (um2) and a read every 1/30000 s unless `--interval` is given: fits the equation 5 coefficients at the corner and bias, takes the q0 lobe's margin from the `kelbit mc` summary of the same cell and bias (running `kelbit mc` when none matches), and reports M(N) by equation 11 with its loss against the first read in sigma and mV, the summary it read with its seeds and sample count, the 95 % interval of M that the summary's own sampling leaves (mean and sigma at their ends, taken together), the slope of M against log N, the worst-loss densities with gamma fits and the trap population in `build/rtn/`. The integrated form (the default, 1e5 cells) averages the normal tail of S1 over importance-weighted trap draws, so it gives M at the nominal bias; the sampled form (1e6 cells) draws a margin for every cell and counts FBC(N). `make rtn` runs it on the design point |
| `kelbit dac --bits 6 --span 0.6:1.2 --res rppd [--current 5]` | works | sizes `dac6`: the rppd unit is the shortest at the least width (Rppd.a) whose string draws at most `--current` uA at every corner, and the switches (one width for both devices, at the least length) the narrowest whose six gates in series stay within the string's worst Thevenin resistance at every code at ss, fs and sf at -40 C, all from operating points of the kit's models. It then runs the transfer bench at the five corners and at 1.08 and 1.32 V, and the settle bench at the five corners, on the schematic, and writes `build/dac.json` and `build/reports/dac.md` with a plot of the transfer, DNL and INL against code; `make dac` runs it |
| `kelbit layout CELL.json [DAC.json] -o build/gds` | works | draws every block that the design points name (each file's `block`): for the bitcell its tap, the 8x8 array `array8x8` and a strip of tap, bitcell and tap, for the DAC `dac6`, and writes their GDS and the LEF views of all but the strip; `make layout` runs it on `design/bitcell.json` and `design/dac.json` |

Each command that writes results writes its run into a folder named after its output folder with `.partial` appended, and moves it in place of the output folder only when the run succeeds. A run that fails, or that is stopped, leaves the last good results where they were, and its own files stay in the `.partial` folder. Each butterfly run has a folder of its own, named after its mode, corner and supply. `kelbit size` writes `build/cell.json` and its report in the same way, and `kelbit mc` treats a run in which any sample failed as a failed run. A folder that cannot be written is refused in one line with exit code 1.

A run holds its `.partial` folder for as long as it runs, so a second run into the same output folder is refused in one line while the first one runs. A partial folder that a finished or killed run left behind is cleared and taken over. The commands that run ngspice jobs (`kelbit size`, `kelbit mc`, `kelbit rtn`, `python -m kelbit.rtn.coefficients`, `python -m kelbit.corners`, `python -m kelbit.sensitivity` and `python -m kelbit.size_bench`) stop on SIGINT (Ctrl-C), SIGTERM or SIGHUP. The queued runs are dropped and the ngspice runs in progress are ended, one line on stderr names the output folder and the partial folder, and the exit code is 130 for SIGINT, 143 for SIGTERM and 129 for SIGHUP. A signal that the command was started to ignore, as SIGHUP under `nohup`, stays ignored. When a run is killed outright (SIGKILL), its pool workers end as well and end their ngspice runs first. Each deck names its netlist by a path relative to the deck's own folder, so a deck in a published folder can be run again by hand with `ngspice -b` in that folder. `kelbit mc` and `kelbit rtn` show their progress on stderr when it is a terminal, the samples done of `kelbit mc` and the coefficient fit's ngspice runs and then the draws of `kelbit rtn`.

`make rules` runs kelbit's own KLayout scripts for the substrate-tie distance (LU.b) and the wide-metal spacing rules on `array8x8` and on the strip of tap, bitcell and tap (`python -m kelbit.checks.run build/gds`). The DAC's benches `benches/transfer.sp` and `benches/settle.sp` write their waveforms for the posts `python -m kelbit.dac.transfer post` (smallest step, zero and full-scale error, DNL and INL against the endpoint line, each code's VOUT) and `python -m kelbit.dac.settle post` (settling to half an LSB of each step), and `benches/settle.sp` is written by `python -m kelbit.dac.settle deck`. The pattern bench `benches/pattern.sp`, which signoff runs on the extracted array, is written by `python -m kelbit.pattern deck`, and its post, `python -m kelbit.pattern post`, decides the bits.

`make rtn-check` prints the fast method's fail-bit counts against the Markov chain of equation 7 (`python -m kelbit.rtn.check`, whose `--pd W` widens the pull-downs and `--trap-area` sets the trap area) and the chance of random trap sets against their exact joint chain, and `make rtn-bench` is a benchmark of the sampled and integrated forms on 1e6 cells and of the Markov chain on the cells it must step to N = 1e4 (cells a second on one core). `make size-bench` is a benchmark of the sizer: it scans a 36-point grid with every bench, then counts the trials that the sizer needs on the same grid to reach its least-area feasible point, in `build/reports/size_bench.md`.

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
| Python 3.11 or later, with numpy, scipy, matplotlib, Optuna, tqdm, pytest | the packages are installed by `make` into `build/venv`, which is made from the first `python3` on the PATH or from `make PYTHON3=python3.11`; `.ci/run` prints the version that it used |

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which names what is not built or not met yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| `kelbit/` | the Python package: design point (`cell`), netlists of a design point (`netlist`), ngspice runs (`spice`), butterfly figures (`butterfly`), the sizer (`size`) and its benchmark (`size_bench`), mismatch Monte Carlo (`mc`), threshold sensitivities of the read margins (`sensitivity`), the RTN engine (`rtn/`: the command, the equation 5 coefficients, the fast method in its sampled and integrated forms, equation 11, the trap counter of equation 4, the Markov-chain check and the benchmark), layout generator (`layout/`, with the array and the DAC), the pattern bench's writer and post (`pattern`), the DAC's design point, sizer, netlists and bench posts (`dac/`), the own rule scripts (`checks/`), the command (`cli`) |
| `xschem/` | schematics and symbols of `bitcell`, `bitcell_tap`, `array8x8`, `dac6`, `dac_inv` and `dac_tgate`, the script that writes the design points into them, and the scripts that write the schematics and symbols of the array and of `dac6` |
| `benches/` | ngspice decks run by `signoff` and by kelbit |
| `design/` | the committed design points of the bitcell and the DAC with their reports, and the array's report |
| `signoff/` | the sign-off configurations of the bitcell and the DAC, the locked limits and the pending list |
| `lef/` | committed LEF views, compared with the built ones by `signoff` |
| `tests/` | unit tests, their inputs in `cases/`, and in `faults/` the patches that `signoff` plants as faults |
| `doc/` | the design review table and the RTN read-margin engine manual |

Built files go to `build/`, which is not committed. `make clean` removes all of them but the Python environment, and `make distclean` removes `build/` whole.

# Bitcell design point

The design point is `design/bitcell.json`, the result of `kelbit size cell --vdd 1.2 --corners tt,ff,ss,fs,sf --objective area` (seed 1, 200 trials at most), which `make size` runs and which writes `build/cell.json`. The file was copied from there after the signoff run passed with it. Every view is built from it: `make netlists` writes its sizes into copies of the xschem schematics, and `make layout` draws the layout and the LEF views from it.

| Device | W (um) | L (um) | W/L |
|---|---|---|---|
| pd1, pd2 | 0.30 | 0.13 | 2.31 |
| pg1, pg2 | 0.30 | 0.13 | 2.31 |
| pu1, pu2 | 0.30 | 0.13 | 2.31 |
| dcap (in bitcell_tap) | 0.31 | 0.30 | 1.03 |

Every device is at the least size that the layout rules allow for a contacted Activ stripe, a 0.16 um contact (Cnt.a) with 0.07 um of Activ on each side (Cnt.c), and at the Gat.a minimum length. The cell ratio is 1.0 and the pull-up ratio 1.0.

## Sizing

The sizer starts from the ratio equations of `kelbit.cell.first_design_point`, the previous design point, with the access and pull-up devices at the contacted minimum, the cell ratio at the low end of its range (1.5, pull-down 0.45/0.13 um) and the pull-up ratio at 1.0. The ratio ranges shape this first point only.

Optuna's TPE sampler with constraints then searches widths from 0.30 to 0.80 um and lengths from 0.13 to 0.26 um on the 0.005 um drawing grid. The objective is the drawn area that `kelbit.layout` gives. A point that the layout generator refuses (an access device wider than the pull-down, which shares its Activ stripe) is an infeasible trial with the generator's reason. Each trial runs the snm, write and iread benches on the schematic at the five corners and at 1.08, 1.2 and 1.32 V. The constraints are the rows of the specification, each bench row tightened by 5 % of its limit as room for the shift to the extracted netlist. The last quarter of the trials walks down the drawing grid from the best feasible trial, one step of one size at a time (the longest lengths together, and the pull-down and access widths together), and stops when no smaller neighbour is left. The least-area feasible points then get 40 mismatch samples of read SNM at every corner and supply (seeds 1 to 40), and the first whose mean minus 4 sigma is at least 40 mV everywhere is taken.

The sizer was run again on 2026-12-25 at commit e873ddd as `taskset -c 6-7 kelbit size cell --vdd 1.2 --corners tt,ff,ss,fs,sf --objective area --workers 2`, that is 2 worker processes on 2 cores of an 8-core machine whose other cores ran other jobs (an 11 s run of the sensitivity estimate below shared the two cores near its start). It chose the committed point at the same trial (153), with the same bench figures and mismatch statistics to the last digit, and `design/bitcell.json` was copied from this run, so it records this command and wall time.

| Trials | Simulated, refused | ngspice runs | Wall time | Chosen point | Area (um2) |
|---|---|---|---|---|---|
| 154 (150 TPE, 4 descent) | 114, 40 | 114 x 45 + 600 = 5730 | 1130 s | trial 153, pd, pg and pu 0.300/0.130 | 3.7944 |

The descent took four steps from trial 148 of the TPE search (pd 0.315/0.135, pg 0.305/0.130, 3.8625 um2) to the least point, which has all six sizes on their lower bounds at once, next to the region that the generator refuses. A run of TPE alone without the descent is not quoted, because it was made with a variant of the sizer that is not kept. The least-area point of the whole space is feasible, so no smaller cell exists under today's layout generator. The binding rows are cell_area and read_snm, each with about 24 % of its limit in hand on the schematic (read SNM 155.4 mV at fs, 125 C and 1.08 V against 126 mV with the margin), and the mismatch goal holds with 97.5 mV at fs, 1.08 V on the schematic.

`make size-bench` scans a 36-point grid exhaustively (pull-down width 0.30 to 0.45 um, access length 0.13 to 0.18 um, pull-up length 0.13 to 0.26 um, the other sizes at their least) with every bench at every corner and supply, then runs the sizer on that grid with a lookup of the scan. Its run (`python -m kelbit.size_bench --workers 2`, 585 s for the scan) found 30 of the 36 points feasible and the all-minimum point the least. The sizer reached it in 13 trials with its default seed. Over seeds 1 to 10 it took from 3 to 24 trials, median 13.5, against the 36 runs of the scan.

## Figures

The figures at each corner are on the schematic at 1.2 V, from `make corners WORKERS=2`, that is `python -m kelbit.corners --netlist build/netlist/bitcell.spice --supply 1.08,1.32 --workers 2`, run on 2026-12-25 at commit e873ddd.

| Corner, schematic, 1.2 V | read SNM (mV) | hold SNM (mV) | write trip (mV) | read current (uA) |
|---|---|---|---|---|
| tt, 27 C | 217.7 | 485.1 | 395.6 | 60.9 |
| ss, 125 C | 213.1 | 480.2 | 396.6 | 45.1 |
| ff, -40 C | 214.7 | 479.5 | 392.6 | 76.5 |
| fs, 125 C | 162.5 | 445.2 | 473.6 | 60.8 |
| sf, -40 C | 256.9 | 502.5 | 323.6 | 56.0 |

The extracted figures are on Magic's netlist with wiring capacitance (`parasitics = "c"`), and each is the least value over the five corners. Those of the design point come from `signoff run signoff/bitcell.toml --only pex,spec`, run on 2026-12-25 at commit e873ddd, and those of the previous point (pull-down 0.45/0.13 um) from the signoff run of 2026-12-24 at that point, as this report gave them before commit 9a119dc.

| Extracted, least over the five corners | read SNM (mV) | hold SNM (mV) | write trip (mV) | read current (uA) |
|---|---|---|---|---|
| design point, 1.2 V | 162.54 (fs) | 445.25 (fs) | 323.57 (sf) | 45.09 (ss) |
| design point, 1.08 V and 1.32 V | 155.40 (fs, 1.08 V) | 408.92 (fs, 1.08 V) | 264.57 (sf, 1.08 V) | 31.88 (ss, 1.08 V) |
| previous point, 1.2 V | 189.05 (fs) | 435.01 (fs) | 296.6 (sf) | 54.715 (ss) |
| previous point, 1.08 V and 1.32 V | 176.91 (fs, 1.08 V) | 399.33 (fs, 1.08 V) | 242.59 (sf, 1.08 V) | 38.96 (ss, 1.08 V) |

The narrower pull-down gives up 26.5 mV of read SNM at fs and 125 C and, being in series with the access device on the read path, 9.6 uA of read current at ss. The write trip gains 27 mV at sf, because the narrower pull-down raises the switching threshold of the inverter that the written node drives, so the written node need not be pulled as low. The DC benches draw no current through the wiring, so the extracted figures agree with the schematic ones to within 0.1 mV. Wire resistance is not extracted: with `parasitics = "rc"` Magic's resistance extraction of the lone bitcell, whose n-well is tied only by the tap, reports the pull-up bodies missing from VDD.

The read SNM under mismatch, 40 samples at each corner after extraction, comes from the same signoff run of the design point (seeds 1 to 40). The previous point's column is from its signoff run of 2026-12-24.

| Corner, extracted, 1.2 V | mean (mV) | sigma (mV) | mean - 4 sigma (mV) | previous point, mean - 4 sigma (mV) |
|---|---|---|---|---|
| tt | 207.54 | 10.92 | 163.87 | 191.80 |
| ss | 202.97 | 10.95 | 159.19 | 187.71 |
| ff | 204.68 | 10.94 | 160.94 | 189.17 |
| fs | 152.84 | 11.15 | 108.26 | 139.16 |
| sf | 246.52 | 10.84 | 203.15 | 227.68 |

The read SNM is the smaller of two lobes, so its lower tail is heavier than a normal one and mean minus 4 sigma is an optimistic measure of its far tail. `kelbit mc design/bitcell.json --runs 40 --seed 11` (run by `make mc`) gives on the schematic, with seeds 11 to 50:

| Corner | read SNM mean (mV) | sigma (mV) | mean - 4 sigma (mV) | least (mV) | margin q0 mean, sigma (mV) | margin q1 mean, sigma (mV) |
|---|---|---|---|---|---|---|
| tt, 27 C | 205.6 | 10.75 | 162.6 | 184.0 | 216.1, 12.51 | 216.7, 17.09 |
| ss, 125 C | 201.0 | 10.85 | 157.6 | 178.8 | 211.5, 12.57 | 212.1, 17.16 |
| ff, -40 C | 202.6 | 10.67 | 159.9 | 181.5 | 213.1, 12.51 | 213.7, 17.03 |
| fs, 125 C | 150.2 | 10.80 | 107.0 | 128.9 | 160.6, 12.69 | 161.4, 17.11 |
| sf, -40 C | 245.1 | 10.77 | 202.0 | 221.9 | 255.6, 12.44 | 256.1, 17.06 |

No sample failed. The two lobes are mirror images, so the unequal lobe sigmas come from the 40 draws. With 200 samples at tt (`kelbit mc design/bitcell.json --runs 200 --seed 101 --corners tt`) they are 16.50 and 15.39 mV.

### Second simulation of the Monte Carlo

At tt, `kelbit mc design/bitcell.json --runs 40 --seed 1 --corners tt` and `signoff sim signoff/bitcell.toml snm --corner tt --schematic --samples 40`, both on the schematic with seeds 1 to 40, agree to the last printed digit: read SNM mean 204.093 mV and sigma 11.419 mV from both. The signoff run's rows on the extracted netlist with the same seeds give 207.54 and 10.92 mV. Its netlist lists the six devices in another order (Magic names them X0 to X5), so each seed's draws fall on other devices and the samples differ. The means differ by 3.4 mV, 1.4 times the standard error of the difference of two 40-sample means.

### Hand estimate of the mismatch sigma

The kit draws each device's threshold shift with a sigma of A / sqrt(W L), where A is 3.9 mV um for `sg13_lv_nmos` and 2.2 mV um for `sg13_lv_pmos` (the `delvto` coefficients of the kit's `sg13g2_moslv_mismatch.lib`). At 0.30/0.13 um that is 19.75 mV for each nmos and 11.14 mV for each pmos. `python -m kelbit.sensitivity design/bitcell.json` puts a gate source in series with each device in turn, raising its threshold magnitude by 10 mV either way, and gives each read lobe's sensitivity at tt, 1.2 V. The figures below are from its run of 2026-12-25 at commit e873ddd.

| Device | sigma Vth (mV) | S, lobe q0 (mV/mV) | S, lobe q1 (mV/mV) | S sigma, q0 (mV) | S sigma, q1 (mV) |
|---|---|---|---|---|---|
| pg1 | 19.75 | +0.441 | 0.000 | +8.71 | 0.00 |
| pu1 | 11.14 | +0.001 | -0.193 | +0.01 | -2.15 |
| pd1 | 19.75 | -0.373 | +0.433 | -7.36 | +8.56 |
| pu2 | 11.14 | -0.193 | +0.001 | -2.15 | +0.01 |
| pd2 | 19.75 | +0.433 | -0.373 | +8.56 | -7.36 |
| pg2 | 19.75 | 0.000 | +0.441 | 0.00 | +8.71 |
| root sum of squares | | | | 14.42 | 14.42 |

The 200-sample Monte Carlo above gives 16.50 and 15.39 mV, so the estimate is 9 % low on average. Mobility, width and length mismatch are left out of it. The read SNM is the smaller of the two lobes' squares, which are correlated at -0.61 in the estimate. The same run prints its mean and sigma by Clark's formula for the least of two normal variables (`kelbit.sensitivity.lesser`, held by `tests/test_sensitivity.py` against hand cases and a draw of 400000 pairs), 207.35 and 10.08 mV, against 206.3 and 10.67 mV from the 200 samples. At the previous point (the same command, the same day, on a file holding the sizes that `kelbit.cell.first_design_point` gives) the estimate is 12.39 mV a lobe and 8.72 mV for the read SNM, against 9.87 mV from the signoff run's 40 extracted samples.

### Equation 5 coefficients

The coefficients of margin_q0 by a series gate source on each device, and their check by a regression on the kit's sampled delvto, are given in the RTN read-margin engine manual, section "Coefficients". At tt and 1.2 V the access device and both pull-downs weigh 0.37 to 0.44 mV per mV, the pull-up of the high side 0.19, and the other two next to nothing.

## Layout

The cell is 1.02 um along the bit line by 3.72 um across it, 3.7944 um2, against the 5.0 um2 row. The bit lines, supplies and Activ stripes run along x, and the gates across them. Each side of the cell along x is a row of contacts (BL, VDD and VSS on one side, VSS, VDD and BLB on the other) shared with the mirrored neighbour of the same column. The word-line poly contacts lie on the top and bottom boundaries, shared with the neighbouring cell of the same word, and are strapped on Metal3 down the middle of the cell. BL, BLB and one VSS and one VDD line for each inverter run on Metal2. Metal1 carries only the pads and the cross-couple. The upper half of the cell is the lower half turned by 180 degrees.

| Across the word line | um |
|---|---|
| half of the word-line band (Metal1 pad, M1.b, bit-line via pad) | 0.28 |
| pull-down Activ | 0.30 |
| NW.d and NW.c | 0.62 |
| pull-up Activ | 0.30 |
| half of the gap between the pull-ups | 0.36 |
| the other half, turned | 1.86 |
| total | 3.72 |

The 3.5 um2 stretch row is missed. Along the bit line the cell is 1.02 um, so 3.5 um2 allows at most 3.43 um across it. Everything across the cell but the gap between the two pull-up stripes comes to 3.00 um at the least sizes, so the gap would have to shrink from 0.72 um to 0.43 um. Without a shared (butted) contact, which the kit does not allow (Cnt.a fixes the contact size, and Cnt.e keeps a poly contact 0.14 um off Activ), each gate of the cross-couple needs a poly contact in that gap. The gap is then set on Metal1, where the strap from that contact passes the pull-up supply pad of the shared contact row. A route that fits the narrower gap has not been drawn.

The tap, `bitcell_tap`, is 1.60 um wide and as high as the cell. It holds the n-well tie between the two VDD lines, the substrate ties of the VSS lines and a decoupling nmos with its gate on VDD and its source and drain on VSS. The decoupling device sits above the n-well and takes all of the room there. Its Activ starts NW.d above the n-well and ends one Gat.c end cap and half a Gat.b space below the tap's top edge, so its width follows the cell height and comes to the pull-down width plus 0.01 um (0.31 um at the design point). Its length is 0.30 um. The function `kelbit.layout.tap.decap` gives W and L from the design point, and both the layout generator and `xschem/set_sizes.py` take them from it, so that LVS of the tap compares equal sizes at any design point. `tests/test_layout.py` draws bitcell and tap for pull-down widths from 0.30 to 0.60 um and for every point of the attempts table below.

## The pd_equals_pg fault

The planted fault (`tests/faults/pd_equals_pg.patch`) gives the pull-down the access device's W and L inside `kelbit.cell.load_design_point`, the one loader of the design point, so the schematics, the layout and the tap all take the fault at any design point. At the sized design point the pull-down already equals the access device, so the fault changes no size. The faults check of the signoff run of `.ci/run` on a clean clone at commit 65c8b7f (2026-12-25) measured 162.542 mV read SNM at fs and 125 C with the fault, as without it, above the 120 mV row. The fault is missed and stays listed as `bitcell:faults:pd_equals_pg`.

At the previous design point (pull-down 0.45/0.13 um) the fault was missed too, and four other design points were tried, each with its fault, on the schematic with `python -m kelbit.corners --sizes ...`. The figures are read SNM at fs and 125 C and the cell area that `kelbit.layout.build.bounding_box` gives.

| Attempt | --sizes | Read SNM (mV) | Read SNM with the fault (mV) | Area (um2) | Outcome |
|---|---|---|---|---|---|
| previous design point | pd=0.45/0.13 and pd=0.30/0.13 | 189.1 | 162.5 | 4.1004 | missed |
| 1, weaker pull-up | pd=0.45/0.13,pu=0.30/0.26 and pd=0.30/0.13,pu=0.30/0.26 | 166.5 | 140.6 | 5.1456 | missed, area row broken |
| 2, longer pull-down | pd=0.60/0.18 and pd=0.30/0.18 | 179.5 | 135.3 | 4.8384 | missed |
| 3, both, moderate | pd=0.60/0.18,pu=0.30/0.18 and pd=0.30/0.18,pu=0.30/0.18 | 166.0 | 122.5 | 4.8384 | missed |
| 4, both, strong | pd=0.60/0.18,pu=0.30/0.26 and pd=0.30/0.18,pu=0.30/0.26 | 151.8 | 108.3 | 5.5296 | caught, area row broken |

Only attempt 4 caught the fault, and it broke the 5.0 um2 row and gave up 37 mV of read SNM, so that design point was kept until the sizer replaced it.

Bitcell and tap were also drawn at each of the eight sizings of this table and at pull-down widths of 0.30, 0.35, 0.40, 0.50, 0.55 and 0.60 um (L 0.13 um), each in a copy of the project, and `signoff run signoff/bitcell.toml --only drc,lvs,pex,lef` passed at all fourteen. That run is not part of CI, where signoff draws only the design point and its planted faults.

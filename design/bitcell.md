# Bitcell design point

The design point is `design/bitcell.json`, written by `python -m kelbit.cell first` (the function `kelbit.cell.first_design_point`). Every view is built from it: `make netlists` writes its sizes into copies of the xschem schematics, and `make layout` draws the layout and the LEF views from it.

| Device | W (um) | L (um) | W/L |
|---|---|---|---|
| pd1, pd2 | 0.45 | 0.13 | 3.46 |
| pg1, pg2 | 0.30 | 0.13 | 2.31 |
| pu1, pu2 | 0.30 | 0.13 | 2.31 |
| dcap (in bitcell_tap) | 0.46 | 0.30 | 1.53 |

## Derivation

All lengths are at the Gat.a minimum of 0.13 um. The access width is the narrowest contacted Activ stripe, a 0.16 um contact (Cnt.a) with 0.07 um of Activ on each side (Cnt.c), 0.30 um in all. A narrower access device would need a notch in the Activ stripe, and 0.30 um already gives 54.7 uA of read current at ss and 125 C against the 15 uA row. The cell ratio is taken at the low end of its range, 1.5, which sets the pull-down width to 0.45 um. The pull-up ratio is 1.0, the most the ratio equations allow, because the pull-up is also at the contacted minimum width. The write trip at sf and -40 C, the corner where the pull-up is strongest against the access device, is still 296.6 mV against the 200 mV row.

## Figures

The schematic figures come from `make corners`, that is `python -m kelbit.corners --netlist build/netlist/bitcell.spice --supply 1.08,1.32`. The extracted figures come from `signoff run signoff/bitcell.toml`, on Magic's netlist with wiring capacitance (`parasitics = "c"`), and are the least value over the five corners.

| Corner | read SNM (mV) | hold SNM (mV) | write trip (mV) | read current (uA) |
|---|---|---|---|---|
| tt, 27 C | 241.3 | 479.9 | 367.6 | 73.8 |
| ss, 125 C | 237.3 | 472.8 | 364.6 | 54.7 |
| ff, -40 C | 238.8 | 477.2 | 365.6 | 92.6 |
| fs, 125 C | 189.1 | 435.0 | 439.6 | 73.7 |
| sf, -40 C | 277.4 | 503.7 | 296.6 | 67.9 |
| least after extraction, 1.2 V | 189.05 (fs) | 435.01 (fs) | 296.6 (sf) | 54.715 (ss) |
| least after extraction, 1.08 V and 1.32 V | 176.91 (fs, 1.08 V) | 399.33 (fs, 1.08 V) | 242.59 (sf, 1.08 V) | 38.96 (ss, 1.08 V) |

The DC benches draw no current through the wiring, so the extracted figures agree with the schematic ones to within 0.1 mV. Wire resistance is not extracted: with `parasitics = "rc"` Magic's resistance extraction of the lone bitcell, whose n-well is tied only by the tap, reports the pull-up bodies missing from VDD.

The read SNM under mismatch, 40 samples at each corner after extraction (`signoff run signoff/bitcell.toml`), is as follows.

| Corner | mean (mV) | sigma (mV) | mean - 4 sigma (mV) |
|---|---|---|---|
| tt | 231.27 | 9.87 | 191.80 |
| ss | 227.08 | 9.84 | 187.71 |
| ff | 228.94 | 9.94 | 189.17 |
| fs | 179.36 | 10.05 | 139.16 |
| sf | 267.04 | 9.84 | 227.68 |

## Layout

The cell is 1.02 um along the bit line by 4.02 um across it, 4.1004 um2, against the 5.0 um2 row. The bit lines, supplies and Activ stripes run along x, and the gates across them. Each side of the cell along x is a row of contacts (BL, VDD and VSS on one side, VSS, VDD and BLB on the other) shared with the mirrored neighbour of the same column. The word-line poly contacts lie on the top and bottom boundaries, shared with the neighbouring cell of the same word, and are strapped on Metal3 down the middle of the cell. BL, BLB and one VSS and one VDD line for each inverter run on Metal2. Metal1 carries only the pads and the cross-couple. The upper half of the cell is the lower half turned by 180 degrees.

| Across the word line | um |
|---|---|
| half of the word-line band (Metal1 pad, M1.b, bit-line via pad) | 0.28 |
| pull-down Activ | 0.45 |
| NW.d and NW.c | 0.62 |
| pull-up Activ | 0.30 |
| half of the gap between the pull-ups | 0.36 |
| the other half, turned | 2.01 |
| total | 4.02 |

The 3.5 um2 stretch row is missed. The plan's budget of about 3.09 um across the word line assumes that the cross-couple needs no room between the two pull-up stripes. Without a shared (butted) contact, which the kit does not allow (Cnt.a fixes the contact size, and Cnt.e keeps a poly contact 0.14 um off Activ), each gate of the cross-couple needs a poly contact in that gap. The gap of 0.72 um is then set on Metal1, where the strap from that contact passes the pull-up supply pad of the shared contact row. The 0.15 um of extra pull-down width adds 0.30 um more.

The tap, `bitcell_tap`, is 1.60 um wide and as high as the cell. It holds the n-well tie between the two VDD lines, the substrate ties of the VSS lines and a decoupling nmos with its gate on VDD and its source and drain on VSS. The decoupling device sits above the n-well and takes all of the room there. Its Activ starts NW.d above the n-well and ends one Gat.c end cap and half a Gat.b space below the tap's top edge, so its width follows the cell height and comes to the pull-down width plus 0.01 um (0.46 um at the design point). Its length is 0.30 um. The function `kelbit.layout.tap.decap` gives W and L from the design point, and both the layout generator and `xschem/set_sizes.py` take them from it, so that LVS of the tap compares equal sizes at any design point. `tests/test_layout.py` draws bitcell and tap for pull-down widths from 0.30 to 0.60 um and for every point of the attempts table below.

## The pd_equals_pg fault

The planted fault (`tests/faults/pd_equals_pg.patch`) gives the pull-down the access device's W and L inside `kelbit.cell.load_design_point`, the one loader of the design point, so the schematics, the layout and the tap all take the fault at any design point. At the design point the pull-down becomes 0.30/0.13 um and the cell 3.72 um high. After extraction the cell still gives 162.542 mV read SNM at fs and 125 C, above the 120 mV row (the pd_equals_pg run of the faults check in `signoff run signoff/bitcell.toml`, 2026-12-24, with the design point of this file). The fault is missed and stays listed as `bitcell:faults:pd_equals_pg`. Four other design points were tried, each with its fault, on the schematic with `python -m kelbit.corners --sizes ...`. The figures are read SNM at fs and 125 C and the cell area that `kelbit.layout.build.bounding_box` gives.

| Attempt | --sizes | Read SNM (mV) | Read SNM with the fault (mV) | Area (um2) | Outcome |
|---|---|---|---|---|---|
| design point | (none) and pd=0.30/0.13 | 189.1 | 162.5 | 4.1004 | missed |
| 1, weaker pull-up | pu=0.30/0.26 and pd=0.30/0.13,pu=0.30/0.26 | 166.5 | 140.6 | 5.1456 | missed, area row broken |
| 2, longer pull-down | pd=0.60/0.18 and pd=0.30/0.18 | 179.5 | 135.3 | 4.8384 | missed |
| 3, both, moderate | pd=0.60/0.18,pu=0.30/0.18 and pd=0.30/0.18,pu=0.30/0.18 | 166.0 | 122.5 | 4.8384 | missed |
| 4, both, strong | pd=0.60/0.18,pu=0.30/0.26 and pd=0.30/0.18,pu=0.30/0.26 | 151.8 | 108.3 | 5.5296 | caught, area row broken |

Only attempt 4 catches the fault, and it breaks the 5.0 um2 row and gives up 37 mV of read SNM, so the design point is kept.

Bitcell and tap were also drawn at each of the eight sizings of this table and at pull-down widths of 0.30, 0.35, 0.40, 0.50, 0.55 and 0.60 um (L 0.13 um), each in a copy of the project, and `signoff run signoff/bitcell.toml --only drc,lvs,pex,lef` passed at all fourteen. That run is not part of CI, where signoff draws only the design point and its planted faults.

# 8x8 array

array8x8 holds 64 bitcells in eight columns of eight, with a bitcell_tap at both ends of every column. A column runs along x, so its bit lines BLj and BLBj and its VDD and VSS lines are the Metal2 lines of the bitcell, continued through the taps. Word k is the k-th cell of every column, and its word line WLk is the Metal3 strap of those cells, which is continuous across the columns. `kelbit.layout.array` draws it from the bitcell and the tap only, and `make layout` (or `kelbit layout design/bitcell.json`) writes `build/gds/array8x8.gds` and `build/lef/array8x8.lef`.

| Port | Layer | Note |
|---|---|---|
| WL0 to WL7 | Metal3 | one strap a word, across all eight columns |
| BL0 to BL7, BLB0 to BLB7 | Metal2 | one pair a column, the port on a 0.40 um stub outside the left tap |
| VDD, VSS | Metal3 | straps over both columns of taps, joining the Metal2 supply lines of every column |

## Floorplan

The cells of a column alternate between the drawn cell and its mirror image along x, so that the BL, VSS and VDD contacts on a cell's side land on those of its neighbour. The columns alternate between the drawn column and its mirror image along y, so that the word-line poly contacts on the boundary between two columns, and their Metal1 and Metal2 pads, are shared. The tap at the left end of a column is placed as drawn and the one at the right end mirrored, so that each tap turns the side it was drawn for toward the cells.

Each column's n-well is one strip from tap to tap, tied to VDD by the n-well tie in both taps. The substrate ties of the taps hold every N+ area within reach of LU.b. The tap carries BL and BLB through on Metal2, so the bit lines run from the ports on the left to the array's right edge. Two Metal3 straps over each column of taps, one on the VDD lines and one on the VSS lines, join the supplies of all columns, so the block has one VDD and one VSS.

| Item | Value |
|---|---|
| outline (LEF) | 11.76 by 29.76 um, 349.98 um2 |
| column pitch | 3.72 um |
| cell pitch along the column | 1.02 um |
| tap width | 1.60 um |

## Sign-off of the layout

`signoff run signoff/bitcell.toml --only drc,lvs,pex,lef` (2026-12-24) gave for array8x8:

| Check | Result |
|---|---|
| drc | no violation in the kit's deck |
| lvs | 400 devices and 26 ports match, bodies compared, in the configuration's port order |
| pex | 212.45 fF of wiring and 2016 resistors (`parasitics = "rc"`) |
| lef | 26 pins, every piece of metal under a PIN or OBS, 11.76 by 29.76 um |

signoff's area figure for the block, array8x8.area_um2 = 353.51 um2, is the bounding box of every drawn layer and so includes the n-well and pSD that reach past the outline.

The schematic `xschem/array8x8.sch` and its symbol `xschem/array8x8.sym` are written by `xschem/array8x8.py`. The schematic places one bitcell symbol for each word and bit and a bitcell_tap at each end of every column, and joins their pins by net labels.

## Own rule scripts

`make rules` runs `python -m kelbit.checks.run build/gds`, which applies kelbit's two KLayout scripts to array8x8 and to `bitcell_strip` (a tap, one bitcell and a mirrored tap). The lone bitcell is not checked, because it carries no substrate tie by design. Each script exits with 1 on a violation and with 2 when it can't read its input.

`kelbit.checks.latchup` measures LU.b. N+ Activ is Activ outside NWell without pSD, and a substrate tie is Activ in pSD outside NWell. The script bisects the reach of the ties to 1 nm and then takes the exact distance at the corners of the N+ left out of reach, so the figure is at most about 2 nm short. N+ with no tie at all is a violation. `kelbit.checks.wide_space` finds the parts of each metal wider than the rule's width, by sizing down and up, and measures the space from them to any metal over a parallel run longer than the rule's. A run is measured across steps in the facing edges, so that a jogged wide line is not cut into short runs. It takes in every stretch on the same side of the wide part whose wide edge lies within 10 nm of the measured edge's line and whose space lies within 10 nm of the measured space, as far as the stretches join up. A step of more than 10 nm in the space therefore ends the run, as every step does in the kit's deck, although the rule speaks of the parallel run of the two lines, which goes on past it. A 0.31 um line beside a neighbour at 0.215 um over 1 um and at 0.23 um over the next 1 um passes for that reason, and `tests/test_wide_space.py` keeps it as an expected miss.

| Rule | Limit | array8x8 | bitcell_strip |
|---|---|---|---|
| LU.b | 20 um from N+ to a substrate tie | 5.527 um at (6.080, 3.439) | 3.085 um at (2.113, 3.440) |
| M1.e | 0.22 um beside Metal1 wider than 0.3 um, run above 1 um | no wide part runs over 1 um | the same |
| M1.f, Mn.f | 0.6 um beside lines wider than 10 um, run above 10 um | no such line | no such line |
| Mn.e | 0.24 um beside Metal2 to Metal5 wider than 0.39 um, run above 1 um | no such line | no such line |
| TM2.bR | 5 um beside TopMetal2 wider than 5 um, run above 50 um | no such line | no such line |

The only Metal1 parts wider than 0.3 um are the 0.31 by 0.31 um supply pads, and no Metal2 or Metal3 line is wider than its minimum of 0.20 um, so the wide-metal rules have nothing to measure in these layouts today. Both scripts ran on the layouts built from `design/bitcell.json` on 2026-12-24, and `python -m kelbit.checks.run build/gds` gave the same figures on 2026-12-25 at commit 1171c70, after the change to the run measurement.

The kit's main deck (`ihp-sg13g2.drc`, tables latchup, metal1, metaln and topmetal2, run with `run_drc.py --mp=1`) was run on the same generated layouts as the tests. It flags M1.e, M2.e, M1.f and TM2.bR on the same edges as the scripts in the layouts just past each limit and nothing in their twins just inside, and it finds nothing in array8x8 or the strip. For LU.b the two agree where an N+ area lies wholly out of reach (20.01 to 20.5 um from the tie, flagged by both on the same polygon). They disagree where only part of an N+ area is out of reach: the kit flags no N+ that has any part within 20 um, and its octagonal growth reaches up to about 21.7 um at 22.5 degrees, while the script flags every point beyond 20 um, as the rule's wording asks. `tests/test_latchup.py` and `tests/test_wide_space.py` hold the comparison of the wholly-out-of-reach case and of the wide-metal twins.

The kit's deck measures each edge pair alone, with a parallel run above 1 um on that pair. It was run on the jogged cases by `build/venv/bin/python -m pytest -q -p no:cacheprovider tests/test_wide_space.py -k jogged` on 2026-12-25 at commit 1171c70, which calls `run_drc.py --table=metal1 --table=metaln --mp=1`. Each case is a 0.31 um Metal1 line beside a neighbour over 2 um, with a 5 nm step halfway along. With the step on the line's facing side, on the neighbour's facing side or on both, the deck flags nothing at 0.215 um, while the script fails each of them. With the step on the line's far side the facing edges are straight, and the deck flags the whole facing edge pair (0.215 um over 2 um), as the script does. At 0.22 um with the step on the facing side neither flags the line. The deck also leaves out a 0.40 um Metal2 line with the same step at 0.235 um, which the script fails under M2.e. When the closer stretch alone runs over 1 um (a 2.4 um line stepped halfway), the deck flags that 1.2 um stretch only.

## Pattern bench

The pattern bench `benches/pattern.sp` writes and reads the array through bench-side precharge, write drivers and word-line drivers built from sg13_lv devices, with ideal sources only for the supply and the logic inputs. It is written by `python -m kelbit.pattern deck`, and the post `python3 -m kelbit.pattern post` reads the bit lines that the deck stores in `bitlines.txt` with the same schedule. A test holds the committed deck equal to the generator's output.

| Circuit | Devices (W/L in um) | Gate input |
|---|---|---|
| precharge, each bit line | pmos 0.5/0.13 to VDD | one shared line, active low |
| equaliser, each column | pmos 0.5/0.13 between BLj and BLBj | the same line |
| precharge line driver | inverter, pmos 4/0.13, nmos 2/0.13 | PWL, active high |
| word-line driver, each row | inverter, pmos 2/0.13, nmos 1/0.13 | PWL, active low |
| write driver, each bit line | nmos 1/0.13 to ground | PWL, one for each bit line |

A stored 1 has q high, so BL stays high in a read and BLB falls. A write of 1 pulls BLB low and a write of 0 pulls BL low, while the other line floats at its precharged level. Cycle c writes row c mod 8 and reads it back, and from cycle 4 on it also reads row (c - 4) mod 8. Cycles 16 to 19 write nothing and read rows 4 to 7 once more, so every row is read twice after each of its writes. That gives 32 reads and 256 compared bits. Bit j of row k is 1 when j + k is odd or j = k, a checkerboard with its diagonal flipped, so that all eight words differ and so do all eight columns. Cycles 8 to 15 write the complement, so every cell holds both values.

The operating point at the start leaves the storage nodes of the symmetric cells near their metastable level (about 0.58 V at ff), since nothing sets them. Every read is of a row that the run has already written, so that start does not reach a compared bit.

Every access is a precharge followed by one word-line pulse.

| Phase | Length (ps) |
|---|---|
| precharge line on | 200 |
| logic edges | 20 |
| precharge off to word line on | 50 |
| word-line pulse of a write, write drivers on alongside | 250 |
| word-line pulse of a read | 200 |
| word line off to precharge on | 40 |

The 48 accesses take 26.24 ns. The deck runs with a largest step of 50 ps and `.options klu method=gear reltol=1e-4`. KLU is named because the ngspice build here defaults to Sparse 1.3, which ran a 2 ns stretch of the extracted netlist eight times slower. Gear integration and the tighter reltol are named because runs of the open-gate fault stopped early with a time step too small on a VSS node: at ff after 0.13 ns with the trapezoidal rule, and at sf after 0.40 ns with gear integration alone, each in one of several extractions of the same layout (Magic orders its output differently from run to run). The sf netlist ran to the end with reltol at 1e-4 in 203 s, against about 90 s for the runs with gear alone on eight cores. Both stalls came early, while the cells that the operating point leaves near their metastable level are settling, and no run of the array without the fault has stalled.

A read decides each bit from v(BLj) - v(BLBj) at the end of its word-line pulse, which is a breakpoint of the deck's sources. A bit is correct only if the split has the sign of the written value and is at least 100 mV. That is room for the input offset of a latch sense amplifier built near minimum size, and it is well below the splits that the array gives. The post prints bit_errors, bits_checked and min_split_mv, the least split in the direction of the written value, which goes negative when a bit reads wrong. It also prints residual_split_mv, the greatest split between BLj and BLBj at the rise of a read's word line, which is what the precharge and the equaliser leave. It checks that at the end of every pulse the scheduled word line is the only one above vdd/2. A missing, garbled or short waveform file, or one with a gap wider than the step, stops the post with one line on stderr and exit code 1.

The deck and the post both take `--precharge`, `--write` and `--read`, the lengths in ps of the precharge and of the two word-line pulses, so that a run with other pulses is decided on its own schedule. The post must be given the same options as the deck it reads. Without them the deck is the committed one.

### Results

The figures below were taken on 2026-12-25 with the deck of commit 1310d42. The schematic ones come from `signoff sim signoff/bitcell.toml pattern --corner NAME --schematic`, and the extracted ones from `signoff sim signoff/bitcell.toml pattern --corner NAME`, which extracts the array with Magic (wiring resistance, 2016 resistors) before it simulates. The corners ran one at a time, and ngspice runs on one thread. The run time is the wall time of the whole command, taken with `/usr/bin/time`. The schematic runs were pinned to three cores. The extracted runs were pinned to one core, with other single-thread runs on two more, and their time includes the extraction. Every run gave bit_errors = 0 and bits_checked = 256.

| Corner | min split, schematic (mV) | run time, schematic (s) | min split, extracted (mV) | run time, extracted (s) |
|---|---|---|---|---|
| tt, 27 C | 1411.0 | 37.7 | 823.6 | 169.8 |
| ss, 125 C | 1282.3 | 38.6 | 560.7 | 176.7 |
| ff, -40 C | 1442.6 | 38.6 | 1049.7 | 186.6 |
| fs, 125 C | 1382.0 | 39.9 | 783.6 | 189.3 |
| sf, -40 C | 1412.2 | 38.8 | 811.2 | 192.7 |

The signoff run of `.ci/run` on a clean clone at commit 65c8b7f (2026-12-25, five corners sharing four cores) gave bit_errors = 0 and bits_checked = 256 at every corner on its own extraction, with least splits of 823.6 (tt), 560.4 (ss), 1049.3 (ff), 783.3 (fs) and 810.6 mV (sf).

The worst corner is ss. The pulse lengths were tried there, one pulse at a time with the other two at the bench's lengths, on Magic's netlist from the extraction made by an earlier `signoff sim signoff/bitcell.toml pattern --corner ss` (the `cells.spice` of its run folder, kept aside). Each run was made on 2026-12-25 with the deck and post of commit 1c93cae, on one core, with the deck's own `.options klu method=gear reltol=1e-4`, by the two commands below (here for a read pulse of 75 ps).

```
python -m kelbit.pattern deck --read 75 > pattern_read75.sp
python -m kelbit.spice pattern_read75.sp --netlist cells.spice --corner ss --post "python3 -m kelbit.pattern post --read 75"
```

| Pulse | Length (ps) | bit_errors | min_split_mv | residual_split_mv |
|---|---|---|---|---|
| read | 75 | 256 | 38.2 | 3.4 |
| read | 100 | 0 | 121.2 | 3.4 |
| read | 125 | 0 | 224.4 | 3.4 |
| write | 75 | 128 | -643.0 | 3.5 |
| write | 100 | 128 | -640.8 | 3.6 |
| write | 125 | 0 | 561.0 | 3.3 |
| precharge | 100 | 0 | 427.0 | 330.0 |
| precharge | 150 | 0 | 561.2 | 24.8 |
| the bench's own, precharge, write and read | 200, 250, 200 | 0 | 560.0 | 3.4 |

The pulses used are twice the shortest of those tried that passed, 100 ps for a read and 125 ps for a write. A 100 ps precharge still reads every bit right, but it leaves up to 330 mV between BL and BLB at the start of a read, against 24.8 mV at 150 ps and 3.4 mV at 200 ps. The ss extraction of the table above gives 560.7 mV where this one gives 560.0 mV, because Magic orders its output differently from run to run.

The bit-line capacitance is measured by `benches/bitline_cap.sp`, which `python -m kelbit.droop deck` writes with the bench devices of the pattern deck. It first writes rows 0 to 7 with the words that the array holds in the read of row 7 in cycle 7. It then precharges and drains every bit line with 10 uA, word lines low, and takes C from the time between 1.1 and 0.6 V. A second run holds BL4 at vdd through an ideal switch while the lines drain, so that BL3's rise over the first run is its coupling to BL4. The writes are needed because unwritten cells sit near their metastable level after the operating point and settle while the lines fall, which pushes one line of each column up and the other down. A trial of the deck without them, which is not kept, gave 8.44 fF on BL3 and 7.34 fF on BLB3. The earlier figures, 7.8 fF on BL and 8.4 fF on BLB, came from a measurement that named no writes and differ from each other in the same way. The figures below come from `python -m kelbit.spice benches/bitline_cap.sp --netlist NETLIST --corner ss` with the deck's `.options klu method=gear reltol=1e-4`, at commit 5df7804 on 2026-12-25 (the first runs, at commit f731591, gave the same figures). NETLIST is `build/netlist/array8x8.spice` for the schematic, and for the extracted array it is the `build/signoff/bitcell/netlists/array8x8.spice` that `signoff run signoff/bitcell.toml --only drc,lvs,pex` leaves (2016 resistors).

| Line, ss | Schematic (fF) | Extracted (fF) |
|---|---|---|
| BL1 to BL6 | 3.99 | 7.99 |
| BL0 and BL7, at the edges | 3.99 | 8.21 |
| BLB0 to BLB7 | 3.99 | 7.82 to 7.83 |
| BL3 with BL4 held at vdd | 3.99 | 8.47 |
| coupling of BL3 to BL4 | 0.00 | 0.48 |

Of BL3's 7.99 fF after extraction, 1.74 fF is the bench's precharge, equaliser and write devices (the deck on an empty array, as `tests/test_droop.py` runs it). A further 4.58 fF is wiring to nets that stay put while the lines drain, namely 2.68 fF to VSS, 1.81 fF to the eight word lines and storage nodes and 0.09 fF to VDD. The remaining 1.67 fF is in the eight access devices. The wiring figures are sums over the extracted pieces by `python -m kelbit.droop coupling build/signoff/bitcell/netlists/array8x8.spice bl3 NET`. Since the columns alternate with their mirror images, BL3 runs beside BL4 of the next column and BLB3 beside BLB2, with 0.476 and 0.458 fF between them in the extracted netlist. That coupling drops out when both lines drain together, and the held run finds the 0.476 fF again. BL0 and BL7 face no other bit line, so their wiring on that side goes to fixed nets and counts in full.

The drop of the falling bit line in the worst read at ss is calculated by integrating dV/dt = -I(V_WL(t), V)/C, where I is the read current of the extracted bitcell, swept against word-line and bit-line voltage, and V_WL(t) is the word line as the pattern run stored it. The read is that of row 7 in cycle 7, where BL3 falls. `benches/read_sweep.sp` sweeps the cell at ss, 125 C, with q stored low, so that BL is the falling line, over WL from -0.1 to 1.3 V and BL from 0 to 1.4 V in 10 mV steps. `python -m kelbit.droop predict` integrates from the word-line driver's input edge (10210 ps), where WL7 is still low, to the decision at the end of that input pulse (10410 ps), by fourth-order Runge-Kutta in 0.1 ps steps with bilinear interpolation in the sweep. C is BL3's 7.99 fF plus its 0.48 fF to BL4, which stays high in this read. The command also prints the simulated drop over the same interval and the steps from a single slope to the full calculation. Both instants come from the pattern's schedule, so the simulated drop ends at the decision that the post uses. The stored word line has points up to 30 ps apart during its rise, between which the calculation interpolates linearly. The three commands were run on 2026-12-25 at commit 5df7804, after the last change to `kelbit.droop`.

```
python -m kelbit.spice benches/read_sweep.sp --netlist build/signoff/bitcell/netlists/bitcell.spice --corner ss
signoff sim signoff/bitcell.toml pattern --corner ss
python -m kelbit.droop predict --sweep build/spice/read_sweep_ss_rhnnu20_/read_sweep.txt \
    --waves build/signoff/bitcell.sim.pattern/spec/pattern/ss/bitlines.txt --capacitance 7.99 --coupling 0.48
```

The sweep's folder is the one that the first command prints. At WL and BL equal to vdd the sweep gives 45.09 uA, as `benches/iread.sp` does on the same netlist. The pattern run gave bit_errors = 0 and min_split_mv = 560.0. The read of row 7 in cycle 7 splits by 561.5 mV (split_mv of the last command), so in this extraction the least split falls on another read within 2 mV.

| BL3's drop in the read of row 7, cycle 7, ss, extracted | Drop (V) |
|---|---|
| single slope, 45.33 uA x 145.7 ps / 7.99 fF from WL7 crossing vdd/2 | 0.827 |
| the simulated WL7 in place of a step, with the current held at BL3's start level of 1.249 V | 0.653 |
| the current following the falling bit line | 0.624 |
| C of 8.47 fF with the coupling to BL4, the prediction | 0.591 |
| simulated, from 1.249 V at 10210 ps to 0.700 V at the decision | 0.549 |

The single slope is 1.51 times the simulated drop, for three reasons that the calculation takes in and one that it leaves out. The largest is the driver. WL7 at the array's port, which is the driver's output, takes 79 ps from 10 to 90 % of vdd against the 20 ps edge at the driver's input, so a current counted in full from the vdd/2 crossing on overstates the drop by a factor of 1.26. The calculation takes WL7 at the port, and no kept run measures the strap's own delay to the far cell, so any such delay stays in the difference below. The current also falls with its own bit line, from 45.33 uA at the start to 41.68 uA at the decision with WL at vdd (decision_current_ua), which lowers the drop by 4.5 %. BL3 reaches 0.70 V only at the decision, so none of this happens below 0.7 V. The coupling to BL4 adds 6 % to C and lowers the drop by 5.4 %. The prediction is then 41 mV (7.5 %) above the simulation, because the word line couples into the bit lines as it rises and the calculation holds no such term. BLB3, which carries no read current here, rises by 38 mV as WL7 rises (partner_rise_v). A factor of 2 shows plainly, since the same command with `--capacitance 3.995 --coupling 0.24` predicts 1.062 V. `tests/test_droop.py` holds the hand cases, among them a constant current over a constant word line, a doubled current, a halved C and a word line that comes 50 ps later.

When the precharge line rises, the gate charge of the precharge and equaliser devices lifts both bit lines above VDD, by up to 0.25 V on the schematic and 0.1 V after extraction, because the bit lines are small. The lift is equal on both lines, so it leaves the split unchanged.

A BL and BLB pair exchanged at the array's ports is invisible to the pattern, because the write and the read of that column go through the same exchange, and its cells merely hold every bit the other way round at q. The deck with bl0 and blb0 exchanged on its xdut line gave bit_errors = 0 and bits_checked = 256 at ss on the extracted netlist of the pulse runs, with a least split of 561.4 mV against 560.0 mV unexchanged. On the schematic netlist at ss it gave 1282.3 mV both ways. Both runs were made on 2026-12-25 with the deck of commit 1310d42 by the `python -m kelbit.spice` command above, with the plain post.

Signoff's lvs does not catch the exchange either. In a copy of the project at commit 1310d42 (2026-12-25) with the BL0 and BLB0 labels of `build/gds/array8x8.gds` exchanged, `signoff run signoff/bitcell.toml --only drc,lvs` passed, because the cell is symmetric, so exchanging q and qb in every cell of column 0 maps one netlist onto the other. The same copy with BL0 and BL1 exchanged fails lvs. What catches it is the committed LEF. The lef check failed on the exchanged labels (PIN BL0 off its net). With the exchange made in `kelbit.layout.array` and the layout and LEF rebuilt, lvs and drc passed while lef and rebuilt failed against `lef/array8x8.lef`, and once that LEF was rebuilt and copied in as well, lef and rebuilt passed too. Signoff then finds nothing. `tests/test_array.py::test_each_bit_line_port_sits_on_the_line_of_the_cells_own_pin` catches it in the drawn array. It takes the Metal2 line under each port label and requires the BL ports to sit on the lines that hold the BL pins of the bitcell instances, eight a line, and the BLB ports on those of the BLB pins. It passes on the committed generator, and `test_bit_line_ports_exchanged_in_the_generator_are_caught` holds that the same check fails with BL0 and BLB0 exchanged in `kelbit.layout.array.labels`.

The planted fault `wl_open_gate` (`tests/faults/wl_open_gate.patch`) removes the Via2 between the word-line strap and the pad of pg1 in the cell of bit 0, word 0, at the array's edge, where that pad is not shared. Its gate then floats. In `signoff run signoff/bitcell.toml --only faults --items=wl_open_gate` (2026-12-25, commit 0212f75, pinned to two cores), which ran all five faults, bit_errors was 2 at every corner, the two reads of row 0 after its complement was written (least split -575.8 mV at ss), so spec:pattern_errors caught it. The faults check took 1156 s. On the 16-cycle schedule, two more extractions of the faulted layout, each run at the five corners by `signoff run signoff/bitcell.toml --only spec --items=pattern_errors`, gave 2 errors at every corner too.

# dac6 design point

Written by `kelbit dac --bits 6 --span 0.6:1.2 --res rppd --workers 4` in 53 s.

| Device | W/L |
|---|---|
| unit | 0.5/3.88 um |
| switch_n | 4.2/0.13 um |
| switch_p | 4.2/0.13 um |
| inverter_n | 1/0.13 um |
| inverter_p | 2/0.13 um |

## String

The unit is an rppd of 0.5/3.88 um, the shortest on the 0.01 um grid whose string draws at most 5 uA at every corner. The figures come from operating points of the kit's model.

| Corner | Head (ohm) | ohm/um | Unit (ohm) | Sheet only (ohm) | String (uA) | Worst Thevenin (kohm) |
|---|---|---|---|---|---|---|
| tt | 70.1 | 507.8 | 2110.3 | 1970.3 | 4.513 | 33.23 |
| ss | 63.6 | 570.0 | 2338.7 | 2211.7 | 4.072 | 36.83 |
| ff | 74.5 | 452.6 | 1905.2 | 1756.2 | 4.999 | 30.00 |
| fs | 63.6 | 570.0 | 2338.7 | 2211.7 | 4.072 | 36.83 |
| sf | 74.5 | 452.6 | 1905.2 | 1756.2 | 4.999 | 30.00 |

## Switches

Every gate is an nmos and a pmos of 4.2/0.13 um, the narrowest on a 0.05 um grid for which the six gates in series stay at or below the string's worst Thevenin resistance at every code, at the slow corners at -40 C.

The output resistance is the tree's and the string's Thevenin resistance at the tap added, at its worst code.

| Corner | Worst code | Tree (kohm) | String's worst Thevenin (kohm) | Output, worst code | Output (kohm) |
|---|---|---|---|---|---|
| ss_cold | 4 | 35.67 | 36.14 | 6 | 45.73 |
| fs_cold | 9 | 13.86 | 36.14 | 28 | 41.81 |
| sf_cold | 3 | 12.83 | 30.00 | 29 | 34.40 |

## Transfer on the schematic

1 LSB is 9.524 mV. DNL and INL are taken against the endpoint line.

| Corner | VDD (V) | min step (LSB) | zero error (LSB) | full-scale error (LSB) | DNL (LSB) | INL (LSB) |
|---|---|---|---|---|---|---|
| tt | 1.2 | 0.9994 | -0.0000 | -0.0001 | 0.0006 | 0.0034 |
| tt | 1.08 | 0.9993 | -0.0000 | -0.0001 | 0.0007 | 0.0034 |
| tt | 1.32 | 0.9994 | -0.0000 | -0.0001 | 0.0006 | 0.0035 |
| ss | 1.2 | 0.9949 | 0.0022 | -0.0007 | 0.0054 | 0.0644 |
| ss | 1.08 | 0.9949 | 0.0022 | -0.0007 | 0.0054 | 0.0644 |
| ss | 1.32 | 0.9949 | 0.0022 | -0.0007 | 0.0054 | 0.0644 |
| ff | 1.2 | 0.9996 | -0.0000 | -0.0001 | 0.0007 | 0.0067 |
| ff | 1.08 | 0.9994 | -0.0000 | -0.0001 | 0.0007 | 0.0067 |
| ff | 1.32 | 0.9990 | -0.0000 | -0.0001 | 0.0010 | 0.0067 |
| fs | 1.2 | 0.9874 | 0.0013 | -0.0017 | 0.0126 | 0.0729 |
| fs | 1.08 | 0.9874 | 0.0013 | -0.0017 | 0.0126 | 0.0729 |
| fs | 1.32 | 0.9874 | 0.0013 | -0.0017 | 0.0126 | 0.0729 |
| sf | 1.2 | 0.9998 | -0.0000 | -0.0001 | 0.0003 | 0.0035 |
| sf | 1.08 | 0.9994 | -0.0000 | -0.0001 | 0.0006 | 0.0035 |
| sf | 1.32 | 0.9991 | -0.0000 | -0.0001 | 0.0009 | 0.0035 |

The plot `dac.png` beside this report shows the transfer, DNL and INL against code at each corner.

## Settling into 1 pF

| Corner | 31 to 32 (ns) | 32 to 31 (ns) | 0 to 63 (ns) | 63 to 0 (ns) |
|---|---|---|---|---|
| tt | 11.4 | 22.6 | 16.4 | 42.9 |
| ss | 13.5 | 28.4 | 20.8 | 50.7 |
| ff | 11.6 | 19.5 | 12.1 | 31.4 |
| fs | 28.3 | 27.1 | 19.0 | 30.4 |
| sf | 6.7 | 20.7 | 13.7 | 56.8 |

The 63 to 0 step is one time constant, that of the six gates on at 0.6 V (tap 0 is VREFL itself) into the load, to half an LSB of a 63 LSB step, (6 R_gate) C ln(126). The 31 to 32 step is set by charge shared with the tree's inner nodes and is only recorded.

| Corner | One gate at 0.6 V (ohm) | 63 to 0 estimate (ns) | 63 to 0 simulated (ns) | Simulated / estimate |
|---|---|---|---|---|
| tt | 1291 | 37.5 | 42.87 | 1.14 |
| ss | 1505 | 43.7 | 50.66 | 1.16 |
| ff | 951 | 27.6 | 31.39 | 1.14 |
| fs | 842 | 24.4 | 30.45 | 1.25 |
| sf | 1996 | 57.9 | 56.84 | 0.98 |

## After extraction

The sections above are written by `kelbit dac` (run at commit ce47ae2) and hold the schematic. This one gives `signoff run -v signoff/dac.toml` at commit 1d75d17 (2026-12-25, four cores), on the netlist that signoff extracts from the drawn layout with wire capacitance. Every row passed, with the verdict SIGNOFF PASS, and the planted fault dac_open_resistor was caught by the monotonic row, whose smallest step fell to -0.0066 LSB at ss.

| Corner | min step (LSB) | zero error (LSB) | full-scale error (LSB) | DNL (LSB) | INL (LSB) |
|---|---|---|---|---|---|
| tt | 0.9995 | -0.0000 | -0.0001 | 0.0005 | 0.0029 |
| ss | 0.9950 | 0.0022 | -0.0006 | 0.0055 | 0.0648 |
| ff | 0.9996 | -0.0000 | -0.0001 | 0.0006 | 0.0057 |
| fs | 0.9874 | 0.0013 | -0.0017 | 0.0126 | 0.0740 |
| sf | 0.9991 | -0.0000 | -0.0001 | 0.0009 | 0.0031 |

At VDD of 1.08 and 1.32 V the smallest step stays between 0.9872 (fs, 1.08 V) and 0.9997 LSB and the two end errors do not move by more than 0.000001 LSB. The crossing of ff at 125 C with VDD at 1.08 V, where the review's drivers on VDD gave 0.378 LSB, gives 0.8622 LSB (sf there 0.9381 LSB), and ss at -40 C with 1.08 V gives 0.9997 LSB. Over 30 mismatch samples at tt, DNL runs from 0.0277 to 0.0445 LSB (mean 0.0352) and INL from 0.0486 to 0.1569 LSB (mean 0.0956).

The INL bows by up to 0.074 LSB at the two corners at 125 C, ss and fs, and by under 0.006 LSB at the others. The bow is largest at mid-scale, as a leakage drawn evenly from every tap into the substrate would make it.

Extracted with wire resistance as well (`parasitics = "rc"`, the same commit's tree), the stretch rows gave DNL 0.0128 and INL 0.0745 LSB at fs against 0.0126 and 0.0740 LSB with capacitance alone, and the spec check took 1242 s on six cores against 37 s. Only the string's own straps carry current in the transfer, so the sign-off extracts capacitance only.

## Layout

dac6 is 57.265 by 30.320 um, 1736.3 um2 by its outline. The 63 units and a dummy at each end stand in one row along the top at a pitch of 0.765 um, each dummy with both heads on its reference. Below them, the 64 gates of the first level sit with the bit 0 inverters, and under those the 62 gates of levels 1 to 5 with the inverters of bits 1 to 5. One n-well on VREFH holds both pmos rows, and substrate ties on VSS run between the string and the first level and under the second band. kelbit's own scripts (`make rules` at commit 99e7bf3) give 4.53 um as the farthest N+ area from a tie (LU.b allows 20 um), and find no line of dac6 wide enough for the wide-metal rules.

## Second routes to the sizer's figures

`tests/test_dac_command.py` holds three of the figures above against another calculation. The unit and the string of 2 um units agree within 0.5 % with 2 x 35 ohm um over the width plus 260 ohm a square over a body 0.012 um wider than drawn (1155.6 ohm at tt). At code 4 at ss, -40 C, six gates at the tap's level plus the string's Thevenin resistance there give 44268 ohm, and the output resistance of the whole schematic, from the change of VOUT under 100 nA, is 44178 ohm. The 63 to 0 settling is compared with its hand estimate in the table above, and `tests/test_dac_settle.py` holds that ratio within 1.5 either way at tt.

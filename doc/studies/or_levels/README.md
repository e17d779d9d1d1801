# OR levels and foot of WTA16

WTA16's path from a leaf to the root crosses three OR levels below the root. We compare two forms of that path on the stand-in parasitics of thorn_timer/standin.py (dense junctions, 3 fF per wired net in a cell, met2 routes of the floorplan from `wta_tree.routes(cell, standin.LEAF_PITCH)`).

| form | level 1 | level 2 | level 3 |
|---|---|---|---|
| alternating (as built) | or_node | or_nand on the children's falling x | or_node |
| dynamic | or_node | or_node on the children's y1 | or_node |

In both forms the root is or_root, and valid, addr and win come from the AND-OR gates as generated. The foot is MFOOT of or_node. In the alternating form the head MNH of or_nand is scaled by the same factor, from its drawn 2.5 um against the foot's drawn 1.74 um.

Every run uses the cells of commit aeac2d0, which tree.py writes from git into build/studies/or_levels/cells at its first run, so the figures do not move with the cells that took the study's result. The variants are made in memory from that copy (tree.py). Each leaf is driven through two inverters from an 80 ps edge at 0.5 ns, a late leaf 100 ps after it, and each output carries 10 fF. All times are half-supply crossings in ps after the early source edge. Each ngspice run takes one thread and at most three run at once.

## Scripts

Run from the project's root. Output goes to build/studies/or_levels.

| script | what it runs |
|---|---|
| `.venv/bin/python doc/studies/or_levels/foot_sweep.py` | 2 forms, 7 feet, 2 corners, 4 leaf patterns, 112 transients |
| `.venv/bin/python doc/studies/or_levels/level_skew.py` | one leaf against eight, per level, both forms, foot 1.74 um, 4 transients |
| `.venv/bin/python doc/studies/or_levels/path_search.py --form alternating --foot 1.74` | width search of the leaf-15 path, 76 transients |
| `.venv/bin/python doc/studies/or_levels/path_search.py --form dynamic --foot 1.26` | the same search on the dynamic form, 76 transients |
| `.venv/bin/python doc/studies/or_levels/split.py` | the crossings of the best point of each search |

measure.py holds the measures. `crossing` is the first crossing of a level after a time, linearly interpolated between points at most 5 ps apart. `head_start` is t(y3_1) - t(y3_0) for s4a (leaf 0 early, leaves 8 to 15 late) and t(y3_0) - t(y3_1) for s4b (leaf 15 early, leaves 0 to 7 late). `least` takes the lesser of the two.

## Foot sweep

The OR levels' delay runs from the early hit crossing half supply to the crossing of the root's input y3 on its side. The head start is the least over s4a and s4b. The last column tells whether the root's grant went to the early leaf in both patterns. Made by `foot_sweep.py`, which also writes foot_sweep.csv.

ss_1v0_m40

| form | foot (um) | OR levels, leaf 15 (ps) | OR levels, leaf 0 (ps) | s4a (ps) | s4b (ps) | head start (ps) | root grants the early side |
|---|---|---|---|---|---|---|---|
| alternating | 0.84 | 1974 | 1936 | -100 | -139 | -139 | no |
| alternating | 1.26 | 1547 | 1519 | -105 | -133 | -133 | no |
| alternating | 1.74 | 1321 | 1298 | -109 | -132 | -132 | no |
| alternating | 2.5 | 1145 | 1127 | -113 | -131 | -131 | no |
| alternating | 3.5 | 1032 | 1016 | -116 | -132 | -132 | no |
| alternating | 5 | 947 | 934 | -120 | -133 | -133 | no |
| alternating | 8 | 879 | 867 | -123 | -135 | -135 | no |
| dynamic | 0.84 | 1569 | 1569 | 79 | 79 | 79 | yes |
| dynamic | 1.26 | 1339 | 1339 | 46 | 46 | 46 | yes |
| dynamic | 1.74 | 1227 | 1227 | 30 | 30 | 30 | yes |
| dynamic | 2.5 | 1149 | 1149 | 19 | 19 | 19 | yes |
| dynamic | 3.5 | 1100 | 1100 | 12 | 12 | 12 | yes |
| dynamic | 5 | 1064 | 1064 | 6 | 6 | 6 | no |
| dynamic | 8 | 1036 | 1036 | 1 | 1 | 1 | no |

ff_1v4_m40

| form | foot (um) | OR levels, leaf 15 (ps) | OR levels, leaf 0 (ps) | s4a (ps) | s4b (ps) | head start (ps) | root grants the early side |
|---|---|---|---|---|---|---|---|
| alternating | 0.84 | 412 | 400 | 62 | 50 | 50 | yes |
| alternating | 1.26 | 337 | 328 | 57 | 48 | 48 | yes |
| alternating | 1.74 | 296 | 289 | 54 | 46 | 46 | yes |
| alternating | 2.5 | 264 | 257 | 51 | 45 | 45 | yes |
| alternating | 3.5 | 242 | 237 | 49 | 44 | 44 | yes |
| alternating | 5 | 226 | 222 | 47 | 43 | 43 | yes |
| alternating | 8 | 213 | 209 | 46 | 42 | 42 | yes |
| dynamic | 0.84 | 369 | 369 | 96 | 96 | 96 | yes |
| dynamic | 1.26 | 327 | 327 | 84 | 84 | 84 | yes |
| dynamic | 1.74 | 305 | 305 | 78 | 78 | 78 | yes |
| dynamic | 2.5 | 288 | 288 | 74 | 74 | 74 | yes |
| dynamic | 3.5 | 277 | 277 | 71 | 71 | 71 | yes |
| dynamic | 5 | 269 | 269 | 69 | 69 | 69 | yes |
| dynamic | 8 | 262 | 262 | 67 | 67 | 67 | yes |

The alternating form loses the whole 100 ps at ss_1v0_m40 at every foot. Eight late leaves reach the root 100 to 139 ps ahead of the single early one, and the root grants the late side. The foot and the head barely move this. At ff_1v4_m40 the same form keeps 42 to 50 ps.

The dynamic form keeps 40 ps at ss_1v0_m40 only with a foot of 1.26 um or less. It is faster to the root than the alternating form at feet up to 1.74 um and slower above.

### Where the alternating form loses its head start

Leaf 15 alone against leaves 8 to 15 all at once, no late leaf, foot 1.74 um, ss_1v0_m40. Made by `level_skew.py`.

| form | node | leaf 15 alone (ps) | leaves 8 to 15 (ps) | lead of the eight (ps) |
|---|---|---|---|---|
| alternating | x1_7 | 468 | 447 | 21 |
| alternating | y2_3 | 894 | 766 | 128 |
| alternating | x of N3_1 | 1306 | 1090 | 215 |
| alternating | y3_1 | 1563 | 1331 | 232 |
| dynamic | x of N1_7 | 438 | 421 | 17 |
| dynamic | y1_7 | 635 | 611 | 24 |
| dynamic | x of N2_3 | 833 | 794 | 40 |
| dynamic | y2_3 | 1040 | 993 | 46 |
| dynamic | x of N3_1 | 1247 | 1184 | 63 |
| dynamic | y3_1 | 1469 | 1400 | 69 |

The static NAND at level 2 gives 107 ps of the loss. With one child's x falling, the other x holds its series nMOS on, so y2 waits until the falling x has dropped far enough for the pMOS to win. With both x falling, the nMOS stack lets go early. The steeper y2 edge then gives level 3 another 87 ps. The head limits the pull-up current but not this shift of the switching point, so scaling it with the foot does not help.

## Proposal

We propose the dynamic form with a 1.26 um foot and a head-start floor of 40 ps. On the stand-in this keeps 46 ps at ss_1v0_m40 and 84 ps at ff_1v4_m40. A 0.84 um foot keeps 79 ps for 230 ps more of OR delay. A foot near 1.74 um, as drawn, leaves 30 ps and misses rule 6.

At that foot the OR levels take 1.34 ns of a 1.7 ns latency at ss_1v0_m40, about 79%. That leaves 0.36 ns for the root's latch, filter and grant and the AND-OR gates, which today take about 2.3 ns. No foot in the sweep gives a split that adds up to 1.7 ns while keeping 40 ps. The fastest dynamic foot that keeps the floor still spends 1.34 ns, and the alternating form keeps no head start at any foot.

The 6 ps above the floor at ss_1v0_m40 is thin. It holds on the stand-in without mismatch and before extraction, so it must be measured again on the extracted netlist (rule 6).

The tree took this proposal, with the sizes of the dynamic path search below, at commit e437e49. The head start it keeps there, with and without mismatch, and on the extracted netlist, is in the study "Critical path of the tree" and the note "wta_tree".

## Path sizing at ss_1v0_m40

path_search.py runs leaf 15 alone early at ss_1v0_m40 and measures the last of valid, win15 and addr0 to addr3 after hit15, so the win and address condition is part of the figure. It searches one width factor per group of devices, each device clipped to 0.42 to 8 um, lengths as drawn (lvt pMOS at 0.35 um, nMOS at 0.15 um or longer).

| group | devices |
|---|---|
| or_input | or_node MA, MB |
| foot | or_node MFOOT, or_nand MNH |
| or_inverter | or_node MYP |
| nand_pullup | or_nand MNPA, MNPB |
| nand_pulldown | or_nand MNNA, MNNB |
| latch_input | MLNA, MLNB of or_node, or_nand, or_root |
| latch_series | MLNA2, MLNB2 of the three |
| latch_cross | MLPA2, MLPB2 of the three |
| filter | MFPA, MFPB of the three |
| grant | MGAN, MGBN of the three |
| oai22_pullup | oai22 MPA1, MPA2, MPB1, MPB2 |
| inv_pulldown | inv MN |
| nand2_pullup | nand2 MPA, MPB |
| nor_pullup | nor2 MPA, MPB, nor3 MPA, MPB, MPC |

The search is a coordinate descent with no random step. The first pass tries each group at 0.5 and 2 times its current factor, the second at 0.7 and 1.4 times, taking a step only if it gains more than 3 ps. Groups on the OR levels (or_input, foot, or_inverter, the two nand groups, latch_input) are judged with s4a and s4b run beside the path. A point that keeps 40 ps is ranked by delay, one that does not by its head start, so the search first climbs to the floor. The other groups are judged by the path alone, and the final point is run with s4a and s4b again. The search stops at 80 transients. Every point is a row of build/studies/or_levels/path_search_FORM.csv. Its run column counts the transients spent when the batch that holds the point finished.

### Alternating form, foot 1.74 um

`path_search.py --form alternating --foot 1.74`, 76 transients.

The start point takes 3789 ps to its last output with a head start of -132 ps. The search spent its OR steps on the head start, and the best point reached +9 ps, still under the floor, at 3894 ps. The fastest point it ran took 3720 ps with 0 ps of head start.

Best sizes, as factors on the drawn widths.

| group | factor | widths (um) |
|---|---|---|
| or_input | 2.000 | or_node.MA 5.64, or_node.MB 5.64 |
| foot | 0.500 | or_node.MFOOT 0.87, or_nand.MNH 1.25 |
| or_inverter | 0.500 | or_node.MYP 1.58 |
| nand_pullup | 2.000 | or_nand.MNPA 5.00, or_nand.MNPB 5.00 |
| nand_pulldown | 0.500 | or_nand.MNNA 0.42, or_nand.MNNB 0.42 |
| latch_input | 0.350 | or_node.MLNA 0.83, or_node.MLNB 0.83, or_nand.MLNA 0.83, or_nand.MLNB 0.83, or_root.MLNA 0.83, or_root.MLNB 0.83 |
| latch_series | 2.800 | or_node.MLNA2 1.18, or_node.MLNB2 1.18, or_nand.MLNA2 1.18, or_nand.MLNB2 1.18, or_root.MLNA2 1.18, or_root.MLNB2 1.18 |
| latch_cross | 2.800 | or_node.MLPA2 3.92, or_node.MLPB2 3.92, or_nand.MLPA2 3.92, or_nand.MLPB2 3.92, or_root.MLPA2 3.92, or_root.MLPB2 3.92 |
| filter | 2.800 | or_node.MFPA 2.94, or_node.MFPB 2.94, or_nand.MFPA 2.94, or_nand.MFPB 2.94, or_root.MFPA 2.94, or_root.MFPB 2.94 |
| grant | 2.000 | or_node.MGAN 4.00, or_node.MGBN 4.00, or_nand.MGAN 4.00, or_nand.MGBN 4.00, or_root.MGAN 4.00, or_root.MGBN 4.00 |
| oai22_pullup | 1.400 | oai22.MPA1 2.80, oai22.MPA2 2.80, oai22.MPB1 2.80, oai22.MPB2 2.80 |
| inv_pulldown | 1.400 | inv.MN 1.76 |
| nand2_pullup | 1.000 | nand2.MPA 1.26, nand2.MPB 1.26 |
| nor_pullup | 1.400 | nor2.MPA 1.76, nor2.MPB 1.76, nor3.MPA 2.35, nor3.MPB 2.35, nor3.MPC 2.35 |

Critical chain into valid of the best point, from the search's own print.

| node | crossing (ps) | stage (ps) |
|---|---|---|
| hit15 | 258 |  |
| xtree.x1_7 | 552 | 293 |
| xtree.y2_3 | 1162 | 611 |
| xtree.xn3_1.o2 | 2265 | 1102 |
| xtree.xn3_1.g2 | 2750 | 486 |
| xtree.gbn3_1 | 3006 | 255 |
| xtree.v3_1 | 3272 | 266 |
| xtree.nv3_1 | 3525 | 253 |
| valid | 4000 | 475 |

Crossings of the best point along the path from hit15 to valid, by `split.py alternating`.

| node | crossing (ps) | after hit15 (ps) |
|---|---|---|
| hit15 | 258 | 0 |
| y1_7 | 911 | 652 |
| y2_3 | 1162 | 904 |
| y3_1 | 2172 | 1914 |
| xn4_0.o2 | 2775 | 2517 |
| xn4_0.g2 | 3210 | 2951 |
| gbn4_0 | 3490 | 3232 |
| xn3_1.o2 | 2265 | 2006 |
| xn3_1.g2 | 2750 | 2492 |
| gbn3_1 | 3006 | 2747 |
| v3_1 | 3272 | 3013 |
| nv3_1 | 3525 | 3267 |
| valid | 4000 | 3741 |
| win15 | 4153 | 3894 |
| addr0 | 3989 | 3730 |
| addr1 | 3989 | 3730 |
| addr2 | 4095 | 3836 |
| addr3 | 4115 | 3856 |

The alternating form's best point misses both the 40 ps floor and the 1.7 ns latency, and its win15 and addr2 and addr3 come after valid.

### Dynamic form, foot 1.26 um

`path_search.py --form dynamic --foot 1.26`, 76 transients. or_nand is not instantiated in this form, so its MNH width in the foot row has no effect.

The start point takes 3804 ps to its last output with 46 ps of head start. The best point takes 2560 ps to its last output (addr3) and 2504 ps to valid, and keeps 46 ps. The search ran out of transients in its second pass before it reached the OR groups again.

Best sizes, as factors on the drawn widths.

| group | factor | widths (um) |
|---|---|---|
| or_input | 1.000 | or_node.MA 2.82, or_node.MB 2.82 |
| foot | 0.724 | or_node.MFOOT 1.26, or_nand.MNH 1.81 |
| or_inverter | 2.000 | or_node.MYP 6.34 |
| latch_input | 1.000 | or_node.MLNA 2.37, or_node.MLNB 2.37, or_nand.MLNA 2.37, or_nand.MLNB 2.37, or_root.MLNA 2.37, or_root.MLNB 2.37 |
| latch_series | 2.800 | or_node.MLNA2 1.18, or_node.MLNB2 1.18, or_nand.MLNA2 1.18, or_nand.MLNB2 1.18, or_root.MLNA2 1.18, or_root.MLNB2 1.18 |
| latch_cross | 2.800 | or_node.MLPA2 3.92, or_node.MLPB2 3.92, or_nand.MLPA2 3.92, or_nand.MLPB2 3.92, or_root.MLPA2 3.92, or_root.MLPB2 3.92 |
| filter | 2.800 | or_node.MFPA 2.94, or_node.MFPB 2.94, or_nand.MFPA 2.94, or_nand.MFPB 2.94, or_root.MFPA 2.94, or_root.MFPB 2.94 |
| grant | 1.400 | or_node.MGAN 2.80, or_node.MGBN 2.80, or_nand.MGAN 2.80, or_nand.MGBN 2.80, or_root.MGAN 2.80, or_root.MGBN 2.80 |
| oai22_pullup | 2.800 | oai22.MPA1 5.60, oai22.MPA2 5.60, oai22.MPB1 5.60, oai22.MPB2 5.60 |
| inv_pulldown | 1.400 | inv.MN 1.76 |
| nand2_pullup | 1.400 | nand2.MPA 1.76, nand2.MPB 1.76 |
| nor_pullup | 2.800 | nor2.MPA 3.53, nor2.MPB 3.53, nor3.MPA 4.70, nor3.MPB 4.70, nor3.MPC 4.70 |

Critical chain into valid of the best point, from the search's own print.

| node | crossing (ps) | stage (ps) |
|---|---|---|
| hit15 | 243 |  |
| xtree.n1_7_x | 475 | 232 |
| xtree.y1_7 | 654 | 179 |
| xtree.xn2_3.o2 | 913 | 260 |
| xtree.xn2_3.g2 | 1260 | 346 |
| xtree.gbn2_3 | 1512 | 252 |
| xtree.v2_3 | 1737 | 225 |
| xtree.nv2_3 | 1931 | 194 |
| xtree.v3_1 | 2177 | 247 |
| xtree.nv3_1 | 2385 | 207 |
| valid | 2747 | 362 |

Crossings of the best point along the path from hit15 to valid, by `split.py dynamic`.

| node | crossing (ps) | after hit15 (ps) |
|---|---|---|
| hit15 | 243 | 0 |
| y1_7 | 654 | 411 |
| y2_3 | 1022 | 779 |
| y3_1 | 1402 | 1159 |
| xn4_0.o2 | 1666 | 1424 |
| xn4_0.g2 | 2006 | 1764 |
| gbn4_0 | 2353 | 2111 |
| xn3_1.o2 | 1285 | 1042 |
| xn3_1.g2 | 1631 | 1389 |
| gbn3_1 | 1928 | 1685 |
| v3_1 | 2177 | 1935 |
| nv3_1 | 2385 | 2142 |
| valid | 2747 | 2504 |
| win15 | 2794 | 2551 |
| addr0 | 2731 | 2488 |
| addr1 | 2742 | 2499 |
| addr2 | 2758 | 2515 |
| addr3 | 2803 | 2560 |

The dynamic form's best point misses 1.7 ns by 0.8 ns. Its OR levels reach y3_1 in 1.16 ns, and the critical chain into valid no longer runs through the root. It runs from level 2's latch through the AND-OR gates v2_3, nv2_3, v3_1 and nv3_1, where each oai22 and inverter takes 190 to 250 ps and valid's own oai22 362 ps. addr3 and win15 still come 56 and 47 ps after valid. Widths alone do not reach 1.7 ns on this path. The AND-OR chain needs fewer stages, or the valid and address logic needs another structure.

## What was not run

Only ss_1v0_m40 and ff_1v4_m40 were run, without mismatch, on the stand-in netlist and not on an extraction. The head start was measured only with s4a and s4b. The path search did not run at ff_1v4_m40, so its sizes have not been checked for the head start there. It sized groups of devices with one factor each, not single devices, and it did not change lengths or the cells that keep the tie break, the precharge, the keeper or the grants' pull-ups.

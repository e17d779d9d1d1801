# Critical path of the tree

The plan's rule 3 asks that a leaf reach valid within 1.7 ns at ss, -40 C, 1.0 V on a netlist that carries the parasitics of the drawing to come, before the tree is drawn again. We ran the path on the stand-in schematic that `make views` writes into build/standin/wta_tree.spice (thorn_timer/standin.py): every drain and source has the junction of the dense style, every wired net of a cell carries 3 fF, and every net between the cells carries the met2 route of the floorplan of rule 8, with the 300 um comparator row giving a leaf pitch of 18.75 um.

The tree as built at commit e437e49 misses the 1.7 ns by 0.8 ns. It also misses the locked latency row of 2 ns there.

## Split at ss_1v0_m40

One leaf rises alone through the bench's hit driver, and each output carries 10 fF. Times are half-supply crossings after the 80 ps source edge (`.venv/bin/python split.py ss_1v0_m40`, run in this folder at commit e437e49).

| stage | leaf 15 (ps) | leaf 0 (ps) |
| --- | --- | --- |
| hit | 243 | 243 |
| level 1 OR, y rises | 411 | 411 |
| level 2 OR, y rises | 364 | 364 |
| level 3 OR, y rises | 377 | 377 |
| root latch node falls | 262 | 278 |
| root filter rises | 342 | 356 |
| root grant falls | 347 | 340 |
| valid rises | 397 | 329 |
| hit to valid | 2500 | 2456 |

The three OR levels take 1.15 ns, the root's latch and two-stage grant path 0.95 ns, and the oai22 that gives valid 0.33 ns to 0.40 ns. For leaf 15 valid waits on nv3_1, the inverted v of the right half, which comes 40 ps after the root's grant. The AND-OR chain below the root runs about 420 ps to 460 ps behind each level's grant. win15 comes 44 ps after valid and addr3 55 ps after it, so at this corner valid rises before win and addr hold the decision.

At the other corners of the same run the path takes 1192 ps at tt and 674 ps at ff_1v4_m40 (leaf 15).

## Head start at the root

One early leaf against the other half 100 ps later (s4a and s4b) leaves 47 ps at the root's inputs at ss_1v0_m40, 74 ps at tt and 86 ps at ff_1v4_m40 (the same runs of split.py). The floor is 40 ps.

## What was tried

Every figure below is the hit of leaf 15 to valid at ss_1v0_m40 on the stand-in schematic.

| attempt | hit to valid | head start | source |
| --- | --- | --- | --- |
| alternating levels (static NAND at level 2), first sizes, commit aeac2d0 | 3650 ps | -130 ps | split.py on the cells of aeac2d0 |
| the same with the latch study's NAND mutex sizes in every node | 3047 ps | not run | split.py on a working copy, not kept as a commit |
| alternating levels, path search | 3720 ps at 0 ps, 3894 ps at +9 ps | as given | the OR levels study, path_search.py |
| dynamic levels, 1.26 um foot, path search | 2500 ps | 47 ps | the OR levels study, path_search.py, taken by commit e437e49 |
| valid and addr built from win by nor4 and nand4 gates, unsized | 3922 ps | not run | split.py on a working copy, not kept as a commit |

The alternating form loses its head start at its static NAND, which switches late with one child and early with both (the study "OR levels and foot"). The gates after the root's grant cost more than they save while they are unsized, and the last row was not carried further.

Even with no delay after the root's grant, the OR levels and the root's latch and grant path take 2.1 ns at ss_1v0_m40. The OR levels cannot be made much faster without giving up the head start: the foot sweep of the OR levels study keeps 40 ps only at a foot of 1.26 um or less. The latch study puts a latch and a two-stage grant path into 35 fF at 771 ps to 972 ps at a 100 ps lead. Within rules 3 to 6 as written, we found no split that adds up to 1.7 ns.

## Monte Carlo

The tree bench ran with its arrivals held 6 ns on the stand-in schematic at ss_1v0_m40, without mismatch and in 20 fixed-seed samples:

```
.venv/bin/python doc/studies/critical_path/long_bench.py
signoff sim doc/studies/critical_path/standin.toml tree --corner ss_1v0_m40 --schematic --samples 20 -j 3 --out build/studies/critical_path/mc
.venv/bin/python doc/studies/critical_path/mc_table.py
```

standin.toml points signoff at build/standin and at the long bench that long_bench.py writes into build/studies/critical_path. mc_table.py reads each sample's log.

Without mismatch the bench gives a latency of 2.606 ns over its fourteen patterns and a head start of 52.8 ps. The single-leaf path of split.py gives 2.500 ns and 47 ps, with a 2 ps step against the bench's 50 ps.

| sample | latency (ns) | head start (ps) | sample | latency (ns) | head start (ps) |
| --- | --- | --- | --- | --- | --- |
| 1 | 2.909 | 29.4 | 11 | wrong winner | 0.5 |
| 2 | 2.634 | 49.2 | 12 | 3.413 | 13.4 |
| 3 | 3.170 | 20.7 | 13 | 2.703 | 33.8 |
| 4 | wrong winner | 38.7 | 14 | 2.627 | 42.9 |
| 5 | 2.607 | 53.1 | 15 | 2.592 | 58.4 |
| 6 | 2.781 | 20.5 | 16 | 2.622 | 58.7 |
| 7 | 2.599 | 43.5 | 17 | 2.764 | 33.6 |
| 8 | 2.844 | 22.1 | 18 | 3.202 | 6.3 |
| 9 | 2.606 | 59.2 | 19 | 2.708 | 29.5 |
| 10 | 2.739 | 11.4 | 20 | 2.711 | 25.6 |

In samples 4 and 11 a pattern at 100 ps ended with a wrong winner, and the bench gives such a run its whole 6 ns. The worst sample that chose right took 3.413 ns (sample 12). The head start at the root falls below 40 ps in 12 of the 20 samples, down to 0.5 ps. Mismatch therefore costs more than the nominal margin of the floor, and no arrival difference up to 200 ps passed every pattern within 2 ns in any sample.

## Running

`.venv/bin/python split.py CORNER` in this folder runs the two single-leaf paths and the two head-start patterns at a corner, two ngspice runs at once, and writes its runs under build/studies/critical_path. It needs `make views` first.

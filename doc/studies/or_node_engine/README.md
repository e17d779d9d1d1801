# or_node sized by the engine

This study is of the engine before it sized on drawn parasitics: it sized the NAND-mutex or_node alone, on its schematic with drawn junctions and no wiring, against a tree path made of three a-to-y delays and one grant. The engine now sizes the OR levels of the tree on each round's drawing and extraction (the study "The tree sized on drawn parasitics"). Its decks and its sizes here are no longer those of the repository.

We sized or_node twice with the sizing engine from the same first sizing (the hand sizes, with the foot from the foot equation). One run scored the whole grid of 45 corners, the other the typical corner alone (tt, 1.2 V, 27 C). Both runs simulate the cell with the diffusion that the layout draws and load each y with the input of a parent node. The engine and its figures are described in the note "Sizing engine".

| run | command, from the repository root | report |
| --- | --- | --- |
| worst corner | `.venv/bin/python -m thorn_timer size or_node --workers 6 --report doc/studies/or_node_engine/worst_corner.md`, at commit fc3bea8 | worst_corner.md |
| typical only | `.venv/bin/python -m thorn_timer size or_node --corners tt --workers 2 --no-write --report typical_only.md`, at commit 05a23c8 | typical_only.md |

Both reports were written by the command itself and hold every corner of the grid. The worst-corner run also wrote its sizes into thorn_timer/cells/or_node.toml, which is the cell that `make` now builds.

## Sizes

| device | first sizing | worst corner | typical only |
| --- | --- | --- | --- |
| MA, MB (W) | 2.0 | 2.82 | 1.57 |
| MFOOT (W) | 0.65 | 1.74 | 0.58 |
| MYP (W) | 2.0 | 3.17 | 1.73 |
| MLPA2, MLPB2 (W) | 1.5 | 1.4 | 1.59 |
| MLNA2, MLNB2 (L) | 0.35 | 0.27 | 0.15 |
| MLNA, MLNB (W) | 0.84 | 2.37 | 3.0 |
| MFPA, MFPB (W) | 0.84 | 1.05 | 0.42 |
| MGA1N, MGB1N (W) | 0.84 | 1.39 | 1.06 |
| MGA2P, MGB2P (W) | 1.5 | 3.35 | 1.82 |
| MKEEP (L) | 1.0 | 1.19 | 1.01 |

Sizes are in um. Every other device keeps its hand size.

## Figures at ss, -40 C, 1.0 V and at tt

| figure | limit | worst corner, ss -40 C 1.0 V | typical only, ss -40 C 1.0 V | worst corner, tt | typical only, tt |
| --- | --- | --- | --- | --- | --- |
| latch tau | lowest | 2.127 ns | 4.587 ns | 0.110 ns | 0.084 ns |
| a to y | | 256.4 ps | 466.4 ps | 129.9 ps | 207.2 ps |
| foot skew | -10 ps to 10 ps | -8.1 ps | +3.2 ps | -3.8 ps | +1.0 ps |
| a to ga | | 945.1 ps | 1086.3 ps | 448.8 ps | 448.3 ps |
| tree path | 1.7 ns | 1.714 ns | 2.486 ns | 0.838 ns | 1.070 ns |
| x held over 300 ns | above 0.9 vdd | 1.0000 vdd | 1.0000 vdd | 1.0000 vdd | 1.0000 vdd |
| x in the keeper fight | below 0.1 vdd | 0.0025 vdd | 0.0094 vdd | 0.0062 vdd | 0.0206 vdd |

The typical-only sizing fails at ss, -40 C, 1.0 V. Its tau is 4.59 ns, 2.2 times that of the worst-corner sizing, and its tree path is 2.49 ns against the 1.7 ns budget. At tt it is the better cell, with a tau of 84 ps. It took the shortest latch nfet (L = 0.15 um), which is the fastest at tt. At ss and -40 C the reverse short-channel effect of the lvt nfet raises the threshold of a 0.15 um device by about 70 mV over a 0.35 um one (the or_node sizing note, section "Devices"), and the latch sits below threshold there, so the current of its pair falls several times. It also kept narrow input, foot and y-driver devices, which are fast enough at 1.2 V and too slow at 1.0 V and -40 C.

## Worst corners of the sized cell

Over the 45 corners, from worst_corner.md:

| figure | worst value | corner | limit | margin |
| --- | --- | --- | --- | --- |
| latch tau | 2.127 ns | ss_1v0_m40 | lowest | |
| foot skew | -9.94 ps | ss_1v0_125 | -10 ps to 10 ps | 0.06 ps |
| tree path | 1.714 ns | ss_1v0_m40 | 1.7 ns | missed by 14 ps |
| x held over 300 ns | 0.9993 vdd | ff_1v0_125 | above 0.9 vdd | 0.099 vdd |
| x in the keeper fight | 0.0176 vdd | fs_1v0_125 | below 0.1 vdd | 0.082 vdd |

The tree path misses its budget by 14 ps, 0.8%, at ss, -40 C, 1.0 V. The first sizing missed it by 654 ps (2.354 ns), mostly because every node carries the diffusion that the layout draws (0.87 um beyond the gate of a 0.15 um device), which the hand sizing did not count. The engine bought the path back with wider input, foot, driver and grant devices, and paid with the latch: tau went from 1.688 ns at the first sizing to 2.127 ns. The run stopped after its fifth round, which lowered the merit by less than 1%, so COBYLA had settled from two fresh starts at the same point. The skew sits at its limit because a wider foot speeds up y and costs skew.

The engine therefore traded latch speed for propagation, because the merit weighs a missed path far above tau. On the schematic of wta_tree, with no wiring, a pair meeting at level 1 takes 1.91 ns from first arrival to valid at 50 ps apart and 1.89 ns at 20 ps at ss, -40 C, 1.0 V, and regeneration adds time only below about 10 ps (`.venv/bin/python doc/studies/wta_tree/decision.py`, the study "wta_tree bench", section "Decision time"). Whether the trade suits the specification's 100 ps resolution is not shown. The tree bench, which also judges win0 to win15, gives 10000 ps at both ss corners on the schematic (`signoff sim signoff/wta16.toml tree --schematic` at commit 164f98c), and the extracted tree gives 10000 ps at six of the seven corners (`signoff run signoff/wta16.toml` at the same commit).

## A tighter path budget

The tree bench found 0.27 ns from the root's grant to valid and up to 0.08 ns more when a second input arrives 100 ps after the first, so we tried a path budget of 1.55 ns in place of 1.7 ns. With PATH_BUDGET_NS set to 1.55 in thorn_timer/engine/or_node.py (not committed), `.venv/bin/python -m thorn_timer size or_node --workers 5 --no-write` ran 104 evaluations (360 ngspice runs) in 12.5 minutes and stopped after its third round. It reached a tree path of 1.696 ns at ss, -40 C, 1.0 V, 18 ps below the cell as sized, and raised tau there from 2.127 ns to 2.346 ns. The budget of 1.55 ns is out of reach for this topology and these variables, so the sizes above were kept.

## Checks of the sized cell

- The behaviour tests of or_node at tt and at ss, -40 C, 1.0 V (tests/test_or_node.py) are part of `make check`. At commit 164f98c, `signoff run signoff/wta16.toml -j 4` passes the sized cell's drc, lvs (31 devices, 10 ports), pex (79.57 fF of wiring) and lef. The cell is 43.8 um by 11.69 um, 512.02 um2.
- The behaviour bench at the 14 supply and temperature crossings, `python3 doc/studies/or_node_sizing/crossings.py` (the .venv interpreter, after `make`), on the schematic without diffusion. Every case passes at every crossing, with a foot skew of -1.2 ps to +2.6 ps and a strobe droop of 59 mV to 162 mV on a node decided for b. Nothing is listed under thorn:crossings for or_node.
- The diffusion in the engine's netlist against signoff's extraction of the layout (build/signoff/wta16/netlists/or_node.spice after `signoff run signoff/wta16.toml`). For MLNA and MLNB (W = 2.37 um, L = 0.15 um) the extraction gives ad = 2.0619 um2 and pd = 6.48 um, the engine 2.37 x 0.87 = 2.0619 um2 and 2 x (2.37 + 0.87) = 6.48 um. For MLNA2 (L = 0.27 um) both give 0.3402 um2 and for MTS (L = 1 um) both 0.1869 um2. This was compared once by reading the two netlists and is not a test.

## Run time

The worst-corner sizing took 33.2 minutes with 2 workers under `taskset -c 0,1` (`.venv/bin/python -m thorn_timer size or_node --workers 2 --no-write`), and 20.0 minutes with 6 workers on 6 cores. Both gave the same sizes and the same figures at every corner. Each spent 162 evaluations in 558 ngspice runs: 6 whole-grid evaluations of 15 runs each, and 156 evaluations of the active corners (ss_1v0_m40, ff_1v0_125, fs_1v0_125 and ss_1v0_125) in five rounds. The typical-only sizing took 8.9 minutes with 2 workers (76 runs).

## Open items

- The tree path is 14 ps over its 1.7 ns budget at ss, -40 C, 1.0 V. In wta_tree on the schematic, before any wiring, the latency row holds there with 13 ps to spare, and the resolution row fails because win0 to win15 come after the 2 ns window (the wta_tree note, section "Figures").
- The tau of 2.13 ns at ss, -40 C, 1.0 V is 35 times the plan's 60 ps aim. The latch is below threshold there at any size.
- A layout with shared diffusion would give the same sizes more speed. The engine reads the diffusion from the layout's rules, so a denser layout changes the figures above and calls for a new sizing run.
- The figures are for the schematic with drawn diffusion, with no wiring. On the extracted wta_tree the tree bench misses the latency at five corners and the resolution at six (the wta_tree note, section "Figures").

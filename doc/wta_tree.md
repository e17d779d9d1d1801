# wta_tree

wta_tree is the OR-tree of the tile. Fifteen or_node instances sit in four levels (8, 4, 2, 1), and node j of level 1 takes leaf 2j as a and leaf 2j+1 as b. Node j of a higher level takes the y outputs of nodes 2j and 2j+1 of the level below. The root's y drives nothing and is left open in the description. Beside the tree, static CMOS gates from the project's lvt devices form the winner vector, the address and valid.

The cell is described in thorn_timer/cells/wta_tree.toml, which `python -m thorn_timer.wta_tree` writes from thorn_timer/wta_tree.py. A description may now instantiate other cells (`[[instance]]` with a cell name and a table of port nets). The generator writes the schematic of such a cell with the subcircuits of every cell it uses ahead of its own. The placement of each instance is written into the description too, and the block generator (Blocks of cell instances) draws and routes it.

## Ports

| port | direction | description |
| --- | --- | --- |
| hit0 to hit15 | input | leaf inputs, rising at the crossing of their comparators |
| preb | input | precharge of every OR node, active low |
| eval | input | foot enable of every OR node |
| strobe | input | tie-break pull toward input a, gated in each node by its own y |
| win0 to win15 | output | one-hot winner |
| addr0 to addr3 | output | winner index, addr3 is the MSB |
| valid | output | high once win and addr hold the decision |
| vdd, vss | supply | |

## Logic

win(i) is the AND of the grants toward leaf i at the four levels. It is built as a NOR of two NANDs, one of the level 1 and 2 grants of the leaf and one of the level 3 and root grants of its quarter, which four leaves share.

valid and addr are the OR of win and its binary encoding. They are not built from win, because an OR of 16 outputs after the AND of four grants would put four gates behind the root's grant, which comes last. Instead each node keeps two kinds of partial result for its subtree:

- v(node) = ga·v(left) + gb·v(right), with v = ga + gb at level 1. It is high once some leaf below the node holds every grant up to the node.
- a_k(node) = ga·a_k(left) + gb·a_k(right) for bit k below the node's level, and a_k = gb·v(right) for the bit that the node itself decides.

At the root these are valid and addr0 to addr3. As logic functions they equal the OR and the encoding of win, and tests/test_wta_tree.py checks every one-hot input at tt on the schematic. Each AND-OR is an aoi22 and an inverter with the late grant on the transistor next to the output, so the root's grant passes two gates on its way to valid and to each address bit. Every signal of the logic only rises within a search, so valid rises once and win, addr and valid never glitch.

| cell | function | nMOS W/L (um) | pMOS W/L (um) | used for |
| --- | --- | --- | --- | --- |
| aoi22 | not (a1 a2 + b1 b2) | 1.68 / 0.15 | 0.42 / 0.35 | v and a_k |
| nand2_fast | not (a b) | 1.68 / 0.15 | 0.42 / 0.35 | the bit that a node decides |
| inv | not a | 0.42 / 0.15 | 5.04 / 0.35 | after each of the above |
| nand2 | not (a b) | 0.84 / 0.15 | 0.42 / 0.35 | win, leaf and quarter products |
| nor2 | not (a + b) | 0.42 / 0.15 | 1.26 / 0.35 | v at level 1, win |

The gates are skewed for the edge that a search makes. The aoi22 and nand2_fast outputs fall through wide nMOS stacks and their inverters rise through a wide pMOS, while the pMOS of the aoi22 and the nMOS of the inverter stay at the least width, which keeps the load on the grants low. The reset edges are slow in return: at ss, -40 C, 1.0 V valid falls 6 ns after the precharge starts, which the 100 ns auto-zero phase of the tile covers many times over. That figure comes from one run of the tree with leaf 0 held for 2.6 ns and then precharged, which is not kept as a script.

The sizes were chosen with one early leaf at ss, -40 C, 1.0 V, leaf 0 to valid with 10 fF on each output (`.venv/bin/python doc/studies/wta_tree/gate_sizes.py 6`, which writes the stage delays into gate_sizes.md):

| aoi22 nMOS | inv pMOS | leaf 0 to valid (ps) |
| --- | --- | --- |
| 0.84 | 1.68 | 1990 |
| 0.84 | 3.36 | 1992 |
| 1.26 | 3.36 | 1909 |
| 1.26 | 2.52 | 1916 |
| 1.68 | 5.04 | 1888 |
| 2.52 | 5.04 | 1884 |

Of the 1888 ps, 823 ps are the three OR levels below the root, 791 ps the root's grant and 273 ps the aoi22 and the inverter. A first version used the 0.84 um nand2 for the address bit that each node decides, and addr3 then came up to 120 ps after valid in the tree bench at ss, -40 C, 1.0 V. nand2_fast brought it within 10 ps of valid there. A wider nand2 everywhere added 24 ps to leaf 0 to valid in a run of the same circuit, through the load of the win gates on the root's grants. Neither of these two runs is kept as a script.

## Tree bench

benches/tree.sp is written by `python3 benches/tree.py`. It simulates one wta_tree, with each hit driven from an ideal source through two lvt inverters (pMOS 1.68/0.35, nMOS 0.84/0.15) so that every tree input sees the edge of a driven gate. Each output carries 10 fF. The bench runs one transient for each arrival pattern, each from the operating point in precharge, and routes the early and the late source to the pattern's leaves with `alter` between runs.

| pattern | early leaf | later leaves |
| --- | --- | --- |
| l0_1, l1_0 | 0, 1 | 1, 0 |
| l15_14, l14_15 | 15, 14 | 14, 15 |
| l7_8, l8_7 | 7, 8 | 8, 7 |
| l0_8, l8_0 | 0, 8 | 8, 0 |
| s2a, s2b | 0, 3 | 2 and 3, 0 and 1 |
| s3a, s3b | 0, 7 | 4 to 7, 0 to 3 |
| s4a, s4b | 0, 15 | 8 to 15, 0 to 7 |

A pattern passes when valid, the early leaf's win and every address bit that must be high are above half of vdd 2 ns after the early hit crosses half of vdd, and no other win and no address bit that must stay low ever rises in the run. A second winner therefore fails a pattern even where its address bits are a subset of the right ones, as in l8_0, l15_14 and s3b. A pattern whose early hit never rises fails too, and its window then starts at the ideal edge. The bench prints:

- tree.latency_ns, the worst time over the patterns from the early hit to valid and the last address bit, with the second arrival 100 ps later. A pattern with a wrong address bit, a second winner or no early hit is given the whole 2.6 ns run.
- tree.resolution_ps, the least arrival difference at which every pattern passes. The run at 100 ps is the first step of a bisection of four more steps, below 100 ps when it passed, or between 100 ps and 200 ps once 200 ps has passed. The figure is the least difference that passed, so it is at most 6.25 ps above the true least. When 200 ps fails too the bench prints 10000.

The time step is 50 ps. At ss, -40 C, 1.0 V the bench as it stood before it judged win0 to win15, with its step changed to 20 ps, gave the same resolution (81.25 ps) and latencies 5 ps to 10 ps shorter for every pattern (1.982 ns against 1.987 ns worst), so the 50 ps step errs on the slow side. That run is not kept as a script.

While signoff judged the schematic, `taskset -c 0,1 bash .ci/run` on a clean clone of commit 136a64f spent 9.2 core-minutes of tree bench on the seven corners (52 s to 107 s a corner), 27.4 on the 20 samples at tt and about 14.8 on the two faults, against about 10 core-minutes that the plan allowed for the corners and samples together. On the extracted netlist valid never rises at most corners, so each bisection step stops at its first pattern, and `signoff run signoff/wta16.toml -j 4` at commit 164f98c took 258 s for the spec check and 144 s for the faults check.

An earlier form ran all patterns in one transient, one after another with a precharge between them. The reset of the tree needs 6 ns at ss, -40 C, 1.0 V, and that form took about twice as long. A form with fourteen trees side by side spent 115 s of each run building the circuit, and 5 GB of memory. Neither earlier form is kept in the repository.

The judging lines of the bench are tested on ideal waveforms in tests/test_tree_bench.py: valid at 1.99 ns and 2.01 ns, a late and a wrong address bit, valid that never rises, an early hit that never rises, a missing and a second winner, and the worst of two patterns in both orders. The resolution figure is tested on the whole bench with an ideal tree in place of wta_tree, which decides only once the arrival difference passes a set threshold. A threshold of 97 ps prints 100 ps, one of 103 ps prints 106.25 ps, and one of 250 ps prints 10000.

## Layout

The two halves of the tree sit in mirrored columns (aligned right and left) on either side of a middle column, seven rows high. In each half a node's row is its place in the in-order sequence of its subtree, so every level-1 node lies one row from its level-2 node, every level-2 node two rows from its level-3 node, and the two level-3 nodes meet the root in the middle row. Each or_node has its AND-OR gates and, at level 1, the winner gates of its two leaves beside it in its row, with the or_node innermost. The root is shifted so that its a and b pins lie halfway between the two halves, and its gates and the four n34 gates fill the rows above and below it.

The leaves of the upper four rows and their winners come out on the top edge with valid and addr, and the others on the bottom edge with preb, eval, strobe and the supplies.

| figure | value |
| --- | --- |
| outline | 281.6 um by 93.63 um |
| area (wta_tree.area_um2) | 26366 um2 |
| leaf-to-root wire, longest | 123.0 um (N1_4 to the root) |
| leaf-to-root wire, shortest | 108.7 um (N1_3 to the root) |
| wiring capacitance (wta_tree.wiring_fF) | 3085 fF, inside the cells and between them |

The wire lengths add the branches and trunk of y1, y2 and y3 between the pins of each path, as `python -m thorn_timer.wta_tree` prints them. The outline, area and wiring capacitance are from `signoff run signoff/wta16.toml`. tests/test_blocks.py checks the longest path against a hand calculation: its 123 um of met3 and met4 give 9.9 fF from the per-length capacitance of the kit's technology LEF, and Magic finds 10.9 fF on the same wires drawn alone.

The netlist for the rows is extracted with wiring capacitance only (parasitics = "c"). `signoff sim signoff/wta16.toml tree --corner tt --samples 0 -j 1` at commit 164f98c took 24.8 minutes of one core with resistance and 33 s with capacitance only, and both gave 2.413 ns and 10000 ps within 2 ps (valid never rose there, so the bisection stopped at its first pattern). At that cost the 20-sample Monte Carlo row alone would take more than the CI budget.

## Figures

The rows are judged on the netlist that signoff extracts from the layout. The table gives `signoff run signoff/wta16.toml -j 4` at commit 164f98c on the extracted netlist, and `signoff sim signoff/wta16.toml tree --schematic -j 3` at the same commit on the schematic, with no wiring and no diffusion.

| corner | latency, extracted | resolution, extracted | latency, schematic | resolution, schematic |
| --- | --- | --- | --- | --- |
| tt | 2.412 ns | 10000 ps | 0.967 ns | 18.75 ps |
| ss_1v0_m40 | 2.294 ns | 10000 ps | 1.987 ns | 10000 ps |
| ss_1v0_125 | 2.317 ns | 10000 ps | 1.970 ns | 10000 ps |
| ff_1v4_m40 | 1.365 ns | 62.5 ps | 0.545 ns | 18.75 ps |
| ff_1v4_125 | 1.788 ns | 10000 ps | 0.684 ns | 18.75 ps |
| sf_1v0_m40 | 2.297 ns | 10000 ps | 1.632 ns | 10000 ps |
| fs_1v0_m40 | 2.361 ns | 10000 ps | 1.783 ns | 137.5 ps |

The 20 Monte Carlo samples at tt gave 10000 ps each on the extracted netlist and 25 ps to 37.5 ps on the schematic. A latency above 2.29 ns is the length of the run less the first arrival, given when valid never rose, and 10000 ps means that no arrival difference up to 200 ps passed. On the extracted netlist only ff_1v4_m40 meets both rows. On the schematic the latency row holds at every corner, with 13 ps to spare at ss, -40 C, 1.0 V, and the resolution fails at both ss corners, sf and fs, where win0 to win15 come after the 2 ns window (section "Winner outputs").

Before the bench judged win0 to win15, signoff's ROW/schematic items in `taskset -c 0,1 bash .ci/run` at commit d93afdf gave the same latencies and 81.25 ps at both ss corners, 37.5 ps at sf and 50 ps at fs, and `taskset -c 0,1 bash .ci/run` on a clean clone of commit 96d09b7 gave 56.25 ps at ff_1v4_m40 and 81.25 ps at ff_1v4_125 on the extracted netlist. The slowest pattern at ss, -40 C, 1.0 V was s4b, leaf 15 against leaves 0 to 7, whose eight later inputs give the root a near tie.

The extracted tree is about twice as slow as its schematic. The study "Extracted or_node speed" traces the loss to the wiring inside the two-row cells, which about doubles the delay of each node's y and grant. The routes between the cells add little. Four attempts on or_node (a device order search, doubled widths, a wider channel and multi-finger devices) did not win it back, and the engine found no tree path under 1.696 ns at ss, -40 C, 1.0 V even without wiring. The three rows therefore stay open in signoff/pending with these figures until or_node gets a denser cell style and sizes chosen on its extracted loads.

## Winner outputs

Each win is a nor2 whose two series pMOS (1.26 um by 0.35 um) drive the output alone, while valid and the address bits end in an inverter with a 5.04 um pMOS. With 10 fF on each output, win0 rises 114 ps to 546 ps after valid for leaf 0 alone on the schematic, the most at sf and ss at -40 C and 1.0 V (`.venv/bin/python doc/studies/wta_tree/win_lag.py 7`, the study "wta_tree bench", section "Winner outputs"). valid therefore rises before win holds the decision, which the port table does not allow, and the tree bench, which judges win at the end of the 2 ns window, fails the corners where valid comes close to that end.

## Engine prediction

`thorn_timer.engine.wta_tree.predict` adds to the engine's or_node path (three a-to-y delays and one a-to-ga from the or_node sizing deck, with 5 fF on each grant) three stage delays of the form C·(vdd/2)/I: the root's grant into its real load of four aoi22 and two nand2 inputs, the aoi22 stack into the inverter, and the inverter into 10 fF. Currents come from one operating point of the devices at the corner, and capacitances from the drawn sizes (8.4 fF/um² of gate oxide, 0.25 fF/um of overlap per side, 1 fF/um of drain). At ss, -40 C, 1.0 V it predicts 2.04 ns (1.714 ns path, 0.113 ns grant load, 0.148 ns aoi22, 0.063 ns inverter), where the tree with leaf 0 alone and an ideal 80 ps edge takes 1.78 ns. tests/test_engine_wta_tree.py holds the two within a factor of 1.33.

## Faults

The two planted faults of or_node are patches in tests/faults, built with `make views` and judged by signoff's faults check against spec:time_resolution. On the extracted tree that row fails without any fault, so signoff counts neither fault as caught, and both stay open under wta16:faults in signoff/pending. The block placement takes its positions from the drawn widths, so the wider or_node of latch_shrunk (47.0 um) and the taller one of foot_oversized (26.27 um) still build and route. The figures below are from the schematic at tt, from the study "wta_tree bench", section "Faults".

- latch_shrunk sets the four cross-coupled devices of the latch to 0.42 um by 2 um. The tree then takes 2.453 ns from first arrival to valid, and no arrival difference up to 200 ps passes, where the clean tree passes 18.75 ps (`.venv/bin/python doc/studies/wta_tree/faults.py 2`).
- foot_oversized makes the foot ten times wider. With 17.4 um, 40 um and 100 um feet the resolution at tt moves from 18.75 ps to 43.75 ps, below the 100 ps row, and at ss, 125 C, 1.0 V the tree gives 10000 ps with the sized foot and with every oversized one (`.venv/bin/python doc/studies/wta_tree/foot_widths.py 8`). An unlimited foot lets the later subtree of an s pattern gain at most the fall time of x at three levels, and it also speeds every level.

## Crossings

`.venv/bin/python doc/studies/wta_tree/crossings.py 5` runs the tree bench on the schematic outside CI at ten supply and temperature crossings (the study "wta_tree bench", section "Crossings"). Nine pass both rows. fs, 125 C, 1.0 V gives a latency of 1.894 ns and no passing arrival difference up to 200 ps, because win0 to win15 come after the window there, and it is listed as thorn:crossings:wta_tree in signoff/pending.

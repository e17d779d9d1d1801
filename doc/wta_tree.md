# wta_tree

wta_tree is the OR-tree of the tile. Fifteen nodes sit in four levels (8, 4, 2, 1), and node j of level 1 takes leaf 2j as a and leaf 2j+1 as b. Each node holds an OR of its leaves and an arbiter latch that grants the earlier of its two children. Beside the tree, static CMOS gates from the project's lvt devices form the winner vector, the address and valid.

The cell is described in thorn_timer/cells/wta_tree.toml, which `python -m thorn_timer.wta_tree` writes from thorn_timer/wta_tree.py. The generator writes the schematic of the cell with the subcircuits of every cell it uses ahead of its own. The placement of each instance is written into the description too, and the block generator draws and routes it.

## Ports

| port | direction | description |
| --- | --- | --- |
| hit0 to hit15 | input | leaf inputs, rising at the crossing of their comparators |
| preb | input | precharge of the dynamic ORs, active low |
| eval | input | foot enable of the dynamic ORs |
| strobe | input | tie-break pull toward input a, gated in each node by its own OR output; low for the whole search |
| win0 to win15 | output | one-hot winner |
| addr0 to addr3 | output | winner index, addr3 is the MSB |
| valid | output | high once win and addr hold the decision |
| vdd, vss | supply | |

## Levels

Levels 1 to 3 are or_node: a footed dynamic OR whose x is precharged by preb and pulled down through MA or MB and the foot MFOOT, and an inverter that gives the rising y. The root is or_root, which has no OR, since nothing takes it, and whose tie pull is enabled by either input in place of y. or_node also brings x out as a pin for benches and the engine, and the tree leaves it open.

Every node has the NAND mutex latch and a grant path of two stages, the Seitz filter and one inverter, so every grant (gan, gbn) is active low and falls when its side wins. The choices come from three studies on the stand-in schematic (thorn_timer/standin.py):

- The study "OR levels and foot" compared this form with one whose level 2 is a static NAND of the children's falling x (the plan's rule 4). The NAND switches late with one child and early with both, which gave the late half of an s4 pattern 232 ps at ss, -40 C, 1.0 V, and no foot kept the 40 ps floor there. With a dynamic OR at every level, a 1.26 um foot keeps 46 ps.
- The study "Root latch" compared the NAND mutex, a precharged sense-amplifier arbiter and a gated-load mutex behind the same two-stage grant path. The sense amplifier grants 58 ps sooner at ss, -40 C, 1.0 V but leaves its latch nodes floating through the search, so the tree keeps the static NAND mutex.
- The sizes of the path come from the path search of the OR levels study, which took the last output after leaf 15 from 3.80 ns to 2.56 ns at ss, -40 C, 1.0 V, with valid at 2.50 ns. The tie devices are widened to 0.84 um, as the latch study found them too weak at ss, 125 C, 1.0 V.

| device | W/L (um) | device | W/L (um) |
| --- | --- | --- | --- |
| MPRE | 0.84 / 0.35 | MLPA, MLPB | 0.42 / 0.35 |
| MKEEP | 0.42 / 1.19 | MLPA2, MLPB2 | 3.92 / 0.35 |
| MA, MB | 2.82 / 0.15 | MLNA2, MLNB2 | 1.18 / 0.27 |
| MFOOT | 1.26 / 0.15 | MLNA, MLNB | 2.37 / 0.15 |
| MYP | 6.34 / 0.35 | MFPA, MFPB | 2.94 / 0.35 |
| MYN | 0.42 / 0.15 | MFNA, MFNB | 0.42 / 0.15 |
| MTS, MDS | 0.84 / 0.5 | MGAP, MGBP | 0.84 / 0.35 |
| MTY, MDY | 0.84 / 0.15 | MGAN, MGBN | 2.8 / 0.15 |

or_root has the same latch, filter and grant devices, with MTYA and MTYB (and the dummies MDYA and MDYB) in place of MTY.

## Logic

win(i) is the AND of the grants toward leaf i at the four levels. A nor3 of the three lower grants and an inverter give n123 early, and win(i) is the nor2 of n123 and the root's grant toward the leaf, so the root's grant passes one gate to each win.

valid and addr are the OR of win and its binary encoding. Each node keeps two partial results for its subtree:

- v(node) = ga·v(left) + gb·v(right), with v = ga + gb at level 1. It is high once some leaf below the node holds every grant up to the node.
- a_k(node) = ga·a_k(left) + gb·a_k(right) for bit k below the node's level, and a_k = gb·v(right) for the bit that the node itself decides.

With active-low grants each AND-OR is one oai22 of the two grants and the inverted results from below, and an inverter gives the inverted result for the level above. At level 1 v is the nand2 of the two grants, and the inverted bit 0 is gbn itself. At the root the oai22 outputs are valid, addr0, addr1 and addr2, and addr3 is the nor2 of gbn and the inverted v of the right half, so the root's grant passes one gate to valid and to each address bit. tests/test_wta_tree.py checks every one-hot input at tt on the schematic. Every signal of the logic moves once within a search, so valid rises once and win, addr and valid never glitch.

| cell | function | nMOS W/L (um) | pMOS W/L (um) | used for |
| --- | --- | --- | --- | --- |
| oai22 | not ((a1 + a2)(b1 + b2)) | 0.42 / 0.15 | 5.6 / 0.35 | v and a_k, valid and addr0 to addr2 |
| nor2 | not (a + b) | 0.42 / 0.15 | 3.53 / 0.35 | win, the bit that a node decides, addr3 |
| nor3 | not (a + b + c) | 0.42 / 0.15 | 4.7 / 0.35 | the three lower grants of a leaf |
| nand2 | not (a b) | 0.42 / 0.15 | 1.76 / 0.35 | v at level 1 |
| inv | not a | 1.76 / 0.15 | 0.42 / 0.35 | the inverted results, n123 |

The gates are skewed for the edge that a search makes: oai22, nor2, nor3 and nand2 outputs rise through wide pMOS, and the inverters fall through a wide nMOS. The reset edges are slow in return. tests/test_wta_tree.py precharges the tree for 8 ns at tt between its one-hot searches, where 3 ns no longer served, and the 100 ns auto-zero phase of the tile covers that many times over. The reset time at the slow corners has not been measured.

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
- tree.head_start_ps, the least head start left at the root's inputs (y3_0 and y3_1) over s4a and s4b in the run at 100 ps, the late input's crossing of half of vdd less the early one's. A pattern in which either root input never rises gives -10000 ps. The project's own row in signoff/wta16.toml holds it at 40 ps or more (the plan's rule 6).
- tree.resolution_ps, the least arrival difference at which every pattern passes. The run at 100 ps is the first step of a bisection of four more steps, below 100 ps when it passed, or between 100 ps and 200 ps once 200 ps has passed. The figure is the least difference that passed, so it is at most 6.25 ps above the true least. When 200 ps fails too the bench prints 10000.

The time step is 50 ps. At ss, -40 C, 1.0 V the bench as it stood before it judged win0 to win15, with its step changed to 20 ps, gave the same resolution (81.25 ps) and latencies 5 ps to 10 ps shorter for every pattern (1.982 ns against 1.987 ns worst), so the 50 ps step errs on the slow side. That run is not kept as a script.

While signoff judged the schematic, `taskset -c 0,1 bash .ci/run` on a clean clone of commit 136a64f spent 9.2 core-minutes of tree bench on the seven corners (52 s to 107 s a corner), 27.4 on the 20 samples at tt and about 14.8 on the two faults, against about 10 core-minutes that the plan allowed for the corners and samples together. On the extracted netlist valid never rises at most corners, so each bisection step stops at its first pattern, and `signoff run signoff/wta16.toml -j 4` at commit 164f98c took 258 s for the spec check and 144 s for the faults check.

An earlier form ran all patterns in one transient, one after another with a precharge between them. The reset of the tree needs 6 ns at ss, -40 C, 1.0 V, and that form took about twice as long. A form with fourteen trees side by side spent 115 s of each run building the circuit, and 5 GB of memory. Neither earlier form is kept in the repository.

The judging lines of the bench are tested on ideal waveforms in tests/test_tree_bench.py: valid at 1.99 ns and 2.01 ns, a late and a wrong address bit, valid that never rises, an early hit that never rises, a missing and a second winner, and the worst of two patterns in both orders. The head start is tested on ideal root inputs at 41 ps and 39 ps against the 40 ps floor, as the least over s4a and s4b in both orders, and with either root input never rising. The resolution figure is tested on the whole bench with an ideal tree in place of wta_tree, which decides only once the arrival difference passes a set threshold. A threshold of 97 ps prints 100 ps, one of 103 ps prints 106.25 ps, and one of 250 ps prints 10000.

## Layout

The cells are drawn in strips with shared diffusion and an li1 channel (the note "or_node layout"), and the tree places them as the first tree did. The two halves of the tree sit in mirrored columns (aligned right and left) on either side of a middle column, seven rows high. In each half a node's row is its place in the in-order sequence of its subtree, so every level-1 node lies one row from its level-2 node, every level-2 node two rows from its level-3 node, and the two level-3 nodes meet the root in the middle row. Each or_node has its AND-OR gates and, at level 1, the winner gates of its two leaves beside it in its row, with the or_node innermost. The root is shifted so that its a and b pins lie halfway between the two halves, and its gates fill the rows above and below it. The floorplan of the plan's rule 8, as wide as the comparator row with each leaf under its comparator, is not built yet.

The leaves of the upper four rows and their winners come out on the top edge with valid and addr, and the others on the bottom edge with preb, eval, strobe and the supplies. Every net between the cells is named by a text label on its own metal (datatype 5, not a pin), so the extracted netlist keeps the names that the bench probes, such as the root's inputs y3_0 and y3_1.

| figure | dense cells | two-row cells, commit efa1321 |
| --- | --- | --- |
| outline | 127.25 um by 89.855 um | 240.4 um by 114.56 um |
| area (wta_tree.area_um2) | 11434 um2 | 27540 um2 |
| leaf-to-root wire, longest | 70.8 um (N1_7 to the root) | 99.7 um (N1_6 to the root) |
| leaf-to-root wire, shortest | 63.0 um (N1_0 to the root) | 93.6 um (N1_5 to the root) |
| wiring capacitance (wta_tree.wiring_fF) | 1790 fF | 3256 fF |
| or_node | 138.23 um2, 30.7 fF of wiring | 572.5 um2, 80.9 fF |
| or_root | 113.68 um2, 27.6 fF of wiring | 433.7 um2, 61.0 fF |

The wire lengths add the branches and trunk of y1, y2 and y3 between the pins of each path, as `python -m thorn_timer.wta_tree` prints them. The other figures of the dense tree are from `signoff run signoff/wta16.toml` at commit 3e05b31, which also found no drc violation and matched 852 devices of wta_tree, and those of the two-row tree from the same command at commit e437e49. tests/test_blocks.py checks the longest path against a hand calculation from the per-length capacitance of the kit's technology LEF.

Most of the wiring now lies between the cells. The root's grants carry 63 fF and 66 fF, each level-3 grant 35 fF to 40 fF, where the stand-in schematic of the study "Critical path of the tree" gave them 11.2 fF and 5.25 fF of route (the study "Dense cells", section "Where the rest of the gap is").

The netlist for the rows is extracted with wiring capacitance only (parasitics = "c"). `signoff sim signoff/wta16.toml tree --corner tt --samples 0 -j 1` at commit 164f98c took 24.8 minutes of one core with resistance and 33 s with capacitance only on the first tree, with the same figures within 2 ps. At that cost the 20-sample Monte Carlo row alone would take more than the CI budget. The dense tree has not been timed with resistance.

## Figures

The rows are judged on the netlist that signoff extracts from the layout. The table gives `signoff run signoff/wta16.toml` at commit 3e05b31 on the extracted netlist, and `signoff sim signoff/wta16.toml tree --schematic --samples 0 -j 3` at the same commit on the schematic, which carries the drawn junctions and no wiring.

| corner | latency, extracted | resolution, extracted | head start, extracted | latency, schematic | resolution, schematic | head start, schematic |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 1.527 ns | 56.25 ps | 61.2 ps | 1.030 ns | 18.75 ps | 88.7 ps |
| ss_1v0_m40 | 2.320 ns | 10000 ps | 28.4 ps | 2.073 ns | 10000 ps | 68.0 ps |
| ss_1v0_125 | 2.338 ns | 10000 ps | 24.8 ps | 2.113 ns | 10000 ps | 60.9 ps |
| ff_1v4_m40 | 0.860 ns | 31.25 ps | 84.9 ps | 0.577 ns | 12.5 ps | 97.4 ps |
| ff_1v4_125 | 1.082 ns | 37.5 ps | 68.9 ps | 0.758 ns | 18.75 ps | 90.2 ps |
| sf_1v0_m40 | 2.326 ns | 10000 ps | 35.2 ps | 1.632 ns | 31.25 ps | 78.3 ps |
| fs_1v0_m40 | 2.377 ns | 10000 ps | 40.7 ps | 1.851 ns | 43.75 ps | 69.9 ps |

A latency above 2.29 ns is the length of the run less the first arrival, given when valid did not rise within the run, and 10000 ps means that no arrival difference up to 200 ps passed every pattern within 2 ns. The 20 Monte Carlo samples at tt give 50 ps to 62.5 ps on the extracted netlist, so time_resolution_mc is met.

The dense cells took the extracted tree at tt from 1.876 ns to 1.527 ns and its head start at ss_1v0_m40 from -64.0 ps to 28.4 ps, and the slow corners still miss the 2 ns window. With its arrivals held 6 ns (the study "Dense cells") the slowest right pattern at ss_1v0_m40 reaches valid 3.31 ns after its first hit, against 4.10 ns for the same pattern in the two-row drawing and 2.01 ns on the schematic with junctions. The junctions alone cost the schematic about 0.19 ns there: 1.887 ns without them at commit 396dac7, 2.073 ns with them.

## Winner outputs

Each win is a nor2 whose two series pMOS (3.53 um by 0.35 um) drive the output alone. The root's grant, the late input, is on the pMOS next to vdd, so the inner node between the two is not charged ahead of it, where the oai22 gates put their late inputs next to the output. valid and addr0 to addr2 come out of an oai22 and addr3 out of a nor2. On the stand-in schematic at ss, -40 C, 1.0 V, with leaf 15 alone and 10 fF on each output, win15 rises 44 ps and addr3 55 ps after valid (the study "Critical path of the tree"). valid therefore still rises before win and the address hold the decision, which the port table does not allow. The tree before its rebuild let win come up to 546 ps after valid (the study "wta_tree bench", section "Winner outputs").

## Engine prediction

`thorn_timer.engine.wta_tree.predict` adds to the engine's or_node path (three a-to-y delays and one a-to-gan from the or_node sizing deck, with 5 fF on each grant) two stage delays of the form C·(vdd/2)/I: the root's falling grant into its real load of four oai22 and eight nor2 inputs, and the oai22 pull-up into 10 fF. Its or_node deck is the schematic, which carries the drawn junctions. At ss, -40 C, 1.0 V it predicts 1.76 ns, where the schematic of the tree with leaf 0 alone and an ideal 80 ps edge takes 1.84 ns (`.venv/bin/python -m pytest tests/test_engine_wta_tree.py -rP` at commit 3e05b31). The test holds the ratio between 0.75 and 1.33. The engine knows nothing yet of the wiring, inside the cells or between them.

## Faults

The two planted faults of or_node are patches in tests/faults, built with `make views` and judged by signoff's faults check.

- latch_shrunk sets the four cross-coupled devices of the latch to 0.42 um by 2 um, which slows its regeneration. It is judged against spec:time_resolution. Its figures in the patch are of the tree before its rebuild. The patch also draws the cell's pMOS latch strip again without the fingers of MLPA2 and MLPB2.
- foot_oversized makes the foot ten times wider, 12.6 um. A node with both inputs high then fires much sooner than one with a single input, and the late half of an s4 pattern eats the head start of the early leaf. It is judged against the project's own row spec:head_start. The foot sweep of the study "OR levels and foot" shows the trend on the stand-in schematic at ss, -40 C, 1.0 V: 79 ps of head start at 0.84 um, 46 ps at 1.26 um, 12 ps at 3.5 um and 1 ps at 8 um.

Both rows fail on the extracted tree of dense cells without any fault, so signoff counts neither fault as caught, and both stay open under wta16:faults in signoff/pending.

## Crossings

`.venv/bin/python doc/studies/wta_tree/crossings.py 5` ran the tree bench on the schematic outside CI at ten supply and temperature crossings, on the tree before its rebuild (the study "wta_tree bench", section "Crossings"). fs, 125 C, 1.0 V failed there. The crossings have not been run on the rebuilt tree, whose corners are not closed, and thorn:crossings:wta_tree in signoff/pending says so.

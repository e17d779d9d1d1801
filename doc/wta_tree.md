# wta_tree

wta_tree is the OR-tree of the tile. Fifteen nodes sit in four levels (8, 4, 2, 1), and node j of level 1 takes leaf 2j as a and leaf 2j+1 as b. Each node holds an OR of its leaves and an arbiter latch that grants the earlier of its two children. Beside the tree, static CMOS gates from the project's lvt devices form the address and valid. There is no one-hot winner output. A user who wants one decodes addr while valid is high.

The cell is described in thorn_timer/cells/wta_tree.toml, which `python -m thorn_timer.wta_tree` writes from thorn_timer/wta_tree.py. The generator writes the schematic of the cell with the subcircuits of every cell it uses ahead of its own. The placement of each instance is written into the description too, and the block generator draws and routes it.

## Ports

| port | direction | description |
| --- | --- | --- |
| hit0 to hit15 | input | leaf inputs, rising at the crossing of their comparators |
| preb | input | precharge of the dynamic ORs and of the root's arbiter, active low |
| eval | input | foot enable of the dynamic ORs |
| strobe | input | tie-break pull toward input a, gated in each node by its own OR output; low until the read |
| addr0 to addr3 | output | winner index, addr3 is the MSB |
| valid | output | high once addr holds the decision |
| vdd, vss | supply | |

Every node's two grants are labelled in the top cell (ga1_j, gb1_j, gan2_j, gbn2_j, ga3_j, gb3_j, gan4_0 and gbn4_0), with every node's output y, so that the tree bench can fail a run in which both grants of one node move.

## Levels

Levels 1 to 3 are footed dynamic ORs: x is precharged by preb and pulled down through MA or MB and the foot MFOOT, and an inverter gives the rising y. Each holds the NAND mutex latch and a Seitz filter. The grants of levels 1 and 3 are active high and come straight from the filter (or_node_high), and those of level 2 are active low, one inverter after the filter (or_node). The polarity follows the AND-OR below. Both cells bring x out as a pin for benches and the engine, and the tree leaves it open.

In or_node_high the filter passes o1 straight to gb once b has won, so the tie pull on o1 would droop the grant that the AND-OR reads. Its pull chain therefore has one more nMOS in series, MTO, gated by o2, which opens the pull once b has won. MDO matches its load on o1 in the dummy chain on o2.

The root is or_root, a precharged sense-amplifier arbiter with hold devices (the study "Decision path"). preb holds both latch nodes at vdd until evaluation. A pMOS gated by each input holds its node at vdd until that input rises, so that leakage at 125 C cannot decide an idle latch (finding D3 of the design review). The filter and one inverter give active-low grants. The root has no OR, since nothing takes it, and its tie pull is enabled by either input in place of y.

| device | W/L (um) | device | W/L (um) |
| --- | --- | --- | --- |
| MPA, MPB (precharge) | 4 / 0.35 | MIA, MIB (inputs) | 4 / 0.15 |
| MKA, MKB (cross pMOS) | 4 / 0.35 | MFPA, MFPB (filter) | 4 / 0.35 |
| MXA, MXB (cross nMOS) | 3.745 / 0.15 | MFNA, MFNB | 0.42 / 0.15 |
| MHA, MHB (hold) | 0.42 / 0.35 | MGPA, MGPB | 1.26 / 0.35 |
| MTS, MDS | 0.84 / 0.5 | MGNA, MGNB | 4 / 0.15, two fingers |
| MTYA, MTYB, MDYA, MDYB | 0.84 / 0.15 | | |

The dynamic OR of both node cells, or_node_high's latch and filter pfets and or_node's grant nfets are sized by the engine on the drawn tree (the study "The tree sized on drawn parasitics"). The other devices keep the sizes of the OR levels study and the latch study.

| device | W/L (um) | device | W/L (um) |
| --- | --- | --- | --- |
| MPRE | 0.84 / 0.35 | MLPA, MLPB | 0.42 / 0.35 |
| MKEEP | 0.42 / 1.7 | MLPA2, MLPB2 | 3.92 / 0.35 (or_node), 5.36 / 0.35 (or_node_high) |
| MA, MB | 4 / 0.15 | MLNA2, MLNB2 | 1.18 / 0.27 |
| MFOOT | 1.4 / 0.15 | MLNA, MLNB | 2.37 / 0.15 |
| MYP | 7.76 / 0.35 | MFPA, MFPB | 2.94 / 0.35 (or_node), 5.15 / 0.35 (or_node_high) |
| MYN | 0.42 / 0.15 | MFNA, MFNB | 0.42 / 0.15 (or_node), 1.26 / 0.15 (or_node_high) |
| MTS, MDS | 0.84 / 0.5 | MGAP, MGBP (or_node) | 0.84 / 0.35 |
| MTY, MDY, MTO, MDO | 0.84 / 0.15 | MGAN, MGBN (or_node) | 4 / 0.15 |

## Logic

Each node keeps two kinds of partial result for its subtree.

- v(node) = ga·v(left) + gb·v(right), with v = ga + gb at level 1. It is high once some leaf below the node holds every grant up to the node.
- a_k(node) = ga·a_k(left) + gb·a_k(right) for each bit k decided below the node, and a_k = gb·v(right) for the bit that the node itself decides (gb alone at level 1).

Each result is one inverting gate on the node's grants and its children's results, and the polarity alternates from level to level (rule 11 of the plan). The chain from a level-2 grant to valid therefore passes three gates.

| level | grants | gates | results |
| --- | --- | --- | --- |
| 1 | active high | nor2_falling for v, inv for bit 0 | active low (nv1, na0_1) |
| 2 | active low | oai22 for v and bit 0, nor2 for bit 1 | active high (v2, a0_2, a1_2) |
| 3 | active high | aoi22 for v, bits 0 and 1, nand2 for bit 2 | active low (nv3, na0_3 to na2_3) |
| root | active low | oai22_valid for valid, oai22 for addr0 to addr2, nor2 for addr3 | valid and addr |

Below the root the grant sits next to the output node, since it comes last. At the root the results of level 3 take that place, because on the drawn tree they come after the root's grant. valid has its own oai22 with narrower pMOS than the address gates, so that it rises after the last address bit (rule 12). tests/test_wta_tree.py evaluates the gates of the description as Boolean functions for every leaf and for no grant, checks the chain of one gate per level, and checks every one-hot input at tt on the schematic. tests/test_gates.py checks each gate's truth table at tt on its schematic.

| cell | function | nMOS W/L (um) | pMOS W/L (um) | used for |
| --- | --- | --- | --- | --- |
| oai22 | not ((a1 + a2)(b1 + b2)) | 0.42 / 0.15 | 5.6 / 0.35 | v2, a0_2, addr0 to addr2 |
| oai22_valid | not ((a1 + a2)(b1 + b2)) | 0.42 / 0.15 | 1.26 / 0.35 (a1, b1), 2.1 / 0.35 (a2, b2) | valid |
| aoi22 | not (a1 a2 + b1 b2) | 3.2 / 0.15 | 0.42 / 0.35 | nv3, na0_3, na1_3 |
| nor2 | not (a + b) | 0.42 / 0.15 | 5.65 / 0.35 | a1_2, addr3 |
| nor2_falling | not (a + b) | 2.1 / 0.15 | 0.84 / 0.35 | nv1 |
| nand2 | not (a b) | 2.1 / 0.15 | 0.42 / 0.35 | na2_3 |
| inv | not a | 1.76 / 0.15 | 0.42 / 0.35 | na0_1 |

The gates are skewed for the edge that a search makes at their level, and the reset edges are slow in return. tests/test_wta_tree.py precharges the tree for 8 ns at tt between its one-hot searches, and the 100 ns auto-zero phase of the tile covers that many times over. The reset time at the slow corners has not been measured.

## Tree bench

benches/tree.sp simulates one wta_tree. Each hit is driven from an ideal source with 80 ps edges through the hit_driver of benches/hit_driver.sp, two lvt inverters (pMOS 1.68/0.35, nMOS 0.84/0.15), so that every tree input sees the edge of a driven gate. valid and each address bit carry 10 fF. Each pattern is one transient from the operating point in precharge: preb rises at 0.1 ns, eval at 0.2 ns, and the first leaf arrives at 0.5 ns. The deck is written by hand. Its control block walks the patterns in one loop and sets the sixteen leaf sources with `alter @vin{$leaf}[pulse]` before each run, so no generator is needed.

### Patterns

Each pattern is a vector of sixteen arrival times in ps after the first arrival, as run at 100 ps. A leaf that never arrives is marked 9999. The bisection scales every arrival with the difference that it tries. The winner of a pattern is the leaf that arrives first.

| pattern | first leaf | later leaves |
| --- | --- | --- |
| l0_1, l1_0 | 0, 1 | 1, 0 |
| l15_14, l14_15 | 15, 14 | 14, 15 |
| l7_8, l8_7 | 7, 8 | 8, 7 |
| l0_8, l8_0 | 0, 8 | 8, 0 |
| s2a, s2b | 0, 3 | 2 and 3, 0 and 1 |
| s3a, s3b | 0, 7 | 4 to 7, 0 to 3 |
| s4a, s4b | 0, 15 | 8 to 15, 0 to 7 |

The step at 100 ps also runs four random orders of all sixteen leaves. Every leaf arrives once, the second at least 150 ps after the first, and the others on a 50 ps grid up to 1 ns, so later arrivals can tie. `python3 benches/orders.py` draws them with its fixed seed and prints the four compose lines that the deck holds.

| order | first leaf | second arrival |
| --- | --- | --- |
| order1 | 2 | leaf 3 at 150 ps |
| order2 | 9 | leaves 5 and 11 at 150 ps |
| order3 | 3 | leaves 6 and 14 at 150 ps |
| order4 | 15 | leaf 2 at 200 ps |

### Runs

The first step runs at 100 ps. It walks all fourteen patterns and the four orders, holds the arrivals for 6 ns, and strobes the tree after valid. Its runs give the latency, the address setup and the head start, and it is also the first step of the bisection.

The later steps run the fourteen patterns only, for 2.9 ns each, which holds the 2 ns window of a first hit as late as 0.9 ns, with strobe held low, and a step stops at its first failing pattern. When 100 ps passes, four halvings follow below it. When it fails, 200 ps is run, and four halvings follow between 100 ps and 200 ps once 200 ps has passed. When 200 ps fails too, the search ends. The time step is 50 ps in every run.

### Strobe after valid

The strobe in the first step comes from a bench-only timer. A behavioural current source charges a 1 pF capacitor at 1 V/ns from the moment valid passes 0.9 vdd, and it keeps charging after that, so a droop of valid cannot withdraw the strobe. strobe crosses half supply when the timer passes 0.2 V, about 0.2 ns after valid has risen, with an edge of about 45 ps. `stop when v(timer) > 1.4` ends the run 1.2 ns into the read, so every run of the first step stops once valid has risen and the read is over. A pattern whose valid never reaches 0.9 vdd runs the whole 6.5 ns. The timer only charges while eval is high, because a charged timer is also a solution of the operating point, and ngspice found it at ss_1v0_m40.

We chose this over a strobe at a fixed time. The slowest valid so far comes 3.4 ns to 4.1 ns after the first hit on the builds of the extracted tree at ss_1v0_m40, and a Monte Carlo sample can be later still, so a fixed strobe would have to sit near the end of the 6 ns hold at every corner. Every run would then last the whole hold, about three times the fast corners' need, and a slow sample could still be strobed before its valid.

### Judging

A pattern fails when any of the following holds.

- The winner's hit never crosses half of vdd. The window then starts at the ideal edge.
- valid, or an address bit that must be high, does not cross half of vdd within 2 ns of the winner's hit crossing it.
- An address bit that must stay low crosses half of vdd at any time in the run.
- valid crosses half of vdd before an address bit that must be high.
- Both grants of one node move more than 0.1 vdd from their idle level at any time in the run. This is a second winner, whatever the address shows (0011 with 0001 still reads 3).
- In the first step, valid, an address bit or the winner's grant at any level moves more than 0.1 vdd toward the other rail during the read, counted from its level when strobe crosses half of vdd. valid that crosses half of vdd but never reaches 0.9 vdd gives no read and fails too.

Every crossing is timed only after the trace shows that it starts below half of vdd and ends above it, so no measure can fail and void a run. A trace that the deck probes and the netlist lacks does void it, since ngspice then reports a missing vector. The deck prints one line for each failure with the pattern and the reason, and one line for each pattern of the first step with its latency and setup.

### Figures

The rows are judged on the netlist that signoff extracts from the layout. The table gives `signoff run signoff/wta16.toml -j 6` on the extracted netlist, and `signoff sim signoff/wta16.toml tree --schematic --samples 0 -j 2` on the schematic, which carries the drawn junctions and no wiring, both on the cells with the OR levels as the engine sized them (the study "The tree sized on drawn parasitics").

| corner | latency, extracted | resolution, extracted | head start, extracted | setup, extracted | latency, schematic | resolution, schematic | head start, schematic | setup, schematic |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1.440 ns | 75 ps | 80.1 ps | 141.4 ps | 1.013 ns | 12.5 ps | 96.7 ps | 80.6 ps |
| ss_1v0_m40 | 10 (3.232 ns) | 10000 | 57.0 ps | -10000 (318.1 ps) | 2.146 ns | 10000 | 91.3 ps | 185.8 ps |
| ss_1v0_125 | 10 (3.727 ns) | 10000 | 51.6 ps | -10000 (213.9 ps) | 2.038 ns | 10000 | 76.9 ps | 105.2 ps |
| ff_1v4_m40 | 0.813 ns | 43.75 ps | 85.8 ps | 84.6 ps | 0.570 ns | 6.25 ps | 95.8 ps | 48.9 ps |
| ff_1v4_125 | 1.015 ns | 43.75 ps | 84.3 ps | 85.9 ps | 0.731 ns | 12.5 ps | 95.2 ps | 44.2 ps |
| sf_1v0_m40 | 10 (2.845 ns) | 10000 | 52.6 ps | -10000 (388.8 ps) | 1.847 ns | 37.5 ps | 86.3 ps | 237.5 ps |
| fs_1v0_m40 | 10 (2.632 ns) | 10000 | 66.8 ps | -10000 (134.9 ps) | 1.767 ns | 18.75 ps | 89.9 ps | 66.6 ps |

The head start holds 40 ps at every corner, so the project's own row spec:head_start is met. At both ss corners, sf and fs the extracted tree chooses leaf 1 in s2b at 100 ps, and at ss_1v0_m40 and sf_1v0_m40 also a leaf of the upper half in order3, where leaf 3 leads leaves 6 and 14 by 150 ps. The bench then prints 10 and -10000, and the figures in brackets are the worst latency and the least setup over the patterns that chose right. The hit routes inside wta_tree are unequal. hit2 to hit5 and hit10 to hit13 carry 8.7 fF to 11.7 fF of wiring, the others 4.6 fF to 5.4 fF, and s2b and order3 both start from leaf 3. Before the engine's sizes, with 9.52 fF on hit3 against 5.17 fF on hit0, hit3 crossed only 47 ps before hit0 in s2b at ss_1v0_m40 (`.venv/bin/python doc/studies/decision_path/tree_probe.py NETLIST --corner ss_1v0_m40 --pattern 3:0,1`). The floorplan of rule 8, with hit routes equal within 10 um, is not built. The 20 Monte Carlo samples at tt give 62.5 ps to 81.25 ps on the extracted netlist, so time_resolution_mc stays met.

The figures before the engine's sizes, with the 1.26 um foot and 2.82 um inputs of the critical-path study, were 1.454 ns, 56.25 ps and 70.2 ps at tt and 34.5 ps of head start at ss_1v0_m40 (`signoff run signoff/wta16.toml` at commit a7339b4).

Before the engine's sizes, at ss_1v0_m40 the stand-in of the tree reached valid 2.64 ns after leaf 15's hit (`.venv/bin/python doc/studies/critical_path/split.py ss_1v0_m40`): 1.15 ns in the three OR levels, 0.71 ns from the root's input to its grant (latch node 193 ps, filter 287 ps, grant 226 ps) and 0.79 ns from the grant to valid. The level-3 result nv3_1 falls 65 ps after the root's grant, so the AND-OR below the root is part of the path, and valid's own gate, kept slow so that the setup holds 30 ps at the ff corners, rises 364 ps after the last address bit.

## Engine prediction

The engine now sizes the OR levels on the tree itself. Its path deck runs the tree bench's patterns s4a and s4b on the schematic with drawn junctions, each cell's own extracted wiring and the tree's extracted routes with their coupling (the note "Sizing engine"). At the sizes it chose the deck gives 3.145 ns and 56.1 ps of head start at ss_1v0_m40, where the tree bench on the extracted tree gives 3.161 ns for s4b and 57.0 ps, and 1.401 ns and 78.9 ps at tt against 1.406 ns and 80.1 ps (the study "The tree sized on drawn parasitics"). tests/test_engine_wta_tree.py holds the engine within 10% and 10 ps of the same deck on the extracted tree at tt and ss_1v0_m40.

## Faults

The two planted faults of the tree are patches in tests/faults, built with `make views` and judged by signoff's faults check.

- latch_shrunk sets the cross-coupled pair of the root's sense-amplifier arbiter (MKA, MKB, MXA and MXB of or_root) to 0.42 um by 1.5 um, which slows its regeneration. It is judged against spec:time_resolution. At 2 um the block router found no track for valid in the tree as now sized, and a fault whose build fails is no catch. tests/test_faults.py now draws the tree with each patch.
- foot_oversized makes the foot of or_node and or_node_high ten times wider, 14 um. A node with both inputs high then fires much sooner than one with a single input, and the late half of an s4 pattern eats the head start of the early leaf. It is judged against the project's own row spec:head_start. The foot sweep of the study "OR levels and foot" shows the trend on the stand-in schematic at ss, -40 C, 1.0 V: 79 ps of head start at 0.84 um, 46 ps at 1.26 um, 12 ps at 3.5 um and 1 ps at 8 um.

spec:head_start holds at every corner at the engine's sizes and fails with foot_oversized, so signoff counts that fault as caught. spec:time_resolution fails without any fault, so latch_shrunk is not caught and stays open under wta16:faults:latch_shrunk in signoff/pending. tests/test_faults.py checks that each patch changes only its devices and that the patched cells and the tree still draw.

## Crossings

`.venv/bin/python doc/studies/wta_tree/crossings.py 5` ran the tree bench on the schematic outside CI at ten supply and temperature crossings, on the tree before its rebuild (the study "wta_tree bench", section "Crossings"). fs, 125 C, 1.0 V failed there. The crossings have not been run on the tree with the sense-amplifier root, whose corners are not closed, and thorn:crossings:wta_tree in signoff/pending says so.

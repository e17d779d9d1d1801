# Dense cells

The cells of the tree were drawn again in strips with shared diffusion and an li1 channel (the or_node layout note), and their schematics now carry the drawn junctions. This study measures what that did to or_node's nets and to the tree, against the two-row drawing of the same circuit at commit efa1321.

## Scripts

| command | what it gives |
| --- | --- |
| `.venv/bin/python doc/studies/dense_cells/table.py EXTRACTED SCHEMATIC x f o1 o2 y ...` | per-net wiring from an extracted netlist and junction from a schematic's ad, as, pd and ps |
| `.venv/bin/python doc/studies/dense_cells/search.py or_node --passes 5` | strip orders one move (a swap or a reversal of strips) from the drawn one, each drawn and extracted with `signoff extract` |
| `.venv/bin/python doc/studies/critical_path/long_bench.py` then `signoff sim doc/studies/dense_cells/long.toml tree --samples 0 -j 4 --out DIR` | the tree bench with its arrivals held 6 ns, on the extracted tree, at the seven corners |

table.py's junction estimate is tested against a hand calculation in tests/test_path_studies.py. search.py stops with an error when an extraction fails or lacks a net of the five, and counts the orders that the router cannot draw.

## or_node

The per-net table is in the or_node layout note, section "Per-net figures". The dense or_node is 138.2 um2 against 512 um2, and x, o1, o2 and y keep 3.3 fF to 4.3 fF of wiring against the plan's 3 fF. The search from the drawn order tried 12 orders and found none that lowers the worst net.

## The tree

The dense tree is 127.25 um by 89.855 um, 11434 um2, with 1790 fF of wiring, against 240.4 um by 114.56 um, 27540 um2 and 3256 fF in the two-row drawing (`signoff run signoff/wta16.toml`).

The rows below come from three runs at commit 3e05b31: `signoff run signoff/wta16.toml` (extracted), `signoff sim signoff/wta16.toml tree --schematic --samples 0 -j 3` (the schematic, which now carries the drawn junctions and no wiring) and the long bench above. The two-row figures are those of the wta_tree note at commit efa1321 and of the long bench run in a worktree of that commit at tt and ss_1v0_m40.

| corner | latency, extracted | resolution, extracted | head start, extracted | latency, schematic | resolution, schematic | head start, schematic |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 1.527 ns | 56.25 ps | 61.2 ps | 1.030 ns | 18.75 ps | 88.7 ps |
| ss_1v0_m40 | not within 2.6 ns | 10000 ps | 28.4 ps | 2.073 ns | 10000 ps | 68.0 ps |
| ss_1v0_125 | not within 2.6 ns | 10000 ps | 24.8 ps | 2.113 ns | 10000 ps | 60.9 ps |
| ff_1v4_m40 | 0.860 ns | 31.25 ps | 84.9 ps | 0.577 ns | 12.5 ps | 97.4 ps |
| ff_1v4_125 | 1.082 ns | 37.5 ps | 68.9 ps | 0.758 ns | 18.75 ps | 90.2 ps |
| sf_1v0_m40 | not within 2.6 ns | 10000 ps | 35.2 ps | 1.632 ns | 31.25 ps | 78.3 ps |
| fs_1v0_m40 | not within 2.6 ns | 10000 ps | 40.7 ps | 1.851 ns | 43.75 ps | 69.9 ps |

The 20 Monte Carlo samples at tt give 50 ps to 62.5 ps on the extracted netlist, so time_resolution_mc is met there.

With its arrivals held 6 ns, the bench's own printout gives the time from the first hit to valid of every pattern (tr_PATTERN_0 less t0_PATTERN in the run's log). At ss_1v0_m40 the slowest pattern that chose right is s4b, whose valid rises 3.31 ns after its first hit (4.098 ns less 0.786 ns). The same pattern takes 2.01 ns on the schematic with junctions and 4.10 ns on the two-row extracted tree, whose slowest right pattern there is l8_7 at 4.58 ns. At tt s4b takes 1.42 ns extracted, 1.01 ns on the schematic and 1.79 ns in the two-row drawing. The dense drawing thus took about 0.8 ns off the slow corner and 0.37 ns off tt, and the extracted tree is still about 1.6 times as slow as its schematic at ss_1v0_m40, where the issue expected about 10%.

In the held run s2b ends with a second winner (win1 high at the end of the run) at ss_1v0_m40 and sf_1v0_m40, and its valid comes 3.42 ns after the first hit at ss_1v0_m40. In s2b leaves 0 and 1 arrive together 100 ps after leaf 3, so the node of leaves 0 and 1 fires with both inputs and level 2 sees a near tie. The two-row tree did the same in s2b, s3a and s4a at ss_1v0_m40. This is outside the 2.6 ns run that the locked bench judges, and what the tree does after its window was not studied further.

## Where the rest of the gap is

or_node carries 30.7 fF of wiring, its 14 instances 430 fF, and the other 1360 fF of the tree's wiring lie in the root, the gate cells and the nets between the cells. thorn_timer.extracted.wiring on the netlist that the signoff run at commit 3e05b31 extracted (build/signoff/wta16/netlists/wta_tree.spice) gives these against the met2 routes that the stand-in schematic of the critical-path study put on the same nets:

| net | extracted wiring (fF) | stand-in route (fF) |
| --- | --- | --- |
| gan4_0, gbn4_0 (the root's grants) | 62.9, 65.6 | 11.2 |
| gan3_0, gbn3_0, gan3_1, gbn3_1 | 34.9 to 40.3 | 5.25 |
| gan2_*, gbn2_* | 17.0 to 19.6 | 2.25 |
| gbn1_* | 16.8 to 18.8 | 1.5 |
| y3_0, y3_1 | 12.0, 12.3 | 6.0 |
| y2_0 | 11.9 | 3.0 |
| y1_0 | 9.2 | 1.5 |
| nv3_1 | 23.6 | 6.0 |

The extracted figure includes the wiring inside the cells on each net (the stand-in gives it 3 fF a cell on top of the route) and the coupling to neighbours. The grants cross the tree to the AND-OR and winner gates, which the compact placement puts in other rows, and they carry four to seven times what the stand-in assumed. Placement and routes are the floorplan of the plan's rule 8 and the sizing on extracted wiring of rules 3, 6 and 7, which the issues after this one build.

# The tree sized on drawn parasitics

We sized the OR levels of wta_tree twice with the engine, from the same first sizing (the descriptions' sizes, with the foot of both node cells from the foot equation, 0.91 um). One run scored the whole grid of 45 corners, the other the typical corner alone (tt, 1.2 V, 27 C). Both runs draw the cells and the tree at each round's sizes, extract them with `signoff extract`, and simulate the tree bench's patterns s4a and s4b on the schematic with drawn junctions and the extracted wiring (the note "Sizing engine", section "The tree's path"). The full grid of each report is evaluated on the drawing of its own sizes.

| run | command, from the repository root | report |
| --- | --- | --- |
| worst corner | `taskset -c 0,1 .venv/bin/python -m thorn_timer size or_node --evaluations 16 --rounds 3 --workers 2 --no-write --folder build/lead/size1 --report build/lead/size1/report.md` | worst_corner.md |
| typical only | `taskset -c 2,3 .venv/bin/python -m thorn_timer size or_node --corners tt --evaluations 16 --rounds 3 --workers 2 --no-write --folder build/lead/typ1 --report build/lead/typ1/report.md` | typical_only.md |

Both reports were written by the command and copied here. The two runs went at the same time, each on two cores of its own. The sizes of the worst-corner report were then written into thorn_timer/cells/or_node.toml and or_node_high.toml with `thorn_timer.engine.sizes.write`, which is what the command does without `--no-write`. It was left out so that the typical-only run, which reads the descriptions at every evaluation, did not see them change.

## Sizes

| devices | cells | first sizing | worst corner | typical only |
| --- | --- | --- | --- | --- |
| MA, MB (W) | both | 2.82 | 4.0 | 4.0 |
| MFOOT (W) | both | 0.91 | 1.4 | 5.26 |
| MYP (W) | both | 6.34 | 7.76 | 8.0 |
| MKEEP (L) | both | 1.19 | 1.7 | 0.82 |
| MLPA2, MLPB2 (W) | or_node_high | 5.0 | 5.36 | 6.0 |
| MFPA, MFPB (W) | or_node_high | 4.5 | 5.15 | 6.0 |
| MGAN, MGBN (W) | or_node | 2.8 | 4.0 | 3.07 |

Sizes are in um. Every other device keeps its size, and or_root and the gates keep those of the decision path study.

## Figures

| figure | limit | worst corner, ss_1v0_m40 | typical only, ss_1v0_m40 | worst corner, tt_1v2_27 | typical only, tt_1v2_27 |
| --- | --- | --- | --- | --- | --- |
| leaf to valid | 1.7 ns | 3.145 ns | 5.190 ns | 1.401 ns | 1.318 ns |
| head start at the root | at least 40 ps | 56.1 ps | -28.4 ps | 78.9 ps | 43.2 ps |
| wrong address bits | none | 0 | 4 | 0 | 0 |
| x skew of three levels | | +0.8 ps | +35.5 ps | +3.2 ps | +23.6 ps |

The typical-only sizes fail at ss, -40 C, 1.0 V. The tree chooses the late half there: its head start is -28.4 ps, every address bit of s4a or s4b is wrong, and valid rises 5.19 ns after the first hit. The same happens at ss_1v0_125, sf_1v0_m40 and fs_1v0_m40. At tt that run is the faster tree by 83 ps, because it took a 5.26 um foot, which speeds every OR level and costs head start. The head start was no constraint of that run below the 40 ps it kept at tt. The worst-corner run keeps at least 49.8 ps of head start at all 45 corners (least at ss_1v0_125) and is slowest at ss_1v0_m40, 3.145 ns, 1.85 times the 1.7 ns of the plan's rule 3.

## Rounds

| grid evaluation | leaf to valid, worst | head start, least | largest wiring move from the round before |
| --- | --- | --- | --- |
| 1 (first sizing) | 3.337 ns at ss_1v0_m40 | 48.8 ps at ss_1v0_125 | |
| 2 | 3.427 ns at ss_1v0_m40 | 11.4 ps at sf_1v0_m40 | 32.9% (or_node_high.gb) |
| 3 | 3.364 ns at ss_1v0_m40 | 77.6 ps at sf_1v0_m40 | 68.2% (or_node.preb) |
| 4 (chosen) | 3.145 ns at ss_1v0_m40 | 49.8 ps at ss_1v0_125 | 14.2% (or_node.preb) |

The wiring did not settle within the three rounds asked for, so the run ended on its count of rounds and not on the 5% stop. In the last round every net inside a cell moved by at most 2.8%, but 17 of the tree's 118 nets moved by more than 5% (at most 10.4%, na0_3_1), and so did three port nets of the cells drawn alone (at most 14.2%). The routes move because the block router draws the tree anew from the cells' new widths, and it gives a net a different track when a cell grows. Between the first and the second evaluation only MFPA, MFPB (4.5 to 5.1 um) and MGAN, MGBN (2.8 to 3.17 um) changed, yet the head start at sf_1v0_m40 fell from above 48.8 ps to 11.4 ps, with 64 of the tree's nets moved by more than 5%. On today's floorplan the routes decide the head start as much as the sizes do. The floorplan of the plan's rule 8, with the hit routes equal within 10 um and each level's two y routes equal, is the remedy (wta16:spec:time_resolution). The counts of moved nets come from the extractions that the run kept in its folder (`.venv/bin/python doc/studies/tree_engine/moves.py build/lead/size1`).

The router could not draw the tree at two points that the typical-only run reached, and the engine halved those steps back toward the last drawn point (typical_only.md, rounds 2 and 4).

## Prediction against the tree

With the sizes written into the descriptions, `make` and then `signoff run signoff/wta16.toml -j 6` ran the tree bench on the extracted tree. Its run log prints each pattern's latency, and its figures print the least head start over s4a and s4b.

| corner | engine, later of s4a and s4b (worst_corner.md) | tree bench, s4a | tree bench, s4b | engine head start | tree bench head start |
| --- | --- | --- | --- | --- | --- |
| ss_1v0_m40 | 3.145 ns | 3.111 ns | 3.161 ns | 56.1 ps | 57.0 ps |
| tt | 1.401 ns | 1.374 ns | 1.406 ns | 78.9 ps | 80.1 ps |

The engine's latency is 0.5% under the tree bench's at ss_1v0_m40 and 0.4% under it at tt, inside the 10% that the plan's rule 3 asks of the path run. Both sides see the same extracted routes. The engine takes the nets inside the cells from each cell's own extraction, where the tree's extraction also sees the routes above them, which is one difference between the two. With the coupling between the tree's nets taken to ground instead, the deck gives 95.9 ps of head start at ss_1v0_m40 (`.venv/bin/python doc/studies/tree_engine/coupling.py`). Both are far above the 1.7 ns of rule 3 at ss_1v0_m40.

The bench's latency row is not the later of s4a and s4b. At ss_1v0_m40 the slowest right pattern is l14_15 at 3.232 ns, and s2b and order3 choose a wrong winner, so the row prints 10 (signoff/pending, wta16:spec:latency). Those patterns start from leaves 1, 3 and 14. Leaves 2 to 5 and 10 to 13 have hit routes of 8.7 fF to 11.7 fF inside wta_tree against 4.6 fF to 5.4 fF for the others, and the engine's patterns start from leaves 0 and 15, which have short routes. With the sizes before this run (the signoff run at a7339b4) the tree chose the right winner in order3 at ss_1v0_m40, though after the window. We have not separated the causes. The chosen inputs are 4 um wide against 2.82 um before, which loads every hit more, and the routes of the tree were drawn anew.

## The foot equation

The equation predicts the head start badly. With the chosen 1.4 um foot and 4 um inputs it gives 5.3 ps of skew a level on the hand-calculated 41 ps a-to-x delay, so three levels leave 69.5 ps of the 85.4 ps by which the late hits followed the early one at ss_1v0_m40. The tree keeps 56.1 ps there, and the x skew of its three levels is only 0.8 ps. Most of the loss is therefore outside the pull-downs that the equation describes. tests/test_engine_or_node.py holds the comparison at ss_1v0_m40 as an expected failure (thorn:misses:foot_equation), and `.venv/bin/python -m pytest tests/test_engine_or_node.py -k foot_equation -s` prints both head starts. The 5.3 ps and the 85.4 ps lead come from the same figures of the engine (`or_node.foot_head_start_ps` and the tree deck's lead).

## Run time

The worst-corner sizing took 54.7 minutes on two cores (`taskset -c 0,1`, two workers): 51 evaluations in 558 ngspice runs, four whole-grid evaluations of 30 runs each and 47 evaluations of the active corners in three rounds, with four drawings and extractions of every cell and the tree of about 40 s each. The typical-only sizing took 15.8 minutes (48 evaluations, 96 runs). Its whole-grid evaluation of the chosen sizes, which its report does not count, took about four minutes more by the times of the run's folders.

## Open items

- The path is 3.145 ns at ss_1v0_m40 against the 1.7 ns of rule 3. The sizes of the OR levels do not close it, and the root and the AND-OR gates were not variables of this run.
- The engine's patterns start from leaves 0 and 15, whose hit routes are the shortest. Until the floorplan of rule 8 makes the hit routes equal, s2b and order3 of the tree bench, which start from leaf 3, choose a wrong winner at the slow corners, and the engine does not see it.
- The wiring did not settle within three rounds, because the block router moves the tree's routes when a cell's width changes. A run with more rounds was not made.
- The Monte Carlo of the head start and the crossings were not run at these sizes (thorn:characterise:wta_tree and thorn:crossings:wta_tree in signoff/pending).

# wta_tree bench

These runs use the tree bench of wta_tree (benches/tree.sp) or its circuit outside CI. Every run here is on the schematic of wta_tree with the sizes of the wta_tree note, with no diffusion and no wiring, and each script names the corners it loaded. The tree holds no resistor or MIM capacitor, so the res and cap corners change nothing in it. Since commit a067d53 the bench also judges win0 to win15, and crossings.md, foot_widths.md and faults.md were written with that bench. decision.py and gate_sizes.py use decks of their own, which time valid and the address only.

| script | what it runs | result |
| --- | --- | --- |
| `.venv/bin/python doc/studies/wta_tree/decision.py` | three patterns at eight arrival differences, at ss, -40 C, 1.0 V (res and cap high) and at tt | decision.md, decision.svg |
| `.venv/bin/python doc/studies/wta_tree/crossings.py 5` | the tree bench at ten supply and temperature crossings | crossings.md |
| `.venv/bin/python doc/studies/wta_tree/gate_sizes.py 6` | leaf 0 alone through one_leaf.sp, with six sizes of the aoi22 and the inverter, at ss, -40 C, 1.0 V | gate_sizes.md |
| `.venv/bin/python doc/studies/wta_tree/foot_widths.py 8` | the tree bench with four widths of the or_node foot, at tt and at ss, 125 C, 1.0 V | foot_widths.md |
| `.venv/bin/python doc/studies/wta_tree/faults.py 2` | the tree bench at tt with each patch of tests/faults applied | faults.md |
| `.venv/bin/python doc/studies/wta_tree/win_lag.py 7` | leaf 0 alone through one_leaf.sp, valid and win0, at the seven locked corners | win_lag.md |

## Decision time

decision.md and decision.svg give the time from the first arrival to valid against the arrival difference for three patterns: a pair meeting at level 1 (l0_1), a pair meeting at the root (l7_8), and leaf 0 against the eight leaves of the other half arriving together (s4a).

At ss, -40 C, 1.0 V a pair stays under 2 ns down to 10 ps apart when it meets at level 1 (l0_1) and down to 20 ps when it meets at the root (l7_8). At 2 ps and less the latch that meets both arrivals stays balanced for the whole 2.6 ns run. The s4a pattern needs 50 ps or more. The later half has both inputs of every node below the root high, so it gains the foot skew of three levels on the early leaf, and at 20 ps and less the root sees a near tie. At tt every pair decides within 1.3 ns at 1 ps. s4a at tt has no valid within the run at 5 ps and 10 ps, where the later half reaches the root about as early as leaf 0, and at 1 ps and 2 ps the later half wins, 2.39 ns after the first arrival.

With valid and the address judged alone, the resolution of the tree bench was set by the s4 patterns at ss, -40 C, 1.0 V (81.25 ps) and by the foot skew at tt (18.75 ps), not by the regeneration of the latch. The bench's figures for l0_1 and l7_8 at 100 ps, 1.907 ns and 1.962 ns, were the same as this study's, which runs the same circuit one pattern at a time. Both figures are from the bench before it judged win0 to win15.

## Crossings

crossings.md holds the tree bench at ss at 1.4 V, ff at 1.0 V, sf and fs at 125 C and at 1.4 V, cold and hot where the locked corners have only one. Nine crossings pass both rows. fs, 125 C, 1.0 V gives a latency of 1.894 ns and no passing arrival difference up to 200 ps, because win0 to win15 come after the 2 ns window there (section "Winner outputs"). It is listed as thorn:crossings:wta_tree in signoff/pending. Before the bench judged win0 to win15 every crossing passed, with 68.75 ps at fs, 125 C, 1.0 V.

## Winner outputs

win_lag.md times leaf 0 alone through one_leaf.sp, with 10 fF on valid, a0 and win0 as in the tree bench. win0 rises 114 ps to 546 ps after valid, the most at sf, -40 C, 1.0 V (546 ps) and ss, -40 C, 1.0 V (514 ps). Each win is a nor2 whose two series pMOS (1.26 um by 0.35 um) drive the 10 fF alone, where valid has an inverter with a 5.04 um pMOS. valid therefore rises before win0 to win15 hold the decision, and at the corners where valid comes close to the 2 ns window the bench finds no winner within it.

## Time step

The bench runs with a 50 ps time step, which is also its largest step. At ss, -40 C, 1.0 V a run with a 20 ps step gave the same resolution, 81.25 ps, and a latency of 1.982 ns against 1.987 ns. Every pattern's latency was 5 ps to 10 ps shorter with the finer step. An earlier form of the bench, which ran the patterns one after another in one transient, was also run with a 20 ps step and a largest step of 100 ps and of 250 ps. Against its own run with a 20 ps step, the 50 ps step read up to 14 ps later, the 100 ps step up to 99 ps and the 250 ps step up to 164 ps, so the largest step is held at the time step. The 20 ps run of the present bench is benches/tree.sp with its step changed, and the earlier form is not kept.

## Faults

`.venv/bin/python doc/studies/wta_tree/foot_widths.py 8` at commit a067d53 runs the tree bench with the or_node foot at its sized width and at three oversized ones, at tt and at ss, 125 C, 1.0 V, and writes foot_widths.md.

| MFOOT (um) | tt latency | tt resolution | ss, 125 C, 1.0 V latency | ss, 125 C, 1.0 V resolution |
| --- | --- | --- | --- | --- |
| 1.74 (the cell) | 0.967 ns | 18.75 ps | 1.970 ns | 10000 ps |
| 17.4 (the patch) | 0.918 ns | 43.75 ps | 1.911 ns | 10000 ps |
| 40 | 0.915 ns | 43.75 ps | 1.911 ns | 10000 ps |
| 100 | 0.914 ns | 43.75 ps | 1.911 ns | 10000 ps |

An oversized foot lets the later subtree of an s pattern reach the root earlier, which shows at tt as 25 ps more resolution, and it speeds every OR level by about 50 ps. Past ten times the sized width the foot no longer limits the pull-down, and 40 um and 100 um give the figures of 17.4 um within 4 ps of latency. At tt no width moves the resolution past the 100 ps row. At ss, 125 C, 1.0 V the tree without any fault already gives 10000 ps, because win0 to win15 come after the 2 ns window there (section "Winner outputs"), so the fault cannot be seen at that corner either. A first run of the same script, whose 1.74 um and 17.4 um cases used the bench before it judged win0 to win15, gave 81.25 ps and 93.75 ps at ss, 125 C, 1.0 V. The fault stays open under wta16:faults in signoff/pending.

faults.md holds the tree bench at tt with each patch of tests/faults applied as planted. The latch fault (cross-coupled devices at 0.42 um by 2 um) gives a latency of 2.453 ns, and no arrival difference up to 200 ps passes. The foot fault gives the figures of its row above.

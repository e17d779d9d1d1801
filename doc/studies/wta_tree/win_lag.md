Written by `.venv/bin/python doc/studies/wta_tree/win_lag.py 7`: leaf 0 alone through one_leaf.sp on the schematic of wta_tree, no diffusion and no wiring, 10 fF on valid, a0 and win0 as in the tree bench, times from the hit crossing half of vdd.

| corner | leaf 0 to valid (ps) | leaf 0 to win0 (ps) | win0 after valid (ps) |
| --- | --- | --- | --- |
| tt | 917 | 1112 | 195 |
| ss_1v0_m40 | 1888 | 2402 | 514 |
| ss_1v0_125 | 1871 | 2214 | 343 |
| ff_1v4_m40 | 507 | 621 | 114 |
| ff_1v4_125 | 647 | 775 | 128 |
| sf_1v0_m40 | 1525 | 2071 | 546 |
| fs_1v0_m40 | 1679 | 1893 | 214 |

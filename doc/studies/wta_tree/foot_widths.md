Written by `.venv/bin/python doc/studies/wta_tree/foot_widths.py 8`: the tree bench on the schematic of wta_tree, no diffusion and no wiring, with the or_node foot (MFOOT) at each width.

| MFOOT (um) | tt latency (ns) | tt resolution (ps) | ss_1v0_125 latency (ns) | ss_1v0_125 resolution (ps) |
| --- | --- | --- | --- | --- |
| 1.74 | 0.967 | 18.75 | 1.970 | 10000 |
| 17.4 | 0.918 | 43.75 | 1.911 | 10000 |
| 40 | 0.915 | 43.75 | 1.911 | 10000 |
| 100 | 0.914 | 43.75 | 1.911 | 10000 |

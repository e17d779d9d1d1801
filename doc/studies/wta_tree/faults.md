Written by `.venv/bin/python doc/studies/wta_tree/faults.py 2`: the tree bench at tt on the schematic of wta_tree, no diffusion and no wiring, with each patch of tests/faults applied.

| fault | tree.latency_ns | tree.resolution_ps |
| --- | --- | --- |
| foot_oversized | 0.918 | 43.75 |
| latch_shrunk | 2.453 | 10000 |

Written by `.venv/bin/python doc/studies/wta_tree/crossings.py 5`.

| corner | tree.latency_ns | tree.resolution_ps | verdict |
| --- | --- | --- | --- |
| ss_1v4_m40 | 0.764 | 25 | pass |
| ss_1v4_125 | 0.953 | 25 | pass |
| ff_1v0_m40 | 1.149 | 25 | pass |
| ff_1v0_125 | 1.266 | 31.25 | pass |
| sf_1v0_125 | 1.467 | 37.5 | pass |
| sf_1v4_m40 | 0.659 | 18.75 | pass |
| sf_1v4_125 | 0.790 | 18.75 | pass |
| fs_1v0_125 | 1.894 | 10000 | FAIL: resolution_ps |
| fs_1v4_m40 | 0.673 | 18.75 | pass |
| fs_1v4_125 | 0.867 | 25 | pass |

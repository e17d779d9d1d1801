Written by `.venv/bin/python doc/studies/wta_tree/decision.py`. First arrival to valid in ns; no valid means none within the 2.6 ns run, and wrong an address other than the early leaf's.

| corner | pattern | 1 ps | 2 ps | 5 ps | 10 ps | 20 ps | 50 ps | 100 ps | 200 ps |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_1v0_m40 | l0_1 | no valid | no valid | 2.123 | 1.947 | 1.894 | 1.908 | 1.907 | 1.911 |
| ss_1v0_m40 | l7_8 | no valid | no valid | 2.294 | 2.103 | 1.991 | 1.970 | 1.962 | 1.952 |
| ss_1v0_m40 | s4a | no valid | no valid | no valid | no valid | no valid | 2.099 | 1.936 | 1.928 |
| tt | l0_1 | 1.175 | 1.126 | 0.954 | 0.945 | 0.947 | 0.949 | 0.932 | 0.921 |
| tt | l7_8 | 1.262 | 1.210 | 1.139 | 1.076 | 0.994 | 0.963 | 0.959 | 0.941 |
| tt | s4a | 2.385 wrong | 2.385 wrong | no valid | no valid | 1.118 | 0.987 | 0.950 | 0.924 |

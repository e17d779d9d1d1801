Written by `.venv/bin/python doc/studies/wta_tree/gate_sizes.py 6`, at ss, -40 C, 1.0 V (res and cap high); widths in um, delays in ps.

| aoi22 nMOS | inv pMOS | level 1 | level 2 | level 3 | root grant | aoi22 | inverter | leaf 0 to valid |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0.84 | 1.68 | 294 | 265 | 264 | 773 | 161 | 233 | 1990 |
| 0.84 | 3.36 | 294 | 265 | 264 | 774 | 210 | 185 | 1992 |
| 1.26 | 3.36 | 294 | 265 | 264 | 783 | 146 | 156 | 1909 |
| 1.26 | 2.52 | 294 | 265 | 264 | 783 | 138 | 172 | 1916 |
| 1.68 | 5.04 | 294 | 265 | 264 | 792 | 145 | 128 | 1888 |
| 2.52 | 5.04 | 294 | 265 | 264 | 808 | 138 | 115 | 1884 |

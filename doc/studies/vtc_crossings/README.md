# vtc: crossings

Before the corners of vtc count as closed, we ran its bench once at the crossings that the locked ranges allow: the slow corner at the high supply and the fast corner at the low supply, each at -40 C and 125 C, and the capacitor corners against the transistor corner they are locked to. The runs use the extracted vtc (capacitance only).

```
signoff extract signoff/wta16.toml vtc
.venv/bin/python doc/studies/vtc_crossings/run.py --out build/runs/vtc/crossings3 --workers 1
```

The last column judges the run against the project's own rows of vtc (settling after a step each way, no early hit, hit only after the ramp has passed vin). The script exits with 1 when a crossing misses one.

| crossing | cross_mv_010 | cross_mv_050 | cross_mv_090 | delay_ps_050 | az_up_mv | az_down_mv | n1_min_v | lost_fc | early | own rows |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_1v4_m40 | 82.06 | 82.33 | 82.38 | 1.394e+04 | 0.00434 | 0.04464 | -0.2548 | -1.669 | 0 | met |
| ss_1v4_125 | 92.88 | 94.31 | 95.03 | 1.587e+04 | 0.1438 | 0.1835 | -0.3364 | -1.67 | 0 | met |
| ff_1v0_m40 | 60.88 | 61.16 | 61.48 | 1.035e+04 | 0.0062 | 0.06324 | -0.2979 | -1.232 | 0 | met |
| ff_1v0_125 | 58.46 | 58.86 | 59.33 | 9948 | 0.00186 | 0.0527 | -0.358 | -1.214 | 0 | met |
| ss_1v0_m40_caplow | 72.22 | 72.43 | 74.29 | 1.209e+04 | 0.03782 | 0.00496 | -0.2477 | -1.185 | 0 | met |
| ss_1v0_125_caplow | 77.07 | 77.8 | 78.24 | 1.298e+04 | 0.00806 | 0.04278 | -0.3327 | -1.237 | 0 | met |
| ff_1v4_m40_caphigh | 77.83 | 78.26 | 78.25 | 1.332e+04 | 0.0031 | 0.01984 | -0.323 | -1.732 | 0 | met |
| ff_1v4_125_caphigh | 72.95 | 73.33 | 73.31 | 1.246e+04 | 0.00992 | 0.01054 | -0.3578 | -1.58 | 0 | met |
| ff_1v0_125_caphigh | 60.24 | 60.65 | 61.01 | 1.014e+04 | 0.00434 | 0.02232 | -0.3668 | -0.9639 | 0 | met |
| ss_1v4_125_caplow | 94.13 | 95.48 | 96.47 | 1.625e+04 | 0.00062 | 1.307e-12 | -0.3307 | -2.143 | 0 | met |

Every crossing meets the rows. The first run of these crossings, with the bootstrap's charging pMOS MC at 0.84/0.35, fired at clamp release for vin = 0.9 V at ff, 125 C, 1.0 V, with low and with high capacitors. S_in's boosted gate drooped from 1.67 V to 1.31 V during auto-zero through the leak of MC, so the plate was no longer held at vin when S_az1 opened. MC is now 0.84/0.5, and the case is kept as the row vtc_after_crossing_090_ff_1v0 of signoff/wta16.toml, which runs the bench at ff, 125 C and 1.0 V in CI. With MC at 0.84/1 the hit of the 0.9 V search never rose at ss_1v0_m40, sf_1v0_m40 and fs_1v0_m40 on the extracted cell, and we did not look further into that size.

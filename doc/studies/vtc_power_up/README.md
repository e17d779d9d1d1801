# vtc: first search after power-up

We ramp vdd from 0 V to its corner value in 1 us, keep every switch of vtc open for 1 us while az and ramp_en are low (second review, case 4), hold az high for 1 us, then run two searches at one input. The phases of each search are those of benches/vtc.sp, and the first search's reset pulse and kicks start with its auto-zero. The first search is compared with the second, which follows a regular 100 ns auto-zero. The runs use the extracted vtc (capacitance only) at the seven locked corners, with each corner's resistor and capacitor corners.

```
signoff extract signoff/wta16.toml vtc
.venv/bin/python doc/studies/vtc_power_up/run.py --netlist build/extracted/vtc.spice --out build/runs/vtc/power_up4 --workers 2
```

The crossing error is the bus level above vin when hit rises, as in the vtc bench (delay included). The last column is the highest level of hit between the end of the supply ramp and the start of the first ramp.

| corner | vin (V) | first search (mV) | second search (mV) | shift (mV) | hit before the ramp (V) |
| --- | --- | --- | --- | --- | --- |
| tt | 0.1 | 79.794 | 77.004 | 2.790 | 0.004 |
| tt | 0.5 | 80.278 | 77.525 | 2.753 | 0.004 |
| tt | 0.9 | 80.408 | 77.630 | 2.778 | 0.019 |
| ss_1v0_m40 | 0.1 | 74.964 | 74.698 | 0.267 | 0.012 |
| ss_1v0_m40 | 0.5 | 75.175 | 74.877 | 0.298 | 0.012 |
| ss_1v0_m40 | 0.9 | 77.097 | 76.390 | 0.707 | 0.012 |
| ss_1v0_125 | 0.1 | 81.766 | 77.574 | 4.191 | 0.014 |
| ss_1v0_125 | 0.5 | 82.503 | 78.294 | 4.210 | 0.014 |
| ss_1v0_125 | 0.9 | 83.049 | 78.585 | 4.464 | 0.024 |
| ff_1v4_m40 | 0.1 | 78.399 | 76.440 | 1.959 | 0.002 |
| ff_1v4_m40 | 0.5 | 78.889 | 76.967 | 1.922 | 0.002 |
| ff_1v4_m40 | 0.9 | 79.013 | 77.023 | 1.990 | 0.021 |
| ff_1v4_125 | 0.1 | 76.954 | 71.294 | 5.661 | 0.018 |
| ff_1v4_125 | 0.5 | 77.215 | 71.815 | 5.400 | 0.017 |
| ff_1v4_125 | 0.9 | 77.302 | 71.889 | 5.413 | 0.018 |
| sf_1v0_m40 | 0.1 | 74.809 | 73.749 | 1.060 | 0.006 |
| sf_1v0_m40 | 0.5 | 74.846 | 73.712 | 1.135 | 0.006 |
| sf_1v0_m40 | 0.9 | 75.020 | 73.892 | 1.128 | 0.006 |
| fs_1v0_m40 | 0.1 | 63.724 | 63.581 | 0.143 | 0.020 |
| fs_1v0_m40 | 0.5 | 64.846 | 64.641 | 0.205 | 0.021 |
| fs_1v0_m40 | 0.9 | 71.238 | 70.432 | 0.806 | 0.025 |

No hit rose before the ramp. The first search crosses later than the second at every corner, by nearly the same amount at the three inputs. The shift is 0.14 mV to 0.81 mV at ss_1v0_m40 and fs_1v0_m40, 1.06 mV to 1.14 mV at sf_1v0_m40, and 1.9 mV to 5.7 mV at tt and at the hot and fast corners, against the 0.8 mV of auto-zero residual in the budget.

At tt the kicked gate of S_az1 sits at -0.35 V after the 1 us auto-zero and at -0.42 V after a 100 ns one, because the kicked level creeps up through the pull-down stack and the junctions on g1. S_az1 then injects a different charge on node 1 when it opens, and stage 1, which runs open loop once S_az1 is open, has not settled that step into C2 when S_az2 opens 2 ns later. A shift common to every channel leaves the winner unchanged, but it misses the budget as a figure of one channel, so it stands in signoff/pending as thorn:characterise:vtc_power_up. In one design run on the schematic at vin = 0.5 V, a pull-down stack of 1 um long devices lowered the shift at ss_1v0_125 from 3.3 mV to 1.5 mV but hardly changed it at tt (1.9 mV) and ff_1v4_125 (3.1 mV), and it was not adopted.

An earlier form of this script held S_in closed from the start of the supply ramp, as the plan had it before the second review. S_in's boot capacitor then never charged. On the extraction of that time hit rose at clamp release at 9 of the 21 points, and 42 ns early at sf_1v0_m40 with 0.9 V.

# Switches of the vtc comparator

The vtc comparator has three switches around C1 and node 1 (n1), all thin-oxide lvt devices. S_in and S_ramp are the same nMOS device, so every nMOS figure below holds for both.

| switch | device | L (um) | W studied (um) | between | closed during | gate when on, plain | gate when on, boosted | gate when off |
|---|---|---|---|---|---|---|---|---|
| S_in | nfet_01v8_lvt, bulk at vss | 0.15 | 1, 2, 4 | vin (0.10 V to 0.90 V) and the plate of C1 | auto-zero, opened last | vdd | vin + vdd | 0 V |
| S_ramp | nfet_01v8_lvt, bulk at vss | 0.15 | 1, 2, 4 | ramp bus (0 V to 0.92 V) and the plate of C1 | ramp | vdd | bus + vdd | 0 V |
| S_az1 | pfet_01v8_lvt, n-well at vdd | 0.35 | 1, 2 | n1 and the output of stage 1 | auto-zero | 0 V | -0.3 V at 1.0 V, -0.8 V at 1.4 V | vdd |

The boosted nMOS gate in these decks is an ideal behavioural source held at the source level plus vdd. It is not the cell's bootstrap, whose own settling (and the first search after power-up, review finding R7) is measured separately. The boosted S_az1 gate is a fixed source at -0.3 V at ss_1v0_m40 (the plan gives about -0.25 V there) and -0.8 V at ff_1v4_125, as in the plan.

## Testbench

study.py writes four decks per corner from the templates and runs them with ngspice, each in its own folder under `--out`, pinned to cores 5 to 7 with one thread, at most three at once.

| deck | template | what it holds |
|---|---|---|
| nominal | bench.sp | on-resistance over the span, injection at three levels, C1 at the corner |
| leakage | leakage.sp | off currents from an operating point with gmin and abstol at 1e-18 |
| mismatch_nmos | bench.sp | 40 copies of every S_in and S_ramp cell at vin 0.5 V with `.param MC_MM_SWITCH=1` |
| mismatch_pmos | bench.sp | the same for S_az1 at 0.4 V |

switches.sp holds the devices and C1. Every diffusion is drawn as one contacted end (ad = as = 0.29 W, pd = ps = 2 W + 0.58 um). C1 is the kit's cap_mim_m3_1 at 14 um x 14 um, 400 fF at nominal. With the capacitor corners tied to the process corners (high with ss, low with ff) it is 452.5 fF at ss_1v0_m40 and 351.6 fF at ff_1v4_125, measured in the nominal deck by a fixed charge. For S_az1, n1 is C1 to ground plus 20 fF, which is 420 fF at nominal.

- On-resistance is taken with 1 mV across the closed switch, centred on the level. The current is the mean of the currents at the two ends, so that the leakage of the two diffusions cancels.
- For injection the driven side is an ideal source at the level (vin, the bus, or the stage output). The gate moves from its on level to its off level in a 10 ns linear edge starting at 20 ns. The charge is the integral of the current into the capacitor from 19 ns to 60 ns, and the step is the change of the capacitor voltage over the same window.
- Leakage is the current at the worst terminal voltages. For S_in and S_ramp the gate is at 0 V with 0.9 V on one side and 0 V on the other. For S_az1 the gate, the output and the n-well are at vdd and n1 is at -0.3 V or at a trip point of 0.4 V. We also lifted the S_az1 gate 0.2 V and 0.4 V above vdd. The drift is the current times 200 ns over 400 fF.
- The mismatch decks draw the kit's mismatch with `.option seed=1` after the title (the project's `batch.seeded`). Every cell is its own instance, so each of the 40 copies is an independent sample, and one ngspice run gives all of them. The on-resistance and the injection of one sample come from two different instances. In these kit models the mismatch moves only the threshold of each MOSFET (delvto) and the area of the MIM, so the charge sigma below leaves out overlap and width mismatch and is a lower bound.

All figures below were made by one command, run from the repository root. It took 15 s on three cores for all eight ngspice runs, so the Monte Carlo was not reduced.

```
.venv/bin/python doc/studies/vtc_switches/study.py --out /work/runs/switches
```

It prints the tables and writes them to tables.md, with every figure in figures.json, in the `--out` folder. `--report-only` prints the tables again from figures.json. To check the draw we repeated the run with `--seed 2 --out /work/runs/switches/seed2`, and a second run with seed 1 gave identical figures.

## On-resistance

S_in and S_ramp on-resistance (kohm), vin:

| corner | W (um) | gate | 0.1 V | 0.3 V | 0.5 V | 0.7 V | 0.9 V |
|---|---|---|---|---|---|---|---|
| ss_1v0_m40 | 1 | plain | 3.71 | 175 | 2.53e+05 | 4.26e+08 | 1.99e+09 |
| ss_1v0_m40 | 1 | boosted | 2.15 | 2.39 | 2.65 | 2.92 | 3.21 |
| ss_1v0_m40 | 2 | plain | 1.54 | 58.5 | 8.08e+04 | 1.58e+08 | 2e+09 |
| ss_1v0_m40 | 2 | boosted | 0.94 | 1.03 | 1.13 | 1.23 | 1.33 |
| ss_1v0_m40 | 4 | plain | 0.673 | 18 | 2.28e+04 | 4.94e+07 | 1.95e+09 |
| ss_1v0_m40 | 4 | boosted | 0.428 | 0.467 | 0.508 | 0.548 | 0.589 |
| ff_1v4_125 | 1 | plain | 1.22 | 1.62 | 2.67 | 8.48 | 127 |
| ff_1v4_125 | 1 | boosted | 1.11 | 1.13 | 1.15 | 1.17 | 1.19 |
| ff_1v4_125 | 2 | plain | 0.613 | 0.819 | 1.33 | 4.06 | 53.5 |
| ff_1v4_125 | 2 | boosted | 0.556 | 0.566 | 0.575 | 0.583 | 0.589 |
| ff_1v4_125 | 4 | plain | 0.295 | 0.394 | 0.646 | 2.03 | 29.8 |
| ff_1v4_125 | 4 | boosted | 0.269 | 0.274 | 0.279 | 0.283 | 0.287 |

S_az1 on-resistance (kohm), trip point:

| corner | W (um) | gate | 0.2 V | 0.3 V | 0.4 V | 0.5 V | 0.6 V |
|---|---|---|---|---|---|---|---|
| ss_1v0_m40 | 1 | plain | 4.97e+08 | 7.56e+06 | 1.2e+05 | 4.9e+03 | 435 |
| ss_1v0_m40 | 1 | boosted | 1.62e+04 | 1.14e+03 | 142 | 42 | 21.8 |
| ss_1v0_m40 | 2 | plain | 1.59e+08 | 2.83e+06 | 5.97e+04 | 2.56e+03 | 233 |
| ss_1v0_m40 | 2 | boosted | 8.56e+03 | 604 | 76.1 | 21.3 | 10.6 |
| ff_1v4_125 | 1 | plain | 416 | 122 | 56.5 | 33.9 | 23.5 |
| ff_1v4_125 | 1 | boosted | 10.4 | 8.84 | 7.67 | 6.79 | 6.11 |
| ff_1v4_125 | 2 | plain | 233 | 67.5 | 30.5 | 18 | 12.3 |
| ff_1v4_125 | 2 | boosted | 5.38 | 4.55 | 3.94 | 3.48 | 3.12 |

- The plain nMOS switch does not conduct at mid-rail at ss_1v0_m40. At 0.5 V and W = 2 um it is 80.8 Mohm, and from 0.7 V up it is off. The boosted switch stays within 0.94 kohm to 1.33 kohm over the whole span at W = 2 um.
- At ff_1v4_125 the plain switch works up to about 0.5 V (1.33 kohm at W = 2 um) and rises to 53.5 kohm at 0.9 V. The boosted switch is 0.575 kohm at 0.5 V.
- The plain S_az1 (gate at 0 V) is too slow at ss_1v0_m40 over the whole range, with 233 kohm at 0.6 V for W = 2 um (98 ns with 420 fF). With the gate at -0.3 V it is 10.6 kohm at 0.6 V, and it rises steeply below that (76.1 kohm at 0.4 V, 8.56 Mohm at 0.2 V). The stand-in of doc/studies/second_review put the trip point at 0.584 V at ss_1v0_m40 and 0.435 V at ff_1v4_125 with 1 uA, where W = 2 um with the boosted gate gives about 12 kohm and 3.8 kohm (about 5 ns and 1.6 ns with 420 fF). A cold trip point much below 0.5 V would need a gate level below -0.3 V.

## Injection when the switch opens

S_in and S_ramp injection onto C1, 10 ns gate fall:

| corner | W (um) | gate | 0.1 V (fC) | 0.1 V (mV) | 0.5 V (fC) | 0.5 V (mV) | 0.9 V (fC) | 0.9 V (mV) |
|---|---|---|---|---|---|---|---|---|
| ss_1v0_m40 | 1 | plain | -0.35 | -0.78 | -0.25 | -0.54 | -0.24 | -0.52 |
| ss_1v0_m40 | 1 | boosted | -0.39 | -0.85 | -0.48 | -1.07 | -0.57 | -1.26 |
| ss_1v0_m40 | 2 | plain | -0.70 | -1.55 | -0.51 | -1.13 | -0.48 | -1.07 |
| ss_1v0_m40 | 2 | boosted | -0.73 | -1.61 | -0.95 | -2.11 | -1.16 | -2.55 |
| ss_1v0_m40 | 4 | plain | -1.30 | -2.88 | -1.03 | -2.29 | -0.98 | -2.16 |
| ss_1v0_m40 | 4 | boosted | -1.32 | -2.92 | -1.79 | -3.96 | -2.23 | -4.93 |
| ff_1v4_125 | 1 | plain | -0.41 | -1.17 | -0.50 | -1.43 | -0.42 | -1.20 |
| ff_1v4_125 | 1 | boosted | -0.42 | -1.18 | -0.55 | -1.57 | -0.68 | -1.93 |
| ff_1v4_125 | 2 | plain | -0.77 | -2.18 | -0.99 | -2.83 | -0.90 | -2.57 |
| ff_1v4_125 | 2 | boosted | -0.78 | -2.21 | -1.05 | -2.98 | -1.29 | -3.68 |
| ff_1v4_125 | 4 | plain | -1.33 | -3.77 | -1.80 | -5.11 | -1.78 | -5.06 |
| ff_1v4_125 | 4 | boosted | -1.34 | -3.82 | -1.87 | -5.32 | -2.35 | -6.69 |

S_az1 injection onto n1 (C1 + 20 fF), 10 ns gate rise:

| corner | W (um) | gate | 0.2 V (fC) | 0.2 V (mV) | 0.4 V (fC) | 0.4 V (mV) | 0.6 V (fC) | 0.6 V (mV) |
|---|---|---|---|---|---|---|---|---|
| ss_1v0_m40 | 1 | plain | 0.02 | 0.04 | 0.02 | 0.04 | 0.03 | 0.06 |
| ss_1v0_m40 | 1 | boosted | 0.03 | 0.05 | 0.05 | 0.10 | 0.22 | 0.47 |
| ss_1v0_m40 | 2 | plain | 0.04 | 0.08 | 0.04 | 0.08 | 0.06 | 0.13 |
| ss_1v0_m40 | 2 | boosted | 0.05 | 0.11 | 0.10 | 0.21 | 0.42 | 0.88 |
| ff_1v4_125 | 1 | plain | 0.06 | 0.17 | 0.19 | 0.52 | 0.43 | 1.16 |
| ff_1v4_125 | 1 | boosted | 0.79 | 2.13 | 0.99 | 2.66 | 1.14 | 3.06 |
| ff_1v4_125 | 2 | plain | 0.14 | 0.37 | 0.40 | 1.08 | 0.83 | 2.24 |
| ff_1v4_125 | 2 | boosted | 1.43 | 3.86 | 1.68 | 4.52 | 1.82 | 4.90 |

- S_in and S_ramp dump about -0.25 fC to -0.6 fC per um of width. The boosted gate dumps more toward the top of the span, where its swing is largest. At W = 2 um with the boosted gate and vin 0.5 V this is -0.95 fC at ss_1v0_m40 (-2.1 mV on C1) and -1.05 fC at ff_1v4_125 (-3.0 mV).
- Neither enters the decision. S_in opens after S_az1 has isolated n1, and the crossing happens when the plate returns to vin, whatever S_in left on it. S_ramp opens after the ramp. Note that in the cell the plate sees C1 in series with n1 when S_in opens, so the plate step there is larger than the step on C1 to ground in the table. The charge that S_ramp draws from the bus when it closes was not simulated.
- S_az1 puts +1.68 fC (+4.5 mV) on n1 at ff_1v4_125 with the -0.8 V gate and W = 2 um, and +0.05 fC to +0.42 fC at ss_1v0_m40 with the -0.3 V gate. This step is stored through stage 1 on C2 while S_az2 is still closed, so it cancels to first order. Stage 1 must stay linear over the step times its gain.

## Mismatch

S_in and S_ramp at vin 0.5 V, 40 mismatch samples, seed 1:

| corner | W (um) | gate | charge mean (fC) | charge sigma (fC) | step sigma (mV) | R_on mean (kohm) | R_on sigma (%) | R_on C1 (ps) | R_on C1 sigma (ps) |
|---|---|---|---|---|---|---|---|---|---|
| ss_1v0_m40 | 1 | plain | -0.25 | 0.001 | 0.002 | 2.37e+05 | 55.6 | 1.07e+08 | 5.96e+07 |
| ss_1v0_m40 | 1 | boosted | -0.48 | 0.002 | 0.003 | 2.65 | 6.0 | 1.2e+03 | 72 |
| ss_1v0_m40 | 2 | plain | -0.51 | 0.002 | 0.005 | 8.79e+04 | 44.4 | 3.98e+07 | 1.77e+07 |
| ss_1v0_m40 | 2 | boosted | -0.95 | 0.001 | 0.003 | 1.13 | 5.4 | 512 | 27.5 |
| ss_1v0_m40 | 4 | plain | -1.03 | 0.004 | 0.008 | 2.28e+04 | 23.9 | 1.03e+07 | 2.47e+06 |
| ss_1v0_m40 | 4 | boosted | -1.79 | 0.004 | 0.009 | 0.506 | 2.6 | 229 | 5.99 |
| ff_1v4_125 | 1 | plain | -0.50 | 0.001 | 0.002 | 2.64 | 4.3 | 927 | 39.8 |
| ff_1v4_125 | 1 | boosted | -0.55 | 0.003 | 0.008 | 1.15 | 1.3 | 405 | 5.23 |
| ff_1v4_125 | 2 | plain | -0.99 | 0.003 | 0.010 | 1.34 | 3.4 | 469 | 16.1 |
| ff_1v4_125 | 2 | boosted | -1.05 | 0.004 | 0.012 | 0.575 | 1.0 | 202 | 2.11 |
| ff_1v4_125 | 4 | plain | -1.80 | 0.007 | 0.021 | 0.645 | 2.0 | 227 | 4.52 |
| ff_1v4_125 | 4 | boosted | -1.87 | 0.005 | 0.013 | 0.279 | 0.6 | 98.1 | 0.614 |

S_az1 at 0.4 V, 40 mismatch samples, seed 1:

| corner | W (um) | gate | charge mean (fC) | charge sigma (fC) | step sigma (mV) | R_on mean (kohm) | R_on sigma (%) |
|---|---|---|---|---|---|---|---|
| ss_1v0_m40 | 1 | plain | 0.02 | 0.000 | 0.000 | 1.43e+05 | 71.5 |
| ss_1v0_m40 | 1 | boosted | 0.05 | 0.005 | 0.011 | 150 | 26.5 |
| ss_1v0_m40 | 2 | plain | 0.04 | 0.000 | 0.000 | 6.47e+04 | 35.7 |
| ss_1v0_m40 | 2 | boosted | 0.10 | 0.007 | 0.015 | 76.7 | 18.1 |
| ff_1v4_125 | 1 | plain | 0.19 | 0.015 | 0.040 | 56.8 | 7.7 |
| ff_1v4_125 | 1 | boosted | 0.99 | 0.017 | 0.046 | 7.68 | 1.1 |
| ff_1v4_125 | 2 | plain | 0.40 | 0.019 | 0.052 | 30.6 | 5.1 |
| ff_1v4_125 | 2 | boosted | 1.68 | 0.016 | 0.043 | 3.94 | 0.8 |

- The injection sigma is at most 0.007 fC for S_in and S_ramp and 0.019 fC for S_az1, below 0.06 mV on n1. As noted above, this is the threshold part only.
- The plan asks S_ramp for an R_on under about 1 kohm with 5% matching. At ss_1v0_m40 the boosted W = 2 um switch gives 1.13 kohm with a sigma of 5.4% (5.0% with seed 2), which misses both limits narrowly. W = 4 um gives 0.506 kohm and 2.6% (3.1% with seed 2) and meets both. The boosted switch matches better than the plain one at every width, because its gate overdrive is larger.
- As a time constant with C1 at the corner, W = 4 um gives 229 ps with a sigma of 6.0 ps at ss_1v0_m40, and W = 2 um gives 512 ps with 27.5 ps. The sigma of the difference between two channels is 1.4 times that, so W = 2 um gives about 39 ps against the 30 ps line of the error budget, and W = 4 um about 8.5 ps.
- R_on C1 is an upper bound for the lag of S_ramp. During the ramp n1 is not held, so the plate is loaded by C1 in series with n1's own capacitance, plus the plate's parasitics, which is less than C1. The comparator study should measure the lag itself. For S_in the figure is the R_on C term that the fix of R2 added to the engine's settling model. At 0.5 ns it is small against the 19 ns to 23 ns of C/gm that doc/studies/second_review found at 1 uA.
- The plain switches' figures at ss_1v0_m40 (R_on sigma of 24% to 72%) only confirm that they are not usable there.

## Leakage when off

S_in and S_ramp off, gate at 0 V, 0.9 V on one side and 0 V on the other:

| corner | W (um) | into the 0 V side (pA) | out of the 0.9 V side (pA) | drift of 400 fF in 200 ns (mV) |
|---|---|---|---|---|
| ss_1v0_m40 | 1 | 0.000435 | 0.000435 | 2.18e-07 |
| ss_1v0_m40 | 2 | 0.00149 | 0.00149 | 7.46e-07 |
| ss_1v0_m40 | 4 | 0.00447 | 0.00448 | 2.24e-06 |
| ff_1v4_125 | 1 | 500 | 513 | 0.257 |
| ff_1v4_125 | 2 | 2.7e+03 | 2.72e+03 | 1.36 |
| ff_1v4_125 | 4 | 2.94e+03 | 2.98e+03 | 1.49 |

S_az1 off, output and n-well at vdd, current into n1 and its drift on 400 fF in 200 ns:

| corner | W (um) | n1 (V) | gate vdd (pA) | drift (mV) | gate vdd + 0.2 (pA) | drift (mV) | gate vdd + 0.4 (pA) | drift (mV) |
|---|---|---|---|---|---|---|---|---|
| ss_1v0_m40 | 1 | -0.3 | 0.156 | 7.82e-05 | 0.000135 | 6.73e-08 | 1.3e-06 | 6.51e-10 |
| ss_1v0_m40 | 1 | 0.4 | 0.0823 | 4.11e-05 | 7.05e-05 | 3.52e-08 | below 1e-6 | 4.34e-10 |
| ss_1v0_m40 | 2 | -0.3 | 1.1 | 0.00055 | 0.002 | 9.99e-07 | 4.77e-06 | 2.39e-09 |
| ss_1v0_m40 | 2 | 0.4 | 0.577 | 0.000288 | 0.00105 | 5.24e-07 | 2.6e-06 | 1.3e-09 |
| ff_1v4_125 | 1 | -0.3 | 8.58e+05 | 429 | 5.62e+04 | 28.1 | 1.33e+03 | 0.665 |
| ff_1v4_125 | 1 | 0.4 | 5.99e+05 | 300 | 3.68e+04 | 18.4 | 866 | 0.433 |
| ff_1v4_125 | 2 | -0.3 | 1.5e+06 | 751 | 1.07e+05 | 53.6 | 3.64e+03 | 1.82 |
| ff_1v4_125 | 2 | 0.4 | 1.03e+06 | 515 | 6.95e+04 | 34.7 | 2.35e+03 | 1.17 |

- S_in and S_ramp leak 2.7 nA at ff_1v4_125 for W = 2 um and 1.5 fA at ss_1v0_m40. The plate never floats while one of them is open, because the other one drives it, so this current only flows through the closed switch (about 1.6 uV across 0.575 kohm). The 4 um device leaks about as much as the 2 um one because the kit's bins for L = 0.15 um change at W = 1, 3, 5 and 7 um.
- S_az1 with its gate at vdd is not off at ff_1v4_125. It passes 0.86 uA (W = 1 um) to 1.5 uA (W = 2 um) into n1 at -0.3 V and 0.6 uA to 1.0 uA with n1 at 0.4 V. n1 floats during the ramp, and at these currents a 400 fF node moves by 300 mV to 750 mV in 200 ns. At ss_1v0_m40 the same switch leaks at most 1.1 pA.
- Lifting the off gate 0.4 V above vdd brings the leak at ff_1v4_125 down to 0.87 nA to 3.6 nA, or 0.4 mV to 1.8 mV in 200 ns. With n1 at -0.3 V that puts 2.1 V between the gate and n1, which is more than the 1.8 V devices are rated for. We did not run the spread of the leak. For scale, 1% of 300 mV is about one LSB. The S_az1 device or its off drive has to change before the comparator is drawn, and this study does not choose between the options (a longer channel, a standard-threshold pfet_01v8, or a lifted off level).

## What was not run

- The cell's bootstrap, its settling and the first search with empty boost capacitors (R7). The boosted gate here is ideal.
- S_az2, the comparator loop, the auto-zero settling of R2 and the node 1 range of R3. We ran no sf or fs corner, so the sf, -40 C, 1.0 V case of R3 is not covered. The S_az1 leakage with n1 at -0.3 V stands in for it at the two corners that were run.
- Any corner other than ss_1v0_m40 and ff_1v4_125, any gate edge other than 10 ns, and the charge drawn when a switch closes.
- n1 above vdd after the crossing, where the p+ diffusion of S_az1 in its n-well at vdd is forward biased.
- Leakage mismatch, and any mismatch other than the kit's threshold and MIM area terms.
- S_az1 with a longer channel or a standard-threshold device.
- Layout. The junctions are estimates from W, with no wiring.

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
.venv/bin/python doc/studies/vtc_switches/study.py --out build/runs/switches
```

It prints the tables and writes them to tables.md, with every figure in figures.json, in the `--out` folder. `--report-only` prints the tables again from figures.json. To check the draw we repeated the run with `--seed 2 --out build/runs/switches/seed2`, and a second run with seed 1 gave identical figures.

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

## In the cell

In the channel as built (thorn_timer/cells/vtc.toml) S_in and S_ramp are the instances BIN and BRAMP of vtc_boot, each an nfet_01v8_lvt of 4/0.15 with its own bootstrap. S_az1 is a T-switch of two pfet_01v8_lvt of 2/0.35, and S_az2 is one pfet_01v8_lvt of 0.42/1. Their gates g1 and g2 are pulled to 0 V by MPD and MPE (nfet_01v8_lvt 0.42/0.15 in series) when az1 and az2 rise at 1 ns, and are kicked below vss through a 6 um x 6 um MIM when azk1 and azk2 rise at 8 ns.

The middle node of S_az1 (mid) is pulled to vss by MAZ1G while rmp is high. During the ramp the outer half, between o1 and mid, is the one that leaks, and its current goes to vss instead of into n1. The inner half only sees the few hundred mV between n1 and vss. This is what cuts the leak of the single S_az1 at ff_1v4_125 in the leakage section above, and the last table below checks it.

### Testbench

cell.py runs benches/vtc.sp as it stands on the extracted netlist (build/extracted/vtc.spice, capacitance only) at the seven locked corners of `thorn_timer.engine.corners.locked()`. After the title line it places `Corner.header()`, which holds the corner's models with its resistor and capacitor corners, and an `.include` of the netlist. Before `.endc` it adds a `wrdata` of every net of the cell, and it takes its own figures from those waveforms in Python. The bench's own figures (lost_fc, n1_min_v, az_up_mv, az_down_mv) are read from its output. Each corner runs in its own folder, pinned to cores 6 and 7, one thread each, two at a time. All seven took about 1.5 min.

The netlist is rebuilt while other work goes on, so the script copies it into the run folder before the first corner starts and prints its sha256. The figures below are from the netlist with MC of vtc_boot at 0.84/0.5 um (commit e84018b), sha256 211421a17ec44036..., made by

```
.venv/bin/python doc/studies/vtc_switches/cell.py --out build/runs/switches_cell
```

It prints the tables and writes them to tables.md, with every figure in figures.json, in the `--out` folder. `--report-only` measures the saved waveforms again. Searches 1, 6 and 3 (0.1 V, 0.5 V and 0.9 V) each follow a search at the same input, and the tables use these unless they say "worst of 7". Search 0 starts from the operating point.

### Boosted gate

Gate minus source of S_in (gate minus vin, 21 ns to 103 ns) and of S_ramp (gate minus rampb, 107 ns to 302 ns, before the bus falls back), in V:

| corner | vdd (V) | vin (V) | S_in least | S_in greatest | S_ramp least | S_ramp greatest |
|---|---|---|---|---|---|---|
| tt | 1.2 | 0.1 | 1.050 | 1.052 | 0.977 | 1.061 |
| tt | 1.2 | 0.5 | 1.013 | 1.016 | 0.972 | 1.056 |
| tt | 1.2 | 0.9 | 0.977 | 0.980 | 0.968 | 1.052 |
| ss_1v0_m40 | 1 | 0.1 | 0.891 | 0.893 | 0.796 | 0.901 |
| ss_1v0_m40 | 1 | 0.5 | 0.850 | 0.853 | 0.790 | 0.896 |
| ss_1v0_m40 | 1 | 0.9 | 0.803 | 0.814 | 0.782 | 0.890 |
| ss_1v0_125 | 1 | 0.1 | 0.871 | 0.873 | 0.788 | 0.881 |
| ss_1v0_125 | 1 | 0.5 | 0.831 | 0.835 | 0.784 | 0.876 |
| ss_1v0_125 | 1 | 0.9 | 0.791 | 0.796 | 0.779 | 0.871 |
| ff_1v4_m40 | 1.4 | 0.1 | 1.224 | 1.226 | 1.152 | 1.234 |
| ff_1v4_m40 | 1.4 | 0.5 | 1.188 | 1.190 | 1.148 | 1.230 |
| ff_1v4_m40 | 1.4 | 0.9 | 1.152 | 1.155 | 1.143 | 1.225 |
| ff_1v4_125 | 1.4 | 0.1 | 1.225 | 1.264 | 1.078 | 1.250 |
| ff_1v4_125 | 1.4 | 0.5 | 1.110 | 1.157 | 1.075 | 1.249 |
| ff_1v4_125 | 1.4 | 0.9 | 1.057 | 1.120 | 1.074 | 1.247 |
| sf_1v0_m40 | 1 | 0.1 | 0.892 | 0.894 | 0.812 | 0.903 |
| sf_1v0_m40 | 1 | 0.5 | 0.853 | 0.855 | 0.807 | 0.898 |
| sf_1v0_m40 | 1 | 0.9 | 0.813 | 0.816 | 0.803 | 0.892 |
| fs_1v0_m40 | 1 | 0.1 | 0.876 | 0.879 | 0.763 | 0.887 |
| fs_1v0_m40 | 1 | 0.5 | 0.834 | 0.840 | 0.756 | 0.882 |
| fs_1v0_m40 | 1 | 0.9 | 0.766 | 0.801 | 0.744 | 0.877 |

- The boost falls short of vdd, and more so at a higher source level, as expected when the boot capacitor shares its charge with the gate's parasitics. At ss_1v0_m40 S_in gets 0.89 V at 0.1 V and 0.80 V at 0.9 V. The least of all corners is 0.766 V for S_in (fs_1v0_m40, 0.9 V) and 0.744 V for S_ramp near the top of the ramp (fs_1v0_m40).
- The sections above drove the boosted gate at the source plus vdd, so the cell's on-resistance is higher than their boosted figures. We did not measure it in the cell.
- At ff_1v4_125 the S_in gate-source voltage moves by up to 63 mV during the sample phase (1.120 V to 1.057 V at 0.9 V).

Greatest gate to terminal voltage in searches 1 to 6, to drain or source and to bulk (the n-well at vdd for S_az1 and S_az2), in V:

| corner | vdd (V) | S_in d/s | S_in bulk | S_ramp d/s | S_ramp bulk | S_az1 d/s | S_az1 well | S_az2 d/s | S_az2 well | worst device of the cell | its greatest |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.2 | 1.258 | 1.884 | 1.254 | 1.928 | 1.606 | 1.938 | 1.577 | 1.940 | X33, g2 to vdd | 1.940 |
| ss_1v0_m40 | 1 | 1.072 | 1.714 | 1.073 | 1.759 | 1.344 | 1.365 | 1.223 | 1.381 | X47, tramp to vss | 1.759 |
| ss_1v0_125 | 1 | 1.064 | 1.704 | 1.065 | 1.743 | 1.402 | 1.440 | 1.281 | 1.455 | X47, tramp to vss | 1.743 |
| ff_1v4_m40 | 1.4 | 1.458 | 2.058 | 1.457 | 2.102 | 1.755 | 2.218 | 1.670 | 2.226 | X33, g2 to vdd | 2.226 |
| ff_1v4_125 | 1.4 | 1.436 | 2.033 | 1.435 | 2.060 | 1.804 | 2.094 | 1.591 | 2.098 | X33, g2 to vdd | 2.098 |
| sf_1v0_m40 | 1 | 1.067 | 1.719 | 1.067 | 1.763 | 1.540 | 1.605 | 1.336 | 1.610 | X47, tramp to vss | 1.763 |
| fs_1v0_m40 | 1 | 1.067 | 1.701 | 1.123 | 1.743 | 1.309 | 1.416 | 1.267 | 1.433 | X47, tramp to vss | 1.743 |

X33 is MAZ2 (S_az2) and X47 is the MOS boot capacitor of BRAMP, whose gate tramp sits at the bus plus the boost over the substrate. Search 0 is left out because it starts from the operating point, where g2 reaches 1.99 V to n2 at tt.

- Gate to drain or source stays at 1.46 V or less for S_in and S_ramp. It reaches 1.80 V for S_az1 at ff_1v4_125, with g1 at vdd (off) and n1 below vss after the ramp.
- Gate to bulk exceeds 1.8 V at tt and at the 1.4 V corners. The worst is 2.23 V from g2 to its n-well at ff_1v4_m40 just after the kick, and the S_in and S_ramp gates reach 2.06 V and 2.10 V above the substrate at the same corner. At the 1.0 V corners everything stays below 1.8 V.

### Settling of the bootstrap

Time from the phase edge (smp rising at 1 ns for S_in, rmp rising at 104 ns for S_ramp) until the gate stays within 5% of its level 20 ns after the edge, in ns. For S_in the source is constant, so gate and gate minus vin settle alike:

| corner | S_in 0.1 V | S_in 0.5 V | S_in 0.9 V | S_in, worst of 7 | S_ramp gate - bus, worst of 7 | S_ramp gate alone, worst of 7 |
|---|---|---|---|---|---|---|
| tt | 0.94 | 1.20 | 1.50 | 1.50 | 0.92 | 9.91 |
| ss_1v0_m40 | 1.97 | 3.88 | 9.81 | 11.23 | 1.90 | 11.22 |
| ss_1v0_125 | 1.79 | 2.98 | 5.05 | 5.07 | 1.67 | 11.46 |
| ff_1v4_m40 | 0.59 | 0.69 | 0.79 | 0.79 | 0.59 | 8.42 |
| ff_1v4_125 | 0.78 | 0.81 | 0.92 | 0.92 | 0.85 | 10.05 |
| sf_1v0_m40 | 1.72 | 2.27 | 3.11 | 3.12 | 1.75 | 11.24 |
| fs_1v0_m40 | 1.68 | 4.74 | 14.21 | 15.02 | 1.50 | 11.33 |

- S_in settles in 15.0 ns at worst (fs_1v0_m40, a 0.9 V search), long before it opens at 103 ns.
- S_ramp's gate minus bus settles in 1.90 ns at worst (ss_1v0_m40), before the ramp starts 3 ns after rmp. The gate alone takes 8 ns to 12 ns only because the bus starts to move at 107 ns and the gate follows it.
- Every boot capacitor is recharged before every search. At the phase edge tin and tramp are within 8 mV of vdd at every corner (1.392 V at ff_1v4_125), and every search of every corner has its hit.

### Negative gate drive

g1 (S_az1) and g2 (S_az2) in the 0.5 V search: the level when azk rises at 8 ns and at 20 ns, 50 ns and 99 ns, the gate-source voltage of MPE at 50 ns, the spread of the three levels over the seven searches, the time from the kick until the gate stays within 20 mV of its 50 ns level (worst of 7) and the lowest level (worst of 7). Levels in V:

| corner | gate | at the kick | 20 ns | 50 ns | 99 ns | MPE gate-source at 50 ns | spread (mV) | settling (ns) | lowest |
|---|---|---|---|---|---|---|---|---|---|
| tt | g1 | 0.013 | -0.500 | -0.459 | -0.421 | 0.459 | 23.4 | 29.51 | -0.738 |
| tt | g2 | 0.013 | -0.506 | -0.443 | -0.412 | 0.443 | 6.8 | 28.69 | -0.740 |
| ss_1v0_m40 | g1 | 0.464 | -0.317 | -0.335 | -0.336 | 0.335 | 14.2 | 6.74 | -0.365 |
| ss_1v0_m40 | g2 | 0.463 | -0.360 | -0.364 | -0.364 | 0.364 | 18.6 | 5.63 | -0.383 |
| ss_1v0_125 | g1 | 0.380 | -0.361 | -0.365 | -0.343 | 0.365 | 7.8 | 15.58 | -0.440 |
| ss_1v0_125 | g2 | 0.373 | -0.410 | -0.376 | -0.344 | 0.376 | 8.1 | 28.80 | -0.455 |
| ff_1v4_m40 | g1 | 0.000 | -0.471 | -0.448 | -0.416 | 0.448 | 33.9 | 28.84 | -0.818 |
| ff_1v4_m40 | g2 | 0.000 | -0.482 | -0.430 | -0.406 | 0.430 | 4.9 | 28.27 | -0.826 |
| ff_1v4_125 | g1 | 0.001 | -0.380 | -0.335 | -0.280 | 0.337 | 31.8 | 32.79 | -0.694 |
| ff_1v4_125 | g2 | 0.002 | -0.395 | -0.311 | -0.265 | 0.314 | 6.9 | 32.37 | -0.698 |
| sf_1v0_m40 | g1 | 0.054 | -0.443 | -0.409 | -0.381 | 0.409 | 13.1 | 25.51 | -0.605 |
| sf_1v0_m40 | g2 | 0.056 | -0.447 | -0.403 | -0.377 | 0.403 | 7.8 | 25.05 | -0.610 |
| fs_1v0_m40 | g1 | 0.444 | -0.330 | -0.354 | -0.355 | 0.354 | 8.5 | 14.54 | -0.416 |
| fs_1v0_m40 | g2 | 0.438 | -0.404 | -0.409 | -0.408 | 0.409 | 12.2 | 3.14 | -0.433 |

- At ss_1v0_m40 and fs_1v0_m40 g1 and g2 are still at 0.44 V to 0.46 V when the kick comes, and at 0.37 V to 0.38 V at ss_1v0_125. MPD and MPE have not discharged the kick capacitor in the 7 ns since az1 rose. The kick then ends at -0.37 V to -0.42 V and g1 holds -0.34 V (ss_1v0_m40) and -0.36 V (fs_1v0_m40) to the end of the phase. This is close to the -0.3 V that the sections above assumed at ss_1v0_m40.
- Where the gate starts from near 0 V it reaches -0.61 V to -0.83 V, and then rises through the whole phase. At ff_1v4_125 g1 is -0.335 V at 50 ns and -0.280 V at 99 ns, against the -0.8 V assumed above. With g1 below vss, MPD holds d1 at g1, so MPE (its gate on k1 at 0 V) sees -g1 between gate and source and conducts. With a standard-threshold MPE (below) the 99 ns level only moves from -0.280 V to -0.308 V, so part of the current presumably flows through the forward-biased n+ junctions on g1 and d1. We did not separate the currents.
- The auto-zero settles at every corner all the same. The bench's az_up_mv and az_down_mv are 0.082 mV or less (last table).

The bootstrap settles within the 100 ns auto-zero at every corner, at worst in 15.0 ns (S_in at fs_1v0_m40). The negative gate drive also comes within 20 mV of its 50 ns level inside the phase, at worst 32.8 ns after the kick (g1 at ff_1v4_125), but it is not held there and rises by another 55 mV until 99 ns. At ss_1v0_m40 and fs_1v0_m40 it settles within 7 ns and 15 ns, but only to about -0.35 V, because the pull-down has not finished before the kick.

We propose to widen MPD1, MPE1, MPD2 and MPE2 to 0.84 um. This is margin, not a fix: the auto-zero settles without it. We ran three what-ifs on copies of the netlist (only W, L or the model changes, the extracted junctions stay) and one with the kick moved in the bench:

```
.venv/bin/python doc/studies/vtc_switches/cell.py --size MPD=0.84/0.15 --size MPE=0.84/0.15 --out build/runs/switches_cell/pulldown_0v84
.venv/bin/python doc/studies/vtc_switches/cell.py --kick 20 --out build/runs/switches_cell/kick_20
.venv/bin/python doc/studies/vtc_switches/cell.py --svt MPE --out build/runs/switches_cell/mpe_svt
```

g1 at the kick and at 99 ns in the 0.5 V search, its lowest level of the seven searches (V), and the bench's auto-zero figures (mV):

| case | corner | at the kick | 99 ns | lowest | az_up_mv | az_down_mv |
|---|---|---|---|---|---|---|
| as drawn | ss_1v0_m40 | 0.464 | -0.336 | -0.365 | 0.082 | 0.043 |
| as drawn | fs_1v0_m40 | 0.444 | -0.355 | -0.416 | 0.082 | 0.017 |
| as drawn | ff_1v4_125 | 0.001 | -0.280 | -0.694 | 0.007 | 0.053 |
| MPD, MPE 0.84/0.15 | ss_1v0_m40 | 0.207 | -0.475 | -0.563 | 0.001 | 0.035 |
| MPD, MPE 0.84/0.15 | fs_1v0_m40 | 0.061 | -0.499 | -0.636 | 0.130 | 0.076 |
| MPD, MPE 0.84/0.15 | ff_1v4_125 | 0.000 | -0.252 | -0.591 | 0.004 | 0.044 |
| kick at 20 ns | ss_1v0_m40 | 0.015 | -0.520 | -0.685 | 0.016 | 27.566 |
| kick at 20 ns | fs_1v0_m40 | 0.005 | -0.549 | -0.703 | 0.112 | 0.037 |
| kick at 20 ns | ff_1v4_125 | 0.000 | -0.284 | -0.681 | 0.002 | 0.002 |
| MPE standard-threshold | ss_1v0_m40 | 0.728 | -0.126 | -0.156 | 4.776 | 1.683 |
| MPE standard-threshold | fs_1v0_m40 | 0.793 | -0.052 | -0.080 | 0.004 | 0.016 |
| MPE standard-threshold | ff_1v4_125 | 0.002 | -0.308 | -0.695 | 0.003 | 0.045 |

- The wider pull-down brings g1 to -0.475 V and -0.499 V at the cold corners, 0.14 V deeper, and costs 28 mV at ff_1v4_125. Its lowest level at ff_1v4_125 is 0.1 V less negative, and the S_az gate to well voltage drops to 2.04 V at ff_1v4_m40 and 1.99 V at ff_1v4_125 (tables.md of that run). There, however, the worst device at ff_1v4_125 is MPU1 (X31) with 2.18 V from az1 to m1, which we did not examine. The auto-zero figures stay at 0.13 mV or less.
- A later kick lets g1 reach 0 V at every corner, but S_az1 is then weak while rst (10 ns to 22 ns) pulls o1 up, and az_down_mv grows to 27.6 mV at ss_1v0_m40. The kick has to stay ahead of rst.
- A standard-threshold MPE cannot pull g1 down before the kick at the cold corners and makes things worse there.

### S_ramp over the ramp

S_ramp gate minus bus in the 0.5 V search at 110 ns, at 261 ns (the bus reaches 0.95 V at 260.2 ns) and at 300 ns, in V, and the droop:

| corner | 110 ns | 261 ns | 300 ns | droop 110 to 300 ns (mV) | of which 261 to 300 ns (mV) | droop 110 to 300 ns, worst of 7 (mV) |
|---|---|---|---|---|---|---|
| tt | 1.055 | 0.973 | 0.973 | 81.5 | 0.1 | 81.5 |
| ss_1v0_m40 | 0.894 | 0.793 | 0.804 | 90.7 | -11.2 | 90.9 |
| ss_1v0_125 | 0.875 | 0.786 | 0.787 | 87.8 | -1.3 | 87.8 |
| ff_1v4_m40 | 1.229 | 1.148 | 1.148 | 80.9 | 0.1 | 80.9 |
| ff_1v4_125 | 1.235 | 1.107 | 1.077 | 157.8 | 30.5 | 157.8 |
| sf_1v0_m40 | 0.897 | 0.808 | 0.808 | 88.3 | -0.2 | 88.4 |
| fs_1v0_m40 | 0.879 | 0.759 | 0.788 | 91.4 | -29.5 | 91.8 |

- At every corner but ff_1v4_125 the gate loses 81 mV to 91 mV while the bus rises and no more once it stops. We take this to be the charge sharing of the boost with the gate's parasitics. At ss_1v0_m40 and fs_1v0_m40 the gate still catches up with the bus after 261 ns.
- At ff_1v4_125 the droop is 158 mV, and 30.5 mV of it comes at the top of the ramp, which is leakage off the boosted node. With MC at 0.84/0.35 um (`--size MC=0.84/0.35`, the length before commit e84018b) the droop is 440.5 mV, 108.9 mV of it at the top, so MC's off current was most of it. With MXU at 0.42/0.35 um (`--size MXU=0.42/0.35`) it grows to 682.5 mV. We did not identify the rest.

### Node 1 during the ramp

The bench's figures for the 0.9 V search and the auto-zero, with the largest |mid| of S_az1 from 107 ns to 302 ns of the 0.9 V search:

| corner | lost_fc (fC) | n1_min_v (V) | az_up_mv | az_down_mv | mid (mV) |
|---|---|---|---|---|---|
| tt | -1.521 | -0.314 | 0.005 | 0.011 | 0.16 |
| ss_1v0_m40 | -0.920 | -0.257 | 0.082 | 0.043 | 0.19 |
| ss_1v0_125 | -0.963 | -0.340 | 0.056 | 0.017 | 1.40 |
| ff_1v4_m40 | -2.205 | -0.315 | 0.004 | 0.033 | 0.08 |
| ff_1v4_125 | -2.003 | -0.349 | 0.007 | 0.053 | 1.99 |
| sf_1v0_m40 | -1.141 | -0.319 | 0.004 | 0.007 | 0.11 |
| fs_1v0_m40 | -0.984 | -0.238 | 0.082 | 0.017 | 0.26 |

- mid stays within 2 mV of vss during the ramp at every corner.
- lost_fc is C1 times how far the plate has moved between the hold (102.8 ns) and node 1's return to its held level. At ff_1v4_125 it is -2.00 fC. For scale, the 1.0 uA to 1.5 uA that a single S_az1 of W = 2 um leaked at ff_1v4_125 would take about 150 fC to 220 fC off node 1 in the 149 ns from the hold to the 0.9 V crossing.
- lost_fc is -2.21 fC at ff_1v4_m40 and -0.92 fC at ss_1v0_m40, where the switches leak little, so leakage is not the main part of it at ff_1v4_125 either. We did not split it further.

## What was not run

- The first search with empty boost capacitors (R7), which doc/studies/vtc_power_up covers. In the sections before "In the cell" the boosted gate is ideal.
- S_az2 alone (its on-resistance, injection and leakage), and the judgement of R2 and R3. The cell runs give the bench's auto-zero and node 1 figures at all seven locked corners, sf_1v0_m40 included, but this study does not weigh them against those findings.
- For the switches alone, any corner other than ss_1v0_m40 and ff_1v4_125 and any gate edge other than 10 ns. The charge drawn when a switch closes was not measured on its own. In the cell it is part of the bench's figures.
- The on-resistance, injection and leakage of the switches at the cell's own gate levels, which are below the ideal ones (see "Boosted gate" and "Negative gate drive").
- The currents that discharge g1 and g2 after the kick, the device that leaks the S_ramp gate at ff_1v4_125, and the parts of lost_fc.
- Mismatch in the cell, and wiring resistance. The extracted netlist holds capacitance only, and the bus and vin are ideal sources.
- Any of the what-if changes drawn and extracted. The what-ifs keep the junctions of the drawn devices.
- n1 above vdd after the crossing, where the p+ diffusion of S_az1 in its n-well at vdd is forward biased.
- Leakage mismatch, and any mismatch other than the kit's threshold and MIM area terms.
- S_az1 with a longer channel or a standard-threshold device.
- Layout for the switches alone. Their junctions are estimates from W, with no wiring.

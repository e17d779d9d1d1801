# or_node sizing

or_node is a footed domino OR that drives y, followed by a NAND mutual-exclusion latch that records which of a and b arrived first. Each latch output reaches its grant (ga, gb) through a filter and two inverters. A weak pull, gated by the strobe and by y, settles a latch that is still balanced when the strobe rises, and a dummy pair on o2 keeps the latch symmetric. This is the fix for finding R5 in the Design review of the WTA16 plan (section "First review").

The first sizes came from hand calculations at ss, -40 C, 1.0 V, and every figure of this note was checked in ngspice 45 on them. The sizing engine has since resized the input, foot, y driver, latch, NAND input, filter, grant buffer and keeper devices for the worst corner of the whole grid, with the diffusion that the layout draws (the study "or_node sized by the engine"). The description now holds the engine's sizes. The tables and calculations below are for the hand sizes listed under "Devices", and the engine's study gives the figures of the sized cell.

Every device is a single-finger lvt device, and each instance is the device name with X in front (XMPRE, XMKEEP and so on). The hand calculations use a schematic without diffusion area or perimeter, so the model adds no junction capacitance there. A run with estimated diffusion is given under "Diffusion".

## Devices

The hand sizes, before the engine resized the cell.

| Device | Type | d | g | s | b | W (um) | L (um) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| MPRE | pfet lvt | x | preb | vdd | vdd | 0.84 | 0.35 |
| MKEEP | pfet lvt | x | y | vdd | vdd | 0.42 | 1.0 |
| MA | nfet lvt | x | a | f | vss | 2.0 | 0.15 |
| MB | nfet lvt | x | b | f | vss | 2.0 | 0.15 |
| MFOOT | nfet lvt | f | eval | vss | vss | 1.5 | 0.15 |
| MYP | pfet lvt | y | x | vdd | vdd | 2.0 | 0.35 |
| MYN | nfet lvt | y | x | vss | vss | 0.42 | 0.15 |
| MLPA | pfet lvt | o1 | a | vdd | vdd | 0.42 | 0.35 |
| MLPA2 | pfet lvt | o1 | o2 | vdd | vdd | 1.5 | 0.35 |
| MLNA2 | nfet lvt | o1 | o2 | n1 | vss | 0.42 | 0.35 |
| MLNA | nfet lvt | n1 | a | vss | vss | 0.84 | 0.15 |
| MLPB | pfet lvt | o2 | b | vdd | vdd | 0.42 | 0.35 |
| MLPB2 | pfet lvt | o2 | o1 | vdd | vdd | 1.5 | 0.35 |
| MLNB2 | nfet lvt | o2 | o1 | n2 | vss | 0.42 | 0.35 |
| MLNB | nfet lvt | n2 | b | vss | vss | 0.84 | 0.15 |
| MFPA | pfet lvt | g1 | o1 | o2 | vdd | 0.84 | 0.35 |
| MFNA | nfet lvt | g1 | o1 | vss | vss | 0.42 | 0.15 |
| MFPB | pfet lvt | g2 | o2 | o1 | vdd | 0.84 | 0.35 |
| MFNB | nfet lvt | g2 | o2 | vss | vss | 0.42 | 0.15 |
| MGA1P | pfet lvt | g1n | g1 | vdd | vdd | 0.42 | 0.35 |
| MGA1N | nfet lvt | g1n | g1 | vss | vss | 0.84 | 0.15 |
| MGA2P | pfet lvt | ga | g1n | vdd | vdd | 1.5 | 0.35 |
| MGA2N | nfet lvt | ga | g1n | vss | vss | 0.42 | 0.15 |
| MGB1P | pfet lvt | g2n | g2 | vdd | vdd | 0.42 | 0.35 |
| MGB1N | nfet lvt | g2n | g2 | vss | vss | 0.84 | 0.15 |
| MGB2P | pfet lvt | gb | g2n | vdd | vdd | 1.5 | 0.35 |
| MGB2N | nfet lvt | gb | g2n | vss | vss | 0.42 | 0.15 |
| MTS | nfet lvt | o1 | strobe | t1 | vss | 0.42 | 1.0 |
| MTY | nfet lvt | t1 | y | vss | vss | 0.42 | 0.5 |
| MDS | nfet lvt | o2 | vss | t2 | vss | 0.42 | 1.0 |
| MDY | nfet lvt | t2 | y | vss | vss | 0.42 | 0.5 |

In each NAND the feedback device is placed next to the output (MLNA2 at o1, MLNB2 at o2) and the input device next to vss. When b has won and a arrives later, MLNA2 is already off, so n1 discharges without sharing charge onto o1.

The latch nfets gated by the other output use L = 0.35 um. The lvt nfet has a strong reverse short-channel effect, and at ss, -40 C its threshold is 0.586 V at L = 0.35 um against 0.658 V at L = 0.15 um (`doc/studies/or_node_sizing/run.sh ss -40 1.0`). In a sweep of the latch sizes with `doc/studies/or_node_sizing/explore/sweep.sh tau TAG ss -40 1.0 DEVICE=W:L ...`, this gave the lowest tau at ss, -40 C, 1.0 V. It was 0.94 ns before the filter pfets were widened, against 1.7 ns for the best combination with L = 0.15 um nfets.

The length of the tie pull is split between MTS and MTY. With all of it in MTS (L = 4 um), the channel charge that MTS releases into o1 when the strobe falls pulled o1 down by 0.2 V (`doc/studies/or_node_sizing/explore/sweep.sh droop TAG ss -40 1.0 DEVICE=W:L ...`). With all of it in MTY, the gates of MTY and MDY load y.

## Running the study

The decks and scripts are in doc/studies/or_node_sizing/. Every command below is run from the repository root after `make` has built build/spice/or_node.spice, with `PDK_ROOT` set. The scripts work in a temporary folder and leave nothing in the repository.

| Command | What it prints |
| --- | --- |
| `doc/studies/or_node_sizing/run.sh CORNER TEMP VDD [SUBCKT]` | every `name = value` line of or_node_tb.sp, or_node_tau.sp, or_node_keeper.sp and device_char.sp, in that order, on build/spice/or_node.spice or on SUBCKT (about a minute per corner) |
| `doc/studies/or_node_sizing/extra_checks.sh` | the unclamped tie with tighter tolerances, and the latch tau at 1.0, 1.2 and 1.4 V, both at ss, -40 C |
| `doc/studies/or_node_sizing/explore/sweep.sh stages TAG CORNER TEMP VDD [DEVICE=W:L ...]` | delays of each stage inside the node (d_x, d_y, d_o1, d_g1, d_g1n, d_ga) |
| `doc/studies/or_node_sizing/explore/sweep.sh tau TAG CORNER TEMP VDD [DEVICE=W:L ...]` | latch tau from the operating point |
| `doc/studies/or_node_sizing/explore/sweep.sh droop TAG CORNER TEMP VDD [DEVICE=W:L ...]` | o1 of a node decided for b, during and after the strobe |

The explore scripts resize the listed devices in a copy of build/spice/or_node.spice and were used for the size sweeps.

The figures of this note were made on the hand sizes. build/spice/or_node.spice now holds the engine's sizes, so the same commands give the figures of the sized cell, and the hand-sized description is the one of commit 795d205.

## Device constants

The hand calculations use the constants below, which device_char.sp prints as the last deck of `doc/studies/or_node_sizing/run.sh ss -40 1.0`, `doc/studies/or_node_sizing/run.sh tt 27 1.2`, `doc/studies/or_node_sizing/run.sh ff -40 1.4` and `doc/studies/or_node_sizing/run.sh ff 125 1.4`. Thresholds are constant-current thresholds at 100 nA times W/L.

| Quantity | ss, -40 C, 1.0 V | tt, 27 C, 1.2 V | ff, -40 C, 1.4 V | ff, 125 C, 1.4 V |
| --- | --- | --- | --- | --- |
| nfet on current, L 0.15, per um | 85.7 uA | 219 uA | 422 uA | 349 uA |
| pfet on current, L 0.35, per um | 22.1 uA | 61.8 uA | 116 uA | 113 uA |
| nfet threshold, L 0.15, Vds = VDD | 0.658 V | 0.531 V | 0.506 V | 0.369 V |
| nfet threshold, L 0.35, Vds = VDD/2 | 0.586 V | 0.498 V | 0.518 V | 0.388 V |
| pfet threshold, L 0.35, Vds = VDD/2 | 0.525 V | 0.265 V | 0.280 V | -0.044 V |
| nfet subthreshold slope, d ln(I)/dVgs | 29.4 /V | 24.8 /V | 31.8 /V | 17.3 /V |
| nfet gate capacitance on, L 0.15, per um | 0.72 fF | 0.74 fF | 0.76 fF | 0.75 fF |
| pfet gate capacitance on, L 0.35, per um | 2.20 fF | 2.27 fF | 2.30 fF | 2.29 fF |
| nfet and pfet gate capacitance at VDD/2, per um | 0.44 and 0.82 fF | 0.66 and 2.42 fF | 0.76 and 2.69 fF | 0.77 and 2.74 fF |
| gate-drain capacitance off, nfet and pfet, per um | 0.23 and 0.02 fF | 0.23 and 0.02 fF | 0.24 and 0.02 fF | 0.24 and 0.02 fF |
| MKEEP current, full drive | 1.79 uA | 7.89 uA | 17.1 uA | 16.9 uA |
| MTS and MTY stack current, drain at VDD | 6.77 uA | 14.4 uA | 33.6 uA | 21.3 uA |

The slope of 29.4 /V at -40 C gives n = 1/(29.4 x 20.1 mV) = 1.69, so n Vt = 34 mV. In this PDK the sf section has the strong nfet and the weak pfet, 158 and 19.2 uA/um at -40 C, 1.0 V (`doc/studies/or_node_sizing/run.sh sf -40 1.0`). The fs section is the reverse, with 84.0 and 45.8 uA/um (`doc/studies/or_node_sizing/run.sh fs -40 1.0`).

## Hand calculations against simulation

### Input to y delay

Node x carries the gate of MYP (2.0 x 2.20 = 4.40 fF), the gate of MYN (0.42 x 0.72 = 0.30 fF) and the drain overlap of MA and MB (4.0 x 0.23 = 0.92 fF), so Cx = 5.6 fF. The foot limits the pull-down. Treating MFOOT and MA as series conductances gives I = 85.7 uA x 1/(1/1.5 + 1/2.0) = 73 uA, and we took 85 uA because short devices in series lose less than resistors do. Then tx = Cx (VDD/2) / I = 5.6 fF x 0.5 V / 85 uA = 33 ps. The input needs another 8 ps to climb from 0.5 V to the 0.658 V threshold on a 50 ps edge, so tx = 41 ps.

Node y carries 5 fF of parent input, the MKEEP gate (0.42 x 2.20 x 1.0/0.35 = 2.64 fF), the MTY and MDY gates (2 x 0.42 x 0.72 x 0.5/0.15 = 2.02 fF) and about 0.15 fF of drain overlap, so Cy = 9.8 fF. MYP gives 2.0 x 22.1 = 44 uA, so ty = 9.8 fF x 0.5 V / 44 uA = 111 ps. We added 35 ps because MYP reaches full drive only after x has fallen. This gives ty = 146 ps and a calculated a to y delay of 187 ps.

The first two rows below are d_x and d_y of `doc/studies/or_node_sizing/explore/sweep.sh stages base ss -40 1.0` and `doc/studies/or_node_sizing/explore/sweep.sh stages base tt 27 1.2`. The other rows come from `doc/studies/or_node_sizing/run.sh ss -40 1.0` and `doc/studies/or_node_sizing/run.sh tt 27 1.2`.

| Figure | Calculated | ss, -40 C, 1.0 V | tt, 27 C, 1.2 V |
| --- | --- | --- | --- |
| a to x, 50 % to 50 % | 41 ps | 53.5 ps | 31.7 ps |
| x to y | 146 ps | 152.9 ps | 82.7 ps |
| a to y (d_a_y) | 187 ps | 206.4 ps | 114.4 ps |
| b to y (d_b_y) | | 206.4 ps | 114.4 ps |
| a to ga, a alone (d_a_ga) | | 767.8 ps | 397.7 ps |
| 4 x d_a_y + d_a_ga (tree_path) | | 1.59 ns | 0.86 ns |

At ss the grant path splits into 189 ps for o1 to fall, 281 ps for the filter, 145 ps for g1n and 152 ps for ga (d_o1, d_g1, d_g1n and d_ga of the same sweep.sh stages run). The input capacitance of a, taken as the charge drawn on its edge divided by VDD (c_in_a of run.sh), is 4.10 fF at ss and 4.79 fF at tt. This agrees with the 5 fF used as the parent load.

### Foot

With the series-conductance model, a second input raises the pull-down current by (1/1.5 + 1/2.0) / (1/1.5 + 1/4.0) = 1.27. Only the x stage speeds up, by at most 41 ps x (1 - 1/1.27) = 8.7 ps. The gate-drain overlap of the second input (2.0 x 0.23 = 0.46 fF) also couples about 0.46 fC into x, which costs 0.46 fC / 85 uA = 5.4 ps. We therefore expected both inputs together to be about 3 ps faster than one. The simulated difference is foot_skew = d_ab_y - d_a_y, given for every corner under "Results at every corner". It lies between -4.2 ps and +1.1 ps.

### Latch regeneration

At the metastable point both latch devices are below threshold at ss, -40 C, 1.0 V, because 0.586 V + 0.525 V exceeds VDD. With I = 100 nA x (W/L) x exp(Vov / n Vt), equating MLNA2 (W/L = 1.2) and MLPA2 (W/L = 4.29) gives exp((2 Vm - 1.061 V) / 34 mV) = 3.57. So Vm = 0.552 V and I = 0.12 uA x exp(-34 mV / 34 mV) = 44 nA, and gm = 2 I / (n Vt) = 2.6 uS. The node carries the MLPB2 gate (1.5 x 0.82 = 1.23 fF), the MFPA gate (0.84 x 0.82 = 0.69 fF), the MLNB2 gate (0.42 x 0.44 x 0.35/0.15 = 0.43 fF), the MFNA gate (0.18 fF) and about 0.25 fF of nfet drain overlap. That is C = 2.8 fF, and about 3.0 fF for the differential mode. The calculated tau is 3.0 fF / 2.6 uS = 1.15 ns.

or_node_tau.sp finds the metastable point by .op with a and b high, holds o1 and o2 there with voltage sources and reads the self and cross admittances at 10 MHz. Then tau = (C11 - C12) / (G12 - G11). The same deck injects 2 aC into a free copy and fits the growth of |o1 - o2| from 2 mV to 20 mV. The simulated columns come from `doc/studies/or_node_sizing/run.sh ss -40 1.0` and `doc/studies/or_node_sizing/run.sh tt 27 1.2`.

| Figure | Calculated | ss, -40 C, 1.0 V | tt, 27 C, 1.2 V |
| --- | --- | --- | --- |
| Vm (vm) | 0.552 V | 0.558 V | 0.705 V |
| current in each half (i_meta) | 44 nA | 94 nA | 4.67 uA |
| gm_n + gm_p, simulated as the cross admittance (gm_cross) | 2.6 uS | 4.29 uS | 77.2 uS |
| differential capacitance (c_diff) | 3.0 fF | 4.23 fF | 6.45 fF |
| tau from .op (tau_ac) | 1.15 ns | 1.036 ns | 88.1 ps |
| tau from transient fit (tau_tran) | | 1.035 ns | 87.7 ps |

The 60 ps aim is missed by a factor of 17 at ss, -40 C, 1.0 V. A subthreshold latch gives gm / C = I / (n Vt C), and widening the devices raises I and C together. Reaching 60 ps would take 70 uS from 4.2 fF, about 1.2 uA in each half at the same capacitance. With the same sizes at ss, -40 C, tau is 189 ps at 1.2 V and 80 ps at 1.4 V (`doc/studies/or_node_sizing/extra_checks.sh`).

Widening MFPA and MFPB from 0.42 to 0.84 um cost 10 % in tau (0.94 to 1.04 ns) and bought 100 ps on the grant path. The narrow figures come from `doc/studies/or_node_sizing/explore/sweep.sh tau narrow ss -40 1.0 MFPA=0.42:0.35 MFPB=0.42:0.35` and `doc/studies/or_node_sizing/explore/sweep.sh stages narrow ss -40 1.0 MFPA=0.42:0.35 MFPB=0.42:0.35`, compared with the same two scripts run with no DEVICE=W:L arguments.

### Keeper

Hold is checked at ff, 125 C, 1.4 V. With the inputs low and x at VDD, the two input nfets leak 2 x 100 nA x (2.0/0.15) x exp(-0.369 x 17.3) = 4.5 nA. MKEEP supplies 16.9 uA at full drive, a margin above 1000. Without the keeper, x would fall from 1.4 V to the 0.83 V inverter trip in 5.6 fF x 0.57 V / 13.3 nA = 240 ns with the simulated leakage, short of 300 ns. Note that the pfet threshold at this corner is below zero (-0.044 V), so once x droops by VDD/2, MPRE (W/L = 2.4) returns more than 0.24 uA to it.

The ratio is checked at ss, -40 C, 1.0 V. MKEEP gives 1.79 uA against about 85 uA from the pull-down, which is 2 %. Taking the stack as 0.5 V / 85 uA = 5.9 kOhm, x settles near 1.79 uA x 5.9 kOhm = 11 mV. The weakest ratio is at fs, -40 C, 1.0 V, where MKEEP gives 5.6 uA against 84 uA per um of nfet (`doc/studies/or_node_sizing/run.sh fs -40 1.0`).

The simulated figures below come from or_node_keeper.sp in `doc/studies/or_node_sizing/run.sh ff 125 1.4` and, for x_ratio at ss, `doc/studies/or_node_sizing/run.sh ss -40 1.0`.

| Figure | Calculated | Simulated |
| --- | --- | --- |
| leakage into x, ff, 125 C, 1.4 V (i_leak) | 4.5 nA | 13.3 nA |
| lowest x over 300 ns, ff, 125 C, 1.4 V (x_hold_min) | above 1.399 V | 1.398 V, reached at the eval edge |
| inverter trip of x, ff, 125 C, 1.4 V (x_trip) | | 0.831 V |
| x with a high and MKEEP fully on, ss, -40 C, 1.0 V (x_ratio) | about 11 mV | 3.9 mV |
| x_ratio at the worst corner (ff, 125 C, 1.4 V) | | 22.8 mV |

### Tie pull

On a node decided for b, MLPA2 holds o1 high in its linear region with R = Vov / (2 Idsat). The calculated droop is that resistance times the current of the tie stack.

- ss, -40 C, 1.0 V. Vov = 0.475 V and Idsat = 1.5 x 22.1 = 33 uA give R = 7.2 kOhm. With 6.77 uA from the stack the droop is 49 mV.
- ff, -40 C, 1.4 V. Vov = 1.12 V and Idsat = 1.5 x 116 = 174 uA give R = 3.2 kOhm. With 33.6 uA the droop is 108 mV.

The NAND trip point is taken as the latch switching point Vm. The simulated figures are tie_droop_dc, tie_droop_peak, bfirst_o1_min, vm and bfirst_o2_max of each run. The peak includes the charge that MTS releases into o1 when the strobe falls.

| Run | Calculated droop | Droop, DC | Droop, peak | Lowest o1 | Trip point Vm | Highest o2 |
| --- | --- | --- | --- | --- | --- | --- |
| `doc/studies/or_node_sizing/run.sh ss -40 1.0` | 49 mV | 60.9 mV | 80.8 mV | 0.919 V | 0.558 V | 14.6 mV |
| `doc/studies/or_node_sizing/run.sh ff -40 1.4` | 108 mV | 107.0 mV | 115.4 mV | 1.285 V | 0.783 V | 22.8 mV |
| `doc/studies/or_node_sizing/run.sh sf -40 1.0` (worst) | | 113.5 mV | 129.4 mV | 0.871 V | 0.481 V | 15.7 mV |

On a balanced latch each half carries only 94 nA at Vm, so the few uA of the tie stack set the pace rather than regeneration. With about 5 uA in the stack at o1 = Vm, moving o1 by 0.3 V takes 2.8 fF x 0.3 V / 5 uA = 0.17 ns. The filter and buffers add about 0.58 ns (from the stage delays above), so we calculated 0.75 ns from strobe to ga. The clamped tie (d_strobe_ga_held) measured 925 ps in `doc/studies/or_node_sizing/run.sh ss -40 1.0` and 467 ps in `doc/studies/or_node_sizing/run.sh tt 27 1.2`, well inside the 20 ns strobe.

### Grants

The filter passes o2 onto g1 only when o2 - o1 exceeds the pfet threshold (0.525 V at ss, -40 C), and two inverters restore full levels. In every case at every corner the winning grant settles at VDD, printed to five digits by `doc/studies/or_node_sizing/run.sh` at that corner. The losing grant is in the table below, from `doc/studies/or_node_sizing/run.sh tt 27 1.2`, `doc/studies/or_node_sizing/run.sh ss -40 1.0` and `doc/studies/or_node_sizing/run.sh ff 125 1.4`.

| Figure | tt, 27 C, 1.2 V | ss, -40 C, 1.0 V | ff, 125 C, 1.4 V (worst) |
| --- | --- | --- | --- |
| losing grant at 79.9 ns | 0.014 mV | below 0.001 mV | 2.9 mV |
| peak of the losing grant, 12 to 80 ns | 0.061 mV | 0.024 mV | 3.1 mV |
| peak of min(ga, gb) in any case | 0.050 mV | 0.037 mV | 3.0 mV |

The higher figures at ff, 125 C come from pfet leakage. While the clamped latch is held balanced, both grants stay low.

## Testbench cases

or_node_tb.sp places one or_node per case, each with 5 fF on y, ga and gb. It prints y, ga and gb at 39.9 ns, before the strobe, and at 79.9 ns, after it, and a pass line per case. A case passes when every level that must be high is above 0.9 VDD and every level that must be low is below 0.1 VDD. The ab and tie cases share one instance.

| Case | Stimulus | tt, 27 C, 1.2 V | ss, -40 C, 1.0 V |
| --- | --- | --- | --- |
| a | a alone | pass | pass |
| b | b alone | pass | pass |
| ab | a and b together, y rises | pass | pass |
| alead | a 200 ps before b, ga wins | pass | pass |
| blead | b 200 ps before a, gb wins | pass | pass |
| tie | a and b together, ga after the strobe | pass | FAIL |
| held | as tie, with the latch clamped balanced until the strobe | pass | pass |
| bfirst | b, then a 2 ns later, then the strobe | pass | pass |
| none | no input | pass | pass |

The two columns come from `doc/studies/or_node_sizing/run.sh tt 27 1.2` and `doc/studies/or_node_sizing/run.sh ss -40 1.0`. In the runs at the other five corners (listed under "Results at every corner") every case passes except tie, which fails at ff, 125 C, 1.4 V and fs, -40 C, 1.0 V.

The unclamped tie does not test the tie pull. Its two halves are identical, so rounding in the simulator seeds the imbalance, and o1 and o2 still agreed to seven digits at 16 ns (tie_o1_16n and tie_o2_16n of `doc/studies/or_node_sizing/run.sh ss -40 1.0`). With tau near 1 ns the seed grows to a full swing in about 20 ns, and the latch settles before the strobe rises at 40 ns. It settled toward a at tt, sf, ss 125 C and ff -40 C, and toward b at ss -40 C, ff 125 C and fs. During the study, an earlier edit of the testbench that did not touch this instance flipped the ss result from a to b. With reltol 1e-5, vntol 1e-9 and abstol 1e-14 the ss case still settled toward b (`doc/studies/or_node_sizing/extra_checks.sh`).

In silicon, thermal noise plays the same part. A true tie is decided at random within a few tau, and the strobe only breaks ties that are still open when it rises. What the design does guarantee is that exactly one grant rises. To test the tie pull itself, the held case shorts o1 to o2 with an ideal switch until 40 ns.

The project's pytest bench for the same cases is benches/or_node.sp, run by tests/test_or_node.py in `make check` at tt and at ss, -40 C, 1.0 V. It checks the unclamped tie for exactly one grant and the held case for ga.

## Results at every corner

| Run | d_a_y | d_a_ga | tree_path | foot_skew | tau_ac | Tie pull droop, peak | Cases |
| --- | --- | --- | --- | --- | --- | --- | --- |
| `doc/studies/or_node_sizing/run.sh tt 27 1.2` | 114.4 ps | 397.7 ps | 0.86 ns | -1.6 ps | 88.1 ps | 86.4 mV | all pass |
| `doc/studies/or_node_sizing/run.sh ss -40 1.0` | 206.4 ps | 767.8 ps | 1.59 ns | -0.6 ps | 1.036 ns | 80.8 mV | tie fails |
| `doc/studies/or_node_sizing/run.sh ff 125 1.4` | 85.8 ps | 295.4 ps | 0.64 ns | -1.9 ps | 74.9 ps | 100.9 mV | tie fails |
| `doc/studies/or_node_sizing/run.sh sf -40 1.0` | 184.1 ps | 593.4 ps | 1.33 ns | +1.1 ps | 614 ps | 129.4 mV | all pass |
| `doc/studies/or_node_sizing/run.sh fs -40 1.0` | 172.5 ps | 693.1 ps | 1.38 ns | -4.2 ps | 177 ps | 56.2 mV | tie fails |
| `doc/studies/or_node_sizing/run.sh ss 125 1.0` | 203.5 ps | 801.1 ps | 1.62 ns | -3.1 ps | 170 ps | 68.0 mV | all pass |
| `doc/studies/or_node_sizing/run.sh ff -40 1.4` | 71.2 ps | 223.5 ps | 0.51 ns | -1.7 ps | 50.2 ps | 115.4 mV | all pass |

## Crossings

The shortest bench of or_node is benches/or_node.sp, the pytest bench. We ran it once outside CI on the schematic at the crossings that the supply and temperature ranges allow, with `python3 doc/studies/or_node_sizing/crossings.py` from the repository root (the .venv interpreter, after `make`). The cases are the same as in tests/test_or_node.py. Here foot skew is the delay with both inputs less the delay with a alone, as in the study, and strobe droop is the fall of o1 on a node decided for b while the strobe is high.

| corner | a to y | a to ga | foot skew | strobe droop | cases |
|---|---|---|---|---|---|
| ff, 125 C, 1.0 V | 138 ps | 515 ps | -2.3 ps | 70 mV | pass |
| ff, -40 C, 1.0 V | 128 ps | 447 ps | -1.4 ps | 76 mV | pass |
| ss, 125 C, 1.4 V | 114 ps | 419 ps | -1.8 ps | 91 mV | pass |
| ss, -40 C, 1.4 V | 97 ps | 322 ps | -1.1 ps | 107 mV | pass |
| sf, 125 C, 1.0 V | 171 ps | 579 ps | -1.0 ps | 87 mV | pass |
| fs, 125 C, 1.0 V | 176 ps | 762 ps | -4.7 ps | 58 mV | pass |
| sf, -40 C, 1.4 V | 91 ps | 266 ps | -1.0 ps | 150 mV | pass |
| fs, -40 C, 1.4 V | 81 ps | 289 ps | -1.9 ps | 89 mV | pass |
| ss, -40 C, 1.0 V | 206 ps | 768 ps | -0.6 ps | 81 mV | pass |
| ss, 125 C, 1.0 V | 204 ps | 801 ps | -3.1 ps | 68 mV | pass |
| ff, 125 C, 1.4 V | 86 ps | 295 ps | -1.9 ps | 101 mV | pass |
| ff, -40 C, 1.4 V | 71 ps | 224 ps | -1.7 ps | 115 mV | pass |
| sf, -40 C, 1.0 V | 184 ps | 593 ps | +1.1 ps | 129 mV | pass |
| fs, -40 C, 1.0 V | 172 ps | 693 ps | -4.2 ps | 56 mV | pass |

Every case passes at every crossing, so nothing is listed under thorn:crossings for or_node. The cell has no passive device, so there is no passive-against-transistor crossing. The run was on the schematic, not on the extracted netlist.

## Diffusion

with_diffusion.py adds a diffusion area of 0.29 um times W on each side of every device, with the matching perimeter, and writes the result as or_node_diffusion.sp into the folder it is given.

```
folder=$(mktemp -d)
python3 doc/studies/or_node_sizing/with_diffusion.py "$folder"
doc/studies/or_node_sizing/run.sh ss -40 1.0 "$folder/or_node_diffusion.sp"
doc/studies/or_node_sizing/run.sh tt 27 1.2 "$folder/or_node_diffusion.sp"
```

| Corner | d_a_y | d_a_ga | tree_path | foot_skew | tau_ac |
| --- | --- | --- | --- | --- | --- |
| ss, -40 C, 1.0 V | 240.0 ps | 905.1 ps | 1.87 ns | -5.5 ps | 1.34 ns |
| tt, 27 C, 1.2 V | 126.7 ps | 450.5 ps | 0.96 ns | -3.3 ps | 104 ps |

Every case passes in both runs. In the ss run the unclamped tie was still balanced at 39.9 ns (o1 at 0.557 V) and the strobe sent it to a. Wiring is not included, and once diffusion is counted the 2 ns path at ss has 0.13 ns of margin left.

## Open items

The tau and path figures in the items below are for the hand sizes on the schematic. With the engine's sizes and the drawn diffusion, tau at ss, -40 C, 1.0 V is 2.13 ns and three levels and a grant take 1.714 ns (the study "or_node sized by the engine").

- Tau at ss, -40 C, 1.0 V is 1.04 ns. The latch is below threshold there, and no sizing of this topology closes a 60 ps aim at 1.0 V, because a wider latch gains current and capacitance together.
- The unclamped exact tie is decided by rounding before the strobe, so the strobe test relies on a clamp that exists only in the bench (the held case). In silicon, noise decides such a tie, and ga after the strobe is not guaranteed for it.
- The four-level path (tree_path) at ss, -40 C, 1.0 V is 1.59 ns without junction capacitance and 1.87 ns with estimated diffusion. This leaves little of the 2 ns latency limit of WTA16 for wiring.
- MTS and MDS (L = 1.0 um) fall in a model bin whose Eta0 is slightly negative at ss, and ngspice warns "Eta0 = -0.000203428 is negative" for them in `doc/studies/or_node_sizing/run.sh ss -40 1.0`. run.sh prints only `name = value` lines and errors, so the warning does not appear in its output.

# Second review, cases 1 to 5

We checked each case against the plan's own numbers. Cases 1 and 2 use a stand-in for stage 1 of the vtc comparator, case 5 uses the kit's MIM model, and cases 3 and 4 are reasoned only. None of the cells involved exists yet, so every figure below comes from a stand-in or a hand calculation. No figure here is for the real cell.

The stand-in is one current-biased inverter with these parts:

- input device nfet_01v8_lvt, W = 2 um, L = 0.5 um, gate on node 1
- load pfet_01v8_lvt, L = 1 um, mirrored 1:1 from an ideal current source (W = 2 um at 1 uA, W = 20 um at 10 uA so that the load keeps its headroom at 1.0 V)
- C1 = 400 fF (ideal capacitor) from the plate to node 1, 10 fF of wiring on node 1 and 25 fF on the output for C2 and wiring
- drain junctions drawn with ad = 0.29 W
- S_az1 as an ideal switch (1 kohm on, 1 Tohm off), and the plate driven by an ideal source in place of S_in, S_ramp and the ramp bus

Stage 2, stage 3, the real switches and their injection, and any layout are absent.

## Running

`./run.sh` runs every deck in about 2 minutes with at most two ngspice processes, and `./run.sh 1`, `./run.sh 2` or `./run.sh 5` runs one case. Each run writes its deck and log to runs/ under a name that gives the corner, supply, temperature and load current, and summary.txt collects the figures. The decks are plain ngspice and run at tt, 27 C, 1.2 V as written. run.sh edits the `.lib` section, `.temp` and the `.param` lines for each variant.

| deck | case | what it measures |
|---|---|---|
| az_step.sp | 1 | search 1 at vfirst, then auto-zero of search 2 at vsecond, residual after 100 ns, time to settle within 0.1 mV and C/gm at the trip point |
| stage_noise.sp | 2 | operating point gm, input-referred noise from `.noise`, time from the input crossing to a 20 mV move of the stage output |
| noise_tran.sp, jitter.py | 2 | spread of that crossing time over 300 searches with a white noise source in series with the gate |
| mim_slope.sp | 5 | slope of a 2 pF cap_mim_m3_1 and a 50 fF unit charged by fixed currents |

## Case 1. Auto-zero after a full-span step

The case holds, and it is worse than stated. With 1 uA, stage 1 cannot settle a full-span step in either direction within 100 ns.

We ran az_step.sp (`./run.sh 1`). Search 1 auto-zeroes for 1 us at vfirst, the bus is clamped at 0 V and then ramps to 0.95 V in 195 ns, and auto-zero of search 2 starts with the plate at vsecond. The residual is node 1 at the end of the 100 ns minus node 1 after 2 us more of auto-zero. The divider ratio k, taken from the clamp step, was 0.955 to 0.968 in every run.

| corner | load | step (V) | trip point (V) | node 1 min (V) | residual at 100 ns (mV) | within 0.1 mV after (ns) |
|---|---|---|---|---|---|---|
| ss, -40 C, 1.0 V | 1 uA | 0.90 to 0.10 | 0.584 | -0.179 | -524.6 | 442 |
| ss, -40 C, 1.0 V | 1 uA | 0.10 to 0.90 | 0.584 | | +0.275 | 119 |
| ss, -40 C, 1.0 V | 10 uA | 0.90 to 0.10 | 0.695 | -0.052 | below 0.001 | 54 |
| ss, -40 C, 1.0 V | 10 uA | 0.10 to 0.90 | 0.695 | | below 0.001 | 23 |
| ff, 125 C, 1.4 V | 1 uA | 0.90 to 0.10 | 0.435 | -0.317 | -477.7 | 420 |
| ff, 125 C, 1.4 V | 1 uA | 0.10 to 0.90 | 0.435 | | +0.907 | 149 |
| ff, 125 C, 1.4 V | 10 uA | 0.90 to 0.10 | 0.592 | -0.142 | below 0.001 | 54 |
| ff, 125 C, 1.4 V | 10 uA | 0.10 to 0.90 | 0.592 | | below 0.001 | 29 |
| sf, -40 C, 1.0 V | 1 uA | 0.90 to 0.10 | 0.519 | -0.240 | -519.8 | 439 |
| sf, -40 C, 1.0 V | 1 uA | 0.10 to 0.90 | 0.519 | | +0.256 | 117 |
| sf, -40 C, 1.0 V | 10 uA | 0.90 to 0.10 | 0.629 | -0.113 | below 0.001 | 54 |
| sf, -40 C, 1.0 V | 10 uA | 0.10 to 0.90 | 0.629 | | below 0.001 | 23 |

Divided by k, the residuals referred to the plate are -542, -494 and -537 mV for the falling step and +0.29, +0.94 and +0.27 mV for the rising step at 1 uA. "Below 0.001" means the value at 100 ns matched the settled value at the printed precision. A one-off rerun of two of these decks at reltol 1e-6 (ss, 1 uA rising and 10 uA falling) gave the same figures.

- The falling step is slew-limited as the case says. Node 1 rises at about 2.5 mV/ns and needs 420 to 440 ns to settle within 0.1 mV.
- The rising step turns the input device hard on and recovers quickly. The linear tail still misses 0.1 mV, because C/gm at the trip point is 19 ns to 23 ns at these corners with 1 uA (the deck prints it as tau_ns, from about 440 fF on the auto-zero node), not under 10 ns as the plan states. With the gm of case 2 at ss, 125 C it is 25 ns. At 10 uA it is 3.2 ns to 3.8 ns.
- At 10 uA the stand-in settles within 0.1 mV in 54 ns or less in both directions at all three corners.
- When S_az1 closes after the falling step, the stage output follows node 1 below vss, to as low as -0.32 V for 75 ns to 115 ns at 1 uA, and -0.13 V for 3 ns to 6 ns at 10 uA (out_min and out_below_ns in summary.txt, which shows "missing" for the rising step because the output stays above vss). The output carries the input device's n+ drain, so that junction is forward biased at the start of auto-zero. This does not change what the plan says about node 1 during the ramp.

Energy, calculated at ff, 125 C, 1.4 V over the 320 ns search:

| stage currents | energy of the stages (pJ) | plan total (pJ) |
|---|---|---|
| 32 stages at 1 uA (the plan's line) | 14.3 | 80 |
| stage 1 at 10 uA, stage 2 at 1 uA | 78.8 | about 145 |
| 32 stages at 10 uA | 143.4 | about 209 |

All three stay under the 0.5 nJ limit. If every stage also carries its own reference branch at the same current, the 10 uA line doubles to 287 pJ and the total reaches about 0.35 nJ, still under the limit.

Rule for vtc:

- Stage 1 must settle a 0.8 V plate step in either direction to 0.1 mV referred to the input within the auto-zero phase at every corner, with at least 30% of the phase left over. The engine's settling model must include the slewing time C1 x 0.8 V / I ahead of the linear term ln(step / 0.1 mV) x C/gm, where C is the total capacitance of the auto-zero node.
- The stage current must be the same at the end of auto-zero as during the ramp, because the trip point depends on it.
- The vtc bench must run two back-to-back searches with vin stepping 0.90 V to 0.10 V and then 0.10 V to 0.90 V at every locked corner, and print the residual at the end of each auto-zero. It must also print the minimum of the stage 1 output during auto-zero.
- The tile search bench must include one close pair whose two channels sat at the opposite end of the span in the search before, in each direction.
- The energy table must carry the stage currents that the vtc study settles on.

Pending entry: stage 1 at 1 uA cannot auto-zero a full-span input step in 100 ns. The stand-in leaves about 0.5 V after a 0.90 V to 0.10 V step and up to 0.9 mV after 0.10 V to 0.90 V, so raise the stage current to about 10 uA and add back-to-back full-span searches in both directions.

## Case 2. Comparator noise

The case holds, and the noise is larger than stated. At the stand-in sizes, 10 uA does not bring the budget under 3.125 mV.

Re-derivation of the case's figures at 125 C (4kT = 2.20e-20 J), with gm = 21 uS, gamma = 2/3 for both devices and the load gm at half the input gm:

- input density sqrt(4kT x 2/3 x 1.5 / 21 uS) = 32.4 nV/rtHz, which agrees with the case's 33 nV/rtHz
- a 14 ns averaging window has an equivalent bandwidth of 1/(2 x 14 ns) = 35.7 MHz, which gives 0.19 mV rms per channel
- a pair at 3 sigma is 3 x sqrt(2) x 0.19 = 0.82 mV, and the RSS with the 0.5 mV sampled line is 0.96 mV
- the budget then totals 2.2 + 0.96 = 3.16 mV, against 3.125 mV

The 0.5 mV sampled line is plain kT/C at 400 fF (0.117 mV per channel), and it also checks out.

We then ran stage_noise.sp at 125 C (`./run.sh 2`). It gives gm from `.op`, the input-referred density from the kit's own noise model with `.noise`, and the time from the plate crossing vin to the stage output moving 20 mV off its auto-zero level at 6.2 mV/ns. The bias line is bypassed in the stand-in, because the reference noise is common to all channels.

| corner | load | gm input (uS) | gm load (uS) | density, hand, gamma 2/3 (nV/rtHz) | density, kit, 10 MHz (nV/rtHz) | decision window (ns) | rms per channel over the window (mV) | same over 14 ns (mV) |
|---|---|---|---|---|---|---|---|---|
| tt, 1.2 V | 1 uA | 18.2 | 10.2 | 35.5 | 49.0 | 12.9 | 0.31 | 0.29 |
| ff, 1.4 V | 1 uA | 19.4 | 10.5 | 34.2 | 47.5 | 13.7 | 0.29 | 0.28 |
| ss, 1.0 V | 1 uA | 17.2 | 10.0 | 36.7 | 50.3 | 11.3 | 0.34 | 0.30 |
| tt, 1.2 V | 10 uA | 111.5 | 101.7 | 15.9 | 23.6 | 5.2 | 0.23 | 0.14 |
| ff, 1.4 V | 10 uA | 117.1 | 102.8 | 15.3 | 23.0 | 5.9 | 0.21 | 0.14 |
| ss, 1.0 V | 10 uA | 105.6 | 99.1 | 16.4 | 24.2 | 4.0 | 0.27 | 0.14 |

- The kit's thermal noise corresponds to a gamma of 1.26 to 1.29 at 1 uA and 1.45 to 1.50 at 10 uA, referred to the sum of both gm. The density stays within 4% from 1 MHz to 100 MHz, so flicker noise does not enter at these sizes.
- The 1 uA decision window of 11 ns to 14 ns agrees with the case's 14 ns. At 10 uA the window shrinks to 4 ns to 6 ns, so the noise bandwidth rises and most of the gain from the higher gm is lost. While the output slews, the stage acts as an integrator, and the input-referred noise varies as (s / (gm C_L))^(1/4) for ramp slope s and output load C_L, not as gm^(-1/2).

To check the window estimate, noise_tran.sp runs 300 searches at ss, 125 C, 1.0 V. A white source of the kit density sits in series with the gate, its samples come from numpy with seed 11, and jitter.py measures the spread of the crossing time. "Decision" means the source was on only during the ramp. "Total" means it was also on during auto-zero, so the amplifier noise sampled at the end of auto-zero is included. The switch is ideal, so its own kT/C is added by calculation.

| load | rms per channel, decision (mV) | rms per channel, total (mV) | with switch kT/C (mV) | pair at 3 sigma (mV) | budget total (mV) |
|---|---|---|---|---|---|
| 1 uA | 0.386 | 0.421 | 0.437 | 1.85 | 4.05 |
| 10 uA | 0.235 | 0.297 | 0.319 | 1.36 | 3.56 |

The budget total is the other five lines (2.2 mV) plus the pair figure. The amplifier part sampled at the end of auto-zero is 0.17 mV at 1 uA and 0.18 mV at 10 uA per channel. This agrees within about 10% with the hand figure S x gm / (4 C) (0.16 mV and 0.19 mV), where S is the input noise density and C the auto-zero node capacitance, and it already exceeds the budget's kT/C line on its own.

To fit, the noise line may not exceed 3.125 - 2.2 = 0.93 mV at 3 sigma for a pair, which is 0.22 mV rms per channel in total. The sampled part alone nearly fills that. From the formulas above, the levers are a larger C1 for the sampled part, a larger gm x C_L at the stage 1 output for the decision part, a load with a lower gm than the input device, or a new split of the other lines. We did not size any of them.

Rule for vtc and the budget:

- The noise line must be the RSS of the noise sampled at the end of auto-zero (switch and amplifier, about S x gm / (4 C) plus kT/C) and the decision noise of both stages.
- The decision noise must come from a transient-noise run of the vtc comparator at 125 C at ss and ff with the fastest slope, and the stages must be sized so that 3 sigma for a pair fits the line.
- The datasheet error rate must be taken from the same figure.

Pending entry: the error budget has no comparator noise. The stage 1 stand-in gives 1.85 mV at 3 sigma for a pair at ss, 125 C with 1 uA, and 1.36 mV with 10 uA, against 0.5 mV budgeted, so the 3.125 mV budget does not close at either current.

## Case 3. Bus gradient in the pair benches

The case holds. This case was reasoned only.

Two leaves p and q first meet at the tree level equal to the bit length of p XOR q, because level-1 node j takes leaves 2j and 2j+1, level 2 takes leaves 4j to 4j+3, level 3 takes leaves 8j to 8j+7, and the root takes leaves 0 to 7 (input a) against 8 to 15 (input b).

The bus is fed between channels 7 and 8 (the ramp generator sits at the centre of the row). We assume channel i sits at row position i, which the plan implies but does not state. On a distributed line fed at the centre, the lag grows as x(2L - x), so near the end it is flat, and two adjacent end channels differ by about 4% of the end-to-centre lag.

| pair | meets at | distance from the feed (pitches) | gradient seen |
|---|---|---|---|
| (0,1) | level 1 | 7.5 and 6.5 | about 4% of the end-to-centre lag |
| (7,8) | root | 0.5 and 0.5 | none |
| (14,15) | level 1 | 6.5 and 7.5 | about 4% |
| (0,8) | root | 7.5 and 0.5 | all of it |
| tie (0,15) | root | 7.5 and 7.5 | none |

- Pair (0,8) crosses the root, because 0 XOR 8 = 8 has a bit length of 4. Pair (7,8) crosses the root as well, so the root is already tested. The case is about the bus.
- The bench list as written is exposed. The search bench's close pairs see none or a few percent of the gradient. The spread search has 50 mV steps and would miss a lag below about 8 ns at 6.2 mV/ns. The tie bench accepts any tied winner, and its (0,15) pair is symmetric about the feed. The pair bench does not name its leaves, and (7,8) would see nothing.
- An end-to-centre lag of 0.5 ns (3.1 mV at 6.2 mV/ns) fails the resolution spec on silicon, and every bench in the list would pass it.

Rule for the search and pair benches:

- The mid-span close pair is leaves (0,8), in both orders, in the search bench and in the pair bench. In the search bench it replaces (7,8), so the count stays at seven searches per corner and the root is still crossed.
- The floorplan must place channel i at row position i from one end. Otherwise the benches must name the channels that are physically at the end and at the feed.
- `make characterise` adds (15,7) in both orders for the other half of the bus.

Pending entry: no close pair sets an end channel against a centre channel, so the bus gradient is never tested. Use leaves (0,8) at mid-span, in both orders, in the search and pair benches.

## Case 4. Boost capacitors at power-up

The case holds. This case was reasoned only, and no bootstrapped switch was simulated.

In the standard bootstrapped switch, the boost capacitor is connected between vdd and vss while the switch is open, and the gate is held at vss. While the switch is closed, the capacitor is moved between the input and the gate, so the gate-source voltage stays near vdd. The capacitor therefore charges only while its switch is open. A capacitive kick that takes a PMOS gate below vss (S_az1) works the same way: it is charged while its switch is open, and the az edge makes the negative level.

With az held high from power-up:

- S_in, S_az1 and S_az2 are closed, so their capacitors are never charged. S_in then has its gate tied to its source through an empty capacitor and stays off, and the S_az1 gate never goes below vss. The first auto-zero is therefore unboosted, the condition that R7 of the first review found, and the plan's fix does not cure it.
- S_ramp is open during az, so its capacitor does charge. That is the only switch the plan's 1 us of az covers.

The sequence below, with az and ramp_en low for 1 us before the first auto-zero, works, provided all four switches are open when az = ramp_en = 0. The plan does not say what S_ramp does in the read phase. The long first auto-zero is still needed, because node 1 starts from an arbitrary voltage, and case 1 shows that 1 uA needs about 440 ns for 0.8 V.

Rule for vtc:

- Every bootstrapped or kicked switch must charge its capacitor while it is open. The phase generator must hold all four switches open whenever az = ramp_en = 0, and it must come up in that state from power-up.
- The vtc bench must print the boosted gate-source voltage of S_in and S_ramp, and the S_az1 gate voltage, at the end of the first 1 us auto-zero at ss, -40 C, 1.0 V and at ff, 125 C, 1.4 V. These must show that leakage over the long first phase leaves the switch resistance within its target.

Power-up sequence for the controller, the datasheet and every bench:

| step | az | ramp_en | length |
|---|---|---|---|
| vdd reaches its final value | 0 | 0 | |
| boost capacitors charge | 0 | 0 | 1 us |
| first auto-zero | 1 | 0 | 1 us |
| first ramp, then the normal 320 ns cycle | 0 | 1 | |

- No bench may preset a capacitor voltage (.ic or .nodeset on a boost node or on node 1).
- A CI transient starts from the DC operating point with vdd at its final value and az = ramp_en = 0. The outputs are not scored before the first read.
- `make characterise` runs the same sequence from a vdd ramp that starts at 0 V.
- The added 2 us of simulated time per transient must go into the first tile timing, because the CI budget rests on a single 320 ns search.

Pending entry: az held high after power-up charges only the S_ramp boost capacitor, because a bootstrap capacitor charges while its switch is open. Hold az and ramp_en low for 1 us, then az high for 1 us, then run the first ramp, with no preset capacitor voltages in any bench.

## Case 5. Ramp slope over the MIM corners

The case holds, and the MIM spread is about twice the plan's figure.

The kit model (models_capacitors.spice) computes C = sw_cap_mim_ca x (w + sw_cap_mim_dw) x (l + sw_cap_mim_dw), with the area capacitance in fF/um2 and w, l in um. The corner files give these values:

| file | sw_cap_mim_ca (fF/um2) | sw_cap_mim_dw (um) |
|---|---|---|
| parameters_cap_low.spice | 1.78 | 0.055 |
| parameters_cap_nom.spice | 2.00 | 0.150 |
| parameters_cap_high.spice | 2.23 | 0.245 |

We ran mim_slope.sp (`./run.sh 5`), which charges a 31.47 um square (2.0 pF) with 10 uA and a 4.85 um square (50 fF) with 0.25 uA. The hand formula gives the same capacitances.

| section | C_f (pF) | slope at 10 uA (mV/ns) | from tt | 50 fF unit (fF) | unit / C_f |
|---|---|---|---|---|---|
| ll (cap low) | 1.769 | 5.653 | +13.0% | 42.83 | 0.02421 |
| tt | 2.000 | 5.001 | | 50.00 | 0.02500 |
| hh (cap high) | 2.243 | 4.458 | -10.9% | 57.89 | 0.02581 |
| ss, ff | 2.000 | 5.001 | | 50.00 | 0.02500 |

- Between the cap corners, I/C_f spans 4.46 mV/ns to 5.65 mV/ns, which is 23.9% of the typical slope. The plan's 11.5% is one side only. It matches the drop of C_f at the low corner (-11.5%) and the area term at the high corner (0.23 / 2.00), not the spread of the slope between the two.
- The tt, ss, ff, sf and fs sections of the combined sky130.lib.spice all include parameters_cap_nom.spice. The cap corners exist only in ll, hh, hl and lh, which use tt transistors. The ss and ff runs above gave exactly the tt slope. A bench that only switches the process section never sees the cap = high and cap = low columns of the limits file.

Once locked, a starved stage delay is t_d = C_stage x V_sw / I, so I = C_stage x V_sw / t_d, and the ramp slope is proportional to (C_stage / C_f) x V_sw. With gate and wiring loads, C_stage does not follow the MIM corner, so the ratio alone moves by about 24%. A swing that follows vdd adds 1.4 / 1.0, so 5% cannot be met.

Loading with MIM only helps when the load and C_f are built from the same unit. The 50 fF square against the single 2 pF plate still moves the ratio by -3.2% and +3.2%, because the edge term sw_cap_mim_dw weighs more on the small plate. Any part of the stage load that is not MIM leaves (1 - f) x 23.9% of spread, where f is the MIM fraction of the load, so f must be at least 0.9 to keep this term under 2.4%.

Rule for dll16:

- C_f and every delay-stage load must be built from the same cap_mim_m3_1 unit cell, with C_f made of N parallel units, and the MIM fraction of each stage load must be at least 0.9.
- The stage swing must be set by a reference that moves by less than 2% from 1.0 V to 1.4 V.
- The dll16 study must report slope.dll_spread_pct over the process corners crossed with the cap corners, with the capacitance ratio, swing and mirror terms given separately.
- Benches that need the cap corners must load parameters_cap_high.spice or parameters_cap_low.spice explicitly with the process corner.

Pending entry: the MIM corners move I/C_f by 23.9% (4.46 mV/ns to 5.65 mV/ns at 10 uA into 2 pF), not 11.5%, so dll16 stages loaded by gates and wiring cannot hold 5%. Load each stage with units of the C_f cell and make the swing independent of vdd.

## Other findings

These came out of the studies and sit outside the five cases.

- The plan says C/gm stays under 10 ns at 1 uA. The stand-in gives 19 ns to 25 ns. Pending entry: the auto-zero time constant at 1 uA is 19 ns to 25 ns on the stand-in, not under 10 ns, so the settling model and the 100 ns phase need rechecking.
- The kit's process sections carry nominal MIM. Pending entry: `.lib` sections tt, ss, ff, sf and fs load parameters_cap_nom.spice, so signoff corners with cap = high or cap = low must include the cap parameter file explicitly, or the ramp_time and slope checks never see the MIM corner.

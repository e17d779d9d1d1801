# Sizing of the vtc comparator

The comparator channel is sized in two steps. The hand equations of thorn_timer/engine/equations.py give a first sizing at the worst corner, and the engine then draws the channel at a short list of stage-1 currents and C2 sides, extracts it and runs its bench at every locked corner. The search chose MP1 W = 1.5 um (1.5 uA) with C2 at 7 x 7 um. It was run without writing, so the descriptions keep the hand design (MP1 2/2, 2 uA).

## First sizing

A point deck (thorn_timer/engine/decks/vtc_point.sp) runs at each locked corner with the hand design's devices. It holds both stages shorted as in auto-zero, S_az1 between two sources 1 mV apart at stage 1's trip point with its gate at -0.32 V, S_ramp at 0.9 V with its gate 0.9 vdd above that, the boot capacitor at vdd and two MIM capacitors of 10 um and 20 um. The wiring of n1, o1, n2 and the boosted nodes comes from the extraction of the hand design.

| corner | trip (V) | gm/I (/V) | S_az1 (kohm) | S_ramp (kohm um) | MIM (fF/um2) | MIM edge (um) | stage 1 current by the equation (uA) |
|---|---|---|---|---|---|---|---|
| tt | 0.548 | 19.6 | 16.1 | 1.66 | 2.000 | 0.150 | 18.67 |
| ss_1v0_m40 | 0.614 | 22.5 | 18.0 | 4.97 | 2.230 | 0.245 | 22.20 |
| ss_1v0_125 | 0.524 | 16.0 | 18.9 | 5.01 | 2.230 | 0.245 | 44.79 |
| ff_1v4_m40 | 0.560 | 22.7 | 12.9 | 0.81 | 1.780 | 0.055 | 12.84 |
| ff_1v4_125 | 0.471 | 16.1 | 15.6 | 1.33 | 1.780 | 0.055 | 19.24 |
| sf_1v0_m40 | 0.549 | 22.6 | 33.2 | 2.17 | 2.000 | 0.150 | none, R_on C alone takes 97.4 ns |
| fs_1v0_m40 | 0.624 | 22.6 | 9.6 | 5.38 | 2.000 | 0.150 | 7.31 |

The MIM terms from the two capacitors agree with the kit's low, nominal and high capacitor corners. The S_az1 gate level is the highest that g1 reaches while stage 1 settles in the bench at ss_1v0_m40, from `levels.py` below.

The first sizing takes gm, R_on and the auto-zero loop at ss_1v0_m40, and kT/C and the MIM sides at ff_1v4_125, the 125 C corner with the least MIM capacitance.

| quantity | first sizing | from |
|---|---|---|
| C1, least for kT/C of a pair | 395.8 fF | 3 sigma within 0.5 mV at ff_1v4_125 |
| C1 side | 14.86 um | 1.780 fF/um2, edge 0.055 um at ff_1v4_125 |
| C2 | 92.3 fF | k2 = 0.85 at ff_1v4_125 |
| C2 side | 7.15 um | |
| auto-zero loop | 677.5 fF | 539.9 fF of it behind S_az1 |
| step from the reset | 386 mV | vdd less the trip point 0.614 V at ss_1v0_m40 |
| stage 1 current | 22.20 uA | to 0.1 mV in 78 ns, gm/I 22.5 /V, S_az1 18.0 kohm |
| MP1 width | 22.21 um | 1 uA per um at L = 2 um |
| S_in and S_ramp width | 6.32 um | lag 0.4 ns, 4.97 kohm um at 0.9 V, gate 0.9 vdd above it |
| boosted node | 17.7 fF | MS gate 0.84 fF/um and wiring |
| boot capacitor | 159.3 fF | 0.9 of vdd on the gate |
| MCB | 7.16 x 3 um | 7.42 fF/um2 |

The same equations run the other way on the hand design give the following, with the lag taken at S_ramp's gate 0.9 vdd above the bus as in the point deck.

| hand design | value |
|---|---|
| sampled noise of a pair, 3 sigma at ff_1v4_125 | 0.5305 mV |
| auto-zero from the reset to 0.1 mV at ss_1v0_m40 | 242 ns |
| lag of S_ramp at ss_1v0_m40 | 0.562 ns |
| boost at ss_1v0_m40 | 0.876 of vdd |
| k2 at ff_1v4_125 | 0.8447 |

We draw these conclusions from the first sizing.

- C1 = 14 x 14 um meets the 0.5 mV noise line at nominal capacitance (400 fF, 0.497 mV) but not at the low capacitor corner, where it is 351.6 fF and the pair's 3 sigma is 0.53 mV. A side of 14.86 um closes the line at every corner.
- The settling equation asks for 22 uA at ss_1v0_m40, while the bench passes at 1.5 uA (next section). The equation slews at the stage current, where the stage in fact slews down through MN1 from the reset, and it adds R_on C of S_az1 to C/gm. It also sizes for the whole residual from the reset, whereas az_error measures only the part that depends on the previous input. The equation therefore bounds the residual that is common to every input, and its spread between channels is not measured by any bench yet.
- ss_1v0_m40 is not the corner that the equation finds hardest. S_az1 is at its slowest at sf_1v0_m40 (33.2 kohm at a trip point of 0.549 V), where R_on C alone takes longer than the 78 ns of auto-zero left after the reset, and at ss_1v0_125 the lower gm/I asks for 45 uA.
- The boost equation counts the gate of MS and the extracted wiring of the boosted nets, but not the junctions of MG and MC or the boosted n-well. For the hand design it gives 0.876 vdd where the bench reaches 0.79 vdd at the top of the span (`levels.py`). An MCB of 7.16 x 3 um will therefore reach less than the 0.9 vdd that the switch width assumes.

## Search on drawn parasitics

Each point writes MP1's width and C2's side into copies of the descriptions, draws vtc as a block, extracts it with `signoff extract` and runs benches/vtc.sp on the extracted netlist at the seven locked corners, one ngspice run per corner with seed 1. A point passes when its worst az_error_mv is within 0.4 mV, half of the 0.8 mV auto-zero line, and no search hits early at any corner. The least passing current is chosen, then the least worst delay_ps_050 among points of that current.

| MP1 W (um) | stage 1 current (uA) | C2 side (um) | worst az_error (mV) | at | worst delay_ps_050 (ps) | at | least n1 (V) | at | early |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 1.0 | 5 | 0.8017 | fs_1v0_m40 | 15660 | tt | -0.374 | ss_1v0_125 | 0 |
| 1 | 1.0 | 7 | 0.6944 | fs_1v0_m40 | 15254 | ff_1v4_m40 | -0.371 | ss_1v0_125 | 0 |
| 1.5 | 1.5 | 5 | 0.3050 | fs_1v0_m40 | 14409 | ss_1v0_125 | -0.358 | ff_1v4_125 | 0 |
| 1.5 (chosen) | 1.5 | 7 | 0.2833 | fs_1v0_m40 | 14131 | ff_1v4_m40 | -0.358 | ff_1v4_125 | 0 |
| 2 | 2.0 | 5 | 0.1141 | fs_1v0_m40 | 13523 | ff_1v4_m40 | -0.348 | ff_1v4_125 | 0 |
| 2 | 2.0 | 7 | 0.1085 | fs_1v0_m40 | 13296 | ff_1v4_m40 | -0.348 | ff_1v4_125 | 0 |
| 3 | 3.0 | 5 | 0.0558 | ff_1v4_125 | 12390 | ff_1v4_m40 | -0.332 | ff_1v4_125 | 0 |
| 3 | 3.0 | 7 | 0.0533 | ss_1v0_m40 | 12176 | ff_1v4_m40 | -0.332 | ff_1v4_125 | 0 |

- At 1 uA the auto-zero error exceeds the 0.4 mV half budget (0.69 mV to 0.80 mV, at fs_1v0_m40). From 1.5 uA on every point passes.
- Against the hand design (2 uA, C2 7 um) the chosen point saves 0.5 uA in each channel's stage 1, or 8 uA over the tile's 16 channels. It costs 0.17 mV of auto-zero error (0.11 mV to 0.28 mV) and 0.8 ns of delay at the worst corner (13.3 ns to 14.1 ns).
- The larger C2 lowers both the error and the delay slightly at every current. The worst delay is at ff_1v4_m40 for most points, not at a slow corner.
- The worst az_error is at fs_1v0_m40 up to 2 uA, where S_az1 is at its fastest (9.6 kohm). This suggests that S_az1's resistance, the largest term of the first sizing, is not what sets the bench's error at these currents.
- n1 goes down to -0.33 V to -0.37 V before the crossing, lower at less current. No search hit early.

## Runs

The search ran once, from the worktree's root, on cores 3 and 4 with two ngspice runs at a time. It took 12.1 minutes for 63 ngspice runs (seven point-deck runs and 56 bench runs), counted against a budget of 63. A bench run on the extracted netlist took 15 s to 36 s (21 s median).

```
taskset -c 3,4 .venv/bin/python -m thorn_timer size vtc --workers 2 --no-write --out build/runs/engine/search2 --report build/runs/engine/search2_report.md
```

The S_az1 gate level and the boost of both switches were taken from one run of the bench on the extracted hand design at ss_1v0_m40 (25 s).

```
taskset -c 3,4 .venv/bin/python doc/studies/vtc_sizing/levels.py --out build/runs/engine/levels
```

| search input (V) | g1 while stage 1 settles (V) | S_in boost (of vdd) | S_ramp boost (of vdd) |
|---|---|---|---|
| 0.1 | -0.339 to -0.318 | 0.891 | 0.890 |
| 0.9 | -0.341 to -0.318 | 0.807 | 0.790 |
| 0.5 | -0.338 to -0.316 | 0.850 | 0.845 |

S_in's boost is taken at the end of auto-zero and S_ramp's where the bus passes the search's input. g1 stays between -0.341 V and -0.316 V while stage 1 settles, so the point deck uses -0.32 V.

## What was run and what was not

- Only MP1's width (1, 1.5, 2 and 3 um) and C2's side (5 and 7 um) were searched. Stage 2's current and every length (MN1, MP1, MN2, MP2, S_az1) keep the hand design.
- C1, the width of S_in and S_ramp and the boot capacitor MCB come from the first sizing, which was not drawn or simulated. Every drawn point keeps the hand design's C1 (14 x 14 um), MS (4/0.15) and MCB (5 x 3 um).
- The bench has no mismatch, and no Monte Carlo was run, so neither the spread of the auto-zero residual between channels nor the delay mismatch line of the error budget (0.4 mV) has been checked at the chosen current.
- The bench was run by the engine's own runner with the corner's models (`Corner.header`), on the netlist of `signoff extract`. `signoff sim` and `signoff run` were not run at the chosen point.
- The sampled noise is carried by calculation only.
- The sizes were not written into the descriptions.

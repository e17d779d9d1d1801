# vtc

vtc is one comparator channel of WTA16. During auto-zero the plate of C1 samples vin while node 1 (n1) and stage 2's input sit at their trip points. During the ramp the plate follows the ramp bus, and hit rises once the bus passes vin. A leaf latch holds hit until the next auto-zero.

## Ports

| port | direction | description |
| --- | --- | --- |
| vin | input | analog input, 0.10 V to 0.90 V, held for the whole search |
| rampb | inout | ramp bus, 0 V during auto-zero |
| vbp | input | gate of the tile's ibias reference, a pMOS diode that carries the 2 uA drawn out of the ibias pin |
| smp | input | S_in closed |
| az1, azk1 | input | S_az1 closed, and its gate kicked below vss |
| az2, azk2 | input | S_az2 closed, and its gate kicked below vss |
| rst | input | pulls stage 1's output to vdd through S_az1 at the start of auto-zero |
| rmp | input | S_ramp closed, and the middle of S_az1 grounded |
| clr | input | leaf latch cleared |
| hit | output | rises once the bus has passed vin, and stays high until clr |
| vdd, vss | supply | |

Every phase comes from the tile's phase generator, which is not built yet. The bench (benches/vtc.sp) drives them as the generator must:

| time in a 320 ns search (ns) | edge | reason |
| --- | --- | --- |
| 1 | smp, az1, az2 rise | the plate samples vin, the kick devices pull the switch gates to vss |
| 8 | azk1, azk2 rise | both gates kicked below vss |
| 10 to 22 | rst pulse | node 1 is taken above its trip point, so it settles from above |
| 99.2 | azk1 falls | S_az1 opens |
| 100.2 | az1 falls | its gate goes to vdd |
| 101.2, 102.2 | azk2, az2 fall | S_az2 opens while stage 1's output is still held |
| 103.2 | smp falls | S_in opens last (bottom-plate sampling) |
| 104 | rmp rises | S_ramp closes with the bus clamped at 0 V |
| 107 | clr falls | clamp release, the ramp starts and the leaf latch is armed |
| 300 to 302 | bus back to 0 V, clr rises | end of the ramp phase, long enough only for a slope of about 5 mV/ns or more from 0 V (section "Figures") |
| 310 | rmp falls | S_ramp opens only after the bus is at 0 V |

At power-up every switch stays open while az and ramp_en are low (second review, case 4), so that the boot capacitors charge. The phase generator must hold smp, az1 and az2 low then.

## Circuit

The cell is a block (the note "Blocks of cell instances") of seven instances: vtc_core, two vtc_boot, and the MIM cells vtc_c1 (C1), vtc_c2 (C2) and two vtc_cn (kick capacitors).

- **Stages.** Stage 1 is MN1 (2/0.5) with the pMOS load MP1 (2/2), stage 2 is MN2 (1/0.5) with MP2 (2/2). Both loads are copies of the ibias reference (2/2 at 2 uA), so each stage draws 2 uA at every corner. C1 is 14 um x 14 um (400 fF), C2 is 7 um x 7 um (100 fF).
- **S_az1** is a T-switch of two lvt pMOS (2/0.35) in series, and MAZ1G grounds its middle node during the ramp. With one pMOS and its gate at vdd, the switch passes 0.6 uA to 1.5 uA into node 1 at ff_1v4_125 (the switch study), which would move node 1 by hundreds of mV during the ramp. With the middle grounded, the pMOS on node 1 has its gate at least 0.6 V above both of its terminals, and the crossings of 0.1 V and 0.9 V inputs at ff_1v4_125 differ by 0.5 mV (table below).
- **Negative gate drive.** During auto-zero MPD and MPE pull the gate to 0 V, then the kick inverter takes the bottom of the 6 um x 6 um MIM from vdd to 0 V. The gate goes to about -0.5 V. It stops where the pull-down stack, whose lower device then conducts backwards, clamps it at about one threshold below vss. MPU, with its cascode MPC whose gate is at vss, returns the gate to vdd, and MPC keeps MPU's oxide within vdd. MPU is 1/1. In our first design runs, on a hand-written netlist that is not kept, a 0.42/0.35 MPU leaked enough at ff_1v4_125 to lift the kicked gate above 0 V within the auto-zero.
- **S_az2** is a pMOS (0.42/1) with the same kind of gate drive, so that stage 2's trip point need not be low.
- **Reset.** A 1 uA stage can only raise node 1 through its load, and after a 0.8 V downward step of vin node 1 starts 0.7 V below its trip point. That takes about 300 ns to slew, three times the auto-zero phase. MR (4/0.35) pulls stage 1's output, and through S_az1 node 1, above the trip point for 12 ns, so that node 1 always settles from above through MN1. In the same design runs the reset with a 1 uA stage still left about 1 mV after the downward step at sf_1v0_m40, so stage 1 carries 2 uA.
- **S_in and S_ramp** are vtc_boot cells. The switch MS (4/0.15) has its gate on the top of an nMOS boot capacitor (5/3, about 130 fF) whose bottom tracks the switch's source. The pMOS that connect the capacitor's top to the gate, and that charge it to vdd while the switch is open, sit in an n-well on the boosted node itself (the cell's power port t, a well net of the block), so no p+ junction is forward biased when the gate rises above vdd. The gate pull-down is cascoded, so no oxide sees more than vdd. The charging pMOS MC is 0.84/0.5, long enough that its leak at ff, 125 C, 1.0 V does not let S_in's gate droop during auto-zero (the study "vtc: crossings").
- **Stage 3 and the leaf latch.** Stage 3 (0.42/0.5 nMOS against a 1/0.35 pMOS) trips above stage 2's auto-zero level. It sets a NOR latch whose clear (clr) dominates, so hit cannot rise before the ramp starts whatever stage 2 does.
- Node 1 carries no n+ junction. It reaches MN1's gate, the p+ of S_az1 and the top plate of C1.

## Layout

vtc is drawn at 35.24 um x 47.09 um (1659.5 um2) by `make`. vtc_core (22.13 um x 13.815 um) is the bottom row, the two vtc_boot cells (9.67 um x 10.075 um each) and the kick capacitor of S_az1 the middle row, and C1, C2 and the second kick capacitor the top row. Every port has its pin on the bottom edge. The comparator row of the tile will be 16 x 35.24 um = 564 um wide with this cell, and the 16 channels take 26,552 um2 of the 40,000 um2 of the area row.

`signoff run signoff/wta16.toml` passes drc, lvs, pex and lef for vtc and its five child cells. The extraction is with capacitance only. The extracted wiring is 26.5 fF on n1, 28.9 fF on the plate and 11.2 fF on o1 and on n2.

## Bench

benches/vtc.sp runs seven searches of one channel with an ideal ramp of 6.2 mV/ns (the fastest slope of the plan) and ideal phases, at 0.1, 0.1, 0.9, 0.9, 0.1, 0.5 and 0.5 V. It prints:

| figure | meaning |
| --- | --- |
| cross_mv_010, _050, _090 | how far the ideal ramp has passed vin when hit rises: the crossing error, delay included |
| delay_ps_010, _050, _090 | hit's rise less the time node 1 returns through the level it held once S_az2 had opened |
| az_up_mv, az_down_mv | the change of the crossing error after a 0.8 V step of vin between searches, up and down, against a search at a steady input |
| n1_min_v | the least level of node 1 before its crossing at vin = 0.9 V |
| lost_fc | C1 times the plate's move between the hold and node 1's return, at vin = 0.9 V |
| early | searches whose hit rose before the ramp started |

lost_fc counts every charge that node 1 gained or lost after the hold, and also the coupling of node 1 to nets that moved in that time (o1, rmp).

tests/test_vtc_bench.py runs the bench on the schematic at tt and measures every figure again in Python from the waveforms of the same run. It also checks the node 1 minimum against C1's division and the crossing error against the delay times the slope.

The project's own rows, taken from the plan's error budget:

| row | figure | limit |
| --- | --- | --- |
| vtc_az_step_up | vtc.az_up_mv | at most 0.8 mV |
| vtc_az_step_down | vtc.az_down_mv | at most 0.8 mV |
| vtc_early_hit | vtc.early | 0 |
| vtc_after_crossing_010, _050, _090 | vtc.cross_mv_010, _050, _090 | at least 0 mV |
| vtc_after_crossing_090_ff_1v0 | vtc.cross_mv_090 at ff, 125 C, 1.0 V | at least 0 mV |
| vtc_delay_mismatch (stretch) | sigma of vtc.delay_ps_050 over 20 samples at tt | at most 15 ps |

The whole auto-zero residual line (0.8 mV) is given to settling. The delay mismatch line (65 ps for a pair at 3 sigma) is a stretch row, printed in every run. The channel misses it by more than ten times, and a row of the project's own that is missed cannot be listed as open in signoff/pending, whose rows must be on the locked list. The Monte Carlo below holds it outside CI as thorn:characterise:vtc. The row at ff, 125 C, 1.0 V keeps the crossing that failed before the bootstrap was mended.

## Figures

On the extracted vtc (`signoff sim signoff/wta16.toml vtc --samples 0 -j 4`):

| corner | cross_mv_010 | cross_mv_050 | cross_mv_090 | delay_ps_050 | az_up_mv | az_down_mv | n1_min_v | lost_fc | early |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 76.889 | 77.356 | 77.424 | 13098 | 0.00434 | 0.0093 | -0.314 | -1.544 | 0 |
| ss_1v0_m40 | 74.546 | 74.765 | 76.395 | 12375 | 0.08246 | 0.04712 | -0.257 | -0.941 | 0 |
| ss_1v0_125 | 77.478 | 78.15 | 78.391 | 12951 | 0.0558 | 0.0155 | -0.340 | -0.994 | 0 |
| ff_1v4_m40 | 76.251 | 76.736 | 76.798 | 13296 | 0.00186 | 0.0403 | -0.313 | -2.279 | 0 |
| ff_1v4_125 | 71.162 | 71.603 | 71.707 | 12383 | 0.00434 | 0.05146 | -0.348 | -2.075 | 0 |
| sf_1v0_m40 | 73.652 | 73.587 | 73.716 | 12328 | 0.00248 | 0.00868 | -0.319 | -1.169 | 0 |
| fs_1v0_m40 | 63.481 | 64.491 | 70.3 | 10733 | 0.1085 | 0.01302 | -0.238 | -1.033 | 0 |

The crossing error is almost all delay: 10.6 ns to 13.3 ns from node 1's return to hit. On the schematic the delay is 6.1 ns at tt. After S_az1 opens, stage 1 runs open loop and its output drifts, and the kick of S_az2's gate couples into o1 and n2 through the extracted wiring (0.48 fF from k2 to o1). At tt n2 is left 112 mV above stage 2's trip point just after S_az2 opens, and o1 must slew from its rail that much further at the crossing. The delay is common to every channel. With the bench's 6.2 mV/ns ramp it moves the crossing of a 0.9 V input to about 158 ns after the ramp starts, inside the 193 ns window from clamp release to the bus's return at 300 ns. The phase table therefore holds only for a slope that carries the bus past 0.90 V plus the crossing error (the slope times a delay of 10.6 ns to 13.3 ns) before 300 ns. From 0 V at clamp release that is 0.90 V over 193 ns less the delay, about 5 mV/ns at every corner. A slower ramp needs a longer ramp phase. At 4.46 mV/ns, the low end of the slope range in the design review (second review, case 5), the bus stays below 0.90 V to the end of the window, so the top of the span gets no hit.

## Monte Carlo

`make characterise JOBS=3` runs 40 mismatch samples of the bench on the extracted vtc at ss_1v0_m40 and sf_1v0_m40. The table is from the run at commit f4d14f4, whose bootstrap had its charging pMOS at 0.84/0.35:

| corner | cross_mv_050 (least to greatest, sigma) | delay_ps_050 (sigma) | az settling (greatest) | n1_min_v | early |
| --- | --- | --- | --- | --- | --- |
| ss_1v0_m40 | 71.10 to 80.30 mV, 2.26 mV | 367 ps | 0.159 mV | -0.267 V to -0.242 V | 0 |
| sf_1v0_m40 | 69.84 to 77.57 mV, 2.05 mV | 334 ps | 0.030 mV | -0.328 V to -0.306 V | 0 |

The budget gives the comparator 0.8 mV of auto-zero residual and 0.4 mV (65 ps) of delay mismatch for a pair. The delay mismatch alone is 367 ps sigma for one channel, so a pair differs by about 520 ps sigma, eight times the whole line, and every sample but those within 0.4 mV of the mean misses. The comparator as built cannot hold 3.125 mV at 1.0 V and -40 C. The auto-zero settling holds in every sample. This run used the bench before its settling figure was split into az_up_mv and az_down_mv, so its settling column is the greater of the two. It stands in signoff/pending as thorn:characterise:vtc.

On the cell as now drawn (charging pMOS 0.84/0.5) the same target stopped at ss_1v0_m40: in 6 of the 40 samples hit never rose in the searches at 0.9 V and 0.5 V that follow a search at the same input. Sample 11, run alone from its deck, hits, so we could not reproduce signoff's draw, and the cause is open. The 20-sample stretch row at tt gives a delay sigma of 334.6 ps (`signoff run signoff/wta16.toml -j 4` on the tree of commit f22c349).

The delay is slewing. At the crossing o1 must leave its rail, and n2 must come back to stage 2's trip point, at a current that grows only with the overdrive of node 1, which the ramp raises by 5 mV/ns. A shorter, better matched delay needs stage outputs that do not rail (clamped or resistive-loaded preamplifier stages) or more current, which the energy line does not allow at 1 uA per stage. Each channel now draws 4 uA.

## First search after power-up

`.venv/bin/python doc/studies/vtc_power_up/run.py --out DIR` ramps vdd in 1 us, holds every switch open for 1 us, holds az high for 1 us and runs two searches, on the extracted vtc at every locked corner and vin 0.1, 0.5 and 0.9 V. No hit rises before the ramp. The first search's crossing lands later than the second one's, by 0.3 mV to 4 mV depending on the corner, and by nearly the same amount at the three inputs (the doc/studies/vtc_power_up README gives the table). The shift comes from the kicked gate of S_az1, which a 1 us auto-zero leaves at -0.35 V and a 100 ns one at -0.42 V at tt, so the switch injects a different charge when it opens. A shift common to every channel does not change the winner, but it misses the 0.8 mV budget as an absolute figure, and it stands in signoff/pending as thorn:characterise:vtc_power_up.

## Crossings

`.venv/bin/python doc/studies/vtc_crossings/run.py --out DIR` runs the bench on the extracted vtc at ten crossings (ss at 1.4 V and ff at 1.0 V, cold and hot, and the capacitor corners against the transistor corners). The table is in that folder's README.

# Sense-amplifier arbiter with hold devices

## Design

latch_sense_hold (`sense.toml` in this folder) is the sense arbiter of the latch study (`doc/studies/latch/sense.toml`, cell latch_sense) with one hold pMOS on each latch node. MHA pulls o1 to vdd while a is low, and MHB pulls o2 to vdd while b is low. Each turns off as its own input rises, so the node that falls meets no hold device once its input is high, and the node that stays high is held by its hold device until its own input arrives and by its keeper after that. The ports, the Seitz filter, the grant inverters and the tie devices are those of latch_sense, and every other size is unchanged.

| device | type | w (um) | l (um) | d | g | s |
|---|---|---|---|---|---|---|
| MHA | pMOS lvt | 0.42 | 0.35 | o1 | a | vdd |
| MHB | pMOS lvt | 0.42 | 0.35 | o2 | b | vdd |

The only fight is during the input's own edge, while a is between the threshold of MIA and vdd less the threshold of MHA, and it is a 0.42 um pMOS against the 2.34 um MXA and the 4 um MIA. The hold devices add 0.42 um of gate to each input, which now carries 6.1 um.

The hold devices also pull the idle nodes back to vdd after precharge. Without them the rising edge of preb couples o1 and o2 above vdd (1.08 vdd at ss_1v0_m40 and 1.13 vdd at ss_1v0_125 when the input arrives at 1 ns, against 1.02 vdd and 1.04 vdd with them), which gives the filter pMOS more overdrive and the cross-coupled nMOS more gate. We take that boost to be most of the delay that latch_sense_hold gives up, though no run separated it from the added load. At 125 C it leaks away within the evaluation, and latch_sense then grants later than latch_sense_hold.

## Hold bench

`hold/bench.py` writes the stand-in netlists of both cells (`thorn_timer.standin.spice`) and one deck into build/helpers/hold. The deck holds three cases for each cell, each its own instance with its own hit drivers, 6 fF on each input and 35 fF on each grant. preb rises at 0.25 ns and eval at 0.35 ns as in the latch study, strobe stays low, b never rises, and the run ends 220 ns after eval. `hold/hold.toml` points `signoff sim` at those files, and `hold/hold_judge.py` runs after each run and prints the figures.

| case | a | must hold from 0.35 ns to 220.35 ns |
|---|---|---|
| idle | never | o1 and o2 above 0.9 vdd, gan and gbn within 0.1 vdd of vdd |
| early | rises at 1 ns | gan crosses vdd/2 and ends below 0.1 vdd, gbn within 0.1 vdd of vdd, nothing before a |
| late | rises at 200 ns | the same, with o1 and o2 above 0.9 vdd until a arrives |

In the early and late cases the latch nodes are judged only before a, because the losing node dips to between 0.74 vdd and 0.82 vdd while the latch regenerates and the keeper restores it. A case with any fault counts once towards `held_faults` or `bare_faults`. The delay of the early and late cases runs from a to gan, each through vdd/2.

## Results

### Hold at the hot corners

The Monte Carlo draws the kit's mismatch with the sample number as the seed. The worst sample is given first and the range in parentheses. Nodes are in vdd, grant moves are the largest distance from vdd in vdd, and delays are in ps.

#### ff_1v4_125

| cell | run | faulty samples | lowest node, no input | lowest node before a at 200 ns | grant move, no input | gbn move, a at 1 ns | gbn move, a at 200 ns | a to gan, a at 1 ns | a to gan, a at 200 ns |
|---|---|---|---|---|---|---|---|---|---|
| latch_sense_hold | nominal | 0 | 0.9843 | 0.9843 | 0.0001 | 0.0003 | 0.0003 | 227.1 | 227.1 |
| latch_sense_hold | 100 samples | 0 | 0.9809 (0.9809 to 0.9863) | 0.9808 (0.9808 to 0.987) | 0.0001 | 0.0003 (0.0002 to 0.0003) | 0.0003 (0.0002 to 0.0003) | 230.7 (223.1 to 230.7) | 230.9 (223 to 230.9) |
| latch_sense | nominal | 0 | 0.9383 | 0.9383 | 0.0001 | 0.0003 | 0.0002 | 231.3 | 237.6 |
| latch_sense | 100 samples | 0 | 0.9294 (0.9294 to 0.9462) | 0.9275 (0.9275 to 0.9494) | 0.0001 | 0.0004 (0.0003 to 0.0004) | 0.0003 (0.0002 to 0.0003) | 235.5 (227.6 to 235.5) | 242.6 (232.1 to 242.6) |

#### ss_1v0_125

| cell | run | faulty samples | lowest node, no input | lowest node before a at 200 ns | grant move, no input | gbn move, a at 1 ns | gbn move, a at 200 ns | a to gan, a at 1 ns | a to gan, a at 200 ns |
|---|---|---|---|---|---|---|---|---|---|
| latch_sense_hold | nominal | 0 | 0.998 | 0.998 | 0 | 0.0001 | 0.0001 | 763.5 | 770.8 |
| latch_sense_hold | 100 samples | 0 | 0.9971 (0.9971 to 0.9984) | 0.9971 (0.9971 to 0.9985) | 0 | 0.0001 | 0.0001 | 788.3 (733.8 to 788.3) | 800.2 (742.2 to 800.2) |
| latch_sense | nominal | 0 | 0.9376 | 0.9376 | 0 | 0.0002 | 0.0001 | 724.1 | 837.4 |
| latch_sense | 100 samples | 0 | 0.9242 (0.9242 to 0.9491) | 0.9215 (0.9215 to 0.9527) | 0 | 0.0002 (0.0001 to 0.0002) | 0.0001 (0 to 0.0001) | 753.6 (707.1 to 753.6) | 888.4 (805.5 to 888.4) |

A first pass of 20 samples gave the same figures as samples 1 to 20 of this run, because the seeds are the sample numbers.

For reference, the same deck without mismatch at the cold and typical corners:

| corner | cell | lowest node, no input | a to gan, a at 1 ns | a to gan, a at 200 ns |
|---|---|---|---|---|
| ss_1v0_m40 | latch_sense_hold | 1 | 834.4 | 842.3 |
| ss_1v0_m40 | latch_sense | 1.0775 | 795.8 | 796.1 |
| tt | latch_sense_hold | 0.9999 | 348.9 | 350.4 |
| tt | latch_sense | 0.993 | 329.5 | 357.9 |

### Delay with the hold devices in place

The races use the latch study's bench (`doc/studies/latch/bench.py`, imported by `hold/delay.py`): the hit driver on each input, 6 fF of input route, 35 fF on each grant, the earlier edge at 1 ns and runs of 30 ns. Delay runs from the earlier input to the winning grant, each through vdd/2. a first and b first gave the same figures to the picosecond, so each lead is one column. The losing grant stayed within 0.0003 vdd of vdd in every race, and no grant was asserted with the other.

| corner | cell | 100 ps | 40 ps | 10 ps | 1 ps | 0 ps |
|---|---|---|---|---|---|---|
| ss_1v0_m40 | latch_sense_hold | 844 | 868 | 1124 | 2672 | no grant in 30 ns |
| ss_1v0_m40 | latch_sense | 793 | 815 | 1037 | 2302 | no grant in 30 ns |
| tt | latch_sense_hold | 352 | 353 | 410 | 571 | 1749 (a) |
| tt | latch_sense | 328 | 329 | 389 | 546 | 1604 (a) |

At a 100 ps lead and ss_1v0_m40, o1 crosses vdd/2 315 ps after a in latch_sense_hold against 301 ps in latch_sense. The other 37 ps of the difference are in the filter and grant inverter, whose pMOS sees o2 at vdd instead of 1.08 vdd.

The latch study's README gives 771 ps for latch_sense at a 100 ps lead and ss_1v0_m40. Its own bench, run on the present tree (`run_one("sense", ...)` of `doc/studies/latch/bench.py` with its output folder moved to build/helpers/hold/latch_check), gives 793 ps, the figure above.

## Findings

- latch_sense_hold met every hold rule at ff_1v4_125 and ss_1v0_125 in every one of 100 samples. Its nodes never fell below 0.98 vdd before their input, and no grant moved more than 0.0003 vdd.
- latch_sense did not show the failure of review finding D3 in this bench. Its keepers MKA and MKB (4 um each) settle both nodes at about 0.93 vdd, and in 100 samples the lowest node was 0.922 vdd with no grant moving. The margin to the 0.9 vdd floor is small, and 100 samples say nothing about the tail that a 16-input tile needs.
- At 125 C the hold devices make the grant delay independent of when the input arrives. latch_sense grants 113 ps later for a at 200 ns than at 1 ns at ss_1v0_125 (837 ps against 724 ps), and its worst sample takes 888 ps against 800 ps for latch_sense_hold.
- At ss_1v0_m40 the idle nodes of latch_sense keep their 1.08 vdd for the whole 220 ns, so there latch_sense_hold is slower at every lead, by 51 ps at 100 ps, 53 ps at 40 ps and 370 ps at 1 ps.

## What was not run

- No layout and no extraction. The netlists are the stand-in schematics.
- The hold Monte Carlo ran only at ff_1v4_125 and ss_1v0_125, and the delay only at ss_1v0_m40 and tt, without mismatch. No race ran with mismatch.
- The hold bench has one input at a time, always a. The case b alone is the mirror image and was not run, and neither was a close pair arriving late in the evaluation.
- The strobe was held low throughout. The tie pull was not exercised, and neither was reset after a search.
- The hold devices were not swept. 0.42/0.35 is the smallest lvt pMOS of the cell, and no other size or scheme was tried.
- The load of MHA and MHB on the stage that drives a and b was judged only through the fixed hit driver.

## Commands

Every command runs from the project's root.

| figures | command | time |
|---|---|---|
| netlists and hold deck | `.venv/bin/python doc/studies/decision_path/hold/bench.py` | seconds |
| hold at ff_1v4_125 and ss_1v0_125, 20 samples | `signoff sim doc/studies/decision_path/hold/hold.toml hold --corner ff_1v4_125,ss_1v0_125 --schematic --samples 20 -j 2 --out build/helpers/hold/mc` | 2.5 minutes |
| hold at ff_1v4_125 and ss_1v0_125, 100 samples | `signoff sim doc/studies/decision_path/hold/hold.toml hold --corner ff_1v4_125,ss_1v0_125 --schematic --samples 100 -j 2 --out build/helpers/hold/mc100` | 11 minutes |
| hold tables | `.venv/bin/python doc/studies/decision_path/hold/table.py --runs build/helpers/hold/mc100/spec/hold` | seconds |
| cold and typical hold reference | `signoff sim doc/studies/decision_path/hold/hold.toml hold --corner ss_1v0_m40,tt --schematic --samples 0 -j 2 --out build/helpers/hold/cold`, then `.venv/bin/python doc/studies/decision_path/hold/table.py --runs build/helpers/hold/cold/spec/hold ss_1v0_m40 tt` | 15 seconds |
| race delays | `.venv/bin/python doc/studies/decision_path/hold/delay.py`, which writes build/helpers/hold/delay/ss_1v0_m40.json and tt.json | 35 seconds |
| judging tests | `.venv/bin/python -m pytest -q tests/test_sense_hold.py` | under a second |

The crossing times of o1 at a 100 ps lead were read from build/helpers/hold/delay/runs/ss_1v0_m40/latch.dat with the latch study's `judge.crossing`, outside any script.

## Files

| file | content |
|---|---|
| sense.toml | latch_sense_hold |
| hold/bench.py | stand-in netlists and the hold deck |
| hold/hold.toml | signoff configuration of the hold bench |
| hold/hold_judge.py | judging of the hold cases on arrays, run after each simulation |
| hold/table.py | hold tables from the runs' logs |
| hold/delay.py | races of both cells through the latch study's bench |

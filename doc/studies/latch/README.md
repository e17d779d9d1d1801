# Root latch study

## Design

The root node of the WTA16 OR-tree needs no OR output. It holds an arbiter latch that grants the earlier of its inputs a and b, and a grant path that drives about 35 fF, the 13 gate inputs of the valid, address and winner logic and a 150 um met2 route. Rule 5 of the architecture allows two stages between the latch node and the grant pin, filter included.

We compared three latch cores behind the same two-stage grant path. The latch nodes o1 and o2 idle high, and o1 falls when a wins. A Seitz filter turns o1 into g1: its pMOS MFPA is gated by o1 with its source on o2, and its nMOS MFNA pulls g1 to vss. One inverter turns g1 into the active-low grant gan. The b side is the mirror image.

- nand is the NAND mutex core of `thorn_timer/cells/or_node.toml` (MLPA, MLPA2, MLNA2, MLNA and the b side).
- sense is the precharged sense-amplifier arbiter (the "sa" candidate), after `shared/probes/latch/or_node_sa.spice`. preb precharges o1 and o2.
- strong is the gated-load nMOS mutex after `shared/probes/latch/or_node_gl.spice`. Each side's pMOS load stays on until its own filter output rises, so an undecided pair rests high with its cross-coupled nMOS in strong inversion.

Each cell carries the root's tie break. A chain of MTS (gate strobe), MTA and MTB in parallel (gates a and b), and MTE (gate eval) pulls o1 toward vss. The OR of a and b takes the place of the y of or_node, so the pull acts only once an input has arrived. o2 carries a dummy of the same devices, with MDS gated by vss, so both latch nodes see the same load.

We changed three things against the sources.

- The ports are the same for every cell. The description format refuses a port that no device touches, so the tie chain's foot MTE is gated by eval and the dummy's foot MDE by preb. Both are high through evaluation.
- strong resets o1 and o2 with pMOS gated by preb instead of by the inputs. A rising input then fights no reset device, and a and b drive one gate less.
- The tie devices are twice as wide as in or_node and shorter (MTS 0.84/0.5, the others 0.84/0.15), because the sweep made the latches several times wider. With the or_node sizes the nand tie at ss_1v0_125 ended toward b.

### Ports

| port | direction | use |
|---|---|---|
| a, b | input | rising edges that race |
| preb | input | low in precharge; precharges sense, resets strong, gates the dummy tie foot |
| eval | input | high in evaluation; gates the tie foot |
| strobe | input | enables the pull toward a |
| gan, gbn | output | active-low grants, gan falls when a wins |
| vdd, vss | power, ground | supplies |

### Devices

The cells are `nand.toml`, `sense.toml` and `strong.toml`, written in the format of `thorn_timer/cells/or_node.toml`. The tables below come from `.venv/bin/python doc/studies/latch/report.py --devices`. The tie devices are the same in every cell and are listed once.

#### nand

| device | type | w (um) | l (um) | d | g | s |
|---|---|---|---|---|---|---|
| MLPA | pMOS | 1.07 | 0.35 | o1 | a | vdd |
| MLPA2 | pMOS | 4 | 0.35 | o1 | o2 | vdd |
| MLNA2 | nMOS | 2.74 | 0.15 | o1 | o2 | n1 |
| MLNA | nMOS | 4 | 0.15 | n1 | a | vss |
| MLPB | pMOS | 1.07 | 0.35 | o2 | b | vdd |
| MLPB2 | pMOS | 4 | 0.35 | o2 | o1 | vdd |
| MLNB2 | nMOS | 2.74 | 0.15 | o2 | o1 | n2 |
| MLNB | nMOS | 4 | 0.15 | n2 | b | vss |
| MFPA | pMOS | 3.9 | 0.35 | g1 | o1 | o2 |
| MFNA | nMOS | 0.42 | 0.15 | g1 | o1 | vss |
| MFPB | pMOS | 3.9 | 0.35 | g2 | o2 | o1 |
| MFNB | nMOS | 0.42 | 0.15 | g2 | o2 | vss |
| MGPA | pMOS | 0.42 | 0.35 | gan | g1 | vdd |
| MGNA | nMOS | 3.75 | 0.15 | gan | g1 | vss |
| MGPB | pMOS | 0.42 | 0.35 | gbn | g2 | vdd |
| MGNB | nMOS | 3.75 | 0.15 | gbn | g2 | vss |

#### sense

| device | type | w (um) | l (um) | d | g | s |
|---|---|---|---|---|---|---|
| MPA | pMOS | 4 | 0.35 | o1 | preb | vdd |
| MPB | pMOS | 4 | 0.35 | o2 | preb | vdd |
| MKA | pMOS | 4 | 0.35 | o1 | o2 | vdd |
| MKB | pMOS | 4 | 0.35 | o2 | o1 | vdd |
| MXA | nMOS | 2.34 | 0.15 | o1 | o2 | s1 |
| MXB | nMOS | 2.34 | 0.15 | o2 | o1 | s2 |
| MIA | nMOS | 4 | 0.15 | s1 | a | vss |
| MIB | nMOS | 4 | 0.15 | s2 | b | vss |
| MFPA | pMOS | 4 | 0.35 | g1 | o1 | o2 |
| MFNA | nMOS | 0.42 | 0.15 | g1 | o1 | vss |
| MFPB | pMOS | 4 | 0.35 | g2 | o2 | o1 |
| MFNB | nMOS | 0.42 | 0.15 | g2 | o2 | vss |
| MGPA | pMOS | 0.42 | 0.35 | gan | g1 | vdd |
| MGNA | nMOS | 4 | 0.15 | gan | g1 | vss |
| MGPB | pMOS | 0.42 | 0.35 | gbn | g2 | vdd |
| MGNB | nMOS | 4 | 0.15 | gbn | g2 | vss |

#### strong

| device | type | w (um) | l (um) | d | g | s |
|---|---|---|---|---|---|---|
| MRA | pMOS | 2 | 0.35 | o1 | preb | vdd |
| MRB | pMOS | 2 | 0.35 | o2 | preb | vdd |
| MLA | pMOS | 3.2 | 0.35 | o1 | g1 | vdd |
| MLB | pMOS | 3.2 | 0.35 | o2 | g2 | vdd |
| MXA | nMOS | 4 | 0.15 | o1 | o2 | s1 |
| MXB | nMOS | 4 | 0.15 | o2 | o1 | s2 |
| MIA | nMOS | 4 | 0.15 | s1 | a | vss |
| MIB | nMOS | 4 | 0.15 | s2 | b | vss |
| MFPA | pMOS | 4 | 0.35 | g1 | o1 | o2 |
| MFNA | nMOS | 0.42 | 0.15 | g1 | o1 | vss |
| MFPB | pMOS | 4 | 0.35 | g2 | o2 | o1 |
| MFNB | nMOS | 0.42 | 0.15 | g2 | o2 | vss |
| MGPA | pMOS | 0.42 | 0.35 | gan | g1 | vdd |
| MGNA | nMOS | 3.75 | 0.15 | gan | g1 | vss |
| MGPB | pMOS | 0.42 | 0.35 | gbn | g2 | vdd |
| MGNB | nMOS | 3.75 | 0.15 | gbn | g2 | vss |

#### Tie break, every cell

| device | type | w (um) | l (um) | d | g | s |
|---|---|---|---|---|---|---|
| MTS | nMOS | 0.84 | 0.5 | o1 | strobe | t1 |
| MTA | nMOS | 0.84 | 0.15 | t1 | a | t3 |
| MTB | nMOS | 0.84 | 0.15 | t1 | b | t3 |
| MTE | nMOS | 0.84 | 0.15 | t3 | eval | vss |
| MDS | nMOS | 0.84 | 0.5 | o2 | vss | t2 |
| MDA | nMOS | 0.84 | 0.15 | t2 | a | t4 |
| MDB | nMOS | 0.84 | 0.15 | t2 | b | t4 |
| MDE | nMOS | 0.84 | 0.15 | t4 | preb | vss |

## Bench

`bench.py` writes one deck per candidate and corner. Each case is its own instance of the cell with its own drivers, in one transient.

- Netlists are the stand-in schematics of `thorn_timer/standin.py`, with dense-style junctions on every device and 3 fF on every wired net.
- Each input is driven from an ideal 50 ps edge through the hit driver of the tree bench (two lvt inverters, now benches/hit_driver.sp) and carries 6 fF of route. Each grant carries 35 fF.
- preb rises at 0.25 ns and eval at 0.35 ns. The earlier ideal input edge is at 1 ns.
- The strobe pulse starts at 3.1 ns, 2.1 ns after the earlier edge and so past the 2 ns window of the tree bench, and lasts 2 ns. strobe stays low in every other case.
- In the reset case both inputs and preb fall at 4 ns, as at the start of a new search.
- Runs stop at 30 ns, with `tran 1p 30n 0 5p`, reltol 1e-4, one thread and the models of each locked corner from `thorn_timer.ngspice.bench`.

| case | inputs | strobe | must end with |
|---|---|---|---|
| a100 ... b1 | the named side first by 100, 30, 10 or 1 ps | low | that side's grant |
| tie | together | low | at most one grant |
| a0.1, a0.01, a0.001 | a first by 0.1, 0.01 or 0.001 ps | low | gan |
| reset | a first by 100 ps, then both inputs and preb fall | low | both grants idle |
| tie_strobe | together | pulse | gan |
| idle_strobe | none | pulse | no grant |
| decided_strobe | b first by 100 ps | pulse | gbn |

`judge.py` judges the waveforms. Its tests in `tests/test_latch_study.py` run on ideal waveforms without ngspice.

- Grant delay runs from the earlier input crossing vdd/2 to the right grant falling through vdd/2.
- The loser excursion is the largest distance of the losing grant from vdd, as a fraction of vdd, up to the strobe or the reset. It must stay below 0.1.
- Both grants count as asserted together when both are below 0.9 vdd at one time step. This must never happen, in any case.
- Reset time runs from the falling edge of preb and of the ideal inputs to the winning latch node rising through 0.9 vdd. We take vdd as the idle level, because the precharged nodes of sense float in evaluation and sit above vdd (1.39 V at tt) after preb's rising edge couples through the precharge devices.
- The regeneration constant is the delay at 0.001 ps less the delay at 0.01 ps, divided by ln 10.

## Sizing

We started from the or_node sizes for nand and the probe netlists' sizes for sense and strong, with the filter pMOS at 2.0/0.35, the filter nMOS at 0.42/0.15 and the inverter at 1.0/0.35 and 3.0/0.15. The first bench at ss_1v0_m40 granted at 1485 ps (nand), 1085 ps (sense) and 1634 ps (strong) at a 100 ps lead. The filter and inverter took 800 to 1300 ps of that, because the filter pMOS has little overdrive at 1.0 V and -40 C.

`sweep.py` is a greedy search at ss_1v0_m40. Each round scales the width of every symmetric pair by 0.6, 0.8, 1.25 and 1.6, and the length of MLNA2 and MLNB2 (nand) or MLA and MLB (strong). A size set scores its grant delay at a 100 ps lead, and fails if the loser of the 100 ps or the 1 ps case reaches 0.1 vdd. The best change of each pair is then applied together, and kept if it beats the best single change. The tie and reset devices were not swept.

| run | nand at 100 ps (ps) | sense at 100 ps (ps) | strong at 100 ps (ps) |
|---|---|---|---|
| starting sizes | 1485 | 1085 | 1634 |
| unbounded sweep, after rounds 1 to 4 | 1174, 1008, 920, 828 | 881, 773, 731, 703 | 1354, 1131, 1007, 965 |
| unbounded sweep, round 5 combination | 780 | 682 | 920 |
| widths bounded to 4 um, start | 837 | 786 | 991 |
| widths bounded to 4 um, after round 1 | 835 | 777 | 977 |

The unbounded sweep kept widening devices, up to 13 um for the sense precharge pMOS, because nothing in the score charged for area and the fixed hit driver hides part of the input load. We bounded every width to 4 um, started from the unbounded result cut to that bound, and ran three rounds. The search stopped after one round, in which it shortened MLNA2 to 0.15 um (nand), narrowed MXA to 2.34 um (sense) and narrowed MLA to 3.2 um (strong). The loser never passed 0.001 vdd in either sweep. These sweeps ran with the or_node tie sizes, before we widened the tie devices.

The sweep left the reset pMOS of strong at 0.42 um, where it took 3.3 ns to reset at ss_1v0_m40. `reset_sizes.py` tried wider ones, which cost at most 9 ps of grant delay. We chose 2.0 um.

| corner | MRA, MRB w (um) | delay at 100 ps (ps) | delay at 1 ps (ps) | reset (ps) | worst loser (vdd) |
|---|---|---|---|---|---|
| ss_1v0_m40 | 0.42 | 970 | 1181 | 3275 | 0.0007 |
| ss_1v0_m40 | 0.84 | 970 | 1183 | 1619 | 0.0007 |
| ss_1v0_m40 | 1.26 | 971 | 1185 | 1138 | 0.0007 |
| ss_1v0_m40 | 2 | 972 | 1190 | 786 | 0.0007 |
| ff_1v4_m40 | 0.42 | 220 | 292 | 887 | 0.0015 |
| ff_1v4_m40 | 0.84 | 220 | 293 | 558 | 0.0015 |
| ff_1v4_m40 | 1.26 | 221 | 294 | 418 | 0.0015 |
| ff_1v4_m40 | 2 | 221 | 295 | 303 | 0.0015 |
| sf_1v0_m40 | 0.42 | 802 | 975 | 3211 | 0.0005 |
| sf_1v0_m40 | 0.84 | 802 | 977 | 1763 | 0.0005 |
| sf_1v0_m40 | 1.26 | 802 | 978 | 1238 | 0.0005 |
| sf_1v0_m40 | 2 | 802 | 982 | 837 | 0.0005 |

## Results

### Every case at ss_1v0_m40

Delay is the grant delay in ps, loser the losing grant's excursion in vdd, and end the grant asserted at the end of the run ("both" would follow it if both grants had been asserted together at any time). The reset case ends with no grant because its inputs fall. The tie cases have no winner fixed in advance, so they show no delay here. The reset time at ss_1v0_m40 is 1676 ps (nand), 511 ps (sense) and 786 ps (strong).

| case | nand delay (ps) | nand loser (vdd) | nand end | sense delay (ps) | sense loser (vdd) | sense end | strong delay (ps) | strong loser (vdd) | strong end |
|---|---|---|---|---|---|---|---|---|---|
| a100 | 829 | 0.0001 | a | 771 | 0.0001 | a | 972 | 0.0003 | a |
| b100 | 829 | 0.0001 | b | 771 | 0.0001 | b | 972 | 0.0003 | b |
| a30 | 897 | 0.0001 | a | 843 | 0.0001 | a | 1016 | 0.0004 | a |
| b30 | 897 | 0.0001 | b | 843 | 0.0001 | b | 1016 | 0.0004 | b |
| a10 | 1144 | 0.0002 | a | 1051 | 0.0002 | a | 1072 | 0.0006 | a |
| b10 | 1144 | 0.0002 | b | 1051 | 0.0002 | b | 1072 | 0.0006 | b |
| a1 | 2897 | 0.0002 | a | 2466 | 0.0002 | a | 1190 | 0.0007 | a |
| b1 | 2896 | 0.0002 | b | 2465 | 0.0002 | b | 1190 | 0.0007 | b |
| tie | 24879 | 0.0003 | b | 25752 | 0.0003 | b | 1623 | 0.0008 | b |
| a0.1 | 7733 | 0.0003 | a | 7016 | 0.0003 | a | 1309 | 0.0008 | a |
| a0.01 | 14136 | 0.0003 | a | 13899 | 0.0003 | a | 1427 | 0.0008 | a |
| a0.001 | 21241 | 0.0003 | a | 21684 | 0.0003 | a | 1556 | 0.0008 | a |
| reset | 829 | 0.0001 | none | 771 | 0.0001 | none | 972 | 0.0003 | none |
| tie_strobe | none | 0.0003 | a | none | 0.0003 | a | none | 0.0008 | b |
| idle_strobe | none | 0.0000 | none | none | 0.0001 | none | none | 0.0003 | none |
| decided_strobe | 829 | 0.0001 | b | 771 | 0.0001 | b | 972 | 0.0003 | b |

### Every corner

The first table of each corner gives the grant delay in ps. Its last column is the unstrobed tie, with the time from the first input to the first grant and the side that got it. The second table gives the worst loser excursion over all races, whether both grants were ever asserted together in any case, the grant at the end of the three strobe cases, the reset time and the regeneration constant.

#### tt

| candidate | a first 100 ps | b first 100 ps | a first 30 ps | b first 30 ps | a first 10 ps | b first 10 ps | a first 1 ps | b first 1 ps | 0 ps |
|---|---|---|---|---|---|---|---|---|---|
| nand | 338 | 338 | 348 | 348 | 397 | 397 | 540 | 540 | 1165 (b) |
| sense | 319 | 319 | 332 | 332 | 384 | 384 | 532 | 532 | 1194 (b) |
| strong | 414 | 414 | 431 | 431 | 473 | 473 | 555 | 555 | 870 (b) |

| candidate | worst loser (vdd) | both asserted | tie with strobe | strobe, no input | strobe after b won | reset (ps) | tau (ps) | faults |
|---|---|---|---|---|---|---|---|---|
| nand | 0.0003 | no | b | none | b | 947 | 71 | tie_strobe tie not given to a |
| sense | 0.0004 | no | b | none | b | 323 | 75 | tie_strobe tie not given to a |
| strong | 0.0014 | no | b | none | b | 465 | 36 | tie_strobe tie not given to a |

#### ss_1v0_m40

| candidate | a first 100 ps | b first 100 ps | a first 30 ps | b first 30 ps | a first 10 ps | b first 10 ps | a first 1 ps | b first 1 ps | 0 ps |
|---|---|---|---|---|---|---|---|---|---|
| nand | 829 | 829 | 897 | 897 | 1144 | 1144 | 2897 | 2896 | 24879 (b) |
| sense | 771 | 771 | 843 | 843 | 1051 | 1051 | 2466 | 2465 | 25752 (b) |
| strong | 972 | 972 | 1016 | 1016 | 1072 | 1072 | 1190 | 1190 | 1623 (b) |

| candidate | worst loser (vdd) | both asserted | tie with strobe | strobe, no input | strobe after b won | reset (ps) | tau (ps) | faults |
|---|---|---|---|---|---|---|---|---|
| nand | 0.0003 | no | a | none | b | 1676 | 3086 | none |
| sense | 0.0003 | no | a | none | b | 511 | 3381 | none |
| strong | 0.0008 | no | b | none | b | 786 | 56 | tie_strobe tie not given to a |

#### ss_1v0_125

| candidate | a first 100 ps | b first 100 ps | a first 30 ps | b first 30 ps | a first 10 ps | b first 10 ps | a first 1 ps | b first 1 ps | 0 ps |
|---|---|---|---|---|---|---|---|---|---|
| nand | 746 | 746 | 823 | 823 | 961 | 961 | 1318 | 1318 | 2728 (b) |
| sense | 702 | 702 | 787 | 787 | 929 | 929 | 1304 | 1304 | 2827 (b) |
| strong | 925 | 925 | 1032 | 1032 | 1141 | 1141 | 1370 | 1369 | 2224 (b) |

| candidate | worst loser (vdd) | both asserted | tie with strobe | strobe, no input | strobe after b won | reset (ps) | tau (ps) | faults |
|---|---|---|---|---|---|---|---|---|
| nand | 0.0003 | no | a | none | b | 1612 | 175 | none |
| sense | 0.0003 | no | a | none | b | 513 | 187 | none |
| strong | 0.0012 | no | b | none | b | 762 | 106 | tie_strobe tie not given to a |

#### ff_1v4_m40

| candidate | a first 100 ps | b first 100 ps | a first 30 ps | b first 30 ps | a first 10 ps | b first 10 ps | a first 1 ps | b first 1 ps | 0 ps |
|---|---|---|---|---|---|---|---|---|---|
| nand | 174 | 174 | 178 | 178 | 201 | 201 | 272 | 272 | 649 (a) |
| sense | 170 | 170 | 170 | 170 | 196 | 196 | 272 | 272 | 650 (a) |
| strong | 221 | 221 | 222 | 222 | 246 | 246 | 295 | 295 | 553 (b) |

| candidate | worst loser (vdd) | both asserted | tie with strobe | strobe, no input | strobe after b won | reset (ps) | tau (ps) | faults |
|---|---|---|---|---|---|---|---|---|
| nand | 0.0003 | no | a | none | b | 599 | 31 | none |
| sense | 0.0004 | no | a | none | b | 219 | 33 | none |
| strong | 0.0016 | no | b | none | b | 303 | 21 | tie_strobe tie not given to a |

#### ff_1v4_125

| candidate | a first 100 ps | b first 100 ps | a first 30 ps | b first 30 ps | a first 10 ps | b first 10 ps | a first 1 ps | b first 1 ps | 0 ps |
|---|---|---|---|---|---|---|---|---|---|
| nand | 212 | 212 | 227 | 227 | 267 | 267 | 357 | 357 | 788 (b) |
| sense | 221 | 221 | 231 | 231 | 272 | 272 | 366 | 366 | 799 (b) |
| strong | 263 | 263 | 283 | 283 | 333 | 333 | 430 | 430 | 849 (b) |

| candidate | worst loser (vdd) | both asserted | tie with strobe | strobe, no input | strobe after b won | reset (ps) | tau (ps) | faults |
|---|---|---|---|---|---|---|---|---|
| nand | 0.0004 | no | b | none | b | 777 | 40 | tie_strobe tie not given to a |
| sense | 0.0004 | no | b | none | b | 282 | 43 | tie_strobe tie not given to a |
| strong | 0.0021 | no | b | none | b | 394 | 41 | tie_strobe tie not given to a |

#### sf_1v0_m40

| candidate | a first 100 ps | b first 100 ps | a first 30 ps | b first 30 ps | a first 10 ps | b first 10 ps | a first 1 ps | b first 1 ps | 0 ps |
|---|---|---|---|---|---|---|---|---|---|
| nand | 677 | 677 | 733 | 733 | 898 | 898 | 1906 | 1906 | 13587 (b) |
| sense | 639 | 639 | 702 | 702 | 852 | 852 | 1710 | 1709 | 13841 (b) |
| strong | 802 | 802 | 839 | 839 | 889 | 889 | 982 | 982 | 1326 (b) |

| candidate | worst loser (vdd) | both asserted | tie with strobe | strobe, no input | strobe after b won | reset (ps) | tau (ps) | faults |
|---|---|---|---|---|---|---|---|---|
| nand | 0.0002 | no | a | none | b | 1712 | 1523 | none |
| sense | 0.0002 | no | a | none | b | 538 | 1612 | none |
| strong | 0.0005 | no | b | none | b | 837 | 41 | tie_strobe tie not given to a |

#### fs_1v0_m40

| candidate | a first 100 ps | b first 100 ps | a first 30 ps | b first 30 ps | a first 10 ps | b first 10 ps | a first 1 ps | b first 1 ps | 0 ps |
|---|---|---|---|---|---|---|---|---|---|
| nand | 697 | 697 | 727 | 727 | 844 | 844 | 1276 | 1276 | 3411 (b) |
| sense | 638 | 638 | 678 | 678 | 793 | 793 | 1199 | 1199 | 3490 (b) |
| strong | 870 | 870 | 932 | 932 | 1005 | 1005 | 1165 | 1165 | 1781 (b) |

| candidate | worst loser (vdd) | both asserted | tie with strobe | strobe, no input | strobe after b won | reset (ps) | tau (ps) | faults |
|---|---|---|---|---|---|---|---|---|
| nand | 0.0003 | no | a | none | b | 1157 | 265 | none |
| sense | 0.0003 | no | a | none | b | 352 | 283 | none |
| strong | 0.0010 | no | b | none | b | 527 | 76 | tie_strobe tie not given to a |

## Findings

- At a 100 ps lead sense grants first at every corner but ff_1v4_125, where nand is 9 ps ahead. At ss_1v0_m40 and a 100 ps lead it grants in 771 ps, against 829 ps for nand and 972 ps for strong.
- The losing grant stayed within 0.003 vdd of idle in every case at every corner, and both grants were never asserted together. No candidate granted without an input, and no strobe flipped a decided node.
- strong regenerates with a time constant of 56 ps at ss_1v0_m40, where nand and sense take about 3 ns. It is the fastest at a 1 ps lead at ss_1v0_m40, sf_1v0_m40 and fs_1v0_m40, and gives 1190 ps at a 1 ps lead against 2466 ps for sense. Its ratioed pull-down costs about 200 ps at a 100 ps lead.
- The tie rule is not met. An exact tie in a symmetric netlist is decided by the simulator's numerical imbalance, which is smaller than a 0.001 ps lead, once the latch has regenerated long enough. Where that happens before the strobe, the strobe finds a decided node and must leave it alone, and the tie ends toward b. This is the case for strong at every corner and for nand and sense at tt and ff_1v4_125. Where the latch is still balanced at the strobe (nand and sense at ss_1v0_m40, ss_1v0_125, sf_1v0_m40 and fs_1v0_m40), the tie ends toward a. At ff_1v4_m40 nand and sense had already decided toward a before the strobe, so that pass says nothing about the pull.
- A wider pull does not help, because the decision comes before the strobe. Meeting the rule needs either a strobe inside the window or acceptance that a root tie in a fast latch goes to one side at random.

## Choice

sense gives the least grant delay at ss_1v0_m40, 771 ps at a 100 ps lead against 829 ps for nand, with the loser rule met at every corner, and it resets fastest (511 ps at ss_1v0_m40 and 219 ps at ff_1v4_m40). The tree takes nand all the same. sense leaves o1 and o2 floating for the whole evaluation, the rising edge of preb lifts them to 1.39 V at tt, and this bench holds no search long enough to show whether leakage at 125 C moves them over a 320 ns ramp. nand is static, so the 58 ps buy no new failure mode to test. strong is the fastest at leads of 1 ps and below, but its ratioed pull-down costs about 140 ps at 100 ps, where the latency row is judged.

No candidate meets the tie rule at every corner in this bench, so the choice rests on delay and the loser rule, and the tie rule needs the decision described under Findings.

The nand sizes above go into or_node, or_nand and or_root, with the tie devices widened to 0.84 um.

## What was not run

- No layout and no extraction. The junctions and the 3 fF per net are the stand-in estimates.
- No mismatch and no Monte Carlo. The tie and the small-lead cases are symmetric-netlist results.
- Leads in the b-first order were run only down to 1 ps, and the regeneration constant only in the a-first order.
- At ss_1v0_m40 and sf_1v0_m40 the 0.001 ps cases of nand and sense resolve only a few ns before the unstrobed tie does, so their regeneration constants there are close to the simulator's noise floor.
- The load that a, b and preb put on the stages that drive them was not judged. The hit driver is fixed, and each input now carries 5.7 um (sense, strong) to 6.8 um (nand) of gate.
- The 35 fF grant load is a capacitor, not the gates and route it stands for.
- The unbounded sweep cannot be rerun from the cell files as they are now, because it started from the starting sizes given above. Rerunning `sweep.py` starts from the final sizes.
- Area was not estimated.

## Commands

Every command runs from the project's root and writes under build/studies/latch/.

| figures | command | time |
|---|---|---|
| all corner tables and the ss_1v0_m40 table | `.venv/bin/python doc/studies/latch/bench.py`, then `.venv/bin/python doc/studies/latch/report.py` and `.venv/bin/python doc/studies/latch/report.py --full ss_1v0_m40` | about 2.5 minutes |
| device tables | `.venv/bin/python doc/studies/latch/report.py --devices` | seconds |
| unbounded sweep | `.venv/bin/python doc/studies/latch/sweep.py --rounds 5 --most-width 100`, from the starting sizes | about 6 minutes |
| bounded sweep | `.venv/bin/python doc/studies/latch/sweep.py --rounds 3` | about 3 minutes |
| reset pMOS of strong | `.venv/bin/python doc/studies/latch/reset_sizes.py` | under a minute |
| judging tests | `.venv/bin/python -m pytest -q tests/test_latch_study.py` | under a second |

bench.py takes candidate names and `--corner NAME` to run fewer decks. It runs three ngspice processes at once, each on one thread.

## Files

| file | content |
|---|---|
| nand.toml, sense.toml, strong.toml | the three cells |
| bench.py | decks, runs and measurements |
| judge.py | judging of grants on arrays, and the reading of data files |
| report.py | tables of results and devices |
| sweep.py | sizing search |
| reset_sizes.py | reset pMOS widths of strong |

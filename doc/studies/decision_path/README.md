# Decision path at the root

The decision path runs from the root's input (y3_0 or y3_1, or x3_0 or x3_1 for a latch that takes the OR's falling x) to valid. Rule 10 of the architecture gives it 0.85 ns at ss_1v0_m40 on the stand-in, judged at a 40 ps lead at the root, with valid at least 30 ps after the last address bit (rule 12) at every corner. We compared four forms of the root's latch, filter and grant, each with the real fan-out of the root's grants, and sized the best one with a path search.

The chosen form is f4, the precharged sense-amplifier arbiter with hold devices, with its cross-coupled nMOS widened and the root gates resized for setup. At ss_1v0_m40 it reaches valid 1073 ps (a first) and 1117 ps (b first) after the root's input at a 40 ps lead, with at least 31.3 ps of setup at every corner. No form meets 0.85 ns. The same form with the root's widths allowed up to 8 um takes 903 ps and 943 ps.

## Root gates

Rule 11 fixes the polarities. The root's grants are active low, and each gate puts the grant on the pMOS next to its output.

| output | gate (study cell) | inputs |
| --- | --- | --- |
| valid | oai22_valid | a1 = gan4, a2 = nv3_0, b1 = gbn4, b2 = nv3_1 |
| addr0, addr1, addr2 | oai22_addr | a1 = gan4, a2 = na_k_3_0, b1 = gbn4, b2 = na_k_3_1 |
| addr3 | nor2_addr | a = gbn4, b = nv3_1 |

nor2_addr has its a input next to y, the other way round from `thorn_timer/cells/nor2.toml`, so that the grant on a sits next to the output. oai22_valid and oai22_addr differ from the library oai22 only in their widths (see "Chosen sizes").

Setup comes from a valid gate that is slower than the address gates. We gave it narrower pMOS, which also takes load off the grants, and kept the grant next to the output in every gate. The grant on the outer pMOS of the valid gate was not tried.

A form with active-high root grants (f2) can only reach valid through an aoi22 and an inverter, which breaks the rule of one inverting gate per level at the root. We built it as aoi22_inv (valid, addr0 to addr2, the aoi22 of `thorn_timer/cells/aoi22.toml` as it stood when the study started, nMOS 2.1/0.15 and pMOS 0.42/0.35, and an inverter of 2.0/0.35 and 0.42/0.15) and nand2_inv (addr3, a nand2 with the grant next to its output and the same inverter). These were not sized.

## Forms

| form | cell | root input | grants |
| --- | --- | --- | --- |
| f1 | root_nand (`f1.toml`) | y3, rising | active low |
| f2 | root_filter (`f2.toml`) | y3, rising | active high |
| f3 | root_nor (`f3.toml`) | x3, falling | active low |
| f4 | latch_sense_hold (`sense.toml`, written by the hold study) | y3, rising | active low |

- f1 is the NAND mutex of or_root: latch, Seitz pMOS filter and one grant inverter. It starts from the or_root sizes of commit 0558b35 and was sized by its own path search.
- f2 is f1 without the grant inverter, so the filter outputs (ga, gb) drive the AND-OR and the route directly.
- f3 takes the falling x of the two level-3 ORs. Its NOR latch has nodes q1 and q2 that idle low, each pulled up through two series pMOS (the input and the cross-coupled device) and down by an nMOS on the input and one on the other node. q1 rises when a wins. The nMOS filter MFNA (gate q1, source q2) pulls gan down to q2 only once q1 stands a threshold above q2, and MFPA (gate q1) holds gan high while q1 is low.
- f4 is the precharged sense-amplifier arbiter of the latch study with the hold pMOS MHA and MHB (gated by their own inputs) of the hold study. We used `sense.toml` read-only and sized it through overrides.

Each form keeps a tie pull toward a. f1 and f2 keep or_root's (MTS, MTYA, MTYB and a dummy on o2), f4 keeps its own chain (MTS, MTA, MTB, MTE). In f3 the latch nodes idle low, so the pull acts on q2: MTS (gate strobe) in series with MTQ (gate q1) pulls q2 toward vss. A balanced pair has q1 partly up, so the pull tips it toward a. A pair decided for b, or one that no input has reached, has q1 at vss and is left alone. q1 carries an unpowered copy (MDS gated by vss, MDQ gated by q2).

## Bench

`bench.py` writes one deck per form, corner and case.

- Every cell is its stand-in schematic (`thorn_timer.standin.spice`): drawn junctions and 3 fF on every wired net.
- Two level-3 or_node (`thorn_timer/cells/or_node.toml`, unchanged since commit 0558b35) feed the root. Each has its a input driven from an ideal 50 ps edge through the tree bench's hit driver (two lvt inverters) with the 37.5 um level-2 route, and its b input at vss. Each grant of the level-3 nodes carries its 65.62 um route and 10 fF for its gates.
- y3 carries the 75 um met2 route to the root (5.99 fF). For f3 the route is on x3 instead, and y3 carries only its own node.
- Each root grant carries the 140.62 um route of gan4_0 and gbn4_0 (11.24 fF) and the gate inputs of the table above. Every gate output carries 10 fF. Route lengths are those of `thorn_timer.wta_tree.routes` at `standin.LEAF_PITCH` at commit 0558b35.
- The race is leaf 7 (a side) against leaf 15 (b side). Both halves hold a hit, so nv3_0, nv3_1 and every na_k_3 are low (high for f2), driven from one source that settles at 0.5 ns. addr0 to addr2 must rise in either order, and addr3 only when b wins.
- preb rises at 0.25 ns and eval at 0.35 ns. The earlier ideal edge is at 1 ns, and the later one follows by 100, 40, 10 or 1 ps, in both orders. The tie has both at 1 ns.
- Every case has the strobe, rising at 6 ns (5 ns after the first edge, 1.7 ns after the slowest valid of f1 and f4 at any corner) and high for 2.5 ns. Runs stop at 8.8 ns with `tran 1p 8.8n 0 5p`, reltol 1e-4 and one thread.

The figures of each case are taken by `bench.measure` with the functions of `judge.py`, whose tests are in `tests/test_decision_path.py`.

- The decision path runs from the earlier root input crossing vdd/2 to valid crossing vdd/2. Hit to valid runs from the earlier level-3 input instead, which compares f3 with the others on the same footing.
- Setup is valid's crossing less the last crossing of the address bits that must rise. A bit that must rise and comes after valid or never, or a bit that must stay low and rises, is a fault, and so is a setup under 30 ps.
- The losing grant's excursion is its largest distance from its idle level after 0.55 ns, as a fraction of vdd. It must stay within 0.1. Both grants more than 0.1 vdd from idle at one time step is a fault.
- Through the read (strobe high, 2.5 ns) the winning grant, valid and every address bit must stay within 0.1 vdd of their levels.
- The tie must end toward a if neither grant had crossed vdd/2 when the strobe rose, and must keep the side already granted otherwise.
- ss_1v0_m40 adds the 0.85 ns budget at a 40 ps lead to the verdict.

## First comparison at ss_1v0_m40

Starting sizes (f1 and f2 as or_root, f3 as in `f3.toml`, f4 as `sense.toml`) and the library sizes of oai22 and nor2 for every root gate. Decision path in ps.

| form | a first 100 ps | b first 100 ps | a first 40 ps | b first 40 ps | a first 10 ps | b first 10 ps | a first 1 ps | b first 1 ps |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| f1 | 1197 | 1229 | 1271 | 1303 | 1633 | 1665 | 3318 | 3350 |
| f2 | 1683 | 1743 | 1757 | 1818 | 2119 | 2180 | 3805 | 3866 |
| f3 | 2659 | 2740 | 3583 | 3666 | 6313 | 6499 | none | none |
| f4 | 972 | 999 | 981 | 1008 | 1180 | 1207 | 2497 | 2524 |

With the valid and address gates the same cell, setup was 0 ps with a first and -54 ps with b first, where the library nor2 brought addr3 after valid. f2's filter pMOS, which has little overdrive at 1.0 V and -40 C, drives the AND-OR and the route itself, and f2 takes 480 ps more than f1. f4 was ahead of f1 by 290 ps, partly because or_root's filter and grant inverter are smaller than those of `sense.toml`.

### Why f3 was dropped

x3 falls through the OR's foot-limited pull-down, and with the route and the latch's pMOS gates on it the fall takes about 400 ps at ss_1v0_m40. The NOR latch's pMOS conduct only once x is below about 0.45 V, and by then both inputs are low, so q1 and q2 rise together (0.46 V and 0.28 V 1.2 ns after the first input at a 40 ps lead) and resolve slowly through weak series pMOS. The filter nMOS then dumps the whole grant load into q2, which the cross-coupled nMOS has to hold low. Sixteen size sets run by `f3_trials.py` (a 40 ps lead at ss_1v0_m40, with the chosen root gates) gave 2319 ps at best, 2656 ps from the hit, against 1533 ps from the hit for f4.

| trial | sizes changed from f3.toml (um) | root input to valid (ps) | hit to valid (ps) |
| --- | --- | --- | --- |
| 0 | none | 3668 | 3992 |
| 1 | MLP 4, MLP2 4, MLN2 0.42 | 3436 | 3773 |
| 2 | MLP 4, MLP2 4, MLN2 1.5 | 2336 | 2672 |
| 8 | MLP 4, MLP2 4, MLN2 2, MFN 2 | 2319 | 2656 |
| 9 | MLP 1, MLP2 4, MLN2 0.42, MFN 0.6 | none | none |
| 11 | MLP 4, MLP2 4, MLN2 4, MFN 3 | 2677 | 3013 |

MLP, MLP2, MLN2 and MFN are the pairs MLPA/MLPB, MLPA2/MLPB2, MLNA2/MLNB2 and MFNA/MFNB. The script prints all sixteen. Trial 8 is f3 in the tables below. f3 was not given a path search.

## Sizing

`sweep.py` is a greedy path search. Each round scales each group of devices (a symmetric pair of the root, or the grant-side pMOS, the side pMOS or the nMOS of each root gate) by 0.6, 0.8, 1.25 and 1.6, takes the best change of every group together, and keeps that set if it scores at least as well as the best single change. A size set is scored by its worst decision path over both orders at a 40 ps lead at ss_1v0_m40, plus 10 ps for each ps of setup under 30 ps at ff_1v4_m40 or ff_1v4_125 in either order. Any other fault scores it out. Root widths are bounded to 4 um, gate widths to 6 um because the library oai22 carries 5.6 um pMOS. Lengths, the tie devices and the hold devices of f4 were not swept.

| run | start | after each round (path ps / least setup ps) |
| --- | --- | --- |
| f4, root and gates | 1008 / -53.9 | 1104 / 15.3, 1119 / 25.2, 1145 / 32.2, 1117 / 29.9 |
| f4, continued | 1117 / 29.9 | no step better by 2 ps |
| f4, addr side pMOS 5.6 to 6 um by hand, the best candidate of that round with setup over 30 ps | | 1117 / 31.3 |
| f1, root only, gates of f4 | 1419 / 30.5 | 1235 / 29.9, 1193 / 29.9, 1184 / 29.9, 1175 / 29.9, 1173 / 29.9 |
| f4, root only, bound 8 um | 1117 / 31.3 | 999 / 31.1, 958 / 31.1, 953 / 31.0, 950 / 31.0 |
| f4, root and gates, bound 8 um | 950 / 31.0 | 946 / 31.0, 943 / 31.0, then no step |

The search kept the root of f4 at the 4 um bound in MPA, MKA, MIA, MFPA and MGNA and widened only MXA (2.34 um to 3.745 um). Narrower valid pMOS gave the setup, and wider address pMOS won back part of the time. Allowed 8 um, the search widened MKA and MIA to 8 um, MFPA to 7.81 um, MPA to 6.4 um, MGNA to 6.25 um and MXA to 5.85 um, which gained 174 ps on the path and 159 ps from the hit, so the heavier load on y3 costs about 15 ps.

At the chosen sizes the valid gate rises 354 ps (a first) and 390 ps (b first) after the grant at ss_1v0_m40, and the address gates 238 ps and 257 ps. The 30 ps of setup at ff_1v4_m40 is 116 ps at ss_1v0_m40. The rest of the path at a 40 ps lead, a first, is 204 ps to the latch node, 282 ps to the filter output and 233 ps to the grant.

## Chosen sizes

f4, with the gates in oai22_valid.toml, oai22_addr.toml and nor2_addr.toml and the root's overrides in `sizes.toml` (from `.venv/bin/python doc/studies/decision_path/report.py --devices f4`). The tie devices (MTS 0.84/0.5, MTA, MTB, MTE 0.84/0.15 and the dummies MDS, MDA, MDB, MDE) are those of `sense.toml`.

| device | type | w (um) | l (um) | d | g | s |
| --- | --- | --- | --- | --- | --- | --- |
| MPA, MPB | pMOS | 4 | 0.35 | o1, o2 | preb | vdd |
| MKA, MKB | pMOS | 4 | 0.35 | o1, o2 | o2, o1 | vdd |
| MHA, MHB | pMOS | 0.42 | 0.35 | o1, o2 | a, b | vdd |
| MXA, MXB | nMOS | 3.745 | 0.15 | o1, o2 | o2, o1 | s1, s2 |
| MIA, MIB | nMOS | 4 | 0.15 | s1, s2 | a, b | vss |
| MFPA, MFPB | pMOS | 4 | 0.35 | g1, g2 | o1, o2 | o2, o1 |
| MFNA, MFNB | nMOS | 0.42 | 0.15 | g1, g2 | o1, o2 | vss |
| MGPA, MGPB | pMOS | 0.42 | 0.35 | gan, gbn | g1, g2 | vdd |
| MGNA, MGNB | nMOS | 4 | 0.15 | gan, gbn | g1, g2 | vss |

| gate | grant pMOS w/l (um) | side pMOS w/l (um) | nMOS w/l (um) |
| --- | --- | --- | --- |
| oai22_valid | MPA1, MPB1 2.69/0.35 | MPA2, MPB2 3.36/0.35 | 0.42/0.15 |
| oai22_addr | MPA1, MPB1 5.375/0.35 | MPA2, MPB2 6/0.35 | 0.42/0.15 |
| nor2_addr | MPA 3.39/0.35 | MPB 5.65/0.35 | 0.42/0.15 |

f4_wide changes MPA, MPB to 6.4 um, MKA, MKB and MIA, MIB to 8 um, MXA, MXB to 5.85 um, MFPA, MFPB to 7.81 um and MGNA, MGNB to 6.25 um, with the same gates. f1 after its search has MLPA, MLPB 3.42 um, MLPA2, MLPB2 4 um, MLNA2, MLNB2 2.36/0.27 um, MLNA, MLNB 4 um, MFPA, MFPB 3.675 um, MGAP, MGBP 0.42 um and MGAN, MGBN 4 um. f3 is trial 8 above. f2 keeps the or_root sizes.

## Every corner

All forms at the sizes above (f2 with its unsized aoi22_inv and nand2_inv). The first table of each corner gives the decision path in ps, "none" where valid never rose before the strobe. In the second, the read column lists each case and trace that left its level during the read, and the tie column gives the state at the strobe and the grant at the end.

#### tt

| form | a first 100 ps | b first 100 ps | a first 40 ps | b first 40 ps | a first 10 ps | b first 10 ps | a first 1 ps | b first 1 ps |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| f1 | 488 | 517 | 501 | 530 | 570 | 599 | 751 | 780 |
| f2 | 737 | 757 | 752 | 772 | 842 | 862 | 1055 | 1075 |
| f3 | 707 | 751 | 785 | 829 | 912 | 956 | 1101 | 1150 |
| f4 | 471 | 500 | 471 | 500 | 510 | 539 | 660 | 689 |
| f4_wide | 404 | 430 | 403 | 430 | 437 | 463 | 568 | 595 |

| form | least setup (ps) | hit to valid at 40 ps (ps) | worst loser (vdd) | both asserted | read after strobe | tie with strobe | verdict |
| --- | --- | --- | --- | --- | --- | --- | --- |
| f1 | 52.9 | 744 | 0.031 | no | held | decided a, ends a | pass |
| f2 | 0.0 | 966 | 0.063 | no | moved: b1 gb, b10 gb, b100 gb, b40 gb | decided a, ends a | fail: moved in read, setup short |
| f3 | 64.5 | 973 | 0.023 | no | held | decided a, ends a | pass |
| f4 | 52.8 | 698 | 0.031 | no | held | decided a, ends a | pass |
| f4_wide | 52.4 | 636 | 0.030 | no | held | decided a, ends a | pass |

#### ss_1v0_m40

| form | a first 100 ps | b first 100 ps | a first 40 ps | b first 40 ps | a first 10 ps | b first 10 ps | a first 1 ps | b first 1 ps |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| f1 | 1103 | 1149 | 1128 | 1173 | 1358 | 1403 | 2510 | 2556 |
| f2 | 1683 | 1743 | 1757 | 1818 | 2119 | 2180 | 3805 | 3866 |
| f3 | 1822 | 1895 | 2319 | 2392 | 3994 | 4076 | none | none |
| f4 | 1067 | 1112 | 1073 | 1117 | 1259 | 1304 | 2548 | 2592 |
| f4_wide | 900 | 941 | 903 | 943 | 1053 | 1094 | 2126 | 2166 |

| form | least setup (ps) | hit to valid at 40 ps (ps) | worst loser (vdd) | both asserted | read after strobe | tie with strobe | verdict |
| --- | --- | --- | --- | --- | --- | --- | --- |
| f1 | 115.9 | 1656 | 0.023 | no | held | balanced, ends a | fail: over 0.85 ns |
| f2 | 0.0 | 2271 | 0.050 | no | moved: b1 gb, b10 gb, b100 gb, b40 gb | balanced, ends a | fail: moved in read, setup short, over 0.85 ns |
| f3 | 122.3 | 2729 | 0.016 | no | moved: a1 addr0, a1 addr1, a1 addr2, a1 ga, a1 valid, b1 addr0, b1 addr1, b1 addr2, b1 addr3, b1 gb, b1 valid, b10 valid | balanced, ends with no grant | fail: moved in read, tie not given to a, valid never rises, over 0.85 ns |
| f4 | 115.9 | 1577 | 0.023 | no | held | balanced, ends a | fail: over 0.85 ns |
| f4_wide | 116.3 | 1418 | 0.022 | no | held | balanced, ends a | fail: over 0.85 ns |

#### ss_1v0_125

| form | a first 100 ps | b first 100 ps | a first 40 ps | b first 40 ps | a first 10 ps | b first 10 ps | a first 1 ps | b first 1 ps |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| f1 | 994 | 1037 | 1054 | 1097 | 1238 | 1280 | 1625 | 1668 |
| f2 | 1527 | 1560 | 1619 | 1652 | 1851 | 1883 | 2302 | 2334 |
| f3 | 1492 | 1566 | 1675 | 1750 | 1956 | 2031 | 2405 | 2498 |
| f4 | 952 | 994 | 979 | 1020 | 1138 | 1179 | 1522 | 1564 |
| f4_wide | 820 | 856 | 841 | 877 | 978 | 1014 | 1319 | 1355 |

| form | least setup (ps) | hit to valid at 40 ps (ps) | worst loser (vdd) | both asserted | read after strobe | tie with strobe | verdict |
| --- | --- | --- | --- | --- | --- | --- | --- |
| f1 | 87.1 | 1536 | 0.027 | no | held | decided a, ends a | pass |
| f2 | 0.0 | 2056 | 0.068 | no | held | decided b, ends b | fail: setup short |
| f3 | 112.1 | 2099 | 0.020 | no | held | decided a, ends a | pass |
| f4 | 86.7 | 1431 | 0.027 | no | held | decided a, ends a | pass |
| f4_wide | 85.0 | 1303 | 0.026 | no | held | decided a, ends a | pass |

#### ff_1v4_m40

| form | a first 100 ps | b first 100 ps | a first 40 ps | b first 40 ps | a first 10 ps | b first 10 ps | a first 1 ps | b first 1 ps |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| f1 | 264 | 283 | 274 | 293 | 303 | 322 | 400 | 419 |
| f2 | 397 | 407 | 400 | 410 | 437 | 447 | 554 | 565 |
| f3 | 374 | 402 | 407 | 435 | 461 | 489 | 544 | 574 |
| f4 | 263 | 282 | 264 | 283 | 276 | 296 | 349 | 369 |
| f4_wide | 223 | 240 | 223 | 240 | 233 | 251 | 298 | 316 |

| form | least setup (ps) | hit to valid at 40 ps (ps) | worst loser (vdd) | both asserted | read after strobe | tie with strobe | verdict |
| --- | --- | --- | --- | --- | --- | --- | --- |
| f1 | 31.3 | 409 | 0.035 | no | held | decided a, ends a | pass |
| f2 | 0.0 | 514 | 0.062 | no | moved: b1 gb, b10 gb, b100 gb, b40 gb | decided a, ends a | fail: moved in read, setup short |
| f3 | 38.3 | 507 | 0.027 | no | held | decided a, ends a | pass |
| f4 | 31.3 | 389 | 0.035 | no | held | decided a, ends a | pass |
| f4_wide | 31.0 | 352 | 0.034 | no | held | decided a, ends a | pass |

#### ff_1v4_125

| form | a first 100 ps | b first 100 ps | a first 40 ps | b first 40 ps | a first 10 ps | b first 10 ps | a first 1 ps | b first 1 ps |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| f1 | 333 | 356 | 351 | 375 | 420 | 444 | 550 | 574 |
| f2 | 503 | 518 | 532 | 546 | 616 | 631 | 785 | 800 |
| f3 | 451 | 487 | 481 | 517 | 530 | 566 | 626 | 664 |
| f4 | 325 | 348 | 326 | 350 | 365 | 388 | 456 | 479 |
| f4_wide | 280 | 301 | 280 | 301 | 314 | 336 | 398 | 419 |

| form | least setup (ps) | hit to valid at 40 ps (ps) | worst loser (vdd) | both asserted | read after strobe | tie with strobe | verdict |
| --- | --- | --- | --- | --- | --- | --- | --- |
| f1 | 37.8 | 516 | 0.035 | no | held | decided a, ends a | pass |
| f2 | 0.0 | 672 | 0.068 | no | moved: b1 gb, b10 gb, b100 gb, b40 gb | decided a, ends a | fail: moved in read, setup short |
| f3 | 50.3 | 621 | 0.026 | no | held | decided a, ends a | pass |
| f4 | 37.6 | 478 | 0.034 | no | held | decided b, ends b | pass |
| f4_wide | 36.2 | 438 | 0.034 | no | held | decided b, ends b | pass |

#### sf_1v0_m40

| form | a first 100 ps | b first 100 ps | a first 40 ps | b first 40 ps | a first 10 ps | b first 10 ps | a first 1 ps | b first 1 ps |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| f1 | 1002 | 1073 | 1016 | 1087 | 1188 | 1259 | 1972 | 2043 |
| f2 | 1452 | 1519 | 1488 | 1555 | 1719 | 1786 | 2722 | 2790 |
| f3 | 1572 | 1660 | 1966 | 2055 | 3213 | 3307 | 6568 | 6610 |
| f4 | 963 | 1033 | 964 | 1034 | 1083 | 1154 | 1776 | 1847 |
| f4_wide | 833 | 900 | 834 | 901 | 942 | 1009 | 1554 | 1621 |

| form | least setup (ps) | hit to valid at 40 ps (ps) | worst loser (vdd) | both asserted | read after strobe | tie with strobe | verdict |
| --- | --- | --- | --- | --- | --- | --- | --- |
| f1 | 132.0 | 1466 | 0.028 | no | held | balanced, ends a | pass |
| f2 | 0.0 | 1907 | 0.034 | no | moved: b1 gb, b10 gb, b100 gb, b40 gb | balanced, ends a | fail: moved in read, setup short |
| f3 | 132.3 | 2287 | 0.021 | no | moved: a1 addr0, a1 addr1, a1 addr2, a1 ga, a1 valid, b1 addr0, b1 addr1, b1 addr2, b1 addr3, b1 gb, b1 valid | balanced, ends with no grant | fail: moved in read, tie not given to a, valid after strobe |
| f4 | 132.0 | 1393 | 0.028 | no | held | balanced, ends a | pass |
| f4_wide | 132.4 | 1275 | 0.028 | no | held | balanced, ends a | pass |

#### fs_1v0_m40

| form | a first 100 ps | b first 100 ps | a first 40 ps | b first 40 ps | a first 10 ps | b first 10 ps | a first 1 ps | b first 1 ps |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| f1 | 844 | 869 | 867 | 892 | 1004 | 1030 | 1408 | 1433 |
| f2 | 1341 | 1366 | 1385 | 1410 | 1580 | 1605 | 2080 | 2105 |
| f3 | 1279 | 1331 | 1494 | 1547 | 1917 | 1971 | 2631 | 2706 |
| f4 | 834 | 859 | 838 | 863 | 949 | 973 | 1375 | 1400 |
| f4_wide | 682 | 702 | 683 | 704 | 765 | 785 | 1118 | 1138 |

| form | least setup (ps) | hit to valid at 40 ps (ps) | worst loser (vdd) | both asserted | read after strobe | tie with strobe | verdict |
| --- | --- | --- | --- | --- | --- | --- | --- |
| f1 | 55.4 | 1283 | 0.023 | no | held | decided a, ends a | pass |
| f2 | 0.0 | 1773 | 0.067 | no | held | decided a, ends a | fail: setup short |
| f3 | 76.4 | 1869 | 0.021 | no | held | decided a, ends a | pass |
| f4 | 55.0 | 1231 | 0.023 | no | held | decided a, ends a | pass |
| f4_wide | 54.5 | 1082 | 0.022 | no | held | decided a, ends a | pass |


## Level 2

Level 2 needs active-low grants. `level2.py` runs one level-2 node with its real fan-out: two oai22 (v2 and the bit-0 result, grants on a1 and b1) and one nor2 (the bit that the node decides, gbn on b, next to y), library cells as they stood in the working tree when it ran (oai22 pMOS 5.6/0.35, nor2 MPB 3.39/0.35 next to y and MPA 5.65/0.35), each grant with its 28.12 um route and each output with 5 fF. Its inputs come from ideal edges through the hit driver with the 18.75 um level-1 route. There is no strobe. We ran or_node as it is (its OR included) and `sense.toml` as written by the hold study. Grant delay in ps from the earlier input to the winning grant, and for 0 ps from the first input to the first grant and its side, "none" if no grant came within 6 ns.

#### or_node

| corner | a first 100 ps | b first 100 ps | a first 40 ps | b first 40 ps | a first 10 ps | b first 10 ps | a first 1 ps | b first 1 ps | 0 ps | worst loser (vdd) | both asserted |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 418 | 426 | 434 | 443 | 530 | 538 | 743 | 752 | 1438 (a) | 0.023 | no |
| ss_1v0_m40 | 913 | 925 | 1001 | 1013 | 1397 | 1409 | 3182 | 3196 | none | 0.017 | no |
| ss_1v0_125 | 914 | 933 | 1013 | 1031 | 1249 | 1267 | 1700 | 1719 | 3183 (a) | 0.019 | no |
| ff_1v4_m40 | 222 | 228 | 225 | 231 | 266 | 272 | 385 | 390 | 774 (a) | 0.027 | no |
| ff_1v4_125 | 295 | 305 | 324 | 334 | 411 | 421 | 582 | 591 | 1129 (a) | 0.025 | no |
| sf_1v0_m40 | 715 | 724 | 764 | 773 | 1027 | 1036 | 2115 | 2125 | none | 0.020 | no |
| fs_1v0_m40 | 815 | 830 | 863 | 878 | 1064 | 1079 | 1566 | 1581 | 3373 (a) | 0.017 | no |

#### sense

| corner | a first 100 ps | b first 100 ps | a first 40 ps | b first 40 ps | a first 10 ps | b first 10 ps | a first 1 ps | b first 1 ps | 0 ps | worst loser (vdd) | both asserted |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 308 | 315 | 309 | 315 | 360 | 366 | 519 | 526 | 1449 (a) | 0.028 | no |
| ss_1v0_m40 | 727 | 736 | 742 | 751 | 971 | 980 | 2395 | 2404 | none | 0.021 | no |
| ss_1v0_125 | 676 | 690 | 715 | 729 | 891 | 905 | 1302 | 1316 | 3421 (b) | 0.024 | no |
| ff_1v4_m40 | 163 | 167 | 164 | 168 | 183 | 187 | 262 | 267 | 715 (a) | 0.032 | no |
| ff_1v4_125 | 207 | 214 | 210 | 217 | 258 | 265 | 359 | 367 | 911 (b) | 0.030 | no |
| sf_1v0_m40 | 588 | 595 | 596 | 603 | 753 | 760 | 1533 | 1540 | none | 0.026 | no |
| fs_1v0_m40 | 638 | 649 | 644 | 655 | 773 | 784 | 1235 | 1246 | 4400 (a) | 0.021 | no |

Both keep the losing grant within 0.032 vdd and never assert both grants. The sense arbiter grants 259 ps (a first) and 262 ps (b first) sooner than or_node at ss_1v0_m40 at a 40 ps lead. Levels 1 and 3 take active-high grants straight from the filter, as f2 does, and were not run here (see "Findings").

## Findings

- f4 passes every figure at every corner but rule 10's budget. At ss_1v0_m40 it misses 0.85 ns by 267 ps at the 4 um bound and by 93 ps at 8 um.
- Setup dominates what is left. It must be 30 ps at ff_1v4_m40, and the same gates give 116 ps at ss_1v0_m40 and 132 ps at sf_1v0_m40. A delay that scales less with the corner than a gate, such as a resistor, would save most of that, but the cell format has no resistor.
- f2 fails the read. With b decided, the strobe's pull on o1 drags gb down with it, because the filter pMOS passes o1's level to gb. gb fell to 0.89 vdd at ss_1v0_m40, 0.87 vdd at ff_1v4_m40 and 0.78 vdd at sf_1v0_m40 in the b40 case. The same filter gives the active-high grants of levels 1 and 3, where the pull is enabled by the node's own y, so a node decided for b at those levels will see the same droop when the strobe comes. This bench did not run those levels.
- f3 does not resolve a tie at the cold slow corners. At ss_1v0_m40 q1 and q2 both sat between 0.55 V and 0.58 V from 0.1 ns before the strobe to the end of the read, and the strobe's pull through MTQ (gate q1) did not tip them, so the tie ended with neither grant. The same happened at sf_1v0_m40, and the 1 ps races there did not grant before the strobe either. At tt the tie was decided toward a before the strobe. The nodes were probed with `.venv/bin/python doc/studies/decision_path/f3_tie.py`.
- The tie rule holds in f1 and f4 where the latch is still balanced at the strobe (ss_1v0_m40 and sf_1v0_m40). Elsewhere the simulator decides the exact tie before the strobe, toward a in most cases and toward b for f4 and f4_wide at ff_1v4_125 and for f2 at ss_1v0_125, and the strobe leaves it alone, as the latch study found.
- The losing grant stayed within 0.035 vdd in f1, f3 and f4 and within 0.068 vdd in f2. Both grants were never asserted together.

## Choice

f4 at the 4 um bound, with the gates above. It is the fastest of the four forms at every corner and passes every figure but the budget. f1 with the same gates is 55 ps (a first) and 56 ps (b first) slower at ss_1v0_m40. The hold study's Monte Carlo covers `sense.toml` at MXA = 2.34 um, and the wider MXA was not run through it. f4_wide is 174 ps faster, but its root devices are up to twice the bound, and its hold has not been run at those sizes.

## In the tree

The tree took f4 as or_root, and its first extraction showed what the study's bench could not, because that bench drove the level-3 results from ideal sources that settle before the race. In the drawn tree the AND-OR chain below the root came after the root's grant. With leaf 15 first and leaf 14 100 ps later at ss_1v0_m40, nv3_1 fell about 690 ps after the root's grant and valid rose 1.26 ns after it. On the extracted tree the least setup was 2 ps to 8 ps at tt and the ff corners, and -1.0 ps in the first Monte Carlo sample at tt. The setup figures come from `signoff run signoff/wta16.toml` and the crossings from `.venv/bin/python doc/studies/decision_path/tree_probe.py NETLIST --corner CORNER --pattern 15:14` (or the probe that it grew from), on builds of the working tree that were not committed, so they describe the path and not the tree as committed. The tree as built differs from the chosen sizes in these ways, each kept only where a run of tree_probe.py on the extracted netlist showed the gain.

- v at level 1 is a nor2 skewed for its falling edge (nor2_falling, nMOS 2.1 um), since the rising-skewed nor2 took 813 ps there at ss_1v0_m40.
- At the root the level-3 results take the pMOS next to the output and the grants the outer ones, since the level-3 results come last at every corner run. The address nor2 has 5.65 um pMOS on both inputs.
- The level-3 filter drives the AND-OR directly, so or_node_high has a wider filter (4.5 um pMOS, 1.26 um nMOS), wider cross pMOS (5 um), and aoi22 has 3.2 um nMOS. The nMOS of the filter also holds the losing grant against the rising winner beside it, which lifted it by 0.119 vdd at fs_1v0_m40 with 0.42 um and 0.043 vdd with 1.26 um.
- The grant inverters of or_root have 1.26 um pMOS in place of 0.42 um, since coupling from the falling winner pulled the losing grant 0.105 vdd from idle at tt.
- valid's oai22 has pMOS of 1.26 um (level-3 result) and 2.1 um (grant) in place of 2.69 um and 3.36 um, so that the least setup of the extracted tree at the ff corners is over 40 ps.

The last item is the cost of rule 12 with a margin made of gate delay. A setup of 30 ps at ff_1v4_m40 takes 170 ps to 460 ps at ss_1v0_m40, where the gates are three to six times slower, and on the stand-in at ss_1v0_m40 valid rises 364 ps after the last address bit of leaf 15 (doc/studies/critical_path/split.py). A valid that is formed from the address itself, for instance a completion signal from a dual-rail address, would not pay this, and was not built.

We also tried the sense-amplifier arbiter in the level-1 and level-3 nodes (or_node_high with the latch of f4 and its filter driving the grant). It brought gb3_1 125 ps sooner at ss_1v0_m40, but y2_3 came 25 ps later, because its inputs load the OR outputs, and valid came 34 ps later, so it was not kept. That trial was a copy of the working tree, not kept.

## What was not run

- No layout and no extraction. Junctions and cell wiring are the stand-in's, and routes are those of the floorplan at commit 0558b35.
- No mismatch and no Monte Carlo. The small leads and ties are symmetric-netlist results.
- The hold of f4 at the chosen sizes (the hold study ran `sense.toml` as written).
- f2's gates and f3 were not given a path search. f3 had sixteen hand-picked size sets.
- The grant on the outer pMOS of the valid gate.
- Levels 1 and 3, and the read at level 2.
- Lengths were not swept, and the search scored setup only at ff_1v4_m40 and ff_1v4_125. The final runs check every corner.
- The load that the root's inputs put on the level-3 y was simulated but not judged.
- The level-3 nodes are today's or_node with active-low grants, not the active-high node of the new tree. Only their y (x for f3) reaches the root.

## Commands

Every command runs from the project's root and writes under build/helpers/study/.

| figures | command | time |
| --- | --- | --- |
| every-corner tables | `.venv/bin/python doc/studies/decision_path/bench.py f1 f2 f3 f4 f4_wide --tag final`, then `.venv/bin/python doc/studies/decision_path/report.py final` | 6.5 minutes |
| first comparison | `.venv/bin/python doc/studies/decision_path/bench.py f1 f2 f3 f4 --corner ss_1v0_m40 --sizes doc/studies/decision_path/start.toml --tag first`, then `report.py first` | under a minute |
| f3 trials | `.venv/bin/python doc/studies/decision_path/f3_trials.py` | seconds |
| f4 search | `.venv/bin/python doc/studies/decision_path/sweep.py f4 --rounds 4 --tag f4_sweep`, run while the gate files held the library sizes (`--start doc/studies/decision_path/start.toml` sets them now, as the rerun of the first comparison shows), then `sweep.py f4 --rounds 4 --start build/helpers/study/results/f4_sweep_sizes.json --tag f4_sweep2` | 10 minutes |
| f1 search | `.venv/bin/python doc/studies/decision_path/sweep.py f1 --rounds 5 --root-only --start build/helpers/study/f1_start.json --tag f1_sweep`, the start file holding the gates of the f4_sweep result | 4 minutes |
| f4 at 8 um | `sweep.py f4 --rounds 4 --root-only --most-width 8 --start build/helpers/study/chosen.json --tag f4_wide`, then `sweep.py f4 --rounds 3 --most-width 8 --start build/helpers/study/results/f4_wide_sizes.json --tag f4_wide2`, chosen.json holding the chosen f4 (and f1, f3) | 9 minutes |
| level 2 | `.venv/bin/python doc/studies/decision_path/level2.py`, then `level2.py --report` | 1.5 minutes |
| f3 tie nodes | `.venv/bin/python doc/studies/decision_path/f3_tie.py` | seconds |
| device tables | `.venv/bin/python doc/studies/decision_path/report.py --devices f4` | seconds |
| judging tests | `.venv/bin/python -m pytest -q tests/test_decision_path.py` | under a second |

bench.py takes form names and `--corner NAME` to run fewer decks, and reads `sizes.toml` unless `--sizes` names another file. It runs three ngspice processes at once, one thread each.

## Files

| file | content |
| --- | --- |
| f1.toml, f2.toml, f3.toml | root cells of f1, f2 and f3 at their starting sizes |
| oai22_valid.toml, oai22_addr.toml, nor2_addr.toml | root gates of the active-low forms, at the chosen sizes |
| aoi22_inv.toml, nand2_inv.toml | root gates of f2 |
| sizes.toml | width overrides found by the searches |
| start.toml | library sizes of the root gates, for the first comparison |
| bench.py | decks, runs and measurements |
| judge.py | judging on arrays and reading of data files |
| report.py | tables of results and devices |
| sweep.py | path search |
| f3_trials.py | the hand-picked sizes of f3 |
| f3_tie.py | q1 and q2 of f3 through a strobed tie |
| level2.py | the level-2 node with its fan-out |

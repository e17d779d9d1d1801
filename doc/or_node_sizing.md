# or_node sizing

or_node is a footed domino OR that drives y, followed by a NAND mutual-exclusion latch that grants the earlier of a and b. A weak pull, gated by the strobe and by y, settles a latch that is still balanced when the strobe rises, and it is the fix for finding R5 in the Design review of the WTA16 plan (section "First review"). The sizing engine chose the sizes for the worst corner of its 45-corner grid, with the diffusion that the layout draws, and wrote them into thorn_timer/cells/or_node.toml (the note "Sizing engine", section "or_node").

The rebuild of the tree changed or_node (the note "wta_tree", section "Levels"). x is now a pin, one inverter after the filter takes the place of the two grant buffers, so the grants gan and gbn are active low, and the latch and filter devices take the sizes of the path search of the study "OR levels and foot". The engine has since sized the dynamic OR (now a 1.4 um foot and 4 um inputs) and the grant nfets on the drawn tree (the study "The tree sized on drawn parasitics"). The sections from "Circuit" on describe the cell as the engine sized it before that rebuild, at commit e8e63c7. The decks of doc/studies/or_node_sizing other than or_node_keeper.sp and or_node_tau.sp need that commit.

## Ports

| Port | Direction | Function |
| --- | --- | --- |
| a, b | input | rise on arrival |
| preb | input | precharge of x, active low |
| eval | input | foot enable |
| strobe | input | tie break toward a |
| x | output | the dynamic node, for benches and the engine |
| y | output | a or b |
| gan, gbn | output | grant to a or b, active low |
| vdd, vss | supply | |

## Circuit

MPRE precharges x while preb is low. With eval high, MA or MB discharges x through the foot MFOOT, and the inverter MYP and MYN raises y. The long keeper MKEEP, gated by y, holds x against leakage until an input arrives.

The latch is two cross-coupled NAND gates (o1 from a and o2, o2 from b and o1), and the first input pulls its own side low. The feedback nfet of each NAND sits next to the output, so when b has won and a arrives later, MLNA2 is already off and n1 discharges without sharing charge onto o1.

MFPA passes o2 onto g1 only once o1 is a pfet threshold below o2, and MFNA holds g1 low while o1 is high, so a balanced latch gives no grant. Two inverters skewed toward the rising grant drive ga.

MTS and MTY pull o1 low while the strobe and y are both high, so a node that no input reached keeps both grants low. The pull is weaker than a decided latch and does not flip a node decided for b. MDS, with its gate on vss, and MDY give o2 the same load. The length is split because MTS alone would drop its channel charge onto o1 when the strobe falls, and MTY alone would load y. The strobe breaks only ties still open when it rises, and the design guarantees only that exactly one grant rises.

## Devices

Every device is a single-finger lvt device with its body on its rail, and its instance name has an X in front. The table gives the a side, and the b side (MB, MLPB, MLPB2, MLNB2, MLNB, MFPB, MFNB and the MGB devices) has the same sizes, with b, o2, o1, n2, g2, g2n and gb in place of a, o1, o2, n1, g1, g1n and ga.

| Device | Type | d | g | s | W (um) | L (um) |
| --- | --- | --- | --- | --- | --- | --- |
| MPRE | pfet | x | preb | vdd | 0.84 | 0.35 |
| MKEEP | pfet | x | y | vdd | 0.42 | 1.19 |
| MA | nfet | x | a | f | 2.82 | 0.15 |
| MFOOT | nfet | f | eval | vss | 1.74 | 0.15 |
| MYP | pfet | y | x | vdd | 3.17 | 0.35 |
| MYN | nfet | y | x | vss | 0.42 | 0.15 |
| MLPA | pfet | o1 | a | vdd | 0.42 | 0.35 |
| MLPA2 | pfet | o1 | o2 | vdd | 1.4 | 0.35 |
| MLNA2 | nfet | o1 | o2 | n1 | 0.42 | 0.27 |
| MLNA | nfet | n1 | a | vss | 2.37 | 0.15 |
| MFPA | pfet | g1 | o1 | o2 | 1.05 | 0.35 |
| MFNA | nfet | g1 | o1 | vss | 0.42 | 0.15 |
| MGA1P | pfet | g1n | g1 | vdd | 0.42 | 0.35 |
| MGA1N | nfet | g1n | g1 | vss | 1.39 | 0.15 |
| MGA2P | pfet | ga | g1n | vdd | 3.35 | 0.35 |
| MGA2N | nfet | ga | g1n | vss | 0.42 | 0.15 |
| MTS | nfet | o1 | strobe | t1 | 0.42 | 1.0 |
| MTY | nfet | t1 | y | vss | 0.42 | 0.5 |
| MDS | nfet | o2 | vss | t2 | 0.42 | 1.0 |
| MDY | nfet | t2 | y | vss | 0.42 | 0.5 |

The engine sized the widths of MA, MFOOT, MYP, MLPA2, MLNA, MFPA, MGA1N and MGA2P and the lengths of MKEEP and MLNA2, with their mirrors, and the rest keep their hand sizes.

The lvt nfet has a strong reverse short-channel effect. At ss, -40 C its threshold is 0.586 V at L = 0.35 um against 0.658 V at L = 0.15 um (device_char.sp in `doc/studies/or_node_sizing/run.sh ss -40 1.0`), and the latch is below threshold there, so tau depends strongly on the length of MLNA2.

## Figures of the sized cell

The figures come from the worst-corner sizing run, `.venv/bin/python -m thorn_timer size or_node --workers 6 --report doc/studies/or_node_engine/worst_corner.md`, on the schematic with drawn diffusion and no wiring. The note "Sizing engine" defines them.

| Figure | Limit | tt, 27 C, 1.2 V | ss, -40 C, 1.0 V | Worst of the grid |
| --- | --- | --- | --- | --- |
| latch tau | lowest | 0.110 ns | 2.127 ns | 2.127 ns at ss_1v0_m40 |
| a to y | | 129.9 ps | 256.4 ps | |
| a to ga | | 448.8 ps | 945.1 ps | |
| foot skew | ±10 ps | -3.8 ps | -8.1 ps | -9.94 ps at ss_1v0_125 |
| tree path | 1.7 ns | 0.838 ns | 1.714 ns | 1.714 ns at ss_1v0_m40 |
| x held 300 ns | above 0.9 vdd | 1.0000 vdd | 1.0000 vdd | 0.9993 vdd at ff_1v0_125 |
| x in keeper fight | below 0.1 vdd | 0.0062 vdd | 0.0025 vdd | 0.0176 vdd at fs_1v0_125 |

`signoff run signoff/wta16.toml -j 4` at commit 164f98c finds no drc violation, matches 31 devices and 10 ports and extracts 79.57 fF of wiring on a cell of 43.8 um by 11.69 um (the note "or_node layout"). `make check` runs benches/or_node.sp at tt and at ss, -40 C, 1.0 V (tests/test_or_node.py), and it passes with these sizes (the study "or_node sized by the engine").

## Crossings

`.venv/bin/python doc/studies/or_node_sizing/crossings.py` runs benches/or_node.sp outside CI on the schematic without diffusion, at the 14 supply and temperature crossings of the locked corners. Every case passes at every crossing, so thorn:crossings lists nothing for or_node. The foot skew lies between -1.2 ps and +2.6 ps, and the strobe pulls o1 of a node decided for b down by 59 mV to 162 mV.

## History

The cell was first sized from hand calculations for ss, -40 C, 1.0 V and checked in ngspice 45 with the decks of doc/studies/or_node_sizing. The engine then resized it for the whole grid (doc/studies/or_node_engine), and doc/studies/or_node_order timed the extracted tree with other device orders, widths and track pitches. The hand sizes and calculations are in this note as of commit 924a391, and the engine's first foot width still uses the 41 ps a-to-x delay of those calculations.

## Open items

- Tau at ss, -40 C, 1.0 V is 35 times the plan's 60 ps aim, and the latch sits below threshold there. The engine traded tau for the tree path. On the schematic of wta_tree a pair meeting at level 1 still gives valid within 2 ns down to 10 ps apart at that corner (the study "wta_tree bench", section "Decision time").
- The tree path is 14 ps over budget before wiring. With leaf 0 alone at tt, the root's grant of the extracted wta_tree comes at 2.49 ns against 1.30 ns on the schematic, mostly because of wiring inside the cells (`.venv/bin/python doc/studies/or_node_order/one_leaf.py NETLIST FOLDER`, the study "Extracted or_node speed"). The cell must be sized again against its own wiring.
- The bench tests the tie break by shorting the latch nodes until the strobe rises, a clamp that exists only in the bench.
- At ss, ngspice warns that Eta0 is negative in the model bin of MTS and MDS (`doc/studies/or_node_sizing/run.sh ss -40 1.0`, whose output omits warnings).

# or_node layout

or_node and the gate cells of the tree are drawn in strips by thorn_timer/layout/rows.py, from the cell description and with the project's own primitives. The cell is, from the bottom, a substrate tap and the vss rail, the nMOS strips, a channel of li1 tracks, the pMOS strips, and an n-well tap and the vdd rail. The nMOS strips are aligned at their top and the pMOS strips at their bottom, so every diffusion starts at the channel's edge.

## Strips

A strip is a row of gates in one diffusion. Neighbouring devices on a common node share the diffusion between their gates, and each device may be flipped to do so. The description lists the strips of each row (`[layout] nmos` and `pmos`, a list of device lists). The generator keeps the listed order where each device joins the next, and otherwise looks for a path through the strip's nodes that uses every device once (an Euler path, devices as edges between their drain and source). It stops with an error naming the devices when there is no such path. A device may be drawn as fingers (`[layout] fingers`), and an even count keeps its drain inside.

The diffusion lengths along a strip follow from the kit's rules.

| diffusion | length | rules |
|---|---|---|
| end of a strip | 0.285 um | licon to gate 0.055 um, licon 0.17 um, diffusion beyond the licon 0.06 um |
| between two gates of one width | 0.28 um | licon to gate 0.055 um on both sides of a 0.17 um licon |
| between gates of unequal width | 0.34 um | the narrow gate's end cap 0.075 um from the wider diffusion, 0.04 um of diffusion around the licon, which sits 0.055 um from the wider gate |

Every length holds the 0.25 um of diffusion beyond a gate (poly.7). A diffusion between two gates whose net touches nothing else is left without a contact (n1, n2, t1 and t2 of or_node).

## Channel

Each net that leaves its diffusion gets one li1 track in the channel, at a pitch of 0.34 um. A gate reaches its track in poly and takes a poly contact on it. A diffusion reaches its track in li1 where no other net's li1 lies between, and otherwise on a met1 riser with an mcon at each end. met1 only crosses the tracks. A track is chosen for each net in the order of the vertical constraints (a riser or gate from below must end under one from above at the same place), on the lowest track that keeps every spacing to the nets already placed. A net caught in a cycle of these constraints is split, its pMOS terminals on a second track joined to the first by a met1 jumper. The pMOS row is shifted by up to 0.96 um in 40 nm steps, and the drawing with the least area is kept.

Each port has a met2 pin over a via on its own track, at least 1.1 um and up to 2.5 um long, as the block router needs to land on it. Every other net is named by a text label on its li1 track (datatype 5), so the extracted netlist keeps the names.

## Junctions in the schematic

The schematic of a drawn cell carries each device's ad, as, pd and ps, computed by thorn_timer/layout/strips.py from the same strips that the layout is drawn from, and nf where a device has fingers. A diffusion between two devices is split evenly between them, as the extraction splits it. A diffusion between two fingers of one device counts once for that device. The perimeter includes the gate edge, as the models take it (permod = 1). tests/test_strips.py compares an outer diffusion, a shared one, a stepped series node and a finger pair with hand calculations, and once with `signoff extract` of the drawn cell.

## Per-net figures

The wiring is all the capacitance that `signoff extract` gives a net, to ground and to other nets. The junction of the new drawing is summed from the schematic's ad, as, pd and ps. The old drawing's schematic had none, so its junction comes from the extraction of that drawing. The zero-bias estimate is area x cj + (perimeter - W) x cjsw + W x cjswg with the tt values of the lvt models. Both tables come from `doc/studies/dense_cells/table.py EXTRACTED NETLIST x f o1 o2 y ...`, the old drawing built at 96d09b7 in a separate worktree and the dense one as it stood for commit 3e05b31. `doc/studies/dense_cells/search.py or_node --passes 1` at commit a321a04, whose or_node GDS is the same, printed the same five dense wiring figures for the drawn order.

| net | wiring, 96d09b7 (fF) | wiring, dense (fF) | junction, 96d09b7 (um2 / um / fF) | junction, dense (um2 / um / fF) |
|---|---|---|---|---|
| x | 5.00 | 3.31 | 5.70 / 19.52 / 8.47 | 1.04 / 8.56 / 2.58 |
| f | 2.44 | 2.18 | 6.42 / 19.98 / 9.50 | 1.65 / 12.53 / 3.41 |
| o1 | 10.63 | 4.28 | 2.74 / 14.55 / 3.96 | 1.74 / 14.08 / 3.98 |
| o2 | 10.39 | 4.02 | 2.74 / 14.55 / 3.96 | 1.74 / 14.08 / 3.98 |
| y | 11.89 | 3.78 | 2.81 / 10.46 / 3.64 | 1.01 / 8.31 / 2.50 |
| grant a (ga, gan) | 2.15 | 1.85 | 2.94 / 10.82 / 3.81 | 0.63 / 5.61 / 1.51 |
| grant b (gb, gbn) | 2.03 | 1.26 | 2.94 / 10.82 / 3.81 | 0.63 / 5.61 / 1.51 |

The circuit changed between the two drawings (the grants were active high at 96d09b7), so the grant rows compare nets of the same place and not the same devices. The area went from 512 um2 (43.8 um x 11.69 um) to 138.2 um2 (12.47 um x 11.085 um), under the plan's 200 um2.

Only f meets the plan's 3 fF of wiring. x, o1, o2 and y are over it and stand in signoff/pending as thorn:misses:or_node_wiring, held by tests/test_dense.py. Most of what is left is coupling between neighbours (o1 to o2 1.10 fF, y to b 0.57 fF) and the crossing of a channel 9 tracks high. The strip order was chosen by `doc/studies/dense_cells/search.py or_node`, which swaps and reverses strips one move at a time and keeps a move that lowers the worst of the five nets on `signoff extract`. Run again from the order drawn now (`.venv/bin/python doc/studies/dense_cells/search.py or_node --passes 5`), it found none of the 12 orders one move away that lowers the worst net, 4.28 fF on o1. The search tries single moves only, so an order two or more moves away was not tried from there.

## Sign-off

`signoff run signoff/wta16.toml` at commit 3e05b31 passed drc, lvs, pex and lef for or_node, or_root and wta_tree. signoff/wta16.toml lists the gate cells inv, nand2, nor2, nor3 and oai22 in its library from then on, and the CI run at commit bf4f34e passed the same four checks for them. The extraction is with capacitance only (parasitics "c").

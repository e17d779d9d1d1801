# Extracted or_node speed

Once wta_tree was drawn, its tree bench found valid still low 2 ns after the first arrival at every corner, where the schematic takes 0.967 ns at tt and 1.987 ns at ss, -40 C, 1.0 V. We timed leaf 0 alone at tt on several netlists of the tree to find where the time goes and what wins it back.

The deck is one_leaf.sp, run by `.venv/bin/python doc/studies/or_node_order/one_leaf.py NETLIST FOLDER`. The netlists were written by `signoff extract` for wta_tree (C only) and kept outside the repository. The times are the 50% crossings in ns, with hit0 rising at 0.54 ns.

| netlist | y1_0 | ga1_0 | y3_0 | ga4_0 | valid at 2.5 ns |
| --- | --- | --- | --- | --- | --- |
| schematic | 0.650 | 0.895 | 0.907 | 1.295 | 1.200 V |
| extracted, as committed | 0.790 | 1.385 | 1.493 | 2.491 | 0.003 V |
| extracted, wiring capacitors removed | 0.679 | 0.998 | 1.012 | 1.512 | 1.200 V |
| extracted, diffusion areas removed | 0.760 | 1.286 | 1.381 | 2.267 | 0.438 V |
| or_node devices reordered (order.py) | 0.768 | 1.484 | 1.391 | 2.488 | 0.003 V |
| every or_node width doubled | 0.733 | 1.175 | 1.230 | 1.949 | 1.199 V |
| channel tracks at a 680 nm pitch | 0.784 | 1.420 | 1.464 | 2.499 | 0.003 V |

Most of the loss is wiring inside the cells. The two-row generator gives every terminal its own met1 column and every net a met2 track in one channel, so the latch nodes o1 and o2 of or_node run 26 um and 30 um and carry 5 to 8 fF of wire (o2 couples 3.4 fF to y), against about 9 fF of gate load from the latch's small devices. The grant of each node therefore takes about twice as long, and the root's grant comes 1.2 ns later than on the schematic. The routes between the cells add little: the extracted children with no routes between them missed valid in the same way.

## Attempts

- Device order. order.py searches the order of or_node's two rows for the least weighted met2 track length (seed 1, 6000 swaps and moves). It cut the weighted length from 424 um to 336 um, but ga4_0 came at 2.488 ns against 2.491 ns, so the order was not kept. That run also had the 1.8 um pins of the committed cells. Run `.venv/bin/python doc/studies/or_node_order/order.py`; `--write` puts the order into the description.
- Wider devices. Doubling every width of or_node brought ga4_0 to 1.949 ns, still 0.65 ns behind the schematic, at twice the device area and twice the load on each y. It was not kept, because the engine chose the sizes of or_node for tau and the path together and must choose them again on extracted loads.
- Wider channel. With TRACK_PITCH at 680 nm in place of 440 nm in thorn_timer/layout/rows.py (not committed), which cuts the coupling between neighbouring met2 tracks, ga4_0 came at 2.499 ns. The coupling that matters is elsewhere, most likely between the met1 columns of neighbouring terminals, which run 140 nm apart along the devices.
- Multi-finger devices. A separate branch, not merged, let a device be drawn as several fingers that share their drain columns, and drew MA, MB, MYP, MGA2P, MGB2P, MLNA, MLNB, MGA1N, MGB1N and MFOOT of or_node and the wide devices of the gate cells with 2, 3 and 4 fingers. Every variant passed DRC and LVS. On a tree of the extracted cells without the routes between them, with the tree bench's latency run lengthened to 12.1 ns at ss, -40 C, 1.0 V, pattern l0_1 took 4.54 ns unfingered and 4.55 ns to 7.79 ns in the eight fingerings tried. At the 0.8 um gate pitch a shared drain column is 1.45 um wide against 0.87 um for an outer one, so two fingers take only about 17% off the drain area, while narrower fingers carry less current per um at ss, -40 C and the wider cell lengthens its tracks (x went from 4.9 fF to 6.7 fF and 9.7 fF).

Closing the gap needs the engine to size or_node against the wire capacitance of its own layout, and a denser cell style for the latch. Until then the three rows of wta_tree stay open in signoff/pending with their extracted figures.

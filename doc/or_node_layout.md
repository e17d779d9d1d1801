# or_node layout

The layout of or_node is drawn by the generator from the cell description, with the project's own primitives and no kit cell. The nMOS devices sit in one row above a substrate tap strip and the vss rail, and the pMOS devices in one row below an n-well tap strip and the vdd rail. Every net that is not a rail runs on a met2 track in the channel between the two rows. Each source, drain and gate has its own met1 column down or up to its track or rail. nMOS columns lie on even multiples of 0.4 um and pMOS columns on odd ones, so the columns of the two rows never meet in the channel. The tracks are shared by nets whose spans do not overlap (left-edge assignment), and the 20 routed nets of or_node fit on 6 tracks.

Each device is a single finger. Its source, gate and drain columns are one gate pitch apart, 0.8 um for a gate up to 1.23 um long and 1.6 um beyond that, and the next device starts 0.8 um after the last column. One lvt marker and one implant cover each row.

## Ports

| port | layer | where |
|---|---|---|
| a, b, preb, eval, strobe | met2 | its track, at least 0.8 um long |
| y, ga, gb | met2 | its track |
| vdd | met1 | the top rail |
| vss | met1 | the bottom rail |

## Outline

The outline is worked out from the rows alone.

- Width: 0.7 um to the first nMOS column, then 2 gate pitches and 0.8 um for each of the 18 nMOS devices (all of them 0.8 um pitches), less the last 0.8 um, and 0.7 um beyond the last column. That gives 0.7 + 18 x 2.4 - 0.8 + 0.7 = 43.8 um. The 13 pMOS devices take less width.
- Height: 0.88 um from the cell edge to the nMOS diffusion (tap strip and its spacing), the widest nMOS device (MA and MB, 2.82 um), 0.335 um to the gate contacts and 0.445 um to the first track, 0.44 um for each of the other 5 tracks, then 0.445, 0.335, the widest pMOS device (MGA2P and MGB2P, 3.35 um), 0.27 um to the n-well tap and 0.61 um for the tap and margin. That gives 11.69 um.

The predicted area is 43.8 um x 11.69 um = 512.02 um2 with the sizes that the engine chose. signoff reports or_node.area_um2 = 512.02 (`signoff run signoff/wta16.toml`), and tests/test_views.py compares the bounding box of the GDS with the same sum. With the hand sizes the cell was 9.52 um high (416.98 um2).

## Sign-off figures

These are for the sizes that the engine chose.

`signoff run signoff/wta16.toml -j 4` at commit 164f98c gives the results below. The extraction is with capacitance only (the default "c"), since or_node is signed off alone and the tile is extracted with R and C.

| check | result |
|---|---|
| drc | no violation in the kit's KLayout deck and Magic's full rules |
| lvs | 31 devices and 10 ports match |
| pex | 79.57 fF of wiring |
| lef | 10 pins, all metal under a PIN or OBS, 43.8 um by 11.69 um |

The cell is long and flat because the nMOS row holds 18 devices against 13 pMOS devices, and the channel is 6 tracks high. A denser layout, with shared diffusion in the series stacks, is not drawn yet. It comes with the dense row style that the tree needs, which also sets the pitch at which the 15 nodes are placed.

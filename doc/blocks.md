# Blocks of cell instances

A cell whose description has `[[instance]]` tables and a `[layout]` table is drawn as a block. thorn_timer/layout/blocks.py places the instances in rows and routes every net over them on met3 and met4, which the cells drawn in strips (the note "or_node layout") leave free. wta_tree is the first such block, and wta16 will be drawn the same way.

## Description

Each instance gives its place:

| key | meaning |
| --- | --- |
| row | row number, 0 at the bottom |
| order | position in the row, left to right |
| mirror | "" (default), "x" (upside down), "y" (left to right) or "xy" |
| column | column number, 0 (default) at the left |
| shift | optional move to the right in um (negative to the left) after the cell is aligned |

`[layout]` lists every port under `top` or `bottom`, the edge that carries its pin. It gives the alignment of each column in `columns` ("left", "center" or "right"; one left-aligned column by default) and may widen the gap between rows with `row_gap` (1.3 um at least). A cell with a `[layout]` must place every instance, and a cell without one may place none.

## Placement

Rows are stacked upward, each as tall as its tallest cell, with 1.3 um between rows and 1.1 um between cells in a row. In each row the cells of one column are packed in order and aligned within the column, which is as wide as its widest row plus any shift. Positions come from the drawn widths when the block is drawn, so a child that grows (as or_node does under the planted faults) moves its neighbours instead of overlapping them. These gaps keep the n-wells of neighbouring cells 1.27 um apart in every mirror, so no cell needs to know its neighbours. The block has a 2 um margin on every side for the edge pins.

## Routing

Routes run on a grid of met3 columns and met4 tracks, both at a pitch of 0.68 um.

- Each net has a met4 trunk on one track and a met3 branch down a column to each of its pins. A via2 lands a branch on a met2 pin of a cell, and a via1 and via2 stack lands it on a met1 rail.
- Branches are 0.33 um wide, as wide as the via2 pad, so no notch opens between two vias of one branch. Every piece of met3 and met4 is at least 0.9 um long to hold the least area.
- A net whose pins lie in more than two rows, or whose two rows cannot share one trunk, gets a trunk in each row and a met3 spine that joins them.
- Each port reaches its edge on a met3 column whose last 0.8 um is the pin.
- Before any net is routed, every met2 pin is given a column of its own among those that reach it, narrowest pins first, and holds it against other nets. Two pins of one cell that lie 440 nm apart can never share a column, and a long branch would otherwise take the only column of a short pin. A supply branch avoids the columns held for the signal pins of its cell.
- Cell port pins are at least 1.8 um long (thorn_timer/layout/rows.py), so each reaches two or more columns.

Supplies are routed first, then nets by the number of rows they reach and their pin count.

## Errors

`make` stops with a message that names the net or the instances:

- a net with no free track and columns for its pins, or no spine that joins its trunks,
- two nets whose metal would touch or lie closer than the spacing of its layer (checked on the children's pins as placed, and again on every routed shape against the pins and metal of the children),
- two cells closer than the gap between cells,
- an instance port left out of its `nets` table, from the description.
- a child's power port on a net other than the block's power without `well = true`, and a well net that reaches a second terminal or is a port of the block.

tests/test_blocks.py has a case for each, among them a row of 40 inverters whose 20 nested nets need more tracks than the row has.

## Views

The GDS holds one cell for each child and a reference to it for each instance, with the block's own routes and pins in the top cell. The LEF has the met3 pin of every port, the routed met3 and met4 under OBS, and one OBS box over the whole block on li, met1 and met2, which the children fill.

## MIM cells

A description with exactly one `cap_mim_m3_1`, no MOSFET and an empty `[layout]` table is drawn as a MIM cell (thorn_timer/layout/mim.py). Its ports are the two plates, both `inout`, and it has no supply ports. w is the capm width along x and l its height, as Magic extracts them.

```toml
[cell]
name = "cap5"

[[port]]
name = "top"
direction = "inout"

[[port]]
name = "bottom"
direction = "inout"

[[device]]
name = "C1"
model = "cap_mim_m3_1"
w = 5
l = 5
top = "top"
bottom = "bottom"

[layout]
```

The capacitor is drawn with `primitives.mim_capacitor`: a met3 bottom plate 0.14 um around capm, a via3 array inside capm and a met4 top plate over it. Both plates come down to met2 pins on one line along the bottom edge, the bottom plate's on the left and the top plate's on the right, each 0.26 um high (PIN_WIDTH of rows.py) and at least 1.8 um long. The bottom plate reaches its pin through a met3 tab and a via2, and the top plate through a met4 lead and a via3 and via2 stack on the pin. The cell is w + 0.68 um wide, but at least 4.5 um for the two pins, and l + 2.6 um high. A 14 um x 14 um capacitor gives a cell of 14.68 um x 16.6 um with its pins from x = 0.3 um to 7.19 um (bottom) and from 7.49 um to 14.38 um (top), both centred 0.47 um above the bottom edge. The LEF lists each pin on met2 with the met2 pad of its via2, and the met3 and met4 under OBS.

| rule | value | how it is kept |
| --- | --- | --- |
| capm.1 | least side 1.0 um | the description refuses a smaller w or l |
| capm.3, capm.4 | met3 around capm and capm around via3, 0.14 um | `mim_capacitor` |
| capm.2b_a (Magic's capm.11 at 1.34 um from capm) | 1.2 um from the bottom plate to any met3 that does not touch it | the pins lie 1.65 um below the plate, so the via stack's met3 and a block branch that runs 0.45 um past its via2 both stay clear |
| capm.8 | via2 0.1 um from capm | both via2 sit on the pins |
| m3.3cd, m4.5ab | 0.4 um from metal 3 um wide | block routes keep off the top plate |

In a block the MIM cell's met3 and met4 are obstructions like any child's, but the router keeps its met3 1.2 um from a bottom plate and 0.4 um from any met3 or met4 at least 3 um wide. A MIM cell is therefore a wall on both route layers. We place it with its pins facing the row gap toward the cells they meet (mirror "x" turns them upward), and no port goes on an edge whose columns all lie across the MIM cell. A block with a 14 um MIM cell as wide as the block in its bottom row found no column for a bottom-edge port until the ports moved to the top edge.

## Well nets

A strip cell whose pMOS sit in an n-well other than vdd (a bootstrapped switch whose well is the boosted node) has that well as its power port. An instance of it may put the power port on a net of the block other than the block's power when the instance carries `well = true`.

```toml
[[instance]]
name = "B1"
cell = "boot"
nets = { a = "m", y = "y", vh = "vdd", t = "tw", vss = "vss" }
well = true
row = 0
order = 1
```

The description refuses the marker on a child without a power port or with its power port on the block's power, and refuses a well net that reaches any other terminal or is a port of the block. The ground port stays on the block's ground. The router leaves a well net unrouted, since the child's n-tap rail is all it needs. A pMOS source of such a cell is on a signal port (vh above), which the block wires to vdd like any other pin.

## Sign-off of the MIM toy block

tests/cases/blocks/mim_toy holds a block of an inverter, the well cell boot with its n-well on tw, and a 5 um x 5 um MIM cell between m and y. We built it at commit f3cf69f with `python -m thorn_timer build` pointed at that folder, together with MIM cells of 14 um x 14 um and 6 um x 4 um and a second block (mim_flip) with the 14 um cell mirrored in its bottom row. The scratch configuration had its own `[library]` of these cells and included signoff/wta16.limits.toml. `signoff run CONFIG --only drc,lvs,pex,lef` from the worktree's root passed all four checks for every cell (SIGNOFF PARTIAL, as `--only` leaves the other checks out).

| cell | drc | lvs | pex wiring (fF) | lef |
| --- | --- | --- | --- | --- |
| cap5 | pass | 1 device, 2 ports | 5.10 | pass |
| cap14 | pass | 1 device, 2 ports | 25.55 | pass |
| cap64 | pass | 1 device, 2 ports | 5.08 | pass |
| boot | pass | 2 devices, 5 ports | 3.09 | pass |
| mim_toy | pass | 5 devices, 4 ports | 18.38 | pass |
| mim_flip | pass | 5 devices, 4 ports | 38.63 | pass |

Magic extracts the capacitor as `sky130_fd_pr__cap_mim_m3_1 l=4 w=6` for cap64 and keeps tw as a node of its own in mim_toy. The LVS check compares a MIM by its area, so a schematic of w = 5, l = 4 against the 6 um x 4 um drawing fails, while one with w and l exchanged passes. Two changes to the generator were each caught by DRC (KLayout's capm.2b_a and Magic's capm.11): pin centres 0.9 um below the plate instead of 1.65 um, and block routes without the 1.2 um keep-out, which brought a branch in mim_toy to 0.835 um from the plate.

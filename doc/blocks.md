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

tests/test_blocks.py has a case for each, among them a row of 40 inverters whose 20 nested nets need more tracks than the row has.

## Views

The GDS holds one cell for each child and a reference to it for each instance, with the block's own routes and pins in the top cell. The LEF has the met3 pin of every port, the routed met3 and met4 under OBS, and one OBS box over the whole block on li, met1 and met2, which the children fill.

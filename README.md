# thorn-timer

thorn-timer sizes and draws SKY130 time-domain blocks (arbiters, dynamic ORs, comparators and starved delay cells) for the worst corner of a 1.0 V to 1.4 V supply and a -40 C to 125 C range, not for the typical corner alone. Its proof is WTA16, a 16-input voltage-to-time winner-take-all tile with an OR-tree and a latch beside each node. The specification of WTA16 is the locked limits file, signoff/wta16.limits.toml.

Each cell is one description in thorn_timer/cells/ (ports, devices, and the diffusion strips they are drawn in). From it the generator writes the schematic as a SPICE subcircuit that carries each device's drawn junctions, the layout as GDS drawn with the project's own primitives, and a LEF abstract. Device sizes are checked against the kit's model bins when the description is read, so a size with no model is refused before any simulation. A description may also instantiate other cells, as wta_tree does with or_node, or_root and its gates, and place them in rows. A description of one MIM capacitor is drawn as a cell of its own, which a block places like a strip cell. `make` also writes a stand-in schematic of every cell into build/standin, with the drawn junctions, 3 fF of wiring on each wired net of a cell and the routes of the floorplan (thorn_timer/standin.py), for path runs before a block is drawn. The block generator (the note "Blocks of cell instances") draws such a cell and routes its nets over the cells on met3 and met4.

thorn_timer/cells/wta_tree.toml is written by `python -m thorn_timer.wta_tree` and committed beside its generator, and the four random arrival orders in benches/tree.sp are printed by `python3 benches/orders.py`. The tests fail when either differs from what its generator writes.

The sizing engine in thorn_timer/engine (the note "Sizing engine") gives the OR levels of the tree their first sizes from hand equations, then sizes them on what is drawn: each round draws the cells and the tree at the round's sizes, extracts them with `signoff extract`, and simulates the path from a leaf to valid and the head start at the root over every process, supply and temperature of the locked corners, so that the worst corner decides. It writes the chosen sizes back into the cells' descriptions. A numpy reference solver in reference/ recomputes the engine's latch tau and trip points from ngspice operating points.

## Use

```
make          # builds build/spice, build/gds and build/lef for every cell
make check    # runs the tests, then signoff on what was just built, then prints signoff/pending
make size     # sizes the tree's OR levels over the corner grid on drawn parasitics and writes their sizes (WORKERS=4 for four ngspice runs at once)
make characterise  # Monte Carlo of the comparator channel vtc at the cold corners, 40 samples each (JOBS=3 for three runs at once)
```

A sizing run is not part of `make check`, nor is `make characterise`. The sizing run's figures and run time are in the study "The tree sized on drawn parasitics", and the Monte Carlo's in the vtc note.

`make` sets up its own virtual environment in .venv with the pinned packages of requirements.txt. Nothing under build/ is committed. `make check` is the test command, and CI runs it on a clean clone. A whole CI run took 40.6 minutes on two cores (`taskset -c 0,1 bash .ci/run` on a clean clone of commit b8fb284 beside shared/, with an empty HOME): 6.4 minutes of tests (793 passed, 5 expected failures), 23.9 minutes of signoff's spec check, which runs the tree bench on the extracted wta_tree at seven corners and 20 samples and the vtc bench on the extracted vtc at seven corners, one crossing and 20 samples, and 9.6 minutes of its faults check. At both ss corners, sf and fs the extracted tree chooses a wrong winner at 100 ps and 200 ps, so the bisection there stops after its first two steps, and a tree that passes everywhere will take longer.

## What the machine must have

| tool | used for |
|---|---|
| `signoff` | the project's sign-off; required |
| ngspice | every simulation, with the kit's models |
| Magic, Netgen, KLayout | called by `signoff` for DRC, LVS and extraction |
| sky130A under `$PDK_ROOT` | models and rules |
| Python 3.11 | the generator and the tests |

`signoff` is a tool of the machine, not of this repository. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason, which is the expected state while cells are still being built.

## Layout of the repository

| path | contents |
|---|---|
| thorn_timer/ | devices, cell descriptions, layout primitives, the generator and the sizing engine (thorn_timer/engine) |
| reference/ | numpy reference solver, which imports nothing from thorn_timer |
| benches/ | ngspice decks, the hit driver of the tree bench and the generator of its random orders |
| signoff/ | sign-off configuration, the copy of the locked limits, pending items |
| tests/ | pytest; tests/cases holds the project's own inputs, tests/faults the planted faults |
| doc/ | design review table, cell notes, and studies with the decks that made their figures (doc/studies) |
| .ci/run | what CI runs: installs the Debian packages it needs, checks the tools, then `make` and `make check` |

The locked limits are copied with `rsync -rl --exclude pending ../shared/lock/ .` and must stay equal to the lock.

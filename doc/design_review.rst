Design review of the WTA16 plan
===============================

This table follows the findings of the first design review of the WTA16 plan (findings R1 to R9), the cases of the
second review and the findings of the reviews of the tree redesign (T1 to T5) and of the decision path (D1 to D5).
Each row gives the failing case, its severity, what the design does about it and the test or run that covers it.
Where that test is not built yet, the row says so and names the cell that will carry it, and signoff/pending holds
an open row for it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An open-loop native follower cannot drive the ramp bus over 0.10 V to 0.90 V. Its offset moves by 0.3 V over
       the corners and its gain is 0.79 to 0.86, so a pair at 0.100 V fires at clamp release and a pair at 0.900 V
       never fires.
     - high
     - The ramp is a Miller integrator whose class-AB output stage has the native device as its pull-up inside the
       loop, with an lvt pull-down.
     - Not built yet. The ramp bench of ramp_gen prints the bus level at clamp release and at the end of the window,
       and the search bench measures search.ramp_ns. Open as wta16:spec:ramp_time.
   * - R2
     - Inverter stages biased only by their trip point draw 14 nA at ss, -40 C, 1.0 V. Auto-zero then needs 100 ns
       to 135 ns for one time constant and leaves 25 mV to 30 mV after a 0.4 V input change, and the trip current
       mismatches by about 8 mV rms per channel.
     - high
     - Stages 1 and 2 are biased from copies of ibias, about 1 uA each. The engine models settling as C/gm plus
       R_on C.
     - The engine's settling equation (C/gm plus R_on C, with slewing at the stage current) against a hand
       calculation in tests/test_equations.py. vtc is built with 2 uA stages from copies of the ibias reference,
       and its own rows vtc_az_step_up and vtc_az_step_down hold the settling after a 0.8 V step each way within
       0.8 mV at the seven corners on the extracted netlist (0.08 mV at most). The Monte Carlo of
       ``make characterise`` at ss and sf, -40 C, 1.0 V finds 2.26 mV sigma of crossing error, mostly delay
       mismatch (the vtc note, section "Monte Carlo"). Open as wta16:spec:resolution and
       thorn:characterise:vtc.
   * - R3
     - For vin = 0.90 V at sf, -40 C, 1.0 V node 1 starts the ramp near -0.31 V. An NMOS auto-zero switch with its
       gate at vss then leaks and moves the crossing of a top-of-span input by up to 0.2 V.
     - high
     - Node 1 carries no n+ junction. S_az1 is an lvt PMOS in an n-well at vdd, with its gate taken below vss
       during auto-zero.
     - Built in vtc. S_az1 is also a T-switch whose middle is grounded during the ramp, since a single pMOS with
       its gate at vdd leaks 0.6 uA to 1.5 uA into node 1 at ff, 125 C, 1.4 V (the vtc switch study). The vtc
       bench prints the minimum of node 1 (-0.24 V to -0.35 V at vin = 0.90 V over the seven corners) and the
       charge lost before the crossing, and the rows vtc_after_crossing_010 to _090 hold that hit rises only after
       the ramp has passed vin.
   * - R4
     - The leaf latch and the OR foot were armed when az fell, while stage 2 still sat at its trip point, so the
       injection of S_az2 could set hit before the ramp and the tree saw a wide tie.
     - high
     - The leaf latch clear and the OR foot enable are released at clamp release, and stage 3 is skewed toward the
       not-crossed side. or_node has its own evaluate input (eval), apart from its precharge (preb), so the tile can
       release the foot at the start of the ramp.
     - The or_node tests drive eval apart from preb (tests/test_or_node.py). In vtc the leaf latch is a NOR latch
       whose clear dominates, released at clamp release, and the row vtc_early_hit counts the searches of the vtc
       bench whose hit rises before the ramp (none at the seven corners and in 80 mismatch samples). The foot
       release and the count of early hits as wrong searches of the tile come with wta16 and the search bench.
       Open as wta16:spec:resolution.
   * - R5
     - A strobe that pulls every node toward a reports leaf 0 with valid high when no comparator fired, and a leaf
       that arrives 1 ns before the strobe loses the root to an empty half.
     - high
     - The pull toward a acts only while the node's own y is high (two series nMOS, gated by strobe and y), and it
       is weaker than a decided latch. A dummy pair on the other latch node keeps the latch symmetric.
     - For or_node: tests/test_or_node.py at tt and at ss, -40 C, 1.0 V on the schematic (a tie held balanced
       until the strobe resolves toward a, a node decided for b is not flipped, a node no input reached keeps both
       grants low), and the same bench at 14 supply and temperature crossings outside CI (the or_node sizing
       note, section "Crossings"). For the tile: the tie bench with all inputs above the span, not built yet. Open
       as wta16:spec:tie_winner.
   * - R6
     - With one search a sample in one order, a sample whose earlier input trips 3.5 mV early passes, though it
       fails with the inputs swapped.
     - medium
     - The pair bench runs two searches a sample, one in each order.
     - Not built yet (pair bench with wta16). Open as wta16:spec:resolution_mc.
   * - R7
     - If az is high while vdd comes up, the boosted switches start the first auto-zero unboosted, the plate reaches
       18% of vin and the first winner is arbitrary.
     - medium
     - The plan held az high for 1 us after power-up. The second review (case 4 below) showed that this does not
       charge the boost capacitors either, and the sequence is now az and ramp_en low for 1 us, then az high for
       1 us, then the first ramp.
     - For vtc alone, doc/studies/vtc_power_up runs the sequence of case 4 on the extracted cell at the seven
       corners. No hit rises before the ramp, and the first search crosses later than the next one by nearly the
       same amount at every input, more than 0.8 mV at some corners (the vtc note, section "First search after
       power-up"). Open as thorn:characterise:vtc_power_up. The first search of the tile comes with wta16 and its
       search bench. Open as wta16:spec:resolution.
   * - R8
     - The bench forms needed about 376 tile searches a run, over 71 minutes on two cores for the searches alone.
     - high
     - Six close-pair searches and one spread search per corner in CI, every channel winning in turn in
       ``make characterise``, transients that stop once valid has risen, and Monte Carlo at tt in CI.
     - .ci/run is timed on a clean clone under ``taskset -c 0,1``, and the README gives the last figure. One
       extracted search of the tile is to be timed before any tile bench is written. The tree bench runs each
       arrival pattern as a short transient of its own from the precharged operating point. On the schematic one
       bench run took 52 s to 107 s of one core in CI at commit 136a64f (the wta_tree note, section "Tree
       bench"). On the extracted wta_tree at tt it took 33 s with wiring capacitance only and 24.8 minutes with
       resistance too, where valid never rose and the bisection stopped at its first pattern, so the tree is
       extracted with capacitance only (the wta_tree note, section "Layout").
   * - R9
     - The budget had no line for sampled noise. kT/C on 100 fF at 125 C is 0.33 mV rms for a pair, and the plate
       lag line was undercounted, so 10% to 17% of 3.125 mV pairs would be decided wrongly on silicon.
     - medium
     - C1 is 400 fF and the budget carries a noise line at 3 sigma. S_ramp is sized for about 1 kohm. The second
       review (case 2 below) adds the comparator's own noise.
     - C1 is 14 um x 14 um (400 fF). S_ramp is 4/0.15 with its gate bootstrapped, 0.51 kohm with 2.6% sigma at
       ss, -40 C, 1.0 V (the vtc switch study). The datasheet with the error rate is not built. Open as
       wta16:spec:resolution.

Second review
-------------

The second review read the plan and the specification and simulated nothing. None of the cells that its cases
concern is built yet, so each case was checked with a stand-in or by calculation (the study "Second review, cases 1
to 5" in doc/studies/second_review, run with ``doc/studies/second_review/run.sh``). The stand-in for stage 1 is one
current-biased lvt inverter with an ideal bias current, an ideal auto-zero switch and an ideal plate drive, so its
figures are for the stand-in and not for the real vtc cell. Each rule below binds the cell that it names.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Case
     - Failing case
     - Severity
     - Rule for the design
     - Covered by
   * - 1
     - After search 1 at 0.90 V, auto-zero of search 2 at 0.10 V leaves node 1 far below its trip point, and the
       1 uA load recovers only about 0.25 V of plate voltage in 100 ns. The stand-in leaves 478 mV to 525 mV after
       100 ns at ss -40 C 1.0 V, ff 125 C 1.4 V and sf -40 C 1.0 V, and needs 420 ns to 442 ns to settle within
       0.1 mV. The rising step also misses 0.1 mV (0.26 mV to 0.91 mV left), because C/gm at the trip point is
       19 ns to 23 ns with 1 uA, not under 10 ns as the plan states. At 10 uA both steps settle within 54 ns.
     - high
     - Stage 1 must auto-zero a 0.8 V step in both directions to 0.1 mV within the 100 ns phase with 30% to spare,
       so about 10 uA. The engine's settling model adds the slewing time C1 times 0.8 V over the stage current to
       C/gm. 32 stages at 10 uA add about 130 pJ to the plan's 80 pJ, within the 0.5 nJ limit.
     - The slewing term of the engine's settling model, against a hand calculation in tests/test_equations.py
       (437 ns for the 1 uA case, within the stand-in's 420 ns to 442 ns). vtc answers with 2 uA stages and a reset
       that takes node 1 above its trip point at the start of auto-zero, so it always settles downward through
       the input device. The vtc bench runs a 0.8 V step each way, held by vtc_az_step_up and vtc_az_step_down.
       The search bench must run back-to-back searches with full-span input steps in both directions. Open as
       wta16:spec:resolution.
   * - 2
     - The budget carried only the sampled kT/C noise. The kit's noise model gives 47 nV/rtHz to 50 nV/rtHz at the
       input of a 1 uA stage at 125 C, and a 300-search transient of the stand-in at ss, 125 C, 1.0 V gives 1.85 mV
       at 3 sigma for a pair at 1 uA and 1.36 mV at 10 uA, against 0.5 mV budgeted. The 3.125 mV budget does not
       close at either current.
     - high
     - The noise line combines the noise sampled at the end of auto-zero with the decision noise of both stages,
       taken from a transient-noise run of the real comparator at ss and ff, 125 C. The stage currents and C1 are
       then set so that the total fits, or the shortfall is reported as unmet.
     - vtc is built, but no transient-noise run of it was made. Its delay mismatch alone (thorn:characterise:vtc)
       is already past the budget. Open as wta16:spec:resolution.
   * - 3
     - The ramp bus is fed from the middle of the row, but every close pair is of neighbours ((0,1), (7,8),
       (14,15)), so the lag between an end channel and a centre channel is never tested. A 0.5 ns lag would break
       the resolution row on silicon and pass every bench.
     - medium
     - The mid-span pair of the search and pair benches is leaves 0 and 8, in both orders, in place of (7,8). It
       still crosses the root and adds no run time. Channel i sits at row position i.
     - Not built yet (search and pair benches of wta16). Open as wta16:spec:resolution and
       wta16:spec:resolution_mc.
   * - 4
     - A bootstrap capacitor charges only while its switch is off, so holding az high after power-up charges only
       the capacitor of S_ramp. S_in, S_az1 and S_az2 start the first auto-zero unboosted, and the plan's answer to
       R7 does not cure R7.
     - high
     - Every boosted switch of vtc is open while az and ramp_en are both low, power-up included. After vdd is
       stable the controller holds az and ramp_en low for 1 us, then az high for 1 us, then starts the first ramp.
       Every bench follows this sequence without preset capacitor voltages.
     - In vtc only S_in and S_ramp are bootstrapped. S_az1 and S_az2 are kicked below vss at every auto-zero and
       hold no charge from one search to the next. doc/studies/vtc_power_up follows the sequence on the extracted
       vtc (open as thorn:characterise:vtc_power_up). An earlier form of the same script, which closed S_in at power-up, fired
       at clamp release at five corners. The tile benches are not built yet. Open as wta16:spec:resolution.
   * - 5
     - The DLL fixes I/C of its own stages, which are loaded by gates and wiring, while the ramp slope is I/C_f with
       a MIM C_f. The kit's MIM model moves a 2 pF C_f from 1.769 pF to 2.243 pF between the cap corners, so the
       slope spans 4.46 mV/ns to 5.65 mV/ns at 10 uA, a spread of 23.9%, about twice the 11.5% of the plan.
     - medium
     - C_f and the loads of the dll16 stages are built from one MIM unit, with at least 90% of each stage load in
       MIM, and the stage swing varies less than 2% from 1.0 V to 1.4 V. The study reports the capacitor ratio,
       swing and mirror terms apart.
     - Not built yet (dll16, next release). Open as thorn:dll16. At 4.46 mV/ns the bus stays below 0.90 V to
       the end of the ramp phase of the vtc phase table, so the top of the span gets no hit (the vtc note, section
       "Figures").

The same study found that the tt, ss, ff, sf and fs sections of the kit's combined library all load the nominal MIM
values. Cap corners come only with the ll, hh, hl and lh sections, which use typical transistors. signoff swaps in the cap
corner of each locked corner in place for its own runs, but the project's own ngspice runs (the engine and the
characterisation outside CI) must load it apart. The signoff part was read in its source and not simulated here. ramp_gen is the first cell that this concerns.

Review of the tree redesign
---------------------------

The first drawn tree missed its latency and resolution rows after extraction, and the plan gained rules for
drawing the tree on its parasitics. A review of those rules found the cases below, worked at ss, -40 C, 1.0 V with
short decks. The drawn junctions in the schematics, the dense cells and the sizing on drawn parasitics (rules 1, 2
and 7) are built. The floorplan is not, and the tree's rows that fail stay open with their measured figures.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A wider foot speeds each OR level and costs head start at the root. With 8 fF on x a 0.84 um foot gives
       491 ps and 10 ps of skew a level, a 17.4 um foot 276 ps and 38 ps, and an 80 ps floor would cost over 1 ns.
     - high
     - The floor on the root's head start is 40 ps, set together with the foot width and the OR levels' share of
       the latency from one sweep of the foot at drawn parasitics.
     - The tree bench prints tree.head_start_ps, and the project's own row spec:head_start holds it at 40 ps.
       The engine sizes the OR levels with the head start of the patterns s4a and s4b as a constraint at all 45
       corners of its grid, on the tree drawn and extracted at each round's sizes (the note "Sizing engine"). At
       the sizes it chose (a 1.4 um foot, 4 um inputs) the extracted tree keeps 51.6 ps at ss_1v0_125, its least
       of the seven corners, and 57.0 ps at ss_1v0_m40 (`signoff run signoff/wta16.toml`, the study "The tree
       sized on drawn parasitics"), so the row is met. foot_oversized is planted against it. The Monte Carlo of
       the head start at the slow corners has not been run at these sizes (``thorn:characterise:wta_tree``).
   * - T2
     - The latency split did not add up. The fastest latch probed grants 687 ps after a 100 ps lead into 10 fF, and
       three OR levels take 1.07 ns with 8 fF on x.
     - high
     - The path from a leaf to valid is simulated with drawn junctions, wiring, route capacitance and real fan-out
       before anything is drawn, and must come within 1.7 ns. Levels may alternate between footed dynamic ORs and
       static NANDs, and the grant path has at most two stages after the latch node.
     - thorn_timer/standin.py writes the tree with the junctions of the dense style, 3 fF on every wired net of a
       cell and the met2 routes of the floorplan (tests/test_standin.py). On it a leaf reaches valid in 2.50 ns
       at ss, -40 C, 1.0 V, against 1.7 ns (the study "Critical path of the tree", with the attempts that led
       there). Alternating levels lost the head start, so every level below the root is a footed dynamic OR.
       The engine now scores the path from a leaf to valid on the tree drawn and extracted at each round's sizes,
       with each cell's own wiring, the tree's routes and their coupling, and the real fan-out of every net. At
       the sizes it chose it gives 3.145 ns at ss_1v0_m40, and the tree bench on the extracted tree gives
       3.161 ns for the same pattern. The OR levels' sizes alone do not reach 1.7 ns. Open as
       wta16:spec:latency and wta16:spec:time_resolution.
   * - T3
     - A compact tree under a wide comparator row gives hit routes about 100 um longer at the end leaves than at
       the middle ones, about 115 ps of skew, which the tree bench cannot see because it drives the tree's pins.
     - high
     - wta_tree is as wide as the comparator row, each leaf under its comparator, with hit routes equal within
       10 um, and at most 35 um high.
     - Not built yet. wta_tree is 127.25 um by 89.855 um (the wta_tree note, section "Layout"). The skew is seen
       only by the search and pair benches of wta16. Open as wta16:spec:resolution.
   * - T4
     - The CI budget of the tree was measured on its schematic. With resistance the extracted tree bench did not
       finish one corner in 23 minutes.
     - high
     - One tile search is timed on C and on R and C extractions before any tile bench, and the tree's share of CI
       is measured again once its extracted netlist passes.
     - wta_tree is extracted with wiring capacitance only, with the reason in signoff/wta16.toml. The tile search
       is not timed yet (wta16).
   * - T5
     - tree.head_start_ps is read at the root's inputs, which the layout of wta_tree does not label, so the foot
       fault's row would have no figure on the extracted netlist.
     - medium
     - Every node's output is labelled in the top cell of wta_tree, and the bench reads the root's inputs by
       those names.
     - Every net between the children of wta_tree is named by a text label on its own metal in the top cell
       (tests/test_wta_tree.py, test_every_node_output_is_named_in_the_top_cell), and the bench reads the
       root's inputs as xtree.y3_0 and xtree.y3_1.

Review of the decision path
---------------------------

The dense tree still took 2.50 ns from a leaf to valid at ss, -40 C, 1.0 V on its stand-in schematic, and the plan
gained rules 9 to 12 for the decision path and the logic. A review of those rules against the tree as built found the
cases below. The tree now has no winner outputs, one inverting gate per AND-OR level, a sense-amplifier arbiter
at the root, and a bench that judges both grants of every node, the address setup and the read after valid.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Without win outputs no bench sees two live grants at one node, whose addresses OR into a right-looking
       one (0011 with 0001 still reads 3). s2b ended with a second winner on the extracted tree at ss, -40 C, 1.0 V.
     - high
     - Every node's two grants are labelled in the top cell, and the tree bench fails any pattern in which both
       grants of one node move more than 0.1 vdd from their idle level.
     - The tree bench's two-grant judging, tested on ideal waveforms at 0.09 vdd and 0.11 vdd for an active-high
       and an active-low grant and with a missing trace (tests/test_tree_bench.py). It caught the losing grant of
       or_node_high lifted by coupling (0.119 vdd at fs, -40 C, 1.0 V), which a wider filter nMOS mended, and it
       sets the resolution at tt, where a tie inside the late half of s4a moves both grants of node 3_1 below
       100 ps. s2b fails on its address at the slow corners: the hit routes inside wta_tree are unequal (9.52 fF
       on hit3, 5.17 fF on hit0), so the lead at level 1 is lost before the grants (the wta_tree note, section
       "Figures"). Open as wta16:spec:time_resolution.
   * - D2
     - The decision budget did not add up to 2 ns. The OR levels take 1.15 ns at the 1.26 um foot, the root sees
       a 46 ps lead rather than 100 ps, and s4b runs slower than a single leaf.
     - high
     - The decision path is judged from the root's input to valid, with the 30 ps setup met, at a 40 ps lead,
       within 0.85 ns.
     - The study "Decision path" compared four forms at leads of 100, 40, 10, 1 and 0 ps in both orders at every
       corner. The chosen sense-amplifier arbiter takes 1073 ps and 1117 ps at ss, -40 C, 1.0 V and a 40 ps lead,
       with level-3 results settled before the race. No form reached 0.85 ns. In the tree the level-3 results
       come after the root's grant, and the setup margin costs 170 ps to 460 ps at the slow corner, so a leaf
       reaches valid in 2.64 ns on the stand-in (doc/studies/critical_path/split.py). Open as
       wta16:spec:latency.
   * - D3
     - A precharged arbiter leaves its latch nodes floating, and at ff, 1.4 V, 125 C the faster-leaking node may
       decide with no input.
     - high
     - Hold devices keep each latch node at vdd until its own input rises. Their hold is judged at ff, 1.4 V, 125 C
       and ss, 1.0 V, 125 C for 220 ns with no input and with one input, in a Monte Carlo of the latch, and the
       delay is measured with them in place.
     - The study "Sense amplifier with hold devices": no fault in 100 fixed-seed samples at either corner, the
       lowest latch node 0.981 vdd with the hold devices and 0.928 vdd without. The Monte Carlo ran at the cross
       nMOS width of 2.34 um, and or_root has 3.745 um; it was not run again.
   * - D4
     - The tie strobe droops a grant that comes straight from the filter, and the droop reaches the address in the
       read.
     - medium
     - The study and the tree bench strobe every decided case after valid, and a form passes only if the winning
       grant, valid and addr stay within 0.1 vdd of their levels through the read.
     - The tree bench strobes after valid in its first step and judges the read (tests/test_tree_bench.py). The
       study found the droop in the form whose root grants come straight from the filter (0.78 vdd to 0.89 vdd),
       and or_node_high, whose grants come straight from the filter at levels 1 and 3, has MTO in its pull chain,
       gated by o2, which opens the pull once b has won.
   * - D5
     - The setup was promised at the tile's pins and measured only on the tree. A longer addr3 route costs 50 ps to
       100 ps at the slow corner.
     - medium
     - The search and tie benches print the setup at wta16's pins with the datasheet's load, under the same row.
     - The tree bench prints tree.addr_setup_ps, and the project's own row spec:addr_setup holds it at 30 ps.
       The benches of wta16 are not built, and the pins' setup is named in the row's pending reason
       (wta16:spec:addr_setup).

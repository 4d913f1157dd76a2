Build report
============

The figures below come from the extracted netlists that ``signoff`` writes, at
the sign-off corners and the temperatures of the specification. They were made
on 2026-12-22 by ``signoff run signoff/attune.toml`` on an 8-core machine, and
each table names the bench that printed it. The adder cascade, the input cell
skew and the wiring figures come from the run on the redrawn adder. The XOR2,
truth and cost figures come from the run on the first drawing, and the XOR2
and the input cell were not redrawn.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Transistors
     - Width (um)
     - Area (um2)
     - Layout writer
   * - attune_srpl_fa_x1
     - 32
     - 23.04
     - 77.41
     - PDKMaster
   * - attune_srpl_xor2_x1
     - 12
     - 7.68
     - 25.80
     - PDKMaster
   * - attune_srpl_in_x1
     - 8
     - 5.28
     - 17.74
     - PDKMaster
   * - attune_inv_x1
     - 2
     - 1.44
     - 4.84
     - PDKMaster
   * - attune_tap
     - 0
     - 0.48
     - 1.61
     - PDKMaster

The kit has no full adder. Two sg13g2_xor2_1 (10 transistors, 14.52 um2 each)
and one sg13g2_mux2_1 (12 transistors, 18.14 um2) on the kit's 3.78 um row hold
32 transistors in 47.18 um2, against 77.41 um2 for the dual-rail adder, whose
four outputs are buffered. The widths and areas are those of the planner by
weighted span (section Planner by weighted span); the first drawing's adder
was 59.67 um2.

The adder uses 0.6 um pass nMOS, 0.3/0.3 um latches and 0.5/0.74 um output
inverters. The 1.0 um pass devices of the buffered adder probe do not fit the
nMOS band once a poly bridge runs under it, so the latch ratios of 0.5 were
kept at a smaller scale. Before layout this sizing passed all 64 ordered input
pairs with adders driving adders at tt 27 C, sf -40 C, ss 125 C and ff -40 C
(the adder chain probe with ``BUFFER=0.5,0.74 BITS=3 DRIVE=fa`` and widths
0.3 0.3 0.6).

Adder cascade
-------------

``fa_cascade`` chains identical adders with a fanout of two: each sum drives CI
of the next adder and A of a side adder. Delay runs from 0.5 VDD at CI of the
first measured adder to 0.5 VDD at the sum of the second, so it covers two
stages, and the larger of rise and fall is given. Energy is the charge drawn by
the two measured adders over one period of 40 ns, times VDD, per adder. The
state with A different from B, where CI flips the sum and the carry latch
together, was the worse at every point.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - Delay, A = B (ps)
     - Delay, A /= B (ps)
     - Energy, A /= B (fJ)
     - Least swing (VDD)
   * - tt 1.20 V
     - -40 / 27 / 125
     - 422 / 426 / 435
     - 517 / 524 / 544
     - 128 / 129 / 135
     - 0.99999
   * - ss 1.08 V
     - -40 / 27 / 125
     - 709 / 705 / 695
     - 862 / 856 / 854
     - 101 / 100 / 102
     - 1.000
   * - sf 1.08 V
     - -40 / 27 / 125
     - 565 / 556 / 551
     - 712 / 700 / 705
     - 106 / 107 / 111
     - 0.99999
   * - ff 1.32 V
     - -40 / 27 / 125
     - 274 / 281 / 294
     - 344 / 356 / 381
     - 164 / 167 / 179
     - 0.99996

The first drawing took 570 / 578 / 601 ps at tt and 948 / 943 / 943 ps at ss
(A /= B), with 139 / 139 / 146 fJ at tt. The layout target rows are missed:
fa_delay_tt 523.5 ps against 460, fa_delay_ss_m40 861.6 ps against 760 and
fa_energy_tt 128.9 fJ against 112, and fa_wiring 17.50 fF against 9.18
(pending as attune:spec rows). The boundary area is 59.67 um2, as in the first
drawing. The sign-off reads fa_area as the bounding box of every shape, so that
row stands in the pending list as a tool row, and a unit test holds the
boundary to it.

Every point flipped. The rows fa_flipped and fa_swing are met.

Driven truth bench
------------------

``fa_truth`` drives the adder under test once from adders of its own size and
once straight from input cells, loads each output pair with CI of an adder
whose A and B differ and A of another adder, and steps A, B and CI through a de
Bruijn sequence of 65 states, so every ordered pair of the 8 states occurs
once. Each state is held 4 ns. At the end of every state the outputs of the
adder under test, its drivers and its loads are compared with the switch-level
model. No state mismatched at any corner and temperature, and the least swing
of the adder under test was 0.9986 VDD (ff, -40 C). The row fa_truth is met.

Input cell skew
---------------

``in_skew`` drives the input cell from an ideal 50 ps edge, loads Y and Y_N with
the same two adder pass inputs, and prints the skew, the time between the
0.5 VDD crossings of Y and Y_N, for A rising and falling. Its limit is half
the smallest skew that makes the adder's truth bench miss when injected between
ideal sources. No skew up to 2000 ps made it miss at any corner, in either
direction (``python -m attune.skew_limit``, the input cell's datasheet), so the
row in_skew holds the skew to 1000 ps, and it is met.

.. list-table::
   :header-rows: 1

   * - Corner
     - A to Y, rise / fall (ps)
     - A to Y_N, fall / rise (ps)
     - Skew, A rising / falling (ps)
   * - tt 1.20 V 27 C
     - 232 / 83
     - 71 / 170
     - 161 / 86
   * - ss 1.08 V 125 C
     - 347 / 128
     - 110 / 254
     - 237 / 126
   * - ss 1.08 V -40 C
     - 319 / 129
     - 113 / 245
     - 206 / 116
   * - sf 1.08 V -40 C
     - 233 / 101
     - 91 / 164
     - 142 / 63
   * - ff 1.32 V -40 C
     - 161 / 58
     - 49 / 112
     - 112 / 55

The loads are adders of the redrawn layout. With adders of the first drawing
the skew was 177 ps at tt and 260 ps at ss 125 C.

The rising output is always the late one, because it must lift a pass input
against the latches of the adders that it feeds. Before layout, a skew deck of
the same load on schematic netlists gave 179 ps at ss with these widths, and
134 ps with first stage and transmission gate at 0.98/0.45/0.45/0.75 um and
0.98/0.75 um output inverters. The present floorplan cannot hold those widths,
because its gate contact for the Y_N inverter sits under the nMOS band and the
widest nMOS it draws is 0.95 um. On the same load before layout, a
two-inverter input cell did not switch within 1.9 ns for A falling at tt, ss
and ff.

XOR2 cascade
------------

``xor2_cascade`` chains identical XOR2 gates with a fanout of two: each output
drives the pass input A of the next gate and the control input B of a side
gate. It runs with B = 0 on the chain (follow) and with B = 1 (invert), and
gives the worse state. The kit's sg13g2_xor2_1 ran on the same cascade with
plain ngspice on its schematic netlist, so its figures carry no wiring
(``python -m attune.bench kit xor2_kit_cascade PROCESS TEMP``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - SRPL XOR2, two stages (ps)
     - SRPL XOR2 energy (fJ)
     - sg13g2_xor2_1, two stages (ps)
     - sg13g2_xor2_1 energy (fJ)
   * - tt 1.20 V
     - -40 / 27 / 125
     - 302 / 300 / 304
     - 43.0 / 42.5 / 42.4
     - 352 at 27 C
     - 31.0 at 27 C
   * - ss 1.08 V
     - -40 / 27 / 125
     - 531 / 518 / 504
     - 35.0 / 34.7 / 34.0
     - 549 at 125 C
     - 24.4 at 125 C
   * - sf 1.08 V
     - -40 / 27 / 125
     - 426 / 414 / 409
     - 34.9 / 34.7 / 35.0
     - 428 at -40 C
     - 25.1 at -40 C
   * - ff 1.32 V
     - -40 / 27 / 125
     - 191 / 193 / 202
     - 51.7 / 51.3 / 53.5
     - 229 at -40 C
     - 39.1 at -40 C

Every point flipped, with a least swing of 0.99997 VDD, so xor2_flipped and
xor2_swing are met with the first sizing (pass 0.5 um, latch 0.25/0.25 um,
output inverters 0.5/0.74 um), and the XOR2 was not resized. The kit's figures
at tt and at ss and 125 C match the XOR2 cascade probe (352 ps and 549 ps).

XOR2 and chain truth benches
----------------------------

``xor2_truth`` drives the XOR2 from XOR2s and again from input cells through
every ordered pair of its four input states, with each output pair loaded by A
of one XOR2 and B of another. ``chain_truth`` drives one XOR2 on each adder
input from input cells, applies the negate on B of the XOR2 on A, loads the
adder as ``fa_truth`` does, and steps through every ordered pair of the adder's
8 states with the negate low, then every ordered pair of negate and A with B
and CI at 0 (81 states of 4 ns). Both benches compare every cell's outputs with
the switch-level model at the end of every state. Neither mismatched at any
corner and temperature. The least swing of a cell under test was 0.9984 VDD in
``xor2_truth`` and 0.9938 VDD in ``chain_truth``, both at ff and -40 C.

Bench cost
----------

Each time is one extracted run on one core, from ``signoff sim
signoff/attune.toml BENCH --corner CORNER -j 1``.

.. list-table::
   :header-rows: 1

   * - Bench
     - One run (core-s)
     - Runs for its rows
     - Core-minutes
   * - fa_cascade (fa_flipped, fa_swing)
     - 37 (tt 27 C)
     - 12
     - 7.4
   * - fa_truth (fa_truth)
     - 51 (ss 125 C) to 53 (tt 27 C)
     - 12
     - 10.6
   * - xor2_cascade (xor2_flipped, xor2_swing)
     - 13.9 (tt 27 C)
     - 12
     - 2.8
   * - xor2_truth (xor2_truth)
     - 8.3 (tt 27 C)
     - 12
     - 1.7
   * - chain_truth (chain_truth)
     - 31.5 (tt 27 C)
     - 12
     - 6.3
   * - in_skew (in_skew)
     - 2 to 3
     - 4
     - 0.2

The rows together take about 29 of their 50 core-minutes. The truth benches
leave the time step to ngspice because they read settled states; with a 10 ps
limit the adder's truth run took 230 s.

Adder wiring
------------

The adder was redrawn to cut the wiring of the nodes that switch in the
cascade (SL, SL_N, CL, CL_N, CI and CI_N). H and H_N hold still while the
cascade runs, so they take the long routes. ``make wiring`` on the redrawn
cells gave the figures below (doc/wiring.rst has the full table), and the
extracted total of every cell equals the pex figure CELL.wiring_fF of the same
``signoff run`` (17.4973 fF for the adder).

.. list-table::
   :header-rows: 1

   * - Adder
     - Wiring (fF)
     - SL / SL_N (fF)
     - CL / CL_N (fF)
     - CI / CI_N (fF)
     - tt 27 C delay / energy
     - ss -40 C delay
   * - first drawing
     - 18.35
     - 2.19 / 2.15
     - 3.57 / 3.46
     - 1.64 / 0.76
     - 581 ps / 140 fJ
     - 954 ps
   * - redrawn
     - 17.50
     - 1.60 / 1.40
     - 2.78 / 3.22
     - 1.27 / 0.99
     - 524 ps / 129 fJ
     - 862 ps
   * - no wiring
     - 0
     -
     -
     -
     - 334 ps / 79 fJ
     - 550 ps

Per-net figures count every capacitor at both of its ends. The total fell by
5% only, against the half that the plan asked for. The carry latch still sits
at the far end, so CL and CL_N cross the sum latch on two Metal2 lanes of
about 9 um, and H_N reaches the sum ring on a lane that couples to CL_N (0.75
fF) and SL (0.44 fF). Moving the carry latch next to its pass islands needs
six Metal2 lanes over one latch, where the row holds five with their vias.

Four variants of the XOR2 were drawn and measured, and none was kept. Each was
built, extracted and run with ``python -m attune.wiring attune_srpl_xor2_x1``
at tt 27 C, against 299.7 ps and 42.49 fJ as drawn. Joining L's two ring ends
on Metal1 under the ring gave 303.4 ps, a shorter L_N route 300.9 ps, L on
Metal2 to a contact between the right gates 300.7 ps, and the shorter L_N route
with L's link moved down 300.7 ps. L and L_N each cross about 13 columns,
because each node's drains sit in one half of the cell and its gates in the
other, so a change of layer or a short reroute moves them by a few hundredths
of a femtofarad. The variants are not committed. The input cell was not
redrawn, because its whole wiring is worth 6.9% of its delay and 1.7% of its
skew, so no redraw can gain the 5% that a change must show.

Planner drawing
---------------

The five core cells are now drawn by the planner (attune/planner.py) from an
arrangement each, with no coordinate in attune/floorplan.py. The adder keeps the
order of the fixed-coordinate drawing, so it is 37 sites (59.67 um2) as before, and the
XOR2, inverter, input cell and tap keep their widths too. Every check of
``signoff run`` on the new drawing passed except the listed rows, and the
pin-access test (``python -m attune.pin_access core``) found an access point
for 42 of 42 pins, placed R0 and MX, 10 of them off the track crossings (the
inverter's A, the XOR2's B and B_N, the adder's A and CO).

The planner took 0.3 s for the inverter, 3 s for the input cell, 8 s for the
XOR2 and 250 to 540 s for the adder on one core, the adder's time depending on
the load of the machine. The adder's figures on the new drawing, from the
``signoff run`` of this change, beside the fixed-coordinate drawing's:

.. list-table::
   :header-rows: 1

   * - Adder
     - Wiring (fF)
     - tt 27 C delay / energy
     - ss -40 C delay
   * - first drawing
     - 18.35
     - 581 ps / 140 fJ
     - 954 ps
   * - fixed-coordinate redraw
     - 17.50
     - 523.5 ps / 128.9 fJ
     - 861.6 ps
   * - planner
     - 18.72
     - 543.9 ps / 129.6 fJ
     - 900.9 ps

``make wiring`` on the same drawing (doc/wiring.rst) gave the XOR2 3.927 fF of
wiring against 3.634 fF in the fixed-coordinate drawing, and 315.4 ps and 44.87 fJ at tt 27 C
against 299.7 ps and 42.49 fJ. The input cell has 4.436 fF against 3.193 fF.
The largest coupling between complementary nodes of the adder fell from 1.214
fF (H to H_N) to 0.464 fF (CI to CI_N), because a step beside its complement
costs the router extra. The planner's routes are 7% larger in capacitance than
the fixed-coordinate redraw's for the adder. The
router weighs length, turns, cuts and nearness to the complementary net, not
capacitance, and its Metal2 lanes take the via pads of the least enclosure in
either orientation, so the lanes over the n band carry more jogs.

The chain bench's sum chain (each adder's S into the next adder's A) at ss
-40 C gave 595.6 / 488.6 / 527.5 ps in ngspice for the rising stages of fa0,
fa1 and fa2, against 592.7 / 495.5 / 533.1 ps on the fixed-coordinate redraw, and 629.7 /
545.5 / 523.5 ps against 646.6 / 558.6 / 535.7 ps falling (doc/chain.rst). The
routed slice's worst path at ss -40 C ran from neg to carry[3] in 1254.6 ps in
OpenSTA and 1496.3 ps in the path bench, against neg to carry[2] in 1284.5 and
1476.9 ps before (doc/timing.rst), with fa3 at 764.4 ps in the bench.

The truth benches now integrate with gear. With the trapezoidal rule, ngspice
stopped at 56 ns of the adder's truth bench at tt 27 C on the new drawing
("timestep too small" at adder_a_n), and the other eleven runs were unchanged.

Fingers and the sweep grid
--------------------------

The adder at twice its X1 widths, every device in two fingers, planned in 365
to 408 s to 79 sites and passed drc, lvs and pex in a ``signoff run --only
drc,lvs,pex`` of its own. Of the default grid (pratio and nratio 0.5 to 3.0 in
six steps, each latch device in the least finger count that fits its band), a
run with three workers planned p050_n050 and p050_n250 (the latter in 17
minutes, its latch nMOS in two fingers, 47 sites) and found no route for
p050_n100 (CL) and p050_n150 (H) after twelve orders of the nets, taking 7 and
16 minutes. The rest of the grid was not planned in the time of this change,
and ``make sweep`` was not run. These runs were made with the first planner, which tried twelve orders of the
nets, and were not repeated on it after it stopped at four. The planner by
weighted span replaced it, and its grid figures are in the next section.

Planner by weighted span
------------------------

The planner now orders and turns the units of a cell by the least weighted
span of their nets among the orders whose every cut has lanes for the nets
that cross it, puts each net's trunk on a row of the template, finds links by
a negotiated search on the track grid, puts each pin on a crossing of a Metal2
track with an outer Metal1 row, and keeps two free columns between units. The
figures below were made on 2026-12-24 on an 8-core machine from the cells of
this drawing, by ``make wiring`` (doc/wiring.rst), ``make plan-times``,
``make timing`` (doc/timing.rst) and ``python -m attune.pin_access core``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width (um)
     - Area (um2)
     - Wiring (fF)
     - tt 27 C delay / energy
     - ss -40 C delay
     - Delay share lost to wiring
     - Plan (s of CPU)
   * - attune_srpl_fa_x1
     - 23.04
     - 77.41
     - 24.152
     - 694.9 ps / 165.44 fJ
     - 1152.1 ps
     - 51.5%
     - 57.75
   * - attune_srpl_xor2_x1
     - 7.68
     - 25.80
     - 5.320
     - 363.2 ps / 52.07 fJ
     - 643.0 ps
     - 38.3%
     - 1.38
   * - attune_srpl_in_x1
     - 5.28
     - 17.74
     - 3.601
     - 277.6 ps
     - 381.6 ps
     - 5.2%
     - 0.54

The plan times are those of ``make plan-times`` after the router was made
faster (tries at one width share the grid, and a search prices each step
once). Before that change the adder took 93.04 s, the XOR2 2.40 s and the input
cell 0.13 s, and the plans of the four logic cells are the same JSON before
and after it. Both runs shared the machine with other work, so the figures
move by some tens of percent between runs. The inverter planned in 0.18 s and
the tap at once. The adder is worse than
the first planner's drawing on every figure: 24.15 fF of wiring against 18.72
fF, 694.9 ps and 165.4 fJ against 543.9 ps and 129.6 fJ at tt 27 C, 1152.1 ps
against 900.9 ps at ss -40 C, and 48 sites (77.41 um2) against 37 (59.67 um2).
The wiring costs it 51.5% of its delay, against 38.6%, and the largest
coupling between complementary nodes is H to H_N at 1.996 fF, against 0.464
fF (CI to CI_N). The layout target rows fa_delay_tt, fa_delay_ss_m40,
fa_energy_tt, fa_wiring and fa_area stay in signoff/pending with these
figures. The sign-off reads fa_area as the bounding box of every shape (93.73
um2); the boundary is 77.41 um2. The adder planned on its eighth try at 79
columns, after widening, and the two free columns between units and the
widening account for part of its 11 extra sites; no drawing that removes them
was measured.

The plan's own wiring estimate, the sum of each net's estimate in the plan
report, is 16.25 fF for the adder against 24.15 fF extracted, a ratio of 0.67.
tests/test_wiring_bench.py holds it between 0.5 and 1 against the extraction
(marker extracted, run by ``make wiring``), so that a factor of 2 in either
direction fails. The estimate counts only the area and edge capacitance of
each net's metal to the substrate, and no coupling between wires; how much of
the difference that coupling makes was not measured.

The pin-access test found an access point for 42 of 42 pins, placed R0 and
MX, and none of them off the track crossings (10 were off them in the first
planner's drawing).

``make block`` on these cells placed and routed the slice with no router
violation: die 46.94 um x 46.94 um, core 38.40 um x 33.60 um, 29 logic cells of
682.2 um2 at 52.9% of the core, 377 taps, 635 um of signal wire, 46 s of
detailed routing and 48 s for the whole flow on one thread. ``make timing``
found the worst path from neg to carry[1] at every corner; at ss -40 C it took
1419.9 ps in OpenSTA and 1659.5 ps in the path bench. The adder's late derate
rose from 1.287 to 1.352 (sf -40 C, fa1 at 571.2 ps in OpenSTA against 772.3
ps in the bench) and the XOR2's fell from 1.405 to 1.241; both stay listed
misses above 1.05.

Of the 36 points of the adder's default grid, ``make grid`` planned 21, and
15 failed after widening to a quarter of their width. These are the points
whose latch pMOS takes two fingers (pratio 1.5 to 2.5) or three (pratio 3.0).
A device with an even finger count inside a chain had broken its chain, and
a shared n and p pair was lined up on its first finger only. So the fingered
latch of the A ^ B nodes was 15 columns wide in place of 5, with its gates no
longer shared. At pratio 1.5 the units took 79 columns against 53 in the X1
adder, and the placement 84. The planner now turns an even count back
onto the contact before it and lines a pair up on the first two fingers that
leave no gates clashing. That latch is 9 columns wide, and the placed widths
fall from 84 to 73 (pratio 1.5 to 2.5), from 86 to 81 and from 91 to 85
(pratio 3.0). The same 15 points still widen past a quarter, room first
needed for CI_N at column 23 of 73 (pratio 1.5 to 2.5), for H at column 58 of
81 (pratio 3.0, nratio up to 1.5) and for CI_N at column 45 of 85 (pratio 3.0,
nratio 2.0 to 3.0). Their clashes lie in the pass islands of H between the
carry pass islands (columns 23 to 45), where CI_N, CL, H and H_N cross a unit
that has a terminal in every column and meet the landings of the B and B_N
pins. Widening adds columns only between units, so it adds no lane across
that unit, and widening only at the gap nearest the clashes was tried and
dropped (p150_n050 still added 19 columns against the 18 allowed). The plans of the five core
cells did not change. tests/test_sweep.py lists the 15 as misses.

The last ``make grid`` on 8 workers, with the faster router and the fingered
latches in line, took 9 min 33 s of wall time and 61 core-minutes. A point
that plans took 52 to 87 s, and a point that fails 105 to 173 s, against the
5 s of one core that the plan asked. With the faster router but before the
fingered latches were lined up, the same target took 18 min 57 s and 94
core-minutes on 6 workers, on a machine shared with other runs. The grid therefore runs in
``make grid``, outside ``make test``. With it inside, ``make test`` had taken
22 min 58 s of wall time and 133 core-minutes. The inverter with its nMOS in
two fingers still needs more than a quarter more width, a listed miss in
tests/test_build.py. The adder at twice its X1 widths, every device in two
fingers, no longer plans either. It failed in 270 s in ``make grid``,
widening past a quarter of its 108 columns (133 before the fingered latches
were lined up), room first needed for CI_N at column 53. tests/test_sweep.py
holds it as a listed miss under ``make grid``.

The CI sweep of the clean-clone run of .ci/run on 2026-12-24 planned both of
its points in 104 s each on this planner and gave 9 ok and 9 noflip rows.
Pratio 1.0 with nratio 0.5 flipped at every process and temperature, with
846.3 ps and 213.63 fJ at tt 27 C and 1235.0 ps at ss -40 C, in 77.41 um2.
Pratio 1.0 with nratio 1.0 did not flip anywhere.

Two repairs came with this drawing. Every corner's Liberty had recorded and
followed its own driver waveform, while signoff/attune.toml gives one shape
to ``signoff``; the library now has one driver waveform, the tt 27 C driver's,
which the ideal sources of every corner follow and every Liberty records
(``make lib``, 7 min 23 s of wall time and 39.7 core-minutes). The chain
bench at ss 125 C found an operating point in which the input cell's outputs
sat at 0.38 and 0.21 V, held by the pass inputs of the adders that they feed,
so the first sum never crossed. A single adder started wrong at ss 125 C
recovers both under uic and under a nodeset, so that point was a metastable
solution of the operating point and not a stuck state of the cell. The path
bench now sets every net at its logic level before the start edge with
.nodeset lines, and ``python -m attune.chain`` ran every corner afterwards
(doc/chain.rst).

Liberty
-------

``make lib`` characterised the core set at the five sign-off corners into lib/
(tables of five input transitions by five loads, as the README describes), and
``signoff run signoff/attune.toml`` passed liberty and arcs on those files at
every corner. The run took 5 min 13 s of wall time and 32.6 core-minutes on 8
cores, about 60 s of wall time a corner, with the build and the extraction. The
table gives the middle point of each table (120 ps input transition, 8 fF
load), the slowest side state, rise / fall. sg13g2_xor2_1 is read from the
kit's Liberty at its nearest point (96.6 ps, 1 fF), A to X. The kit ships no
library at ss 1.08 V -40 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Adder A to S (ps)
     - Adder CI to CO (ps)
     - Adder CI to S (ps)
     - XOR2 A to Y (ps)
     - sg13g2_xor2_1 A to X (ps)
   * - tt 1.20 V 27 C
     - 298.1 / 373.0
     - 146.8 / 215.7
     - 135.6 / 185.2
     - 136.2 / 185.9
     - 108.7 / 116.6
   * - ss 1.08 V 125 C
     - 453.5 / 579.6
     - 200.1 / 321.6
     - 181.4 / 270.1
     - 182.5 / 273.2
     - 152.8 / 167.6
   * - ss 1.08 V -40 C
     - 483.2 / 621.4
     - 204.0 / 346.5
     - 185.4 / 288.4
     - 184.7 / 290.4
     -

Every arc is slower at ss -40 C than at ss 125 C, so the corner choice takes
ss -40 C as the slow corner, as the design review found (row 25). The cascade
bench gives 523.5 ps at tt for two stages of CI to S, about 262 ps a stage,
against 135.6 / 185.2 ps in the table. In the cascade each sum drives CI of the
next adder and A of a side adder, about 28 fF of pass inputs whose charge also
flips their latches, and the edge that reaches CI is slower than 120 ps, so the
two figures do not measure the same load. Block timing will bound that gap with
the path bench.

Pass-input capacitance, the charge over a full transition divided by VDD, with
50 fF on every output and a 50 ps input transition (fF):

.. list-table::
   :header-rows: 1

   * - Corner
     - Adder A / A_N
     - Adder B / B_N
     - Adder CI / CI_N
     - XOR2 A / A_N
     - XOR2 B / B_N
     - Input cell A
   * - tt 1.20 V 27 C
     - 11.04 / 12.39
     - 11.50 / 11.21
     - 17.11 / 16.89
     - 6.27 / 6.25
     - 1.75 / 1.70
     - 6.00
   * - ss 1.08 V 125 C
     - 10.33 / 11.60
     - 10.73 / 10.45
     - 15.69 / 15.48
     - 5.66 / 5.64
     - 1.71 / 1.66
     - 5.91
   * - ss 1.08 V -40 C
     - 10.14 / 11.44
     - 10.52 / 10.24
     - 15.54 / 15.32
     - 5.59 / 5.57
     - 1.72 / 1.67
     - 5.88

The charge grows with the input transition, because a pass input sinks current
while it overcomes the latch. The XOR2's A drew 4.2 fF of charge over VDD at a
20 ps edge and 32.6 fF at 700 ps, at tt. A single figure therefore holds only
near the 50 ps at which it was taken. Each corner also runs the driven truth
benches of the adder and XOR2 with 50 fF, the max_capacitance of every SRPL
output, on each output of the tested cells. No state differed from the
switch-level model at any of the five corners.

The Liberty of the chain timing repair (``make lib`` on the extracted cells of
this change) drives every input through attune_inv_x1 and fits each pin's rise
and fall capacitance to the driver's 50% delay into the real pin. The table
gives the fitted rise / fall capacitance of each pin in fF, the largest over the
side states at the late corners and the least at ff, with the largest charge
over VDD of a rising / falling edge over the ramps and side states, with 50 fF
on every output, in parentheses, from build/lib/attune_CORNER.pins.json:

.. list-table::
   :header-rows: 1

   * - Corner
     - Adder A
     - Adder B
     - Adder CI
     - XOR2 A
     - XOR2 B
     - Input cell A
     - Inverter A
   * - tt 1.20 V 27 C
     - 10.76 / 3.17 (11.6 / 13.7)
     - 9.10 / 1.03 (11.2 / 15.3)
     - 21.15 / 2.72 (19.9 / 23.4)
     - 6.13 / 0.86 (6.8 / 7.8)
     - 1.69 / 1.85 (1.8 / 1.8)
     - 3.76 / 3.60 (6.0 / 6.0)
     - 1.62 / 1.64 (2.2 / 2.2)
   * - ss 1.08 V 125 C
     - 9.07 / 3.13 (10.1 / 13.5)
     - 7.09 / 1.02 (9.7 / 14.3)
     - 18.99 / 2.78 (16.6 / 20.4)
     - 4.73 / 0.86 (5.8 / 7.1)
     - 1.65 / 1.81 (1.7 / 1.7)
     - 3.45 / 3.31 (5.9 / 5.9)
     - 1.55 / 1.56 (2.1 / 2.1)
   * - ss 1.08 V -40 C
     - 8.35 / 3.14 (9.6 / 13.2)
     - 6.44 / 0.99 (8.8 / 14.0)
     - 17.23 / 2.75 (15.0 / 19.5)
     - 4.17 / 0.84 (5.3 / 6.9)
     - 1.65 / 1.82 (1.7 / 1.7)
     - 3.23 / 3.08 (5.9 / 5.9)
     - 1.55 / 1.56 (2.2 / 2.2)
   * - sf 1.08 V -40 C
     - 8.58 / 3.22 (11.7 / 13.9)
     - 6.48 / 0.99 (11.4 / 14.8)
     - 17.18 / 2.82 (19.8 / 21.1)
     - 4.86 / 0.83 (7.4 / 7.4)
     - 1.63 / 1.84 (1.7 / 1.7)
     - 3.43 / 3.40 (6.0 / 6.0)
     - 1.61 / 1.61 (2.2 / 2.2)
   * - ff 1.32 V -40 C
     - 3.04 / 3.22 (13.8 / 13.9)
     - 10.55 / 1.10 (13.8 / 16.3)
     - 11.79 / 2.75 (26.0 / 27.2)
     - 7.55 / 0.91 (8.6 / 8.5)
     - 1.74 / 1.89 (1.8 / 1.8)
     - 4.04 / 3.91 (6.1 / 6.1)
     - 1.69 / 1.71 (2.3 / 2.3)

A falling pass input reaches its 50% point early and then ends in a long tail,
so its delay load is a third or less of its charge. A rising pass input stalls
while its latch node is held low, so its load depends on the side state: the
adder's A rises as 10.8 fF with B = 0 at tt and as 3.0 fF with B = 1. At ff the least side state is taken, which is why A rises there as
3.0 fF. A gate input (XOR2 B, the inverter) draws its charge both before and
after its 50% point through the gate to drain capacitance, so its fit lies 10%
to 30% under the charge. The five corners took 7 min 21 s of wall time and
42.4 core-minutes with tt and ss 125 C kept from an earlier run of the same
decks, on 8 cores beside other work; tt alone took 13.2 core-minutes against
12.5 for the first Liberty on the same machine.

Block
-----

``make block`` places and routes the four-bit carry-save slice of block/csa4.v
(written by ``python block/csa4.py``) in OpenROAD with block/flow.tcl, and
block/def2gds.py merges the cells' GDS into the routed DEF. Per bit, input
cells bring in the partial product bit, the incoming sum and the incoming
carry, XOR2 applies the Booth negate (one input cell for all four bits), the
adder adds the three, and two inverters drive the single-rail sum and carry
from S_N and CO_N. The rows are of attune_site with the tracks of
template.toml, attune_tap stands at each row end and at most 30 um apart (LU.a
allows 20 um from any P+ Activ in NWell to a tie) and fills every gap, and the
Metal1 rails reach a Metal4 and Metal5 ring at their ends, so that no supply
via lands on a cell. Signals route on Metal2 to Metal5. The run of
2026-12-24 on the cells of the planner by weighted span gave the figures
below; the ``signoff run`` of that day judged routed on its GDS (section
Planner by weighted span).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Die
     - 46.94 um x 46.94 um
   * - Core
     - 38.40 um x 33.60 um, 10 rows
   * - Logic cells
     - 29 (13 input cells, 4 XOR2, 4 adders, 8 inverters), 682.2 um2
   * - Utilisation, logic over core
     - 52.9%
   * - attune_tap
     - 377
   * - Signal wire
     - 635 um
   * - Router violations
     - 0
   * - OpenROAD, whole flow
     - 48 s of wall time and of CPU on one thread, 46 s of it in the
       detailed router

The first drawing's slice was 43.41 um square with 564.5 um2 of logic cells,
307 taps and 621 um of wire, and its flow took 9 s.

.. image:: csa4.png
   :width: 500

The picture is drawn by ``python block/png.py build/block/csa4.gds
doc/csa4.png --width 500`` from that run. Metal1 is blue, Metal2 yellow,
Metal3 cyan and Metal4 orange.

The first routed run had no violation from the router, but the kit's DRC found
four Via1 errors inside the adders. The router had put a via on a pin's Metal1
over the adder's own Via1 (V1.a, M2.c1) and 0.05 um beside another (V1.b),
because the LEF gave the router no cuts. The LEF writer now puts each pin
net's Via1 into its port and every other Via1 into OBS, tests/test_lef.py has
the case, and the pin-access test passes on every cell as before.

Sweep
-----

``make sweep`` ran the default grid as typed (``attune sweep fa --pratio
0.5:3:6 --nratio 0.5:3:6 --corners tt,ss --temps -40,27,125``). It added sf, as
pick requires, and ran nine processes and temperatures with 20 ns states. It
took 2 min 12 s of wall time and 14.8 core-minutes on 8 cores, about 3.7
core-minutes for each point that was simulated. Of the 36 points, 3 flipped at
every corner (27 rows ok), 1 did not flip (9 rows noflip), 2 failed DRC (18
rows) and 30 could not be drawn (270 rows error). The points with a latch
nMOS of 0.9 um (nratio 1.5) fail Gat.d five times, because their Activ comes
within 0.06 um of the poly bridge under the nMOS band. A latch pMOS past
0.75 um (pratio from 1.5) or an nMOS past 0.95 um (nratio from 2.0) does not
fit in one finger, which is all the planner draws.

.. list-table::
   :header-rows: 1

   * - Point (pratio, nratio)
     - tt 27 C delay / energy
     - ss 125 C
     - sf -40 C
   * - 0.5, 0.5 (the present adder)
     - 523.5 ps / 128.94 fJ
     - 853.9 ps / 102.04 fJ
     - 712.4 ps / 106.45 fJ
   * - 0.5, 1.0
     - 663.9 ps / 173.99 fJ
     - 1077.2 ps / 138.21 fJ
     - 906.6 ps / 149.23 fJ
   * - 1.0, 0.5
     - 659.6 ps / 171.39 fJ
     - 1031.2 ps / 129.72 fJ
     - 895.4 ps / 137.94 fJ
   * - 1.0, 1.0
     - no flip
     - no flip
     - no flip

The present adder's point gives the same 523.5 ps and 128.94 fJ at tt 27 C as
the sign-off's fa_cascade row, a second run of that figure through the
sweep's own drawing, extraction and bench. The CI sweep (``make sweep-ci``)
runs the points 1.0, 0.5 and 1.0, 1.0, one that flips and one that does not,
at the nine processes and temperatures.

Cross-checks
------------

Each figure that ``signoff`` does not simulate again was compared once with a
second simulation, on schematic netlists at tt and 27 C. A deck with one
measured adder in each state, driven and loaded as in the cascade
(tests/cases/fa_cascade_single_stage.sp), gave twice its single-stage delay as
372.4 ps rising and 308.7 ps falling against the bench's 370.6 ps and 309.2 ps
with A = B, and 440.5 ps against 440.1 ps and 443.0 ps with A different from B.
Its energy per adder was 61.43 fJ and 103.38 fJ against the bench's 61.45 fJ
and 103.52 fJ. ngspice's own ``meas`` on the bench deck agreed with the
bench's reading of the waveforms within 0.01 ps and 0.03%. The skew measurement
is checked by unit tests on waveforms with known delays, each rail leading in
turn.

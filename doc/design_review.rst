Design review
=============

Reviewers worked concrete cases against the plan, in ordinary operation, at
limits and mode changes, and against the budgets. Findings 1 to 22 came from
the requirements and the plan alone. Findings 23 to 30 came from two later
reviews, of the Liberty, slice and sweep steps and then of the lean adder step,
which also had the cells as built, OpenROAD runs and the sweep's planner. Findings 36 to 40 came from the review of the planner's method. Short
ngspice decks settled the cases where a number decided. The plan was changed
for each finding below, and no requirement was eased. The last column names the
check that covers each finding. Where that check is not built yet, it names the
build step of the plan that adds it and the row of the pending list that holds
it until then.

.. list-table::
   :header-rows: 1
   :widths: 4 12 30 7 25 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - No adder flips in the swept grid
     - In a fanout-of-two cascade no stage past the first reaches the rail at
       pratio = nratio = 0.5 with 0.5 um pass devices, so all 36 grid points
       fail. The one-level adder with 1.0 um pass devices flips only in a
       narrow window near 0.2 and 0.35, below the grid.
     - high
     - The size table chooses ``restored`` or ``two_level``. The sweep takes
       any ratio range and reports every surface, pick exits non-zero with
       "no candidate", and the adder is sized from a sweep that reaches
       below the grid.
     - The adder cascade bench, whose rows fa_flipped and fa_swing are met
       at every corner and temperature with the buffered one-level adder, and
       the sweep and pick (build steps 7 and 8, pending rows
       release1:study:sweep and release1:study:pick).
   * - 2
     - Latch flip weakest at sf
     - XOR2 at 0.5/1.0 never flips at sf (stage four at 0.07 V after 20 ns,
       1.08 V, -40 C). Even 0.5/0.5 is slowest there, with 812 ps rising and
       1294 ps falling against 482 ps and 952 ps at ss and 125 C.
     - high
     - sf at 1.08 V and -40 C is a sign-off corner with its own Liberty. pick
       requires tt, ss and sf at -40, 27 and 125 C, and the sweep adds any
       required corner left out of ``--corners`` and says so.
     - The corner sf_1p08V_m40C of the locked limits, at which the adder's
       flip rows are met (787 ps for two stages at -40 C). The sweep (build
       step 7) and pick with the -40 C fault (build step 8), pending rows
       release1:study:sweep and release1:fault:pick_drops_m40.
   * - 3
     - Short half period
     - XOR2 at 1.0/1.0, tt, 27 C reads 0.09 V at 1.9 ns but flips in 2.16 ns
       and 3.20 ns when held longer. A 2 ns half period hides the slope of
       the surface (the SRPL paper, Fig. 3).
     - high
     - Each input state is held for 20 ns. A point flips when its outputs
       reach the swing by the end, and any delay is recorded.
     - The hold time of 20 ns in the specification, used by the adder
       cascade bench, and the sweep (build step 7, pending row
       release1:study:sweep).
   * - 4
     - CI time budget
     - A 49-instance adder deck takes 24 s per transient at a 10 ps step, and
       the whole CI run takes about 161 minutes on 2 cores against 120.
     - high
     - At most 200 core-minutes in the budget lines of finding 28, 5 by 5
       tables filled by one transient each, a 10 ps maximum step, and the run
       timed on two cores.
     - The CI run prints the wall and CPU time of each stage, its ``lib``
       stage among them, and each review times it on two cores. The
       characteriser fills each 5 by 5 table with one transient and a 4 ps
       largest step. The full load arrives with build step 13 (pending rows
       release1:corners:all and release1:block:every_cell).
   * - 5
     - Committed Liberty for every corner
     - ``make allcorners`` writes nine corners into lib/ while CI builds four,
       so the rebuilt check fails. All nine take 29 minutes on 8 cores.
     - high
     - lib/ holds the sign-off corners only. The other corners stay in
       build/lib, with a short committed table of their figures.
     - lib/ holds the five sign-off corners of the locked limits, written by
       ``make lib``, and the rebuilt check of ``signoff`` compares it with
       build/lib. The other corners come with build step 13 (pending row
       release1:corners:all).
   * - 6
     - Slice routed before fill exists
     - A one-site gap leaves NWell pieces 0.48 um apart where NW.b needs
       0.62 um, and an untapped piece floats.
     - high
     - attune_tap is one site wide and fills every gap of the first slice
       until the fill cells replace it.
     - The one-site attune_tap, drawn and checked by drc and abutment of
       ``signoff``, and the routed four-bit slice (build step 5, pending row
       attune:routed).
   * - 7
     - Slow and fast Liberty choice
     - At ss and 1.08 V the SRPL XOR2 is slowest at 125 C (952 ps against
       881 ps at -40 C) while the kit's xor2 is slowest at -40 C, so no one
       temperature is slowest. A planted swap moves CMOS tables by under 1%.
     - medium
     - Every sign-off corner gets its own Liberty at its own temperature. The
       slow and fast corners are chosen by the largest arc delay of the
       library.
     - The corner-choice tests of tests/test_corners.py, with the XOR2 at
       881, 835 and 952 ps in every order and the arc delays of finding 25
       in both orders. The fault liberty_corner_swap exchanges worst and
       best against them (pending row release1:fault:liberty_corner_swap
       until ``signoff`` runs it).
   * - 8
     - Pass input capacitance
     - A_N of XOR2 draws 5.3 fF over 1.2 V with a 1 fF load and 59 fF with
       50 fF, because a pass input hands the load back to its driver.
     - medium
     - SRPL outputs carry max_capacitance, and pass input capacitance is taken
       at that load, as stated in the Liberty header and datasheet. Buffered
       outputs also keep the output load away from the pass inputs.
     - max_capacitance (50 fF) on every SRPL output, at which each corner's
       characterisation runs the driven truth benches of the adder and XOR2
       (test_truth_bench_at_max_capacitance in tests/test_char.py), and the
       pass input capacitance in the Liberty at that load, which the arcs
       check of ``signoff`` compares with its own runs. The pass-input bench
       of attune_srpl_in_x1 driving attune_srpl_xor2_x1 against OpenSTA
       comes with build step 9 (not yet named in the pending list).
   * - 9
     - pick trusts the sweep
     - A sweep with ``--temps 27,125`` leaves nothing to require at -40 C,
       and a sweep stopped after 12 of 36 points lets pick choose among 12.
     - medium
     - The sweep first writes a manifest of grid and corners. pick fails and
       writes nothing when any result is missing or no point remains.
     - The test of pick against the manifest and the -40 C fault (build step
       8, pending rows release1:study:pick and
       release1:fault:pick_drops_m40).
   * - 10
     - Layout writer differs by machine
     - Where PDKMaster does not install, cells fall back to klayout.db with
       different contacts, so the LEF differs on that machine alone while
       the device, pin and boundary test still passes.
     - medium
     - The size table names the writer. Fallback to klayout.db is allowed
       only where the layer-by-layer GDS XOR of both writers is empty, and
       the build prints which writer ran.
     - The writer key of each size table, and the writer XOR test in the
       unit tests.
   * - 11
     - Verilog before Liberty
     - A resized adder commits new Liberty with Verilog made from the old
       one, and the range check of ``signoff`` does not notice.
     - medium
     - verilog/ is written after characterisation with min:typ:max delays
       from the fast, typical and slow Liberty, and is listed as rebuilt.
     - The Verilog delays, written by ``attune verilog core`` and by the
       build from the committed lib/, whose table entries are tested in
       tests/test_verilog.py, and the rebuilt check on verilog/.
   * - 12
     - Final build step too large
     - Twelve cells, the flip-flop benches, the full block and every corner,
       at an hour per iteration, do not fit three hours.
     - medium
     - The old step 7 is split into four steps, now steps 10 to 13.
     - The build order itself, steps 10 to 13, whose parts are the pending
       rows release1:cell of those cells, release1:corners:all and
       release1:block:every_cell.
   * - 13
     - Adder outputs back-driven
     - Driven by one-level adders of its own size, the unbuffered adder ends
       ordered input pairs with wrong or partial outputs at tt, sf and ss.
       A driven carry latch that glitches the wrong way drags the driving
       adder's output to 0.42 V. No latch size from 0.15/0.15 to 0.5/0.5 um
       helps.
     - high
     - Every SRPL output pin is driven by an inverter from the opposite
       latch node. With 0.5/0.74 um inverters the adder passes all 64
       ordered pairs at tt 27 C, sf -40 C, ss 125 C and ff -40 C.
     - The output inverters of attune_srpl_xor2_x1 and attune_srpl_fa_x1,
       checked by lvs of ``signoff``, and the spec row fa_truth, met at every
       corner and temperature with the adder driven by adders.
   * - 14
     - XOR2 driving the adder never simulated
     - The first XOR2 (pass 0.5 um, latch 0.25/0.25 um) driving the
       unbuffered adder holds its outputs at 0.45 V and 0.23 V for CI = 0 at
       tt and 27 C, and 78 of 132 adder output checks miss. Every row tested
       identical gates or single cells.
     - high
     - The chain bench of input cell, XOR2 and adder over all ordered pairs
       at every corner is the locked spec row chain_truth, and XOR2 moves to
       buffered outputs.
     - The buffered attune_srpl_xor2_x1 with its output inverters at
       0.5/0.74 um, checked by lvs, and the switch-level model of XOR2
       tested against its Boolean function. The spec row chain_truth, met at
       every corner and temperature with no mismatch.
   * - 15
     - Flip and truth rows miss the hardest transitions
     - With A = B the cascade drives only the sum latch. A truth bench in
       binary order covers 7 of the 56 ordered pairs and never makes the
       carry fall from 110 to 010. An input cell of two inverters in series
       makes even the buffered adder latch wrong values in 4 of 64 pairs.
     - high
     - The cascade also runs with A different from B and reports the worse
       state. The driven truth bench uses library cells as drivers, the
       largest fanout as load and a de Bruijn sequence of all ordered pairs.
       The input cell aligns Y and Y_N.
     - The spec rows fa_flipped and fa_swing, whose cascade reports the
       worse of its two states (A different from B was the worse at every
       point), and fa_truth over all 64 ordered pairs, met at every corner
       and temperature. The aligned input cell attune_srpl_in_x1.
   * - 16
     - Block timing trusts Liberty for SRPL driving SRPL
     - The adder's arcs are measured with an ideal ramp on a pass input,
       while an XOR2 drives it in the slice, so OpenSTA can report positive
       slack on a path that is really longer.
     - medium
     - The path bench of the extracted input cell, XOR2 and adder with
       routed parasitics at ss 125 C, ss -40 C and sf -40 C is compared with
       OpenSTA, and block timing derates SRPL arcs by the worst ratio above 1.
     - ``make timing`` (attune/timing.py and attune/pathbench.py) on the
       routed slice of ``make block``: the adder stage ran 1.355 to 1.404 times
       OpenSTA's arc at the slow corners, and the late derate of 1.404 on the
       adder keeps the derated path at or above the bench's at each
       (doc/timing.rst). The derate tests are in tests/test_timing.py.
   * - 17
     - Required sweep leaves pick nothing
     - The unbuffered one-level adder flips at no point of ``--pratio
       0.5:3:6 --nratio 0.5:3:6``. The buffered adder flips at 0.5/0.5 but
       at none of seven other grid points tried at sf and -40 C.
     - medium
     - The requested grid always runs. When none of its points passes at
       every required corner, the sweep adds marked points below it on a
       0.05 step down to the minimum device width, and pick chooses among
       all points.
     - The sweep and pick (build steps 7 and 8, pending rows
       release1:study:sweep and release1:study:pick).
   * - 18
     - Input cell skew unchecked
     - The input cell's own bench reads Y and Y_N only at the end of each
       state, so a two-inverter input cell passes, and the adder's truth
       bench is driven from adders.
     - high
     - The skew at max_capacitance is held to half the smallest skew that
       makes the adder's truth bench miss between ideal sources. The adder's
       truth bench also runs driven straight from input cells.
     - The adder's truth bench driven straight from input cells, met at
       every corner and temperature, and the row in_skew, which holds the
       skew to 1000 ps, half of the 2000 ps up to which no injected skew made
       the adder's truth bench miss. The input cell's datasheet gives the
       measured skew at each corner.
   * - 19
     - New benches exceed the old budget
     - De Bruijn benches at four corners and three temperatures on extracted
       netlists cost tens of core-minutes more than the spec rows had, and a
       CI sweep whose two points fail would extend to 49 points.
     - high
     - The spec rows have at most 50 core-minutes of ``signoff run``, the
       truth benches hold 4 ns a state in CI, one extracted run of each
       bench is timed before its rows are added, and the CI sweep never
       extends.
     - One extracted run of each bench, timed before its rows went in:
       about 29 of the 50 core-minutes for all rows (the build report, bench
       cost). The two-point CI sweep (build step 7, pending row
       release1:study:sweep) and the CI run timed on two cores.
   * - 20
     - Failing load cells unseen
     - With buffered outputs a latch under test stays right however its
       loads end up, so four unflipped load cells on a fanout of four leave
       the truth bench green.
     - medium
     - The outputs of drivers and loads are compared with the model as well,
       and the largest stated fanout is the one that passes everywhere.
     - The spec rows fa_truth, xor2_truth and chain_truth, which compare
       drivers and loads as well as the cell under test with the switch-level
       model, met at every corner and temperature.
   * - 21
     - Sweep extends on flip while pick needs the truth bench
     - 0.5/0.5 flips everywhere but misses in the truth bench at one corner,
       so no points are added and pick has no candidate.
     - medium
     - The extension is triggered by pick's own test.
     - The sweep and pick (build steps 7 and 8, pending rows
       release1:study:sweep and release1:study:pick).
   * - 22
     - Path derate misses its own path
     - A derate of 1.26 from a 780 ps path against 620 ps in OpenSTA, applied
       to the 480 ps of SRPL arcs only, leaves the path 36 ps short, and the
       same factor on early delays inflates hold slack at ff.
     - medium
     - The derate is taken per stage from the 50% crossings inside the path
       bench and applied late only. An early derate comes from ff -40 C and
       is at most 1.
     - The derate is taken per stage from the 50% crossings of the path
       bench, and the early derate from ff -40 C is at most 1 (1.000 for every
       cell, since the bench is slower than OpenSTA there too). The tests in
       tests/test_timing.py refuse an early derate above 1 and give no derate
       for a ratio just under 1.
   * - 23
     - Router cannot reach the adder's pin A
     - A four-bit slice of the extracted core set, placed in OpenROAD on rows
       of attune_site, stops in detailed routing with DRT-0073 "No access
       point for fa0/A". The adder's Metal2 OBS is net A's own wire and
       covers pin A (Metal1, 2.30 to 2.68 by 0.34 to 0.775 um). Without it
       the slice routes 927 um of wire with no violation. The pin test
       counted crossings at 0.24 + 0.48k and 0.21 + 0.42k um, while the
       flow's tracks lie at 0.48k and 0.42k um.
     - high
     - Metal2 of a signal net is part of that pin's PORT, or leaves a via
       landing on the pin with 0.21 um clear around it. The pin test runs
       OpenROAD's pin access on every cell, placed flipped and unflipped,
       with the tracks of the block flow.
     - One source of routing tracks, [tracks] of template.toml, which
       attune/tracks.py writes as make_tracks commands for the pin-access
       test and the block flow (``python -m attune.tracks tcl``). The LEF
       writer puts pin-net Metal2 into the pin's PORT
       (tests/test_lef.py). The pin-access test (tests/test_pin_access.py)
       runs OpenROAD's pin_access on every core cell, placed R0 and MX on
       rows of attune_site, and fails a pin without an access point, as in
       its planted case of the first adder's pin A under its own Metal2 OBS.
       The block flow with the same tracks (build step 5, pending row
       attune:routed).
   * - 24
     - Sweep can draw 6 of its 36 points
     - With 0.6 um pass devices, pratio from 1.5 needs a latch pMOS above
       0.75 um, which the pMOS band does not hold in one finger, and nratio
       from 2.0 needs a latch nMOS above 0.95 um, the widest single nMOS
       drawn. The planner refuses fingers, so 30 points end as errors. The
       unbuffered and two-level topologies have no floorplan.
     - high
     - The planner draws the finger count of the size table, every sweep
       topology has a floorplan, and a test plans every point of the default
       grid for every topology.
     - The planner (attune/planner.py) computes every position from the rules,
       the template and the widths, and draws fingers. The sweep gives each
       latch device the least finger count that fits its band, which
       test_default_grid_fits_the_bands checks for all 36 points without
       planning them. test_default_grid_every_point plans every point of each
       topology; it takes about an hour of CPU, so it runs only with
       ATTUNE_SLOW=1, outside CI. It still fails and stands as a listed miss
       (pending row release1:study:sweep), because some points of the
       buffered adder find no route and the unbuffered and two-level adders
       have no arrangement.
   * - 25
     - ss at 125 C is not the slowest arc corner
     - On the extracted cells at ss and 1.08 V every arc is 7 to 8% slower at
       -40 C than at 125 C (adder A to S 535 against 499 ps, CI to CO 300
       against 278 ps, XOR2 A to Y falling 236 against 220 ps), while the
       cascades are slower at 125 C (XOR2 531 against 504 ps). Block timing
       at four sign-off corners misses its slowest corner.
     - high
     - ss at 1.08 V and -40 C is a fifth sign-off corner with its own
       Liberty, and ss at 125 C stays beside the kit's slow library. The
       spec rows keep their four corners, because their ss runs already
       cover -40 C. The corner-choice test uses these measured values.
     - The corner ss_1p08V_m40C of the locked limits, and the spec rows that
       name their four corners with that reason. The corner-choice test
       test_measured_ss_corners (tests/test_corners.py) chooses ss -40 C as
       the slow corner from these values in both orders, and the fault
       liberty_corner_swap, planted against it, is caught by the faults
       check of ``signoff``. The corner's Liberty is in lib/, and the
       Verilog takes its max delays from it.
   * - 26
     - CI sweep has no budget line
     - The driven truth bench takes 78 s with 20 ns states against 30.5 s
       with 4 ns, so a two-point sweep at nine processes and temperatures
       costs 34 to 51 core-minutes, more than the whole margin left.
     - medium
     - The CI sweep has a budget line of its own and holds its truth benches
       at 4 ns. The manifest records the hold, and pick refuses results with
       mixed holds. Finding 28 sets the lines again.
     - The budget lines of finding 28. The sweep's manifest records the hold
       of its cascade bench (20 ns, from spec.toml, in the CI sweep too), and
       the CI run is timed on two cores. The truth benches of the sweep and
       pick's refusal of mixed holds come with build step 8 (pending rows
       release1:study:sweep and release1:study:pick).
   * - 27
     - Lean adder redrawn before its pin test and after its Liberty
     - The old pin test read crossings at 0.24 + 0.48k and 0.21 + 0.42k um
       and never looked at Metal2, so it passed pin A. A new floorplan drawn
       before an OpenROAD pin test can put Metal2 over a pin again, of its
       own net or of an internal net within 0.21 um of the only via landing.
       Drawn after Liberty, it moves every adder table by about 20% against
       the 1% of the rebuilt check.
     - high
     - The lean adder comes before Liberty, with the Metal2 pin rule near a
       via landing, one track source for flow and test, and OpenROAD pin
       access on every cell, placed flipped and unflipped.
     - The build order, with the lean adder in build step 3 ahead of Liberty
       in build step 4 (pending row attune:liberty). The track source and the
       pin-access test of finding 23, run by ``make test`` on every core cell
       in both orientations.
   * - 28
     - CI sweep and wiring report exceed their lines
     - Both CI points run the nine processes and temperatures that pick
       requires. At 37 s a cascade and 52 s a truth bench at 4 ns, 2 x 9 x
       37 s plus 9 x 52 s is 18.9 core-minutes before drawing and DRC,
       against a line of 15. The wiring report's cascades (about 100 s) have
       no line. A 25-instance adder deck at ss -40 C takes 13 s, so twelve
       runs a corner need about 13 core-minutes for five corners.
     - medium
     - The budget lines are 10 set-up and tests, 5 layout, 40
       characterisation, 10 block with timing and path bench, 100 ``signoff
       run``, 25 CI sweep and 5 wiring report, 195 core-minutes in all.
     - The CI stage wiring of .ci/run (``make wiring``), whose CPU time the
       CI run prints, 1.82 core-minutes (109 s) against its line of 5. The CI
       sweep (build step 7, pending row release1:study:sweep) and
       characterisation (build step 4, pending row attune:liberty).
   * - 29
     - Missed layout target cannot be a pending row
     - The pending list is locked, and the project may only drop or narrow
       its rows or add 'tool:' rows. A new row for a missed delay target made
       ``signoff lock`` fail.
     - medium
     - Each layout target is a project spec row (adder cascade delay and
       energy at named corners with a reason, adder area). A miss is listed
       as attune:spec:ROW, which narrows the locked attune:spec row.
     - The spec rows fa_delay_tt, fa_delay_ss_m40, fa_energy_tt, fa_area and
       fa_wiring in signoff/attune.toml, judged by the spec check of
       ``signoff run``.
       The four missed rows stand in signoff/pending as
       attune:spec:fa_delay_tt, attune:spec:fa_delay_ss_m40,
       attune:spec:fa_energy_tt and attune:spec:fa_wiring with their
       measured values. fa_wiring reads the command bench fa_wiring, which
       sums every capacitor of the adder's extracted netlist
       ($SIGNOFF_NETLIST), because a spec row cannot read the pex figure by
       itself. attune:spec:fa_area is a 'tool:' row, because the spec check
       reads the area as the bounding box. tests/test_area.py holds the
       boundary to the area row and the committed wiring table to the wiring
       row, the latter as a listed miss.
   * - 30
     - Wiring share unchecked, and the schematic no tight second simulation
     - The schematic netlist carries no junction areas, so it is 34% slower
       than the extracted netlist without its capacitors (443 against 332 ps)
       and uses 32% more energy. A bound that wide passes a stripped run 30%
       too slow. A share on the wrong base (75%) or with the runs swapped
       (-75%) is never caught.
     - medium
     - A test shows that the stripped netlist keeps every device line and
       drops capacitors whose sum equals the wiring total. The share is
       compared at one point with a calculation from the two runs, in both
       orders. The schematic run is context, with its gap stated.
     - The unit tests of the wiring report (tests/test_wiring.py): every
       device line kept and the dropped capacitors summing to the wiring
       total, 581 and 332 ps giving a share of 42.9% and not 75%, and
       swapped runs refused. The
       totals against CELL.wiring_fF of ``signoff`` and the adder's share at
       tt 27 C against a calculation from its two runs (the wiring report
       cross-check, wiring total and share at one point). The schematic run
       with its gap (build step 3, not yet named in the pending list).

Review of the chain timing repair
---------------------------------

A four-bit carry ripple of extracted adders, timed in OpenSTA with the first
Liberty and simulated in ngspice at commit 7e5dc62, showed that lib/ timed a
chain of SRPL cells too fast. One reviewer then read the changed
Characterisation section with short ngspice decks of the extracted adder and
OpenSTA runs on edited copies of the sf -40 C Liberty, and showed findings 31
to 35. The rows below give the repair of each, and the run that covers it. The
chain bench figures are those of ``python -m attune.chain --rst doc/chain.rst``
on the Liberty of this repair.

.. list-table::
   :header-rows: 1
   :widths: 4 12 30 7 25 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R
     - Liberty times a carry ripple too fast
     - The carry stage of the second adder (CI to CO) took 188 ps in
       OpenSTA and 352 ps in ngspice at sf -40 C on the rising carry, and 21%
       to 47% too little at the other sign-off corners, while the falling
       carry matched within 3%. The slice has no carry chain, so the path
       bench never saw it, and the adder's late derate of 1.404 did not cover
       the 1.87 of this stage.
     - high
     - Every input is characterised behind the library's output stage, each
       pin has a fitted rise and fall capacitance, every side state and every
       complement input has arcs of its own, and a chain bench compares OpenSTA
       with ngspice stage by stage at every sign-off corner.
     - The spec rows chain_ratio_max and chain_ratio_min on the command bench
       ``chain`` of ``signoff run``. OpenSTA's latest ripple path, which runs
       through the complement rail, now lies within 0.94 to 1.07 of ngspice,
       and its carry stages within 0.98 to 1.04 but for the last (1.19 to
       1.30), whose rising carry ends the path. The rising carry itself (the
       carry chain, through CI of every adder) is still too fast: 265 ps
       against 419 ps at ss -40 C and 249 against 352 ps at sf -40 C (finding
       32 below). The rows that miss stand in signoff/pending with their
       ratios.
   * - 31
     - Charge over VDD is the wrong load of a falling pass input
     - At sf -40 C adder 2's CI drew 24.5 fC rising and 21.0 fC falling. An
       adder's CO fell into the real pin in 210 ps and into the equal 19.5 fF
       capacitor in 304 ps, 44% slow in OpenSTA, while the rising edge
       matched.
     - high
     - Each pin edge has the capacitance into which the driver reaches the
       pin's 50% point when it reaches it in the real pin, fitted over the
       five ramps. A falling pass input reaches 50% early and ends in a long
       tail, so its capacitance is small, and the README's Characterisation
       section gives the adder's CI at tt 27 C.
     - The unit tests of the fit (tests/test_char.py), including a hand
       calculation at one point. At every corner ``attune char`` drives the adder's CI (A = 1,
       B = 0) and its fitted capacitances at the 150 ps ramp and compares the
       capacitor with the grid's interpolation within 3% or 2 ps; the real pin
       and the capacitor are both in the corner's pins.json.
   * - 32
     - A pass-input arc depends on its driver
     - Adder 2's CI to CO took 377 ps behind adder 1 and 275 ps behind an
       ideal ramp of the same 178 ps slew. OpenSTA with per-edge
       capacitances gave 261 ps, and the falling stage matched only because
       this error and that of finding 31 cancelled.
     - high
     - Arcs are characterised with each pin driven by attune_inv_x1, whose
       devices are those of every output stage of the library, fed by ramps
       of 40 to 500 ps, and indexed by the slew that the driver gives into the
       pin's fitted capacitance. Each delay runs from the real pin's 50%
       point. The chain bench compares stages, not only paths. A rising pass
       input still reaches 50% only once its complement has fallen at the
       receiving latch (the adder's CO rises into the next adder's CI 89 ps
       after CO_N falls, 115 ps later than into the fitted capacitance, at
       ss -40 C), which no per-pin capacitance can hold.
     - The chain bench at the five corners; the rising carry of the carry
       chain (1.42 to 1.58 at the late corners, 0.54 at ff), the last adder of
       the ripple (1.19 to 1.30) and the adder of the slice chain (1.07 to
       1.22) are listed misses of chain_ratio_max and chain_ratio_min. ``signoff``
       re-simulates each arc from an ideal source of one waveform, so the arcs
       items of pass inputs differ and stand as 'tool:' rows in
       signoff/pending, each keyed to the cell, figure and pins whose items
       fail. The gate inputs (the inverter's A, the XOR2's B and B_N) were
       characterised behind the same driver, which is not what a gate input
       needs. The inverter's delay, slew and capacitance items that differ
       are therefore plain misses, not 'tool:' rows, until gate inputs are
       characterised from ideal sources.
   * - 33
     - OpenSTA does not apply receiver capacitance here
     - With receiver_capacitance1 and 2 of 29.5 fF on XOR2 A, OpenSTA still
       loaded the driving inverter with 7.1 fF under dmp_ceff_elmore and
       ccs_ceff, while rise_capacitance of 29.5 fF gave 31.7 fF.
     - medium
     - Only rise_capacitance and fall_capacitance model a pin.
     - tests/test_chain.py: tripling XOR2 A's fall_capacitance in a copy of
       the sf -40 C Liberty moves OpenSTA's load on the driving inverter by
       twice that value and its delay by more than 5%.
   * - 34
     - The ff bound points the unsafe way
     - ff -40 C serves hold and the Verilog minimum delays, so a bound of at
       most 25% slower accepts minimum delays 25% too long, and a table that
       holds the slowest side state cannot give a fast minimum.
     - medium
     - At ff OpenSTA / ngspice lies between 0.80 and 1.05, the fitted
       capacitance is the least over the side states, and each side state is
       a timing group under its own when.
     - tests/test_chain.py (the early bound in its own sense) and
       tests/test_char.py (the largest capacitance late and the least early,
       in both orders). The Verilog minimum takes the least of the when
       groups. At ff the chain bench gives 0.54 to 1.17, listed in
       signoff/pending.
   * - 35
     - The 5% bound and the 1.05 derate threshold disagree
     - 100 ps in ngspice against 95.1 ps in OpenSTA passed a bound of 5%
       fast, but its derate of 1.0515 was a listed miss.
     - low
     - Both are one ratio: at the late corners ngspice / OpenSTA lies between
       0.80 and 1.05, and a late derate above 1.05 is a listed miss.
     - tests/test_chain.py (1.051 outside, 1.049 within) and
       tests/test_timing.py (a late derate of 1.051 listed as a miss, 1.049
       not). doc/timing.rst lists the misses of the last ``make timing``.
   * - 36
     - Widening a cell does not relieve a cut
     - Eight nets crossed columns 28 to 41 of the 61-column adder of the
       first planner. A column added at that cut leaves the same eight nets
       crossing it, so widening ran to the quarter limit and failed.
     - high
     - Placement keeps only orders in which no cut is crossed by more nets
       than it has free lanes, and names the cut where none does. Widening
       serves links and pins only.
     - tests/test_planner.py: a cut with one net more than its lanes is
       refused and one with exactly as many kept, and a placement that no
       order fits names its cut. The grid of ``make grid`` shows that
       widening still fails for 15 of 36 points (pending row
       release1:study:sweep).
   * - 37
     - The lanes through a latch half are fewer than counted
     - At X1 sizes M1.b leaves one Metal1 lane between the VSS and VDD
       strips, which the gate contacts take; the tracks next to the rails lie
       under M1.e; each pin's Via1 landing takes Metal2 lanes.
     - high
     - Free lanes are counted per cut from the unit's own strips, contacts
       and gate contacts, the rails' M1.e clearance and the pins' landings,
       and that count bounds the placement.
     - tests/test_planner.py (the lanes of a cut, and the cut with one net
       more than its lanes in both counts). Each pin takes two lanes at its
       net's leftmost column, not the three of the plan, as the closing note
       of the planner's issue says.
   * - 38
     - Metal1 on neighbouring columns breaks M1.b
     - Columns stand 0.285 um apart, so Metal1 on two neighbouring columns
       stands 0.125 um apart against M1.b's 0.18 um.
     - medium
     - A taken Metal1 node or via pad blocks its neighbours within the
       rules, gate contacts beside a Metal1 join shift off their column, and
       placement ties go to the better pin access.
     - tests/test_planner.py (the plan keeps its own rules, the audit sees a
       gap under the spacing, pads of alternating gates on rows of their
       own) and the drc check of ``signoff run`` on the five core cells. An
       inverter with its nMOS in two fingers still needs more than a quarter
       more width, a listed miss in tests/test_build.py.
   * - 39
     - The grid test has no budget line
     - Three topologies of 36 points at 5 s each take 9 core-minutes, and
       the grid had no line of its own.
     - medium
     - The grid test plans only and has its own line of 10 core-minutes; the
       full grid is drawn and judged in ``make sweep``.
     - ``make grid`` (tests/test_sweep.py, marker grid), outside ``make
       test`` because a point takes 52 to 173 s of one core: with the
       grid inside it, ``make test`` ran 22 min 58 s of wall time and 133
       core-minutes on 8 cores on 2026-12-24. Pending row
       release1:study:sweep.
   * - 40
     - The plan quotes an old characterisation time
     - The plan gave 32.6 core-minutes from the first Liberty, while the
       behind-driver method was timed at 42.4 with two corners reused.
     - low
     - The plan quotes the clean-clone run of commit 3f9c418.
     - The closing note of each issue gives the stage times of its clean-clone
       run of .ci/run, the lib stage among them.
   * - 41
     - Documented figures of an earlier drawing
     - The input cell's skew and the adder's CI capacitance were quoted from
       runs made before the cells were redrawn.
     - low
     - Figures of the current sign-off run and Liberty.
     - No check compares the documents with the runs.

Cases of the second review
--------------------------

The second review of the plan raised four cases. Each held for the plan as it
then stood, and each is already covered by a finding above, so no further
change was made. Probe runs at one corner reproduce the key numbers of cases
1, 2 and 4, as given in the record of probe runs for the cases of the second
review.
Case 3 needs Liberty and a routed block, which do not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 4 12 30 7 25 22

   * - No.
     - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - XOR2 never simulated driving the adder
     - The unbuffered XOR2 cannot pull an adder pass input that reaches two
       latches at once, and no bench joins the two cells. At tt and 27 C, 78
       of 132 adder output checks miss.
     - high
     - None beyond finding 14.
     - Finding 14: the spec row chain_truth on extracted netlists, met at
       every corner and temperature. Finding 16 for the routed parasitics.
   * - C2
     - Adder's hardest transitions untested
     - With A different from B, CI must flip the sum and the carry latch
       together, and a binary-order truth bench never lets the carry fall
       from 110 to 010. At ss and 125 C the buffered adder cascade takes
       1142 ps with A different from B against 803 ps with A = B.
     - high
     - None beyond finding 15.
     - Finding 15: fa_cascade reports the worse of its two states, and
       fa_truth covers all 64 ordered pairs, both met at every corner and
       temperature.
   * - C3
     - Liberty wrong for SRPL driving SRPL
     - Block timing uses arcs measured from an ideal ramp on a pass input.
     - medium
     - None beyond findings 16 and 22.
     - Findings 16 and 22.
   * - C4
     - Required grid empty
     - The unbuffered one-level adder flips at no point of the 0.5 to 3
       grid, so pick would find no candidate. The buffered adder flips at
       0.5/0.5 at sf and -40 C.
     - medium
     - None beyond findings 17 and 21.
     - Findings 17 and 21.

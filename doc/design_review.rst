Design review
=============

Reviewers who had only the requirements and the plan worked concrete cases
against it, in ordinary operation, at limits and mode changes, and against the
budgets. Short ngspice decks settled the cases where a number decided. The plan
was changed for each finding below, and no requirement was eased. Nothing is
built yet, so the last column names the build step that will cover each row.

.. list-table::
   :header-rows: 1
   :widths: 14 34 8 28 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - No adder flips in the swept grid
     - In a fanout-of-two cascade no stage past the first reaches the rail at
       pratio = nratio = 0.5 with 0.5 um pass devices, so all 36 grid points
       fail. The one-level adder with 1.0 um pass devices flips only in a
       narrow window near 0.2 and 0.35, below the grid.
     - high
     - The size table chooses ``restored`` or ``two_level``. The sweep takes
       any ratio range and reports every surface, pick exits non-zero with
       "no candidate", and the adder is sized from a sweep down to 0.1.
     - The cascade bench and truth model (build step 2) and the sweep and
       pick (build step 5), not built yet.
   * - Latch flip weakest at sf
     - XOR2 at 0.5/1.0 never flips at sf (stage four at 0.07 V after 20 ns,
       1.08 V, -40 C). Even 0.5/0.5 is slowest there, with 812 ps rising and
       1294 ps falling against 482 ps and 952 ps at ss and 125 C.
     - high
     - sf at 1.08 V and -40 C is a sign-off corner with its own Liberty. pick
       requires tt, ss and sf at -40, 27 and 125 C, and the sweep adds any
       required corner left out of ``--corners`` and says so.
     - The sign-off corner sf_1p08V_m40C in the locked limits, and the sweep
       and pick with the -40 C fault (build step 5, not built yet).
   * - Short half period
     - XOR2 at 1.0/1.0, tt, 27 C reads 0.09 V at 1.9 ns but flips in 2.16 ns
       and 3.20 ns when held longer. A 2 ns half period hides the slope of
       the surface (the SRPL paper, Fig. 3).
     - high
     - Each input state is held for 20 ns. A point flips when its outputs
       reach the swing by the end, and any delay is recorded.
     - The sweep and pick (build step 5, not built yet).
   * - CI time budget
     - A 49-instance adder deck takes 24 s per transient at a 10 ps step, and
       the whole CI run takes about 161 minutes on 2 cores against 120.
     - high
     - At most 200 core-minutes, 5 by 5 tables filled by one transient each,
       a 10 ps maximum step, and the run timed on two cores.
     - Timing the CI run on two cores, finally with every corner and the full
       block (build step 10, not built yet).
   * - Committed Liberty for every corner
     - ``make allcorners`` writes nine corners into lib/ while CI builds four,
       so the rebuilt check fails. All nine take 29 minutes on 8 cores.
     - high
     - lib/ holds the sign-off corners only. The other corners stay in
       build/lib, with a short committed table of their figures.
     - The four sign-off corners in the locked limits, and the every-corner
       build (build step 10, not built yet).
   * - Slice routed before fill exists
     - A one-site gap leaves NWell pieces 0.48 um apart where NW.b needs
       0.62 um, and an untapped piece floats.
     - high
     - attune_tap is one site wide and fills every gap of the first slice
       until the fill cells replace it.
     - The TAP cell (build step 1) and the routed four-bit slice (build
       step 4), not built yet.
   * - Slow and fast Liberty choice
     - At ss and 1.08 V the SRPL XOR2 is slowest at 125 C (952 ps against
       881 ps at -40 C) while the kit's xor2 is slowest at -40 C, so no one
       temperature is slowest. A planted swap moves CMOS tables by under 1%.
     - medium
     - Every sign-off corner gets its own Liberty at its own temperature. The
       slow and fast corners are chosen by the largest arc delay of the
       library.
     - The corner-choice unit test with 881, 835 and 952 ps in both orders
       (build step 3, not built yet).
   * - Pass input capacitance
     - A_N of XOR2 draws 5.3 fF over 1.2 V with a 1 fF load and 59 fF with
       50 fF, because a pass input hands the load back to its driver.
     - medium
     - SRPL outputs carry max_capacitance, and pass input capacitance is taken
       at that load, as stated in the Liberty header and datasheet.
     - The bench of attune_srpl_in_x1 driving attune_srpl_xor2_x1, comparing
       OpenSTA with ngspice (build step 3, not built yet).
   * - pick trusts the sweep
     - A sweep with ``--temps 27,125`` leaves nothing to require at -40 C,
       and a sweep stopped after 12 of 36 points lets pick choose among 12.
     - medium
     - The sweep first writes a manifest of grid and corners. pick fails and
       writes nothing when any result is missing or no point remains.
     - The sweep and pick with the -40 C fault (build step 5, not built yet).
   * - Layout writer differs by machine
     - Where PDKMaster does not install, cells fall back to klayout.db with
       different contacts, so the LEF differs on that machine alone while
       the device, pin and boundary test still passes.
     - medium
     - The size table names the writer. Fallback to klayout.db is allowed
       only where the layer-by-layer GDS XOR of both writers is empty, and
       the build prints which writer ran.
     - The cell size table's writer key and the writer XOR test (build
       step 1, not built yet).
   * - Verilog before Liberty
     - A resized adder commits new Liberty with Verilog made from the old
       one, and the range check of ``signoff`` does not notice.
     - medium
     - verilog/ is written after characterisation with min:typ:max delays
       from the fast, typical and slow Liberty, and is listed as rebuilt.
     - The Liberty and Verilog step (build step 3, not built yet).
   * - Final build step too large
     - Twelve cells, the flip-flop benches, the full block and every corner,
       at an hour per iteration, do not fit three hours.
     - medium
     - The old step 7 is split into four steps.
     - The build order itself, steps 7 to 10 (not built yet).
